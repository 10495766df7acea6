blocks_ota1_dc OTA1 gain curve and common-mode error
* ---------------------------------------------------------------------------
* blocks_ota1_dc.sp  OTA1 DC gain curve for the model
* ---------------------------------------------------------------------------
* Each half is closed on itself through an inductor with an offset source, as
* in ota1_dc, and the offset is swept until the differential output reaches
* about +-0.8 V. The model takes the incremental gain between neighbouring
* points, so the tolerances are those of ota1_dc.
*
* The SC CMFB holds no DC path. In steady state Cc carries the charge that
* Cs brings from vcmo and vbn in every phi1, so the tail gate sits at
* vbn + (output common mode - vcmo), a level shift of gain one and not an
* amplifier. The bench source below enforces exactly that relation through a
* large inductor, so the output common mode settles where OTA1's own
* common-mode gain leaves it and its error against vcmo is a real figure.

.options reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdda    vdda  0     {vdd}
Ibias   0     ibias 1u
Vib2    ib2s  0     0.9
Rib2    ib2s  ib2   10k
Xbias   ibias vcmo ib2 vbp vcp vcn vbn vdda 0 bias

* ---------------------------------------------------------------------------
* OTA1 with swept offset, integrating-phase switch states
* ---------------------------------------------------------------------------
Xdut    gn gp outp outn cm cm vcmo vbp vcp vcn vbn 0 vdda vdda 0 0 vdda 0 vdda vdda 0 ota1
Vsweep  sweep 0     0
Lfn     outn  fn    1e6
Exn     gn    fn    sweep 0  1
Lfp     outp  fp    1e6
Exp     gp    fp    sweep 0 -1

* SC CMFB steady state
Ecm     tset  0     vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
Lcm     tset  cm    1e6

* int2 input load and wiring
Csp     outp  0     0.62p
Csn     outn  0     0.62p

.control
set num_threads=1
dc Vsweep -0.4 0.4 0.025

let vod = v(outp) - v(outn)
let vinput = v(gn) - v(gp)
let cm = (v(outp) + v(outn))/2 - v(vcmo)
set wr_singlescale
set wr_vecnames
wrdata ota1_dc.txt vod vinput cm
.endc
.end
