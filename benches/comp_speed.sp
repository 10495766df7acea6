comp_speed
* ---------------------------------------------------------------------------
* comp_speed.sp  StrongARM clock-to-ready delay at 1 mV input
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vss   vss 0 0

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* +1 mV, -1 mV at 0.9 V (SAR top plates, int2 output), then the same at
* 0.75 V for margin. Changes fall in the reset half of each cycle.
vinp  srcp 0 pwl(0 0.9005  24n 0.9005  25n 0.8995  44n 0.8995  45n 0.7505  64n 0.7505  65n 0.7495)
vinn  srcn 0 pwl(0 0.8995  24n 0.8995  25n 0.9005  44n 0.9005  45n 0.7495  64n 0.7495  65n 0.7505)
rsp   srcp inp 1k
rsn   srcn inn 1k
* top-plate capacitance of the SAR array
cinp  inp 0 0.3p
cinn  inn 0 0.3p

* ---------------------------------------------------------------------------
* Clock through a kit driver
* ---------------------------------------------------------------------------
vck   cksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rck   cksrc ckin 1k
xck   ckin vss vss vdd vdd clk sky130_fd_sc_hd__buf_4

xdut  inp inn clk outp outn ready vdd vss strongarm

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* SAR register inputs and wire
cop   outp  0 20f
con   outn  0 20f
crdy  ready 0 20f

.options klu
.tran 10p 90n

.control
set num_threads=1
run
let half = v(vdd)[0]/2
meas tran c1 when v(clk)=$&half rise=1 > /dev/null
meas tran c2 when v(clk)=$&half rise=2 > /dev/null
meas tran c3 when v(clk)=$&half rise=3 > /dev/null
meas tran c4 when v(clk)=$&half rise=4 > /dev/null
meas tran r1 when v(ready)=$&half rise=1 > /dev/null
meas tran r2 when v(ready)=$&half rise=2 > /dev/null
meas tran r3 when v(ready)=$&half rise=3 > /dev/null
meas tran r4 when v(ready)=$&half rise=4 > /dev/null
meas tran o1 find v(outp) at=19n > /dev/null
meas tran o2 find v(outp) at=39n > /dev/null
meas tran o3 find v(outp) at=59n > /dev/null
meas tran o4 find v(outp) at=79n > /dev/null
echo "decisions (outp at 1 mV, -1 mV, 1 mV, -1 mV): $&o1 $&o2 $&o3 $&o4"
let decision_ns = 1e9*max(max(r1 - c1, r2 - c2), max(r3 - c3, r4 - c4))
echo "decision_ns = $&decision_ns"
.endc
.end
