# ---------------------------------------------------------------------------
# test_model.py  Tests of the modulator model
# ---------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
import pytest

from zoomadc import model
from zoomadc.model import ModelError

UNIT = 66e-15


def params(**changes):
    base = model.Parameters(
        vref=0.8, temp_c=27.0, cs=31 * UNIT, cint1=21 * UNIT, cp1=0.3e-12, csam2=150e-15, cadd2=450e-15,
        cint2=600e-15, unit_matching_area_um2=31.36, ota1_gain=((-0.8, 1e5), (0.0, 1e5), (0.8, 1e5)),
        ota1_tau=20e-9, ota1_slew=10e6, ota1_noise_white=10e-9, ota1_noise_1khz=10e-9,
        ota1_held_phase1=60e-6, ota1_held_phase2=50e-6, ota1_track=0.0, dac_lag=0.0, ota2_gain=1e5,
        ota2_tau=20e-9, ota2_slew=10e6, noise=False, mismatch=False)
    return replace(base, **changes)


# ---------------------------------------------------------------------------
# Integrators
# ---------------------------------------------------------------------------
def test_integrator_ideal_and_finite_gain():
    pole, gain = model.integrator(1e12, 1.5, 0.2)
    assert pole == pytest.approx(1.0, abs=1e-9) and gain == pytest.approx(1.5, rel=1e-9)
    pole, gain = model.integrator(100.0, 1.5, 0.2)
    # the leak is about (a + c) / A
    assert 1.0 - pole == pytest.approx(1.7 / 100.0, rel=0.05)
    assert gain == pytest.approx(1.5 / (1.0 + 2.7 / 100.0))


def test_settled_linear_and_slewing():
    # small step: one pole
    assert model.settled(0.0, 0.01, 10e-9, 1e9, 10e-9) == pytest.approx(0.01 * (1 - math.exp(-1)))
    # large step: slews at 1 V/us for (0.2 V / 1 V/us - tau) = 190 ns, then one pole
    value = model.settled(0.0, 0.2, 10e-9, 1e6, 200e-9)
    assert value == pytest.approx(0.2 - 1e6 * 10e-9 * math.exp(-1.0))
    # both signs alike
    assert model.settled(0.0, -0.2, 10e-9, 1e6, 200e-9) == pytest.approx(-value)
    # still slewing when the phase ends
    assert model.settled(0.1, 0.5, 10e-9, 1e6, 100e-9) == pytest.approx(0.2)


def test_gain_table_follows_the_curve():
    table = model.GainTable(params(ota1_gain=((-0.5, 100.0), (0.0, 1000.0), (0.5, 100.0))))
    leak_mid = 1.0 - table.at(0.0)[0]
    leak_edge = 1.0 - table.at(0.5)[0]
    assert leak_edge == pytest.approx(10 * leak_mid, rel=0.05)
    assert table.at(5.0) == table.at(0.5) and table.at(-5.0) == table.at(-0.5)


# ---------------------------------------------------------------------------
# SAR and DAC
# ---------------------------------------------------------------------------
def test_sar_codes_at_thresholds():
    vref = 0.8
    for k in (1, 5, 16, 29):
        threshold = model.level(k, vref)
        assert model.sar_codes([threshold + 1e-6], vref)[0] == k
        assert model.sar_codes([threshold - 1e-6], vref)[0] == k - 1
    assert model.sar_codes([-2.0, 2.0], vref).tolist() == [0, 31]
    assert model.clamp(np.array([0, 1, 29, 31])).tolist() == [1, 1, 29, 29]


def test_dac_levels_and_rotation():
    dac = model.Dac(np.zeros(31), 0.8)
    assert dac.apply(20) == pytest.approx(model.level(20, 0.8))
    assert dac.pointer == 20
    dac.apply(20)
    assert dac.pointer == 9
    errors = np.zeros(31)
    errors[3] = 0.01
    dac = model.Dac(errors, 0.8)
    first = dac.apply(3)        # units 0..2
    second = dac.apply(3)       # units 3..5, holding the larger one
    assert first < second
    with pytest.raises(ModelError):
        model.Dac(np.zeros(30), 0.8)


def test_dac_without_rotation_takes_units_from_zero():
    errors = np.zeros(31)
    errors[0] = 0.01
    dac = model.Dac(errors, 0.8, rotate=False)
    first = dac.apply(3)
    assert dac.pointer == 0
    assert dac.apply(3) == first
    assert first == pytest.approx(0.8 * (2 * 3.01 - 31.01) / 31.01)
    # the raised unit stays in every level, so a later count never avoids it
    assert dac.apply(20) - model.level(20, 0.8) > 0


