.. ---------------------------------------------------------------------------
.. design_review.rst  Findings of the plan's reviews and their tests
.. ---------------------------------------------------------------------------

==========================
Design review of the plan
==========================

1 Findings
==========

The plan was broken by working concrete cases through it before any circuit
existed, and again after the first landing of the whole converter. Each
finding below was fixed in the plan before the design work that it affects,
and no limit of the specification was eased. The table gives the failing case,
its severity, the fix and the bench, row or make target that covers it. Rows
named in the last column are rows of ``signoff/zoom_adc.toml``, all judged in
CI at tt, ss_cold and ff_hot; a row that is not met or not built yet stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C, 1.62 V a pfet_01v8 input pair needs up to 1.19 V of
       source-gate voltage, so the OTA1 stack has no headroom and the CMFB
       starves the tail
     - high
     - nfet_01v8_lvt and pfet_01v8_lvt input pairs in weak inversion, vcmo
       from a replica of one OTA1 half
     - row ``ota1_headroom`` (bench ota1_op, at least 50 mV at every corner);
       make target ``crossed`` at sf, -40 C, 1.62 V and ss, 85 C, cap high
   * - R2
     - Standard transmission gates are cut off around 0.9 V at ss_cold
     - high
     - LVT switches on every 0.5 to 1.3 V node, DAC unit switch under
       300 kOhm
     - row ``switch_ron`` (bench switch_ron)
   * - R3
     - Resetting Cadd2 in phi1 leaves its charge on Cint2 and the loop is
       unstable for every comparator gain
     - high
     - Cadd2 has no switches, comp_fine decides while int2 still holds
       b x y1
     - rows ``convert`` and ``convert_range`` (bench zoom_dc); row
       ``model_agreement`` and the model's figures ``y1_peak_mv`` and
       ``y2_peak_mv``
   * - R4
     - A ready taken from the latch's internal nodes can clock the SAR
       register before the data arrive
     - high
     - ready formed from the buffered outputs, register takes data at ready's
       rising edge, comparator reset after capture; the unit selection is
       clocked by a sixth comparator cycle from the settled SAR register, not
       through the clamp and rotator from the comparator's output
     - row ``sar_codes`` (bench sar_codes, all 32 codes at every corner, read
       from the SAR register and from the K register); row ``straddle``
   * - R5
     - An unfinished conversion or a mid-period reset overloads the modulator
     - medium
     - late flag with the previous code repeated, synchronised reset,
       integrators held until one complete conversion
     - rows ``logic_failures`` and ``logic_checks`` (bench logic_bench, a
       stalled comparator at each of its six cycles, rst_n released at 15
       points of the period); row ``startup``
   * - R6
     - The noise margin at ff_hot was 0.3 dB, not 0.9 dB
     - medium
     - Cint1 of 21 units equal to the DAC's; the units grew from 5.6 to
       7 um when the model put the SNDR at ff_hot at 99.8 dB (design notes,
       section 1.8)
     - row ``sndr`` (bench model, the least of eight noise draws)
   * - R7
     - CI time was underestimated
     - medium
     - dac31 under 800 transistors, lumped Cs in the offset bench, CPU time
       recorded
     - CPU seconds per period printed by zoom_tone and the CPU of every bench
       recorded in the README
   * - R8
     - Residue and swing were understated (2.8 LSB, 214 mV per phi2 step)
     - low
     - OTA1 gain held over +-300 mV, OTA2 over +-600 mV
     - row ``ota1_gain`` (bench ota1_dc, 13 points over +-300 mV); row
       ``model_agreement``
   * - R9
     - The coarse comparator's offset is not attenuated with the signal
     - low
     - 8.6 mV at 3 sigma at the comparator
     - row ``comp_offset`` (bench comp_offset, 30 samples)
   * - R10
     - Clamp region and overload were not stated
     - low
     - usable range stated as -0.6 dBFS, model cases at 0.79 V and 0 dBFS
     - model figures ``dc_error_uv``, ``overload_y1_peak_mv`` and
       ``overload_recovery_periods`` (bench model)
   * - R11
     - The settling load left out CMFB, drains and wiring, and the slow-hot
       combination is in no locked corner
     - low
     - 1.6 pF settling budget
     - make target ``crossed`` (operating point and loop benches at ss,
       85 C, cap high)
   * - R12
     - Timing-table edges preceded their causes
     - low
     - table ordered by cause, sel registered
     - row ``sel_setup`` (zoom_tone, least time from a sel change to phi2
       rising)
   * - R13
     - Switch resistance inside OTA1's loops makes the integrator ring, and
       the CDS phase had no stability row
     - high
     - switches inside OTA1's loops under 10 kOhm at ss_cold
     - row ``ota1_cds_pm`` (bench ota1_cds_pm); row ``ota1_pm`` (bench
       ota1_loop with the real Cint1 switch)
   * - R14
     - A 100-period whole-converter run takes over an hour
     - high
     - coarse path for the 100 straddle periods, whole converter for a few
       judged periods, KLU
     - CPU seconds per period printed by zoom_tone and recorded in the README
   * - R15
     - The quantization line assumed ideal integrators
     - low
     - model uses the gain measured at each corner
     - row ``sndr`` (the model takes OTA1's gain curve at each corner)
   * - R16
     - The SAR's self-timed loop is timed by nothing
     - low
     - flow reports ready-to-register and K-to-sel delays
     - bench logic_flow, figures ``ready_to_register_ns`` and
       ``k_to_sel_ns`` at the slow corner
   * - S1
     - Two current sources in series in the vcmo replica: 5 % mirror
       mismatch at ss_cold moves vcmo to 0.64 V or 0.86 V, outside OTA1's
       common-mode window, and no mismatch row sees it
     - high
     - the replica's tail source is a kit resistor, so one source sets the
       current
     - row ``vcmo_headroom`` (bench vcmo_mc, 30 samples at ss_cold)
   * - S2
     - comp_fine regenerating at the clk edge kicks charge into Cint1 while
       phi2e freezes it, an unshaped error with the sign of bs
     - high
     - comp_fine is clocked by clkf, after phi2e and phi2 have fallen and
       before phi1 rises
     - bench clkgen_timing (clkf margins); rows ``convert`` and ``sndr``
   * - R17
     - The whole converter's rows (startup, straddle, power, convert) were
       judged outside CI, because its runs took about 12 CPU hours
     - high
     - latch and integration fix (R18), input halves alone in the coarse
       path, short corrected windows (R25), every run back in the CI
       configuration
     - rows ``startup``, ``straddle``, ``straddle_cycles``, ``power``,
       ``convert``, ``convert_range`` and ``sel_setup`` in CI; CPU of every
       bench in the README
   * - R18
     - At the analog default truncation tolerance the SAR latch decided a
       -22.5 mV input the wrong way
     - high
     - the trapezoidal rule took the clock edge and the whole regeneration in
       one 0.8 ns step; a 2/0.5 um comparator tail, so that the pair
       integrates for about 0.4 ns before the latch regenerates, and gear
       integration at xtrtol 7 in the SAR-only benches; the whole-converter
       benches run the trapezoidal rule at xtrtol 7, because gear drifted
       int2's common mode
     - rows ``sar_codes``, ``comp_tolerance`` and ``straddle_whole``
   * - R19
     - Holding OTA1's outputs at vcmo in reset poured its head-tail imbalance
       into vcmo, and int1 started 77 to 83 mV off its common mode
     - medium
     - no output hold; Cc preset while pre is high, then OTA1 in unity
       feedback with Cc reconnected until rst falls; Csam2 tracks only after
       pre, so it carries no charge into vcmo while OTA1's outputs float
     - rows ``cm_release`` and ``startup`` (bench startup), ``offset``
       (bench cds_offset, window after the common mode has settled)
   * - R20
     - OTA1's output overshoots at the phase edges, with summing-node steps
       of up to 0.17 V, blamed on unequal reference paths in the DAC
     - medium
     - the reference paths' skew was found to be 0.4 ns at most; the steps
       come from charge injected while OTA1 is open between the early and
       main phases, and equal reference paths made them larger, so the sizes
       were kept; the model's swing figure is the settled sample at the end of
       phi2, with the transient peak printed beside it
     - zoom_tone figures ``swing_peak_mv`` and ``swing_transient_mv``;
       switch_ron figures ``ron_vrefp_kohm`` and ``ron_vrefn_kohm``
   * - R21
     - The power figure left out the charge that the DAC draws from vrefp and
       vrefn
     - low
     - reference charge counted, and printed apart
     - row ``power``, figure ``power_reference_uw``
   * - R22
     - Thin margins at ff_hot: non-overlap 5.07 ns, early edges 2.07 ns,
       comparator offset 8.45 mV
     - low
     - gap and early-edge resistors raised; the slower comparator tail of R18
       lowered the offset
     - rows ``clk_nonoverlap``, ``clk_early``, ``comp_offset``; make target
       ``crossed``
   * - R23
     - The straddle row was judged only with OTA1's summing nodes replaced by
       a source
     - low
     - the whole-converter run of zoom_tone judges the straddle over its own
       periods
     - row ``straddle_whole``
   * - R24
     - The CPU table fell below its own measurements
     - high
     - table rebuilt from measured rates of a CI run pinned to two cores
     - CPU of every bench in the README
   * - R25
     - A short sinc2 window cannot resolve 0.1 LSB, and one reset period does
       not cover the synchroniser
     - medium
     - zoom_dc corrects its window with int1's change of state over it;
       lead-in periods cover the synchroniser, the preset and the reset
     - rows ``convert`` and ``convert_range`` (zoom_dc also prints the
       window's own error), row ``straddle_cycles``
   * - R26
     - Bin-centred inputs in sar_codes cannot show that a looser tolerance is
       safe
     - medium
     - inputs 0.2 LSB from each of the 31 thresholds
     - row ``sar_codes``
   * - R27
     - The straddle margin was read at phi1's fall, on the spike that the
       input switches inject into the source (up to 1.3 LSB at ff_hot)
     - medium
     - the input is read at phi1e's fall, when the modulator holds it
     - rows ``straddle`` and ``straddle_whole``; known-answer test in
       ``tests/test_measure.py`` with a spike at phi1's fall
   * - R28
     - OTA1 has no headroom at ff, 85 C, 1.62 V
     - medium
     - a 32/1 um P pair with more source-gate voltage and 320/1 um P
       cascodes with a smaller saturation voltage, 8/1 um head units, and
       longer bias mirror devices against vcmo's spread; headroom at least
       62.9 mV and every vcmo_mc sample at least 52.0 mV at the six crossed
       corners (``make crossed`` at 68e39a1)
     - rows ``ota1_headroom`` and ``vcmo_headroom``; make target
       ``crossed`` (doc/crossed_corners.md)
   * - R29
     - The noise margin rests on OTA1's sampled noise
     - medium
     - the model takes OTA1's held noise in both phases from .noise of the
       summing nodes and injects every term per sample; the units grew to
       7 um (R6). The later review found no folding of white noise by the
       1-bit quantizer once the spectrum is windowed properly; injecting
       per sample is kept because it costs nothing
     - row ``sndr``; the model's noise terms ``noise_*_uv``
   * - R30
     - int2's common mode depends on the integration method
     - low
     - startup at ff_hot for 30 periods at trtol 1 and on the trapezoidal
       rule, and 14 on gear: the summing nodes and the CMFB node hold only
       capacitors, restored by switched capacitors, and the level at which
       they settle is set by charge injection, which each method integrates
       differently (-10 to -15 mV at trtol 1, +4 to +9 mV on the
       trapezoidal rule); no node drifts without bound and the circuit is
       unchanged (design notes section 1.9)
     - row ``startup``
   * - R31
     - The offset after CDS at ff_hot has no stated cause
     - low
     - split at ff, 1.98 V: 127.5 uV at 27 C against 148.2 uV at 85 C,
       and at tt 66.7 uV at 27 C against 90.6 uV at 85 C (3 sigma of 30,
       signoff sim runs at 68e39a1 and its CI run), so the fast process
       at the high supply adds about 60 uV and the heat 20 to 25 uV; the
       process part was not split further by switch, and the offset was
       not lowered, because the row holds by half its limit
     - row ``offset`` (bench cds_offset)
   * - R32
     - comp_fine decides on OTA1's open-loop excursion between phi2e and
       phi1e, where int2's output moved by up to 44 mV and crossed zero
     - medium
     - comp_fine decides on its own 200 fF sampling pair, which opens on
       phi2e, and Csam2's vcmo-side plates open on phi2e; the agreement
       run uses the model's own comparator and prints each bit that
       differs; fine_hold reads 0.66, 0.82 and 0.51 mV and the agreement
       0.34, 0.35 and 0.18 % with no bit differing (CI run of 68e39a1); the
       planted fault reads 28.3 to 42.7 mV
     - row ``fine_hold`` (bench fine_hold, at most 2 mV) with the planted
       fault fine_past_pair; row ``model_agreement``
   * - R33
     - The model's MIM matching is six times better than the kit's
     - low
     - the unit errors come from the kit's 2.8 % over the square root of W
       x L for cap_mim_m3_1 (m copies share one draw), and the model prints
       SNDR with DWA off beside the sndr row: 69.5 dB at every corner
       with DWA off against 100.76 to 104.10 dB with it (CI run of
       68e39a1)
     - row ``sndr``, figure ``sndr_nodwa_db``
   * - R34
     - The SAR register's setup on cmp has no designed margin
     - medium
     - a kit dlygate4sd3_1 after the comparator's OR delays ready, so cmp
       leads it by 0.45 ns in the constraints; the setup on cmp reads
       0.354 ns at the slow corner and its hold 0.397 ns (CI run of
       c8e9b80)
     - row ``logic_cmp_setup`` (at least 0.2 ns) and ``logic_cmp_hold``
       (bench logic_flow); rows ``sar_codes`` and ``comp_decision``
   * - R35
     - A timing check can vanish and the flow still pass
     - medium
     - the clear-release bound names the D pins; report.tcl writes one
       section per check (cmp setup and hold at both corners, the clear's
       release and clear-arc hold, check_setup, and the decimator's crossing,
       recovery, removal and outputs), and logic_flow.py fails on a missing
       section, a section without paths, a path of the wrong kind or a
       bound other than the constraint's (CI run of c8e9b80, whose tests
       read report fixtures without the cmp section and with the old 40 ns
       bound)
     - bench logic_flow and decim_flow; tests/test_logic_flow.py
   * - R36
     - go can rise again after the sixth decision
     - low
     - finished is a seventh step flop; the logic bench answers a seventh
       ready in ten periods and finds K, sel, bs and dout unchanged
       (CI run of c8e9b80, 29,728 checks, no failure)
     - row ``logic_failures`` (bench logic_bench)
   * - R37
     - Datasheet figures do not all say where they came from
     - low
     - every figure of the datasheet names its run and its view; every
       curve carries its view, run and revision under its axes (doc/plots.py);
       the layout picture has a scale bar and block outlines; the README's
       block diagram shows the IP's ports only
     - reading the datasheet
   * - R38
     - The decimator's plan had no transition band and an ill-defined input
     - medium
     - the decimator takes k and bs; its fuzz filter is the loop's STF with
       its period of delay, taps summing to 64; a third-order CIC by 125, a
       droop compensator and up to two half-bands give 4, 8 and 16 kS/s for
       bands of 1, 2 and 4 kHz; valid waits for the release and the fill;
       k and bs cross to clk under a named check. The words' SNDR reads
       101.61 to 104.96 dB in the 1 kHz band and 95.81 to 99.19 dB in the
       4 kHz band over the three corners, within 0.022 dB of the spectral
       SNDR (CI run of c8e9b80)
     - rows ``decim_sndr_1k``, ``decim_gap``, ``decim_failures``,
       ``decim_checks``, ``decim_unknowns``, ``decim_crossing`` and the
       planted fault decim_cic_narrow
   * - R39
     - The datasheet said a 0 dBFS tone does not overload the modulator
     - low
     - it states the overload: code clamped, int2 held at its modelled
       swing; int1's figures stand
     - reading the datasheet
