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

@RESULTS@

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
`signoff/pending`. One bench at one corner runs with
`make BENCH CORNER=ss_cold`, for example `make ota1_dc CORNER=ff_hot`.

## 4 Verification

Every row of the specification is a row of `signoff/zoom_adc.toml`, which
includes the locked limits, and is judged by `signoff run` at tt, ss_cold and
ff_hot. The benches are plain ngspice decks in `benches/`, with the stimulus
through a real source impedance and each block loaded by its next stage. The
leaf blocks are the cells of the configuration, and the decks include the
parents (int1, dac31, int2, sar, ctrl, zoom_adc). The logic runs inside the
transients through d_cosim and Icarus.

The converter rows rest on three benches. zoom_tone converts the -1.5 dBFS
20 kHz tone on the coarse path (input network with the DAC units, SAR,
clkgen and logic) for 100 periods, as four runs of 25 periods side by side,
and with the whole converter for 40 periods about the tone's zero crossing.
zoom_dc converts a DC input for 16 start-up and 32 judged periods and decimates
dout with a triangular (sinc2) window. startup ramps both supplies from 0 V.
The project's own measurement code is in `zoomadc/`, with its tests in
`tests/`.

@CPU@

The design review of the plan and the tests that cover each finding are in
`doc/design_review.rst`; the failures met during design are in
`doc/design_notes.rst`.

