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


def corner_report():
    return (CASES / "corner_report.rpt").read_text()


def section_text(report, title):
    return logic_flow.sections(report)[title]


def replace_section(report, title, body):
    """The report with one section's body replaced."""
    found = logic_flow.sections(report)
    found[title] = body
    return "\n".join(f"==== {name}\n{text}" for name, text in found.items())


def path_blocks(text):
    """The paths of a listing, each starting at its 'Startpoint:' line."""
    parts = text.split("Startpoint: ")
    return ["Startpoint: " + part for part in parts[1:]]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_figures_of_the_corner_report():
    figures = logic_flow.corner_figures(corner_report())
    assert figures["setup_slack_ns"] == pytest.approx(-1.76)
    assert figures["hold_slack_ns"] == pytest.approx(-0.47)
    assert figures["ready_to_register_ns"] == pytest.approx(5.19)
    assert figures["k_to_sel_ns"] == pytest.approx(2.52)


def test_delay_counts_from_the_launching_edge():
    text = section_text(corner_report(), "ready_to_register slow")
    later = (text.replace("   0.00    0.00   clock ready (rise edge)", "   5.00    5.00   clock ready (rise edge)", 1)
             .replace("           5.19   data arrival time", "          10.19   data arrival time")
             .replace("          -5.19   data arrival time", "         -10.19   data arrival time"))
    assert later != text
    assert logic_flow.longest_delay(later) == pytest.approx(5.19)


def test_violated_slack_keeps_its_sign():
    text = section_text(corner_report(), "hold fast")
    assert logic_flow.worst_slack(text) == pytest.approx(-0.04)


# ---------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ---------------------------------------------------------------------------
def test_worst_path_in_both_orders():
    first, second = path_blocks(section_text(corner_report(), "setup slow"))
    assert logic_flow.worst_slack(first + second) == pytest.approx(-1.76)
    assert logic_flow.worst_slack(second + first) == pytest.approx(-1.76)


def test_longest_delay_in_both_orders():
    text = section_text(corner_report(), "ready_to_register slow")
    shorter = text.replace("5.19   data arrival time", "4.19   data arrival time")
    assert logic_flow.longest_delay(text + "\n" + shorter) == pytest.approx(5.19)
    assert logic_flow.longest_delay(shorter + "\n" + text) == pytest.approx(5.19)


@pytest.mark.parametrize("kind, worse", [("setup", -1.76), ("hold", -0.47)])
def test_worst_corner_in_both_orders(kind, worse):
    report = corner_report()
    slow = section_text(report, f"{kind} slow")
    fast = section_text(report, f"{kind} fast")
    swapped = replace_section(replace_section(report, f"{kind} slow", fast), f"{kind} fast", slow)
    name = f"{kind}_slack_ns"
    assert logic_flow.corner_figures(report)[name] == pytest.approx(worse)
    assert logic_flow.corner_figures(swapped)[name] == pytest.approx(worse)


# ---------------------------------------------------------------------------
# Missing or garbled reports
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("title", ["parasitics", "setup fast", "hold slow", "ready_to_register slow", "k_to_sel slow"])
def test_a_missing_section_fails(title):
    report = corner_report()
    lines = report.splitlines()
    start = lines.index(f"==== {title}")
    end = next(row for row in range(start + 1, len(lines)) if lines[row].startswith("==== "))
    with pytest.raises(FlowError):
        logic_flow.corner_figures("\n".join(lines[:start] + lines[end:]))


def test_a_report_cut_short_fails():
    report = corner_report()
    with pytest.raises(FlowError):
        logic_flow.corner_figures(report[:report.index("==== end")])


def test_a_section_without_paths_fails():
    report = replace_section(corner_report(), "hold fast", "No paths found.")
    with pytest.raises(FlowError):
        logic_flow.corner_figures(report)


def test_a_path_without_slack_fails():
    report = corner_report().replace("          -0.47   slack (VIOLATED)", "          -0.47   slack", 1)
    with pytest.raises(FlowError):
        logic_flow.corner_figures(report)


def test_a_path_with_garbled_arrival_fails():
    report = corner_report().replace("          -5.19   data arrival time", "          -5.91   data arrival time", 1)
    with pytest.raises(FlowError):
        logic_flow.corner_figures(report)


def test_a_delay_without_launching_edge_fails():
    text = section_text(corner_report(), "setup fast")
    with pytest.raises(FlowError):
        logic_flow.longest_delay(path_blocks(text)[0])


@pytest.mark.parametrize("old, new", [
    ("Found 0 partially unannotated drivers.", "Found 2 partially unannotated drivers."),
    ("clkload0/X drives 0", "clkload0/X drives 3"),
    ("Found 2 unannotated drivers.", "Found 3 unannotated drivers."),
    ("clkload0/X drives 0", "clkload0/X"),
])
def test_nets_without_parasitics_fail(old, new):
    report = corner_report()
    assert old in report
    with pytest.raises(FlowError):
        logic_flow.corner_figures(report.replace(old, new))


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
def test_no_figure_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_flow.main() != 0
    assert "=" not in capsys.readouterr().out
