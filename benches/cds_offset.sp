cds_offset testbench
* ---------------------------------------------------------------------------
* cds_offset.sp  Residual offset of int1 after CDS
* ---------------------------------------------------------------------------
* int1 runs with zero input and both references at vcm, so the DAC moves no
* charge and each period adds only the residual offset to the integrator.
* The output is read at the end of every phi2 and the drift per period is
* referred to the input through Cint1/Cs = 21/31.

.include $ROOT/circuits/ota1.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/int1.sp

.options klu

* ---------------------------------------------------------------------------
* Lumped DAC
* ---------------------------------------------------------------------------
* One 31-unit capacitor per side. The switches equal 31 unit switches in
* parallel, and sel0 alone steers the reference.
.subckt dac31 inp inn vrefp vrefn topp topn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ phi1 phi2 vdda vssa vddd vssd
XCp     topp  bp    sky130_fd_pr__cap_mim_m3_1 w=7 l=217
XCn     topn  bn    sky130_fd_pr__cap_mim_m3_1 w=7 l=217

Xi1     phi1  vssd vssd vddd vddd phi1b sky130_fd_sc_hd__inv_1
Xa1     sel0  phi2 vssd vssd vddd vddd up   sky130_fd_sc_hd__and2_1
Xa2     sel0  phi2 vssd vssd vddd vddd dn   sky130_fd_sc_hd__and2b_1
Xi2     up    vssd vssd vddd vddd upb   sky130_fd_sc_hd__inv_1
Xi3     dn    vssd vssd vddd vddd dnb   sky130_fd_sc_hd__inv_1

XSipn   bp    phi1  inp   vssa sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSipp   bp    phi1b inp   vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSinn   bn    phi1  inn   vssa sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSinp   bn    phi1b inn   vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

XSupn   bp    up    vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSupp   bp    upb   vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSunn   bn    up    vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSunp   bn    upb   vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSdpn   bp    dn    vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSdpp   bp    dnb   vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSdnn   bn    dn    vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSdnp   bn    dnb   vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends dac31

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdda    vdda  0     {vdd}
Vddd    vddd  0     {vddd}
Ibias   0     ibias 1u
Vib2    ib2s  0     0.9
Rib2    ib2s  ib2   10k
Xbias   ibias vcmo ib2 vbp vcp vcn vbn vdda 0 bias

* ---------------------------------------------------------------------------
* Zero input, references at vcm
* ---------------------------------------------------------------------------
Vcm     vcms  0     {vcm}
Rinp    vcms  inp   1k
Rinn    vcms  inn   1k
Rrefp   vcms  vrefp 100
Rrefn   vcms  vrefn 100
Cinp    inp   0     10p
Cinn    inn   0     10p
Crefp   vrefp 0     100p
Crefn   vrefn 0     100p

* ---------------------------------------------------------------------------
* Clock phases and reset
* ---------------------------------------------------------------------------
* phi2e and phi2 fall at 1 and 3 ns, phi1 and phi1e rise at 8 ns, phi1e and
* phi1 fall at 251 and 253 ns, phi2 and phi2e rise at 258 ns. As in the
* logic, pre and rst fall with a falling clock edge, rst two periods after pre.
* pre lasts two and a half periods, so that the bias has settled before the
* CMFB capacitors are preset.
Vphi1   p1s   0  pulse(0 {vddd} 8n   1n 1n 244n 500n)
Vphi1b  p1bs  0  pulse({vddd} 0 8n   1n 1n 244n 500n)
Vphi1e  p1es  0  pulse(0 {vddd} 8n   1n 1n 242n 500n)
Vphi1eb p1ebs 0  pulse({vddd} 0 8n   1n 1n 242n 500n)
Vphi2   p2s   0  pulse(0 {vddd} 258n 1n 1n 244n 500n)
Vphi2b  p2bs  0  pulse({vddd} 0 258n 1n 1n 244n 500n)
Vphi2e  p2es  0  pulse(0 {vddd} 258n 1n 1n 242n 500n)
Vphi2eb p2ebs 0  pulse({vddd} 0 258n 1n 1n 242n 500n)
Vpre    pres  0  pwl(0 {vddd} 1251n {vddd} 1252n 0)
Vpreb   prebs 0  pwl(0 0 1251n 0 1252n {vddd})
Vrst    rsts  0  pwl(0 {vddd} 2251n {vddd} 2252n 0)
Vrstb   rstbs 0  pwl(0 0 2251n 0 2252n {vddd})
Rphi1   p1s   phi1   1k
Rphi1b  p1bs  phi1b  1k
Rphi1e  p1es  phi1e  1k
Rphi1eb p1ebs phi1eb 1k
Rphi2   p2s   phi2   1k
Rphi2b  p2bs  phi2b  1k
Rphi2e  p2es  phi2e  1k
Rphi2eb p2ebs phi2eb 1k
Rpre    pres  pre    1k
Rpreb   prebs preb   1k
Rrst    rsts  rst    1k
Rrstb   rstbs rstb   1k

* DAC code, of no effect with both references on vcm
Rsel    vddd  sel0   1k

* ---------------------------------------------------------------------------
* First integrator
* ---------------------------------------------------------------------------
Xint    inp inn vrefp vrefn vcmo
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb pre preb
+ vbp vcp vcn vbn outp outn vdda 0 vddd 0 int1

* int2 input load: Csam2 and Cadd2 per side, comparator and wiring estimate
XCsam2p outp  0     sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCsam2n outn  0     sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCadd2p outp  0     sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCadd2n outn  0     sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Cwp     outp  0     20f
Cwn     outn  0     20f

.control
set num_threads=1
save v(outp) v(outn) v(vcmo)
* A 2 ns largest step halves the time, and two mismatch samples at tt read
* within 0.4 uV of a run with 0.5 ns steps.
tran 0.5n 6u 0 2n

* end of phi2 in periods 6 and 11, two periods after the release
let vod = v(outp) - v(outn)
let cm  = (v(outp) + v(outn))/2 - v(vcmo)
let k = 0
while time[k] < 3495n
  let k = k + 1
end
let early = vod[k]
while time[k] < 5995n
  let k = k + 1
end
let late = vod[k]
let offset_uv = 1e6*(late - early)/5*21/31
let cm_error_mv = 1000*cm[k]
echo "offset_uv = $&offset_uv"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
