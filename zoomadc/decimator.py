# ---------------------------------------------------------------------------
# decimator.py  Bit-true twin of the decimator (rtl/zoom_decim.sv)
# ---------------------------------------------------------------------------
"""Integer model of the decimator, word for word as the RTL computes it.

Each period the decimator takes the coarse code k (1..29) and the fine bit
bs that the DAC applied, n = k - 1 + 3 bs units. The coarse part c = k - 1
passes through the fuzz filter, an FIR equal to the loop's transfer from
the coarse code to the bit stream, one period of delay included, with taps
that sum to 2^6:

    x[n] = sum_i h_i c[n - i] + 3 * 2^6 bs[n] - 31 * 2^5

x is the DAC level in 1/64 of a unit about mid-scale, +-992 at full scale.
A third-order CIC decimates it by 125 to 16 kS/s:

    y[m] = (1 - z^-1)^3 applied every 125th sample of (1 / (1 - z^-1))^3 x,

in 32-bit registers that wrap, rounded by 2^7 to 25 bits. A 7-tap FIR
flattens the CIC's droop up to 4 kHz and scales full scale to 2^23; for
the 2 and 1 kHz bands one or two 15-tap half-bands follow, each
decimating by 2. Every stage rounds its sum half up and saturates to 25
bits; the word saturates to 24. A word is given only once every sample
under its filters' spans was taken after the release.
"""

import math

import numpy as np
from scipy import signal

# ---------------------------------------------------------------------------
# Fuzz filter
# ---------------------------------------------------------------------------
# The loop seen from the fine bit: int1 integrates u - V with a delay, int2
# integrates int1 and comp_fine decides on int2 + b int1, so the loop filter
# is L(z) = a1 z^-1 (b + (a2 - b) z^-1) / (1 - z^-1)^2. With the comparator
# replaced by a gain g from its input to the fine level, the fine level
# follows the coarse one through STF = g L / (1 + g L), whose DC gain is 1.
# The model's records give g a1 = 1.97 to 2.04 from -80 to -1.5 dBFS
# (least squares of the fine level on int2's output); g a1 = 2 is taken, for
# which a2 = 0.25 and b = 0.75 leave STF = (1.5 z^-1 - z^-2) / (1 - 0.5 z^-1).
LOOP_GAIN = 2.0
FUZZ_LENGTH = 8
FUZZ_SHIFT = 6
FUZZ_TAPS = (0, 96, -16, -8, -4, -2, -1, -1)
FINE_UNITS = 3
UNITS = 31
CENTRE = UNITS << (FUZZ_SHIFT - 1)          # 992, mid-scale in 1/64 units
INPUT_WIDTH = 12

# ---------------------------------------------------------------------------
# CIC and the FIR stages
# ---------------------------------------------------------------------------
CIC_ORDER = 3
CIC_RATIO = 125
# Full scale leaves the CIC at 992 x 125^3 = 1.94e9. Its weights are
# positive and sum to 125^3, and the fuzz filter commutes with it, so its
# output stays within 992 x 125^3 x (1 + a short filter's overshoot on a
# smooth sequence), far inside 2^31 = 1.108 x full scale.
CIC_WIDTH = 32
CIC_DROP = 7
STAGE_WIDTH = 25
WORD_WIDTH = 24

# The droop compensator: minimax over 0 to 4 kHz of the CIC's sinc^3 times
# a 7-tap symmetric FIR at 16 kS/s (+-0.002 dB), scaled by
# 2^23 / (992 x 125^3 / 2^7) = 0.5542 so that full scale gives 2^23.
COMP_TAPS = (-153, 1126, -5461, 27130, -5461, 1126, -153)
COMP_SHIFT = 15

# Equiripple half-band: passband to 1/8 and stopband from 3/8 of its input
# rate (0.004 dB, 72 dB before rounding); the centre tap is 1/2 and the
# others sum to 1/2, so its DC gain is exactly 1.
HALFBAND_TAPS = (-61, 0, 337, 0, -1185, 0, 5005, 8192, 5005, 0, -1185, 0, 337, 0, -61)
HALFBAND_SHIFT = 14

CLOCK_HZ = 2e6

# rate port: band edge, output rate, half-band stages
MODES = {0: (1000.0, 4000.0, 2), 1: (2000.0, 8000.0, 1), 2: (4000.0, 16000.0, 0), 3: (4000.0, 16000.0, 0)}


class DecimatorError(Exception):
    pass


