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

The converter benches keep ngspice's trtol of 1. At that tolerance the locked
whole-converter rows (straddle over 100 periods and convert at three corners,
convert_range at two inputs, start-up at three corners, power) need about 12
CPU hours with the 8-period start-up of zoom_dc, and about 10 with the
coarse path's input halves as well, while two cores give CI at most 4 CPU
hours in its two hours. startup, zoom_dc and zoom_tone therefore run in the
full sign-off (make signoff-full), whose table is recorded with its revision,
and CI judges every other row; the rows on those benches are listed open in
the CI configuration with that reason. The CI run of 5e73568, in a clean clone
with an empty HOME and pinned to two cores, took 53 minutes (101 CPU minutes)
and ended SIGNOFF OPEN with nothing failing outside the pending list. The
full sign-off of 06335af (the same circuits and benches) met every built row,
zoom_dc among them with its 8 start-up periods: 0.00551 LSB at all three
corners, 0.00588 and 0.00515 LSB at -0.72 and 0.72 V, as in the 48-period runs
before.

1.6 Open failures
-----------------

No built row is unmet on the schematic in the design runs named above. The
rows not built yet stand in the pending list with their reasons.
