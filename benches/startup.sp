* startup: integrator common modes after a supply ramp
* ---------------------------------------------------------------------------
* startup.sp  Whole converter from a 0 V supply ramp
* ---------------------------------------------------------------------------
.include $ROOT/circuits/dac31.sp
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/fine.sp
.include $ROOT/circuits/sar.sp
.include $ROOT/circuits/ctrl.sp
.include $ROOT/circuits/zoom_adc.sp

* ---------------------------------------------------------------------------
* Supplies ramp from 0 V over 1 us
* ---------------------------------------------------------------------------
vsa     vdda_b  0  pwl(0 0 1u {vdd})
rsa     vdda_b  vdda 2
csa     vdda    0  10n
vsd     vddd_b  0  pwl(0 0 1u {vddd})
rsd     vddd_b  vddd 2
csd     vddd    0  10n
vsb     vbsup   0  pwl(0 0 1u {vdd})
iib     vbsup   ibias 1u

* References from the board, present before the supply
vrp     vrefp_b 0  {vrefp}
rrp     vrefp_b vrefp 5
crp     vrefp   0  1n
vrn     vrefn_b 0  {vrefn}
rrn     vrefn_b vrefn 5
crn     vrefn   0  1n
vcmb    vcm_b   0  {vcm}
rcm     vcm_b   vcm 5
ccm     vcm     0  1n

* The board clock starts with the supplies up, and the power-on reset is
* released a period later, away from both clock edges. A clock toggling the
* logic inputs during the ramp made ngspice step back past an Icarus event
* ("time reversal").
vck     clk_b   0  pulse(0 {vddd} 1u 1n 1n 249n 500n)
rck     clk_b   clk 50
vrs     rst_b   0  pulse(0 {vddd} 1.6u 1n 1n 1 2)
rrs     rst_b   rst_n 50

* Zero differential input about vcm
rip     vcm_b   inp 100
rin     vcm_b   inn 100

xdut    vdda 0 vddd 0 inp inn vrefp vrefn vcm ibias clk rst_n
+       k4 k3 k2 k1 k0 bs dout4 dout3 dout2 dout1 dout0 late zoom_adc

* Trapezoidal rule at the analog default truncation tolerance (xtrtol 7).
* Gear integration, which the SAR-only benches use, drifted int2's output
* common mode 18 to 28 mV off vcm at ff_hot, where the trapezoidal rule holds
* it within a few mV. At this setting the coarse comparator can take a +-2 mV
* input the other way than at trtol 1, which moves K by one code only within
* 0.04 LSB of a threshold.
.options klu bypass=1
* 12 periods after the ramp: a settling of up to 10 periods and the two
* periods held inside the band after it. A longer one fails as unmeasured.
.tran 0.5n 7u 0 20n
.save v(clk) v(xdut.rst) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.vcmo) v(vcm)

.control
set num_threads=1
set xtrtol=7
run
linearize
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(xdut.rst) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.vcmo) v(vcm)
.endc
.end
