.. ---------------------------------------------------------------------------
.. design_notes.rst  Design failures met and their fixes
.. ---------------------------------------------------------------------------

=============
Design notes
=============

1 Failures and fixes
====================

Each failure met during design is kept below with its cause and fix, in the
order met. Figures name the run that showed them and come from the schematic.

1.1 Converter benches
---------------------

**A coarse-path run of 105 periods had not finished after 9 CPU minutes.**
The command bench included the whole standard-cell library for the few cells
that only the parent netlists use, which cost 57 s of parsing, and a 4-period
run then took 26 CPU seconds a period. The bench now copies only the cells that
it needs into its run folder. The 100 straddle periods run as four runs of 25
periods side by side, each after two periods of reset.

**ngspice refused m = 31 on a dac_unit instance** ("0 formal but 1 actual
params"), so the coarse path cannot stand in for the DAC with one scaled unit.
It instantiates dac31 as the converter does, with the reference switches held
open. The units load the input in phi1 as in the converter. With the idle
gating and device bypass, a 4-period run at tt took 42 CPU seconds a
period, against 58 without either.

**The whole converter took 60 CPU seconds a period** (4-period run at tt,
4,861 time points, 22,096 iterations). Device bypass saved 16 %. Looser
absolute tolerances (100 pA, 10 uV, 0.1 fC) halved the time points again, but
the first zoom_tone runs with them missed the straddle row by up to 1.5 LSB at
tt and ff_hot. The SAR returned codes one or two LSB low. An 8-period run of
the coarse path at ff_hot with a static input 0.25 LSB above a code edge
(12.25 LSB) gave K = 12, 10, 10, 12 with the 0.1 fC charge tolerance and
12, 12, 12, 12 with the default, while the 100 pA and 10 uV settings alone
changed nothing. The charge tolerance let the StrongARM latch resolve a 13 mV
input the wrong way. The converter benches keep the default tolerances and
bypass, at about twice the CPU time.

**The Icarus shim reported time reversals at ss_cold.** When ngspice rejects
an analog step after the logic has advanced, the d_cosim shim prints an error
for any step back of more than one tick, and signoff voids the run. The steps
back were 0.14 to 0.25 ns. zoom_ctrl has no delays of its own, so it now runs
with a 1 ns time precision, and such steps fall inside one tick. The start-up
bench also starts the board clock with the supplies up, because a clock that
toggled the logic inputs during the supply ramp caused the same report.

**The coarse path carried 31 idle reference halves.** Each DAC unit is now
two leaf cells, dac_in (capacitors and input switches) and dac_ref (reference
switches and gating), and the coarse path of zoom_tone instantiates the 31
input halves alone, with the phase drivers of dac31. It runs its 103 periods
as one run per corner.

**The 80 s of parsing was not parsing.** A 2-period zoom_dc deck at tt, run
by hand with rusage, spent 0.4 s loading, 6.8 s expanding subcircuits and
3.8 s parsing, about 8 s in the operating point, and 107 s in the transient,
75 s of it loading the matrix. The cost is device evaluation, about 6 ms an
iteration for 1,580 MOSFETs at 4 to 6 iterations a time point. Device bypass
still saves about a quarter (50 s against 65 s on that deck at xtrtol 7).

**zoom_dc drifted at the trapezoidal rule's default tolerance.** A zoom_dc
run at tt with 0.45 V and ``set xtrtol=7``, before the latch fix, gave K
between 23 and 25 and int1's state ran to -0.88 V. Its corrected error was
still 0.029 LSB, against 0.73 LSB for the window alone. With gear at xtrtol 7
and the new latch, the same run reads 0.0019 LSB corrected and 0.219 LSB for
the 10-period window alone, with int1 at most 178 mV at the end of phi2.

1.2 OTA1, int1 and bias
-----------------------

**Two current sources in series in the vcmo replica.** With the head and tail
sources both setting the replica current, 5 % mismatch moved vcmo by about
110 mV. The replica tail is now a res_high_po that drops about 0.14 V, so that
5 % of replica current moves vcmo by about 10 mV at ss_cold.

**P-side headroom at ff_hot.** With each well tied to its source, the
pfet_01v8_lvt source-gate voltage was only 0.19 to 0.24 V. The P pair and
cascodes now have their wells on vdda (reverse body bias) at 80/1 um.

**The reset preset pulled vcmo.** Forcing OTA1's outputs to vcmo during reset
poured the head and tail mismatch into the replica and moved vcmo by about
80 mV. Cc is now lifted off the outputs by a series switch and preset on its
own plate.

**Wrong CMFB charge at reset release.** The CMFB sampling capacitor took the
reset-time output common mode, which gave a 75 mV step at release. It now
connects to the Cc plate and is preset with it, and the step is about 23 mV,
settling within a few periods.

**Slow CMFB convergence.** The tail gate capacitance at L = 1 um let the CM
error fall by only about 5 % a period. The tail is now L = 0.5 um and Cc/Cs are
200/50 fF (ratio 4), for about 13 % a period.

**Copies made with m share one mismatch draw.** Mirrors built with m
overstated the vcmo spread (sigma 17 mV) and cut the headroom to 47.8 mV. One
wide device instead set the mirror ratio 15 % off through the narrow-width
effect. The mirrors are now separate unit instances.

**Loop-gain copies sharing bias nodes.** The two injection copies of the
double-injection bench coupled through vcn, vcp and vbp and gave a CM loop
gain near -1. Each copy now has its own bias block.

**Rerunning a deck by hand.** A run.sp rerun without signoff's .spiceinit
(ngbehavior=hsa) gives different mismatch results. With it, cds_offset agrees
within 3 uV at 1, 0.5 and 0.2 ns steps.

**Start-up at ff_hot took 21 periods.** In reset, OTA1's Cc was lifted off the
outputs and preset to vcmo - vbn with the tail on vbn, and the outputs were
left floating. A tail gate about 5 mV from the one that balances the head
(an ota1_op operating point with zero output gave 4.1 to 5.4 mV over the three
corners) is a few percent of current, and at ff_hot it walked the output
common mode from 0.32 to 0.42 V above vcmo over the reset periods. At release
that common mode fell by about 0.43 V, and through Cadd2 it pulled int2's
summing nodes down; int2's output common mode then drifted from +158 mV to
-25 mV and was still outside 20 mV after 21 periods (startup run at ff_hot).
The outputs are now held at vcmo through minimum switches in reset. At ff_hot int2
then stays within 17 mV of vcm from the release on. The imbalance now flows into vcmo
instead and lifts it during reset (by 80, 49 and 88 mV at tt, ss_cold and
ff_hot), so Cc is preset against the lifted vcmo and int1's common mode starts
77 to 83 mV high at release; OTA1's CMFB removes that at about 13 % a period.
startup now reads 14, 11 and 14 periods at tt, ss_cold and ff_hot (startup
runs at each corner and the CI run of this revision, against 9, 6 and 21 in
the CI run of the revision before). A preset phase that ends one
period before the reset, so that the CMFB runs closed on the last reset
period without loading vcmo, would recover the periods lost at tt and ss_cold.

The lifted preset also shows in cds_offset, whose window (periods 5 to 10
after a 2-period reset) now falls while int1's common mode is still settling.
In signoff sim runs of cds_offset at tt with 30 samples, the common mode at the
end of the window was -19 to +67 mV from vcmo with this revision and -5 to
+11 mV with the revision before, and the offset read 138 and 84 uV at 3 sigma.
The CI run of this revision read 138, 33 and 253 uV at tt, ss_cold and
ff_hot. The row is met, but
part of that figure is common-mode settling turned differential by mismatch,
and start-up has not been run with mismatch. The preset phase above is the
next step for both.

**The output hold poured OTA1's imbalance into vcmo.** The four switches that
held OTA1's outputs at vcmo in reset are gone. Cc and the tail gate are preset
only while the logic's pre is high, and in the last two reset periods OTA1
runs in unity feedback through the CDS and reset shorts with Cc back on its
outputs. In signoff sim runs of cds_offset with 30 samples the offset read
89, 26 and 204 uV at 3 sigma at tt, ss_cold and ff_hot, against 138, 33 and
253 uV before, and startup read 5, 7 and 6 periods.

**vcmo was still pulled during the preset.** With OTA1's outputs free, their
common mode walks up until the head source leaves saturation (0.29 V at tt,
0.54 V at ff_hot), and int2's Csam2, which tracks OTA1's output against vcmo
in phi2 and dumps into vcmo in phi1, carried that offset into vcmo every
period. vcmo sat 14 to 20 mV high while Cc was preset against it, and int1
was released 13.9 and 17.4 mV off its common mode at tt and ff_hot (startup
runs, row cm_release at most 10 mV). Csam2 now tracks only while pre is low
(a nor2 and an inverter in int2), and vcmo then sits within 5 mV of its final
level in the preset. Ending pre at the rising edge instead, ahead of phi1,
was tried and dropped: the first phi1 refresh of the CMFB's sampling
capacitors then took vcmo while the fall of OTA1's output common mode still
pulled it 35 mV low through Cadd2, and int1 was released -11.5 mV off at
ff_hot. pre ends at the falling edge, when those capacitors are on Cc and
not on vcmo. Released there, int1 is 5.1 mV off at tt and 9.98 mV at ff_hot
(startup runs on the trapezoidal rule at xtrtol 7), close to the 10 to 13 mV
at which OTA1's CMFB holds the common mode at ff_hot in steady operation.

**Gear integration drifted int2's common mode.** With gear at xtrtol 7 in the
whole converter, int2's output common mode sat 18 and 27 mV off vcm at the
ends of the two phases at ff_hot and never came inside the 20 mV of the
startup row. The old bias, the old comparator tail and Csam2 without its
preset gating each gave the same, and the trapezoidal rule at trtol 1 on the
same circuit gave 4 periods of start-up (startup runs at ff_hot). startup
read 15 periods all the same, because the settling count took a last sample
that happened to fall inside the band as settled. The count now needs the
last four samples (two periods) inside. The whole-converter benches (startup,
zoom_dc and the whole-converter run of zoom_tone) use the trapezoidal rule at
xtrtol 7, which gave 7 periods at ff_hot and 4 at tt. The SAR-only benches
(sar_codes, the coarse path, comp_tolerance) keep gear, which the latch needs
to decide by its input (section 1.4). In the whole converter the comparator
can therefore take a +-2 mV input the other way than at trtol 1, which moves
K by one code only within 0.04 LSB of a threshold, and row straddle_whole
checks the straddle there.

**OTA1's phase-edge excursions do not come from the reference paths.** In a
10-period whole-converter run at tt with 0.45 V, the differential output
overshot to -0.30 to -0.46 V at the start of phi2 against settled -0.14 to
+0.01 V. The vrefn plates arrive only 0.39 ns before the vrefp plates, far
inside OTA1's 12 MHz loop. Every excursion starts in a non-overlap gap, while
OTA1 is open and its summing nodes float, from the charge that the input
switches (at the end of phi1) and the reference switches (at the end of
phi2) inject as they open (sump up 37 and 48 mV). A reference PMOS of
1.7/0.35 um, which equalises the two paths' on-resistance to within a ratio
of 0.77 to 1.37, raised the summing-node step from 263 to 322 mV and the
overshoot from 423 to 465 mV, so the sizes were kept. The charge is conserved
on the floating nodes, and the settled values are right. zoom_tone prints the
settled peak at the end of phi2 beside the transient peak.

**The cascode gates did not follow the LVT cascodes.** The crossed corners gave
OTA1 0.8 mV of headroom at ff, 85 C, 1.62 V and 21.5 mV at ff, 85 C, 1.98 V
with high poly, because vcp and vcn sat a fixed poly drop from vcmo. The gates
now come from LVT diodes at 11 and 31 times the cascodes' current density,
hung from copies of the pair's source node, for 3 uA more. In signoff sim runs
ota1_op reads at least 65 mV at every corner but ff, 85 C, 1.62 V, where it
reads 10.9 mV: the P pair's source-gate voltage there leaves 83 mV for the
pair and its cascode together, so OTA1 itself must change to close it.

1.3 OTA2, int2, comparators and clock phases
--------------------------------------------

**Gate-chain delays spread too far.** Chains of dlygate4sd3 cells gave only
0.25 to 0.4 ns a cell and a large spread over corners (4.45 ns of non-overlap
at ff_hot from six cells). The non-overlap, early-edge and clkf delays are now
res_high_po and MIM RC delays between kit inverters, which vary far less.

**clkf at the wrong edge.** clkf first went through two inversions and rose
at the wrong clock edge. It now comes from one RC tap and one buffer, so it
rises between phi2 falling and phi1 rising.

**Comparator offset over budget.** A 12/0.5 um pair with a 3/0.3 um latch
gave sigma 3.16 mV (9.5 mV at 3 sigma). A 24/0.5 um pair and L = 0.5 um in the
latch brought sigma to 2.1 to 2.4 mV.

**Floating nodes lost to gmin.** 1 TOhm ties on the floating summing and CMFB
nodes of the OTA2 loop benches lost to gmin, and the summing nodes settled at
1.48 V. The benches use 1 GOhm ties and search the CMFB node so the output
common mode sits at vcm.

**Unequal widths in mirrors.** The kit models are binned by width, so a
12/1 um PMOS gave 2.2 uA where its 4/1 um diode implied 3 uA, and OTA2's
output common mode sat about 30 mV low. The mirrors use equal unit devices and
the vbn replica copies a core half with its cascode, leaving 2 to 6 mV.

**ib2 pin too low with standard PMOS.** Standard PMOS left the ib2 pin at
0.24 V at ss_cold, too little for the bias block's sink. Low-threshold PMOS
raise it to 0.69 V, at a cost of about 10 dB of OTA2 gain (57 dB remain).

**OTA2 input pair out of saturation at high vcmo.** A fixed cascode bias left
the input pair 35 mV of drain-source voltage at ff_hot with vcmo at 0.85 V.
The cascode gate is now built up from the tail node through a poly resistor.

**Coarse time steps in the converter.** A transient of clkgen, int2 and
comp_fine with a 0.5 ns maximum step once decided a +37.5 mV input the wrong
way right after reset, where a 0.1 ns step decided it correctly. The clkf edge
kicks int2's outputs by about 140 mV, mostly common mode. The converter benches
leave the step to the truncation-error control with the default tolerances
(section 1.1).

**comp_fine on the wrong supply in clkgen_timing.** The bench fed comp_fine
from vddd, while zoom_adc feeds it from vdda, so the deck never used the
analog supply that each corner sets and signoff refused its three rows in the
CI run of the revision before. comp_fine now runs from vdda in the
bench as in the converter; in a signoff sim run at tt the rows read 6.56 ns
of non-overlap, 2.68 ns of early edge and 2.93 ns of clkf margin.

**Clock-phase margins at ff_hot.** Non-overlap and early edges were 5.07 and
2.07 ns at ff_hot against rows of 5 and 2 ns. The gap resistors went from 87
to 97 kOhm, the early-edge resistors from 38 to 43 kOhm and the clkf resistor
from 43 to 48 kOhm, which gives 5.59, 2.31 and 2.67 ns at ff_hot and at least
12 % margin at every locked and crossed corner, for under 1 ns of phase.

1.4 DAC, SAR and conversion control
-----------------------------------

**Icarus hung on a 51-bit output vector.** Under d_cosim any vector wider than
32 bits stalled the run, so zoom_ctrl has two output vectors (sel alone, and
the rest).

**17 wrong SAR codes at tt, one LSB off at both ends of the range.** When the
comparator clock rises, its input pair pulls both SAR top plates down by about
0.12 V. The vrefp side switched through a PMOS about six times weaker than the
vrefn NMOS, so the two plates answered the pull differently and left up to
50 mV of differential error. Each vrefp PMOS is now 5.5 times the width of its
vrefn NMOS (about 600 Ohm each at tt), and sar_codes finds no wrong code at any
corner. The first zoom_tone run at tt (-1.18 LSB straddle margin) used the
array from before this fix.

**meas results were judged as figures.** Every ngspice meas prints a
'name = value' line, which signoff takes as a figure. sar_codes finds its edges
and bits with vector operations instead.

**'>' in a .control let or if is output redirection.** The decks use gt.

**A 0.1 ns tstep became the maximum step.** Without an explicit tmax it gave
18,000 time points per 1.6 us. The bench gives tmax (tran 1n T 0 10n).

**sar_delay was 14 ns at ss_cold.** Shorter long-channel devices and smaller
MIM loads brought it to 5.07 ns.

**The SAR's last decision was lost on its way to K.** In the CI run of the
revision with 1 ns logic precision, the coarse path returned an even K in 289
of 300 periods at the three corners, so odd codes came out one LSB low and the
straddle margin fell to -0.372 LSB at tt, -0.350 at ss_cold and -0.398 at
ff_hot, while sar_codes read every odd code correctly from the SAR register.
The unit-selection register was clocked by the fifth ready and took its code
as {trial[4:1], cmp} through the clamp, the adder and the rotator, so the
comparator's own output had to pass that logic between its change and the
ready edge that follows it by one gate. In silicon that is a setup violation;
in the cosimulation cmp and ready reach the logic in the same tick and the
clamp's output was still the old one. A signoff sim run at tt of a 6-code
sar_codes deck from the generator, with K read out as well, gave K = 2, 28,
12, 8, 20 for codes 3, 29, 13, 9, 21.
The sequencer now runs a sixth comparator cycle whose decision is ignored;
its ready clocks the unit selection from the settled SAR register, one whole
comparator cycle (about 8 ns at tt) after the last decision. sar_codes now
reads K as well as the SAR register and counts a wrong code in either; a
second 6-code run after the change gave K equal to the code (clamped to 1..29) for codes
17, 3, 29, 13, 0 and 31, with the conversion done 48.4 ns after the edge.

**The SAR latch decided by the step size.** With the trapezoidal rule at
xtrtol 7, a 3-code run at tt took the bit-1 trial of code 29 (-22.5 mV at the
comparator) in one 0.80 ns step, in which the comparator clock rose from 0 to
1.66 V and xp fell from 1.80 to 0.24 V. At trtol 1 the same edge took about
20 steps and dp - dn reached 165 mV before the latch regenerated. Damping
(xmu 0.4) still took a 0.62 ns step and stopped near the metastable point.
Gear integration resolved the edge, but with the 6/0.15 um tail dp and dn fell
in 0.10 to 0.18 ns, shorter than gear's steps of up to 0.45 ns, and gear alone
still misread code 17 at tt and 6 of 24 decisions at +-2 mV at ss_cold. The
tail is now 2/0.5 um, so the pair integrates for 0.35 to 0.45 ns and builds
20 to 23 mV from 2 mV before the latch regenerates. The SAR-only benches run
gear at xtrtol 7, and the whole-converter benches the trapezoidal rule at
xtrtol 7 (section 1.2). On a 7-period sar_codes deck that is 1.66 times
faster than trtol 1 (113 s against 188 s). The slower tail raised the
decision time at ss_cold to 2.41 ns and lowered the 3-sigma offset at ff_hot
from 8.45 to 6.32 mV.

**sar_codes read a done time of 1000 ns.** The ready-pulse count is a float
that came out 8.9e-16 above 6 at ff, 85 C, 1.98 V, so the exact comparison
failed. The deck rounds it now.

1.5 CI time
-----------

**CI ran past its two hours.** The CI run of 79da143 took 125 minutes on 8
cores, about 12 CPU hours, and on the 2-core CI machine it did not finish
within its 7,200 s. All runs below are of the schematic. A signoff-generated
zoom_dc deck at tt, cut to 12 periods
(2 in reset) and run with rusage, took 800 s: about 80 s of parsing and
subcircuit expansion, then 60 CPU seconds a period, with 17,784 time points
(5,173 rejected) and 77,918 iterations, about 9 ms an iteration for 1,714
devices. ngspice cuts the truncation-error tolerance trtol from 7 to 1 when
XSPICE devices are present, and the SAR's six comparator cycles hold about 800
of the 1,050 accepted time points of a period. The same cut deck ran these
variants:

- ``set xtrtol=7`` (the analog default): 24 s a period, but sar_codes found
  47, 53 and 49 wrong codes at tt, ss_cold and ff_hot. In a 3-code run at tt
  the comparator resolved a -22.5 mV input the wrong way, the top plates
  agreeing with the trtol 1 run to 0.1 mV before the decision. With the
  ready input of the logic delayed 1 ns in the bridge the count was 55, so it
  is the latch's integration, not a race in the logic.
- ``set xtrtol=3``: 37.7 s a period; sar_codes found no wrong code at tt and
  ff_hot and 28 at ss_cold. ``xtrtol=2``: 1.34 times faster than trtol 1
  on an 8-period cut of the same deck, no wrong code at tt; not run at the
  other corners.
- vntol 10 uV: no change. reltol 2e-3: 1.4 times faster, the same loosening of
  the truncation control as xtrtol 2, not adopted.
- The coarse path with only the input halves of the DAC units, 12 periods at
  tt: 22.7 s a period against 44.6 s with the whole of dac31 and its idle
  reference switches. Not adopted yet: it needs a cell of its own for the
  units' input half.
- zoom_dc's start-up: on the five zoom_dc runs of the CI run of 79da143,
  judging periods 8 to 39 gave the same error as periods 16 to 47, to the
  fourth decimal, at every corner and input. zoom_dc now runs 40 periods.

That first landing kept ngspice's trtol of 1 and judged the whole converter's
rows outside CI. This revision judges every row in CI. The coarse path runs on
the input halves of the DAC units, the SAR-only benches on gear at xtrtol 7,
the whole-converter benches on the trapezoidal rule at xtrtol 7 (zoom_tone's
whole-converter run on gear, section 1.2), zoom_dc judges a corrected
10-period window after 5 lead-in periods, and cds_offset takes steps of at
most 2 ns. The CI run of 0416806 on 8 cores (clean clone, empty HOME)
took 38.5 minutes and 261 CPU minutes and ended SIGNOFF OPEN with nothing
failing outside the pending list. The coarse path cost 17.7 to 18.3 CPU
seconds a period on gear and the whole converter 45.3 to 47.6 on gear, and
26 on the trapezoidal rule at xtrtol 7 in the CI run of 8f67708. 261 CPU
minutes do not fit the 200 that two cores give CI in 110 minutes. The
coarse path's 103-period runs take 93 CPU minutes of it, zoom_dc 47,
sar_codes 36 and startup 31 (README, section 4). The CI run of 8f67708 on
six cores, with zoom_tone's whole-converter run on the trapezoidal rule,
failed row straddle_whole (-0.455 LSB at tt, the SAR deciding by the step
size in the whole converter), which is why that run is on gear now.

**The cost was device count, not bypass.** A 4-period cut of the coarse
path at tt with rusage (779 MOSFETs) spent 72 % of its time loading the
matrix, at 817 time points a period (28 % rejected); 450 of the 590
accepted points of a period fell in the 60 ns of the SAR's conversion. Taking the 31 idle sel buffers out of that
cut lowered the load time by 15 %, in proportion to their 124 of the 779
devices: device bypass skips almost nothing, because BSIM4 evaluates every
device on the first iteration of each time point. Three cuts in the device
count followed, each the same circuit:

- The clock and line drivers (clkgen's phase drivers and predrivers, the
  comparator-clock buffer, dac31's phase drivers, ctrl's buffers of the SAR
  loop, reset and pre) were kit cells whose fingers are separate devices
  (16 in an inv_8). They are now drv_inv and drv_buf, the same 0.65/0.15 N
  and 1/0.15 high-Vt P fingers as one device each with m fingers and with
  junction areas, which the kit cells lack. clkgen_timing at the three
  corners read 7.21, 10.19 and 5.62 ns of non-overlap and 3.00, 4.17 and
  2.27 ns of early edge, against 7.21, 10.19, 5.61 and 3.00, 4.22, 2.31 before.
  cm_release read 6.64, 2.04 and 9.40 mV (startup runs), against 5.11,
  2.23 and 9.98.
- The coarse path's 31 input halves are one dac_in with units=31 (the same
  devices with m = 31), since no unit's bottom plate is used on its own
  there.
