* ---------------------------------------------------------------------------
* zoom_adc.sp  Dynamic zoom ADC top level
* ---------------------------------------------------------------------------
.subckt zoom_adc vdda vssa vddd vssd inp inn vrefp vrefn vcm ibias clk rst_n
+ k4 k3 k2 k1 k0 bs dout4 dout3 dout2 dout1 dout0 late

* ---------------------------------------------------------------------------
* Clock phases and bias
* ---------------------------------------------------------------------------
xclk   clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkf vddd vssd clkgen
xbias  ibias vcmo ib2 vbp vcp vcn vbn vdda vssa bias

* ---------------------------------------------------------------------------
* Loop filter
* ---------------------------------------------------------------------------
xint1  inp inn vrefp vrefn vcmo
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+      sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+      phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb pre preb
+      vbp vcp vcn vbn y1p y1n vdda vssa vddd vssd int1
xint2  y1p y1n y2p y2n vcm vcmo phi1 phi1b phi2 phi2b phi2eb rst rstb pre ib2 vdda vssa vddd vssd int2

* ---------------------------------------------------------------------------
* Quantizers
* ---------------------------------------------------------------------------
xfine  y2p y2n clkf phi2e phi2eb finep finen fready vdda vssa fine
xsar   inp inn vrefp vrefn vcm d4 d3 d2 d1 d0 go phi2 phi2b phi2e phi2eb
+      coutp coutn cready vdda vssa vddd vssd sar

* ---------------------------------------------------------------------------
* Conversion control
* ---------------------------------------------------------------------------
xctrl  clk rst_n phi2 cready coutp finep go d4 d3 d2 d1 d0
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+      sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+      k4 k3 k2 k1 k0 bs dout4 dout3 dout2 dout1 dout0 late rst rstb pre preb vddd vssd ctrl

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
* Estimates of the long runs between blocks, at about 0.1 fF/um: the phases,
* reset and vcmo cross the macro (about 500 um), each sel line runs 100 um
cwy1p  y1p    vssa 10f
cwy1n  y1n    vssa 10f
cwin   inp    vssa 20f
cwip   inn    vssa 20f
cwp1   phi1   vssd 50f
cwp1b  phi1b  vssd 50f
cwp1e  phi1e  vssd 50f
cwp1eb phi1eb vssd 50f
cwp2   phi2   vssd 50f
cwp2b  phi2b  vssd 50f
cwp2e  phi2e  vssd 50f
cwp2eb phi2eb vssd 50f
cwcf   clkf   vssd 20f
cwrs   rst    vssd 50f
cwrsb  rstb   vssd 50f
cwpre  pre    vssd 50f
cwpreb preb   vssd 50f
cwcmo  vcmo   vssa 50f
cws0    sel0    vssd 10f
cws1    sel1    vssd 10f
cws2    sel2    vssd 10f
cws3    sel3    vssd 10f
cws4    sel4    vssd 10f
cws5    sel5    vssd 10f
cws6    sel6    vssd 10f
cws7    sel7    vssd 10f
cws8    sel8    vssd 10f
cws9    sel9    vssd 10f
cws10   sel10   vssd 10f
cws11   sel11   vssd 10f
cws12   sel12   vssd 10f
cws13   sel13   vssd 10f
cws14   sel14   vssd 10f
cws15   sel15   vssd 10f
cws16   sel16   vssd 10f
cws17   sel17   vssd 10f
cws18   sel18   vssd 10f
cws19   sel19   vssd 10f
cws20   sel20   vssd 10f
cws21   sel21   vssd 10f
cws22   sel22   vssd 10f
cws23   sel23   vssd 10f
cws24   sel24   vssd 10f
cws25   sel25   vssd 10f
cws26   sel26   vssd 10f
cws27   sel27   vssd 10f
cws28   sel28   vssd 10f
cws29   sel29   vssd 10f
cws30   sel30   vssd 10f

.ends zoom_adc
