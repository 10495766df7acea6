# ---------------------------------------------------------------------------
# blocks.py  Block simulations that give the model its parameters
# ---------------------------------------------------------------------------
"""Capacitors, OTA1 and OTA2 simulated at the corner for the model.

characterise() writes the benches/blocks_*.sp decks into a folder, runs them
side by side and returns the figures in SI units. Every figure comes from a
simulation that ran: a value that is missing, not finite or not a number
raises MeasureError.
"""

import math
import re
from pathlib import Path

import numpy as np

from zoomadc import measure, spice
from zoomadc.measure import MeasureError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# ---------------------------------------------------------------------------
# Capacitor arrays
# ---------------------------------------------------------------------------
# name: (circuit file, subcircuit, P-side nets, N-side nets)
ARRAYS = {
    "cint1": ("int1", "int1", ("outp", "cip"), ("outn", "cin")),
    "csam2": ("int2", "int2", ("lp", "rp"), ("ln", "rn")),
    "cadd2": ("int2", "int2", ("in1p", "sa"), ("in1n", "sb")),
    "cint2": ("int2", "int2", ("sa", "outn"), ("sb", "outp")),
}
DAC_UNIT = ("dac_in", ("topp", "botp"), ("topn", "botn"))
DAC_ARRAY = "dac31"

# ---------------------------------------------------------------------------
# Steps and windows
# ---------------------------------------------------------------------------
# Output steps (V): about 20 mV for the time constant, and for OTA1 the
# largest phi2 step (1.48 x 145 mV), for OTA2 b times that step.
OTA1_STEPS = (0.020, 0.214)
OTA2_STEPS = (0.020, 0.160)
STEP_TIMES = {"t1": 20e-9, "t2": 420e-9, "t3": 820e-9, "tstop": 1220e-9, "edge": 2e-9}
PHASE = 240e-9
SLOPE_SPAN = 1e-9

OTA1_WINDOW = 0.3
OTA2_WINDOW = 0.6
GAIN_FLOOR = 0.1

# The white level is the least input-referred density in this band. Flicker
# noise falls as 1/f and is under 1 % of the white power from about 1 MHz,
# and from a few tens of MHz the density rises again as OTA1's gain falls,
# so the least lies in between (5 MHz at all three corners).
WHITE_BAND = (1e4, 3e7)
FLICKER_HZ = 1e3

# A sample holds the white part of the summing nodes' noise: the integral
# above WHITE_FROM, where flicker noise has faded, and below it the density
# there, flat to DC, in place of the flicker noise that the CDS removes.
WHITE_FROM = 1e6

DECKS = ["blocks_caps", "blocks_ota1_dc", "blocks_ota1_noise", "blocks_ota1_step", "blocks_ota2_dc",
         "blocks_ota2_step"]


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------
def split_words(line):
    """Positional words and name=value parameters of one line, lower case."""
    line = re.sub(r"\s*=\s*", "=", line.lower())
    positional, params = [], {}
    for word in line.split():
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            positional.append(word)
    return positional, params


def subcircuit(text, name):
    """Default parameters and instance lines of the one subcircuit called name."""
    found, inside, defaults, body = 0, False, {}, []
    for line in spice.logical_lines(text):
        positional, params = split_words(line)
        if not positional:
            raise MeasureError(f"a line without an element or command: {line}")
        if positional[0] == ".subckt":
            inside = len(positional) > 1 and positional[1] == name.lower()
            if inside:
                found += 1
                defaults = params
            continue
        if positional[0] == ".ends":
            inside = False
            continue
        if inside:
            body.append(line)
    if found != 1:
        raise MeasureError(f"the netlist defines subcircuit {name} {found} times")
    return defaults, body


def number(value, params):
    """A plain number, or {name} of a parameter that is one."""
    braced = re.fullmatch(r"\{\s*(\w+)\s*\}", value)
    if braced:
        if braced.group(1) not in params:
            raise MeasureError(f"parameter {braced.group(1)} has no value")
        return number(params[braced.group(1)], {})
    try:
        result = float(value)
    except ValueError:
        raise MeasureError(f"'{value}' is not a number") from None
    if not math.isfinite(result) or result <= 0:
        raise MeasureError(f"'{value}' is not a positive size")
    return result