- ctrl is ctrl_core (the logic and the SAR loop's buffers) and its line
  buffers. The coarse path and sar_codes, which hold none of the blocks that
  those buffers drive, run ctrl_core and read the unit selection and K at the
  logic's pins. sel_setup is the lesser of the coarse path's figure, read at
  those pins, and the whole converter's, read after the buffers.

In signoff sim runs at tt of this revision the coarse path costs 5.8 CPU
seconds a period (18 in the CI run of 0416806), the whole converter 31.6 on
gear (45 to 48), sar_codes 254 CPU seconds (about 716), and zoom_tone 1,004
CPU seconds and 11.3 minutes. zoom_dc now judges 6 periods after its 5
lead-in periods (error 0.00168 LSB at 0.45 V at tt, window alone off by up
to 1.3 LSB at ss_cold), and startup runs 12 periods after the ramp, room
for 10 periods of settling and the two held after it. comp_offset with
0.5 ns steps instead of 0.1 ns was 25 % cheaper, but 3 of 10 samples at tt
moved by one 0.4 mV step of its ramp (signoff sim runs), so it keeps 0.1 ns.
The CI run of 8cc4214
pinned to two cores (taskset -c 0,1, clean clone, empty HOME) took 54.2
minutes and 106 CPU minutes, against 261 CPU minutes for the CI run of
0416806; its CPU by bench is in the README, section 4.

**CI took 146 minutes pinned to two cores.** The CI run of 1bd5c9d, whose
circuits, logic and benches are those of c8e9b80, signed off as that run
did but took 146.0 minutes and 277.5 CPU minutes, against 73.3 and 139.3.
The machine spent about twice the CPU on the same runs: the whole converter
40.9 to 46.4 CPU seconds a period against 17.3 to 24.7, and the decimator's
flow 3,020 s of wall time against 1,438 s, run alone on both cores after the
last transient. At that speed two cores cannot give 277 CPU minutes in 110
minutes however the runs are ordered, so the CPU itself must fall, by at
least 60 CPU minutes there. The decimator's flow is the largest single cost
(section 1.10); a shared multiply-accumulate for its FIR stages is the
planned cut. It is not built, and this failure is open.

1.6 Crossed corners
-------------------

``make crossed`` runs each block's shortest bench at six crossed corners
(sweeps/crossed.toml) and records every figure in doc/crossed_corners.md.
Its first run, on the circuits before the cascode bias and clock-phase
changes above, missed OTA1's headroom at ff, 85 C, 1.62 V (0.8 mV) and at ff,
85 C, 1.98 V with high passives (21.5 mV), vcmo_headroom at both and in 2 of
30 samples at ss, -40 C with low passives, and read a SAR done time of
1000 ns from a float comparison. The record of the third run, of revision
8cc4214 (after the driver and cost changes of section 1.5), misses only ff,
85 C, 1.62 V: 10.88 mV of headroom, and 2.6 to 29.2 mV over the 30 vcmo_mc
samples, as the second run did. Both stand in the pending list. The P pair's source-gate voltage there leaves
83 mV for the pair and its cascode together, so closing it needs a change in
OTA1 (a P cascode with a smaller saturation voltage, or more source-gate
voltage for the pair).

The record of 6500c8a is the first on the extracted OTA1 with its 22 tail
units: 72 runs of ``make crossed`` at 2dd1a5b (the same circuits and
benches but for benches/headroom.py) and the 12 runs of ota1_op and vcmo_mc,
which had failed there (section 1.7), redone at 6500c8a by the same make
targets. It misses the same corner, ff, 85 C, 1.62 V (11.33 mV of headroom,
1.8 to 31.1 mV over the vcmo_mc samples), and one vcmo_mc sample of 30 at
ss, -40 C, 1.62 V with low passives (48.78 mV; on the schematic with 20 tail
units all 30 had been above 50). Both stand in the pending list.

1.7 OTA1 layout
---------------

OTA1 with its CMFB is drawn by ``layout/ota1.py`` and checked by ``signoff
run signoff/ota1.toml`` (KLayout and Magic DRC, Magic and Netgen LVS,
capacitance extraction). The converter benches simulate the extracted
netlist. Failures met while drawing it:

**A net on two bus groups.** In the tail and head rows the rail is both a
gate net (the dummies) and a source net. The first script looked up one map
of bus heights for both, so the dummies' gate stubs ran across the
diffusion to the source bus: 188 metal-1 spacing errors in Magic and an LVS
mismatch. Each row now has one map for its source/drain buses and one for
its gate buses.

**LVS counted the pair dummies.** The end dummies of the pair rows shared the
end source with their gates on the rail. Netgen kept them as devices (16
LVT devices in the layout against 15 in the schematic). Their gates are now
on the source that they share, so all their terminals are one net, and LVS
drops them as it does the all-rail dummies of the head and tail rows.

**Latch-up distances.** Magic's LU.2 and LU.3 rules found the middle of the
30 um rows more than 15 um from a substrate tap (N pair) and from a well tap
(P pair, head rows). Tap strips run across the array between the rows.

**One terminal too many.** A list slip in the generator of the head and tail
rows gave each row one source/drain column more than its fingers need, and
LVS found vdda and vssa shorted through it. A tail of an odd number of
units (21, tried for cm_release below) ended its row on a drain, so the end
dummy joined bot to vssa as an extra device; the end dummies now take the
net of the terminal they share for their gate and outer terminal. Fixed in
the generator; the
layout fault in ``tests/faults/`` plants a slip of the same kind (two
terminals swapped) and lvs catches it.

**Device names in the headroom benches.** ota1_op and vcmo_mc read Vdsat by
the schematic's instance names, which extraction replaces. They are now
command benches (``benches/headroom.py``) that find each stacked device of
OTA1 by its nets in the netlist under simulation and take every finger.

**The bias block in ota1.toml.** With bias listed as a cell of that
configuration, the gain row was judged on the schematic because bias has no
layout. ota1.toml lists OTA1 alone; ota1_dc includes the bias schematic as
its source of gate voltages.

**cm_release with the extracted OTA1.** The first extracted layout moved
cm_release from 6.64 to 10.71 mV at tt and from 9.40 to 14.99 mV at ff_hot
(startup runs, signoff sim; limit 10 mV). Hand reruns of the ff_hot deck
with parts of the wiring capacitance taken out of the extracted netlist
read 8.59 mV with none of it, 15.10 with all of it, and 12.48, 12.75, 14.52
and 12.41 mV without the capacitance on the tail, on cmfb, on ccp and ccn,
and on sp, sn and sb. Their waveforms showed the cause: in the preset the
free outputs walk 0.5 V up, because with its gate on vbn the tail carries
about 9 % less than the head, and when pre falls the common mode starts
about 95 mV off and falls only to 18.6 mV (12.0 without wiring) by the
release two periods later. Two changes:

- In the layout, the tail row moved beside the CMFB switches, each bus runs
  only as far as its landings, the trunks of inner nets end at their last
  bus, and the capacitors sit beside the switch rows. The wiring on tail fell
  from 28.6 to 18.9 fF and on cmfb from 44 to 37 fF, and sp, sn and sb lost
  about half of theirs; cm_release read 9.49 mV at tt and 12.0 mV at ff_hot.
- In the circuit, the tail has 22 units instead of 20, so that its gate
  balances the head close to vbn. cm_release then read -5.19, -5.31 and
  -2.94 mV at tt, ss_cold and ff_hot on the extracted layout (startup runs);
  21 units read 2.83, -0.07 and 5.70 mV.

**The loop benches read a margin from a loop with no crossover.** The first
circuit fault planted for this part put OTA1's Cc series switches on the
wrong phase line, which leaves the common-mode loop without its sense path.
cmfb1_loop still printed pm_deg = 192.7 with a unity frequency of 8.7e-16
MHz, because its search took the first frequency whose loop gain was below
one as the crossover. cmfb1_loop, ota1_loop and ota1_cds_pm now take only a
fall of the loop gain through one, and print no margin without one; at tt
they read as before (86.7, 87.4 and 92.7 degrees, signoff sim runs). That
fault needed the whole of zoom_adc's spec as its clean run, so the circuit
fault is now one in OTA1 that ota1.toml's gain row catches (the P cascodes
biased from vcn: 39.3 to 40.4 dB in its fault runs).