def test_unit_sigma_follows_the_kit():
    # 2.8 % over 7 um for one capacitor, and two independent capacitors per unit
    assert params(unit_matching_area_um2=49.0).unit_sigma == pytest.approx(0.004 / math.sqrt(2))
    assert params(unit_matching_area_um2=16.0).unit_sigma == pytest.approx(0.007 / math.sqrt(2))


def test_dwa_uses_every_unit_alike():
    errors = np.random.default_rng(3).normal(0, 0.01, 31)
    dac = model.Dac(errors, 0.8)
    total = sum(dac.apply(10) - model.level(10, 0.8) for _ in range(31))
    assert abs(total) < 1e-12


# ---------------------------------------------------------------------------
# Modulator
# ---------------------------------------------------------------------------
def test_dc_input_is_converted():
    p = params()
    for vin in (0.3, -0.45):
        inputs = np.full(4096, vin)
        record = model.simulate(p, inputs, inputs)
        estimate = np.mean(record.output(p.vref)) + record.y1[-1] / (p.a1 * inputs.size)
        assert estimate == pytest.approx(vin, abs=2e-6)
        assert np.max(np.abs(record.y1)) < 0.3


def test_int1_integrates_the_residue_with_its_sign():
    p = params()
    inputs = np.full(1, 0.02)
    record = model.simulate(p, inputs, inputs)
    # K = 16 (V(16) = 0.0258 > 0.02, so K = 15), bs = 1 from y2 = 0: n = 17 units
    assert record.k[0] == 15 and record.bs[0] == 1 and record.dout[0] == 17
    assert record.y1[0] == pytest.approx(p.a1 * (0.02 - model.level(17, p.vref)), rel=1e-3)


def test_mismatched_inputs_refused():
    with pytest.raises(ModelError):
        model.simulate(params(), np.zeros(10), np.zeros(11))


# ---------------------------------------------------------------------------
# Noise and spectrum
# ---------------------------------------------------------------------------
def test_ktc_term():
    p = params(ota1_noise_white=1e-15, ota1_noise_1khz=1e-15, cp1=0.0)
    kt = model.BOLTZMANN * 300.15
    assert model.noise_terms(p)["ktc"] == pytest.approx(math.sqrt(4 * kt / p.cs))
    hot = model.noise_terms(replace(p, temp_c=85.0))["ktc"]
    assert hot / model.noise_terms(p)["ktc"] == pytest.approx(math.sqrt(358.15 / 300.15))


def test_ota_thermal_term_from_held_noise():
    p = params(ota1_held_phase1=30e-6, ota1_held_phase2=40e-6, cp1=0.25 * 31 * UNIT)
    # (1 + Cp/Cs) times the root sum of both phases' held noise
    assert model.noise_terms(p)["ota1_thermal"] == pytest.approx(1.25 * 50e-6)


def test_flicker_term_follows_the_1khz_density():
    white = params(ota1_noise_1khz=10e-9)
    flicker = params(ota1_noise_1khz=100e-9)
    assert model.noise_terms(white)["ota1_flicker"] == pytest.approx(0.0, abs=1e-12)
    low = model.noise_terms(params(ota1_noise_1khz=50e-9))["ota1_flicker"]
    high = model.noise_terms(flicker)["ota1_flicker"]
    # the 1/f part's power scales with the density squared, less the white part
    assert (high / low) ** 2 == pytest.approx((100 ** 2 - 10 ** 2) / (50 ** 2 - 10 ** 2), rel=1e-6)


def test_records_share_mismatch_and_differ_in_noise():
    p = params(noise=True, mismatch=True)
    inputs = np.full(64, 0.1)
    first = model.simulate(p, inputs, inputs, record=0)
    again = model.simulate(p, inputs, inputs, record=0)
    other = model.simulate(p, inputs, inputs, record=1)
    assert np.array_equal(first.y1, again.y1)
    assert not np.array_equal(first.y1, other.y1)
    # the same units, so the same error wherever the same code meets the same pointer
    assert first.dac_error[0] == pytest.approx(other.dac_error[0])


def test_delay_moves_only_the_modulators_instant():
    frequency = 20e3
    sar, mod = model.tone(1.0, frequency, 4, start=3)
    sar_again, mod_early = model.tone(1.0, frequency, 4, start=3, delay=10e-9)
    assert np.array_equal(sar, sar_again)
    n = np.arange(3, 7)
    assert mod_early == pytest.approx(np.sin(2 * np.pi * frequency * (n * model.PERIOD + model.MOD_SAMPLE - 10e-9)))
    # earlier on a rising slope means lower
    assert np.all(mod_early[np.cos(2 * np.pi * frequency * (n * model.PERIOD + model.MOD_SAMPLE)) > 0]
                  < mod[np.cos(2 * np.pi * frequency * (n * model.PERIOD + model.MOD_SAMPLE)) > 0])


