# ---------------------------------------------------------------------------
# test_logic_flow.py  Report reading of the logic flow script
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_flow"

SPEC = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_flow)

FlowError = logic_flow.FlowError
CONTROL = logic_flow.CONTROL
DECIMATOR = logic_flow.DECIMATOR

# The constraint values that the fixtures were timed with
CONTROL_LIMITS = {"cmp_lead": 0.45, "cmp_reset": 0.2, "first_ready": 7.0}
DECIMATOR_LIMITS = {"code_early": 40.0, "code_late": 160.0, "reset_early": 0.0, "reset_late": 4.0}

DECIMATOR_FIGURES = {
    "setup_slack_ns": 15.885, "hold_slack_ns": 0.221, "crossing_slack_ns": 39.335,
    "recovery_slack_ns": 239.821, "removal_slack_ns": 247.149, "word_setup_slack_ns": 15.885,
    "word_hold_slack_ns": 1.093, "cell_area_um2": 115911.2, "core_area_um2": 214831.0}

# The power report of the same routed decimator, from its simulated activity
POWER_FIGURES = {"power_typical_uw": 264.93, "power_slow_uw": 201.07, "power_fast_uw": 308.34}


def control_report():
    return (CASES / "ctrl_report.rpt").read_text()


def decimator_report():
    return (CASES / "decim_report.rpt").read_text()


def control_figures(report, limits=CONTROL_LIMITS):
    return logic_flow.corner_figures(report, CONTROL, limits)


def decimator_figures(report, limits=DECIMATOR_LIMITS):
    return logic_flow.corner_figures(report, DECIMATOR, limits)


def section_text(report, title):
    return logic_flow.sections(report)[title]


def replace_section(report, title, body):
    """The report with one section's body replaced."""
    found = logic_flow.sections(report)
    found[title] = body
    return "\n".join(f"==== {name}\n{text}" for name, text in found.items())


def edit_section(report, title, old, new):
    body = section_text(report, title)
    assert old in body
    return replace_section(report, title, body.replace(old, new, 1))


def lower_first_slack(report, title, value):
    """The report with the first path of a section given a violated slack."""
    body = section_text(report, title)
    line = next(line for line in body.splitlines() if line.endswith("slack (MET)"))
    return replace_section(report, title, body.replace(line, f"{value:17.3f}   slack (VIOLATED)", 1))


def path_blocks(text):
    """The paths of a listing, each starting at its 'Startpoint:' line."""
    parts = text.split("Startpoint: ")
    return ["Startpoint: " + part for part in parts[1:]]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_figures_of_the_control_report():
    figures = control_figures(control_report())
    assert figures == pytest.approx({
        "setup_slack_ns": 0.212, "hold_slack_ns": 0.210, "cmp_setup_slack_ns": 0.354,
        "cmp_hold_slack_ns": 0.397, "clear_release_slack_ns": 5.389, "clear_hold_slack_ns": 0.584,
        "ready_to_register_ns": 4.476, "k_to_sel_ns": 2.980})


def test_figures_of_the_decimator_report():
    figures = decimator_figures(decimator_report())
    assert figures == pytest.approx(DECIMATOR_FIGURES)


def test_the_project_constraints_set_every_bound():
    for design in (CONTROL, DECIMATOR):
        limits = logic_flow.constraint_values(design.constraints.read_text())
        for check in design.checks:
            if check.bound:
                assert check.bound[1] in limits


def test_constraint_values_are_read_once():
    text = "set cmp_lead      0.45\nset gap -1.5\nset ports [get_ports x]\n"
    assert logic_flow.constraint_values(text) == {"cmp_lead": 0.45, "gap": -1.5}
    with pytest.raises(FlowError):
        logic_flow.constraint_values(text + "set gap 2.0\n")


def test_delay_counts_from_the_launching_edge():
    text = section_text(control_report(), "ready_to_register slow")
    first = path_blocks(text)[0]
    later = (first.replace("   0.000    0.000   clock ready (rise edge)", "   5.000    5.000   clock ready (rise edge)", 1)
             .replace("            4.476   data arrival time", "            9.476   data arrival time")
             .replace("           -4.476   data arrival time", "           -9.476   data arrival time"))
    assert later != first
    assert logic_flow.longest_delay(later) == pytest.approx(4.476)


def test_an_inverted_clock_is_the_other_edge():
    text = section_text(control_report(), "clear_hold slow")
    captures = [path.capture_edge for path in logic_flow.paths(text)]
    assert captures == [("clk", "fall"), ("clk", "fall")]
    assert "clock clk' (rise edge)" in text


