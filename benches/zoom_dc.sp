* zoom_dc: whole converter converting a DC input
* ---------------------------------------------------------------------------
* zoom_dc.sp  Whole converter on a DC input
* ---------------------------------------------------------------------------
.include $ROOT/circuits/dac31.sp
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/fine.sp
.include $ROOT/circuits/sar.sp
.include $ROOT/circuits/ctrl.sp
.include $ROOT/circuits/zoom_adc.sp
.include $ROOT/benches/converter.inc

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------
* Differential DC about vcm, each side through 100 ohm. vset carries the
* intended input to the post-processing.
vip     inp_b   vcm_b  {vin/2}
rip     inp_b   inp    100
vin     inn_b   vcm_b  {-vin/2}
rin     inn_b   inn    100
vset    vset    0      {vin}
rset    vset    0      1meg

* Trapezoidal rule at the analog default truncation tolerance (xtrtol 7).
* Gear integration, which the SAR-only benches use, drifted int2's output
* common mode 18 to 28 mV off vcm at ff_hot, where the trapezoidal rule holds
* it within a few mV. At this setting the coarse comparator can take a +-2 mV
* input the other way than at trtol 1, which moves K by one code only within
* 0.04 LSB of a threshold.
.options klu bypass=1
.tran 0.5n 5.6u 0 20n
.save v(clk) v(vset) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(late) v(xdut.rst) v(xdut.y1p) v(xdut.y1n)

.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata zoom_dc.txt v(clk) v(vset) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(late) v(xdut.rst) v(xdut.y1p) v(xdut.y1n)
.endc
.end
