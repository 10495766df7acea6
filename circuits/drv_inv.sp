* ---------------------------------------------------------------------------
* drv_inv.sp  Clock and line driver inverter of parallel fingers
* ---------------------------------------------------------------------------
* The fingers of the kit's logic inverters (0.65/0.15 N, 1/0.15 high-Vt P),
* written as one device of m fingers each, with their junctions. fingers=2,
* 4 and 8 stand where inv_2, inv_4 and inv_8 would.

.subckt drv_inv a y vdd vss fingers=1
* N finger as the kit's logic cells: pulls a 0.4 pF rail down in 0.3 ns at m=8
xmn y a vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 m={fingers} ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* high-Vt P finger, 1.5 times the N width for about equal edges
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 m={fingers} ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends drv_inv
