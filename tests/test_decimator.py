# ---------------------------------------------------------------------------
# test_decimator.py  Tests of the decimator's bit-true twin
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from zoomadc import decimator as dec

FULL_SCALE_WORD = 2 ** 23


def sine(amplitude, frequency, count, rate=dec.CLOCK_HZ):
    n = np.arange(count)
    return np.round(amplitude * np.sin(2 * np.pi * frequency * n / rate)).astype(np.int64)


def amplitude(words, frequency, rate):
    """Amplitude of a tone in a record by least squares on sine and cosine."""
    n = np.arange(len(words))
    basis = np.column_stack([np.sin(2 * np.pi * frequency * n / rate), np.cos(2 * np.pi * frequency * n / rate),
                             np.ones(len(words))])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(words, dtype=float), rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


# ---------------------------------------------------------------------------
# Fuzz filter
# ---------------------------------------------------------------------------
def test_fuzz_taps_follow_the_loop():
    assert dec.fuzz_taps(31 / 21, 0.25, 0.75) == dec.FUZZ_TAPS
    assert sum(dec.FUZZ_TAPS) == 1 << dec.FUZZ_SHIFT
    assert dec.FUZZ_TAPS[0] == 0


def test_fuzz_taps_move_with_the_feed_forward():
    # b = 0.5, a2 = 0.25, g a1 = 2: STF = (z^-1 - 0.5 z^-2) / (1 - z^-1 + 0.5 z^-2)
    taps = dec.fuzz_taps(1.5, 0.25, 0.5, length=4, shift=6)
    assert taps[:3] == (0, 64, 32)
    assert sum(taps) == 64


def test_coarse_input_takes_the_coarse_code_one_period_late():
    k = np.array([17] * 10 + [18] * 10)
    bs = np.zeros(20, dtype=int)
    x = dec.coarse_input(k, bs)
    assert x[9] == 16 * 64 - 992
    assert x[10] == x[9]                      # the new code is not seen yet
    assert x[11] == x[9] + 96                 # then through 1.5
    assert x[12] == x[9] + 80
    assert x[19] == 17 * 64 - 992             # and settles with gain 1


def test_coarse_input_adds_three_units_for_the_fine_bit():
    k = np.full(12, 10)
    x0 = dec.coarse_input(k, np.zeros(12, dtype=int))
    x1 = dec.coarse_input(k, np.ones(12, dtype=int))
    assert np.all(x1 - x0 == 3 * 64)


def test_coarse_input_starts_from_a_cleared_line():
    x = dec.coarse_input(np.array([29, 29]), np.array([1, 1]))
    assert x.tolist() == [3 * 64 - 992, 28 * 96 + 3 * 64 - 992]


@pytest.mark.parametrize("k, bs", [
    ([0, 5], [0, 0]), ([30, 5], [0, 0]), ([5, 5], [0, 2]), ([5, 5], [0]), ([], []), ([5.0, 6.0], [0, 1]),
])
def test_garbled_codes_refused(k, bs):
    with pytest.raises(dec.DecimatorError):
        dec.coarse_input(np.array(k), np.array(bs))


# ---------------------------------------------------------------------------
# Integer helpers
# ---------------------------------------------------------------------------
def test_wrap_saturate_and_round():
    assert dec.wrap(2 ** 31, 32) == -2 ** 31
    assert dec.wrap(-1, 8) == -1
    assert dec.wrap(200, 8) == -56
    assert dec.saturate(2 ** 30, 24) == 2 ** 23 - 1
    assert dec.saturate(-2 ** 30, 24) == -2 ** 23
    assert dec.saturate(-5, 24) == -5
    assert dec.round_shift(3, 1) == 2
    assert dec.round_shift(-3, 1) == -1
    assert dec.round_shift(-5, 2) == -1
    assert dec.round_shift(6, 2) == 2


# ---------------------------------------------------------------------------
# CIC and FIR stages
# ---------------------------------------------------------------------------
def test_cic_matches_its_impulse_response():
    rng = np.random.default_rng(5)
    x = rng.integers(-1888, 1889, 2000)
    kernel = np.convolve(np.convolve(np.ones(125), np.ones(125)), np.ones(125)).astype(np.int64)
    full = np.convolve(x, kernel)[:x.size]
    assert dec.cic(x) == full[124::125].tolist()


def test_cic_gain_and_wrap_at_full_scale():
    x = np.full(1000, 992)
    out = dec.cic(x)
    assert out[2:] == [992 * 125 ** 3] * (len(out) - 2)
    narrow = dec.cic(x, width=31)
    assert narrow[4] == 992 * 125 ** 3 - 2 ** 31


def test_fir_impulse_and_decimation_phase():
    taps = (1, 2, 3)
    out = dec.fir([8, 0, 0, 0, 0, 0], [t << 2 for t in taps], 2, 1)
    assert out == [8, 16, 24, 0, 0, 0]
    ramp = dec.fir([1, 2, 3, 4, 5, 6], (4, 0, 0), 2, 2)
    assert ramp == [2, 4, 6]


