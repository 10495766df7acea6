comp_tolerance
* ---------------------------------------------------------------------------
* comp_tolerance.sp  Coarse comparator decisions at two truncation tolerances
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vss   vss  0 0

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* 24 decisions at vcm, +-1 mV per side (+-2 mV differential), every sixth
* at +-20 mV per side to leave a large opposite memory. Each input changes
* 1 ns before go rises, in the reset half of the cycle.
vinp  srcp 0 pwl(
+ 0n {vcm+0.001}  11.5n {vcm+0.001}  12n {vcm-0.001}  22.75n {vcm-0.001}
+ 23.25n {vcm-0.001}  34.25n {vcm-0.001}  34.75n {vcm+0.001}  46n {vcm+0.001}
+ 46.5n {vcm-0.001}  58n {vcm-0.001}  58.5n {vcm+0.020}  70.25n {vcm+0.020}
+ 70.75n {vcm+0.001}  82.75n {vcm+0.001}  83.25n {vcm-0.001}  95.5n {vcm-0.001}
+ 96n {vcm+0.001}  108.5n {vcm+0.001}  109n {vcm-0.001}  119.5n {vcm-0.001}
+ 120n {vcm-0.001}  130.75n {vcm-0.001}  131.25n {vcm+0.020}  142.25n {vcm+0.020}
+ 142.75n {vcm-0.001}  154n {vcm-0.001}  154.5n {vcm+0.001}  166n {vcm+0.001}
+ 166.5n {vcm+0.001}  178.25n {vcm+0.001}  178.75n {vcm-0.001}  190.75n {vcm-0.001}
+ 191.25n {vcm+0.001}  203.5n {vcm+0.001}  204n {vcm-0.020}  216.5n {vcm-0.020}
+ 217n {vcm-0.001}  227.5n {vcm-0.001}  228n {vcm+0.001}  238.75n {vcm+0.001}
+ 239.25n {vcm-0.001}  250.25n {vcm-0.001}  250.75n {vcm+0.001}  262n {vcm+0.001}
+ 262.5n {vcm+0.001}  274n {vcm+0.001}  274.5n {vcm-0.020})
vinn  srcn 0 pwl(
+ 0n {vcm-0.001}  11.5n {vcm-0.001}  12n {vcm+0.001}  22.75n {vcm+0.001}
+ 23.25n {vcm+0.001}  34.25n {vcm+0.001}  34.75n {vcm-0.001}  46n {vcm-0.001}
+ 46.5n {vcm+0.001}  58n {vcm+0.001}  58.5n {vcm-0.020}  70.25n {vcm-0.020}
+ 70.75n {vcm-0.001}  82.75n {vcm-0.001}  83.25n {vcm+0.001}  95.5n {vcm+0.001}
+ 96n {vcm-0.001}  108.5n {vcm-0.001}  109n {vcm+0.001}  119.5n {vcm+0.001}
+ 120n {vcm+0.001}  130.75n {vcm+0.001}  131.25n {vcm-0.020}  142.25n {vcm-0.020}
+ 142.75n {vcm+0.001}  154n {vcm+0.001}  154.5n {vcm-0.001}  166n {vcm-0.001}
+ 166.5n {vcm-0.001}  178.25n {vcm-0.001}  178.75n {vcm+0.001}  190.75n {vcm+0.001}
+ 191.25n {vcm-0.001}  203.5n {vcm-0.001}  204n {vcm+0.020}  216.5n {vcm+0.020}
+ 217n {vcm+0.001}  227.5n {vcm+0.001}  228n {vcm-0.001}  238.75n {vcm-0.001}
+ 239.25n {vcm+0.001}  250.25n {vcm+0.001}  250.75n {vcm-0.001}  262n {vcm-0.001}
+ 262.5n {vcm-0.001}  274n {vcm-0.001}  274.5n {vcm+0.020})
rsp   srcp inp 1k
rsn   srcn inn 1k
* top-plate capacitance of the SAR array
cinp  inp 0 0.3p
cinn  inn 0 0.3p