def test_violated_slack_keeps_its_sign():
    report = lower_first_slack(control_report(), "cmp_setup slow", -0.354)
    assert control_figures(report)["cmp_setup_slack_ns"] == pytest.approx(-0.354)
    assert control_figures(report)["setup_slack_ns"] == pytest.approx(-0.354)


# ---------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ---------------------------------------------------------------------------
def test_worst_path_in_both_orders():
    blocks = path_blocks(section_text(control_report(), "setup slow"))
    worst = min(logic_flow.worst_slack(block) for block in blocks)
    assert logic_flow.worst_slack("".join(blocks)) == pytest.approx(worst)
    assert logic_flow.worst_slack("".join(reversed(blocks))) == pytest.approx(worst)
    assert worst == pytest.approx(0.212)


def test_longest_delay_in_both_orders():
    text = section_text(control_report(), "ready_to_register slow")
    shorter = text.replace("4.476   data arrival time", "3.476   data arrival time")
    assert logic_flow.longest_delay(text + "\n" + shorter) == pytest.approx(4.476)
    assert logic_flow.longest_delay(shorter + "\n" + text) == pytest.approx(4.476)


@pytest.mark.parametrize("kind, worse", [("setup", 0.212), ("hold", 0.210)])
def test_worst_of_both_corners(kind, worse):
    report = control_report()
    name = f"{kind}_slack_ns"
    assert control_figures(report)[name] == pytest.approx(worse)
    for corner in ("slow", "fast"):
        lowered = lower_first_slack(report, f"{kind} {corner}", -1.0)
        assert control_figures(lowered)[name] == pytest.approx(-1.0)


def test_a_group_of_the_other_corner_fails():
    report = control_report()
    swapped = replace_section(report, "setup slow", section_text(report, "setup fast"))
    with pytest.raises(FlowError, match="among the max paths at slow"):
        control_figures(swapped)


# ---------------------------------------------------------------------------
# Named checks: lost, empty or wrongly bounded
# ---------------------------------------------------------------------------
def test_a_lost_cmp_input_delay_fails():
    # The routed design's report, timed with cmp's input delay against
    # cmp_edge deleted from the constraints
    report = (CASES / "ctrl_cmp_lost.rpt").read_text()
    assert section_text(report, "cmp_setup slow").strip() == "No paths found."
    with pytest.raises(FlowError, match="no timing path"):
        control_figures(report)


def test_a_bound_on_every_data_pin_fails():
    # The routed design's report, timed with the earlier constraints, which
    # gave every data pin of the ready-clocked registers, clears included,
    # the sixth ready's 40 ns after the first ready's 7 ns
    report = (CASES / "ctrl_data_pins.rpt").read_text()
    with pytest.raises(FlowError, match="max_delay 40.000"):
        control_figures(report)


CONTROL_SECTIONS = ["parasitics", "check_setup", "setup slow", "setup fast", "hold slow", "hold fast",
                    "cmp_setup slow", "cmp_setup fast", "cmp_hold slow", "cmp_hold fast",
                    "clear_release slow", "clear_release fast", "clear_hold slow", "clear_hold fast",
                    "ready_to_register slow", "k_to_sel slow"]


@pytest.mark.parametrize("title", CONTROL_SECTIONS)
def test_a_missing_section_fails(title):
    found = logic_flow.sections(control_report())
    del found[title]
    with pytest.raises(FlowError, match="no section"):
        control_figures("\n".join(f"==== {name}\n{text}" for name, text in found.items()))


@pytest.mark.parametrize("title", [name for name in CONTROL_SECTIONS if name not in ("parasitics", "check_setup")])
def test_a_section_without_paths_fails(title):
    with pytest.raises(FlowError):
        control_figures(replace_section(control_report(), title, "No paths found."))


@pytest.mark.parametrize("lead", [0.09, -0.45, 0.9])
def test_a_lead_other_than_the_constraints_fails(lead):
    with pytest.raises(FlowError, match="input external delay"):
        control_figures(control_report(), dict(CONTROL_LIMITS, cmp_lead=lead))


def test_a_shown_bound_other_than_the_constraints_fails():
    report = edit_section(control_report(), "cmp_hold fast", "   0.200 ", "   0.100 ")
    with pytest.raises(FlowError, match="cmp_hold fast"):
        control_figures(report)


