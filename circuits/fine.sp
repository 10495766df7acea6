* ---------------------------------------------------------------------------
* fine.sp  Fine comparator on its own sampling pair
* ---------------------------------------------------------------------------
.subckt fine inp inn clk phi2e phi2eb outp outn ready vdda vssa

* ---------------------------------------------------------------------------
* Sampling pair
* ---------------------------------------------------------------------------
* The pair tracks int2's outputs while phi2e is high and holds them from
* phi2e's fall, before OTA1 loses its feedback, so the comparator decides on
* settled values and its kickback stays on hp and hn. The decision drags
* both held nodes down by about 35 fC of the input pair's tail and drain
* coupling. 200 fF keeps that common-mode step near 0.17 V, inside the
* pair's input range, and the switches' signal-dependent channel charge
* (about 1.7 fF of gate per side) to a gain error under 0.5 %.
xchp  hp    vssa  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                $ 200 fF, kickback and injection
xchn  hn    vssa  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                $ 200 fF, kickback and injection

xspn  hp    phi2e  inp  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, settles 200 fF in ns
xspp  hp    phi2eb inp  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, settles 200 fF in ns
xsnn  hn    phi2e  inn  vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, settles 200 fF in ns
xsnp  hn    phi2eb inn  vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, settles 200 fF in ns

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------
xcmp  hp    hn    clk   outp outn ready vdda vssa strongarm

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
* the pair sits beside the comparator's input devices
cwhp  hp    vssa  2f
cwhn  hn    vssa  2f
.ends fine
