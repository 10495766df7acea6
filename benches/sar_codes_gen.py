# ---------------------------------------------------------------------------
# sar_codes_gen.py  Writes the sar_codes bench deck
# ---------------------------------------------------------------------------
# Usage: python3 benches/sar_codes_gen.py benches/sar_codes.sp [codes ...]
import sys

# ---------------------------------------------------------------------------
# Inputs near the thresholds
# ---------------------------------------------------------------------------
# Threshold n (1..31) lies at (2n - 31)/31 of 0.8 V. Each entry is placed
# 0.2 LSB above a threshold (code n) or below it (code n - 1). By default
# every threshold is used once, above at odd n and below at even n. A code
# list takes each code from the threshold above or below it in turn.
LSB    = 1.6 / 31
OFFSET = 0.2 * LSB

def threshold(n):
    return (2*n - 31) / 31 * 0.8

def near(code, index):
    above = index % 2 == 0
    if code == 0:
        above = False
    if code == 31:
        above = True
    return (code, +1) if above else (code + 1, -1)

out = sys.argv[1]
if len(sys.argv) > 2:
    entries = [near(int(a), i) for i, a in enumerate(sys.argv[2:])]
else:
    entries = [(n, +1 if n % 2 else -1) for n in range(1, 32)]
codes  = [n if side > 0 else n - 1 for n, side in entries]
inputs = [threshold(n) + side*OFFSET for n, side in entries]

# ---------------------------------------------------------------------------
# Input steps
# ---------------------------------------------------------------------------
T0 = 10e-9
P  = 500e-9
pp, pn = [], []

def add(t, v):
    pp.append((t, v/2))
    pn.append((t, -v/2))

add(0, inputs[0])
for i in range(1, len(inputs)):
    t = T0 + i*P + 150e-9
    add(t, inputs[i-1])
    add(t + 2e-9, inputs[i])

def pwl(pts):
    s = [f"{t*1e9:.0f}n {v:+.6f}" for t, v in pts]
    return "\n".join("+ " + "  ".join(s[i:i+6]) for i in range(0, len(s), 6))

tstop = T0 + (len(inputs) + 1)*P + 1e-9
cl = " ".join(str(c) for c in codes)

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
deck = f"""sar_codes: coarse SAR converting inputs next to every code threshold
* ---------------------------------------------------------------------------
* sar_codes.sp  Coarse SAR codes next to every code threshold
* ---------------------------------------------------------------------------
* Written by benches/sar_codes_gen.py: change the generator, not this deck.
.include $ROOT/circuits/sar.sp
.include $ROOT/circuits/ctrl.sp

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdda  vdda  0 {{vdd}}
vssa  vssa  0 0
vddd  vddd  0 {{vddd}}
vssd  vssd  0 0
vrp   vrps  0 {{vrefp}}
rrp   vrps  vrefp 10
vrn   vrns  0 {{vrefn}}
rrn   vrns  vrefn 10
vcm   vcms  0 {{vcm}}
rcm   vcms  vcm   10

* ---------------------------------------------------------------------------
* Clock and reset
* ---------------------------------------------------------------------------
vclk  clks  0 pulse(0 {{vddd}} 9.5n 1n 1n 249n 500n)
rclk  clks  clk 1k
* Reset released before the first rising edge, so the synchroniser lets the
* unit selection go at the second edge, in the period of the first entry.
vrst  rsts  0 pulse(0 {{vddd}} 2n 1n 1n 1 2)
rrst  rsts  rst_n 1k
vfine fines 0 pulse(0 {{vddd}} 509.5n 1n 1n 499n 1000n)
rfine fines fine 1k
xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkf vddd vssd clkgen

* ---------------------------------------------------------------------------
* Input steps
* ---------------------------------------------------------------------------
* One input 0.2 LSB (about 9 mV at the comparator) from a code threshold
* per entry. Each is applied 150 ns after a rising edge and converted in
* the next period.
vinp  inps  vcms pwl(
{pwl(pp)})
rinp  inps  inp 1k
vinn  inns  vcms pwl(
{pwl(pn)})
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
"""
deck += "".join(f"csel{i:<2} sel{i:<2} 0 5f\n" for i in range(31))
deck += "".join(f"c{o:<5} {o:<5} 0 5f\n" for o in ["k4","k3","k2","k1","k0","bs","dout4","dout3","dout2","dout1","dout0","late","outn"])
deck += f"""crst  rst   0 100f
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
tran 1n {tstop*1e9:.0f}n 0 10n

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
compose expected values {cl}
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
"""
open(out, "w").write(deck)