def test_a_missing_constraint_value_fails():
    limits = dict(CONTROL_LIMITS)
    del limits["first_ready"]
    with pytest.raises(FlowError, match="first_ready"):
        control_figures(control_report(), limits)


def test_a_section_of_the_other_corner_fails():
    report = edit_section(control_report(), "cmp_hold fast", "Corner: fast", "Corner: slow")
    with pytest.raises(FlowError, match="at slow"):
        control_figures(report)


def test_a_check_of_the_other_kind_fails():
    report = edit_section(control_report(), "clear_release slow", "Path Type: max", "Path Type: min")
    with pytest.raises(FlowError):
        control_figures(report)


def test_a_check_on_the_other_edge_fails():
    report = edit_section(control_report(), "clear_hold fast", "clock clk (fall edge)", "clock clk (rise edge)")
    with pytest.raises(FlowError, match="clear_hold fast"):
        control_figures(report)


def test_the_clear_hold_needs_late_and_rst():
    text = section_text(control_report(), "clear_hold slow")
    late_only = "\n".join(block for block in path_blocks(text) if "Endpoint: late" in block)
    with pytest.raises(FlowError, match="no path to rst"):
        control_figures(replace_section(control_report(), "clear_hold slow", late_only))


def test_check_setup_must_list_nothing():
    report = replace_section(control_report(), "check_setup",
                             "Warning: There is 1 input port missing set_input_delay.\n  pins_in[4]\n")
    with pytest.raises(FlowError, match="check_setup"):
        control_figures(report)


# ---------------------------------------------------------------------------
# Decimator
# ---------------------------------------------------------------------------
def test_the_crossing_is_the_worse_of_setup_and_hold():
    report = decimator_report()
    setup = logic_flow.worst_slack(section_text(report, "k_bs_crossing setup slow"))
    hold = logic_flow.worst_slack(section_text(report, "k_bs_crossing hold fast"))
    assert decimator_figures(report)["crossing_slack_ns"] == pytest.approx(min(setup, hold))
    lowered = edit_section(report, "k_bs_crossing setup slow", f"{setup:9.3f}   slack (MET)",
                           f"{-setup:9.3f}   slack (VIOLATED)")
    assert decimator_figures(lowered)["crossing_slack_ns"] == pytest.approx(-setup)


@pytest.mark.parametrize("name, value", [("code_late", 150.0), ("code_early", 4.0), ("reset_late", 0.0)])
def test_a_decimator_bound_other_than_the_constraints_fails(name, value):
    with pytest.raises(FlowError, match="input external delay"):
        decimator_figures(decimator_report(), dict(DECIMATOR_LIMITS, **{name: value}))


@pytest.mark.parametrize("title", ["k_bs_crossing setup slow", "k_bs_crossing hold fast", "rst_recovery fast",
                                   "rst_removal slow", "word_setup slow", "word_hold fast", "area"])
def test_a_missing_decimator_section_fails(title):
    found = logic_flow.sections(decimator_report())
    del found[title]
    with pytest.raises(FlowError, match="no section"):
        decimator_figures("\n".join(f"==== {name}\n{text}" for name, text in found.items()))


def power_report():
    return (CASES / "decim_power.rpt").read_text()


def test_power_is_the_table_total():
    text = section_text(power_report(), "power slow")
    assert logic_flow.total_power_uw(text) == pytest.approx(POWER_FIGURES["power_slow_uw"])
    total_line = next(line for line in text.splitlines() if line.startswith("Total"))
    parts = total_line.split()
    doubled = total_line.replace(parts[4], f"{2 * float(parts[4]):.4e}")
    with pytest.raises(FlowError, match="sum of its parts"):
        logic_flow.total_power_uw(text.replace(total_line, doubled))
    with pytest.raises(FlowError, match="totals"):
        logic_flow.total_power_uw(text.replace(total_line, ""))


def test_power_at_each_corner():
    figures = logic_flow.power_figures(power_report())
    assert figures == pytest.approx(POWER_FIGURES)
    assert figures["power_slow_uw"] < figures["power_typical_uw"] < figures["power_fast_uw"]


@pytest.mark.parametrize("title", ["power typical", "power slow", "power fast", "end"])
def test_a_missing_power_section_fails(title):
    found = logic_flow.sections(power_report())
    del found[title]
    with pytest.raises(FlowError):
        logic_flow.power_figures("\n".join(f"==== {name}\n{text}" for name, text in found.items()))


