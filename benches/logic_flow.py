# ---------------------------------------------------------------------------
# logic_flow.py  Place and route of the conversion control
# ---------------------------------------------------------------------------
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "zoom_ctrl" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "zoom_ctrl"
CORNERS = ("slow", "fast")

# The flow's own worst setup slack is printed to two decimals
FLOW_ROUNDING_NS = 0.006


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# ---------------------------------------------------------------------------
# Timing report
# ---------------------------------------------------------------------------
NUMBER = r"-?\d+(?:\.\d+)?"
EDGE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
DRIVER = re.compile(r"^(\S+) drives (\d+)$")


def sections(text):
    """Sections of the corner report, each headed '==== TITLE', the last one 'end'."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("==== "):
            title = line[5:].strip()
            if title in found:
                raise FlowError(f"section '{title}' appears twice")
            found[title] = []
        elif title is None:
            if line.strip():
                raise FlowError(f"text ahead of the first section: {line.strip()!r}")
        else:
            found[title].append(line)
    if "end" not in found:
        raise FlowError("corner report ends early")
    return {title: "\n".join(lines) for title, lines in found.items()}


def section(found, title):
    if title not in found:
        raise FlowError(f"corner report has no section '{title}'")
    return found[title]


def paths(text):
    """(launch edge time, data arrival, slack) of each path that report_checks lists.

    The launch edge is the clock edge listed ahead of the arrival, or None
    for a path from an input port under a path delay exception.
    """
    blocks = re.split(r"(?m)^Startpoint: ", text)[1:]
    if not blocks:
        raise FlowError("no timing path in the listing")
    result = []
    for block in blocks:
        lines = block.splitlines()
        arrivals = [(row, float(match.group(1))) for row, match in enumerate(map(ARRIVAL.match, lines)) if match]
        slacks = [float(match.group(1)) for match in map(SLACK.match, lines) if match]

        # Each path gives its arrival twice, the second time negated in the sum
        if len(arrivals) != 2 or arrivals[1][1] != -arrivals[0][1] or len(slacks) != 1:
            raise FlowError(f"unreadable path from {lines[0].strip()!r}")
        edges = [match for match in map(EDGE.match, lines[:arrivals[0][0]]) if match]
        launch = float(edges[0].group(2)) if edges else None
        result.append((launch, arrivals[0][1], slacks[0]))
    return result


def worst_slack(text):
    return min(slack for _, _, slack in paths(text))


def longest_delay(text):
    """Longest time from the launching clock edge to the end of a path."""
    delays = []
    for launch, arrival, _ in paths(text):
        if launch is None:
            raise FlowError("a path of the listing has no launching clock edge")
        delays.append(arrival - launch)
    return max(delays)


def check_parasitics(text):
    """Every driver with a load has its extracted parasitics."""
    counts = {}
    listed = []
    for line in filter(None, (line.strip() for line in text.splitlines())):
        found, driver = UNANNOTATED.match(line), DRIVER.match(line)
        if found:
            counts[found.group(2)] = int(found.group(1))
        elif driver:
            listed.append((driver.group(1), int(driver.group(2))))
        else:
            raise FlowError(f"unreadable parasitics line: {line!r}")
    if set(counts) != {"unannotated", "partially unannotated"} or counts["unannotated"] != len(listed):
        raise FlowError("parasitics section does not list its drivers")
    loaded = [name for name, loads in listed if loads]
    if loaded or counts["partially unannotated"]:
        raise FlowError(f"nets without extracted parasitics: {loaded or counts['partially unannotated']}")


def corner_figures(text):
    """Figures of the corner report that the final report step writes.

    setup_slack_ns and hold_slack_ns are the worst of the slow and fast
    corners. ready_to_register_ns runs at the slow corner from ready rising
    at its pin, through ready's clock tree and the SAR register (or the go
    gate), to the pins d4..d0 and go: the logic's share of a bit cycle.
    k_to_sel_ns runs at the slow corner from ready rising at its pin,
    through ready's clock tree and the unit selection register, to the sel
    pins. Both delays include the 5 % late derate.
    """
    found = sections(text)
    check_parasitics(section(found, "parasitics"))
    return {
        "setup_slack_ns": min(worst_slack(section(found, f"setup {corner}")) for corner in CORNERS),
        "hold_slack_ns": min(worst_slack(section(found, f"hold {corner}")) for corner in CORNERS),
        "ready_to_register_ns": longest_delay(section(found, "ready_to_register slow")),
        "k_to_sel_ns": longest_delay(section(found, "k_to_sel slow")),
    }


def flow_worst_setup(text):
    """The worst setup slack of the flow's own final report, over both corners."""
    values = re.findall(rf"(?m)^worst slack max ({NUMBER})\s*$", text)
    if len(values) != 1:
        raise FlowError(f"final report gives {len(values)} worst setup slacks")
    return float(values[0])


# ---------------------------------------------------------------------------
# Routing report
# ---------------------------------------------------------------------------
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
DRC_LINE = re.compile(r"^(violation type: \S.*|\s+(srcs:|bbox =|comment:).*)$")


def route_violations(report, log):
    """Violations in the router's final report, which must match the count it logs last."""
    listed = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise FlowError(f"unreadable line in the route report: {line.strip()!r}")
        listed += line.startswith("violation type:")
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, log.splitlines()) if match]
    if not counts:
        raise FlowError("detailed-route log gives no violation count")
    if counts[-1] != listed:
        raise FlowError(f"route report lists {listed} violations, its log {counts[-1]}")
    return listed


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir).resolve() / "flow"
    return ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # make reruns every step from the RTL
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's abc stalls under a long TMPDIR when TERM is unset
    env = dict(os.environ, NUM_CORES="1", TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit code {result.returncode}, see {work / 'flow.log'}")


def read_results(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    figures = {"route_violations": route_violations(read_text(reports / "5_route_drc.rpt"),
                                                    read_text(logs / "5_2_route.log"))}
    figures.update(corner_figures(read_text(reports / "6_zoom_ctrl.rpt")))

    flow_setup = flow_worst_setup(read_text(reports / "6_finish.rpt"))
    if abs(flow_setup - figures["setup_slack_ns"]) > FLOW_ROUNDING_NS:
        raise FlowError(f"setup slack {figures['setup_slack_ns']:.3f} ns disagrees with the "
                        f"final report's {flow_setup:.2f} ns")

    try:
        metrics = json.loads(read_text(logs / "6_report.json"))
        size = (metrics["finish__design__instance__count__stdcell"],
                metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError) as error:
        raise FlowError(f"final metrics unreadable: {error}") from None
    return figures, size


def main():
    work = work_folder()
    start = time.monotonic()
    try:
        run_flow(work)
        figures, (cells, area) = read_results(work)
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
          f"{cells} cells, {area:.0f} um2 of cells")
    print(f"route_violations = {figures['route_violations']}")
    for name in ("setup_slack_ns", "hold_slack_ns", "ready_to_register_ns", "k_to_sel_ns"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
