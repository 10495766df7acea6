# Dynamic zoom ADC on SKY130

This is a dynamic zoom analog-to-digital converter delivered as hard IP on
SKY130, for a wearable biopotential and impedance chip. A 5-bit asynchronous
SAR converts each sample and, within the same 2 MHz clock period, sets the two
fine references of a second-order feed-forward switched-capacitor modulator
with a 1-bit fine quantizer. Over-ranging is M = 1 and the OSR is 1000, for
100 dB SNDR in a 1 kHz band with a 1.6 Vpp differential full scale, from 1.62
to 1.98 V and -40 to 85 C. References and the clock come from the board.

## 1 Block diagram

The converter contains the blocks below, one hand-written SPICE subcircuit a
file in `circuits/`, and the conversion control and the decimator in `rtl/`. The datasheet,
`doc/datasheet.rst`, describes the IP, its ports, results and known limits.

```
              +---------------------------------------------------------------------------------------+
              | zoom_adc                                                                              |
 inp, inn ----+--+--> dac31 (31 x dac_in, dac_ref) --> int1 (ota1, CDS) --> int2 (ota2) --> fine --+   |
              |  |        ^ sel[30:0] from ctrl                                 (pair, strongarm)  | bs|
              |  +--> sar (sar_dac, strongarm, sar_delay) --> ctrl (zoom_ctrl) <-------------------+   |
              |                                                  |                                     |
              |                                                  +--> decim (zoom_decim) --------------+--> word[23:0], valid
 rate[1:0] ---+----------------------------------------------------------^                             |
 vrefp, vrefn,|                                                  +-------------------------------------+--> k[4:0], bs,
 vcm ---------+--> dac31, sar                                                                          |    dout[4:0], late
 clk, rst_n --+--> clkgen (phi1, phi1e, phi2, phi2e, clkf), ctrl, decim                                |
 ibias -------+--> bias (mirrors, vcmo replica)                                                        |
 vdda, vssa,  |                                                                                        |
 vddd, vssd --+                                                                                        |
              +---------------------------------------------------------------------------------------+
```

## 2 Results