**A comment voided the headroom runs.** A header comment added to ota1_op.sp
and vcmo_mc.sp named the marker line that benches/headroom.py replaces, and
the runner, which counted the marker anywhere in the deck, refused both
decks. The crossed-corner run of 2dd1a5b showed it (all 12 headroom runs
failed), and the CI run of that revision was stopped before it reached
those benches. The marker is now a line of its own, and tests cover a
comment that names it, a missing marker and a doubled one.

1.8 Model and logic
-------------------

The model (``zoomadc/model.py``) runs the modulator's difference equations
with figures that ``zoomadc/blocks.py`` simulates at the corner. Figures
below come from signoff sim runs of the bench named, on the schematic with
OTA1 extracted.

**The model put the SNDR at ff_hot under 100 dB.** With the 5.6 um units of
081bfa9 the model read 99.53 dB at ff_hot, and 100.85 dB once OTA1's noise
came from .noise of its summing nodes (below). Ten noise draws with the same
figures gave 98.91 to 100.85 dB, a mean of 99.82 dB, so the first draw had
been one of the best. In band, kT/C read 3.68 uV and OTA1's thermal noise
3.04 uV, against 3.5 and 2.5 uV in the plan's budget: the extracted OTA1
settles with a time constant of 13 ns where the budget took 29 ns, so its
noise bandwidth is twice as wide. Variants of the units and of a load on
OTA1's outputs were run at ff_hot with ten draws each (means): a 1 pF load
100.43 dB, a 2 pF load 100.78 dB, 6.06 um units (Cs of 2.4 pF nominal) with
1 pF 101.13 dB, 6.86 um units 101.64 dB, and 7 um units 101.82 dB (least
100.91 dB). The DAC and Cint1 units are now 7 x 7 um, 102 fF nominal, for
Cs = 3.17 pF at tt and 2.75 pF at ff_hot. On the circuits of e80598e
(signoff sim runs) OTA1's loop margins read 87.6 to 88.3 degrees, the CMFB's
88.7 to 89.4 and the CDS phase's 95.1 to 100.7; cm_release -2.77 and
-2.69 mV and start-up 1 and 3 periods at tt and ff_hot; the offset at
ff_hot 155.5 uV (246.2 uV with 5.6 um units); zoom_dc at ff_hot 0.00095 LSB;
power at tt 101.7 uW with 7.0 uW from the references. Because one draw's
in-band noise varies by about 0.55 dB (one sigma), the sndr row takes the
least of eight draws that share one set of mismatched units.