# ---------------------------------------------------------------------------
# Fuzz filter taps from the loop
# ---------------------------------------------------------------------------
def loop_stf(a1, a2, b, gain=LOOP_GAIN):
    """Numerator and denominator in z^-1 of the STF, for a comparator gain g with g a1 = gain.

    STF = g L / (1 + g L) with L = a1 z^-1 (b + (a2 - b) z^-1) / (1 - z^-1)^2.
    """
    numerator = np.array([0.0, gain * b, gain * (a2 - b)])
    denominator = np.array([1.0, -2.0, 1.0]) + numerator
    return numerator, denominator


def fuzz_taps(a1, a2, b, gain=LOOP_GAIN, length=FUZZ_LENGTH, shift=FUZZ_SHIFT):
    """Integer taps of the STF's impulse response, truncated, summing to 2^shift.

    The response is rounded tap by tap, and the last tap takes what the
    truncated tail and the rounding leave, so the DC gain is exactly 1.
    """
    numerator, denominator = loop_stf(a1, a2, b, gain)
    impulse = np.zeros(length)
    impulse[0] = 1.0
    response = signal.lfilter(numerator, denominator, impulse)
    taps = [int(round(value * (1 << shift))) for value in response]
    taps[-1] += (1 << shift) - sum(taps)
    return tuple(taps)


# ---------------------------------------------------------------------------
# Integer helpers
# ---------------------------------------------------------------------------
def wrap(value, width):
    """Two's complement value of the low `width` bits."""
    value = int(value) & ((1 << width) - 1)
    return value - (1 << width) if value >> (width - 1) else value


def saturate(value, width):
    top = (1 << (width - 1)) - 1
    return max(-top - 1, min(top, int(value)))


def round_shift(value, shift):
    """value / 2^shift rounded half up, as an adder and an arithmetic shift do it."""
    return (int(value) + (1 << (shift - 1))) >> shift


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------
def check_codes(k, bs):
    k, bs = np.asarray(k), np.asarray(bs)
    if k.ndim != 1 or k.shape != bs.shape or k.size == 0:
        raise DecimatorError("k and bs must be records of equal length")
    if not (np.issubdtype(k.dtype, np.integer) and np.issubdtype(bs.dtype, np.integer)):
        raise DecimatorError("k and bs must be integers")
    # zoom_ctrl clamps k to 1..29, and the filters' widths count on it
    if k.min() < 1 or k.max() > UNITS - 2 or bs.min() < 0 or bs.max() > 1:
        raise DecimatorError("k must lie in 1..29 and bs in 0..1")
    return k.astype(np.int64), bs.astype(np.int64)


def coarse_input(k, bs, taps=FUZZ_TAPS):
    """x[n]: the fuzz filter on c = k - 1 (zero before the first period) plus the fine bit."""
    k, bs = check_codes(k, bs)
    coarse = k - 1
    filtered = np.zeros(coarse.size, dtype=np.int64)
    for delay, tap in enumerate(taps):
        if tap:
            filtered[delay:] += tap * coarse[:coarse.size - delay]
    x = filtered + (FINE_UNITS << FUZZ_SHIFT) * bs - CENTRE
    if np.any(x < -(1 << (INPUT_WIDTH - 1))) or np.any(x >= 1 << (INPUT_WIDTH - 1)):
        raise DecimatorError("the fuzz filter's output left its 12 bits")
    return x


def cic(x, width=CIC_WIDTH, order=CIC_ORDER, ratio=CIC_RATIO):
    """CIC outputs after inputs ratio - 1, 2 ratio - 1, ... in `width`-bit registers.

    The integrators run at the input rate and wrap; each comb takes the
    difference of its input and the one before (zero at the start).
    numpy's int64 sums wrap at 2^64, a multiple of 2^width, so masking
    afterwards gives the register's bits.
    """
    mask = (1 << width) - 1
    value = np.asarray(x, dtype=np.int64)
    with np.errstate(over="ignore"):
        for _ in range(order):
            value = np.cumsum(value, dtype=np.int64)
    taken = [int(v) & mask for v in value[ratio - 1::ratio]]
    for _ in range(order):
        taken = [(v - prev) & mask for v, prev in zip(taken, [0] + taken[:-1])]
    return [wrap(v, width) for v in taken]


