* ---------------------------------------------------------------------------
* dac_in.sp  Input half of one main-DAC unit
* ---------------------------------------------------------------------------
* Unit capacitors and the phi1 input switches of both sides. The bottom
* plates are pins, so that the reference half (dac_ref) can be left out where
* only the sampled input matters. units > 1 lumps that many units with their
* plates joined, as a load on the input where the bottom plates are not used.

.subckt dac_in inp inn topp topn botp botn phi1 phi1b vdda vssa units=1

* ---------------------------------------------------------------------------
* Unit capacitors
* ---------------------------------------------------------------------------
* 7 x 7 um: 102 fF nominal. kT/C and OTA1's sampled noise at ff_hot set it
xcp topp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m={units}
xcn topn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m={units}

* ---------------------------------------------------------------------------
* Input switches
* ---------------------------------------------------------------------------
* 1/0.15 N and 2/0.35 P stay under 16 kOhm from 0.5 to 1.3 V at ss_cold
mip1 inp   phi1  botp vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m={units}
mip2 inp   phi1b botp vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 m={units}
* same sizes on the N side, so both plates see equal charge injection
min1 inn   phi1  botn vssa sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m={units}
min2 inn   phi1b botn vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 m={units}

.ends dac_in
