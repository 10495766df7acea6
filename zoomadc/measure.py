# ---------------------------------------------------------------------------
# measure.py  Figures taken from converter transients
# ---------------------------------------------------------------------------
"""Measurements on waveforms written by the converter benches.

Every function raises MeasureError rather than return a figure that it
could not take, so a bench never prints a number from a bad run.
"""

import math

import numpy as np

UNITS = 31
FILTER_TAPS = 32


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------
def read_table(path):
    """Columns of a text table whose first line names them, by lower-case name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if not header or data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    waves = read_table(path)
    if len(waves) < 2 or next(iter(waves)) != "time":
        raise MeasureError(f"{path} has no 'time ...' header")
    if np.any(np.diff(waves["time"]) <= 0):
        raise MeasureError(f"{path} has time that does not rise")
    return waves


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; have {', '.join(sorted(waves))}") from None


# ---------------------------------------------------------------------------
# Edges and sampling
# ---------------------------------------------------------------------------
def crossings(time, value, level, edge):
    """Times where value crosses level on a 'rise' or 'fall', by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(instants, time, value)


def decode_bus(time, bits, instants, supply):
    """Integer codes from logic outputs, most significant bit first, sampled at instants.

    A bit that sits between 20 % and 80 % of the supply at a sampling
    instant is not a logic level, and the code is refused.
    """
    codes = np.zeros(len(instants), dtype=int)
    for bit in bits:
        level = sample(time, bit, instants) / supply
        if np.any((level > 0.2) & (level < 0.8)):
            raise MeasureError("a logic output is between levels at a sampling instant")
        codes = 2 * codes + (level >= 0.5).astype(int)
    return codes


# ---------------------------------------------------------------------------
# Zoom levels
# ---------------------------------------------------------------------------
def lsb(vref):
    """Coarse LSB, differential volts, for vref = VREFP - VREFN."""
    return 2.0 * vref / UNITS


def level(units, vref):
    """Differential level of the main DAC with `units` of its 31 units on VREFP."""
    return (2.0 * np.asarray(units, dtype=float) - UNITS) / UNITS * vref


def one_per_period(events, edges, period, what):
    """The one event inside each period that starts at an edge."""
    events = np.asarray(events, dtype=float)
    found = []
    for edge in edges:
        inside = events[(events > edge) & (events < edge + period)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} {what} in the period at {edge:.4g} s")
        found.append(inside[0])
    return np.array(found)


def sampled_at_falls(time, value, phase, edges, supply, period):
    """value at the one falling edge of `phase` inside each period that starts at an edge."""
    falls = crossings(time, phase, supply / 2, "fall")
    return sample(time, value, one_per_period(falls, edges, period, "falling edges of the sampling phase"))


def straddle_margins(vin, k, vref):
    """Margin in LSB of each sampled input inside its fine references V(K-1), V(K+2)."""
    vin, k = np.asarray(vin, dtype=float), np.asarray(k)
    if vin.shape != k.shape or vin.size == 0:
        raise MeasureError("inputs and codes differ in count, or there are none")
    below = vin - level(k - 1, vref)
    above = level(k + 2, vref) - vin
    return np.minimum(below, above) / lsb(vref)


