# ---------------------------------------------------------------------------
# test_blocks.py  Known-answer tests of the block figures for the model
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zoomadc import blocks, spice
from zoomadc.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = (CASES / "blocks_netlist.sp").read_text()


# ---------------------------------------------------------------------------
# Capacitor sizes
# ---------------------------------------------------------------------------
def test_reads_sizes_either_way_round_with_continuations():
    assert blocks.mim_sizes(NETLIST, "unit", ("topp", "botp")) == [(5.0, 6.0, 1.0)]
    assert blocks.mim_sizes(NETLIST, "unit", ("botn", "topn")) == [(5.0, 6.0, 1.0)]
    assert blocks.mim_sizes(NETLIST, "unit", ("topp", "botp"), {"units": "2"}) == [(5.0, 6.0, 2.0)]


def test_merges_equal_sizes_and_keeps_the_others():
    sizes = blocks.mim_sizes(NETLIST, "integ", ("outp", "cip"))
    assert blocks.merged(sizes) == [(10.0, 10.0, 2.0), (2.0, 3.0, 4.0)]
    assert blocks.total_area(sizes) == pytest.approx(224.0)
    assert blocks.mim_sizes(NETLIST, "integ", ("outn", "cin")) == [(10.0, 20.0, 1.0)]


def test_counts_instances_with_their_multipliers_and_parameters():
    found = blocks.instances(NETLIST, "array", "unit")
    assert [m for m, _ in found] == [1.0, 1.0, 3.0, 1.0]
    assert found[1][1] == {"units": "2"}
    sizes = [(w, l, m * k) for k, given in found
             for w, l, m in blocks.mim_sizes(NETLIST, "unit", ("topp", "botp"), given)]
    assert blocks.merged(sizes) == [(5.0, 6.0, 7.0)]


@pytest.mark.parametrize("sizes, area", [
    ([(7.0, 7.0, 1.0)], 49.0),
    ([(7.0, 7.0, 4.0)], 49.0),                       # m copies share one draw
    ([(7.0, 7.0, 1.0)] * 4, 196.0),                  # separate instances average
    ([(2.0, 2.0, 3.0), (4.0, 4.0, 1.0)], 28.0 ** 2 / 52.0),
])
def test_matching_area_of_instances_and_copies(sizes, area):
    assert blocks.matching_area(sizes) == pytest.approx(area)


def test_project_units_draw_their_own_mismatch():
    netlist = (ROOT / "circuits" / "dac_in.sp").read_text()
    assert blocks.unit_matching_area(netlist) == pytest.approx(49.0)


@pytest.mark.parametrize("change", ["units=2", "m=2"])
def test_lumped_dac_units_are_refused(tmp_path, change):
    text = (ROOT / "circuits" / "dac31.sp").read_text()
    line = "xi7  inp inn topp topn bp7  bn7  phi1i phi1b vdda vssa dac_in"
    assert line in text
    (tmp_path / "dac31.sp").write_text(text.replace(line, f"{line} {change}"))
    with pytest.raises(MeasureError):
        blocks.unit_matching_area((ROOT / "circuits" / "dac_in.sp").read_text(), tmp_path)


def test_library_holds_one_subcircuit_per_array():
    text = blocks.array_library({"cs_p": [(5.6, 5.6, 31.0)], "cint1_p": [(10.0, 10.0, 2.0), (2.0, 3.0, 4.0)]})
    assert text.splitlines() == [
        ".subckt cs_p a b", "X0 a b sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=31", ".ends cs_p",
        ".subckt cint1_p a b", "X0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2",
        "X1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=3 m=4", ".ends cint1_p"]


@pytest.mark.parametrize("text, subckt, nets", [
    (NETLIST, "missing", ("a", "b")),
    (NETLIST + NETLIST, "integ", ("outp", "cip")),
    (NETLIST, "integ", ("outp", "cin")),
    (".subckt s a b\nx1 a b sky130_fd_pr__cap_mim_m3_1 l=5\n.ends", "s", ("a", "b")),
    (".subckt s a b\nx1 a b sky130_fd_pr__cap_mim_m3_1 w=five l=5\n.ends", "s", ("a", "b")),
    (".subckt s a b\nx1 a b sky130_fd_pr__cap_mim_m3_1 w={size} l=5\n.ends", "s", ("a", "b")),
    (".subckt s a b\nx1 a b sky130_fd_pr__cap_mim_m3_1 w=-5 l=5\n.ends", "s", ("a", "b")),
    (".subckt s a b\nx1 a b sky130_fd_pr__cap_mim_m3_1 w=nan l=5\n.ends", "s", ("a", "b")),
    (".subckt s a b c\nx1 a b c sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends", "s", ("a", "b")),
    ("+ w=5\n.subckt s a b\n.ends", "s", ("a", "b")),
])
def test_refuses_garbled_or_missing_capacitors(text, subckt, nets):
    with pytest.raises(MeasureError):
        blocks.mim_sizes(text, subckt, nets)