**OTA1's phase-2 noise was counted at its output.** The first estimate took
OTA1's output noise in phi2 through the closed loop and referred it to the
input by beta1 x a1, which counts about 2.5 times too much: what a sample
keeps is the charge on Cint1, (Cs + Cp) times the summing node's voltage,
and the summing node follows the OTA's input noise, not the output's. The
noise deck now integrates the summing nodes' noise in both phases (phi1 in
unity feedback through the CDS short, phi2 in int1's network) and the model
takes its white part times (1 + Cp/Cs).

**The SNDR left out the noise of excluded bins.** The first spectrum summed
the band's bins without DC and the tone's lobe, 17 of 131, which read the
noise 0.6 dB low. The noise is now the mean density of the remaining bins
times the bandwidth.

**The model's swing differed by 46.5 % from the transistors'.** In the first
zoom_tone run at tt with the model, one of the eight comp_fine decisions
differed, and one bit moves int1 by a1 x 3 LSB. comp_fine is clocked 7.6 ns
after the edge, while OTA1 is open between phi2e falling (0.6 ns) and phi1e
rising (10.7 ns) and its outputs run off, so int2's output moved from
-37 mV to +7 mV before the decision in that period. A second run of the same
deck with more vectors saved took that decision the other way. The
comparison now takes comp_fine's bits from the transistors and prints how
many the model's own comparator would have taken otherwise
(``model_bs_differ``, 1 of 8 at each corner); the error then read 2.29,
3.95 and 2.46 % at tt, ss_cold and ff_hot. With the transistors' bits the
model's int1 still runs 1 to 1.4 mV a period above the transistors' (9.5 mV
after 8 periods at tt), like an input offset of about 0.8 mV that DC inputs
do not show (zoom_dc reads 0.002 LSB). Its cause was not found.

