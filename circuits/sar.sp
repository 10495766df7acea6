* ---------------------------------------------------------------------------
* sar.sp  Coarse SAR: array, comparator and settling delay
* ---------------------------------------------------------------------------
* The comparator sees topn on inp, so outp high keeps the trial bit.

.subckt sar inp inn vrefp vrefn vcm d4 d3 d2 d1 d0 go phi2 phi2b phi2e phi2eb
+ outp outn ready vdda vssa vddd vssd

xdac   inp inn vrefp vrefn vcm d4 d3 d2 d1 d0 phi2 phi2b phi2e phi2eb topp topn
+      vdda vssa vddd vssd sar_dac
xdelay go compclk vddd vssd sar_delay
xcomp  topn topp compclk outp outn ready vdda vssa strongarm

.ends sar