def fir(samples, taps, shift, decimation, width=STAGE_WIDTH):
    """Outputs after inputs decimation - 1, 2 decimation - 1, ...: sum of taps times the
    newest samples (newest first, zero before the first), rounded and saturated."""
    line = [0] * len(taps)
    out = []
    for index, sample in enumerate(samples):
        line = [int(sample)] + line[:-1]
        if index % decimation == decimation - 1:
            total = sum(tap * value for tap, value in zip(taps, line))
            out.append(saturate(round_shift(total, shift), width))
    return out


# ---------------------------------------------------------------------------
# The chain
# ---------------------------------------------------------------------------
def first_good(first_input, length, decimation):
    """Index of a stage's first output whose taps all hold inputs from first_input on."""
    index = first_input + length - 1
    return index + (decimation - 1 - index % decimation) if decimation > 1 else index


def decimate(k, bs, rate, cic_width=CIC_WIDTH):
    """Words of one record taken from the release on, at the given rate port.

    Returns the words and, for each, the index of the period whose input
    completed it. Words that still hold the zeros of the cleared filters
    are left out, as the RTL's valid strobe leaves them out.
    """
    return filter_chain(coarse_input(k, bs), rate, cic_width)


def filter_chain(x, rate, cic_width=CIC_WIDTH):
    """The CIC, the compensator and the rate's half-bands on the fuzz filter's output x."""
    if rate not in MODES:
        raise DecimatorError(f"rate must be 0 to 3, not {rate!r}")
    halfbands = MODES[rate][2]

    # CIC output m covers inputs up to 125 m + 124; its first full one is m = 2
    samples = [round_shift(v, CIC_DROP) for v in cic(x, cic_width)]
    ends = [CIC_RATIO * m + CIC_RATIO - 1 for m in range(len(samples))]
    good = math.ceil((CIC_ORDER * (CIC_RATIO - 1) + 1) / CIC_RATIO) - 1

    samples = fir(samples, COMP_TAPS, COMP_SHIFT, 1)
    good = first_good(good, len(COMP_TAPS), 1)
    for _ in range(halfbands):
        kept = list(range(1, len(samples), 2))
        samples = fir(samples, HALFBAND_TAPS, HALFBAND_SHIFT, 2)
        ends = [ends[i] for i in kept]
        good = (first_good(good, len(HALFBAND_TAPS), 2) - 1) // 2
    words = [saturate(v, WORD_WIDTH) for v in samples[good:]]
    return words, ends[good:]


# ---------------------------------------------------------------------------
# Frequency response of the chain
# ---------------------------------------------------------------------------
def _fir_response(taps, frequency, rate):
    _, response = signal.freqz(np.asarray(taps, dtype=float), worN=np.asarray(frequency, dtype=float), fs=rate)
    return np.abs(response)


def response(rate, frequency):
    """Gain of the whole chain at input frequencies (Hz), its DC gain taken as 1."""
    frequency = np.asarray(frequency, dtype=float)
    halfbands = MODES[rate][2]
    x = np.pi * frequency / CLOCK_HZ
    sine = np.sin(x)
    safe = np.where(np.abs(sine) < 1e-15, 1.0, sine)
    sinc = np.where(np.abs(sine) < 1e-15, 1.0, np.sin(CIC_RATIO * x) / (CIC_RATIO * safe))
    gain = np.abs(sinc) ** CIC_ORDER
    gain = gain * _fir_response(COMP_TAPS, frequency, CLOCK_HZ / CIC_RATIO) / sum(COMP_TAPS)
    stage_rate = CLOCK_HZ / CIC_RATIO
    for _ in range(halfbands):
        gain = gain * _fir_response(HALFBAND_TAPS, frequency, stage_rate) / sum(HALFBAND_TAPS)
        stage_rate /= 2
    return gain


def passband_ripple_db(rate, points=2001):
    """Peak-to-peak gain over the band, dB."""
    band = MODES[rate][0]
    gain = response(rate, np.linspace(0.0, band, points))
    return 20 * math.log10(float(gain.max() / gain.min()))


def alias_rejection_db(rate, step_hz=2.0):
    """Least attenuation, against DC, of the input frequencies that fold into the band.

    Those lie within the band's edge of a multiple of the output rate, up
    to the input's Nyquist frequency.
    """
    band, output_rate, _ = MODES[rate]
    frequency = np.arange(output_rate - band, CLOCK_HZ / 2, step_hz)
    offset = np.abs(frequency - output_rate * np.round(frequency / output_rate))
    folding = frequency[offset <= band]
    return -20 * math.log10(float(response(rate, folding).max()))
