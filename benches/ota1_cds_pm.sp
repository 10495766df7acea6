ota1_cds_pm testbench
* ---------------------------------------------------------------------------
* ota1_cds_pm.sp  OTA1 differential loop gain in the CDS phase
* ---------------------------------------------------------------------------
* The phi1 loop is rebuilt around ota1 with int1's own CDS short (4/8 um LVT
* gate, held on) from each output to its own input. The real dac31 tracks the
* input, and Cint1 hangs on the output with its series switch open. Csam2 is
* away in int2 during phi1, so Cadd2 and wiring load the output. The loop is
* broken at OTA1's inputs and measured by Middlebrook's double injection on
* two identical copies: T = (Tv Ti - 1)/(Tv + Ti + 2). The CMFB holds no DC
* path, so a large inductor gives the tail the level that puts the output
* common mode on vcmo, and is open at AC.

.include $ROOT/circuits/ota1.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/dac31.sp

* ---------------------------------------------------------------------------
* Integrator in phi1
* ---------------------------------------------------------------------------
.subckt phase1 sump sumn gatep gaten outp outn cm vcmo vbp vcp vcn vbn vdda vssa vddd
Xota    gaten gatep outp outn cm cm vcmo vbp vcp vcn vbn vdda vssa vssa vdda vssa vdda vssa vdda vdda vssa ota1

* CDS short
XScpn   outp  vdda  sump  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScpp   outp  vssa  sump  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XScnn   outn  vdda  sumn  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScnp   outn  vssa  sumn  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cint1 held, series switch open
XCip    outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=147
XCin    outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=147
XSipn   cip   vssa  sump  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSipp   cip   vdda  sump  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSinn   cin   vssa  sumn  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSinp   cin   vdda  sumn  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC tracking the input in phi1
Xdac    inp inn vrp vrn sump sumn
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vddd vssa vdda vssa vddd vssa dac31
Vrp     vrp   0     1.3
Vrn     vrn   0     0.5
Vin     ins   0     0.9
Rinp    ins   inp   1k
Rinn    ins   inn   1k

* int2 load: Cadd2 on OTA2's summing node
XCadd2p outp  vssa  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCadd2n outn  vssa  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* comparator and wiring, estimate
Cwp     outp  vssa  20f
Cwn     outn  vssa  20f

* settled common-mode level
Ecm     tset  vssa  vol='v(vbn) + 10*((v(outp)+v(outn))/2 - v(vcmo))'
Lcm     tset  cm    1e9
.ends phase1

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* one bias block for each copy, so that the copies share no node but the supplies
Vdda    vdda  0     {vdd}
Vddd    vddd  0     {vddd}
Ibiasv  0     ibiasv 1u
Ibiasi  0     ibiasi 1u
Vib2    ib2s  0     0.9
Rib2v   ib2s  ib2v  10k
Rib2i   ib2s  ib2i  10k
Xbiasv  ibiasv vcmov ib2v vbpv vcpv vcnv vbnv vdda 0 bias
Xbiasi  ibiasi vcmoi ib2i vbpi vcpi vcni vbni vdda 0 bias

* ---------------------------------------------------------------------------
* Voltage injection
* ---------------------------------------------------------------------------
Xv      vsp vsn vgp vgn voutp voutn vcm vcmov vbpv vcpv vcnv vbnv vdda 0 vddd phase1
Vzp     vgp  vsp   dc 0 ac 0.5
Vzn     vgn  vsn   dc 0 ac 0.5 180

* ---------------------------------------------------------------------------
* Current injection
* ---------------------------------------------------------------------------
Xi      isp isn igp ign ioutp ioutn icm vcmoi vbpi vcpi vcni vbni vdda 0 vddd phase1
Vmsp    jp    isp   0
Vmgp    jp    igp   0
Vmsn    jn    isn   0
Vmgn    jn    ign   0
Izp     0     jp    dc 0 ac 0.5
Izn     0     jn    dc 0 ac 0.5 180

.control
set num_threads=1
ac dec 40 1k 1g

let tv = -(v(vsp) - v(vsn))/(v(vgp) - v(vgn))
let ti = (i(vmsp) - i(vmsn))/(i(vmgp) - i(vmgn))
let t  = (tv*ti - 1)/(tv + ti + 2)
let mag = abs(t)
let ph  = 180/pi*cph(t)

* phase where the loop gain falls through unity; a loop whose gain starts
* below unity has no crossover, and no margin is printed
let k = 1
let found = 0
while k < length(mag)
  if mag[k] < 1
    if mag[k-1] ge 1
      let found = 1
      let x = (log10(mag[k-1]))/(log10(mag[k-1]) - log10(mag[k]))
      let phc = ph[k-1] + x*(ph[k] - ph[k-1])
      let fc = real(frequency[k-1]) * (real(frequency[k])/real(frequency[k-1]))^x
      break
    end
  end
  let k = k + 1
end
if found = 1
  let pm_deg = 180 + phc
  let fc_mhz = fc/1e6
  echo "pm_deg = $&pm_deg"
  echo "unity_mhz = $&fc_mhz"
end
.endc
.end
