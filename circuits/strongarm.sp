* ---------------------------------------------------------------------------
* strongarm.sp  StrongARM latch with buffered outputs and ready
* ---------------------------------------------------------------------------
.subckt strongarm inp inn clk outp outn ready vdd vss

* ---------------------------------------------------------------------------
* Input pair and tail
* ---------------------------------------------------------------------------
* Low-threshold inputs keep the pair in saturation at 0.7 to 0.9 V common
* mode with 1.62 V at -40 C.
xmin1 dp    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 12 um2, 3-sigma offset under 8.6 mV
xmin2 dn    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 12 um2, 3-sigma offset under 8.6 mV
* The tail is kept weak so that the pair integrates for about 0.4 ns before
* the latch regenerates. A 6/0.15 tail emptied dp and dn in 0.1 to 0.2 ns,
* inside one time step of the converter benches, and decisions then
* followed the step size instead of the input.
xmtl  tail  clk   vss   vss  sky130_fd_pr__nfet_01v8     w=2  l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ slow integration

* ---------------------------------------------------------------------------
* Cross-coupled latch
* ---------------------------------------------------------------------------
xmn1  xp    xn    dp    vss  sky130_fd_pr__nfet_01v8     w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ long L for matching
xmn2  xn    xp    dn    vss  sky130_fd_pr__nfet_01v8     w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ long L for matching
xmp1  xp    xn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ long L for matching
xmp2  xn    xp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ long L for matching

* ---------------------------------------------------------------------------
* Reset to vdd while clk is low
* ---------------------------------------------------------------------------
xmr1  xp    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ small, off while deciding
xmr2  xn    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ small, off while deciding
xmr3  dp    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ clears pair drains, no memory
xmr4  dn    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ clears pair drains, no memory

* ---------------------------------------------------------------------------
* Output buffers and ready
* ---------------------------------------------------------------------------
* ready is taken from the output pins and delayed after the OR gate, so
* outp leads it by the gate and the delay cell, which gives the SAR
* register its setup time on outp with margin. The delay cell takes 1.25 ns
* in the slow Liberty (ss, -40 C, 1.60 V) and 0.44 ns in the fast one (ff,
* -40 C, 1.95 V) into 20 fF, and the OR gate 0.15 and 0.06 ns into the cell.
* Simulated, outp leads ready by 0.72, 0.62 and 0.47 ns at ss_cold, tt and
* ff_hot.
xbp   xp    vss vss vdd vdd  ap    sky130_fd_sc_hd__inv_1        $ equal light load on xp, xn
xbn   xn    vss vss vdd vdd  an    sky130_fd_sc_hd__inv_1        $ equal light load on xp, xn
xop   ap    vss vss vdd vdd  outp  sky130_fd_sc_hd__buf_2        $ drives SAR register and wire
xon   an    vss vss vdd vdd  outn  sky130_fd_sc_hd__buf_2        $ drives SAR register and wire
xrdy  outp  outn vss vss vdd vdd either sky130_fd_sc_hd__or2_2   $ either output decided
xdly  either vss vss vdd vdd ready sky130_fd_sc_hd__dlygate4sd3_1 $ clocks the SAR register
.ends strongarm
