.. ---------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the dynamic zoom ADC
.. ---------------------------------------------------------------------------

==========================================
Dynamic zoom ADC, 100 dB in 1 kHz, SKY130
==========================================

1 Description
=============

The IP is a dynamic zoom analog-to-digital converter for biopotential and
impedance channels. A 5-bit asynchronous SAR converts each sample and, within
the same 2 MHz clock period, sets the two fine references of a second-order
feed-forward switched-capacitor modulator with a 1-bit fine quantizer. The
modulator therefore sees only the SAR's residue, at most about 3 coarse LSB,
and its first integrator can be built around a current-starved inverter OTA
with correlated double sampling. Over-ranging is M = 1 and the OSR is 1000,
which gives 100 dB SNDR in a 1 kHz band for a 1.6 Vpp differential full
scale.

The converter contains the blocks below. Each is one hand-written SPICE
subcircuit in ``circuits/``, the conversion control is
``rtl/zoom_ctrl.sv`` and the decimator ``rtl/zoom_decim.sv``.

.. code-block:: text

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

In each period the SAR converts the input sampled as phi2 falls into K, the
logic clamps K to 1..29, and the DAC applies n = K - 1 + 3 bs of its 31 units,
rotated by data-weighted averaging. The fine references are therefore
V(K - 1) and V(K + 2), where V(n) = (2n - 31)/31 x 0.8 V. In phi1 the DAC
units track the input, which the modulator holds at the fall of phi1e, and
OTA1 stores its offset in unity feedback. In phi2 int1 integrates the residue
with a1 = 31/21, Csam2 tracks OTA1's output and Cadd2 passes it to int2
(a2 = 0.25, b = 0.75). comp_fine's own sampling pair tracks int2's output in
phi2 and holds it from phi2e's fall, together with Csam2, before OTA1 loses
its feedback between the phases. comp_fine decides bs on the held pair a few
ns after the next rising edge, so its kickback lands on the pair alone.

2 Ports
=======

