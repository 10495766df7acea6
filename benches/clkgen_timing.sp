clkgen_timing
* ---------------------------------------------------------------------------
* clkgen_timing.sp  Phase non-overlap, early edges and clkf placement
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
vdd   vddd 0 {vddd}
vss   vssd 0 0
* comp_fine runs from the analog supply, as in zoom_adc
vdda  vdda 0 {vdd}
vclk  clksrc 0 pulse(0 {vddd} 10n 1n 1n 249n 500n)
rclk  clksrc clk 1k

xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkf vddd vssd clkgen

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Switch gates on each phase: 0.3 pF of local DAC buffers and integrator
* switches, plus 0.1 pF of estimated wire.
c1   phi1   0 0.3p
c1b  phi1b  0 0.3p
c1e  phi1e  0 0.3p
c1eb phi1eb 0 0.3p
c2   phi2   0 0.3p
c2b  phi2b  0 0.3p
c2e  phi2e  0 0.3p
c2eb phi2eb 0 0.3p
cw1   phi1   0 0.1p
cw1b  phi1b  0 0.1p
cw1e  phi1e  0 0.1p
cw1eb phi1eb 0 0.1p
cw2   phi2   0 0.1p
cw2b  phi2b  0 0.1p
cw2e  phi2e  0 0.1p
cw2eb phi2eb 0 0.1p
cwf   clkf   0 0.05p

* comp_fine on clkf, with 1 mV across its inputs
vfp   fpsrc 0 {vcm+0.0005}
vfn   fnsrc 0 {vcm-0.0005}
rfp   fpsrc fp 1k
rfn   fnsrc fn 1k
xfine fp fn clkf fop fon frdy vdda vssd strongarm
cfop  fop  0 20f
cfon  fon  0 20f
cfrdy frdy 0 20f

.options klu
.tran 0.1n 540n

.control
set num_threads=1
run
let half = v(vddd)[0]/2

* falling edge at 260 ns, then rising edge at 510 ns
meas tran p2f   when v(phi2)=$&half   fall=1 from=505n > /dev/null
meas tran p2bf  when v(phi2b)=$&half  rise=1 from=505n > /dev/null
meas tran p2ef  when v(phi2e)=$&half  fall=1 from=505n > /dev/null
meas tran p2ebf when v(phi2eb)=$&half rise=1 from=505n > /dev/null
meas tran p1r   when v(phi1)=$&half   rise=1 from=505n > /dev/null
meas tran p1br  when v(phi1b)=$&half  fall=1 from=505n > /dev/null
meas tran p1er  when v(phi1e)=$&half  rise=1 from=505n > /dev/null
meas tran p1ebr when v(phi1eb)=$&half fall=1 from=505n > /dev/null
meas tran cfr   when v(clkf)=$&half   rise=1 from=505n > /dev/null

meas tran p1f   when v(phi1)=$&half   fall=1 from=255n > /dev/null
meas tran p1bf  when v(phi1b)=$&half  rise=1 from=255n > /dev/null
meas tran p1ef  when v(phi1e)=$&half  fall=1 from=255n > /dev/null
meas tran p1ebf when v(phi1eb)=$&half rise=1 from=255n > /dev/null
meas tran p2r   when v(phi2)=$&half   rise=1 from=255n > /dev/null
meas tran p2br  when v(phi2b)=$&half  fall=1 from=255n > /dev/null
meas tran p2er  when v(phi2e)=$&half  rise=1 from=255n > /dev/null
meas tran p2ebr when v(phi2eb)=$&half fall=1 from=255n > /dev/null
meas tran cff   when v(clkf)=$&half   fall=1 from=255n > /dev/null

* each phase counts as on while either its true or its complement line is
let off2  = (p2f + p2bf + abs(p2f - p2bf))/2
let on1   = min(min(p1r, p1br), min(p1er, p1ebr))
let off1  = (p1f + p1bf + abs(p1f - p1bf))/2
let on2   = min(min(p2r, p2br), min(p2er, p2ebr))
let gapa  = on1 - off2
let gapb  = on2 - off1
let nonoverlap_ns = 1e9*min(gapa, gapb)

let early1 = min(p1f, p1bf) - max(p1ef, p1ebf)
let early2 = min(p2f, p2bf) - max(p2ef, p2ebf)
let early_ns = 1e9*min(early1, early2)

let marga = cfr - off2
let margb = on1 - cfr
let margc = cff - max(p2r, p2br)
let clkf_margin_ns = 1e9*min(min(marga, margb), margc)

echo "p2 fall $&p2f  p1 rise $&p1r  clkf rise $&cfr  p1e fall $&p1ef p1 fall $&p1f  p2 rise $&p2r  clkf fall $&cff"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
echo "clkf_margin_ns = $&clkf_margin_ns"
.endc
.end
