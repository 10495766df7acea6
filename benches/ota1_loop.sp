ota1_loop testbench
* ---------------------------------------------------------------------------
* ota1_loop.sp  OTA1 differential loop gain in the integrating phase
* ---------------------------------------------------------------------------
* The phi2 loop is rebuilt around ota1 with int1's own Cint1 series switch
* (4/8 um LVT gate, held on) and the real dac31 with its plates on the
* references. The loop is broken at OTA1's inputs and measured by Middlebrook's
* double injection on two identical copies: T = (Tv Ti - 1)/(Tv + Ti + 2).
* The summing nodes and the CMFB hold no DC path. Large inductors give them
* their settled levels (output to input, as left by the CDS phase, and the
* tail level that puts the output common mode on vcmo) and are open at AC.

.include $ROOT/circuits/ota1.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/dac31.sp

* ---------------------------------------------------------------------------
* Integrator in phi2
* ---------------------------------------------------------------------------
.subckt phase2 sump sumn gatep gaten outp outn cm vcmo vbp vcp vcn vbn vdda vssa vddd
Xota    gaten gatep outp outn cm cm vcmo vbp vcp vcn vbn vssa vdda vdda vssa vssa vdda vssa vdda vdda vssa ota1

* Cint1 and its series switch
XCip    outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=147
XCin    outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=147
XSipn   cip   vdda  sump  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSipp   cip   vssa  sump  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSinn   cin   vdda  sumn  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSinp   cin   vssa  sumn  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* open CDS short
XScpn   outp  vssa  sump  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScpp   outp  vdda  sump  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XScnn   outn  vssa  sumn  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScnp   outn  vdda  sumn  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC in phi2, 16 units on vrefp
Xdac    inp inn vrp vrn sump sumn
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vddd vdda vssa vddd vssa dac31
Vrp     vrps  0     1.3
Vrn     vrns  0     0.5
Rrp     vrps  vrp   100
Rrn     vrns  vrn   100
Vin     ins   0     0.9
Rinp    ins   inp   1k
Rinn    ins   inn   1k

* int2 load: Csam2 tracking, Cadd2 on OTA2's summing node
XCsam2p outp  vssa  sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCsam2n outn  vssa  sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCadd2p outp  vssa  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCadd2n outn  vssa  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* comparator and wiring, estimate
Cwp     outp  vssa  20f
Cwn     outn  vssa  20f

* settled DC levels
Ldp     outp  sump  1e9
Ldn     outn  sumn  1e9
Ecm     tset  vssa  vol='v(vbn) + 10*((v(outp)+v(outn))/2 - v(vcmo))'
Lcm     tset  cm    1e9
.ends phase2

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
Xv      vsp vsn vgp vgn voutp voutn vcm vcmov vbpv vcpv vcnv vbnv vdda 0 vddd phase2
Vzp     vgp  vsp   dc 0 ac 0.5
Vzn     vgn  vsn   dc 0 ac 0.5 180

* ---------------------------------------------------------------------------
* Current injection
* ---------------------------------------------------------------------------
Xi      isp isn igp ign ioutp ioutn icm vcmoi vbpi vcpi vcni vbni vdda 0 vddd phase2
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

* loop gain for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata ota1_loop_gain.txt mag ph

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
