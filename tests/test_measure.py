# ---------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the converter measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from zoomadc import measure
from zoomadc.measure import MeasureError

VREF = 0.8
LSB = 1.6 / 31


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------
def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path, " time  v(a)  V(B)\n0 1 2\n1e-9 3 4\n")
    waves = measure.read_wrdata(path)
    assert list(waves["v(b)"]) == [2, 4]
    assert list(measure.column(waves, "V(A)")) == [1, 3]


@pytest.mark.parametrize("text", [
    "",
    "v(a) time\n0 1\n1 2\n",
    "time v(a)\n0 1\n1 x\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n0 1\n0 2\n",
    "time v(a)\n0 1\n1 nan\n",
    "time v(a)\n0 1\n",
])
def test_refuses_garbled_files(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, text))


def test_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(2)}, "v(x)")


# ---------------------------------------------------------------------------
# Edges and sampling
# ---------------------------------------------------------------------------
def test_crossings_tell_edges_apart():
    time = np.arange(0.0, 10.0, 1.0)
    value = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    assert list(measure.crossings(time, value, 0.5, "rise")) == [1.5, 5.5]
    assert list(measure.crossings(time, value, 0.5, "fall")) == [3.5, 7.5]
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5, "both")


def test_decode_bus_msb_first_and_refuses_midlevels():
    time = np.array([0.0, 1.0, 2.0])
    high, low = np.full(3, 1.8), np.zeros(3)
    assert list(measure.decode_bus(time, [high, low, low], [0.5], 1.8)) == [4]
    assert list(measure.decode_bus(time, [low, low, high], [0.5], 1.8)) == [1]
    with pytest.raises(MeasureError):
        measure.decode_bus(time, [np.full(3, 0.9)], [0.5], 1.8)
    with pytest.raises(MeasureError):
        measure.decode_bus(time, [high], [3.0], 1.8)


# ---------------------------------------------------------------------------
# Zoom levels and straddle
# ---------------------------------------------------------------------------
def test_levels_span_full_scale():
    assert measure.level(0, VREF) == pytest.approx(-0.8)
    assert measure.level(31, VREF) == pytest.approx(0.8)
    assert measure.lsb(VREF) == pytest.approx(LSB)


def test_straddle_margin_of_centred_input_is_one_and_a_half():
    k = 20
    vin = measure.level(k, VREF) + 0.5 * LSB
    assert measure.straddle_margins([vin], [k], VREF)[0] == pytest.approx(1.5)


def test_straddle_margin_takes_the_nearer_reference_from_either_side():
    k = 10
    low = measure.level(k - 1, VREF) + 0.25 * LSB
    high = measure.level(k + 2, VREF) - 0.25 * LSB
    margins = measure.straddle_margins([low, high], [k, k], VREF)
    assert list(margins) == pytest.approx([0.25, 0.25])
    assert list(measure.straddle_margins([high, low], [k, k], VREF)) == pytest.approx([0.25, 0.25])


def test_straddle_margin_goes_negative_outside():
    k = 5
    vin = measure.level(k + 2, VREF) + 0.5 * LSB
    assert measure.straddle_margins([vin], [k], VREF)[0] == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        measure.straddle_margins([vin, vin], [k], VREF)


# ---------------------------------------------------------------------------
# Decimation
# ---------------------------------------------------------------------------
def test_sinc2_window_is_triangular_with_unit_sum():
    weights = measure.sinc2_weights(32)
    assert weights.size == 32
    assert weights.sum() == pytest.approx(1.0)
    assert weights[0] == pytest.approx(weights[-1])
    assert weights[15] == pytest.approx(16 * weights[0])


def test_dc_error_of_alternating_codes():
    vin = measure.level(24.5, VREF)
    dout = [23, 26] * 24
    error = measure.dc_error_lsb(vin, dout, VREF)
    assert error == pytest.approx(0.0, abs=1e-12)
    assert measure.dc_error_lsb(vin + 0.1 * LSB, dout, VREF) == pytest.approx(0.1)
    assert measure.dc_error_lsb(vin - 0.1 * LSB, dout, VREF) == pytest.approx(-0.1)


def test_dc_error_uses_only_the_last_window():
    vin = measure.level(10, VREF)
    dout = [31] * 16 + [10] * 32
    assert measure.dc_error_lsb(vin, dout, VREF) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        measure.dc_error_lsb(vin, [10] * 31, VREF)
    with pytest.raises(MeasureError):
        measure.dc_error_lsb(vin, [32] * 32, VREF)


def ideal_first_integrator(vin, dout, a1=31 / 21):
    return a1 * (vin - measure.level(np.asarray(dout), VREF))


