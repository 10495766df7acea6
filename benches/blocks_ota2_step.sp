blocks_ota2_step OTA2 settling in int2's phi1 feedback
* ---------------------------------------------------------------------------
* blocks_ota2_step.sp  OTA2 step response in int2's phi1 feedback
* ---------------------------------------------------------------------------
* int2 in phi1: Csam2 dumps into the opposite summing node, Cadd2 hangs from
* OTA1's output held at vcmo through 1 kOhm, and Cint2 closes each half. The
* free plates of Csam2 step differentially through 5 kOhm, about the two
* phi1 switches of Csam2 in series, with 2 ns edges: a small step at t1, then
* a large one of each sign at t2 and t3. zoomadc/blocks.py fills in the step
* sizes and times.
*
* The summing nodes take their DC level from the outputs through large
* inductors, shifted by vcmo - vcm as int2's reset leaves them, and the SC
* CMFB's steady state is stood in for as in blocks_ota2_dc.

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 klu

* ---------------------------------------------------------------------------
* Supplies, references and bias
* ---------------------------------------------------------------------------
Vdda    vdda  0     {vdd}
Vcm     vcms  0     {vcm}
Rcm     vcms  vcm   1k
Ccm     vcm   0     1p
Ibias   0     ibias 1u
Xbias   ibias vcmo ib2 vbp vcp vcn vbn vdda 0 bias

* ---------------------------------------------------------------------------
* int2 in phi1
* ---------------------------------------------------------------------------
Xota    sa sb outp outn cm cm vcm ib2 vdda 0 0 vdda 0 vdda vdda 0 ota2

XCi2p   sa    outn  cint2_p
XCi2n   sb    outp  cint2_n
XCaddp  in1p  sa    cadd2_p
XCaddn  in1n  sb    cadd2_n
XCsamp  lp    sb    csam2_p
XCsamn  ln    sa    csam2_n
Rin1p   vcmo  in1p  1k
Rin1n   vcmo  in1n  1k

* settled DC levels
Efa     fa    0     vol='v(outn) + v(vcmo) - v(vcm)'
Lsa     fa    sa    1e9
Efb     fb    0     vol='v(outp) + v(vcmo) - v(vcm)'
Lsb     fb    sb    1e9
Ecm     tset  0     vol='v(xota.vbn) + (v(outp) + v(outn))/2 - v(vcm)'
Lcm     tset  cm    1e9

* wiring, and the switches of comp_fine's pair, which holds in phi1
Cwsa    sa    0     3f
Cwsb    sb    0     3f
Cwp     outp  0     20f
Cwn     outn  0     20f

* ---------------------------------------------------------------------------
* Csam2 steps
* ---------------------------------------------------------------------------
Vlp     slp   0     pwl(0 {vcm} {@t1@} {vcm} {@t1@+@edge@} {vcm+@small@/2} {@t2@} {vcm+@small@/2}
+                       {@t2@+@edge@} {vcm+@small@/2+@large@/2} {@t3@} {vcm+@small@/2+@large@/2}
+                       {@t3@+@edge@} {vcm+@small@/2} {@tstop@} {vcm+@small@/2})
Vln     sln   0     pwl(0 {vcm} {@t1@} {vcm} {@t1@+@edge@} {vcm-@small@/2} {@t2@} {vcm-@small@/2}
+                       {@t2@+@edge@} {vcm-@small@/2-@large@/2} {@t3@} {vcm-@small@/2-@large@/2}
+                       {@t3@+@edge@} {vcm-@small@/2} {@tstop@} {vcm-@small@/2})
Rlp     slp   lp    5k
Rln     sln   ln    5k

.control
set num_threads=1
tran 0.1n @tstop@ 0 0.5n
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ota2_step.txt vod
.endc
.end
