* ---------------------------------------------------------------------------
* ota2.sp  Telescopic OTA with switched-capacitor CMFB for int2
* ---------------------------------------------------------------------------
* The CMFB output (cmfb) and the tail gate (ctail) are separate pins so that
* a testbench can break the common-mode loop. int2 ties them together.
.subckt ota2 inp inn outp outn cmfb ctail vcm ib2 phi1 phi1b phi2 phi2b rst rstb vdda vssa

* ---------------------------------------------------------------------------
* Bias from ib2
* ---------------------------------------------------------------------------
* Mirrors use equal unit devices with m, because the kit's models are binned
* by width and a wider device of the same density carries another current.
* ib2 is sunk by the bias block through the diode and the poly resistor, so
* the PMOS cascode gate (the ib2 pin itself) sits 0.2 V below vbp and leaves
* the current sources that much drain-source voltage. Low-threshold PMOS keep
* ib2 near 0.7 V at ss_cold, where the standard ones left the sink 0.24 V.
xmpd  vbp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA diode, density of the sources
xrcp  vbp   ib2   vssa sky130_fd_pr__res_high_po w=0.35 l=200                          $ 200 kOhm, 0.2 V source headroom

* the tail replica copies a core half, cascode included, so that vbn is the
* tail gate voltage at which the CMFB leaves the output at vcm
xmpa  pa    vbp   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one core source unit
xmpac vbn   ib2   pa    vdda sky130_fd_pr__pfet_01v8_lvt w=2.67  l=0.5  ad=0.7743 as=0.7743 pd=5.92 ps=5.92  $ one core cascode unit
xmna  vbn   vbn   vssa  vssa sky130_fd_pr__nfet_01v8    w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail density, CMFB reference

* The cascode gate is built up from the tail node, so the input pair keeps
* 0.15 V of Vds wherever vcmo puts the input common mode. The branch's 1 uA
* joins the tail current, which the CMFB sets anyway.
xmpb  vcn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA into the cascode replica
xmnb1 vcn   vcn   nb    vssa sky130_fd_pr__nfet_01v8    w=1.4   l=0.5  ad=0.406 as=0.406 pd=3.38 ps=3.38  $ cascode density at 1 uA
xrcn  nb    tail  vssa sky130_fd_pr__res_high_po w=0.35 l=150                          $ 150 kOhm, 0.15 V pair Vds

* ---------------------------------------------------------------------------
* Telescopic core, 3 uA a side
* ---------------------------------------------------------------------------
xmt   tail  ctail vssa  vssa sky130_fd_pr__nfet_01v8    w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7  $ pair 6 uA plus the cascode bias 1 uA
xmi1  n1    inp   tail  vssa sky130_fd_pr__nfet_01v8_lvt w=10    l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion, works at 0.72 V
xmi2  n2    inn   tail  vssa sky130_fd_pr__nfet_01v8_lvt w=10    l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion, works at 0.72 V
xmnc1 outn  vcn   n1    vssa sky130_fd_pr__nfet_01v8    w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, high output resistance
xmnc2 outp  vcn   n2    vssa sky130_fd_pr__nfet_01v8    w=4     l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, high output resistance
xmpc1 outn  ib2   p1    vdda sky130_fd_pr__pfet_01v8_lvt w=2.67  l=0.5  ad=0.7743 as=0.7743 pd=5.92 ps=5.92 m=3  $ cascode, low Vsg for swing
xmpc2 outp  ib2   p2    vdda sky130_fd_pr__pfet_01v8_lvt w=2.67  l=0.5  ad=0.7743 as=0.7743 pd=5.92 ps=5.92 m=3  $ cascode, low Vsg for swing
xmps1 p1    vbp   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3  $ 3 uA, three diode units
xmps2 p2    vbp   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3  $ 3 uA, three diode units

* ---------------------------------------------------------------------------
* Switched-capacitor CMFB
* ---------------------------------------------------------------------------
* Cs is charged to vcm - vbn in phi1 and shared with Cc in phi2.
xcc1  outp  cmfb  sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                               $ 40 fF, Cc/Cs = 2
xcc2  outn  cmfb  sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                               $ 40 fF, Cc/Cs = 2
xcs1  sa1   sb1   sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2                               $ 20 fF, settles in a few periods
xcs2  sa2   sb2   sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2                               $ 20 fF, settles in a few periods

xs1rn sa1   phi1  vcm   vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs1rp sa1   phi1b vcm   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs1bn sb1   phi1  vbn   vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs1bp sb1   phi1b vbn   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs1on sa1   phi2  outp  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs1op sa1   phi2b outp  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs1cn sb1   phi2  cmfb  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs1cp sb1   phi2b cmfb  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs2rn sa2   phi1  vcm   vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs2rp sa2   phi1b vcm   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs2bn sb2   phi1  vbn   vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs2bp sb2   phi1b vbn   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs2on sa2   phi2  outn  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs2op sa2   phi2b outn  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs2cn sb2   phi2  cmfb  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xs2cp sb2   phi2b cmfb  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load

* preset while rst is high
xsrcn cmfb  rst   vbn   vssa sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
xsrcp cmfb  rstb  vbn   vdda sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 20 fF load
.ends ota2