def test_corrected_error_of_an_ideal_loop_is_zero():
    vin = measure.level(17.3, VREF)
    dout = [16, 19, 17, 18, 15, 19, 17, 17, 18, 16, 19, 19]
    steps = ideal_first_integrator(vin, dout)
    error, window = measure.corrected_dc_error_lsb(vin, dout, steps, VREF, 31 / 21)
    assert error == pytest.approx(0.0, abs=1e-12)
    assert abs(window) > 0.02


def test_corrected_error_sees_a_wrong_gain_or_sign():
    vin = measure.level(12.6, VREF)
    dout = [11, 14, 12, 13, 12, 14, 11, 13]
    steps = ideal_first_integrator(vin, dout)
    _, window = measure.corrected_dc_error_lsb(vin, dout, steps, VREF, 31 / 21)
    half, _ = measure.corrected_dc_error_lsb(vin, dout, steps, VREF, 2 * 31 / 21)
    flipped, _ = measure.corrected_dc_error_lsb(vin, dout, -steps, VREF, 31 / 21)
    assert half == pytest.approx(window / 2)
    assert flipped == pytest.approx(2 * window)
    offset, _ = measure.corrected_dc_error_lsb(vin + 0.1 * LSB, dout, steps, VREF, 31 / 21)
    assert offset == pytest.approx(0.1)


def test_corrected_error_refuses_garbled_inputs():
    with pytest.raises(MeasureError):
        measure.corrected_dc_error_lsb(0.0, [15, 16], [0.0], VREF, 31 / 21)
    with pytest.raises(MeasureError):
        measure.corrected_dc_error_lsb(0.0, [15, 16, 32, 15], np.zeros(4), VREF, 31 / 21)
    with pytest.raises(MeasureError):
        measure.corrected_dc_error_lsb(0.0, [15, 16, 15], np.zeros(3), VREF, 31 / 21)
    with pytest.raises(MeasureError):
        measure.corrected_dc_error_lsb(0.0, [15, 16, 15, 16], [0, np.nan, 0, 0], VREF, 31 / 21)


