* ---------------------------------------------------------------------------
* dac_ref.sp  Reference half of one main-DAC unit
* ---------------------------------------------------------------------------
* sel=1 puts the P plate on vrefp and the N plate on vrefn in phi2.
* phi2b comes from the shared drivers in dac31.

.subckt dac_ref vrefp vrefn botp botn sel phi2 phi2b vdda vssa vddd vssd

* ---------------------------------------------------------------------------
* Reference gating, shared by both sides
* ---------------------------------------------------------------------------
* high: phi2 and sel
xnand phi2  sel  vssd vssd vddd vddd hib sky130_fd_sc_hd__nand2_1
xinvh hib   vssd vssd vddd vddd hi  sky130_fd_sc_hd__inv_1
* high: phi2 and not sel
xnor  phi2b sel  vssd vssd vddd vddd lo  sky130_fd_sc_hd__nor2_1
xinvl lo    vssd vssd vddd vddd lob sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* P side switches
* ---------------------------------------------------------------------------
* vrefp at 1.3 V: the P device carries it, the minimum N device only trims
mpp1 vrefp hi    botp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mpp2 vrefp hib   botp vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
* vrefn at 0.5 V: the N device carries it, the minimum P device only trims
mpn1 vrefn lo    botp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mpn2 vrefn lob   botp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* N side switches
* ---------------------------------------------------------------------------
* same sizes as the P side, so both plates see equal charge injection
mnp1 vrefp lo    botn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mnp2 vrefp lob   botn vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
mnn1 vrefn hi    botn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
mnn2 vrefn hib   botn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dac_ref