**ota1_dc took 81 s a run.** Its 141-point DC sweep needed reltol 1e-7 to
resolve the input's microvolts. It now takes the small-signal gain at 13
points with an AC analysis at 1 Hz: 9 s a run, and 61.2718 dB at tt against
61.2716 dB. The ota1 configuration runs ota1_dc nine times with its fault.

**ngspice's analyses keep their vectors apart.** Every analysis opens a plot
of its own, so a figure let in one point's op plot was not found after its
ac run. ota1_dc passes each point's figures to the const plot as text.

**The straddle was read on the input switches' spike** (design review R27).
zoom_tone now reads the input at phi1e's fall: 0.654 LSB at tt against
0.630 at phi1's fall (signoff sim runs).

**The flow dropped the comparator's setup check.** The first full flow run
had no setup check of cmp against ready and took its hold check on the
wrong edge, through a slip in the first constraints. cmp is now timed
against a virtual copy of ready that it leads by the comparator's or2_2
(0.09 ns in the fast Liberty), with its hold taken from go falling at its
own pin; the constraints were checked through a write_sdc and read_sdc
round trip. The setup slack that it leaves, 0.015 ns at the slow corner in
the CI run of 9bd2f69, rests on that lead, which is about 0.22 ns at the
slow corner.

**Clock nets without parasitics.** The clock tree named its buffers after
the bracketed port pins_in[3], and those names were lost on the way through
SPEF, so the final timing took the clock nets as ideal wires. A script after
the tree renames its cells and nets, and the report fails if any loaded
driver has no parasitics.