def test_refuses_an_array_without_its_cell():
    with pytest.raises(MeasureError):
        blocks.instances(NETLIST, "integ", "unit")


def test_project_arrays_are_found_and_alike_on_both_sides():
    netlist = (ROOT / "circuits" / "dac_in.sp").read_text()
    arrays = blocks.array_sizes(netlist)
    for name in ("cs", "cint1", "csam2", "cadd2", "cint2"):
        assert arrays[f"{name}_p"] == arrays[f"{name}_n"]
    units = len(blocks.instances((ROOT / "circuits" / "dac31.sp").read_text(), "dac31", "dac_in"))
    assert blocks.total_area(arrays["cs_p"]) == pytest.approx(units * blocks.unit_area(netlist))


def test_a_changed_unit_size_reaches_the_dac_array(tmp_path):
    for name in ("dac31", "int1", "int2"):
        (tmp_path / f"{name}.sp").write_text((ROOT / "circuits" / f"{name}.sp").read_text())
    netlist = (ROOT / "circuits" / "dac_in.sp").read_text()
    drawn = blocks.array_sizes(netlist, tmp_path)
    small = blocks.array_sizes(netlist.replace("w=7 l=7", "w=4 l=4"), tmp_path)
    ratio = blocks.total_area(small["cs_p"]) / blocks.total_area(drawn["cs_p"])
    assert ratio == pytest.approx(16 / 7 ** 2)
    assert small["cint1_p"] == drawn["cint1_p"]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def test_every_template_is_filled(tmp_path):
    values = blocks.step_values(blocks.OTA1_STEPS, 31 / 21)
    for template in blocks.DECKS:
        deck = blocks.write_deck(tmp_path, template, ["header.spice"], values)
        lines = deck.read_text().splitlines()
        assert lines[1] == ".include header.spice"
        assert "@" not in deck.read_text()


STAND_IN = """
.param vdd=1.8 vcm=0.9
.subckt dac_in inp inn topp topn botp botn phi1 phi1b vdda vssa units=1
rp inp botp {1k/units}
rn inn botn {1k/units}
cp botp topp {1p*units}
cn botn topn {1p*units}
.ends dac_in
.subckt bias ibias vcmo ib2 vbp vcp vcn vbn vdda vssa
r1 ibias 0 1k
r2 vcmo 0 1k
r3 vbp 0 1k
r4 vcp 0 1k
r5 vcn 0 1k
r6 vbn 0 1k
r7 ib2 0 1k
.ends bias
.subckt ota1 inp inn outp outn cmfb tail vcmo vbp vcp vcn vbn
+ phi1 phi1b phi2 phi2b rst rstb pre preb vdda vssa
gp outp 0 inn 0 1m
gn outn 0 inp 0 1m
rt tail 0 1k
.ends ota1
"""


def test_caps_deck_reads_capacitance_and_tracking_lag(tmp_path):
    # Every array 1 pF, a 1 mS transconductor per side for OTA1, and 31
    # units of 1 pF behind 1 kOhm: the summing nodes stand off by Cs/gm =
    # 31 ns times the slope, and the bottom plates trail by 1 ns.
    names = [f"{name}_{side}" for name in ("cs", "cint1", "csam2", "cadd2", "cint2") for side in "pn"]
    library = tmp_path / "arrays.spice"
    library.write_text("".join(f".subckt {name} a b\nc1 a b 1p\n.ends {name}\n" for name in names))
    cells = tmp_path / "cells.spice"
    cells.write_text(STAND_IN)
    deck = blocks.write_deck(tmp_path, "blocks_caps", [cells, library])
    (log,), _ = spice.run_many([deck])
    assert blocks.positive(log, "cs_p_f") == pytest.approx(1e-12, rel=1e-3)
    assert blocks.positive(log, "cint2_n_f") == pytest.approx(1e-12, rel=1e-3)
    assert blocks.positive(log, "ota1_track_s") == pytest.approx(31e-9, rel=0.01)
    assert blocks.positive(log, "dac_bottom_lag_s") == pytest.approx(1e-9, rel=0.01)