def mim_sizes(text, subckt, nets, values=None):
    """(w, l, m) of each MIM instance of subckt between the two nets, either way round.

    values overrides the subcircuit's default parameters, as an instance's
    own parameters do.
    """
    defaults, body = subcircuit(text, subckt)
    params = {**defaults, **(values or {})}
    sizes = []
    for line in body:
        positional, given = split_words(line)
        if positional[-1] != MIM:
            continue
        if len(positional) != 4:
            raise MeasureError(f"MIM instance with other than two terminals: {line}")
        if set(positional[1:3]) != {net.lower() for net in nets}:
            continue
        if "w" not in given or "l" not in given:
            raise MeasureError(f"MIM instance without w or l: {line}")
        sizes.append((number(given["w"], params), number(given["l"], params), number(given.get("m", "1"), params)))
    if not sizes:
        raise MeasureError(f"no MIM capacitor between {nets[0]} and {nets[1]} in {subckt}")
    return sizes


def instances(text, subckt, cell):
    """Multiplier and own parameters of each instance of cell inside subckt."""
    _, body = subcircuit(text, subckt)
    found = []
    for line in body:
        positional, given = split_words(line)
        if positional[0].startswith("x") and positional[-1] == cell.lower():
            multiplier = number(given.pop("m", "1"), {})
            found.append((multiplier, given))
    if not found:
        raise MeasureError(f"no instance of {cell} in {subckt}")
    return found


def merged(sizes):
    """Sizes with equal w and l combined into one multiplier, in order of first appearance."""
    total = {}
    for w, l, m in sizes:
        total[(w, l)] = total.get((w, l), 0.0) + m
    return [(w, l, m) for (w, l), m in total.items()]


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def array_sizes(netlist, circuits=CIRCUITS):
    """The capacitor arrays of the integrators, per side, from the netlists.

    The DAC unit comes from the cell netlist (dac_in is a cell), its count
    from dac31, and the integrators' capacitors from int1 and int2.
    """
    cell, p_nets, n_nets = DAC_UNIT
    dac = read(Path(circuits) / f"{DAC_ARRAY}.sp")
    arrays = {}
    for side, nets in (("p", p_nets), ("n", n_nets)):
        sizes = []
        for multiplier, given in instances(dac, DAC_ARRAY, cell):
            sizes += [(w, l, m * multiplier) for w, l, m in mim_sizes(netlist, cell, nets, given)]
        arrays[f"cs_{side}"] = merged(sizes)
    for name, (source, subckt, p_pair, n_pair) in ARRAYS.items():
        text = read(Path(circuits) / f"{source}.sp")
        arrays[f"{name}_p"] = merged(mim_sizes(text, subckt, p_pair))
        arrays[f"{name}_n"] = merged(mim_sizes(text, subckt, n_pair))
    return arrays


def unit_area(netlist):
    """Drawn area in um2 of one DAC unit's capacitor on the P side."""
    cell, p_nets, _ = DAC_UNIT
    return sum(w * l * m for w, l, m in mim_sizes(netlist, cell, p_nets))


def matching_area(sizes):
    """Area in um2 whose mismatch matches that of the capacitors (w, l, m) in parallel.

    Each instance draws once with a sigma over sqrt(w x l), and its m copies
    share that draw, so m copies match no better than one.
    """
    total = sum(w * l * m for w, l, m in sizes)
    spread = sum(w * l * m * m for w, l, m in sizes)
    if total <= 0:
        raise MeasureError("no capacitor area to match")
    return total * total / spread


def unit_matching_area(netlist, circuits=CIRCUITS):
    """Matching area of one DAC unit on the P side, once every unit is its own instance.

    The model draws each unit's error on its own. An instance of the unit
    cell with m or units above 1 lumps units that share one draw, which the
    model cannot represent, so it is refused.
    """
    cell, p_nets, _ = DAC_UNIT
    for multiplier, given in instances(read(Path(circuits) / f"{DAC_ARRAY}.sp"), DAC_ARRAY, cell):
        copies = multiplier * number(given.get("units", "1"), {})
        if copies != 1:
            raise MeasureError(f"an instance of {cell} in {DAC_ARRAY} holds {copies:g} units, which share one draw")
    return matching_area(mim_sizes(netlist, cell, p_nets))