The figures below come from the CI run of revision c8e9b80 (`bash .ci/run`
in a clean clone with an empty HOME and CI=true, pinned to two cores with
`taskset -c 0,1`: 73.3 minutes, 139.3 CPU minutes by `time`, ending SIGNOFF
PASS for both `signoff/ota1.toml` and `signoff/zoom_adc.toml`, 46 of 46
rows and all six planted faults caught). Every row is judged in that run.
OTA1 with its CMFB is simulated from its extracted layout in every bench
that holds it, every other block from its schematic, and the model's rows
come from the Python model with parameters simulated at the same corner.
Offsets at 3 sigma are given as the larger magnitude of mean less and plus
three sigma.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| OTA1 DC gain over +-300 mV | >= 46 dB | ext | 61.24 | 62.75 | 57.13 |
| OTA1 phase margin, integrating | >= 60 deg | sch+ext | 87.62 | 87.70 | 86.97 |
| OTA1 CMFB phase margin | >= 50 deg | sch+ext | 89.19 | 89.81 | 89.77 |
| Offset after CDS, 3 sigma of 30 | <= 300 uV | sch+ext | 66.7 | 25.8 | 148.2 |
| OTA2 phase margin, integrating | >= 60 deg | sch | 90.08 | 93.17 | 89.54 |
| OTA2 CMFB phase margin | >= 50 deg | sch | 90.79 | 92.89 | 90.58 |
| Start-up, periods to 20 mV | <= 20 | sch+ext | 4 | 8 | 7 |
| int1 common-mode error at release | +-10 mV | sch+ext | -3.80 | -5.13 | -3.81 |
| Straddle margin, coarse path, 100 periods | >= 0 LSB | sch, no OTA1 | 0.6536 | 0.6531 | 0.6543 |
| Periods judged by the straddle row | >= 100 | sch, no OTA1 | 100 | 100 | 100 |
| Straddle margin, whole converter, 8 periods | >= 0 LSB | sch+ext | 0.6537 | 0.6565 | 0.6545 |
| Power at tt, references included | <= 500 uW | sch+ext | 101.6 |  |  |
| DC error, 0.45 V | <= 0.1 LSB | sch+ext | 0.0027 | 0.0011 | 0.0007 |
| DC error, -0.72 V and 0.72 V | <= 0.1 LSB | sch+ext | 0.0023, 0.0008 |  |  |
| SNDR, least of 8 noise draws | >= 100 dB | model | 102.25 | 104.10 | 100.76 |
| SNDR with DWA off, least of the same 8 (no row) | | model | 69.50 | 69.50 | 69.49 |
| Model against transistors, peak int1 swing | <= 15 % | model, sch+ext | 0.41 | 0.34 | 0.31 |
| In-band noise rise with a -6 dBFS 40 kHz interferer (stretch) | <= 1 dB | model | 0.0007 | 0.011 | 0.0001 |
| Logic: mismatches, comparisons | 0, >= 2000 | logic | 0, 29728 |  |  |
| Logic: unknown outputs after reset | 0 | logic | 0 |  |  |
| Logic: router violations, setup and hold slack | 0, >= 0, >= 0 ns | logic | 0, 0.212, 0.210 |  |  |
| OTA1 headroom (Vds - Vdsat) | >= 50 mV | sch+ext | 77.85 | 70.50 | 67.67 |
| OTA1 headroom, 30 replica samples | >= 50 mV | sch+ext |  | 53.59 |  |
| OTA1 CDS-phase margin | >= 60 deg | sch+ext | 95.67 | 98.88 | 93.63 |
| DAC input switch resistance | <= 300 kOhm | sch | 4.13 | 15.80 | 2.58 |
| SAR and K wrong codes, 31 threshold inputs | 0 | sch | 0 | 0 | 0 |
| Comparator +-2 mV decisions differing | 0 | sch | 0 | 0 | 0 |
| Coarse comparator offset, 3 sigma | <= 8.6 mV | sch | 6.09 | 6.29 | 6.32 |
| Phase non-overlap | >= 5 ns | sch | 7.21 | 10.19 | 5.62 |
| Early phases ahead of their phases | >= 2 ns | sch | 3.00 | 4.17 | 2.27 |
| clkf inside its window | >= 1 ns | sch | 3.22 | 4.22 | 2.69 |
| Values held for comp_fine and on Csam2 | <= 2 mV | sch+ext | 0.39 | 0.87 | 0.55 |
| Comparator clock to ready, 1 mV | <= 5 ns | sch | 2.08 | 2.81 | 1.68 |
| Least sel setup before phi2 | >= 20 ns | sch, lesser of both paths | 203.6 | 188.8 | 208.3 |
| Logic: SAR register setup and hold on cmp | >= 0.2, >= 0 ns | logic | 0.354, 0.397 |  |  |
| Decimated word's SNDR, 1 kHz band, 4 kS/s | >= 100 dB | model | 103.11 | 104.96 | 101.61 |
| Words against spectral SNDR, largest over 1, 2, 4 kHz | <= 0.5 dB | model | 0.017 | 0.016 | 0.022 |
| Decimator: mismatches, checks | 0, >= 105000 | logic | 0, 110851 |  |  |
| Decimator: unknown outputs after reset | 0 | logic | 0 |  |  |
| Decimator: router violations, setup, hold and crossing slack | 0, >= 0, >= 0, >= 0 ns | logic | 0, 15.885, 0.221, 39.335 |  |  |

The sources are the extracted layout alone (ext), the schematic with OTA1
extracted from its layout (sch+ext), the schematic without OTA1 (sch), the
Python model with parameters simulated at the same corner (model), and the
RTL with its routed netlist (logic).

OTA1 drawn (`signoff/ota1.toml`, same run): DRC clean in the kit's KLayout
deck and in Magic's rules, LVS matched (51 devices, 21 ports), 11999.8 um2
(bounding box 90.4 x 132.8 um, the CMFB capacitors included), gain 61.24,
62.75 and 57.13 dB on the extracted netlist against the 46 dB row and the
design's 52 dB goal.

![OTA1 layout](doc/img/ota1_layout.png)

The model's noise in band at ff_hot, in the same run, is 2.81 uV of kT/C,
2.50 uV of OTA1 thermal noise (an estimate from .noise), 0.15 uV of OTA1
flicker noise after the CDS and 0.009 uV from DAC mismatch after DWA, and
3.82 uV in all over its eight draws (SNDR 102.07 dB in their mean). With DWA
off the same draws read 69.49 dB, with 201.6 uV of DAC mismatch in band. The
power figure includes the charge drawn from vrefp and vrefn, 7.06 uW at tt.
In the whole converter's judged periods the model's own comparator took
every bit as comp_fine did at the three corners. The flow puts 4.48 ns from
ready to the SAR register's outputs and 2.98 ns from ready to sel at its
slow corner, against the 0.3 ns that the co-simulation gives the logic, so
the SAR's six cycles take up to 28 ns longer and the least sel setup
shrinks from 188.8 ns to about 161 ns, still above its 20 ns. The
decimator's words at 2 and 4 kHz read 100.31 and 97.34 dB at tt (98.80 and
95.81 dB at ff_hot), and its routed netlist takes 264.9 uW at the typical
corner from its simulated activity (datasheet section 5).
`signoff/pending` holds no row. `make crossed` at d92f351, the circuits of
c8e9b80, met all 108 figures at six crossed corners
(`doc/crossed_corners.md`).

