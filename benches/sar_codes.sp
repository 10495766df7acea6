sar_codes: coarse SAR converting inputs next to every code threshold
* ---------------------------------------------------------------------------
* sar_codes.sp  Coarse SAR codes next to every code threshold
* ---------------------------------------------------------------------------
* Written by benches/sar_codes_gen.py: change the generator, not this deck.
.include $ROOT/circuits/sar.sp
.include $ROOT/circuits/ctrl.sp

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vssa  vssa  0 0
vddd  vddd  0 {vddd}
vssd  vssd  0 0
vrp   vrps  0 {vrefp}
rrp   vrps  vrefp 10
vrn   vrns  0 {vrefn}
rrn   vrns  vrefn 10
vcm   vcms  0 {vcm}
rcm   vcms  vcm   10

* ---------------------------------------------------------------------------
* Clock and reset
* ---------------------------------------------------------------------------
vclk  clks  0 pulse(0 {vddd} 9.5n 1n 1n 249n 500n)
rclk  clks  clk 1k
* Reset released before the first rising edge, so the synchroniser lets the
* unit selection go at the second edge, in the period of the first entry.
vrst  rsts  0 pulse(0 {vddd} 2n 1n 1n 1 2)
rrst  rsts  rst_n 1k
vfine fines 0 pulse(0 {vddd} 509.5n 1n 1n 499n 1000n)
rfine fines fine 1k
xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkf vddd vssd clkgen

* ---------------------------------------------------------------------------
* Input steps
* ---------------------------------------------------------------------------
* One input 0.2 LSB (about 9 mV at the comparator) from a code threshold
* per entry. Each is applied 150 ns after a rising edge and converted in
* the next period.
vinp  inps  vcms pwl(
+ 0n -0.369032  660n -0.369032  662n -0.353548  1160n -0.353548  1162n -0.317419  1660n -0.317419
+ 1662n -0.301935  2160n -0.301935  2162n -0.265806  2660n -0.265806  2662n -0.250323  3160n -0.250323
+ 3162n -0.214194  3660n -0.214194  3662n -0.198710  4160n -0.198710  4162n -0.162581  4660n -0.162581
+ 4662n -0.147097  5160n -0.147097  5162n -0.110968  5660n -0.110968  5662n -0.095484  6160n -0.095484
+ 6162n -0.059355  6660n -0.059355  6662n -0.043871  7160n -0.043871  7162n -0.007742  7660n -0.007742
+ 7662n +0.007742  8160n +0.007742  8162n +0.043871  8660n +0.043871  8662n +0.059355  9160n +0.059355
+ 9162n +0.095484  9660n +0.095484  9662n +0.110968  10160n +0.110968  10162n +0.147097  10660n +0.147097
+ 10662n +0.162581  11160n +0.162581  11162n +0.198710  11660n +0.198710  11662n +0.214194  12160n +0.214194
+ 12162n +0.250323  12660n +0.250323  12662n +0.265806  13160n +0.265806  13162n +0.301935  13660n +0.301935
+ 13662n +0.317419  14160n +0.317419  14162n +0.353548  14660n +0.353548  14662n +0.369032  15160n +0.369032
+ 15162n +0.405161)
rinp  inps  inp 1k
vinn  inns  vcms pwl(
+ 0n +0.369032  660n +0.369032  662n +0.353548  1160n +0.353548  1162n +0.317419  1660n +0.317419
+ 1662n +0.301935  2160n +0.301935  2162n +0.265806  2660n +0.265806  2662n +0.250323  3160n +0.250323
+ 3162n +0.214194  3660n +0.214194  3662n +0.198710  4160n +0.198710  4162n +0.162581  4660n +0.162581
+ 4662n +0.147097  5160n +0.147097  5162n +0.110968  5660n +0.110968  5662n +0.095484  6160n +0.095484
+ 6162n +0.059355  6660n +0.059355  6662n +0.043871  7160n +0.043871  7162n +0.007742  7660n +0.007742
+ 7662n -0.007742  8160n -0.007742  8162n -0.043871  8660n -0.043871  8662n -0.059355  9160n -0.059355
+ 9162n -0.095484  9660n -0.095484  9662n -0.110968  10160n -0.110968  10162n -0.147097  10660n -0.147097
+ 10662n -0.162581  11160n -0.162581  11162n -0.198710  11660n -0.198710  11662n -0.214194  12160n -0.214194
+ 12162n -0.250323  12660n -0.250323  12662n -0.265806  13160n -0.265806  13162n -0.301935  13660n -0.301935
+ 13662n -0.317419  14160n -0.317419  14162n -0.353548  14660n -0.353548  14662n -0.369032  15160n -0.369032
+ 15162n -0.405161)
rinn  inns  inn 1k