# ---------------------------------------------------------------------------
# Decimation
# ---------------------------------------------------------------------------
def sinc2_weights(taps=FILTER_TAPS):
    """Triangular window of two boxcars (taps/2 and taps/2 + 1), unit sum."""
    if taps < 4 or taps % 2:
        raise MeasureError("the window needs an even count of at least 4")
    weights = np.convolve(np.ones(taps // 2), np.ones(taps // 2 + 1))
    return weights / weights.sum()


def dc_error_lsb(vin, dout, vref, taps=FILTER_TAPS):
    """Input less its decimated output, in coarse LSB, over the last `taps` periods."""
    dout = np.asarray(dout, dtype=float)
    if dout.size < taps:
        raise MeasureError(f"{dout.size} periods, the window needs {taps}")
    if np.any((dout < 0) | (dout > UNITS)):
        raise MeasureError("a code lies outside 0..31")
    units = float(np.dot(sinc2_weights(taps), dout[-taps:]))
    return (vin - level(units, vref)) / lsb(vref)


def corrected_dc_error_lsb(vin, dout, steps, vref, a1):
    """Input less its estimate from a sinc2 window and int1's state, in coarse LSB.

    steps[n] is the change of OTA1's differential output over period n, read
    at the end of phi2. In the ideal loop vin - V(dout[n]) = steps[n] / a1 in
    every period, so the weighted levels plus the weighted steps over a1 give
    the input exactly, whatever the window's length. Returns the corrected
    error and the error of the window alone.
    """
    dout, steps = np.asarray(dout, dtype=float), np.asarray(steps, dtype=float)
    if dout.shape != steps.shape or dout.ndim != 1:
        raise MeasureError("codes and integrator steps differ in count")
    if np.any((dout < 0) | (dout > UNITS)):
        raise MeasureError("a code lies outside 0..31")
    if not np.all(np.isfinite(steps)) or a1 <= 0:
        raise MeasureError("integrator steps or a1 are not usable")
    weights = sinc2_weights(dout.size)
    window = float(np.dot(weights, level(dout, vref)))
    estimate = window + float(np.dot(weights, steps)) / a1
    return (vin - estimate) / lsb(vref), (vin - window) / lsb(vref)


# ---------------------------------------------------------------------------
# Power and timing margins
# ---------------------------------------------------------------------------
def mean_power(time, current, voltage, start, stop):
    """Average power delivered by a supply over [start, stop]; current flows out of its + node."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    v = np.interp(t, time, voltage)
    return float(np.trapezoid(i * v, t) / (stop - start))


def least_setup(changes, deadlines):
    """Least time from each change to the first deadline after it; changes with none after are dropped."""
    changes, deadlines = np.sort(np.asarray(changes)), np.sort(np.asarray(deadlines))
    setups = []
    for change in changes:
        later = deadlines[deadlines > change]
        if later.size:
            setups.append(later[0] - change)
    if not setups:
        raise MeasureError("no change is followed by a deadline")
    return float(min(setups))


def sel_setup(waves, lines, phase, supply, start):
    """Least time from a change of any of `lines` after `start` to the next rise of `phase`."""
    time = column(waves, "time")
    changes = np.concatenate([crossings(time, column(waves, name), supply / 2, edge)
                              for name in lines for edge in ("rise", "fall")])
    rises = crossings(time, column(waves, phase), supply / 2, "rise")
    return least_setup(changes[changes >= start], rises)


def peak_error_pct(model, transistors):
    """Difference of the largest magnitudes of two records, in percent of the transistors' one."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.size == 0 or model.shape != transistors.shape:
        raise MeasureError("the records are empty or differ in length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("a record holds a value that is not finite")
    reference = float(np.max(np.abs(transistors)))
    if reference == 0.0:
        raise MeasureError("the transistors' record is all zero")
    return 100.0 * abs(float(np.max(np.abs(model))) - reference) / reference


def dbfs_amplitude(dbfs, vref):
    """Differential peak amplitude of a sine at dbfs, full scale being 2 vref peak to peak."""
    return vref * math.pow(10.0, dbfs / 20.0)


def settle_count(values, target, tolerance, hold=4):
    """Samples before the last one outside target +- tolerance, that is, the first index from which all stay inside.

    The run must end with at least `hold` samples inside, so that a value
    that only crosses the band at the end of the run is not taken as settled.
    """
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no samples")
    outside = np.nonzero(np.abs(values - target) > tolerance)[0]
    settled = int(outside[-1] + 1) if outside.size else 0
    if values.size - settled < hold:
        raise MeasureError(f"only {values.size - settled} samples at the end of the run are inside the tolerance")
    return settled