## 3 Set-up

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice 45 (with d_cosim and Icarus), Icarus Verilog,
OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with its Python module
(`$PYTHON_EXE`), Magic and Netgen, the SKY130 kit under `$PDK_ROOT`, Python 3
with the packages of `requirements.txt`, and GNU make. Only a run whose last
line reads SIGNOFF PASS is signed off. Where a row is not met, a run ends
SIGNOFF OPEN, and `signoff/pending` lists what is still open with its reason.

Two commands do the set-up. The first converts a -1.5 dBFS 20 kHz tone at tt,
on the coarse path for 103 periods and with the whole converter for 13, shows
how far each run has come every 30 s, and prints the coarse codes, the
straddle margins, power, swing and the model's swing beside it (3.7 minutes
and 7.1 CPU minutes at revision 68e39a1, pinned to two cores with `taskset`):

    make tone

The second runs the tests of the project's own measurement code and model:

    make test

CI (`bash .ci/run`) builds the logic image and OTA1's layout, runs these
tests, runs `signoff run` on each configuration in `signoff/`, side by side,
and prints `signoff/pending`. `make layout` writes OTA1's GDS to
`build/gds/ota1.gds` from `layout/ota1.py` (no GDS is committed). `make
plots`, after `make tone`, redraws the datasheet's curves in `doc/img/` with
`doc/plots.py` from signoff sim runs at tt, and the layout picture with
`layout/plot_layout.py`. One bench at one corner runs with `make BENCH
CORNER=NAME`, for example `make ota1_dc CORNER=ff_hot`. `make crossed` runs
each block's shortest bench at six crossed corners and writes
`doc/crossed_corners.md`.

## 4 Verification

Every row of the specification is a row of `signoff/zoom_adc.toml`, which
includes the locked limits, and every row is judged by `signoff run` at tt,
ss_cold and ff_hot in CI, or at tt where the row says so. OTA1 with its
CMFB is drawn: in both configurations it has its layout, and every bench
that holds it simulates the netlist that signoff extracts from that layout
(capacitance only). `signoff/ota1.toml` signs off the drawn cell alone: DRC
(the kit's KLayout deck and Magic's rules), LVS (Magic and Netgen),
extraction, and OTA1's gain row on the extracted netlist, with the bias
block's schematic as the source of its gate voltages. The benches are plain
ngspice decks in `benches/`, with the stimulus through a real source
impedance and each block loaded by its next stage. The leaf blocks are the
cells of the configuration, and the decks include the parents (int1, dac31,
int2, sar, ctrl, zoom_adc). The logic runs inside the transients through
d_cosim and Icarus.

The converter rows rest on three benches. zoom_tone converts the -1.5 dBFS
20 kHz tone on the coarse path (input network with the 31 input halves of
the DAC units as one instance of m = 31, SAR, clkgen and the logic without
its line buffers) for 2 lead-in and 100 judged periods, and with the whole
converter for 5 lead-in and 8 judged periods about the tone's zero crossing,
where it also judges the straddle over its own periods. The input is read
at phi1e's fall, when the modulator holds it. sel_setup is the lesser of the
coarse path's figure, read at the logic's pins, and the whole converter's,
read after the line buffers. zoom_dc converts a DC input for 5 lead-in and 6
judged periods and corrects its sinc2 window with int1's change of state
over the window. startup ramps both supplies from 0 V and runs 12 periods
after the ramp. The lead-in periods cover the reset synchroniser, the CMFB
preset and the two periods of reset that follow it. ota1_op and vcmo_mc run
through `benches/headroom.py`, which finds each of OTA1's stacked devices by
its nets in the netlist under simulation and takes Vds - Vdsat of every
finger.

