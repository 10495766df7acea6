* ---------------------------------------------------------------------------
* sar_dac.sp  Coarse SAR capacitor array with bottom-plate sampling
* ---------------------------------------------------------------------------
* Trial code t compares the input against (2t - 31)/31 of vrefp - vrefn.
* The comparator takes topn on its inp and topp on its inn, so its outp is
* high when the input is at or above the trial level.

.subckt sar_dac inp inn vrefp vrefn vcm d4 d3 d2 d1 d0 phi2 phi2b phi2e phi2eb
+ topp topn vdda vssa vddd vssd

* ---------------------------------------------------------------------------
* Top-plate switches
* ---------------------------------------------------------------------------
* phi2e opens these before phi2 releases the bottom plates, so the sample is
* taken on the top plates and bottom-plate injection is signal independent.
* 1/0.15 N and 2/0.35 P: about 15 kOhm at 0.9 V and ss_cold, 5 ns on 0.3 pF

mtp1   vcm   phi2e topp  vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mtp2   vcm   phi2eb topp  vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
mtn1   vcm   phi2e topn  vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mtn2   vcm   phi2eb topn  vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
* estimate of the top-plate routing to the comparator
cwtp topp vssa 3f
cwtn topn vssa 3f

* ---------------------------------------------------------------------------
* Bit 4: 16 units
* ---------------------------------------------------------------------------
* 2.24 x 2.24 um units of 10 fF; m copies share one draw, well under an LSB
xcp4  topp  botp4 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=16
xcn4  topn  botn4 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=16
* high when phi2 is low and the bit is set, and when it is clear
xhn4  phi2b d4    vssd vssd vddd vddd hib4 sky130_fd_sc_hd__nand2_1
xhi4  hib4  vssd vssd vddd vddd hi4  sky130_fd_sc_hd__inv_1
xln4  phi2  d4    vssd vssd vddd vddd lo4  sky130_fd_sc_hd__nor2_1
xli4  lo4   vssd vssd vddd vddd lob4 sky130_fd_sc_hd__inv_1
* input: 1/0.15 N and 2/0.35 P, as in the main DAC unit
* references: 2 um N on vrefn and 11 um P on vrefp, about 600 Ohm each at tt.
* The P device is 5.5 times the N device so that both plates show the same
* impedance to the comparator's common-mode kick. Unequal plate impedance
* turns that kick into a differential error of up to one LSB.
mip4a  inp   phi2  botp4 vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mip4b  inp   phi2b botp4 vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
mhp4a  vrefp hi4   botp4 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhp4b  vrefp hib4  botp4 vdda sky130_fd_pr__pfet_01v8_lvt w=11   l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
mlp4a  vrefn lo4   botp4 vssa sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mlp4b  vrefn lob4  botp4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min4a  inn   phi2  botn4 vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
min4b  inn   phi2b botn4 vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
mhn4a  vrefn hi4   botn4 vssa sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mhn4b  vrefn hib4  botn4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln4a  vrefp lo4   botn4 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln4b  vrefp lob4  botn4 vdda sky130_fd_pr__pfet_01v8_lvt w=11   l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58

* ---------------------------------------------------------------------------
* Bit 3: 8 units
* ---------------------------------------------------------------------------
* same 10 fF units
xcp3  topp  botp3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=8
xcn3  topn  botn3 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=8
xhn3  phi2b d3    vssd vssd vddd vddd hib3 sky130_fd_sc_hd__nand2_1
xhi3  hib3  vssd vssd vddd vddd hi3  sky130_fd_sc_hd__inv_1
xln3  phi2  d3    vssd vssd vddd vddd lo3  sky130_fd_sc_hd__nor2_1
xli3  lo3   vssd vssd vddd vddd lob3 sky130_fd_sc_hd__inv_1
* references at half of bit 4, minimum input switch
mip3a  inp   phi2  botp3 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mip3b  inp   phi2b botp3 vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
mhp3a  vrefp hi3   botp3 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhp3b  vrefp hib3  botp3 vdda sky130_fd_pr__pfet_01v8_lvt w=5.5  l=0.35 ad=1.595 as=1.595 pd=11.58 ps=11.58
mlp3a  vrefn lo3   botp3 vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mlp3b  vrefn lob3  botp3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min3a  inn   phi2  botn3 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min3b  inn   phi2b botn3 vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
mhn3a  vrefn hi3   botn3 vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mhn3b  vrefn hib3  botn3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln3a  vrefp lo3   botn3 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln3b  vrefp lob3  botn3 vdda sky130_fd_pr__pfet_01v8_lvt w=5.5  l=0.35 ad=1.595 as=1.595 pd=11.58 ps=11.58

