* ---------------------------------------------------------------------------
* converter.inc  Bench surroundings of the whole converter
* ---------------------------------------------------------------------------
* Supplies and references from the board: each source reaches its pin through
* a few ohms and a board decoupling capacitor.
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

* Bias current from a board source of its own, outside the power figure
vsb     vbsup   0  {vdd}
iib     vbsup   ibias 1u

* Clock with 1 ns edges from a 50 ohm driver
vck     clk_b   0  pulse(0 {vddd} 0 1n 1n 249n 500n)
rck     clk_b   clk 50

* Reset released in the first period, away from both clock edges. It must
* be low after t = 0, so that the logic clears its unknowns.
vrs     rst_b   0  pulse(0 {vddd} 0.1u 1n 1n 1 2)
rrs     rst_b   rst_n 50

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut    vdda 0 vddd 0 inp inn vrefp vrefn vcm ibias clk rst_n
+       k4 k3 k2 k1 k0 bs dout4 dout3 dout2 dout1 dout0 late zoom_adc

* Output loads of the decimator's input pins
ck4 k4 0 5f
ck3 k3 0 5f
ck2 k2 0 5f
ck1 k1 0 5f
ck0 k0 0 5f
cbs bs 0 5f
cd4 dout4 0 5f
cd3 dout3 0 5f
cd2 dout2 0 5f
cd1 dout1 0 5f
cd0 dout0 0 5f
clt late 0 5f