def test_sndr_of_a_known_tone():
    periods = 2 ** 17
    frequency = model.coherent(333.0, periods)
    _, samples = model.tone(0.5, frequency, periods)
    sigma = 1e-4
    noisy = samples + np.random.default_rng(7).normal(0, sigma, periods)
    expected = 10 * math.log10(0.5 ** 2 / 2 / (sigma ** 2 / model.OSR))
    assert model.sndr_db(noisy, frequency) == pytest.approx(expected, abs=1.0)
    assert model.inband_rms(noisy - samples) == pytest.approx(sigma / math.sqrt(model.OSR), rel=0.15)


def test_spectrum_refuses_bad_records():
    with pytest.raises(ModelError):
        model.sndr_db(np.zeros(100), 333.0)
    with pytest.raises(ModelError):
        model.sndr_db(np.full(4096, np.nan), 333.0)
    with pytest.raises(ModelError):
        model.band_powers(np.random.default_rng(1).normal(size=4096), [5.0])


def test_parameters_from_figures():
    figures = {"temp_c": 27.0, "cs_f": 2e-12, "cint1_f": 1.4e-12, "ota1_input_cap_f": 0.2e-12,
               "csam2_f": 150e-15, "cadd2_f": 450e-15, "cint2_f": 600e-15, "unit_matching_area_um2": 31.36,
               "ota1_gain_curve": [(-0.5, 900.0), (0.0, 1000.0), (0.5, 900.0)], "ota1_tau_s": 2e-8,
               "ota1_slew_v_per_s": 1e7, "ota1_cm_error_v": -0.005, "ota1_noise_white_v_rthz": 1e-8,
               "ota1_noise_1khz_v_rthz": 5e-8, "ota1_sampled_phase1_v": 6e-5, "ota1_sampled_phase2_v": 5e-5,
               "ota1_track_s": 8e-9, "dac_bottom_lag_s": 0.5e-9,
               "ota2_gain_db": 50.0, "ota2_tau_s": 2e-8,
               "ota2_slew_v_per_s": 5e6}
    p = model.parameters(figures, 0.8)
    assert p.a1 == pytest.approx(2 / 1.4) and p.ota2_gain == pytest.approx(316.2, rel=1e-3)
    with pytest.raises(ModelError):
        model.parameters({k: v for k, v in figures.items() if k != "cs_f"}, 0.8)
    with pytest.raises(ModelError):
        model.parameters({**figures, "ota1_tau_s": -1.0}, 0.8)
    with pytest.raises(ModelError):
        model.parameters({**figures, "ota1_gain_curve": [(0.5, 900.0), (0.0, 1000.0), (-0.5, 900.0)]}, 0.8)
    # the summing nodes' offset returns through Cs and Cp: 8 ns x 1.1, plus the plates' 0.5 ns
    assert p.input_delay == pytest.approx(9.3e-9)
    for name in ("ota1_track_s", "dac_bottom_lag_s"):
        for lag in (-1e-9, float("nan"), 1e-6):
            with pytest.raises(ModelError):
                model.parameters({**figures, name: lag}, 0.8)


def test_int2_state_from_its_output():
    p = params()
    i2 = model.int2_state(p, 0.1, 0.2)
    assert i2 == pytest.approx(0.2 - p.b * 0.1, rel=1e-3)
    # the state carries on: a record started from it sees y2 = i2 + b y1 at its first decision
    record = model.simulate(p, np.zeros(1), np.zeros(1), y1=0.1, i2=i2)
    assert record.y2[0] == pytest.approx(0.2, rel=1e-3)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
def test_tone_case_takes_the_least_record():
    p = params(noise=True)
    figures, output, frequency = model.tone_case(p, -1.5, periods=2 ** 17, records=3)
    assert figures["sndr_db"] <= figures["sndr_mean_db"] <= figures["sndr_db"] + 3.0
    # white noise at the input sets the SNDR: within a record's spread of the sum of the terms
    total = math.sqrt(sum(value ** 2 for value in model.noise_terms(p).values()))
    expected = 20 * math.log10(model.dbfs(-1.5, p.vref) / math.sqrt(2) / model.inband(total))
    assert figures["sndr_mean_db"] == pytest.approx(expected, abs=1.5)
    assert output.size == 2 ** 17 and frequency == pytest.approx(model.coherent(333.0, 2 ** 17))
    # without mismatch the rotation changes nothing on the same draws
    assert figures["sndr_nodwa_db"] == pytest.approx(figures["sndr_db"], abs=1e-9)
    assert figures["unit_sigma_pct"] == pytest.approx(2.8 / 5.6 / math.sqrt(2))


