* ---------------------------------------------------------------------------
* int1.sp  First integrator: OTA1, CDS and Cint1
* ---------------------------------------------------------------------------
* The P half of the DAC feeds the summing node whose Cint1 returns from outp,
* so outp rises with inp - vrefp. OTA1 inverts, so that node drives its inn.

.subckt int1 inp inn vrefp vrefn vcmo
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb pre preb
+ vbp vcp vcn vbn outp outn vdda vssa vddd vssd

* ---------------------------------------------------------------------------
* DAC and OTA
* ---------------------------------------------------------------------------
Xdac    inp inn vrefp vrefn sump sumn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ phi1 phi2 vdda vssa vddd vssd dac31

Xota    sumn sump outp outn cmfb cmfb vcmo vbp vcp vcn vbn
+ phi1 phi1b phi2 phi2b rst rstb pre preb vdda vssa ota1

* ---------------------------------------------------------------------------
* CDS short
* ---------------------------------------------------------------------------
* phi1e ties each output to its own input. About 1 kOhm at vcmo and under
* 3 kOhm from 0.5 to 1.3 V at ss_cold, well below the 10 kOhm that keeps the
* CDS loop from ringing.
XScdspn outp  phi1e  sump  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScdspp outp  phi1eb sump  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XScdsnn outn  phi1e  sumn  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XScdsnp outn  phi1eb sumn  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------------------
* Cint1, 21 units per side
* ---------------------------------------------------------------------------
* separate units like the DAC's, so a1 = 31/21 holds at every cap corner
XCip0  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip1  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip2  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip3  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip4  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip5  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip6  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip7  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip8  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip9  outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip10 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip11 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip12 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip13 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip14 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip15 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip16 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip17 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip18 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip19 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCip20 outp  cip   sky130_fd_pr__cap_mim_m3_1 w=7 l=7

XCin0  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin1  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin2  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin3  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin4  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin5  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin6  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin7  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin8  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin9  outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin10 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin11 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin12 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin13 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin14 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin15 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin16 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin17 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin18 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin19 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCin20 outn  cin   sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* series switch, opens on phi2e before the DAC plates move. Sized like the
* CDS short because it sits inside the same loop.
XSintpn cip   phi2e  sump  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSintpp cip   phi2eb sump  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSintnn cin   phi2e  sumn  vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSintnp cin   phi2eb sumn  vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset short across Cint1. In phi2 of the reset periods it closes OTA1's
* unity-feedback loop together with the series switch.
XSrstpn cip   rst    outp  vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrstpp cip   rstb   outp  vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSrstnn cin   rst    outn  vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSrstnp cin   rstb   outn  vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends int1
