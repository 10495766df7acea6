blocks_ota1_noise OTA1 input-referred noise and input capacitance
* ---------------------------------------------------------------------------
* blocks_ota1_noise.sp  OTA1 noise and input capacitance for the model
* ---------------------------------------------------------------------------
* OTA1 sits in int1's integrating-phase network (Cs to ground, Cint1 from
* each output, int2's Csam2 and Cadd2 and 20 fF of comparator and wiring on
* the outputs), with its DC level from output to summing node through
* noiseless inductors, and a copy sits in the CDS phase's network. The differential input source lies between each
* summing node and its gate, so the input-referred density does not depend
* on the loop around it. The SC CMFB's steady state is stood in for as in
* blocks_ota1_dc (tail at vbn + output common mode - vcmo).
*
* The default sparse solver is kept: KLU breaks .noise.

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdda    vdda  0     {vdd}
Ibias   0     ibias 1u
Vib2    ib2s  0     0.9
Rib2    ib2s  ib2   10k
Xbias   ibias vcmo ib2 vbp vcp vcn vbn vdda 0 bias

* ---------------------------------------------------------------------------
* OTA1 and its input source
* ---------------------------------------------------------------------------
Xdut    gn gp outp outn cm cm vcmo vbp vcp vcn vbn 0 vdda vdda 0 0 vdda 0 vdda vdda 0 ota1
Vid     vd    0     dc 0 ac 1
Exn     gnx   sumn  vd 0  0.5
Exp     gpx   sump  vd 0 -0.5
Vmn     gn    gnx   0
Vmp     gp    gpx   0

* ---------------------------------------------------------------------------
* int1 in phi2
* ---------------------------------------------------------------------------
XCip    outp  sump  cint1_p
XCin    outn  sumn  cint1_n
XCsp    0     sump  cs_p
XCsn    0     sumn  cs_n
Ldp     outp  sump  1e9
Ldn     outn  sumn  1e9

* int2 and comparator load
XCsamp  outp  0     csam2_p
XCsamn  outn  0     csam2_n
XCaddp  outp  0     cadd2_p
XCaddn  outn  0     cadd2_n
Cwp     outp  0     20f
Cwn     outn  0     20f

* SC CMFB steady state
Ecm     tset  0     vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
Lcm     tset  cm    1e9

* Output holds, open during .noise. For the input capacitance they hold the
* outputs at AC ground, so that no Miller gain enters the figure.
Chp     outp  0     1e-18
Chn     outn  0     1e-18

* ---------------------------------------------------------------------------
* int1 in phi1, a copy with its own bias
* ---------------------------------------------------------------------------
* The CDS short ties each output to its summing node, which carries Cs and
* Cadd2 and the wiring, not Cint1 or Csam2. The short is a wire here because
* its own noise belongs to the model's kT/C term.
Ibias1  0     ibias1 1u
Rib21   ib2s  ib21  10k
Xbias1  ibias1 vcmo1 ib21 vbp1 vcp1 vcn1 vbn1 vdda 0 bias
Xcds    g1n g1p s1p s1n cm1 cm1 vcmo1 vbp1 vcp1 vcn1 vbn1 0 vdda vdda 0 0 vdda 0 vdda vdda 0 ota1
Vid1    vd1   0     dc 0 ac 1
Ex1n    g1nx  s1n   vd1 0  0.5
Ex1p    g1px  s1p   vd1 0 -0.5
Vs1n    g1n   g1nx  0
Vs1p    g1p   g1px  0
XCs1p   0     s1p   cs_p
XCs1n   0     s1n   cs_n
XCa1p   s1p   0     cadd2_p
XCa1n   s1n   0     cadd2_n
Cw1p    s1p   0     20f
Cw1n    s1n   0     20f
Ecm1    tset1 0     vol='v(vbn1) + (v(s1p) + v(s1n))/2 - v(vcmo1)'
Lcm1    tset1 cm1   1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) Vid dec 10 100 1e8
setplot noise1
wrdata ota1_noise_raw.txt inoise_spectrum
setplot

* The charge that each phase leaves behind follows the summing nodes, so
* their noise, integrated to well past OTA1's bandwidth, is what a sample
* holds: in phi2 through Cint1, in phi1 on Cs.
noise v(sump,sumn) Vid dec 20 100 1e9
setplot noise3
wrdata ota1_noise_phase2.txt onoise_spectrum
setplot
noise v(s1p,s1n) Vid1 dec 20 100 1e9
setplot noise5
wrdata ota1_noise_phase1.txt onoise_spectrum
setplot

* current into each gate over its own voltage, at 1 MHz
alter chp 1e-6
alter chn 1e-6
ac lin 1 1e6 1e6
let cin_p = imag(-i(vmp)/v(gp))/(2*pi*1e6)
let cin_n = imag(-i(vmn)/v(gn))/(2*pi*1e6)
echo "cin_p_f = $&cin_p"
echo "cin_n_f = $&cin_n"
.endc
.end