def test_fir_saturates_to_its_width():
    assert dec.fir([2 ** 24 - 1], (4,), 1, 1) == [2 ** 24 - 1]
    assert dec.fir([2 ** 24 - 1], (8,), 2, 1) == [2 ** 24 - 1]
    assert dec.fir([-2 ** 24], (8,), 2, 1) == [-2 ** 24]


# ---------------------------------------------------------------------------
# The chain
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("rate, first_end, step", [(0, 6499, 500), (1, 2999, 250), (2, 1124, 125), (3, 1124, 125)])
def test_words_start_once_the_filters_have_filled(rate, first_end, step):
    k = np.full(8000, 20)
    bs = np.zeros(8000, dtype=int)
    words, ends = dec.decimate(k, bs, rate)
    assert ends[0] == first_end
    assert np.all(np.diff(ends) == step)
    assert ends[-1] > 8000 - step - 1


def test_full_scale_word():
    k = np.full(4000, 29)
    bs = np.ones(4000, dtype=int)
    words, _ = dec.decimate(k, bs, 2)
    expected = dec.round_shift(dec.round_shift(992 * 125 ** 3, 7) * sum(dec.COMP_TAPS), 15)
    assert set(words) == {expected}
    assert expected == pytest.approx(FULL_SCALE_WORD, rel=5e-4)
    low, _ = dec.decimate(np.full(4000, 1), np.zeros(4000, dtype=int), 2)
    assert set(low) == {dec.round_shift(dec.round_shift(-992 * 125 ** 3, 7) * sum(dec.COMP_TAPS), 15)}
    assert low[0] == pytest.approx(-FULL_SCALE_WORD, rel=5e-4)


def test_mid_scale_steps_of_a_unit():
    a, _ = dec.decimate(np.full(8000, 16), np.zeros(8000, dtype=int), 0)
    b, _ = dec.decimate(np.full(8000, 17), np.zeros(8000, dtype=int), 0)
    assert a[-1] == pytest.approx(-FULL_SCALE_WORD / 31, rel=1e-3)
    assert b[-1] == pytest.approx(FULL_SCALE_WORD / 31, rel=1e-3)


@pytest.mark.parametrize("rate", [0, 1, 2])
def test_passband_tone_keeps_its_amplitude(rate):
    band, output_rate, _ = dec.MODES[rate]
    frequency = 0.8 * band
    x = sine(900, frequency, 250_000)
    words, _ = dec.filter_chain(x, rate)
    gain = amplitude(words[20:], frequency, output_rate) / (900 / 992 * FULL_SCALE_WORD)
    assert gain == pytest.approx(dec.response(rate, frequency), rel=2e-3)
    assert gain == pytest.approx(1.0, abs=3e-3)


def test_tone_that_folds_into_the_band_is_rejected():
    # 3.5 kHz folds onto 0.5 kHz at 4 kS/s
    words, _ = dec.filter_chain(sine(900, 3500, 250_000), 0)
    folded = amplitude(words[20:], 500, 4000) / (900 / 992 * FULL_SCALE_WORD)
    assert folded < 10 ** (-60 / 20)


def test_narrow_cic_wraps_a_tone():
    x = sine(900, 333, 40_000)
    good, _ = dec.filter_chain(x, 2)
    narrow, _ = dec.filter_chain(x, 2, cic_width=31)
    assert good != narrow


def test_rate_refused():
    with pytest.raises(dec.DecimatorError):
        dec.filter_chain(np.zeros(1000, dtype=np.int64), 4)


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------
def test_response_at_dc_and_nulls():
    assert dec.response(0, [0.0])[0] == pytest.approx(1.0)
    assert dec.response(2, [16e3, 32e3]) == pytest.approx([0.0, 0.0], abs=1e-9)


def test_alias_rejection_of_the_cic_alone_mode():
    # 16 kS/s: 12 kHz folds onto the band's 4 kHz edge, through sinc^3 and the compensator at 4 kHz
    x = math.pi * 12e3 / 2e6
    sinc = abs(math.sin(125 * x) / (125 * math.sin(x))) ** 3
    w = 2 * math.pi * 4e3 / 16e3
    comp = abs(sum(t * complex(math.cos(w * i), -math.sin(w * i)) for i, t in enumerate(dec.COMP_TAPS)))
    expected = -20 * math.log10(sinc * comp / sum(dec.COMP_TAPS))
    assert dec.alias_rejection_db(2) == pytest.approx(expected, abs=0.05)
    assert dec.alias_rejection_db(0) > dec.alias_rejection_db(1) > dec.alias_rejection_db(2)


def test_passband_ripple_is_small():
    for rate in (0, 1, 2):
        assert 0 < dec.passband_ripple_db(rate) < 0.02
