* ---------------------------------------------------------------------------
* dac31.sp  Main DAC of 31 separate units
* ---------------------------------------------------------------------------
* Every unit is its own instance, so each draws its own capacitor mismatch.

.subckt dac31 inp inn vrefp vrefn topp topn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 phi1 phi2 vdda vssa vddd vssd

* ---------------------------------------------------------------------------
* Phase drivers
* ---------------------------------------------------------------------------
* inv_4 pair: each phi1 rail drives 62 switch gates
xd1b phi1   vssd vssd vddd vddd phi1b sky130_fd_sc_hd__inv_4
xd1  phi1b  vssd vssd vddd vddd phi1i sky130_fd_sc_hd__inv_4
* inv_2 pair: each phi2 rail drives 31 gate inputs
xd2b phi2   vssd vssd vddd vddd phi2b sky130_fd_sc_hd__inv_2
xd2  phi2b  vssd vssd vddd vddd phi2i sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
* estimate of the top-plate routing across the array
cwtp topp vssa 5f
cwtn topn vssa 5f

* ---------------------------------------------------------------------------
* Units
* ---------------------------------------------------------------------------
xu0  inp inn vrefp vrefn topp topn sel0  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu1  inp inn vrefp vrefn topp topn sel1  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu2  inp inn vrefp vrefn topp topn sel2  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu3  inp inn vrefp vrefn topp topn sel3  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu4  inp inn vrefp vrefn topp topn sel4  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu5  inp inn vrefp vrefn topp topn sel5  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu6  inp inn vrefp vrefn topp topn sel6  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu7  inp inn vrefp vrefn topp topn sel7  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu8  inp inn vrefp vrefn topp topn sel8  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu9  inp inn vrefp vrefn topp topn sel9  phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu10 inp inn vrefp vrefn topp topn sel10 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu11 inp inn vrefp vrefn topp topn sel11 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu12 inp inn vrefp vrefn topp topn sel12 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu13 inp inn vrefp vrefn topp topn sel13 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu14 inp inn vrefp vrefn topp topn sel14 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu15 inp inn vrefp vrefn topp topn sel15 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu16 inp inn vrefp vrefn topp topn sel16 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu17 inp inn vrefp vrefn topp topn sel17 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu18 inp inn vrefp vrefn topp topn sel18 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu19 inp inn vrefp vrefn topp topn sel19 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu20 inp inn vrefp vrefn topp topn sel20 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu21 inp inn vrefp vrefn topp topn sel21 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu22 inp inn vrefp vrefn topp topn sel22 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu23 inp inn vrefp vrefn topp topn sel23 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu24 inp inn vrefp vrefn topp topn sel24 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu25 inp inn vrefp vrefn topp topn sel25 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu26 inp inn vrefp vrefn topp topn sel26 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu27 inp inn vrefp vrefn topp topn sel27 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu28 inp inn vrefp vrefn topp topn sel28 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu29 inp inn vrefp vrefn topp topn sel29 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit
xu30 inp inn vrefp vrefn topp topn sel30 phi1i phi1b phi2i phi2b vdda vssa vddd vssd dac_unit

.ends dac31
