* ---------------------------------------------------------------------------
* ota1.sp  Current-starved inverter OTA with SC CMFB
* ---------------------------------------------------------------------------
* Each half is an inverter, so inp drives outn and inn drives outp. The CMFB
* output (cmfb) and the tail gate (tail) are separate pins so that a testbench
* can break the common-mode loop. The parent ties them together. rst and rstb
* reach no device here: the reset shorts are in int1.

.subckt ota1 inp inn outp outn cmfb tail vcmo vbp vcp vcn vbn
+ phi1 phi1b phi2 phi2b rst rstb pre preb vdda vssa

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* head source, 40 units of the vbp diode's 0.5 uA unit in ten groups.
* 8/1 units for a Vdsat of 51 mV at ss_cold (78 mV at 4/2), which pays
* for the P pair's 41 mV more Vsg there.
XMhead0  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead1  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead2  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead3  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead4  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead5  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead6  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead7  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead8  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhead9  top  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58

* P pair, well on vdda: the reverse body bias raises Vsg at ff_hot for headroom.
* At ff, 85 C, 1.62 V the 32/1 pair has 56 mV more Vsg than an 80/1 pair
* and 37 mV more Vdsat, which leaves 19 mV more for the pair and cascode.
XMpa    pa    inp  top  vdda sky130_fd_pr__pfet_01v8_lvt w=32  l=1       ad=9.28 as=9.28 pd=64.58  ps=64.58
XMpb    pb    inn  top  vdda sky130_fd_pr__pfet_01v8_lvt w=32  l=1       ad=9.28 as=9.28 pd=64.58  ps=64.58

* P cascodes, ten times the pair's width: 33 mV less Vdsat than at 80/1
XMpca   outn  vcp  pa   vdda sky130_fd_pr__pfet_01v8_lvt w=320 l=1       ad=92.8 as=92.8 pd=640.58 ps=640.58
XMpcb   outp  vcp  pb   vdda sky130_fd_pr__pfet_01v8_lvt w=320 l=1       ad=92.8 as=92.8 pd=640.58 ps=640.58

* N cascodes, same density as the pair so vcn tracks it
XMnca   outn  vcn  na   vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5      ad=11.6 as=11.6 pd=80.58 ps=80.58
XMncb   outp  vcn  nb   vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5      ad=11.6 as=11.6 pd=80.58 ps=80.58

* N pair, weak inversion at 10 uA, wide to keep vcmo low at ss_cold
XMna    na    inp  bot  vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5      ad=11.6 as=11.6 pd=80.58 ps=80.58
XMnb    nb    inn  bot  vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5      ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail source, 22 units of the vbn diode for the head's 20 uA: at the tail's
* lower drain voltage a unit carries about 9 % less than the diode, and 20
* units needed a gate 4 to 5 mV above vbn, which the CMFB preset left as an
* output common-mode error at release. L = 0.5 keeps the gate capacitance
* small beside the CMFB capacitors, so the CMFB converges fast.
XMtail  bot   tail vssa vssa sky130_fd_pr__nfet_01v8     w=4  l=0.5 m=22 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* Switched-capacitor CMFB
* ---------------------------------------------------------------------------
* sense capacitors, 200 fF each, Cc = 4 x Cs: four units of Cs's 5 x 5 um
* a side, so the drawn array interdigitates them on one bottom plate (cmfb)
XCcp0   ccp   cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcp1   ccp   cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcp2   ccp   cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcp3   ccp   cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcn0   ccn   cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcn1   ccn   cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcn2   ccn   cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcn3   ccn   cmfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Cc series switches, open only while pre is high. A few kOhm against 200 fF
* puts their pole far above the common-mode crossover.
XKpn    ccp   preb  outp vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKpp    ccp   pre   outp vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKnn    ccn   preb  outn vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKnp    ccn   pre   outn vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched capacitors, 50 fF each: about 13 % of the common-mode error is
* removed per period, with the tail gate on the same node
XCsp    sp    sb   sky130_fd_pr__cap_mim_m3_1 w=5   l=5
XCsn    sn    sb   sky130_fd_pr__cap_mim_m3_1 w=5   l=5

* phi1 refresh to vcmo and vbn, minimum LVT gates (small capacitors)
XS1pn   sp    phi1  vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1pp   sp    phi1b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XS1nn   sn    phi1  vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1np   sn    phi1b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XS1bn   sb    phi1  vbn  vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1bp   sb    phi1b vbn  vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94

* phi2 connection across the sense capacitors. They join Cc on its own
* plate, so while pre is high they are preset with it instead of sampling
* the output.
XS2pn   sp    phi2  ccp  vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2pp   sp    phi2b ccp  vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XS2nn   sn    phi2  ccn  vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2np   sn    phi2b ccn  vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XS2bn   sb    phi2  cmfb vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2bp   sb    phi2b cmfb vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---------------------------------------------------------------------------
* CMFB preset
* ---------------------------------------------------------------------------
* While pre is high, Cc is lifted off the outputs and charged to vcmo - vbn,
* with the tail on vbn. Nothing holds the outputs, so OTA1 puts no DC current
* into vcmo. Their common mode walks 0.1 to 0.43 V up, though, and int2's
* Csam2 then lifts vcmo by 4 to 20 mV until pre falls, which Cc takes into its
* preset. Once pre falls, int1 keeps OTA1 in unity feedback with Cc back on
* the outputs until rst falls, and the continuous path through Cc brings the
* output common mode to within the tail-gate offset of vcmo.
XRpn    ccp   pre   vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRpp    ccp   preb  vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRnn    ccn   pre   vcmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRnp    ccn   preb  vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRbn    cmfb  pre   vbn  vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRbp    cmfb  preb  vbn  vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends ota1
