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
XMpq0   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpq1   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpq2   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpq3   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpq4   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpq5   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* tail resistor at 3.5 uA, the replica's 2.5 uA and the vcn diode's 1 uA
XRtail  rbot  vssa  vssa sky130_fd_pr__res_high_po w=0.35 l=40.8

XCvcmo  vcmo  vssa  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* Each cascode gate is an LVT diode hung from a copy of the node under
* OTA1's pair: vcp from ptop, which a P pair copy at 1 uA with its gate on
* vcmo sets, and vcn from the replica's rbot. The diodes run at 11 (P) and 31
* (N) times the cascode's current density, so the pair Vds is the difference
* of two Vgs of one device type and follows the pair's Vdsat over process,
* temperature and supply. A poly resistor did not, and the P cascode ran out
* of headroom at ff, 85 C.
*
* The vcp diodes are two units because their mismatch is the largest part of
* the spread of the P pair's Vds. They are kept off rtop, where the mismatch
* of their current would move vcmo.
XMq     vssa  vcmo  ptop vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdp0   vcp   vcp   ptop vdda sky130_fd_pr__pfet_01v8_lvt w=1.4  l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMdp1   vcp   vcp   ptop vdda sky130_fd_pr__pfet_01v8_lvt w=1.4  l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMcs0   vcp   ibias vssa vssa sky130_fd_pr__nfet_01v8     w=4    l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcs1   vcp   ibias vssa vssa sky130_fd_pr__nfet_01v8     w=4    l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn    vcn   vcn   rbot vssa sky130_fd_pr__nfet_01v8_lvt w=0.77 l=3 ad=0.22 as=0.22 pd=2.12 ps=2.12

.ends bias
