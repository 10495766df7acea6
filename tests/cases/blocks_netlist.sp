* ---------------------------------------------------------------------------
* blocks_netlist.sp  Capacitor arrays with known sizes for test_blocks
* ---------------------------------------------------------------------------

* unit with its plates as pins, lumped by units
.subckt unit topp topn botp botn units=1
xcp topp botp sky130_fd_pr__cap_mim_m3_1 w=5 l=6 m={units}  $ 30 um2
xcn botn topn sky130_fd_pr__cap_mim_m3_1
+ w = 5 l = 6 m={units}
* a capacitor on other nets is left out
xcx topp botn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends unit

* four units: one plain, one of units=2, one of m=3, one plain
.subckt array topp topn
xu0 topp topn b0 c0 unit
xu1 topp topn b1 c1 unit units=2
xu2 topp topn b2 c2 unit m=3
xu3 topp topn b3 c3 unit
.ends array

* integrating capacitor split into two sizes, one written the other way round
.subckt integ outp outn cip cin
XC0 outp cip sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1 cip outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 outp cip sky130_fd_pr__cap_mim_m3_1 w=2 l=3 m=4
XC3 outn cin sky130_fd_pr__cap_mim_m3_1 w=10 l=20
.ends integ
