blocks_ota2_dc OTA2 DC gain over its output swing
* ---------------------------------------------------------------------------
* blocks_ota2_dc.sp  OTA2 DC gain curve for the model
* ---------------------------------------------------------------------------
* As blocks_ota1_dc, with the inputs shifted by vcmo - vcm from the outputs
* they are closed on, so that they sit at vcmo as int2's reset leaves its
* summing nodes. The SC CMFB's steady state puts the tail gate at
* vbn + (output common mode - vcm), with vbn OTA2's own replica node.

.options reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15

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
* OTA2 with swept offset, phi1 switch states
* ---------------------------------------------------------------------------
Xota    ga gb outp outn cm cm vcm ib2 vdda 0 0 vdda 0 vdda vdda 0 ota2
Vsweep  sweep 0     0
Lfa     outn  fa    1e6
Exa     ga    0     vol='v(fa) + v(vcmo) - v(vcm) + v(sweep)'
Lfb     outp  fb    1e6
Exb     gb    0     vol='v(fb) + v(vcmo) - v(vcm) - v(sweep)'

* SC CMFB steady state
Ecm     tset  0     vol='v(xota.vbn) + (v(outp) + v(outn))/2 - v(vcm)'
Lcm     tset  cm    1e6

* comparator and wiring
Cwp     outp  0     20f
Cwn     outn  0     20f

.control
set num_threads=1
dc Vsweep -0.35 0.35 0.025

let vod = v(outp) - v(outn)
let vinput = v(ga) - v(gb)
let cm = (v(outp) + v(outn))/2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata ota2_dc.txt vod vinput cm
.endc
.end