**Router shorts on nets that carry clk as data.** The tree builder grew
trees with wide spacing on nets that carry clk as data, such as go's
gate, and the router could not clear their shorts. The tree is
built without non-default rules (``-apply_ndr none``).

**The kit's adder cells slowed K to sel.** Mapped to the kit's half and full
adders, the clamp and DWA adders took 11.3 ns from ready to the sel
registers at the slow corner against 8.0 ns as plain gates. The flow leaves
the adder map empty.

**The SAR register is unknown for up to a period after reset.** The reset
test found trial and go unknown from rst_n falling until clk next falls,
because the SAR register is cleared only while clk is low, not by the reset.
No switch acts on them in that time (the integrators are held and go only
clocks the comparator), so the reset test checks every output from one
period after rst_n falls, and the RTL is unchanged.

**The spectrum file's header broke the plot.** The model bench wrote the
tone's frequency on the line that names the columns, and doc/plots.py read
a column name with a comma in it. The tone is now on a comment line of its
own.

1.9 Fine decision, OTA1 headroom and model fidelity
---------------------------------------------------

**comp_fine decided on OTA1's open-loop excursion.** clkf rises about
7.6 ns after the edge, between phi2e falling and phi1e rising, while OTA1
has no feedback and int2's output follows its outputs through Cadd2. In
``make tone`` at tt int2's output had moved by up to 44 mV before the
decision and once crossed zero. comp_fine now decides on its own sampling
pair (circuits/fine.sp, 200 fF a side), which tracks int2's output in phi2
and opens on phi2e, and Csam2's vcmo-side plates open on phi2e too. The
fine_hold bench reads the pair within 0.69, 0.41 and 0.43 mV of int2's
settled output and Csam2 within 0.10, 1.00 and 0.10 mV at tt, ss_cold and
ff_hot (signoff sim runs of the schematic with OTA1 extracted).