def total_area(sizes):
    return sum(w * l * m for w, l, m in sizes)


def array_library(arrays):
    """One two-terminal subcircuit (a b) for each array."""
    lines = []
    for name, sizes in arrays.items():
        lines.append(f".subckt {name} a b")
        lines += [f"X{k} a b {MIM} w={w:g} l={l:g} m={m:g}" for k, (w, l, m) in enumerate(sizes)]
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def write_deck(folder, template, includes, values=None):
    """A deck from benches/TEMPLATE.sp, its @name@ markers filled from values."""
    title, body = (BENCHES / f"{template}.sp").read_text().split("\n", 1)
    for name, value in (values or {}).items():
        body = body.replace(f"@{name}@", f"{value:.6g}")
    left = re.search(r"@\w+@", body)
    if left:
        raise MeasureError(f"{template}: marker {left.group(0)} has no value")
    deck = Path(folder) / f"{template}.sp"
    deck.write_text("\n".join([title] + [f".include {path}" for path in includes] + [body]))
    return deck


def step_values(steps, ratio):
    """Bottom-plate steps that move the output by +small, then -large, then +large.

    The integrators invert: a differential step d on the sampling plates
    moves the differential output by -ratio x d.
    """
    small, large = steps
    return {"small": -small / ratio, "large": large / ratio, **STEP_TIMES}


# ---------------------------------------------------------------------------
# Reading results
# ---------------------------------------------------------------------------
def figure(log, name):
    """A value that a deck echoed as 'name = value', finite."""
    try:
        value = spice.measured(log, name)
    except ValueError:
        raise MeasureError(f"{name} is not a number in the log") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def positive(log, name):
    value = figure(log, name)
    if value <= 0:
        raise MeasureError(f"{name} = {value:g} is not positive")
    return value


def read_table(path, names):
    """The named columns of a text table whose first line holds the column names."""
    table = measure.read_table(path)
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return {name: table[name.lower()] for name in names}


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------
def incremental_gain(output, error):
    """Output at the midpoints of neighbouring points and the gain between them."""
    output, error = np.asarray(output, dtype=float), np.asarray(error, dtype=float)
    if output.shape != error.shape or output.size < 3:
        raise MeasureError("the gain needs at least three points of output and input")
    if np.any(np.diff(output) <= 0):
        raise MeasureError("the output does not rise through the sweep")
    steps = np.diff(error)
    if np.any(steps == 0):
        raise MeasureError("the input does not move between two points")
    return (output[1:] + output[:-1]) / 2, np.diff(output) / steps


def gain_curve(output, gain, floor=GAIN_FLOOR):
    """(output, gain) pairs each way from the peak, as long as the gain stays above floor x peak."""
    output, gain = np.asarray(output, dtype=float), np.asarray(gain, dtype=float)
    peak = int(np.argmax(gain))
    low = high = peak
    while low > 0 and gain[low - 1] >= floor * gain[peak]:
        low -= 1
    while high < gain.size - 1 and gain[high + 1] >= floor * gain[peak]:
        high += 1
    return [(float(x), float(y)) for x, y in zip(output[low:high + 1], gain[low:high + 1])]


