* ---------------------------------------------------------------------------
* drv_buf.sp  Two-stage line buffer of parallel fingers
* ---------------------------------------------------------------------------
* An input inverter of one finger and an output inverter of `fingers`
* fingers, with the finger sizes of drv_inv. fingers=2 and 4 stand where
* buf_2 and buf_4 would.

.subckt drv_buf a y vdd vss fingers=2
* input stage: one finger loads the line that drives it lightly
xmn1 ab a  vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp1 ab a  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* output stage: fingers set by the line's load
xmn2 y  ab vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 m={fingers} ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp2 y  ab vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 m={fingers} ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends drv_buf