**The held pair read low at the converter's tolerance.** At the default
truncation tolerance, and on gear at xtrtol 7 as the whole converter runs,
the held pair seemed to lose 3 to 15 % of its value by clkf's midpoint, and
2 of 6 bits went against the held sign (signoff sim runs of fine_hold at tt,
schematic with OTA1 extracted). Both were integration error of the
comparator's fast nodes: at trtol 1 the pair moves under 0.4 mV and every
bit follows it, so fine_hold runs at trtol 1. zoom_tone prints the same
figures over its judged periods (6.72 mV for the pair at tt), which no row
judges for that reason.

**Csam2 was read after its input plates had opened.** Read after phi2
falls, the voltage across Csam2 was about 1.6 mV off at tt, because the
input-side switches kick the floating plates by about 96 mV (signoff sim
run of fine_hold at tt). The charge
that phi1 passes on is fixed at phi2e, so Csam2 is read 1 ns before phi2
falls.

**A hold figure must follow the comparator's wiring.** Read on the pair's
own nodes, the figure would not catch a comparator wired past the pair,
because the pair still holds well. The bench takes the nets that the
comparator's inputs are wired to from circuits/fine.sp and reads the figure
there, so the planted fault fine_past_pair reads 38.6 mV at tt (signoff
sim run of the patched tree) and 28.3 to 42.7 mV in the CI run of
68e39a1.

**The OTA2 loop benches rebuilt the old int2.** ota2_loop and cmfb2_loop
rebuild int2 around OTA2 to break its loops, and after the change they
still had comp_fine's comparator on OTA2's outputs and Csam2 opening on
phi2, so they judged a load that the converter no longer has. They now
hold comp_fine's sampling pair (200 fF a side in phi2) and Csam2's
vcmo-side switches on phi2e. The margins rose slightly with the load:
90.08, 93.17 and 89.54 deg and 90.79, 92.89 and 90.58 deg at tt, ss_cold
and ff_hot (CI run of 68e39a1, schematic).

**The model's MIM matching came from the other model set.** The model took
0.47 % over the square root of the unit area, the mismatch of the continuous
MIM models that the benches load. The kit's ngspice models give 2.8 % for
cap_mim_m3_1, so a 7 x 7 um unit varies by 0.40 % at one sigma. The model
now draws its units from the larger figure, and copies made with m count as
one draw. It prints SNDR with DWA off from the same draws: 69.5 dB at every
corner, against 102.2, 104.1 and 100.7 dB with DWA (signoff sim runs of the
model before the OTA1 change of this section).

**The model's int1 ran about 1.2 mV a period above the transistors'.** In
phi1 OTA1 carries the DAC's tracking current through the CDS short, so its
summing nodes stood 0.70 mV off their rest when phi1e fell (Cs/gm = 8.3 ns
times the input's slope at tt). With the tone's phase turned by 180
degrees, both that offset and the drift changed sign (zoom_tone runs at tt
with the summing nodes saved). The capacitor deck now measures the lag and
the bottom plates' delay, and the model holds the input 9.6 ns before phi1e
falls at tt. With the transistors' bits, the agreement then read 0.10 % at
tt and 0.05 % at ss_cold, against 2.29 and 3.95 % before.

**int2's common mode depended on the integration method (R30).** The
startup bench was run at ff_hot for 30 periods at trtol 1, on the
trapezoidal rule at xtrtol 7 and (for 14 periods) on gear, with int2's
summing nodes and CMFB node saved (circuits of e18f8f7). Released from
reset with a zero input, int2's output common mode settled to -10 to
-15 mV at trtol 1, to +4 to +9 mV on the trapezoidal rule, and was still at
9 to 15 mV after 6 periods on gear. The CMFB node differed by under 0.5 mV
between the methods. Both the summing nodes and the CMFB node hold only
capacitors and are restored by switched capacitors (Csam2 pulls the summing
nodes toward vcmo by about an eighth a period, the CMFB capacitors the
output by a third), so the level at which they settle is set by the
charge that the minimum switches inject, which each method integrates
differently. At trtol 1 the summing nodes' common mode still rose about
0.3 mV a period after 20 periods toward that level. No node drifts without
bound, the common mode stays within 15 mV of vcm in every method, inside
OTA2's input range and comp_fine's, and the circuit is unchanged. The
startup row judges int2's common mode within 20 mV on the trapezoidal rule.
The reference settles 10 to 15 mV below vcm, inside that band, and the
trapezoidal rule puts it up to 24 mV higher, above vcm.

**The overload recovery read 4087 periods at tt.** The model judged int1's
return after a 0 dBFS tone against the peak of the first segment, whose
8192 periods hold only eight cycles of the 1 kHz tone. With the kit's larger
MIM mismatch a later cycle at -1.5 dBFS peaked a few percent higher, so the
CI run of 68e39a1 read 4087 periods at tt, 9 periods short of the model's
own error bound, though int1 never left its normal range. int1 has now
returned once it stays within the swing over which OTA1's gain was
measured (300 mV), and the CI run of 8c82fd9 reads 0 periods at every
corner.

**OTA1's P side had no headroom at ff, 85 C, 1.62 V (R28).** The 80/1 LVT P
pair had only 0.43 V of source-gate voltage there, which left 83 mV for the
pair and its cascode above their 0.10 V saturation voltages (headroom
11.3 mV, vcmo_mc 1.8 to 31 mV). The pair is now 32/1 um, with 56 mV more
source-gate voltage, and the cascode 320/1 um with 33 mV less saturation
voltage, each drawn as its own island in the common-centroid row. The head
units went from 4/2 to 8/1 um (saturation voltage 78 to 51 mV at ss_cold)
to pay for the pair's 41 mV more source-gate voltage at ss_cold (ota1_op
signoff sim runs, OTA1 extracted). The cell
grew from 50 x 116 um to 90 x 133 um. The model's SNDR at ff_hot moved from
100.71 to 100.77 dB (signoff sim runs of the model before and after): OTA1's white noise rose 5 %, and its input
capacitance fell from 362 to 271 fF.

