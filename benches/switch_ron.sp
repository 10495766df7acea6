switch_ron: on-resistance of the DAC unit input switch
* ---------------------------------------------------------------------------
* switch_ron.sp  DAC unit input switch resistance sweep
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vssa  vssa  0 0
vddd  vddd  0 {vddd}
vssd  vssd  0 0
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
vcm   topp  0 {vcm}
vcmn  topn  0 {vcm}

* ---------------------------------------------------------------------------
* Gate drive, as in dac31
* ---------------------------------------------------------------------------
vphi1 phi1s 0 {vddd}
rphi1 phi1s phi1 1k
vphi2 phi2s 0 0
rphi2 phi2s phi2 1k
vsel  sels  0 0
rsel  sels  sel  1k
xd1b phi1  vssd vssd vddd vddd phi1b sky130_fd_sc_hd__inv_4
xd1  phi1b vssd vssd vddd vddd phi1i sky130_fd_sc_hd__inv_4
xd2b phi2  vssd vssd vddd vddd phi2b sky130_fd_sc_hd__inv_2
xd2  phi2b vssd vssd vddd vddd phi2i sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------------------
* Unit under test
* ---------------------------------------------------------------------------
* The ac source sits at the switch terminal, so Re(v/i) across the switch is
* its channel resistance at the swept node voltage.
vin   inp   0 dc 0.9 ac 1
vinn  inn   0 dc 0.9
xdut inp inn topp topn botp botn phi1i phi1b vdda vssa dac_in

.control
set num_threads=1
let ron_max = 0
let vnode = 0.5
while vnode < 1.3001
  alter vin dc = $&vnode
  alter vinn dc = $&vnode
  ac lin 1 1meg 1meg
  let ron = real((v(inp) - v(botp)) / (-i(vin)))
  let ronk = ron / 1000
  echo "vnode $&vnode ron_kohm $&ronk"
  if ronk > ron_max
    let ron_max = ronk
  end
  destroy all
  let vnode = vnode + 0.05
end
echo "ron_max_kohm = $&ron_max"
.endc
.end