def least_in_window(x, y, half):
    """Least of y over -half <= x <= half, the window's edges interpolated."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("the curve is empty or its abscissa does not rise")
    if x[0] > -half or x[-1] < half:
        raise MeasureError(f"the curve spans {x[0]:.3g} to {x[-1]:.3g}, not the window +-{half:g}")
    inside = y[np.abs(x) <= half]
    edges = np.interp([-half, half], x, y)
    return float(min(inside.min(initial=np.inf), edges.min()))


def least_gain_db(output, gain, half):
    """Least gain inside the window, in dB; a gain that is not positive there fails."""
    least = least_in_window(output, gain, half)
    if least <= 0:
        raise MeasureError(f"the gain inside +-{half:g} V falls to {least:g}")
    return 20 * math.log10(least)


def value_at(x, y, where):
    """y interpolated at x = where, which must lie inside the points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0) or not x[0] <= where <= x[-1]:
        raise MeasureError(f"{where:g} lies outside the points, or they do not rise")
    return float(np.interp(where, x, y))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def white_level(frequency, density, band=WHITE_BAND):
    """Least density inside the band, and the frequency where it lies."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if frequency.shape != density.shape or not np.any(inside):
        raise MeasureError("the noise spectrum has no point inside the white band")
    if np.any(density[inside] <= 0):
        raise MeasureError("the noise spectrum holds a density that is not positive")
    least = int(np.argmin(np.where(inside, density, np.inf)))
    return float(density[least]), float(frequency[least])


def sampled_white(frequency, density, white_from=WHITE_FROM):
    """Variance (V^2) of the white part of an output noise density given in V/rtHz."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 4:
        raise MeasureError("the noise spectrum is not two columns of the same length")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise MeasureError("the noise spectrum holds a value that is not positive or a frequency out of order")
    if not frequency[0] < white_from < frequency[-1]:
        raise MeasureError("the noise spectrum does not reach across the white part's start")
    above = frequency >= white_from
    start = float(np.interp(white_from, frequency, density ** 2))
    grid = np.concatenate(([white_from], frequency[above]))
    power = np.concatenate(([start], density[above] ** 2))
    return float(np.trapezoid(power, grid)) + start * white_from


def density_at(frequency, density, where):
    """Density at one frequency, interpolated on logarithmic scales."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError("the noise spectrum holds a value that is not positive")
    return math.exp(value_at(np.log(frequency), np.log(density), math.log(where)))


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def _segment(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the step's window lies outside the run")
    initial, final = np.interp([start, stop], time, value)
    if final == initial:
        raise MeasureError("the output did not move")
    return initial, final


def settling_tau(time, value, start, stop, upper=0.2, lower=0.01):
    """Time constant of a step's exponential tail, fitted where its error falls from upper to lower.

    The error is the shortfall from the value at stop over the whole step.
    The fit takes the samples after the error last exceeds upper and before
    it first reaches lower, so slewing and faster poles at the start are left
    out.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    initial, final = _segment(time, value, start, stop)
    inside = (time > start) & (time < stop)
    t, error = time[inside], (final - value[inside]) / (final - initial)
    above = np.nonzero(error > upper)[0]
    first = above[-1] + 1 if above.size else 0
    below = np.nonzero(error[first:] <= lower)[0]
    last = first + below[0] if below.size else error.size
    if last - first < 5:
        raise MeasureError(f"only {last - first} samples in the settling tail")
    slope = np.polyfit(t[first:last], np.log(error[first:last]), 1)[0]
    if slope >= 0:
        raise MeasureError("the settling error does not fall")
    return float(-1.0 / slope)


def greatest_slope(time, value, start, stop, span=SLOPE_SPAN):
    """Greatest slope in the step's own direction, over intervals of span."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    initial, final = _segment(time, value, start, stop)
    grid = np.arange(start, stop + span / 2, span)
    slopes = np.diff(np.interp(grid, time, value)) / span * math.copysign(1.0, final - initial)
    if slopes.max() <= 0:
        raise MeasureError("the output never moves towards its final value")
    return float(slopes.max())


def settle_error(time, value, start, after, stop):
    """Shortfall from the value at stop, `after` past the start; negative past the final value."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    initial, final = _segment(time, value, start, stop)
    if not start < start + after < stop:
        raise MeasureError("the settling instant lies outside the step")
    return float((final - np.interp(start + after, time, value)) * math.copysign(1.0, final - initial))