**Bias mismatch ate the cold margins.** With 4/2 units in the 1 uA mirror,
vcmo spread by 11.6 mV (one sigma) at ss_cold, and 8/4 units bring it to
8.2 mV (vcmo_mc signoff sim runs of 30 samples, schematic with OTA1
extracted). Long devices in the vcp follower and its diodes (L = 8) gained
about 3 mV of the P pair's drain-source voltage in the worst sample, and a
2 % shorter replica tail resistor balances the head at ss_cold against the
tail at ss, -40 C with low passives. The least vcmo_mc sample over the
three locked and six crossed corners is 52.0 mV. ``make crossed`` at
68e39a1 met all 108 figures at the six crossed corners, with OTA1's
extracted gain at least 54.47 dB (doc/crossed_corners.md).

**Latch-up distance in the taller head rows.** At 8 um tall, the upper
pair of head rows lay more than 15 um from a well tap (LU.3 in Magic's
rules). A tap strip now follows each pair of head rows.

1.10 Decimator and the conversion control's timing
--------------------------------------------------

**The coarse code cannot be filtered from dout.** A decimator on dout
(n = K - 1 + 3 bs) cannot separate the coarse code from the fine bit,
because (K, 1) and (K + 3, 0) give the same n. The decimator takes k and bs,
and its fuzz filter is the loop's STF from the coarse code to the bit
stream. That transfer needs the fine comparator's gain g: a least-squares
fit of the fine level on int2's output over the model's records gave
g a1 = 1.97 to 2.04 from -80 to -1.5 dBFS, and g a1 = 2 leaves a first-order
denominator, so the taps are halvings (zoomadc/decimator.py). A filter whose
taps summed to anything but a power of two would leave a DC gain error on
the coarse code; the last tap takes the truncated tail instead.

**Every word saturated in the first RTL run.** Icarus compared a size cast
of a signed constant as unsigned, so the clamp took every word for an
overflow. Typed signed localparams hold the limits now, and the RTL matched
the bit-true twin on every record at every rate in the bench's run.

**The CIC's width had no margin check.** Hogenauer's bound for a 12-bit input
gives 33 bits, but the DAC's 31 units bound the CIC's output to 992 x 125^3,
0.90 of 2^31, and the fuzz filter commutes with the CIC, so 32 bits are
used. One bit fewer wraps on any tone above about -5 dBFS, which the planted
fault decim_cic_narrow shows (373 failures in the bench's run).

**The vectorless power estimate read 0.7 to 1.1 mW.** OpenROAD's propagation
of input activity kept the three multipliers toggling, though each runs for
7 or 15 of every 125 clk periods. The power now comes from the routed
netlist run with the kit's functional cell models on the tone record
(benches/decim_power.sv), whose activity report_power reads back: 265 uW at
the typical corner, of which the clock tree and the 1,443 flops take 91 %
(the signoff sim run of decim_flow behind 8ed2358, with that activity read
back afterwards).

**The decimator's flow takes about 38 CPU minutes.** The same run spent 31 minutes in detailed routing (5,652 violations after the
first iteration, mostly met1 shorts) and 5 in pin access for 15,002 cells.
Runs at 25, 30 and 35 % utilisation left 5,184 to 5,618 violations after the
first iteration, so utilisation was kept at 50 % for area, and mapping for
speed instead of area left 4,278 with iterations 10 % shorter. On two
threads the same flow took 1,606 s against 2,281 s and 2,916 CPU seconds
against 2,281, with the same violations at every iteration and the same
figures (runs outside CI), so the flow routes the decimator on two threads
where two cores are free: the CI run ends sooner for about 10 more CPU
minutes. A single shared multiply-accumulate for the three FIR stages would
remove two multipliers and cut the cells and the routing time; it is not
built.

**The SAR register's setup on cmp rested on one gate** (design review R34).
cmp led ready by the comparator's OR alone, 0.09 ns in the fast Liberty,
and the setup slack at the slow corner came from ready's clock tree. A kit
dlygate4sd3_1 after the OR now delays ready, so outp leads it by 0.72, 0.62
and 0.47 ns at ss_cold, tt and ff_hot (sar_codes runs), and the constraint
takes 0.45 ns. The comparator's clock to ready grew from 2.41 to 2.81 ns at
ss_cold and the shortest comparator cycle to 11.1 ns, with no wrong code in
sar_codes and comp_tolerance at ss_cold (signoff sim runs).

**A bound could vanish from the timing report** (R35). The clear's release
was bounded by 7 ns and then every register's data pins by 40 ns, and
-data_pins also returns clear and preset pins, so the later bound replaced
the earlier one. The constraint now names the D pins, and each check that
matters has its own section in the corner report, which logic_flow.py reads
with its bound. Timed again in STA on the routed design, the old constraint
showed max_delay 40 on the clear pins and a deleted cmp input delay left
its section empty, and the script failed on both, while check_setup listed
nothing for the deleted delay.

**go could reopen after the sixth decision** (R36). finished was a NOR of
six step bits, 5.2 ns after ready at the slow corner, longer than ready's
pulse. A seventh step flop now holds finished, and the logic bench answers
a seventh ready in ten periods with K, sel, bs and dout unchanged.

1.11 Open failures
------------------

In the CI run of c8e9b80 (pinned to two cores, 73.3 minutes, 139.3 CPU
minutes), with OTA1 simulated from its extracted layout, both configurations
sign off: all 46 rows are met at every corner that they name, the model's
included (SNDR 102.25, 104.10 and 100.76 dB at tt, ss_cold and ff_hot, the
least of eight noise draws, and 103.11, 104.96 and 101.61 dB for the
decimator's words in the same band), the SAR register's setup on cmp has
0.354 ns, and all six planted faults are caught. ``make crossed`` at
d92f351, with the same circuits, met all 108 figures, and signoff/pending
holds no row. Still open: the SNDR row's 0.76 dB margin at ff_hot, which
rests on OTA1's noise estimated from .noise; comp_fine's held pair, which
the whole converter's run on gear at xtrtol 7 reads 8.1 to 9.5 mV off at
clkf's rise (section 1.9); and the decimator's size and flow time
(section 1.10), which take the CI run to 139 CPU minutes. The whole
converter costs 17.3 to 24.7 CPU seconds a period on gear in that run,
against an aim of 15. On the machine of the CI run of 1bd5c9d, which spent
twice the CPU on the same runs, CI took 146 minutes pinned to two cores,
past its 110 (section 1.5).