# ---------------------------------------------------------------------------
# Power and margins
# ---------------------------------------------------------------------------
def test_mean_power_of_a_square_current():
    time = np.linspace(0.0, 4.0, 4001)
    current = np.where(time < 2.0, 1e-6, 3e-6)
    voltage = np.full_like(time, 1.8)
    assert measure.mean_power(time, current, voltage, 0.0, 4.0) == pytest.approx(3.6e-6, rel=1e-3)
    assert measure.mean_power(time, current, voltage, 2.5, 4.0) == pytest.approx(5.4e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.mean_power(time, current, voltage, 1.0, 5.0)


def test_least_setup_in_both_orders():
    assert measure.least_setup([1.0, 5.0], [3.0, 6.0]) == pytest.approx(1.0)
    assert measure.least_setup([5.0, 1.0], [6.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.least_setup([7.0], [3.0, 6.0])


def test_dbfs_amplitude():
    assert measure.dbfs_amplitude(0.0, VREF) == pytest.approx(0.8)
    assert measure.dbfs_amplitude(-6.0206, VREF) == pytest.approx(0.4, rel=1e-4)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def test_settle_count_finds_the_last_excursion():
    values = [0.5, 0.71, 0.69, 0.75, 0.71, 0.70, 0.72, 0.71]
    assert measure.settle_count(values, 0.71, 0.02) == 4
    assert measure.settle_count([0.70, 0.72, 0.71, 0.71], 0.71, 0.02) == 0
    assert measure.settle_count([0.9, 0.70, 0.72], 0.71, 0.02, hold=2) == 1


def test_settle_count_refuses_an_unsettled_or_empty_run():
    with pytest.raises(MeasureError):
        measure.settle_count([0.71, 0.71, 0.9], 0.71, 0.02)
    # alternate samples outside, the last one inside by chance
    with pytest.raises(MeasureError):
        measure.settle_count([0.71, 0.74, 0.71, 0.74, 0.71, 0.74, 0.71], 0.71, 0.02)
    with pytest.raises(MeasureError):
        measure.settle_count([], 0.71, 0.02)


# ---------------------------------------------------------------------------
# Setup of the unit selection before phi2
# ---------------------------------------------------------------------------
def setup_waves():
    """Two sel lines and phi2 on a 1 ns grid: a rises at 2.5, b falls at 6.5, phi2 rises at 4.5 and 9.5."""
    time = np.arange(0.0, 11.0)
    a = np.where(time >= 3.0, 1.0, 0.0)
    b = np.where(time >= 7.0, 0.0, 1.0)
    phi2 = np.where((time >= 5.0) & (time < 8.0) | (time >= 10.0), 1.0, 0.0)
    return {"time": time, "v(a)": a, "v(b)": b, "v(phi2)": phi2}


def test_sel_setup_takes_both_edges():
    waves = setup_waves()
    # a rises 2.0 before phi2 at 4.5; b falls 3.0 before phi2 at 9.5
    assert measure.sel_setup(waves, ["v(a)", "v(b)"], "v(phi2)", 1.0, 0.0) == pytest.approx(2.0)
    assert measure.sel_setup(waves, ["v(b)", "v(a)"], "v(phi2)", 1.0, 0.0) == pytest.approx(2.0)
    assert measure.sel_setup(waves, ["v(b)"], "v(phi2)", 1.0, 0.0) == pytest.approx(3.0)


def test_sel_setup_skips_changes_before_start():
    waves = setup_waves()
    assert measure.sel_setup(waves, ["v(a)", "v(b)"], "v(phi2)", 1.0, 4.0) == pytest.approx(3.0)


def test_sel_setup_missing_line_fails():
    with pytest.raises(MeasureError):
        measure.sel_setup(setup_waves(), ["v(c)"], "v(phi2)", 1.0, 0.0)


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------
def test_peak_error_in_both_directions():
    transistors = np.array([0.05, -0.10, 0.08])
    assert measure.peak_error_pct(np.array([0.02, -0.11, 0.0]), transistors) == pytest.approx(10.0)
    assert measure.peak_error_pct(np.array([0.02, 0.09, 0.0]), transistors) == pytest.approx(10.0)
    # the peak is taken by magnitude, wherever it falls
    assert measure.peak_error_pct(np.array([0.20, 0.0, 0.0]), transistors) == pytest.approx(100.0)


def test_peak_error_refuses_bad_records():
    with pytest.raises(MeasureError):
        measure.peak_error_pct(np.array([]), np.array([]))
    with pytest.raises(MeasureError):
        measure.peak_error_pct(np.array([0.1, 0.2]), np.array([0.1]))
    with pytest.raises(MeasureError):
        measure.peak_error_pct(np.array([0.1]), np.array([0.0]))
    with pytest.raises(MeasureError):
        measure.peak_error_pct(np.array([np.nan]), np.array([0.1]))


# ---------------------------------------------------------------------------
# Sampling instant of the straddle
# ---------------------------------------------------------------------------
def held_input(spike):
    """Two 500 ns periods: phi1e falls at 251 ns, the input ramps and spikes 2 ns later."""
    time = np.arange(0.0, 1000e-9, 0.1e-9)
    phase = np.where((time % 500e-9 > 8e-9) & (time % 500e-9 < 251e-9), 1.8, 0.0)
    vin = 1e5 * time
    vin = vin + spike * ((time % 500e-9 > 252.5e-9) & (time % 500e-9 < 254e-9))
    return time, vin, phase


def test_sampled_at_phi1e_fall_misses_the_spike():
    time, vin, phase = held_input(spike=0.05)
    held = measure.sampled_at_falls(time, vin, phase, np.array([0.0, 500e-9]), 1.8, 500e-9)
    assert held == pytest.approx(1e5 * np.array([251e-9, 751e-9]), abs=2e-5)
    # the same record read at the rise takes the value 243 ns earlier
    rises = measure.sampled_at_falls(time, vin, 1.8 - phase, np.array([0.0, 500e-9]), 1.8, 500e-9)
    assert not np.allclose(rises, held, atol=1e-3)


def test_sampled_at_falls_needs_one_fall_a_period():
    time, vin, phase = held_input(spike=0.0)
    with pytest.raises(MeasureError):
        measure.sampled_at_falls(time, vin, np.zeros_like(phase), np.array([0.0]), 1.8, 500e-9)
    doubled = phase.copy()
    doubled[(time > 100e-9) & (time < 101e-9)] = 0.0
    with pytest.raises(MeasureError):
        measure.sampled_at_falls(time, vin, doubled, np.array([0.0]), 1.8, 500e-9)


def test_one_per_period_takes_the_event_inside_each_period():
    events = np.array([3e-9, 504e-9, 1007e-9])
    found = measure.one_per_period(events, np.array([0.0, 500e-9, 1000e-9]), 500e-9, "edges")
    assert found == pytest.approx(events)
    # the same events against edges a period later are one short
    with pytest.raises(MeasureError):
        measure.one_per_period(events, np.array([500e-9, 1000e-9, 1500e-9]), 500e-9, "edges")


def test_one_per_period_refuses_two_events_or_none():
    with pytest.raises(MeasureError):
        measure.one_per_period(np.array([3e-9, 9e-9]), np.array([0.0]), 500e-9, "edges")
    with pytest.raises(MeasureError):
        measure.one_per_period(np.array([]), np.array([0.0]), 500e-9, "edges")