The top cell ``zoom_adc`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - Analog supply, 1.62 to 1.98 V
   * - vddd, vssd
     - supply
     - Clock phases, drivers and logic, same range
   * - inp, inn
     - input
     - 1.6 Vpp differential full scale about vcm
   * - vrefp, vrefn, vcm
     - input
     - 1.3 V, 0.5 V and 0.9 V from the board
   * - ibias
     - input
     - 1 uA sunk into a diode-connected NMOS
   * - clk
     - input
     - 2 MHz, 50 % duty
   * - rst_n
     - input
     - Active-low reset, synchronised inside
   * - k[4:0], bs
     - output
     - Coarse code and fine bit of each period
   * - dout[4:0]
     - output
     - n = K - 1 + 3 bs, the code that the DAC applied, for the decimator
   * - late
     - output
     - The SAR did not finish in time, and the previous code was repeated

dout is the code that the DAC applied, for a user's own filter. The IP's
decimator (section 5) takes k and bs instead, because dout gives one code for
(K, 1) and (K + 3, 0), and adds the ports rate[1:0], word[23:0] and valid.

3 Operating conditions
======================

Every figure of section 4 is judged at the three corners below, which are the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 15 40

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - resistors and capacitors high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - resistors and capacitors low

4 Results
=========

Every figure below comes from the CI run of revision c8e9b80 (``bash
.ci/run`` in a clean clone, pinned to two cores, 73.3 minutes, SIGNOFF PASS
for both configurations). The source column says where each figure comes
from: the schematic with OTA1 extracted from its layout (sch+ext), the
schematic of a path that holds no OTA1 (sch, no OTA1), the schematic alone
(sch), the extracted layout alone (ext), the Python model with parameters
simulated at the same corner (model), or the RTL and its routed netlist
(logic).

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 12 12 12

   * - Row
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - OTA1 open-loop DC gain over +-300 mV
     - >= 46 dB
     - ext
     - 61.24
     - 62.75
     - 57.13
   * - OTA1 phase margin in its integrator feedback
     - >= 60 deg
     - sch+ext
     - 87.62
     - 87.70
     - 86.97
   * - OTA1 CMFB loop phase margin
     - >= 50 deg
     - sch+ext
     - 89.19
     - 89.81
     - 89.77
   * - Residual offset after CDS, 3 sigma of 30 samples
     - <= 300 uV
     - sch+ext
     - 66.7
     - 25.8
     - 148.2
   * - OTA2 phase margin in its integrator feedback
     - >= 60 deg
     - sch
     - 90.08
     - 93.17
     - 89.54
   * - OTA2 CMFB loop phase margin
     - >= 50 deg
     - sch
     - 90.79
     - 92.89
     - 90.58
   * - Start-up, periods to 20 mV after the supply ramp
     - <= 20
     - sch+ext
     - 4
     - 8
     - 7
   * - Straddle margin over 100 periods, -1.5 dBFS 20 kHz
     - >= 0 LSB
     - sch, no OTA1
     - 0.654
     - 0.653
     - 0.654
   * - Power at tt, references included
     - <= 500 uW
     - sch+ext
     - 101.6
     -
     -
   * - DC error at 0.45 V
     - <= 0.1 LSB
     - sch+ext
     - 0.0027
     - 0.0011
     - 0.0007
   * - DC error at -0.72 V and 0.72 V
     - <= 0.1 LSB
     - sch+ext
     - 0.0023, 0.0008
     -
     -
   * - SNDR in 1 kHz, -1.5 dBFS, DWA on, least of 8 noise draws
     - >= 100 dB
     - model
     - 102.25
     - 104.10
     - 100.76
   * - SNDR as above with DWA off, the same draws (no row)
     -
     - model
     - 69.50
     - 69.50
     - 69.49
   * - Peak int1 swing, model against transistors
     - <= 15 %
     - model, sch+ext
     - 0.41
     - 0.34
     - 0.31
   * - In-band noise rise, -6 dBFS 40 kHz interferer (stretch)
     - <= 1 dB
     - model
     - 0.0007
     - 0.011
     - 0.0001
   * - Values held for comp_fine and on Csam2 (design row)
     - <= 2 mV
     - sch+ext
     - 0.39
     - 0.87
     - 0.55
   * - Logic mismatches and comparisons
     - 0, >= 2000
     - logic
     - 0, 29728
     -
     -
   * - Logic outputs unknown after reset
     - 0
     - logic
     - 0
     -
     -
   * - Router violations, setup and hold slack (slow and fast Liberty)
     - 0, >= 0, >= 0 ns
     - logic
     - 0, 0.212, 0.210
     -
     -

The project's own rows of the same run, which the design review asked for,
are in the README (section 2). The model's further figures, in the same run,
are given below. The noise terms are in-band rms values referred to the
input, and OTA1's are an estimate from .noise, because ngspice has no
periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
   * - kT/C of int1, both phases (uV)
     - 2.38
     - 1.95
     - 2.81
   * - OTA1 thermal noise held in both phases (uV)
     - 2.09
     - 1.65
     - 2.50
   * - OTA1 flicker noise after CDS (uV)
     - 0.14
     - 0.12
     - 0.15
   * - DAC mismatch after DWA (uV)
     - 0.008
     - 0.008
     - 0.009
   * - Quantization with leak and settling, noiseless run (uV)
     - 0.015
     - 0.016
     - 0.023
   * - DAC mismatch with DWA off (uV)
     - 201.6
     - 201.6
     - 201.6
   * - All in band, mean of the 8 draws (uV)
     - 3.21
     - 2.60
     - 3.82
   * - SNDR, mean of the 8 draws (dB)
     - 103.57
     - 105.41
     - 102.07
   * - Peak int1 and int2 output over 2^18 periods (mV)
     - 237, 134
     - 227, 132
     - 224, 132
   * - DC input at 0.79 V, error (uV)
     - -1.6
     - -1.4
     - -2.3
   * - 0 dBFS tone (overload), peak int1 output (mV), periods until int1
       is within 300 mV
     - 264, 0
     - 270, 0
     - 259, 0

A 0 dBFS tone overloads the modulator: the code is clamped, and int2 reaches
the end of its modelled swing (+-0.6 V, over which OTA2's gain was
measured), where the model holds it. int1 peaks at 259 to 270 mV, inside the
300 mV over which OTA1's gain was measured, and is back within it in 0
periods after the tone returns to -1.5 dBFS, at every corner. The blocks
that the model simulates did not change since the CI run of 8c82fd9, and its
figures are the same. The unit mismatch is the kit's 2.8 % over the square
root of W x L (0.28 % for the differential level of a 7 x 7 um unit). The
block figures behind the model, in the same run, are OTA1's time constant in
its integrator feedback (17.5, 17.7 and 17.0 ns) and slew rate (10.8, 9.8
and 11.5 V/us), its white input noise (10.3, 8.3 and 12.1 nV/rtHz), the lag with which its summing nodes
follow the DAC's tracking current in phi1 (8.9, 9.3 and 8.4 ns) and Cs
(3.17, 3.63 and 2.75 pF) at tt, ss_cold and ff_hot.

The flow reports 4.48 ns from ready to the SAR register's outputs and
2.98 ns from ready to sel at its slow corner, against the 0.3 ns that the
co-simulation gives the logic. Added over the six comparator cycles, they
lower the least sel setup of 188.8 ns at ss_cold to about 161 ns, against
a 20 ns row. The SAR register's setup on cmp has 0.354 ns at the slow
corner (row logic_cmp_setup, at least 0.2 ns) and its hold 0.397 ns.

5 Decimator
===========

The decimator ``zoom_decim`` (``rtl/zoom_decim.sv``) turns each period's
coarse code and fine bit into a 24-bit word at 4, 8 or 16 kS/s. It is
clocked by clk and cleared by zoom_ctrl's integrator reset, so its first
sample is the period whose residue int1 integrates first after the release.
Its ports are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - The converter's 2 MHz clock
   * - rst
     - input
     - zoom_ctrl's integrator reset, an asynchronous clear
   * - k[4:0], bs
     - input
     - From zoom_ctrl, registered on the sixth ready of each conversion
       and taken at the next rising edge of clk
   * - rate[1:0]
     - input
     - 00 for the 1 kHz band, 01 for 2 kHz, 10 or 11 for 4 kHz
   * - word[23:0]
     - output
     - Two's complement, 2^23 for a differential input of VREF
   * - valid
     - output
     - High for one clk period when word is new

The coarse code passes a fuzz filter before it joins the fine bit, as in the
0.16 um design's section III-C. The filter is the loop's transfer from the
coarse code to the bit stream, STF = g L / (1 + g L) with
L = a1 z^-1 (b + (a2 - b) z^-1) / (1 - z^-1)^2, where g is the fine
comparator's gain seen by the loop. The model's records give g a1 = 1.97 to
2.04 from -80 to -1.5 dBFS, and with g a1 = 2, a2 = 0.25 and b = 0.75 the STF
is (1.5 z^-1 - z^-2) / (1 - 0.5 z^-1). Its first eight taps, in 1/64, are 0,
96, -16, -8, -4, -2, -1 and -1, the last one holding the tail, so they sum to
exactly 64. A third-order CIC decimates by 125 in 32-bit registers. A 7-tap
compensator then flattens the CIC's droop up to 4 kHz and scales full scale
to 2^23, and one or two 15-tap half-bands each halve the rate. The word's
bits, the CIC's width and the stages' 25 bits follow from the DAC's range of
31 units, and ``zoomadc/decimator.py`` is the bit-true twin against which the
bench compares every word.

The modes are listed below. The ripple and alias rejection are computed
from the integer coefficients, alias rejection being the least attenuation
of any input frequency that folds into the band. The first word comes once
every filter holds only samples taken after the release, and valid stays
low until then. The ripple, alias rejection and group delay are computed
from the integer coefficients in ``zoomadc/decimator.py``. The first word's
time adds the twin's fill to the RTL's 10, 26 and 42 clk periods from the
completing input to valid at 16, 8 and 4 kS/s, read in an Icarus run of the
RTL against the twin outside CI; decim_bench in the CI run of c8e9b80 checks
that valid never trails its input by more than 64. The delay is the chain's
group delay plus those clk periods.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - rate
     - Band
     - Output
     - Ripple
     - Alias rejection
     - First word after release
     - Delay
   * - 00
     - 1 kHz
     - 4 kS/s
     - 0.009 dB
     - 68.5 dB
     - 3.27 ms
     - 1.61 ms
   * - 01
     - 2 kHz
     - 8 kS/s
     - 0.007 dB
     - 50.7 dB
     - 1.51 ms
     - 0.73 ms
   * - 10, 11
     - 4 kHz
     - 16 kS/s
     - 0.005 dB
     - 28.6 dB
     - 0.57 ms
     - 0.29 ms

A change of rate passes two flops and then restarts the decimator as the
reset does, so its first sample is taken at the fourth rising edge after
the change and the words of the new mode follow after the times above. rate
must be steady when rst falls.

The table below gives the words' SNDR in each band from the model bench of
the CI run of c8e9b80, a -1.5 dBFS tone through the bit-true twin, one
record of 1,024 words at 4 kS/s (2,048 and 4,096 at the faster rates),
beside the spectral SNDR of the decimator's input over the same periods.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Band, words and input (model)
     - tt
     - ss_cold
     - ff_hot
   * - 1 kHz, words at 4 kS/s (dB)
     - 103.11
     - 104.96
     - 101.61
   * - 1 kHz, input (dB)
     - 103.12
     - 104.97
     - 101.64
   * - 2 kHz, words at 8 kS/s (dB)
     - 100.31
     - 102.15
     - 98.80
   * - 2 kHz, input (dB)
     - 100.31
     - 102.16
     - 98.81
   * - 4 kHz, words at 16 kS/s (dB)
     - 97.34
     - 99.19
     - 95.81
   * - 4 kHz, input (dB)
     - 97.33
     - 99.18
     - 95.81
   * - Largest difference over the bands (dB)
     - 0.017
     - 0.016
     - 0.022

The out-of-band power from 4 to 20 kHz, where the 16 kS/s mode folds most,
is 45.6 uV with the coarse code taken as it is and 24.9 uV through the fuzz
filter at tt (44.6 and 23.6 uV at ss_cold, 46.5 and 26.2 uV at ff_hot), in
the same run. The bit stream is the same in both, so the difference is the
coarse code's fuzz, and what remains is the bit stream's own shaped noise
and the part of the fuzz that a fixed filter leaves, since the loop's gain
follows the signal. The comparator's gain that the loop sees, g a1, reads
1.98 to 1.99 against the filter's 2. The words' SNDR in the 1 kHz band is
judged by the row decim_sndr_1k (at least 100 dB), and the difference from
the input's by decim_gap (at most 0.5 dB).

Routed alone by ``flow/zoom_decim`` (slow and fast Liberty, 5 % derate, two
threads, CI run of c8e9b80), the decimator has 15,002 cells, 115,911 um2 of
them in a 214,831 um2 core at 50 % utilisation, no router violation, and
setup, hold and crossing slacks of 15.885, 0.221 and 39.335 ns. Its power
comes from the routed netlist run with the kit's functional cell models on
the tone record at 4 kS/s, read back by report_power: 264.9 uW at the
typical corner (tt, 25 C, 1.80 V), 201.1 uW slow and 308.3 uW fast. The
clock tree and the 1,443 flops take about 91 % of it.

6 Key parameters
================

The table gives the minimum, typical and maximum of the main parameters
over the three corners, from the run of section 4. Typical is tt.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - SNDR in 1 kHz at -1.5 dBFS (model, least of 8 draws)
     - 100.76
     - 102.25
     - 104.10
     - dB
   * - Full scale, differential
     - 1.6
     - 1.6
     - 1.6
     - Vpp
   * - Usable input range
     -
     - -0.6
     -
     - dBFS
   * - Power, references included
     -
     - 101.6
     -
     - uW
   * - Power at ss_cold and ff_hot (not a row)
     - 86.0
     -
     - 121.8
     - uW
   * - OTA1 DC gain, extracted
     - 57.13
     - 61.24
     - 62.75
     - dB
   * - Offset after CDS, 3 sigma
     -
     - 66.7
     - 148.2
     - uV
   * - Straddle margin, -1.5 dBFS 20 kHz
     - 0.653
     - 0.654
     - 0.654
     - LSB
   * - Start-up after the supply ramp
     - 4
     - 4
     - 8
     - periods
   * - Comparator clock to ready, 1 mV
     - 1.68
     - 2.08
     - 2.81
     - ns
   * - SNDR of the 4 kS/s word in 1 kHz (model, one record)
     - 101.61
     - 103.11
     - 104.96
     - dB
   * - SNDR of the 16 kS/s word in 4 kHz (model, one record)
     - 95.81
     - 97.34
     - 99.19
     - dB
   * - Decimator power at the typical corner (routed, simulated activity)
     -
     - 264.9
     -
     - uW
   * - Sampling capacitance Cs, one side
     - 2.75
     - 3.17
     - 3.63
     - pF


7 Curves
========

The curves below were drawn by ``make plots`` after ``make tone`` at
revision 68e39a1, from signoff sim runs at tt. Each names its view, its run
and its revision under its axes. The spectrum is the model's, the loop gain,
noise and start-up come from the schematic with OTA1 extracted, the
straddle from the coarse path's schematic, which holds no OTA1, and the
layout is the drawn OTA1.

.. figure:: img/spectrum.png

   Model output spectrum, -1.5 dBFS tone at 343 Hz, 2^18 periods, first of
   the eight noise draws (figure ``sndr_first_db``).

.. figure:: img/ota1_loop.png

   OTA1 loop gain in the integrating phase at the three corners (bench
   ota1_loop, extracted OTA1).

.. figure:: img/ota1_noise.png

   OTA1 differential input-referred noise from .noise, tt. This is an
   estimate: ngspice has no periodic noise analysis and its devices are
   silent in transient, so the model adds the noise per sample.

.. figure:: img/straddle.png

   Straddle margin of the coarse path over 100 periods of a -1.5 dBFS 20 kHz
   tone, tt (bench zoom_tone).

.. figure:: img/startup.png

   Output common modes of int1 and int2 from a 0 to VDD supply ramp, tt
   (bench startup). The spikes are the phase edges; the row reads both
   phases 10 ns before each edge.

.. figure:: img/decimator.png

   Gain of the decimator's whole chain at its three rates, and its passband,
   computed from the integer coefficients (``doc/plots.py``, revision
   ae8839e).

.. figure:: img/ota1_layout.png

   OTA1 with its CMFB as drawn by layout/ota1.py, 90.4 x 132.8 um, with
   its blocks outlined.

8 Status by view
================

The table below gives the state of each view of each block in the CI run of
section 4.

.. list-table::
   :header-rows: 1
   :widths: 18 20 16 10 10 12 14

   * - Block
     - Schematic
     - Layout
     - DRC
     - LVS
     - Extraction
     - Simulated as
   * - ota1 with its CMFB
     - circuits/ota1.sp
     - layout/ota1.py
     - clean
     - match
     - capacitance
     - extracted netlist
   * - other analog blocks
     - circuits/\*.sp
     - not drawn
     -
     -
     -
     - schematic with estimated wire loads
   * - zoom_ctrl
     - rtl/zoom_ctrl.sv
     - routed by flow/zoom_ctrl (sky130hd), not placed in the IP
     - 0 router violations
     -
     - flow's own
     - RTL under d_cosim
   * - zoom_decim
     - rtl/zoom_decim.sv
     - routed by flow/zoom_decim (sky130hd), not placed in the IP
     - 0 router violations
     -
     - flow's own
     - RTL against its bit-true twin
   * - model
     - zoomadc/model.py
     -
     -
     -
     -
     - parameters from zoomadc/blocks.py at each corner

9 Changes from the 0.16 um audio design
=======================================

The architecture follows the dynamic zoom ADC with 120 dB DR and 118 dB SNDR
in 1 kHz (Karmakar et al., IEEE Journal of Solid-State Circuits, 2018): a
5-bit asynchronous SAR, M = 1, a second-order feed-forward loop filter with
a 1-bit quantizer, an OSR of 1000 at 2 MHz, current-starved inverter OTAs,
CDS on OTA1 and DWA on the 31-unit DAC. The changes below follow from the
lower target and from SKY130.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Item
     - 0.16 um design
     - This IP
     - Reason
   * - SNDR target, full scale
     - 118 dB, 3.6 Vpp from 1.8 V
     - 100 dB, 1.6 Vpp, 1.62 to 1.98 V
     - the specification's target; at 1.62 V and -40 C the OTA stacks leave
       room for about 0.8 V of reference span
   * - Sampling capacitor
     - 13.6 pF of metal fringe units (438 fF)
     - 3.17 pF of 31 MIM units (7 x 7 um, 102 fF)
     - 18 dB less SNDR and half the full scale; MIM is the kit's linear
       capacitor; the units grew from 5.6 um when the model put ff_hot at
       99.8 dB
   * - Cint1
     - 9 pF
     - 21 units equal to the DAC's (a1 = 31/21)
     - a1 fixed by count at every capacitor corner
   * - OTA1 input pairs
     - standard devices, 40 uA bias
     - nfet_01v8_lvt and pfet_01v8_lvt in weak inversion, 20 uA
     - standard thresholds leave no headroom at ss, -40 C, 1.62 V
   * - OTA1 common mode
     - not stated
     - vcmo from a replica of one OTA1 half, SC CMFB preset in reset
     - the LVT window at ss_cold (about 0.67 to 0.78 V) excludes VDDA/2
   * - Switches
     - standard
     - LVT transmission gates on every 0.5 to 1.3 V node
     - standard gates are cut off near 0.9 V at ss_cold
   * - SAR sequencing
     - five self-timed cycles
     - a sixth cycle clocks the unit selection from the settled register;
       late flag and repeated code
     - the selection no longer races the comparator's last decision
   * - Fine comparator clock
     - clock edge
     - clkf, after phi2e and phi2 fall and before phi1 rises, on a 200 fF
       sampling pair that holds int2's output from phi2e's fall
     - OTA1 has no feedback between the phases, and the pair's kickback
       lands on no integrator's charge
   * - Fuzz filter
     - off-chip 8-tap FIR
     - 8-tap FIR in the decimator, taps summing to 2^6
     - a DC gain error of 1.8e-4 on the coarse code already costs 100 dB

10 Known limits
===============

- The usable input range is -0.6 dBFS. Above +-0.748 V the code is clamped,
  the residue grows to 3 LSB, int2 saturates, and only the model has run
  there (R10 cases of section 4).
- The SNDR is the model's, with OTA1's noise estimated from .noise, the
  least of eight noise draws of 2^18 periods. One draw varies by about
  0.55 dB (one sigma).
- The model's MIM mismatch is the kit's 2.8 % over the square root of the
  unit's area (cap_mim_m3_1 in the kit's ngspice models). The continuous
  models that the benches load give 0.47 %, so SNDR with DWA off is stated
  on the larger figure.
- In the whole converter's run (gear at xtrtol 7) comp_fine's held pair reads
  several mV off at clkf's rise, an integration error of the comparator's
  fast nodes that trtol 1 removes. The fine_hold row is judged at trtol 1.
- Only OTA1 is drawn. Every other block is a schematic with estimated wire
  loads, and zoom_ctrl is routed alone, not placed in the IP.
- The SAR register's setup on cmp rests on the delay cell after the
  comparator's OR, taken at 0.45 ns, below its simulated lead at every
  corner (0.47 ns at ff_hot).
- At 16 kS/s the CIC alone rejects the frequencies that fold into the 4 kHz
  band, by 28.6 dB at 12 kHz. An interferer there appears in band at that
  attenuation. The modulator's own noise near 16 kHz is low enough that the
  words' SNDR stays within the gap row of the spectral SNDR.
- The decimator takes about 0.12 mm2 of cells, most of it the half-bands'
  delay lines and the three multipliers, and both half-bands run at every
  rate. Its flow takes about 38 CPU minutes of the CI run.
- rate must be steady when rst falls, and a change of rate restarts the
  decimator.