* ---------------------------------------------------------------------------
* Bit 2: 4 units
* ---------------------------------------------------------------------------
* same 10 fF units
xcp2  topp  botp2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=4
xcn2  topn  botn2 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=4
xhn2  phi2b d2    vssd vssd vddd vddd hib2 sky130_fd_sc_hd__nand2_1
xhi2  hib2  vssd vssd vddd vddd hi2  sky130_fd_sc_hd__inv_1
xln2  phi2  d2    vssd vssd vddd vddd lo2  sky130_fd_sc_hd__nor2_1
xli2  lo2   vssd vssd vddd vddd lob2 sky130_fd_sc_hd__inv_1
* references at half of bit 3
mip2a  inp   phi2  botp2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mip2b  inp   phi2b botp2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhp2a  vrefp hi2   botp2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhp2b  vrefp hib2  botp2 vdda sky130_fd_pr__pfet_01v8_lvt w=2.8  l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
mlp2a  vrefn lo2   botp2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mlp2b  vrefn lob2  botp2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min2a  inn   phi2  botn2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min2b  inn   phi2b botn2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhn2a  vrefn hi2   botn2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mhn2b  vrefn hib2  botn2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln2a  vrefp lo2   botn2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln2b  vrefp lob2  botn2 vdda sky130_fd_pr__pfet_01v8_lvt w=2.8  l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18

* ---------------------------------------------------------------------------
* Bit 1: 2 units
* ---------------------------------------------------------------------------
* same 10 fF units
xcp1  topp  botp1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=2
xcn1  topn  botn1 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=2
xhn1  phi2b d1    vssd vssd vddd vddd hib1 sky130_fd_sc_hd__nand2_1
xhi1  hib1  vssd vssd vddd vddd hi1  sky130_fd_sc_hd__inv_1
xln1  phi2  d1    vssd vssd vddd vddd lo1  sky130_fd_sc_hd__nor2_1
xli1  lo1   vssd vssd vddd vddd lob1 sky130_fd_sc_hd__inv_1
* minimum N, matched P
mip1a  inp   phi2  botp1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mip1b  inp   phi2b botp1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhp1a  vrefp hi1   botp1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhp1b  vrefp hib1  botp1 vdda sky130_fd_pr__pfet_01v8_lvt w=2.3  l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18
mlp1a  vrefn lo1   botp1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mlp1b  vrefn lob1  botp1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min1a  inn   phi2  botn1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min1b  inn   phi2b botn1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhn1a  vrefn hi1   botn1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhn1b  vrefn hib1  botn1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln1a  vrefp lo1   botn1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln1b  vrefp lob1  botn1 vdda sky130_fd_pr__pfet_01v8_lvt w=2.3  l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18

* ---------------------------------------------------------------------------
* Bit 0: 1 unit
* ---------------------------------------------------------------------------
* same 10 fF unit
xcp0  topp  botp0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=1
xcn0  topn  botn0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 m=1
xhn0  phi2b d0    vssd vssd vddd vddd hib0 sky130_fd_sc_hd__nand2_1
xhi0  hib0  vssd vssd vddd vddd hi0  sky130_fd_sc_hd__inv_1
xln0  phi2  d0    vssd vssd vddd vddd lo0  sky130_fd_sc_hd__nor2_1
xli0  lo0   vssd vssd vddd vddd lob0 sky130_fd_sc_hd__inv_1
* same switches as bit 1
mip0a  inp   phi2  botp0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mip0b  inp   phi2b botp0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhp0a  vrefp hi0   botp0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhp0b  vrefp hib0  botp0 vdda sky130_fd_pr__pfet_01v8_lvt w=2.3  l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18
mlp0a  vrefn lo0   botp0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mlp0b  vrefn lob0  botp0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min0a  inn   phi2  botn0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min0b  inn   phi2b botn0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhn0a  vrefn hi0   botn0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhn0b  vrefn hib0  botn0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln0a  vrefp lo0   botn0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mln0b  vrefp lob0  botn0 vdda sky130_fd_pr__pfet_01v8_lvt w=2.3  l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18

.ends sar_dac