def test_a_marker_without_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.write_deck(tmp_path, "blocks_ota1_step", ["header.spice"], {"t1": 1e-9})


def test_steps_move_the_output_up_then_down():
    values = blocks.step_values((0.02, 0.3), 1.5)
    assert values["small"] == pytest.approx(-0.02 / 1.5)
    assert values["large"] == pytest.approx(0.2)
    assert values["t1"] < values["t2"] < values["t3"] < values["tstop"]


# ---------------------------------------------------------------------------
# Logs and tables
# ---------------------------------------------------------------------------
def test_takes_an_echoed_figure():
    assert blocks.figure("cs_p_f = 2.05e-12\ncs_n_f = 2.04e-12\n", "cs_n_f") == 2.04e-12


@pytest.mark.parametrize("log", ["", "cin_p_f = nan\n", "cin_p_f = 1.2.3\n", "cin_p_f = \n",
                                 "cin_p_f = 1e-13\ncin_p_f = 1e-13\n"])
def test_refuses_a_missing_or_garbled_figure(log):
    with pytest.raises(MeasureError):
        blocks.figure(log, "cin_p_f")


def test_refuses_a_negative_capacitance():
    with pytest.raises(MeasureError):
        blocks.positive("cs_p_f = -2e-12\n", "cs_p_f")


def test_reads_named_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep vod vinput\n-0.1 -0.2 -1e-4\n0.1 0.2 1e-4\n")
    table = blocks.read_table(path, ["vinput", "vod"])
    assert list(table["vod"]) == [-0.2, 0.2]
    assert list(table["vinput"]) == [-1e-4, 1e-4]


@pytest.mark.parametrize("text", ["", "vod vinput\n1 2\n3 x\n", "vod vinput\n1 2\n3 nan\n", "vod vinput\n1 2\n",
                                  "vod vinput\n1 2\n3 4 5\n", "vod other\n1 2\n3 4\n"])
def test_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        blocks.read_table(path, ["vod", "vinput"])


def test_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_table(tmp_path / "none.txt", ["vod"])


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------
def sweep(gain):
    """Output and input error of an amplifier whose gain follows gain(output)."""
    output = np.linspace(-0.8, 0.8, 65)
    middle = (output[1:] + output[:-1]) / 2
    error = np.concatenate([[0.0], np.cumsum(np.diff(output) / gain(middle))])
    return output, error


@pytest.mark.parametrize("gain", [1000.0, 2000.0])
def test_gain_of_a_linear_amplifier(gain):
    output, error = sweep(lambda v: gain + 0 * v)
    middle, found = blocks.incremental_gain(output, error)
    assert np.allclose(found, gain)
    assert blocks.least_gain_db(middle, found, 0.3) == pytest.approx(20 * math.log10(gain))


def test_gain_curve_stops_below_a_tenth_of_its_peak():
    output, error = sweep(lambda v: 1000 * np.exp(-(v / 0.4) ** 2))
    curve = blocks.gain_curve(*blocks.incremental_gain(output, error))
    gains = [gain for _, gain in curve]
    assert min(gains) >= 100
    assert max(gains) == pytest.approx(1000, rel=1e-3)
    edge = 0.4 * math.sqrt(math.log(10))
    assert curve[0][0] == pytest.approx(-edge, abs=0.03)
    assert curve[-1][0] == pytest.approx(edge, abs=0.03)


@pytest.mark.parametrize("slope", [200.0, -200.0])
def test_least_gain_at_either_edge(slope):
    x = np.linspace(-0.5, 0.5, 11) + 0.025
    assert blocks.least_in_window(x, 1000 + slope * x, 0.3) == pytest.approx(940)


def test_least_gain_at_an_inner_dip():
    x = np.linspace(-0.5, 0.5, 11)
    y = np.full(x.size, 1000.0)
    y[6] = 500
    assert blocks.least_in_window(x, y, 0.3) == 500


@pytest.mark.parametrize("x", [np.linspace(-0.2, 0.5, 8), np.linspace(-0.5, 0.2, 8), np.linspace(0.5, -0.5, 11)])
def test_least_gain_refuses_a_short_or_falling_curve(x):
    with pytest.raises(MeasureError):
        blocks.least_in_window(x, np.ones(x.size), 0.3)


