* zoom_tone_coarse: coarse path converting a tone
* ---------------------------------------------------------------------------
* zoom_tone_coarse.sp  Input network, SAR, clock phases and logic
* ---------------------------------------------------------------------------
* Supplies and references from the board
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

* OTA1's summing nodes held at its output common mode, as the CDS loop does
vtop    vtop_b  0  0.75
rtopp   vtop_b  topp 200
rtopn   vtop_b  topn 200

* Clock with 1 ns edges, reset released early in the first period, fine
* comparator output low
vck     clk_b   0  pulse(0 {vddd} 0 1n 1n 249n 500n)
rck     clk_b   clk 50
vrs     rst_b   0  pulse(0 {vddd} 0.1u 1n 1n 1 2)
rrs     rst_b   rst_n 50
rfine   finep   0  1k

* Tone about vcm through 100 ohm per side, its phase set per run
vip     inp_b   vcm_b  sin(0 {amp/2} {fin_hz} 0 0 {phase})
rip     inp_b   inp    100
vin     inn_b   vcm_b  sin(0 {-amp/2} {fin_hz} 0 0 {phase})
rin     inn_b   inn    100

* ---------------------------------------------------------------------------
* Coarse path
* ---------------------------------------------------------------------------
xclk   clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkf vddd 0 clkgen
* Phase drivers as in dac31
xd1b   phi1  phi1b vddd 0 drv_inv fingers=4
xd1    phi1b phi1i vddd 0 drv_inv fingers=4

* Input halves of the 31 units, which load the input in phi1 as in the
* converter, lumped into one instance. The reference halves are left out,
* because with the summing nodes held by a source the plates in phi2 change
* no code, so no unit's bottom plate is used on its own.
xu   inp inn topp topn bp bn phi1i phi1b vdda 0 dac_in units=31
cwtp   topp  0 5f
cwtn   topn  0 5f
xsar   inp inn vrefp vrefn vcm d4 d3 d2 d1 d0 go phi2 phi2b phi2e phi2eb
+      coutp coutn cready vdda 0 vddd 0 sar
xctrl  clk rst_n phi2 cready coutp finep go d4 d3 d2 d1 d0
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+      sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+      k4 k3 k2 k1 k0 bs dout4 dout3 dout2 dout1 dout0 late rst rstb pre preb vddd 0 ctrl_core

* Wire loads as in zoom_adc, and loads in place of the blocks left out. The
* logic runs without its line buffers (ctrl_core), so the unit selection,
* reset and code lines are the logic's own pins, each loaded by a line
* buffer's input and its wire.
cwpphi1   phi1   0 50f
cwpphi1b  phi1b  0 50f
cwpphi2   phi2   0 50f
cwpphi2b  phi2b  0 50f
cws0   sel0   0 15f
cws1   sel1   0 15f
cws2   sel2   0 15f
cws3   sel3   0 15f
cws4   sel4   0 15f
cws5   sel5   0 15f
cws6   sel6   0 15f
cws7   sel7   0 15f
cws8   sel8   0 15f
cws9   sel9   0 15f
cws10  sel10  0 15f
cws11  sel11  0 15f
cws12  sel12  0 15f
cws13  sel13  0 15f
cws14  sel14  0 15f
cws15  sel15  0 15f
cws16  sel16  0 15f
cws17  sel17  0 15f
cws18  sel18  0 15f
cws19  sel19  0 15f
cws20  sel20  0 15f
cws21  sel21  0 15f
cws22  sel22  0 15f
cws23  sel23  0 15f
cws24  sel24  0 15f
cws25  sel25  0 15f
cws26  sel26  0 15f
cws27  sel27  0 15f
cws28  sel28  0 15f
cws29  sel29  0 15f
cws30  sel30  0 15f
crst   rst    0 100f
crstb  rstb   0 100f
cpre   pre    0 100f
cpreb  preb   0 100f
cphi1e phi1e  0 100f
cphi1eb phi1eb 0 100f
cphi2e phi2e  0 100f
cphi2eb phi2eb 0 100f
cclkf  clkf   0 20f
ck4 k4 0 5f
ck3 k3 0 5f
ck2 k2 0 5f
ck1 k1 0 5f
ck0 k0 0 5f

* Gear integration at the analog default truncation tolerance (xtrtol 7).
* The trapezoidal rule at that tolerance took a comparator edge and its
* whole regeneration in one step and decided by the step size.
.options klu bypass=1 method=gear maxord=2
.tran 0.5n {periods*500n} 0 20n
@SAVE@

.control
set num_threads=1
set xtrtol=7
run
linearize
set wr_singlescale
set wr_vecnames
wrdata @DATA@ @VECTORS@
.endc
.end
