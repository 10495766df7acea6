switch_ron: on-resistance of the DAC unit switches
* ---------------------------------------------------------------------------
* switch_ron.sp  DAC unit input and reference switch resistance
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vssa  vssa  0 0
vddd  vddd  0 {vddd}
vssd  vssd  0 0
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

* ---------------------------------------------------------------------------
* Reference half under test
* ---------------------------------------------------------------------------
* sel high in phi2 puts the P plate on vrefp and the N plate on vrefn, each
* through its own path. A second unit with its input switches open gives the
* plates their capacitors.
vrp   vrefp 0 dc {vrefp} ac 1
vrn   vrefn 0 dc {vrefn} ac 1
vrph2 rph2s 0 {vddd}
rrph2 rph2s rphi2 1k
vrsel rsels 0 {vddd}
rrsel rsels rsel  1k
xr2b rphi2 vssd vssd vddd vddd rphi2b sky130_fd_sc_hd__inv_2
xr2  rphi2b vssd vssd vddd vddd rphi2i sky130_fd_sc_hd__inv_2
vrin  rin   0 {vcm}
xrcap rin rin topp topn rbotp rbotn vssd vddd vdda vssa dac_in
xref vrefp vrefn rbotp rbotn rsel rphi2i rphi2b vdda vssa vddd vssd dac_ref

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

* reference paths at their own reference voltage, each source feeding one path
ac lin 1 1meg 1meg
let ron_vrefp_kohm = real((v(vrefp) - v(rbotp)) / (-i(vrp))) / 1000
let ron_vrefn_kohm = real((v(vrefn) - v(rbotn)) / (-i(vrn))) / 1000
let ron_ratio = ron_vrefp_kohm / ron_vrefn_kohm
echo "ron_vrefp_kohm = $&ron_vrefp_kohm"
echo "ron_vrefn_kohm = $&ron_vrefn_kohm"
echo "ron_ratio = $&ron_ratio"
.endc
.end