The model, `zoomadc/model.py`, runs the modulator's difference equations
period by period: the SAR with its thresholds, the clamp, n = K - 1 + 3 bs,
DWA over 31 units with the kit's MIM mismatch (2.8 % over the square root
of the unit's area for cap_mim_m3_1), int1 with the leak of OTA1's
gain curve and its slewing and settling, int2 with OTA2's gain and settling,
and the noise of kT/C, OTA1's thermal and flicker noise injected per sample.
The modulator holds the input a few ns before phi1e falls, by the lag with
which OTA1 follows the DAC's tracking current through the CDS short.
The bench `model` (`benches/model.py`) simulates its parameters at the corner
through `zoomadc/blocks.py` and the decks `benches/blocks_*.sp`: the MIM
arrays, OTA1's gain curve and common-mode error with the SC CMFB's steady
state, OTA1's .noise (input-referred, and the summing nodes' noise that each
phase leaves behind), OTA1 and OTA2 step responses in their integrator
feedback, and OTA2's gain. With the tone's amplitude set (row sndr) it
prints the least SNDR of eight noise draws of 2^18 periods at -1.5 dBFS and
the in-band noise by source, and the same draws with DWA off
(`sndr_nodwa_db`); without it (row interferer) the interferer
case, a DC input at 0.79 V and a 0 dBFS overload with its recovery. zoom_tone
runs the model on its whole-converter stimulus from the same state, with
the model's own comparator, for the model_agreement row, and prints each
bit that differs from comp_fine's with the values both held.

comp_fine decides on its own sampling pair (`circuits/fine.sp`), which
tracks int2's output in phi2 and holds it from phi2e's fall, before OTA1
loses its feedback. The bench fine_hold (int1, int2, comp_fine and clkgen
at trtol 1 over 4.26 us, with int1 stepped to both signs) judges the
fine_hold row on the larger of the pair's error at clkf's rise against
int2's output 1 ns before the edge, and Csam2's against int1's output 1 ns
before phi2e falls.

The logic's benches are command benches with no corners:
`benches/logic.py bench` runs the self-checking testbench
`benches/logic_bench.sv` around a reference model of the sequencer, clamp,
DWA, late flag and reset sequence (random answers, stalled comparators,
rst_n released at 15 points of the period), `benches/logic.py reset` the
reset test `benches/logic_reset.sv`, and `benches/logic_flow.py zoom_ctrl` takes
`rtl/zoom_ctrl.sv` through the kit's stock OpenROAD flow on sky130hd
(`flow/zoom_ctrl/`, slow and fast Liberty at -40 C and 1.60 V and 1.95 V, a
5 % derate). The corner report holds one named section a check (cmp's setup
and hold at the SAR register, the clear's release and its hold into late and
rst, check_setup), and the script fails when a section is missing, lists no
path or shows a bound other than the constraint's. The comparator's ready
passes a kit delay cell after its OR gate (`circuits/strongarm.sp`), so cmp
leads it by at least 0.45 ns.

The decimator (`rtl/zoom_decim.sv` with `decim_fuzz.sv`, `decim_cic.sv` and
`decim_fir.sv`) has a bit-true twin in `zoomadc/decimator.py`.
`benches/logic.py decim_bench` runs `benches/decim_bench.sv`, which feeds
the records that `tests/cases/decim/generate.py` writes from the model (a
tone at every rate, an overload, a full-scale square, a reset within a
record and changes of rate) and compares every word and strobe with the
twin's; `benches/logic.py decim_reset` runs its reset test.
`benches/logic_flow.py zoom_decim` takes it through the same flow
(`flow/zoom_decim/`), with named sections for the crossing of k and bs from
zoom_ctrl's ready-clocked registers, rst's recovery and removal and the
outputs, and then runs the routed netlist with the kit's functional cell
models on the tone record (`benches/decim_power.sv`), whose switching
activity report_power reads back at the typical, slow and fast corners. The
model bench runs a -1.5 dBFS tone through the twin at every rate and prints
the words' SNDR in each band beside the spectral SNDR of the twin's input,
the filters' passband ripple and alias rejection, and the out-of-band power
from 4 to 20 kHz with and without the fuzz filter. The project's own
measurement code is in `zoomadc/` and the benches' runners, with their tests
in `tests/`.