def step_figures(time, value, times=STEP_TIMES, phase=PHASE):
    """tau of the small step, the lesser greatest slope and the worse error of the two large steps."""
    t1, t2, t3, stop = times["t1"], times["t2"], times["t3"], times["tstop"]
    tau = settling_tau(time, value, t1, t2)
    large = [(t2, t3), (t3, stop)]
    slew = min(greatest_slope(time, value, start, end) for start, end in large)
    errors = [settle_error(time, value, start, phase, end) for start, end in large]
    return tau, slew, max(errors, key=abs)


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------
def characterise(folder, header, netlist, environ):
    """Every block figure for the model at the corner of header and environ, in SI units."""
    folder = Path(folder)
    netlist_text = read(netlist)
    try:
        temp_c = float(environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a temperature") from None

    arrays = array_sizes(netlist_text)
    library = folder / "blocks_arrays.spice"
    library.write_text(array_library(arrays))
    a1 = total_area(arrays["cs_p"]) / total_area(arrays["cint1_p"])
    a2 = total_area(arrays["csam2_p"]) / total_area(arrays["cint2_p"])

    cells = [header, netlist, library]
    decks = [write_deck(folder, "blocks_caps", cells),
             write_deck(folder, "blocks_ota1_dc", cells),
             write_deck(folder, "blocks_ota1_noise", cells),
             write_deck(folder, "blocks_ota1_step", cells, step_values(OTA1_STEPS, a1)),
             write_deck(folder, "blocks_ota2_dc", cells),
             write_deck(folder, "blocks_ota2_step", cells, step_values(OTA2_STEPS, a2))]
    logs, cpu = spice.run_many(decks)
    caps, _, noise, _, _, _ = logs

    figures = {"temp_c": temp_c}
    for name in ("cs", "cint1", "csam2", "cadd2", "cint2"):
        figures[f"{name}_f"] = (positive(caps, f"{name}_p_f") + positive(caps, f"{name}_n_f")) / 2
    figures["unit_area_um2"] = unit_area(netlist_text)
    figures["unit_matching_area_um2"] = unit_matching_area(netlist_text)
    figures["ota1_track_s"] = positive(caps, "ota1_track_s")
    figures["dac_bottom_lag_s"] = positive(caps, "dac_bottom_lag_s")

    # OTA1 at DC
    table = read_table(folder / "ota1_dc.txt", ["vod", "vinput", "cm"])
    output, gain = incremental_gain(table["vod"], table["vinput"])
    figures["ota1_cm_error_v"] = value_at(table["vod"], table["cm"], 0.0)
    figures["ota1_gain_curve"] = gain_curve(output, gain)
    figures["ota1_gain_db"] = least_gain_db(output, gain, OTA1_WINDOW)

    # OTA1 noise and input capacitance
    spectrum = read_table(folder / "ota1_noise_raw.txt", ["frequency", "inoise_spectrum"])
    frequency, density = spectrum["frequency"], spectrum["inoise_spectrum"]
    white, white_hz = white_level(frequency, density)
    figures["ota1_noise_white_v_rthz"] = white
    figures["ota1_noise_white_hz"] = white_hz
    figures["ota1_noise_1khz_v_rthz"] = density_at(frequency, density, FLICKER_HZ)
    figures["ota1_input_cap_f"] = (positive(noise, "cin_p_f") + positive(noise, "cin_n_f")) / 2
    for phase in ("phase1", "phase2"):
        held = read_table(folder / f"ota1_noise_{phase}.txt", ["frequency", "onoise_spectrum"])
        figures[f"ota1_sampled_{phase}_v"] = math.sqrt(sampled_white(held["frequency"], held["onoise_spectrum"]))
    path = folder / "ota1_noise.txt"
    np.savetxt(path, np.column_stack([frequency, density]), fmt="%.6e",
               header="frequency_hz input_noise_v_rthz", comments="")
    figures["ota1_noise_file"] = str(path)

    # OTA1 settling
    waves = read_wrdata(folder / "ota1_step.txt")
    tau, slew, error = step_figures(column(waves, "time"), column(waves, "vod"))
    figures.update(ota1_tau_s=tau, ota1_slew_v_per_s=slew, ota1_settle_error_v=error)

    # OTA2
    table = read_table(folder / "ota2_dc.txt", ["vod", "vinput"])
    output, gain = incremental_gain(table["vod"], table["vinput"])
    figures["ota2_gain_db"] = least_gain_db(output, gain, OTA2_WINDOW)
    waves = read_wrdata(folder / "ota2_step.txt")
    tau, slew, _ = step_figures(column(waves, "time"), column(waves, "vod"))
    figures.update(ota2_tau_s=tau, ota2_slew_v_per_s=slew)

    figures["blocks_cpu_s"] = float(sum(cpu))
    return figures
