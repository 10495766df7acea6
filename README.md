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
file in `circuits/`, and the conversion control in `rtl/`.

```
 inp,inn --+--> dac31 (31 x dac_in + dac_ref) --> int1 (ota1, CDS, Cint1) --> int2 (ota2, Csam2, Cadd2, Cint2) --> comp_fine --+
           |        ^ sel[30:0]                                                                                   clkf       bs |
           +--> sar (sar_dac 16-8-4-2-1, strongarm, sar_delay) --outp,ready--> ctrl (zoom_ctrl, d_cosim) <---------------------+
 clk --> clkgen (phi1, phi1e, phi2, phi2e, clkf)       bias (ibias mirrors, vcmo replica)   --> k, bs, dout, late, rst, pre
```

## 2 Results

The figures below come from the CI run of revision 6500c8a (`bash .ci/run`
in a clean clone with an empty HOME and CI=true, pinned to two cores with
`taskset -c 0,1`: 82.7 minutes, 155 CPU minutes, ending SIGNOFF PASS for
`signoff/ota1.toml` and SIGNOFF OPEN for `signoff/zoom_adc.toml` with nothing
failing outside `signoff/pending`). Every row is judged in that run. OTA1
with its CMFB is simulated from its extracted layout in every bench that
holds it, and every other block from its schematic. Offsets at 3 sigma are
given as the larger magnitude of mean less and plus three sigma.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA1 DC gain over +-300 mV | >= 46 dB | 61.27 | 63.15 | 54.98 |
| OTA1 phase margin, integrating | >= 60 deg | 87.35 | 87.79 | 86.73 |
| OTA1 CMFB phase margin | >= 50 deg | 86.74 | 85.97 | 87.42 |
| Offset after CDS, 3 sigma of 30 | <= 300 uV | 115 | 41.8 | 246.2 |
| OTA2 phase margin, integrating | >= 60 deg | 89.79 | 90.77 | 89.39 |
| OTA2 CMFB phase margin | >= 50 deg | 88.98 | 88.42 | 89.03 |
| Start-up, periods to 20 mV | <= 20 | 4 | 7 | 4 |
| int1 common-mode error at release | +-10 mV | -5.082 | -5.404 | -5.338 |
| Straddle margin, coarse path, 100 periods | >= 0 LSB | 0.6309 | 0.6533 | 0.3387 |
| Periods judged by the straddle row | >= 100 | 100 | 100 | 100 |
| Straddle margin, whole converter, 8 periods | >= 0 LSB | 0.6345 | 0.652 | 0.644 |
| Power at tt, references included | <= 500 uW | 100.3 |  |  |
| DC error, 0.45 V | <= 0.1 LSB | 0.00202 | 0.00061 | 0.00334 |
| DC error, -0.72 V and 0.72 V | <= 0.1 LSB | 0.00051, 0.00204 |  |  |
| OTA1 headroom (Vds - Vdsat) | >= 50 mV | 78.95 | 74.45 | 70.78 |
| OTA1 headroom, 30 replica samples | >= 50 mV |  | 56.97 |  |
| OTA1 CDS-phase margin | >= 60 deg | 92.66 | 94.84 | 90.83 |
| DAC input switch resistance | <= 300 kOhm | 4.039 | 15.56 | 2.514 |
| SAR and K wrong codes, 31 threshold inputs | 0 | 0 | 0 | 0 |
| Comparator +-2 mV decisions differing | 0 | 0 | 0 | 0 |
| Coarse comparator offset, 3 sigma | <= 8.6 mV | 6.094 | 6.285 | 6.324 |
| Phase non-overlap | >= 5 ns | 7.212 | 10.19 | 5.623 |
| Early phases ahead of their phases | >= 2 ns | 3.001 | 4.175 | 2.271 |
| clkf inside its window | >= 1 ns | 3.225 | 4.217 | 2.691 |
| Comparator clock to ready, 1 mV | <= 5 ns | 1.633 | 2.409 | 1.344 |
| Least sel setup before phi2 | >= 20 ns | 204.7 | 192.8 | 211.9 |

