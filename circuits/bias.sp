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
* 1 uA reference diode. This mirror's units are 8/4 because their mismatch
* moves every current and so vcmo: with 4/2 units vcmo spread by 11.6 mV
* (one sigma) at ss_cold, with 8/4 units by 8.2 mV.
XMref   ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OTA2 bias pin, 1 uA
XMib2   ib2   ibias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 2 uA into the vbp diode, two units
XMpd0   vbp   ibias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpd1   vbp   ibias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------------------
* Head mirror
* ---------------------------------------------------------------------------
* units of 0.5 uA, the 8/1 unit of OTA1's head source. Separate instances
* so that each unit draws its own mismatch.
XMpdio0 vbp   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpdio1 vbp   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpdio2 vbp   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpdio3 vbp   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpn0   vbn   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpn1   vbn   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpr0   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpr1   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpr2   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpr3   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpr4   rtop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpq0   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpq1   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpq2   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpq3   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpq4   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpq5   ptop  vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpc0   vcn   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpc1   vcn   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
XMrp    rpa   vcmo  rtop vdda sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrpc   vcmo  vcp   rpa  vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMrnc   vcmo  vcn   rna  vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrn    rna   vcmo  rbot vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail resistor at 3.5 uA, the replica's 2.5 uA and the vcn diode's 1 uA
XRtail  rbot  vssa  vssa sky130_fd_pr__res_high_po w=0.35 l=40

XCvcmo  vcmo  vssa  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* Each cascode gate is an LVT diode hung from a copy of the node under
* OTA1's pair: vcp from ptop, which a 1 uA LVT follower with its gate on
* vcmo sets, and vcn from the replica's rbot. The diodes run at far higher
* current density than the cascodes, so the pair Vds is the difference of
* two Vgs of one device type and follows the pair's Vdsat over process,
* temperature and supply. A poly resistor did not, and the P cascode ran out
* of headroom at ff, 85 C.
*
* The follower and the two vcp diodes are long (L = 8) because their
* mismatch spreads the P pair's Vds, and at ff, 85 C, 1.62 V the pair and
* its cascode have little voltage to share. At L = 1 and 2 the least of 30
* vcmo_mc samples was 2 to 3 mV lower there and at fs_cold. The diode width
* sets the split between pair and cascode. The diodes are kept off rtop,
* where the mismatch of their current would move vcmo.
XMq     vssa  vcmo  ptop vdda sky130_fd_pr__pfet_01v8_lvt w=25.6 l=8 ad=7.42 as=7.42 pd=51.78 ps=51.78
XMdp0   vcp   vcp   ptop vdda sky130_fd_pr__pfet_01v8_lvt w=9.6  l=8 ad=2.78 as=2.78 pd=19.78 ps=19.78
XMdp1   vcp   vcp   ptop vdda sky130_fd_pr__pfet_01v8_lvt w=9.6  l=8 ad=2.78 as=2.78 pd=19.78 ps=19.78
XMcs0   vcp   ibias vssa vssa sky130_fd_pr__nfet_01v8     w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcs1   vcp   ibias vssa vssa sky130_fd_pr__nfet_01v8     w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdn    vcn   vcn   rbot vssa sky130_fd_pr__nfet_01v8_lvt w=0.77 l=3 ad=0.22 as=0.22 pd=2.12 ps=2.12

.ends bias