Six planted faults, each a patch in `tests/faults/` that signoff applies to
a copy, are [[fault]] entries: in `signoff/ota1.toml` a circuit slip (the P
cascodes biased from vcn, followed by the layout) that the gain row catches,
and a layout slip (two terminals of a CMFB switch chain swapped) that lvs
catches; in `signoff/zoom_adc.toml` a circuit slip that moves a model figure
(the DAC units drawn 4 x 4 um, SNDR 95.56 dB at ff_hot in the CI run of
68e39a1) that the sndr row catches, a wiring slip (comp_fine's comparator
on int2's outputs past its sampling pair, 28.3 to 42.7 mV in the same run)
that the fine_hold row catches, a
logic slip (the DWA pointer wrapping at 32) that the logic bench catches,
and a width slip (the decimator's CIC registers one bit narrow) that the
decimator's bench catches.

Status by view:

| Block | Schematic | Layout | DRC | LVS | Extraction | Simulated as |
|---|---|---|---|---|---|---|
| ota1 with its CMFB | circuits/ota1.sp | layout/ota1.py | clean | match | capacitance | extracted netlist |
| all other blocks | circuits/*.sp | not drawn | | | | schematic with estimated wire loads |
| zoom_ctrl | rtl/zoom_ctrl.sv | routed by flow/zoom_ctrl, not placed in the IP | 0 router violations | | the flow's own | RTL under d_cosim |
| zoom_decim | rtl/zoom_decim.sv | routed by flow/zoom_decim, not placed in the IP | 0 router violations | | the flow's own | RTL against its bit-true twin |
| model | zoomadc/model.py | | | | | parameters simulated at each corner |

The CPU time of each bench in the CI run of 68e39a1, before the decimator,
is given below.
zoom_tone's figure comes from the CPU seconds a period that the bench prints
for its two runs (1.94 to 1.95 s for the coarse path, 14.1 to 16.5 s for
the whole converter on gear) with its block simulations, and the others
from the length of each run. The two configurations ran side by side, and
each zoom_tone job runs its two transients and its block decks at once, so
at times more simulations than cores were running and the run lengths
overstate CPU time. The whole CI run took 73.2 CPU minutes by `time`.

| Bench | Runs | CPU minutes | Notes |
|---|---|---|---|
| zoom_tone | 3 | 21 | coarse path 103 periods and whole converter 13 periods, both on gear, and the model's block simulations, per corner |
| cds_offset | 90 | 9.5 | 30 samples per corner, int1 with the extracted OTA1 |
| zoom_dc | 10 | 8.8 | 11 periods, trapezoidal rule at xtrtol 7, and its post-processing |
| logic_flow | 1 | 5.5 | synthesis to routed layout on one core, slow and fast Liberty |
| startup | 6 | 5.1 | 14 periods, trapezoidal rule at xtrtol 7, and its post-processing |
| comp_offset | 90 | 4.8 | 30 samples per corner |
| sar_codes | 3 | 3.9 | 33 periods of the SAR, gear |
| fine_hold | 6 | 2.6 | 4.26 us at trtol 1, and its post-processing |
| model | 6 | 2.3 | block simulations and the model, two runs per corner |
| ota2_loop, ota1_loop, cmfb1_loop | 9 | 3.3 | |
| ota1_dc, ota1_cds_pm, vcmo_mc | 36 | 2.0 | |
| the other eight benches | 20 | 0.6 | clkgen_timing, comp_tolerance, comp_speed, cmfb2_loop, ota1_op, switch_ron, logic_bench, logic_reset |
| faults of zoom_adc.toml | 3 | 3.5 | sndr and fine_hold at three corners with their patches, logic_failures |
| signoff/ota1.toml | | 1.6 | DRC, LVS, extraction, ota1_dc and its two fault runs |

The CI run of c8e9b80 (section 2) adds the decimator and took 73.3 minutes
pinned to two cores and 139.3 CPU minutes, against 38.6 and 73.2 for
68e39a1 (34.8 and 66.4 for 8c82fd9, 39.1 and 74.4 for e1b35cb). Its two
flow runs cost 332 CPU seconds for zoom_ctrl (one thread, 332 s wall) and
2,577 CPU seconds for the decimator (two threads, 1,438 s wall), its
activity run and power included; on one thread the decimator's flow took
2,281 CPU seconds and 38 minutes (a signoff sim run outside CI). The
decimator's flow started 46 minutes into the run, after the converter's
transients, and ended it. decim_bench and decim_reset take a few CPU
seconds each, and the model's decimator case about 3 s a corner. The whole
converter cost 17.3 to 24.7 CPU seconds a period on gear in that run,
against 14.1 to 16.5 in that of 68e39a1.

CI does not fit two cores within 110 minutes on every machine of this kind.
The CI run of 1bd5c9d, whose circuits, logic and benches are those of
c8e9b80, took 146.0 minutes pinned to two cores and 277.5 CPU minutes by
`time`, again ending SIGNOFF PASS for both files with 46 of 46 rows and all
six planted faults caught. On that machine the same runs cost about twice
the CPU: the whole converter 40.9 to 46.4 CPU seconds a period, and the
decimator's flow 3,020 s of wall time, alone on both cores at the end of the
run. The decimator's flow is the first cost to cut (design notes section
1.10); the cut is not built.

The design review of the plan and the tests that cover each finding are in
`doc/design_review.rst`, the failures met during design in
`doc/design_notes.rst`, and the crossed corners in `doc/crossed_corners.md`.