OTA1 drawn (`signoff/ota1.toml`, same run): DRC clean in the kit's KLayout
deck and in Magic's rules, LVS matched, 5837.5 um2 (bounding box 50.4 x 115.9
um, the CMFB capacitors included), and on the extracted netlist:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA1 DC gain, extracted layout | >= 46 dB (goal 52) | 61.27 | 63.15 | 54.98 |

![OTA1 layout](doc/img/ota1_layout.png)

The power figure includes the charge drawn from vrefp and vrefn, 5.5 uW at
tt. In the whole-converter run of zoom_tone, OTA1's differential output
settled at the end of phi2 peaks at 136.2 to 136.6 mV over the three
corners. The model rows (SNDR, model agreement, the interferer stretch
row) and the logic rows are not built yet and stand in `signoff/pending`,
with two crossed-corner misses of OTA1's headroom (`doc/crossed_corners.md`).

## 3 Set-up

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice 45 (with d_cosim and Icarus), Icarus Verilog, KLayout
with its Python module (`$PYTHON_EXE`), Magic and Netgen, the SKY130 kit
under `$PDK_ROOT`, Python 3 and GNU make. Only a run whose last line reads
SIGNOFF PASS is signed off. Until every row is met, a run ends SIGNOFF OPEN,
and `signoff/pending` lists what is still open with its reason.