def test_gain_refuses_a_sweep_that_folds_back():
    with pytest.raises(MeasureError):
        blocks.incremental_gain([0.0, 0.2, 0.1, 0.3], [0.0, 1e-4, 2e-4, 3e-4])
    with pytest.raises(MeasureError):
        blocks.incremental_gain([0.0, 0.1, 0.2], [0.0, 1e-4, 1e-4])
    with pytest.raises(MeasureError):
        blocks.least_gain_db([-0.4, 0.0, 0.4], [-5.0, 10.0, 10.0], 0.3)


def test_common_mode_error_at_zero_output():
    assert blocks.value_at([-0.2, 0.2], [1e-3, 3e-3], 0.0) == pytest.approx(2e-3)
    with pytest.raises(MeasureError):
        blocks.value_at([0.1, 0.2], [1e-3, 3e-3], 0.0)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def spectrum(white, corner=3e4, rise=1e8):
    frequency = np.logspace(2, 8, 61)
    density = white * np.sqrt(1 + corner / frequency + (frequency / rise) ** 2)
    return frequency, density


@pytest.mark.parametrize("white", [10e-9, 20e-9])
def test_white_level_of_a_flicker_and_rising_spectrum(white):
    level, where = blocks.white_level(*spectrum(white))
    assert level == pytest.approx(white, rel=0.01)
    assert 1e5 < where < 3e7


@pytest.mark.parametrize("low", [True, False])
def test_white_level_takes_the_least_point_either_side(low):
    frequency = np.logspace(4, 7, 7)
    density = np.full(7, 12e-9)
    density[1 if low else 5] = 10e-9
    assert blocks.white_level(frequency, density) == (10e-9, frequency[1 if low else 5])


def test_white_level_refuses_an_empty_band_or_a_zero():
    with pytest.raises(MeasureError):
        blocks.white_level([1e2, 1e3], [1e-8, 1e-8])
    with pytest.raises(MeasureError):
        blocks.white_level([1e5, 1e6], [0.0, 1e-8])


def test_sampled_white_of_a_one_pole_spectrum():
    # a white density through one pole holds density^2 x (pi/2) x pole
    frequency = np.geomspace(100.0, 1e10, 2001)
    density = 1e-8 / np.sqrt(1 + (frequency / 1e7) ** 2)
    assert blocks.sampled_white(frequency, density) == pytest.approx(1e-16 * math.pi / 2 * 1e7, rel=0.01)


def test_sampled_white_leaves_out_flicker_noise():
    frequency = np.geomspace(100.0, 1e10, 2001)
    white = 1e-8 / np.sqrt(1 + (frequency / 1e7) ** 2)
    # a flicker corner of 30 kHz, as OTA1 has
    flicker = np.sqrt(white ** 2 + 1e-16 * 3e4 / frequency)
    assert blocks.sampled_white(frequency, flicker) == pytest.approx(blocks.sampled_white(frequency, white), rel=0.02)


@pytest.mark.parametrize("frequency, density", [
    (np.geomspace(100.0, 1e5, 50), np.full(50, 1e-8)),
    (np.geomspace(100.0, 1e9, 50), np.concatenate([np.full(49, 1e-8), [0.0]])),
    (np.geomspace(100.0, 1e9, 50)[::-1], np.full(50, 1e-8)),
    (np.geomspace(100.0, 1e9, 50), np.full(49, 1e-8)),
])
def test_sampled_white_refuses_a_short_or_garbled_spectrum(frequency, density):
    with pytest.raises(MeasureError):
        blocks.sampled_white(frequency, density)


def test_density_at_1khz_on_a_power_law():
    frequency = np.logspace(2, 5, 6)
    assert blocks.density_at(frequency, 1e-6 / np.sqrt(frequency), 1e3) == pytest.approx(1e-6 / math.sqrt(1e3))
    with pytest.raises(MeasureError):
        blocks.density_at(np.logspace(4, 6, 5), np.ones(5), 1e3)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
TIME = np.linspace(0, 1.22e-6, 4881)


def exponential(start, size, tau, time=TIME):
    after = np.clip(time - start, 0, None)
    return size * (1 - np.exp(-after / tau))


@pytest.mark.parametrize("tau, size", [(10e-9, 0.02), (20e-9, 0.02), (10e-9, -0.02)])
def test_tau_of_an_exponential(tau, size):
    value = 0.1 + exponential(100e-9, size, tau)
    assert blocks.settling_tau(TIME, value, 100e-9, 500e-9) == pytest.approx(tau, rel=1e-3)


