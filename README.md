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
 inp,inn --+--> dac31 (31 units/side) --> int1 (ota1, CDS, Cint1) --> int2 (ota2, Csam2, Cadd2, Cint2) --> comp_fine --+
           |        ^ sel[30:0]                                                                          clkf       bs |
           +--> sar (sar_dac 16-8-4-2-1, strongarm, sar_delay) --outp,ready--> ctrl (zoom_ctrl, d_cosim) <------------+
 clk --> clkgen (phi1, phi1e, phi2, phi2e, clkf)       bias (ibias mirrors, vcmo replica)   --> k, bs, dout, late
```

## 2 Results

The figures below come from the schematic, from two runs. The rows marked CI
come from the CI run of revision 5e73568 (`bash .ci/run` in a clean clone
with an empty HOME, pinned to two cores: 53 minutes, 101 CPU minutes, ending
SIGNOFF OPEN with nothing failing outside `signoff/pending`); the CI run of
693d27d, which keeps sel_setup as an open row of the CI configuration, gave the
same table on 8 cores (34 minutes) and ended the same way. The rows marked
full, on the whole converter's transients, come from the full sign-off of
revision 06335af, whose circuits, benches and configurations are those of
5e73568 (`make signoff-full`, 8,099 s on up to 8 cores, ending SIGNOFF OPEN
with only the model and logic rows open; its table is recorded in
`doc/signoff_full.md`). Those runs take hours of CPU and are left out of CI,
where their rows stand open in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| OTA1 DC gain over +-300 mV | >= 46 dB | 62.7 | 66.2 | 54.9 | CI |
| OTA1 phase margin, integrating | >= 60 deg | 87.5 | 87.7 | 86.9 | CI |
| OTA1 CMFB phase margin | >= 50 deg | 86.4 | 86.4 | 86.8 | CI |
| Offset after CDS, 3 sigma of 30 | <= 300 uV | 138 | 33 | 253 | CI |
| OTA2 phase margin, integrating | >= 60 deg | 89.8 | 90.8 | 89.4 | CI |
| OTA2 CMFB phase margin | >= 50 deg | 89.0 | 88.4 | 89.0 | CI |
| OTA1 headroom (Vds - Vdsat) | >= 50 mV | 86.3 | 94.6 | 66.4 | CI |
| OTA1 headroom, 30 replica samples | >= 50 mV | | 67.1 | | CI |
| OTA1 CDS-phase margin | >= 60 deg | 93.3 | 96.2 | 91.3 | CI |
| DAC input switch resistance | <= 300 kOhm | 4.0 | 15.6 | 2.5 | CI |
| SAR and K register wrong codes of 32 | 0 | 0 | 0 | 0 | CI |
| Coarse comparator offset, 3 sigma | <= 8.6 mV | 7.6 | 6.8 | 8.4 | CI |
| Phase non-overlap | >= 5 ns | 6.56 | 9.31 | 5.07 | CI |
| Early phases ahead of their phases | >= 2 ns | 2.68 | 3.81 | 2.07 | CI |
| clkf inside its window | >= 1 ns | 2.93 | 3.87 | 2.42 | CI |
| Comparator clock to ready, 1 mV input | <= 5 ns | 0.92 | 2.11 | 0.68 | CI |
| Start-up, periods to 20 mV | <= 20 | 14 | 11 | 14 | full |
| Straddle margin over 100 periods | >= 0 LSB | 0.611 | 0.583 | 0.537 | full |
| Least sel setup before phi2 | >= 20 ns | 208.5 | 185.9 | 214.0 | full |
| Power at tt | <= 500 uW | 88.5 | | | full |
| DC error, 0.45 V | <= 0.1 LSB | 0.0055 | 0.0055 | 0.0055 | full |
| DC error, -0.72 V and 0.72 V | <= 0.1 LSB | 0.0059, 0.0052 | | | full |

The straddle and sel setup figures come from the coarse path of zoom_tone,
power from its whole-converter run. The offset rose from 84 uV at tt in an
earlier revision, because int1's common mode is still settling from reset in
that bench's window (design notes, section 1.2). The model rows (SNDR, model
agreement, the interferer stretch row) and the logic rows are not built yet
and stand in `signoff/pending`.

## 3 Set-up

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice 45 (with d_cosim and Icarus), Icarus Verilog, the SKY130
kit under `$PDK_ROOT`, Python 3 and GNU make. Only a run whose last line reads
SIGNOFF PASS is signed off. Until every row is met, a run ends SIGNOFF OPEN,
and `signoff/pending` lists what is still open with its reason.

Two commands do the set-up. The first converts a -1.5 dBFS 20 kHz tone at tt,
on the coarse path for 100 periods and with the whole converter for 40, and
prints the coarse codes, the straddle margin, power and swing:

    make tone

The second runs the tests of the project's own measurement code:

    make test

CI (`bash .ci/run`) builds the logic image, runs these tests, runs
`signoff run` on each configuration in `signoff/` and prints
`signoff/pending`. The full sign-off, which adds the whole converter's
transient runs (hours of CPU), runs with `make signoff-full` and writes its
table, failures too, to `doc/signoff_full.md`. One bench at one corner runs
with `make BENCH CORNER=ss_cold`, for example `make ota1_dc CORNER=ff_hot`.

## 4 Verification

Every row of the specification is a row of `signoff/zoom_adc.toml`, which
includes the locked limits and is run by CI; `sweeps/zoom_adc_full.toml`
includes it and adds the benches startup, zoom_dc and zoom_tone, and every
row is judged by `signoff run` at tt, ss_cold and ff_hot. The benches are plain ngspice decks in `benches/`, with the stimulus
through a real source impedance and each block loaded by its next stage. The
leaf blocks are the cells of the configuration, and the decks include the
parents (int1, dac31, int2, sar, ctrl, zoom_adc). The logic runs inside the
transients through d_cosim and Icarus.

The converter rows rest on three benches. zoom_tone converts the -1.5 dBFS
20 kHz tone on the coarse path (input network with the DAC units, SAR,
clkgen and logic) for 100 periods, as four runs of 25 periods side by side,
and with the whole converter for 40 periods about the tone's zero crossing.
zoom_dc converts a DC input for 8 start-up and 32 judged periods and decimates
dout with a triangular (sinc2) window. startup ramps both supplies from 0 V.
The project's own measurement code is in `zoomadc/`, with its tests in
`tests/`.

The CPU time was measured before the long benches were set, and again on a
signoff-generated zoom_dc deck at tt with ngspice's rusage: the whole converter
takes about 60 CPU seconds a period, after about 80 s of parsing and
subcircuit expansion, at the truncation tolerance that ngspice sets when
XSPICE devices are present (looser tolerances made the SAR decide wrongly;
design notes, section 1.5). In the full sign-off named above, zoom_tone
printed 54.9 CPU seconds a period for the coarse path and 64.9 for the whole
converter at tt, with up to 18 simulations sharing 8 cores. A zoom_dc run (40
periods) therefore takes about 40 CPU minutes and a zoom_tone run about 150,
and the whole-converter rows about 12 CPU hours at the three corners, against
the 200 CPU minutes targeted for CI on a 2-core machine. CI therefore judges
every other row, in 101 CPU minutes, and the full sign-off judges the rest.

The design review of the plan and the tests that cover each finding are in
`doc/design_review.rst`; the failures met during design are in
`doc/design_notes.rst`.

