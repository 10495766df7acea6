# ---------------------------------------------------------------------------
# test_converter.py  Known-answer tests of period reading and ngspice runs
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from zoomadc import converter, spice
from zoomadc.measure import MeasureError

SUPPLY = 1.8


def clock_waves(periods, codes=None, step=1e-9):
    time = np.arange(0.0, periods * converter.PERIOD, step)
    phase = np.mod(time, converter.PERIOD)
    waves = {"time": time, "v(clk)": np.where((phase > 1e-9) & (phase < 251e-9), SUPPLY, 0.0)}
    codes = codes if codes is not None else [0] * periods
    index = np.minimum((time // converter.PERIOD).astype(int), periods - 1)
    value = np.array(codes)[index]
    # a code appears 100 ns after its rising edge
    value = np.where(phase >= 100e-9, value, np.roll(value, int(converter.PERIOD / step)))
    for bit in range(5):
        waves[f"v(dout{bit})"] = SUPPLY * ((value >> bit) & 1).astype(float)
    return waves


def test_rising_edges_are_one_period_apart():
    edges = converter.rising_edges(clock_waves(6), SUPPLY)
    assert edges.size == 6
    assert edges[0] == pytest.approx(1.9e-9, abs=1e-9)
    assert np.allclose(np.diff(edges), converter.PERIOD)


def test_rising_edges_refuse_a_wrong_clock():
    waves = clock_waves(6)
    fast = np.mod(waves["time"], 400e-9) < 200e-9
    waves["v(clk)"] = np.where(fast, SUPPLY, 0.0)
    with pytest.raises(MeasureError):
        converter.rising_edges(waves, SUPPLY)
    waves["v(clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        converter.rising_edges(waves, SUPPLY)


def test_period_codes_read_each_period_after_its_edge():
    codes = [3, 17, 30, 1, 12, 25]
    waves = clock_waves(6, codes)
    edges = converter.rising_edges(waves, SUPPLY)
    read = converter.period_codes(waves, converter.dout_names(), SUPPLY, edges)
    assert list(read) == codes


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_spice_run_gives_a_known_rc_answer(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nv1 a 0 pulse(0 1 0 1n)\nr1 a b 1k\nc1 b 0 1n\n.tran 10n 5u\n.control\nset num_threads=1\nrun\n"
                    "meas tran tau when v(b)=0.6321 rise=1\n.endc\n.end\n")
    text, cpu = spice.run(deck)
    assert spice.measured(text, "tau") == pytest.approx(1e-6, rel=0.02)
    assert cpu >= 0.0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_spice_run_fails_on_a_broken_deck(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nv1 a 0 1\nr1 a b nomodel_value\nx1 a b missing\n.tran 10n 1u\n.end\n")
    with pytest.raises(MeasureError):
        spice.run(deck)


def test_measured_needs_exactly_one_line():
    assert spice.measured("tau = 1.5e-06 targ= 1\n", "tau") == pytest.approx(1.5e-6)
    with pytest.raises(MeasureError):
        spice.measured("no measure here\n", "tau")
    with pytest.raises(MeasureError):
        spice.measured("tau = 1\ntau = 2\n", "tau")


def test_kit_cells_are_found_and_taken_once(tmp_path):
    library = tmp_path / "lib.spice"
    library.write_text(".subckt cell_a a y\nr1 a y 1\n.ends\n.subckt cell_b a y\nr1 a y 2\n.ends\n"
                       ".subckt cell_a a y\nr1 a y 3\n.ends\n")
    text = spice.subcircuits(library, ["CELL_A"])
    assert text.count(".subckt") == 1 and "r1 a y 1" in text and "cell_b" not in text
    with pytest.raises(MeasureError):
        spice.subcircuits(library, ["cell_c"])


def test_cells_used_lists_kit_cells():
    texts = ["x1 a vssd vssd vddd vddd y sky130_fd_sc_hd__inv_1\n", "x2 a b SKY130_FD_SC_HD__BUF_2 $ note\n"]
    assert spice.cells_used(texts) == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_run_many_keeps_order_and_fails_on_any(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("* good\nv1 a 0 pulse(0 2 0 1n)\nr1 a b 1k\nc1 b 0 1n\n.tran 10n 5u\n.control\nset num_threads=1\nrun\n"
                    "meas tran tau when v(b)=1.2642 rise=1\n.endc\n.end\n")
    other = tmp_path / "other.sp"
    other.write_text(good.read_text().replace("r1 a b 1k", "r1 a b 2k"))
    texts, cpu = spice.run_many([other, good])
    assert spice.measured(texts[0], "tau") == pytest.approx(2e-6, rel=0.02)
    assert spice.measured(texts[1], "tau") == pytest.approx(1e-6, rel=0.02)
    assert len(cpu) == 2
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\nx1 a b missing\n.tran 10n 1u\n.end\n")
    with pytest.raises(MeasureError):
        spice.run_many([good, bad])


def test_simulated_time_is_the_last_reference_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\n Reference value :  1.00000e-06\r Reference value :  2.50000e-06\r")
    assert spice.simulated(log) == pytest.approx(2.5e-6)
    log.write_text("Circuit: x\n")
    assert spice.simulated(log) == 0.0
    assert spice.simulated(tmp_path / "none.log") == 0.0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_run_many_reports_progress_while_running(tmp_path):
    deck = tmp_path / "slow.sp"
    deck.write_text("* slow\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.tran 1n 600u\n.control\nset num_threads=1\n"
                    "run\n.endc\n.end\n")
    seen = []
    spice.run_many([deck], progress=lambda decks: seen.append([spice.simulated(d.with_suffix(".log")) for d in decks]),
                   every=0.2)
    assert seen and all(len(times) == 1 for times in seen)
    assert max(times[0] for times in seen) > 0.0


def test_progress_init_keeps_all_but_norefvalue(tmp_path, monkeypatch):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff))
    spice.progress_init(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hsa\n"
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    with pytest.raises(MeasureError):
        spice.progress_init(tmp_path)


# ---------------------------------------------------------------------------
# Held values
# ---------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent


def hold_waves(y2, y1, pair_error, csam2_error, step=0.05e-9):
    """Three periods in which int2's and int1's outputs run off after phi2e, as OTA1 does.

    clk rises 1 ns into each period, phi2e falls 1 ns later, phi2 at 4 ns and
    clkf rises at 8 ns. Each period's settled values arrive 300 ns into the
    period before, and run off at 5 mV/ns for 10 ns after phi2e. The pair
    holds y2 plus pair_error from phi2e on; Csam2 holds y1 plus csam2_error,
    then jumps 50 mV at phi2's fall.
    """
    time = np.arange(0.0, 3 * converter.PERIOD, step)
    phase = np.mod(time, converter.PERIOD)
    index = (time // converter.PERIOD).astype(int) + (phase > 300e-9)
    waves = {"time": time,
             "v(clk)": np.where((phase > 1e-9) & (phase < 251e-9), SUPPLY, 0.0),
             "v(phi2e)": np.where((phase < 2e-9) | (phase > 258e-9), SUPPLY, 0.0),
             "v(phi2)": np.where((phase < 4e-9) | (phase > 258e-9), SUPPLY, 0.0),
             "v(clkf)": np.where((phase > 8e-9) & (phase < 262e-9), SUPPLY, 0.0)}
    holding = (phase > 2e-9) & (phase < 258e-9)
    runoff = np.where(phase < 100e-9, 5e6 * np.clip(phase - 2e-9, 0.0, 10e-9), 0.0)

    def padded(values):
        return np.append(values, values[-1])[index]

    second, first = padded(y2) + runoff, padded(y1) - runoff
    waves["v(y2p)"], waves["v(y2n)"] = 0.9 + second / 2, 0.9 - second / 2
    waves["v(y1p)"], waves["v(y1n)"] = 0.75 + first / 2, 0.75 - first / 2
    held = np.where(holding, padded(y2) + padded(pair_error), second)
    waves["v(xfine.hp)"], waves["v(xfine.hn)"] = 0.9 + held / 2, 0.9 - held / 2
    on_csam2 = np.where(holding, padded(y1) + padded(csam2_error), first)
    on_csam2 = on_csam2 + np.where(holding & (phase > 4e-9), 0.05, 0.0)
    waves["v(xint2.lp)"], waves["v(xint2.ln)"] = 0.75 + on_csam2 / 2, 0.75 - on_csam2 / 2
    waves["v(xint2.rp)"] = waves["v(xint2.rn)"] = np.full_like(time, 0.75)
    return waves


def edges_of(waves):
    return converter.rising_edges(waves, SUPPLY)[:2]


def test_held_values_give_the_errors_of_both_holds():
    y2, y1 = [0.1, -0.2, 0.05], [0.3, -0.1, 0.2]
    waves = hold_waves(y2, y1, [0.001, -0.003, 0.0], [-0.0005, 0.0002, 0.0])
    held = converter.held_values(waves, SUPPLY, edges_of(waves), ["xfine.hp", "xfine.hn"])
    assert held["y2"] == pytest.approx(y2[:2], abs=1e-6)
    assert held["y1"] == pytest.approx(y1[:2], abs=1e-6)
    assert held["fine"] - held["y2"] == pytest.approx([0.001, -0.003], abs=1e-6)
    assert held["csam2"] - held["y1"] == pytest.approx([-0.0005, 0.0002], abs=1e-6)
    assert converter.hold_errors_mv(held) == pytest.approx((3.0, 0.5), abs=1e-3)


def test_a_comparator_past_its_pair_reads_the_runoff():
    waves = hold_waves([0.1, -0.2, 0.05], [0.3, -0.1, 0.2], [0.0] * 3, [0.0] * 3)
    held = converter.held_values(waves, SUPPLY, edges_of(waves), ["y2p", "y2n"])
    # 5 mV/ns for the 6 ns from phi2e's fall to clkf's rise
    assert held["fine"] - held["y2"] == pytest.approx([0.030, 0.030], abs=5e-4)


def test_hold_errors_pick_the_worst_in_either_order():
    base = {"y2": np.zeros(2), "y1": np.zeros(2)}
    first = converter.hold_errors_mv({**base, "fine": np.array([0.001, -0.004]), "csam2": np.array([0.002, 0.0])})
    second = converter.hold_errors_mv({**base, "fine": np.array([-0.004, 0.001]), "csam2": np.array([0.0, 0.002])})
    assert first == second == pytest.approx((4.0, 2.0))


@pytest.mark.parametrize("held", [
    {"fine": np.zeros(2), "y2": np.zeros(2), "csam2": np.zeros(2)},
    {"fine": np.zeros(2), "y2": np.zeros(3), "csam2": np.zeros(2), "y1": np.zeros(2)},
    {"fine": np.array([0.0, np.nan]), "y2": np.zeros(2), "csam2": np.zeros(2), "y1": np.zeros(2)},
    {"fine": np.zeros(0), "y2": np.zeros(0), "csam2": np.zeros(0), "y1": np.zeros(0)},
])
def test_hold_errors_refuse_garbled_values(held):
    with pytest.raises(MeasureError):
        converter.hold_errors_mv(held)


def test_held_values_refuse_a_missing_clkf_or_net():
    waves = hold_waves([0.1, -0.2, 0.05], [0.3, -0.1, 0.2], [0.0] * 3, [0.0] * 3)
    edges = edges_of(waves)
    with pytest.raises(MeasureError):
        converter.held_values(waves, SUPPLY, edges, ["xfine.cp", "xfine.cn"])
    waves["v(clkf)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        converter.held_values(waves, SUPPLY, edges, ["xfine.hp", "xfine.hn"])


def test_held_values_refuse_clkf_before_phi2e():
    waves = hold_waves([0.1, -0.2, 0.05], [0.3, -0.1, 0.2], [0.0] * 3, [0.0] * 3)
    waves["v(clkf)"], waves["v(phi2e)"] = waves["v(phi2e)"].copy(), waves["v(clkf)"].copy()
    waves["v(clkf)"] = SUPPLY - waves["v(clkf)"]
    waves["v(phi2e)"] = SUPPLY - waves["v(phi2e)"]
    with pytest.raises(MeasureError):
        converter.held_values(waves, SUPPLY, edges_of(waves), ["xfine.hp", "xfine.hn"])


def test_comparator_inputs_follow_the_wiring():
    fine = (ROOT / "circuits" / "fine.sp").read_text()
    top = (ROOT / "circuits" / "zoom_adc.sp").read_text()
    bench = (ROOT / "benches" / "fine_hold.sp").read_text()
    assert converter.comparator_inputs(fine, top, "zoom_adc") == ["xfine.hp", "xfine.hn"]
    assert converter.comparator_inputs(fine, bench) == ["xfine.hp", "xfine.hn"]
    past = fine.replace("xcmp  hp    hn ", "xcmp  inp   inn ")
    assert converter.comparator_inputs(past, bench) == ["y2p", "y2n"]
    swapped = fine.replace("xcmp  hp    hn ", "xcmp  inn   inp ")
    assert converter.comparator_inputs(swapped, bench) == ["y2n", "y2p"]


def test_comparator_inputs_refuse_an_unclear_netlist():
    fine = (ROOT / "circuits" / "fine.sp").read_text()
    bench = (ROOT / "benches" / "fine_hold.sp").read_text()
    doubled = fine.replace(".ends fine", "xcmp2 hp hn clk a b c vdda vssa strongarm\n.ends fine")
    with pytest.raises(MeasureError):
        converter.comparator_inputs(doubled, bench)
    with pytest.raises(MeasureError):
        converter.comparator_inputs(fine, bench.replace(" fine\n", " strongarm\n"))
    with pytest.raises(MeasureError):
        converter.comparator_inputs(fine, (ROOT / "circuits" / "zoom_adc.sp").read_text())