@pytest.mark.parametrize("old, new, message", [
    ("vcd         42112\n", "", "no annotation"),
    ("unannotated     6\n", "", "no annotation"),
    ("unannotated     6\n", "unannotated     6000\n", "6000 without"),
    ("vcd         42112\n", "vcd         0\n", "activity on 0 pins"),
    ("vcd         42112\n", "vcd         42112\nvcd         42112\n", "listed twice"),
])
def test_power_without_its_activity_fails(old, new, message):
    report = power_report()
    body = section_text(report, "power fast")
    with pytest.raises(FlowError, match=message):
        logic_flow.power_figures(replace_section(report, "power fast", body.replace(old, new, 1)))


@pytest.mark.parametrize("text", ["cells_um2 100.0\n", "cells_um2 100.0\ncore_um2 50.0\n",
                                  "cells_um2 100.0\ncore_um2 200.0\ncore_um2 200.0\n",
                                  "cells_um2 100.0\ncore 200.0\n"])
def test_a_garbled_area_fails(text):
    with pytest.raises(FlowError):
        logic_flow.area_figures(text)


# ---------------------------------------------------------------------------
# Missing or garbled reports
# ---------------------------------------------------------------------------
def test_a_report_cut_short_fails():
    report = control_report()
    with pytest.raises(FlowError, match="ends early"):
        control_figures(report[:report.index("==== end")])


def test_a_path_without_slack_fails():
    report = edit_section(control_report(), "hold fast", "   slack (MET)", "   slack")
    with pytest.raises(FlowError, match="unreadable path"):
        control_figures(report)


def test_a_path_with_garbled_arrival_fails():
    report = edit_section(control_report(), "ready_to_register slow", "          -4.476   data arrival time",
                          "          -4.467   data arrival time")
    with pytest.raises(FlowError, match="unreadable path"):
        control_figures(report)


def test_a_delay_without_launching_edge_fails():
    block = path_blocks(section_text(control_report(), "ready_to_register slow"))[0]
    with pytest.raises(FlowError, match="launching clock edge"):
        logic_flow.longest_delay(block.replace("clock ready (rise edge)", "ready rising"))


@pytest.mark.parametrize("old, new", [
    ("Found 0 partially unannotated drivers.", "Found 2 partially unannotated drivers."),
    ("clkload1/X drives 0", "clkload1/X drives 3"),
    ("Found 25 unannotated drivers.", "Found 26 unannotated drivers."),
    ("clkload1/X drives 0", "clkload1/X"),
])
def test_nets_without_parasitics_fail(old, new):
    report = control_report()
    assert old in section_text(report, "parasitics")
    with pytest.raises(FlowError):
        control_figures(edit_section(report, "parasitics", old, new))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        logic_flow.read_text(tmp_path / "6_zoom_ctrl.rpt")


def test_the_flow_worst_setup_is_read():
    text = "finish report_worst_slack\n-----\nworst slack max -1.76\n"
    assert logic_flow.flow_worst_setup(text) == pytest.approx(-1.76)
    with pytest.raises(FlowError):
        logic_flow.flow_worst_setup("worst slack max\n")


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def route_log(final):
    log = (CASES / "route.log").read_text()
    return log.replace("Number of violations = 0.", f"Number of violations = {final}.")


def test_route_violations_are_counted():
    report = (CASES / "route_drc.rpt").read_text()
    assert logic_flow.route_violations(report, route_log(3)) == 3
    assert logic_flow.route_violations("", route_log(0)) == 0


def test_route_count_must_match_the_log():
    report = (CASES / "route_drc.rpt").read_text()
    with pytest.raises(FlowError):
        logic_flow.route_violations(report, route_log(0))
    with pytest.raises(FlowError):
        logic_flow.route_violations("", route_log(94))


def test_a_route_log_without_count_fails():
    with pytest.raises(FlowError):
        logic_flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_a_garbled_route_report_fails():
    report = (CASES / "route_drc.rpt").read_text() + "Error: route report cut\n"
    with pytest.raises(FlowError):
        logic_flow.route_violations(report, route_log(3))


# ---------------------------------------------------------------------------
# The command
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("design", ["zoom_ctrl", "zoom_decim"])
def test_no_figure_without_the_flow(tmp_path, monkeypatch, capsys, design):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_flow.main([design]) != 0
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("argv", [[], ["zoom_adc"], ["zoom_ctrl", "zoom_decim"]])
def test_an_unknown_design_fails(capsys, argv):
    assert logic_flow.main(argv) != 0
    assert "=" not in capsys.readouterr().out
