* ---------------------------------------------------------------------------
* clkgen.sp  Non-overlapping clock phases and fine comparator clock
* ---------------------------------------------------------------------------
.subckt clkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkf vddd vssd

* ---------------------------------------------------------------------------
* Input conditioning
* ---------------------------------------------------------------------------
xinb  clk   ckb    vddd vssd drv_inv fingers=2  $ squares a 1 ns bench edge
xin   ckb   ck     vddd vssd drv_inv fingers=2  $ drives one set gate

* ---------------------------------------------------------------------------
* Cross-coupled set gates
* ---------------------------------------------------------------------------
* Each phase can rise only after the other phase's output pin, delayed by its
* gap delay, has fallen, so the driver delay lies inside the non-overlap.
xset1 ckb   gap2 vssd vssd vddd vddd s1  sky130_fd_sc_hd__nor2_1  $ light load
xset2 ck    gap1 vssd vssd vddd vddd s2  sky130_fd_sc_hd__nor2_1  $ light load

* ---------------------------------------------------------------------------
* Gap delays
* ---------------------------------------------------------------------------
* RC delays are used in place of gate chains because the poly and MIM spread
* is far smaller than the gate-delay spread from ss_cold to ff_hot. The gap
* and early delays are sized at least 10 % above their rows at ff_hot, the fastest
* corner, and widen by under 1 ns elsewhere.
xg1i  phi1  vssd vssd vddd vddd g1i  sky130_fd_sc_hd__inv_1             $ drives the RC only
xg1r  g1i   g1c  vssd sky130_fd_pr__res_high_po w=0.35 l=97            $ 97 kOhm, 5.6 ns gap at ff_hot
xg1c  g1c   vssd sky130_fd_pr__cap_mim_m3_1 w=7 l=7                    $ 100 fF, swamps poly parasitics
xg1o  g1c   vssd vssd vddd vddd gap1 sky130_fd_sc_hd__inv_1             $ slow input, small crowbar

xg2i  phi2  vssd vssd vddd vddd g2i  sky130_fd_sc_hd__inv_1             $ drives the RC only
xg2r  g2i   g2c  vssd sky130_fd_pr__res_high_po w=0.35 l=97            $ 97 kOhm, 5.6 ns gap at ff_hot
xg2c  g2c   vssd sky130_fd_pr__cap_mim_m3_1 w=7 l=7                    $ 100 fF, swamps poly parasitics
xg2o  g2c   vssd vssd vddd vddd gap2 sky130_fd_sc_hd__inv_1             $ slow input, small crowbar

* ---------------------------------------------------------------------------
* Early-edge delays
* ---------------------------------------------------------------------------
* The late phase is the OR of the set node and its delayed copy, so both
* phases rise together and the late one falls one delay later.
xe1i  s1    vssd vssd vddd vddd e1i  sky130_fd_sc_hd__inv_1             $ drives the RC only
xe1r  e1i   e1c  vssd sky130_fd_pr__res_high_po w=0.35 l=43            $ 43 kOhm, 2.3 ns at ff_hot
xe1c  e1c   vssd sky130_fd_pr__cap_mim_m3_1 w=7 l=7                    $ 100 fF, as the gap delay
xe1o  e1c   vssd vssd vddd vddd e1   sky130_fd_sc_hd__inv_1             $ slow input, small crowbar
xl1   s1    e1   vssd vssd vddd vddd l1 sky130_fd_sc_hd__or2_1          $ light load

xe2i  s2    vssd vssd vddd vddd e2i  sky130_fd_sc_hd__inv_1             $ drives the RC only
xe2r  e2i   e2c  vssd sky130_fd_pr__res_high_po w=0.35 l=43            $ 43 kOhm, 2.3 ns at ff_hot
xe2c  e2c   vssd sky130_fd_pr__cap_mim_m3_1 w=7 l=7                    $ 100 fF, as the gap delay
xe2o  e2c   vssd vssd vddd vddd e2   sky130_fd_sc_hd__inv_1             $ slow input, small crowbar
xl2   s2    e2   vssd vssd vddd vddd l2 sky130_fd_sc_hd__or2_1          $ light load

xa1   s1    s1   vssd vssd vddd vddd a1 sky130_fd_sc_hd__or2_1          $ matches the late path
xa2   s2    s2   vssd vssd vddd vddd a2 sky130_fd_sc_hd__or2_1          $ matches the late path

* ---------------------------------------------------------------------------
* Fine comparator clock
* ---------------------------------------------------------------------------
* Half the gap delay after phi2: clkf rises midway between phi2 falling and
* phi1 rising, and falls after phi2 has risen again.
xfi   phi2  vssd vssd vddd vddd fi   sky130_fd_sc_hd__inv_1             $ drives the RC only
xfr   fi    fc   vssd sky130_fd_pr__res_high_po w=0.35 l=48            $ 48 kOhm, half the gap
xfc   fc    vssd sky130_fd_pr__cap_mim_m3_1 w=7 l=7                    $ 100 fF, as the gap delay
xfo   fc    clkf   vddd vssd drv_buf fingers=4  $ comparator clock and wire

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------
* Each output drives 0.3 pF of switch gates and local buffers plus wire. The
* complement comes one 2-finger predriver later than the true phase.
xd1a  l1    d1b    vddd vssd drv_inv fingers=2  $ predriver for the 8-finger stage
xd1b  d1b   d1     vddd vssd drv_inv fingers=2  $ predriver for the 8-finger stage
xo1   d1b   phi1   vddd vssd drv_inv fingers=8  $ 0.4 pF switch and wire load
xo1b  d1    phi1b  vddd vssd drv_inv fingers=8  $ 0.4 pF switch and wire load

xd2a  l2    d2b    vddd vssd drv_inv fingers=2  $ predriver for the 8-finger stage
xd2b  d2b   d2     vddd vssd drv_inv fingers=2  $ predriver for the 8-finger stage
xo2   d2b   phi2   vddd vssd drv_inv fingers=8  $ 0.4 pF switch and wire load
xo2b  d2    phi2b  vddd vssd drv_inv fingers=8  $ 0.4 pF switch and wire load

xd3a  a1    d3b    vddd vssd drv_inv fingers=2  $ predriver for the 8-finger stage
xd3b  d3b   d3     vddd vssd drv_inv fingers=2  $ predriver for the 8-finger stage
xo3   d3b   phi1e  vddd vssd drv_inv fingers=8  $ 0.4 pF switch and wire load
xo3b  d3    phi1eb vddd vssd drv_inv fingers=8  $ 0.4 pF switch and wire load

xd4a  a2    d4b    vddd vssd drv_inv fingers=2  $ predriver for the 8-finger stage
xd4b  d4b   d4     vddd vssd drv_inv fingers=2  $ predriver for the 8-finger stage
xo4   d4b   phi2e  vddd vssd drv_inv fingers=8  $ 0.4 pF switch and wire load
xo4b  d4    phi2eb vddd vssd drv_inv fingers=8  $ 0.4 pF switch and wire load
.ends clkgen