def test_dwa_shapes_the_unit_mismatch_that_a_fixed_order_leaves_in_band():
    p = params(noise=True, mismatch=True, unit_matching_area_um2=1.0)
    figures, _, _ = model.tone_case(p, -1.5, periods=2 ** 17, records=2)
    assert figures["noise_dac_nodwa_uv"] > 30 * figures["noise_dac_uv"]
    assert figures["sndr_nodwa_db"] < figures["sndr_db"] - 10.0


def test_interferer_case_sees_an_overloading_interferer():
    quiet = model.interferer_case(params(noise=True), periods=2 ** 17)
    assert abs(quiet["interferer_rise_db"]) < 0.5
    # an OTA1 that can swing only 60 mV clips on the interferer's residue
    clipped = params(noise=True, ota1_gain=((-0.06, 1e5), (0.0, 1e5), (0.06, 1e5)))
    assert model.interferer_case(clipped, periods=2 ** 17)["interferer_rise_db"] > 3.0


def test_decisions_replace_the_comparator():
    p = params()
    inputs = np.full(3, 0.02)
    free = model.simulate(p, inputs, inputs)
    forced = model.simulate(p, inputs, inputs, decisions=[0, 0, 0])
    assert forced.bs.tolist() == [0, 0, 0] and forced.dout.tolist() == [14, 14, 14]
    assert free.bs.tolist() != [0, 0, 0]
    with pytest.raises(ModelError):
        model.simulate(p, inputs, inputs, decisions=[0, 1])
    with pytest.raises(ModelError):
        model.simulate(p, inputs, inputs, decisions=[0, 2, 1])


def test_recovery_counts_to_one_past_the_last_sample_outside():
    swing = np.array([0.0, 0.35, -0.1, -0.32, 0.2, 0.1, -0.05])
    assert model.recovery_periods(swing, 0.3) == 4
    assert model.recovery_periods(-swing, 0.3) == 4
    assert model.recovery_periods(swing, 0.4) == 0
    assert model.recovery_periods(np.full(5, 0.5), 0.3) == 5


@pytest.mark.parametrize("swing, limit", [([], 0.3), ([0.1, np.nan], 0.3), ([0.1, 0.2], 0.0),
                                          ([[0.1], [0.2]], 0.3)])
def test_recovery_refuses_a_garbled_record(swing, limit):
    with pytest.raises(ModelError):
        model.recovery_periods(swing, limit)


# ---------------------------------------------------------------------------
# Bands and the decimated word
# ---------------------------------------------------------------------------
def test_sndr_at_another_rate_and_band():
    rate, count = 4000.0, 4096
    frequency = 41 * rate / count
    n = np.arange(count)
    sigma = 1e-4
    samples = 0.5 * np.sin(2 * np.pi * frequency * n / rate)
    noisy = samples + np.random.default_rng(3).normal(0, sigma, count)
    # white noise over 0..2 kHz, of which the 1 kHz band holds half
    expected = 10 * math.log10(0.5 ** 2 / 2 / (sigma ** 2 / 2))
    assert model.sndr_db(noisy, frequency, rate=rate, band_hz=1000.0) == pytest.approx(expected, abs=0.5)
    with pytest.raises(ModelError):
        model.sndr_db(noisy, frequency, rate=rate, band_hz=3000.0)


def test_band_rms_of_a_tone_inside_and_outside():
    count = 2 ** 16
    frequency = 1001 * model.CLOCK_HZ / count
    samples = 0.2 * np.sin(2 * np.pi * frequency * np.arange(count) / model.CLOCK_HZ)
    assert model.band_rms(samples, 20e3, 40e3) == pytest.approx(0.2 / math.sqrt(2), rel=0.01)
    assert model.band_rms(samples, 40e3, 80e3) < 1e-6
    with pytest.raises(ModelError):
        model.band_rms(samples, 40e3, 20e3)


def test_decimated_word_keeps_the_spectral_sndr():
    figures = model.decimator_case(params(noise=True, mismatch=True), -1.5)
    for band in ("1k", "2k", "4k"):
        assert abs(figures[f"decim_gap_{band}_db"]) < 0.5
    assert figures["decim_sndr_1k_db"] > figures["decim_sndr_2k_db"] + 2 > figures["decim_sndr_4k_db"] + 4
    assert figures["fuzz_oob_filtered_uv"] < 0.8 * figures["fuzz_oob_uv"]
    assert figures["fuzz_loop_gain"] == pytest.approx(2.0, abs=0.1)