* ---------------------------------------------------------------------------
* Clock as in the SAR
* ---------------------------------------------------------------------------
* go through the logic's buffer and the settling delay, so the clock edge
* follows a slow ramp on the delay's inner node as in the converter. The
* periods step from 11 to 13 ns so the edges meet the time steps at
* different phases.
vgo   gosrc 0 pwl(
+ 0n 0  2n 0  2.2n {vddd}  10n {vddd}
+ 10.2n 0  13n 0  13.2n {vddd}  21.25n {vddd}
+ 21.45n 0  24.25n 0  24.45n {vddd}  32.75n {vddd}
+ 32.95n 0  35.75n 0  35.95n {vddd}  44.5n {vddd}
+ 44.7n 0  47.5n 0  47.7n {vddd}  56.5n {vddd}
+ 56.7n 0  59.5n 0  59.7n {vddd}  68.75n {vddd}
+ 68.95n 0  71.75n 0  71.95n {vddd}  81.25n {vddd}
+ 81.45n 0  84.25n 0  84.45n {vddd}  94n {vddd}
+ 94.2n 0  97n 0  97.2n {vddd}  107n {vddd}
+ 107.2n 0  110n 0  110.2n {vddd}  118n {vddd}
+ 118.2n 0  121n 0  121.2n {vddd}  129.25n {vddd}
+ 129.45n 0  132.25n 0  132.45n {vddd}  140.75n {vddd}
+ 140.95n 0  143.75n 0  143.95n {vddd}  152.5n {vddd}
+ 152.7n 0  155.5n 0  155.7n {vddd}  164.5n {vddd}
+ 164.7n 0  167.5n 0  167.7n {vddd}  176.75n {vddd}
+ 176.95n 0  179.75n 0  179.95n {vddd}  189.25n {vddd}
+ 189.45n 0  192.25n 0  192.45n {vddd}  202n {vddd}
+ 202.2n 0  205n 0  205.2n {vddd}  215n {vddd}
+ 215.2n 0  218n 0  218.2n {vddd}  226n {vddd}
+ 226.2n 0  229n 0  229.2n {vddd}  237.25n {vddd}
+ 237.45n 0  240.25n 0  240.45n {vddd}  248.75n {vddd}
+ 248.95n 0  251.75n 0  251.95n {vddd}  260.5n {vddd}
+ 260.7n 0  263.5n 0  263.7n {vddd}  272.5n {vddd}
+ 272.7n 0  275.5n 0  275.7n {vddd}  284.75n {vddd}
+ 284.95n 0)
rgo   gosrc goin 1k
xgo   goin vss vss vddd vddd go sky130_fd_sc_hd__buf_2
xdly  go clk vddd vss sar_delay

xdut  inp inn clk outp outn ready vdda vss strongarm

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* SAR register inputs and wire
cop   outp  0 20f
con   outn  0 20f
crdy  ready 0 20f

.options klu
.control
set num_threads=1
save vdda clk outp

* reading times, 0.1 ns before go falls
compose reads values 9.9n 21.15n 32.65n 44.4n 56.4n 68.65n 81.15n 93.9n 106.9n 117.9n 129.15n 140.65n 152.4n 164.4n 176.65n 189.15n 201.9n 214.9n 225.9n 237.15n 248.65n 260.4n 272.4n 284.65n
compose expected values 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0

* ---------------------------------------------------------------------------
* Reference at trtol 1 with the trapezoidal rule
* ---------------------------------------------------------------------------
* The deck holds no XSPICE device, so trtol is set directly. In the
* converter benches xtrtol sets the same tolerance.
option trtol=1 method=trap
tran 0.1n 288.75n 0 10n
let half = v(vdda)[0] / 2
let reference = vector(24)
let entry = 0
while entry lt 24
  let when = const.reads[entry]
  meas tran level find v(outp) at=$&when > /dev/null
  let reference[entry] = level gt half
  let entry = entry + 1
end

* ---------------------------------------------------------------------------
* Converter setting: gear at trtol 7
* ---------------------------------------------------------------------------
option trtol=7 method=gear maxord=2
tran 0.1n 288.75n 0 10n
let half = v(vdda)[0] / 2
let result = vector(24)
let entry = 0
while entry lt 24
  let when = const.reads[entry]
  meas tran level find v(outp) at=$&when > /dev/null
  let result[entry] = level gt half
  let entry = entry + 1
end

* ---------------------------------------------------------------------------
* Count
* ---------------------------------------------------------------------------
let bad = 0
let entry = 0
while entry lt 24
  let wrong = (tran1.reference[entry] ne const.expected[entry]) + (result[entry] ne const.expected[entry])
  let wrong = wrong + (result[entry] ne tran1.reference[entry])
  if wrong gt 0
    let bad = bad + 1
  end
  let entry = entry + 1
end
echo "decisions at trtol 1, trap: $&tran1.reference"
echo "decisions at trtol 7, gear: $&result"
echo "tolerance_mismatches = $&bad"
.endc
.end
