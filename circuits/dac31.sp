* ---------------------------------------------------------------------------
* dac31.sp  Main DAC of 31 separate units
* ---------------------------------------------------------------------------
* Every unit is its own pair of instances, so each draws its own capacitor
* mismatch.

.subckt dac31 inp inn vrefp vrefn topp topn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 phi1 phi2 vdda vssa vddd vssd

* ---------------------------------------------------------------------------
* Phase drivers
* ---------------------------------------------------------------------------
* 4-finger pair: each phi1 rail drives 62 switch gates
xd1b phi1   phi1b vddd vssd drv_inv fingers=4
xd1  phi1b  phi1i vddd vssd drv_inv fingers=4
* 2-finger pair: each phi2 rail drives 31 gate inputs
xd2b phi2   phi2b vddd vssd drv_inv fingers=2
xd2  phi2b  phi2i vddd vssd drv_inv fingers=2

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
* estimate of the top-plate routing across the array
cwtp topp vssa 5f
cwtn topn vssa 5f

* ---------------------------------------------------------------------------
* Units
* ---------------------------------------------------------------------------
* input half and reference half of each unit, joined at its bottom plates
xi0  inp inn topp topn bp0  bn0  phi1i phi1b vdda vssa dac_in
xr0  vrefp vrefn bp0  bn0  sel0  phi2i phi2b vdda vssa vddd vssd dac_ref
xi1  inp inn topp topn bp1  bn1  phi1i phi1b vdda vssa dac_in
xr1  vrefp vrefn bp1  bn1  sel1  phi2i phi2b vdda vssa vddd vssd dac_ref
xi2  inp inn topp topn bp2  bn2  phi1i phi1b vdda vssa dac_in
xr2  vrefp vrefn bp2  bn2  sel2  phi2i phi2b vdda vssa vddd vssd dac_ref
xi3  inp inn topp topn bp3  bn3  phi1i phi1b vdda vssa dac_in
xr3  vrefp vrefn bp3  bn3  sel3  phi2i phi2b vdda vssa vddd vssd dac_ref
xi4  inp inn topp topn bp4  bn4  phi1i phi1b vdda vssa dac_in
xr4  vrefp vrefn bp4  bn4  sel4  phi2i phi2b vdda vssa vddd vssd dac_ref
xi5  inp inn topp topn bp5  bn5  phi1i phi1b vdda vssa dac_in
xr5  vrefp vrefn bp5  bn5  sel5  phi2i phi2b vdda vssa vddd vssd dac_ref
xi6  inp inn topp topn bp6  bn6  phi1i phi1b vdda vssa dac_in
xr6  vrefp vrefn bp6  bn6  sel6  phi2i phi2b vdda vssa vddd vssd dac_ref
xi7  inp inn topp topn bp7  bn7  phi1i phi1b vdda vssa dac_in
xr7  vrefp vrefn bp7  bn7  sel7  phi2i phi2b vdda vssa vddd vssd dac_ref
xi8  inp inn topp topn bp8  bn8  phi1i phi1b vdda vssa dac_in
xr8  vrefp vrefn bp8  bn8  sel8  phi2i phi2b vdda vssa vddd vssd dac_ref
xi9  inp inn topp topn bp9  bn9  phi1i phi1b vdda vssa dac_in
xr9  vrefp vrefn bp9  bn9  sel9  phi2i phi2b vdda vssa vddd vssd dac_ref
xi10 inp inn topp topn bp10 bn10 phi1i phi1b vdda vssa dac_in
xr10 vrefp vrefn bp10 bn10 sel10 phi2i phi2b vdda vssa vddd vssd dac_ref
xi11 inp inn topp topn bp11 bn11 phi1i phi1b vdda vssa dac_in
xr11 vrefp vrefn bp11 bn11 sel11 phi2i phi2b vdda vssa vddd vssd dac_ref
xi12 inp inn topp topn bp12 bn12 phi1i phi1b vdda vssa dac_in
xr12 vrefp vrefn bp12 bn12 sel12 phi2i phi2b vdda vssa vddd vssd dac_ref
xi13 inp inn topp topn bp13 bn13 phi1i phi1b vdda vssa dac_in
xr13 vrefp vrefn bp13 bn13 sel13 phi2i phi2b vdda vssa vddd vssd dac_ref
xi14 inp inn topp topn bp14 bn14 phi1i phi1b vdda vssa dac_in
xr14 vrefp vrefn bp14 bn14 sel14 phi2i phi2b vdda vssa vddd vssd dac_ref
xi15 inp inn topp topn bp15 bn15 phi1i phi1b vdda vssa dac_in
xr15 vrefp vrefn bp15 bn15 sel15 phi2i phi2b vdda vssa vddd vssd dac_ref
xi16 inp inn topp topn bp16 bn16 phi1i phi1b vdda vssa dac_in
xr16 vrefp vrefn bp16 bn16 sel16 phi2i phi2b vdda vssa vddd vssd dac_ref
xi17 inp inn topp topn bp17 bn17 phi1i phi1b vdda vssa dac_in
xr17 vrefp vrefn bp17 bn17 sel17 phi2i phi2b vdda vssa vddd vssd dac_ref
xi18 inp inn topp topn bp18 bn18 phi1i phi1b vdda vssa dac_in
xr18 vrefp vrefn bp18 bn18 sel18 phi2i phi2b vdda vssa vddd vssd dac_ref
xi19 inp inn topp topn bp19 bn19 phi1i phi1b vdda vssa dac_in
xr19 vrefp vrefn bp19 bn19 sel19 phi2i phi2b vdda vssa vddd vssd dac_ref
xi20 inp inn topp topn bp20 bn20 phi1i phi1b vdda vssa dac_in
xr20 vrefp vrefn bp20 bn20 sel20 phi2i phi2b vdda vssa vddd vssd dac_ref
xi21 inp inn topp topn bp21 bn21 phi1i phi1b vdda vssa dac_in
xr21 vrefp vrefn bp21 bn21 sel21 phi2i phi2b vdda vssa vddd vssd dac_ref
xi22 inp inn topp topn bp22 bn22 phi1i phi1b vdda vssa dac_in
xr22 vrefp vrefn bp22 bn22 sel22 phi2i phi2b vdda vssa vddd vssd dac_ref
xi23 inp inn topp topn bp23 bn23 phi1i phi1b vdda vssa dac_in
xr23 vrefp vrefn bp23 bn23 sel23 phi2i phi2b vdda vssa vddd vssd dac_ref
xi24 inp inn topp topn bp24 bn24 phi1i phi1b vdda vssa dac_in
xr24 vrefp vrefn bp24 bn24 sel24 phi2i phi2b vdda vssa vddd vssd dac_ref
xi25 inp inn topp topn bp25 bn25 phi1i phi1b vdda vssa dac_in
xr25 vrefp vrefn bp25 bn25 sel25 phi2i phi2b vdda vssa vddd vssd dac_ref
xi26 inp inn topp topn bp26 bn26 phi1i phi1b vdda vssa dac_in
xr26 vrefp vrefn bp26 bn26 sel26 phi2i phi2b vdda vssa vddd vssd dac_ref
xi27 inp inn topp topn bp27 bn27 phi1i phi1b vdda vssa dac_in
xr27 vrefp vrefn bp27 bn27 sel27 phi2i phi2b vdda vssa vddd vssd dac_ref
xi28 inp inn topp topn bp28 bn28 phi1i phi1b vdda vssa dac_in
xr28 vrefp vrefn bp28 bn28 sel28 phi2i phi2b vdda vssa vddd vssd dac_ref
xi29 inp inn topp topn bp29 bn29 phi1i phi1b vdda vssa dac_in
xr29 vrefp vrefn bp29 bn29 sel29 phi2i phi2b vdda vssa vddd vssd dac_ref
xi30 inp inn topp topn bp30 bn30 phi1i phi1b vdda vssa dac_in
xr30 vrefp vrefn bp30 bn30 sel30 phi2i phi2b vdda vssa vddd vssd dac_ref

.ends dac31
