* ---------------------------------------------------------------------------
* sar_delay.sp  Settling delay ahead of the coarse comparator clock
* ---------------------------------------------------------------------------
* Only the rising edge is delayed. The falling edge passes through the AND
* gate at once, and both skewed stages recover in a few hundred ps, so the
* next rising edge is delayed in full even after a short reset.

.subckt sar_delay in out vddd vssd

* ---------------------------------------------------------------------------
* Slow falling stage
* ---------------------------------------------------------------------------
* 0.42/2.4 N discharges mid slowly, 2/0.15 P recharges it in 0.1 ns
mn1 mid  in   vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mp1 mid  in   vddd vddd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
* 8 fF load: with mn1, about 2.5 ns of the 5 ns at ss_cold
xc1 mid  vssd sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ---------------------------------------------------------------------------
* Slow rising stage
* ---------------------------------------------------------------------------
* 0.42/1.2 P charges late slowly, 1/0.15 N clears it in 0.1 ns
mn2 late mid  vssd vssd sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
mp2 late mid  vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 fF load: with mp2, the rest of the 5 ns
xc2 late vssd sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ---------------------------------------------------------------------------
* Output gate
* ---------------------------------------------------------------------------
* and2_2 drives the comparator tail and reset gates
xand in late vssd vssd vddd vddd out sky130_fd_sc_hd__and2_2

.ends sar_delay