Two commands do the set-up. The first converts a -1.5 dBFS 20 kHz tone at tt,
on the coarse path for 103 periods and with the whole converter for 13, shows
how far each run has come every 30 s, and prints the coarse codes, the
straddle margins, power and swing (about 9 minutes on two cores, set by
the coarse path's single run):

    make tone

Until the model is built, the run ends with the model_agreement row not
measured, and make reports that as an error. The second runs the tests of the project's own measurement code:

    make test

CI (`bash .ci/run`) builds the logic image and OTA1's layout, runs these
tests, runs `signoff run` on each configuration in `signoff/` and prints
`signoff/pending`. `make layout` writes OTA1's GDS to `build/gds/ota1.gds`
from `layout/ota1.py` (no GDS is committed), and `make plots` redraws the
committed picture of it, `doc/img/ota1_layout.png`, with
`layout/plot_layout.py`. One bench at one corner runs with `make BENCH CORNER=NAME`,
for example `make ota1_dc CORNER=ff_hot`. `make crossed` runs each block's
shortest bench at six crossed corners and writes `doc/crossed_corners.md`.

## 4 Verification

Every row of the specification is a row of `signoff/zoom_adc.toml`, which
includes the locked limits, and every row is judged by `signoff run` at tt,
ss_cold and ff_hot in CI. OTA1 with its CMFB is drawn: in both
configurations it has its layout, and every bench that holds it simulates
the netlist that signoff extracts from that layout (capacitance only).
`signoff/ota1.toml` signs off the drawn cell alone: DRC (the kit's KLayout
deck and Magic's rules), LVS (Magic and Netgen), extraction, and OTA1's gain
row on the extracted netlist, with the bias block's schematic as the source
of its gate voltages. The benches are plain ngspice decks in `benches/`, with the stimulus through a real source
impedance and each block loaded by its next stage. The leaf blocks are the
cells of the configuration, and the decks include the parents (int1, dac31,
int2, sar, ctrl, zoom_adc). The logic runs inside the transients through
d_cosim and Icarus.

The converter rows rest on three benches. zoom_tone converts the -1.5 dBFS
20 kHz tone on the coarse path (input network with the 31 input halves of
the DAC units as one instance of m = 31, SAR, clkgen and the logic without
its line buffers) for 2 lead-in and 100 judged periods, and with the whole
converter for 5 lead-in and 8 judged periods about the tone's zero crossing,
where it also judges the straddle over its own periods. sel_setup is the
lesser of the coarse path's figure, read at the logic's pins, and the whole
converter's, read after the line buffers. zoom_dc converts a DC input for 5
lead-in and 6 judged periods and corrects its sinc2 window with int1's
change of state over the window. startup ramps both supplies from 0 V and
runs 12 periods after the ramp. The lead-in periods cover the reset
synchroniser, the CMFB preset and the two periods of reset that follow it. ota1_op and vcmo_mc
run through `benches/headroom.py`, which finds each of OTA1's stacked devices
by its nets in the netlist under simulation (extraction renames devices and
splits them into fingers) and takes Vds - Vdsat of every finger. The project's
own measurement code is in `zoomadc/`, with its tests in `tests/`.

Two planted faults, each a patch in `tests/faults/` that signoff applies to a
copy, are [[fault]] entries of `signoff/ota1.toml`: a circuit slip (the P
cascodes biased from vcn, followed by the layout) that the gain row catches,
and a layout slip (two terminals of a CMFB switch chain swapped) that lvs
catches.

Status by view:

| Block | Schematic | Layout | DRC | LVS | Extraction | Simulated as |
|---|---|---|---|---|---|---|
| ota1 with its CMFB | circuits/ota1.sp | layout/ota1.py | clean | match | capacitance | extracted netlist |
| all other blocks | circuits/*.sp | not drawn | | | | schematic with estimated wire loads |
| zoom_ctrl | rtl/zoom_ctrl.sv | not placed | | | | RTL under d_cosim |

The CPU time of each bench in the CI run named in section 2 is given below.
zoom_tone's figure comes from the CPU seconds a period that the bench prints
for its two runs (5.5 to 6.0 s for the coarse path, 33.2 to 35.1 s for the
whole converter on gear), and the others from the length of each run. Each
zoom_tone job runs two simulations, so at times three simulations shared
the two cores, and the run lengths of the other benches then overstate
their CPU time. During that run `make crossed` and `make tone` ran on other
cores of the machine. The whole CI run took 155 CPU minutes by `time`; the
table adds up to 152, and the rest is the layout checks, extraction and the
two fault runs of `signoff/ota1.toml`.

| Bench | Runs | CPU minutes | Notes |
|---|---|---|---|
| zoom_tone | 3 | 51.5 | coarse path 103 periods and whole converter 13 periods, both on gear, per corner |
| cds_offset | 90 | 21.5 | 30 samples per corner, int1 with the extracted OTA1 |
| zoom_dc | 5 | 21.3 | 11 periods, trapezoidal rule at xtrtol 7 |
| startup | 3 | 15.4 | 14 periods, trapezoidal rule at xtrtol 7 |
| sar_codes | 3 | 11.3 | 33 periods of the SAR, gear |
| comp_offset | 90 | 10.7 | 30 samples per corner |
| ota1_dc (both configurations) | 6 | 10.3 |  |
| ota2_loop | 3 | 2.6 |  |
| cmfb1_loop | 3 | 1.7 |  |
| ota1_loop | 3 | 1.6 |  |
| ota1_cds_pm | 3 | 1.6 |  |
| vcmo_mc | 30 | 1.4 | 30 samples at ss_cold |
| the other six benches | 18 | 1.2 | clkgen_timing, comp_tolerance, comp_speed, cmfb2_loop, ota1_op, switch_ron |
| Total of the table | | 152 | |

CI fits two cores within 110 minutes: 82.7 minutes pinned to two cores,
155 CPU minutes, against 54.2 minutes and 106 CPU minutes for the CI run of
8cc4214, before OTA1 was drawn. The extracted OTA1 has 130 transistors
(dummies included) and 321 wiring capacitors against the 41 transistor
instances of the schematic, which doubled cds_offset and raised a whole-converter period
from 26 to 28 CPU seconds to 33 to 35; the fault runs and layout checks of
`signoff/ota1.toml` add about 10 minutes. The earlier cuts are in design
notes section 1.5: the clock and line drivers are single devices of m
fingers, the coarse path lumps the 31 input halves of the DAC units into one
instance and runs the logic without its line buffers, sar_codes runs that
logic too, zoom_dc judges 6 periods instead of 10 and startup runs 12
periods after the ramp instead of 16. `make tone` took 8 minutes 37 seconds
pinned to two cores (`taskset -c 6,7 make tone` at revision 6500c8a, while
this CI run held cores 0 and 1), with a whole-converter period at 31.1 CPU
seconds.

The design review of the plan and the tests that cover each finding are in
`doc/design_review.rst`, the failures met during design in
`doc/design_notes.rst`, and the crossed corners in `doc/crossed_corners.md`.