* ---------------------------------------------------------------------------
* SAR and logic
* ---------------------------------------------------------------------------
* The logic without its line buffers: the unit selection, reset and code
* lines are read at the logic's own pins, as the blocks that the buffers
* drive are not in this bench.
xsar  inp inn vrefp vrefn vcm d4 d3 d2 d1 d0 go phi2 phi2b phi2e phi2eb
+     outp outn ready vdda vssa vddd vssd sar
xctrl clk rst_n phi2 ready outp fine go d4 d3 d2 d1 d0
+     sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+     sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+     sel28 sel29 sel30 k4 k3 k2 k1 k0 bs dout4 dout3 dout2 dout1 dout0 late rst rstb
+     pre preb vddd vssd ctrl_core

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* phase loads of the other blocks on clkgen
cph1  phi1   0 300f
cph1b phi1b  0 300f
cph1e phi1e  0 300f
cp1eb phi1eb 0 300f
cph2  phi2   0 300f
cph2b phi2b  0 300f
cph2e phi2e  0 300f
cp2eb phi2eb 0 300f
cclkf clkf   0 20f
* a line buffer's input on each of the logic's output pins
csel0  sel0  0 5f
csel1  sel1  0 5f
csel2  sel2  0 5f
csel3  sel3  0 5f
csel4  sel4  0 5f
csel5  sel5  0 5f
csel6  sel6  0 5f
csel7  sel7  0 5f
csel8  sel8  0 5f
csel9  sel9  0 5f
csel10 sel10 0 5f
csel11 sel11 0 5f
csel12 sel12 0 5f
csel13 sel13 0 5f
csel14 sel14 0 5f
csel15 sel15 0 5f
csel16 sel16 0 5f
csel17 sel17 0 5f
csel18 sel18 0 5f
csel19 sel19 0 5f
csel20 sel20 0 5f
csel21 sel21 0 5f
csel22 sel22 0 5f
csel23 sel23 0 5f
csel24 sel24 0 5f
csel25 sel25 0 5f
csel26 sel26 0 5f
csel27 sel27 0 5f
csel28 sel28 0 5f
csel29 sel29 0 5f
csel30 sel30 0 5f
ck4    k4    0 5f
ck3    k3    0 5f
ck2    k2    0 5f
ck1    k1    0 5f
ck0    k0    0 5f
cbs    bs    0 5f
cdout4 dout4 0 5f
cdout3 dout3 0 5f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f
clate  late  0 5f
coutn  outn  0 5f
crst  rst   0 100f
crstb rstb  0 100f
cpre  pre   0 100f
cpreb preb  0 100f

* Gear integration at xtrtol 7, the analog default. With the trapezoidal
* rule at that tolerance one 0.8 ns step spanned the comparator's clock edge
* and regeneration, and the decision followed the step, not the input.
.options klu method=gear maxord=2
.control
set num_threads=1
set xtrtol=7
save vddd clk ready d4 d3 d2 d1 d0 k4 k3 k2 k1 k0
tran 1n 16011n 0 10n

* Edges as 0/1 vectors on the steps after each crossing
let half  = v(vddd)[0] / 2
let last  = length(time) - 1
let prior = last - 1
let after = time[1,$&last]
let high  = v(ready) gt half
let ready_up = high[1,$&last] * (1 - high[0,$&prior])
let high  = v(clk) gt half
let clk_up = high[1,$&last] * (1 - high[0,$&prior])
let bit4 = v(d4)[1,$&last]
let bit3 = v(d3)[1,$&last]
let bit2 = v(d2)[1,$&last]
let bit1 = v(d1)[1,$&last]
let bit0 = v(d0)[1,$&last]
let kbit4 = v(k4)[1,$&last]
let kbit3 = v(k3)[1,$&last]
let kbit2 = v(k2)[1,$&last]
let kbit1 = v(k1)[1,$&last]
let kbit0 = v(k0)[1,$&last]

* Period k + 1 converts entry k. Its code is read between 200 and 245 ns
* after the rising edge, before the falling edge clears the SAR register,
* from the SAR register (d) and from the unit selection's K register, which
* clamps it to 1..29. A conversion takes six ready pulses: five decisions
* and the cycle that clocks the unit selection. A wrong code in either
* register counts.
compose expected values 1 1 3 3 5 5 7 7 9 9 11 11 13 13 15 15 17 17 19 19 21 21 23 23 25 25 27 27 29 29 31
let count = length(expected)
let wrong = 0
let done_max = 0
let entry = 0
while entry < count
  let start  = 10n + (entry + 1) * 500n - 5n
  let period = (after gt start) * (after lt start + 250n)
  let rise   = vecmax(clk_up * period * after)
  let final  = vecmax(ready_up * period * after)
  let pulses = floor(mean(ready_up * period) * length(period) + 0.5)
  let window = (after gt rise + 200n) * (after lt rise + 245n)
  let found  = 16 * (vecmax(bit4 * window) gt half) + 8 * (vecmax(bit3 * window) gt half)
  let found  = found + 4 * (vecmax(bit2 * window) gt half) + 2 * (vecmax(bit1 * window) gt half)
  let found  = found + (vecmax(bit0 * window) gt half)
  let kfound = 16 * (vecmax(kbit4 * window) gt half) + 8 * (vecmax(kbit3 * window) gt half)
  let kfound = kfound + 4 * (vecmax(kbit2 * window) gt half) + 2 * (vecmax(kbit1 * window) gt half)
  let kfound = kfound + (vecmax(kbit0 * window) gt half)
  let code   = expected[entry]
  let kcode  = code
  if code lt 1
    let kcode = 1
  end
  if code gt 29
    let kcode = 29
  end
  let done   = (final - rise) * 1e9
  if pulses ne 6
    let done = 1000
  end
  echo "entry $&entry code $&code found $&found k $&kcode found $&kfound pulses $&pulses done_ns $&done"
  if found ne code
    let wrong = wrong + 1
  end
  if kfound ne kcode
    let wrong = wrong + 1
  end
  if done gt done_max
    let done_max = done
  end
  let entry = entry + 1
end
echo "wrong_codes = $&wrong"
echo "sar_done_ns = $&done_max"
.endc
.end
