blocks_ota1_step OTA1 settling in int1's integrating phase
* ---------------------------------------------------------------------------
* blocks_ota1_step.sp  OTA1 step response in int1's phi2 feedback
* ---------------------------------------------------------------------------
* int1 in phi2 with lumped Cs and Cint1 of the kit's MIM model, Cint1's real
* series switch held on and the CDS short held off. The DAC's bottom plates
* step differentially through 200 Ohm, about the 31 units' reference paths
* in parallel (3 to 7 kOhm each), with 2 ns edges: a small step at t1, then
* a large one of each sign at t2 and t3. zoomadc/blocks.py fills in the
* step sizes and times.
*
* The summing nodes take their DC level from the outputs through large
* inductors, as the CDS phase leaves them, and the SC CMFB's steady state
* is stood in for as in blocks_ota1_dc (tail at vbn + output common mode -
* vcmo), with Cc left in place for its fast path.

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 klu

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdda    vdda  0     {vdd}
Ibias   0     ibias 1u
Vib2    ib2s  0     0.9
Rib2    ib2s  ib2   10k
Xbias   ibias vcmo ib2 vbp vcp vcn vbn vdda 0 bias

* ---------------------------------------------------------------------------
* int1 in phi2
* ---------------------------------------------------------------------------
Xdut    sumn sump outp outn cm cm vcmo vbp vcp vcn vbn 0 vdda vdda 0 0 vdda 0 vdda vdda 0 ota1

XCip    outp  cip   cint1_p
XCin    outn  cin   cint1_n
XSipn   cip   vdda  sump  0     sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSipp   cip   0     sump  vdda  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSinn   cin   vdda  sumn  0     sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSinp   cin   0     sumn  vdda  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* open CDS short
XScpn   outp  0     sump  0     sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScpp   outp  vdda  sump  vdda  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XScnn   outn  0     sumn  0     sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScnp   outn  vdda  sumn  vdda  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

XCsp    botp  sump  cs_p
XCsn    botn  sumn  cs_n

* settled DC levels
Ldp     outp  sump  1e9
Ldn     outn  sumn  1e9
Ecm     tset  0     vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
Lcm     tset  cm    1e9

* int2 and comparator load
XCsamp  outp  0     csam2_p
XCsamn  outn  0     csam2_n
XCaddp  outp  0     cadd2_p
XCaddn  outn  0     cadd2_n
Cwp     outp  0     20f
Cwn     outn  0     20f

* ---------------------------------------------------------------------------
* Bottom-plate steps
* ---------------------------------------------------------------------------
Vbp     sbotp 0     pwl(0 {vcm} {@t1@} {vcm} {@t1@+@edge@} {vcm+@small@/2} {@t2@} {vcm+@small@/2}
+                       {@t2@+@edge@} {vcm+@small@/2+@large@/2} {@t3@} {vcm+@small@/2+@large@/2}
+                       {@t3@+@edge@} {vcm+@small@/2} {@tstop@} {vcm+@small@/2})
Vbn     sbotn 0     pwl(0 {vcm} {@t1@} {vcm} {@t1@+@edge@} {vcm-@small@/2} {@t2@} {vcm-@small@/2}
+                       {@t2@+@edge@} {vcm-@small@/2-@large@/2} {@t3@} {vcm-@small@/2-@large@/2}
+                       {@t3@+@edge@} {vcm-@small@/2} {@tstop@} {vcm-@small@/2})
Rbp     sbotp botp  200
Rbn     sbotn botn  200

.control
set num_threads=1
tran 0.1n @tstop@ 0 0.5n
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ota1_step.txt vod
.endc
.end
