* ---------------------------------------------------------------------------
* bias.sp  Current mirrors and vcmo replica for OTA1
* ---------------------------------------------------------------------------
* vcmo comes from one OTA1 half at a quarter of its width and current, with its
* inputs tied to its output. A resistor replaces the replica's tail source so
* that only the head source sets the current and vcmo does not depend on the
* match of two sources in series.

.subckt bias ibias vcmo ib2 vbp vcp vcn vbn vdda vssa

* ---------------------------------------------------------------------------
* Input mirror
* ---------------------------------------------------------------------------
* 1 uA reference diode, long for matching
XMref   ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA2 bias pin, 1 uA
XMib2   ib2   ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2 uA into the vbp diode, two units
XMpd0   vbp   ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpd1   vbp   ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Head mirror
* ---------------------------------------------------------------------------
* units of 0.5 uA, the unit of OTA1's head source. Separate instances so
* that each unit draws its own mismatch.
XMpdio0 vbp   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpdio1 vbp   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpdio2 vbp   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpdio3 vbp   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpn0   vbn   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpn1   vbn   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr0   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr1   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr2   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr3   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr4   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpc0   vcn   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpc1   vcn   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Tail reference
* ---------------------------------------------------------------------------
* one unit of OTA1's tail at 1 uA, CMFB reference level
XMbn    vbn   vbn   vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCvbn   vbn   vssa  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------------------
* vcmo replica
* ---------------------------------------------------------------------------
* quarter-width OTA1 half at 2.5 uA, inputs on its own output
XMrp    rpa   vcmo  rtop vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrpc   vcmo  vcp   rpa  vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrnc   vcmo  vcn   rna  vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrn    rna   vcmo  rbot vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail resistor, about 0.14 V at 2.5 uA
XRtail  rbot  vssa  vssa sky130_fd_pr__res_high_po w=0.35 l=53.5

XCvcmo  vcmo  vssa  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* 1 uA through a divider centred on vcmo: vcn above it and vcp below it,
* each by one input-device Vds. The small mismatch of the two sources flows
* into the low-impedance replica node.
XRcn    vcn   vcmo  vssa sky130_fd_pr__res_high_po w=0.35 l=183
XRcp    vcmo  vcp   vssa sky130_fd_pr__res_high_po w=0.35 l=215
XMcs    vcp   ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