def test_tau_is_fitted_on_the_tail_after_a_fast_pole():
    value = exponential(100e-9, 0.02, 15e-9) - exponential(100e-9, 0.01, 1e-9) + 0.01 * (TIME > 100e-9)
    assert blocks.settling_tau(TIME, value, 100e-9, 500e-9) == pytest.approx(15e-9, rel=0.02)


def test_tau_refuses_a_flat_or_instant_step():
    with pytest.raises(MeasureError):
        blocks.settling_tau(TIME, np.zeros(TIME.size), 100e-9, 500e-9)
    with pytest.raises(MeasureError):
        blocks.settling_tau(TIME, 0.02 * (TIME > 100e-9), 100e-9, 500e-9)


@pytest.mark.parametrize("slope", [1e7, 2e7, -1e7])
def test_greatest_slope_of_a_ramp(slope):
    value = np.clip(slope * (TIME - 100e-9), -0.2, 0.2) * (TIME > 100e-9)
    assert blocks.greatest_slope(TIME, value, 100e-9, 500e-9) == pytest.approx(abs(slope), rel=1e-6)


def test_greatest_slope_ignores_a_kick_the_wrong_way():
    value = np.where(TIME < 110e-9, -5e7 * np.clip(TIME - 100e-9, 0, None), -0.5 + 1e7 * (TIME - 110e-9))
    value = np.clip(value, -0.5, 0.2)
    assert blocks.greatest_slope(TIME, value, 100e-9, 500e-9) == pytest.approx(1e7, rel=1e-6)


def test_settle_error_of_an_exponential_and_an_overshoot():
    value = exponential(100e-9, 0.2, 30e-9)
    assert blocks.settle_error(TIME, value, 100e-9, 90e-9, 900e-9) == pytest.approx(0.2 * math.exp(-3), rel=1e-3)
    overshoot = value + 0.01 * np.exp(-((TIME - 190e-9) / 5e-9) ** 2)
    assert blocks.settle_error(TIME, overshoot, 100e-9, 90e-9, 900e-9) == pytest.approx(
        0.2 * math.exp(-3) - 0.01, rel=1e-3)
    with pytest.raises(MeasureError):
        blocks.settle_error(TIME, value, 100e-9, 900e-9, 900e-9)


def three_steps(fall_slew, rise_slew, fall_tau, rise_tau):
    """The stimulus of the step decks: +20 mV, then -214 mV and +214 mV, slewing then settling."""
    times = blocks.STEP_TIMES
    value = exponential(times["t1"], 0.02, 10e-9)
    for start, size, slew, tau in ((times["t2"], -0.214, fall_slew, fall_tau),
                                   (times["t3"], 0.214, rise_slew, rise_tau)):
        ramp = np.clip(slew * (TIME - start), 0, abs(size) / 2) * (TIME > start)
        reach = start + abs(size) / 2 / slew
        value += math.copysign(1, size) * (ramp + exponential(reach, abs(size) / 2, tau))
    return value


@pytest.mark.parametrize("fall, rise", [(1e7, 2e7), (2e7, 1e7)])
def test_step_figures_take_the_lesser_slew_either_way(fall, rise):
    tau, slew, _ = blocks.step_figures(TIME, three_steps(fall, rise, 20e-9, 20e-9))
    assert tau == pytest.approx(10e-9, rel=1e-3)
    assert slew == pytest.approx(1e7, rel=1e-3)


@pytest.mark.parametrize("fall, rise", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_step_figures_take_the_worse_error_either_way(fall, rise):
    _, _, error = blocks.step_figures(TIME, three_steps(2e7, 2e7, fall, rise))
    reach = 0.107 / 2e7
    segment = blocks.STEP_TIMES["t3"] - blocks.STEP_TIMES["t2"]
    left = 0.107 * (math.exp(-(blocks.PHASE - reach) / 40e-9) - math.exp(-(segment - reach) / 40e-9))
    assert error == pytest.approx(left, rel=1e-3)


# ---------------------------------------------------------------------------
# Entry points
# ---------------------------------------------------------------------------
def test_characterise_refuses_a_missing_temperature_or_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(MeasureError):
        blocks.characterise(tmp_path, tmp_path / "header.spice", netlist, {})
    with pytest.raises(MeasureError):
        blocks.characterise(tmp_path, tmp_path / "header.spice", tmp_path / "none.spice", {"SIGNOFF_TEMP": "27"})


def test_model_bench_fails_without_its_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
