* fine_hold: values held for comp_fine and on Csam2 while int1 steps
* ---------------------------------------------------------------------------
* fine_hold.sp  Held values of comp_fine's pair and of Csam2
* ---------------------------------------------------------------------------
.include $ROOT/circuits/dac31.sp
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/fine.sp

* ---------------------------------------------------------------------------
* Supplies, references and bias
* ---------------------------------------------------------------------------
* As in the converter benches: each source reaches its pin through a few
* ohms and a board decoupling capacitor.
vsa     vdda_b  0  {vdd}
rsa     vdda_b  vdda 2
csa     vdda    0  10n
vsd     vddd_b  0  {vddd}
rsd     vddd_b  vddd 2
csd     vddd    0  10n
vrp     vrefp_b 0  {vrefp}
rrp     vrefp_b vrefp 5
crp     vrefp   0  1n
vrn     vrefn_b 0  {vrefn}
rrn     vrefn_b vrefn 5
crn     vrefn   0  1n
vcmb    vcm_b   0  {vcm}
rcm     vcm_b   vcm 5
ccm     vcm     0  1n
vsb     vbsup   0  {vdd}
iib     vbsup   ibias 1u

* ---------------------------------------------------------------------------
* Clock, reset and input
* ---------------------------------------------------------------------------
vck     clk_b   0  pulse(0 {vddd} 0 1n 1n 249n 500n)
rck     clk_b   clk 50

* As the logic does, pre and then rst fall with a falling clock edge, rst two
* periods after pre. The operating point starts the bias settled, so pre
* needs only the first half period.
vpre    pre_b   0  pwl(0 {vddd} 251n {vddd} 252n 0)
vpreb   preb_b  0  pwl(0 0 251n 0 252n {vddd})
vrst    rst_b   0  pwl(0 {vddd} 1251n {vddd} 1252n 0)
vrstb   rstb_b  0  pwl(0 0 1251n 0 1252n {vddd})
rpre    pre_b   pre  1k
rpreb   preb_b  preb 1k
rrst    rst_b   rst  1k
rrstb   rstb_b  rstb 1k

* zero differential input about vcm
rip     vcm_b   inp  100
rin     vcm_b   inn  100

* ---------------------------------------------------------------------------
* DAC code
* ---------------------------------------------------------------------------
* sel changes 100 ns after each rising edge, as from the logic. Units 0 to 12
* stay on VREFP and 17 to 30 on VREFN; units 13 to 16 set the code of the
* periods from 1 us on to 17 17 14 13 14 16, so int1 steps down twice, then
* up past zero, and int2 follows to both signs.
vs13    s13_b   0  pwl(0 {vddd} 2600n {vddd} 2601n 0 3100n 0 3101n {vddd})
vs14    s14_b   0  pwl(0 {vddd} 2100n {vddd} 2101n 0 3600n 0 3601n {vddd})
vs15    s15_b   0  pwl(0 {vddd} 2100n {vddd} 2101n 0 3600n 0 3601n {vddd})
vs16    s16_b   0  pwl(0 0 1100n 0 1101n {vddd} 2100n {vddd} 2101n 0)
rs13    s13_b   sel13 1k
rs14    s14_b   sel14 1k
rs15    s15_b   sel15 1k
rs16    s16_b   sel16 1k
rs0     vddd    sel0  1k
rs1     vddd    sel1  1k
rs2     vddd    sel2  1k
rs3     vddd    sel3  1k
rs4     vddd    sel4  1k
rs5     vddd    sel5  1k
rs6     vddd    sel6  1k
rs7     vddd    sel7  1k
rs8     vddd    sel8  1k
rs9     vddd    sel9  1k
rs10    vddd    sel10 1k
rs11    vddd    sel11 1k
rs12    vddd    sel12 1k
rs17    0       sel17 1k
rs18    0       sel18 1k
rs19    0       sel19 1k
rs20    0       sel20 1k
rs21    0       sel21 1k
rs22    0       sel22 1k
rs23    0       sel23 1k
rs24    0       sel24 1k
rs25    0       sel25 1k
rs26    0       sel26 1k
rs27    0       sel27 1k
rs28    0       sel28 1k
rs29    0       sel29 1k
rs30    0       sel30 1k

* ---------------------------------------------------------------------------
* Blocks as in zoom_adc
* ---------------------------------------------------------------------------
xclk    clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkf vddd 0 clkgen
xbias   ibias vcmo ib2 vbp vcp vcn vbn vdda 0 bias
xint1   inp inn vrefp vrefn vcmo
+       sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+       sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+       phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb pre preb
+       vbp vcp vcn vbn y1p y1n vdda 0 vddd 0 int1
xint2   y1p y1n y2p y2n vcm vcmo phi1 phi1b phi2 phi2b phi2eb rst rstb pre ib2 vdda 0 vddd 0 int2
xfine   y2p y2n clkf phi2e phi2eb finep finen fready vdda 0 fine

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* The coarse SAR's switch gates and gating cells on the phi2 lines, estimated
* from sar_dac, and the logic's input pins
csar2   phi2    0  30f
csar2b  phi2b   0  40f
csar2e  phi2e   0  5f
csar2eb phi2eb  0  15f
cfinep  finep   0  5f
cfinen  finen   0  5f

* wire loads of zoom_adc
cwy1p   y1p     0  10f
cwy1n   y1n     0  10f
cwin    inp     0  20f
cwip    inn     0  20f
cwp1    phi1    0  50f
cwp1b   phi1b   0  50f
cwp1e   phi1e   0  50f
cwp1eb  phi1eb  0  50f
cwp2    phi2    0  50f
cwp2b   phi2b   0  50f
cwp2e   phi2e   0  50f
cwp2eb  phi2eb  0  50f
cwcf    clkf    0  20f
cwrs    rst     0  50f
cwrsb   rstb    0  50f
cwpre   pre     0  50f
cwpreb  preb    0  50f
cwcmo   vcmo    0  50f

* Trapezoidal rule at trtol 1. At the default of 7 the held pair seemed to
* lose 3 to 15 % of its value by clkf's midpoint, and two bits of six went
* against the held sign, both integration error of the comparator's fast
* nodes: at trtol 1 the pair moves under 0.4 mV as clkf rises and every bit
* follows it. Judged are the rising edges from 1.5 us to 4 us, and the run
* ends once comp_fine's bit of the last of them can be read.
.options klu bypass=1 trtol=1
.tran 0.5n 4.26u 0 20n
.save v(clk) v(rst) v(phi2) v(phi2e) v(clkf) v(finep) v(y1p) v(y1n) v(y2p) v(y2n) v(xfine.hp) v(xfine.hn)
+     v(xint2.lp) v(xint2.rp) v(xint2.ln) v(xint2.rn)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata fine_hold.txt v(clk) v(rst) v(phi2) v(phi2e) v(clkf) v(finep) v(y1p) v(y1n) v(y2p) v(y2n) v(xfine.hp) v(xfine.hn)
+ v(xint2.lp) v(xint2.rp) v(xint2.ln) v(xint2.rn)
.endc
.end
