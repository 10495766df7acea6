* ---------------------------------------------------------------------------
* int2.sp  Second integrator with feed-forward capacitor
* ---------------------------------------------------------------------------

.subckt int2 in1p in1n outp outn vcm vcmo phi1 phi1b phi2 phi2b phi2eb rst rstb pre ib2 vdda vssa vddd vssd

* ---------------------------------------------------------------------------
* OTA2
* ---------------------------------------------------------------------------
* in1p feeds summing node sa, whose feedback capacitor returns from outn, so
* outp - outn follows in1p - in1n with positive sign.
xota  sa sb outp outn cm cm vcm ib2 phi1 phi1b phi2 phi2b rst rstb vdda vssa ota2

* ---------------------------------------------------------------------------
* Integrating and feed-forward capacitors
* ---------------------------------------------------------------------------
* Cadd2 has no switches, so OTA1's return to its offset in phi1 withdraws the
* feed-forward charge it added in phi2.
xcip  sa    outn  sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32                          $ Cint2, 600 fF
xcin  sb    outp  sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32                          $ Cint2, 600 fF
xcap  in1p  sa    sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                $ Cadd2, 450 fF, b = 0.75
xcan  in1n  sb    sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                $ Cadd2, 450 fF, b = 0.75

* ---------------------------------------------------------------------------
* Sampling capacitors
* ---------------------------------------------------------------------------
* Csam2 tracks OTA1's output in phi2 and dumps into the opposite summing node
* in phi1. The crossing gives it the sign of Cadd2.
xcsp  lp    rp    sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66                            $ Csam2, 150 fF, a2 = 0.25
xcsn  ln    rn    sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66                            $ Csam2, 150 fF, a2 = 0.25

* Csam2 tracks only once pre has fallen. While OTA1's outputs float in the
* CMFB preset, its charge would carry OTA1's head-tail imbalance into vcmo
* every period and lift vcmo by up to 20 mV, against which Cc is preset.
xtrk  phi2b  pre  vssd vssd vddd vddd track  sky130_fd_sc_hd__nor2_1                $ phi2 and not pre
xtrkb track  vssd vssd vddd vddd trackb      sky130_fd_sc_hd__inv_1

* The vcmo-side plates open on phi2e, with Cint1's series switch, and fix
* Csam2's charge there. From then on OTA1 has no feedback and its outputs
* run off, which the input-side plates, opening with phi2, no longer see.
xtre  phi2eb pre  vssd vssd vddd vddd tracke sky130_fd_sc_hd__nor2_1                $ phi2e and not pre
xtreb tracke vssd vssd vddd vddd trackeb     sky130_fd_sc_hd__inv_1

xslpn lp    track in1p  vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xslpp lp    trackb in1p  vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xsrpn rp    tracke vcmo  vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xsrpp rp    trackeb vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xslnn ln    track in1n  vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xslnp ln    trackb in1n  vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xsrnn rn    tracke vcmo  vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xsrnp rn    trackeb vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase

xdlpn lp    phi1  vcmo  vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xdlpp lp    phi1b vcmo  vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xdrpn rp    phi1  sb    vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xdrpp rp    phi1b sb    vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xdlnn ln    phi1  vcmo  vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xdlnp ln    phi1b vcmo  vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xdrnn rn    phi1  sa    vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase
xdrnp rn    phi1b sa    vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 150 fF, settles well inside a phase

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* While rst is high the summing nodes sit at vcmo and the outputs at vcm, so
* Cint2 and the CMFB capacitors start from their operating charge.
xrsan sa    rst   vcmo  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, speed uncritical
xrsap sa    rstb  vcmo  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, speed uncritical
xrsbn sb    rst   vcmo  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, speed uncritical
xrsbp sb    rstb  vcmo  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, speed uncritical
xropn outp  rst   vcm   vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, speed uncritical
xropp outp  rstb  vcm   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, speed uncritical
xronn outn  rst   vcm   vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, speed uncritical
xronp outn  rstb  vcm   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, speed uncritical

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
* estimated routing to comp_fine's sampling pair and OTA1
cwop  outp  vssa  5f
cwon  outn  vssa  5f
cwsa  sa    vssa  3f
cwsb  sb    vssa  3f
.ends int2
