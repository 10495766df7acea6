# ---------------------------------------------------------------------------
# logic_flow.py  Place and route of the conversion control and decimator
# ---------------------------------------------------------------------------
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

# The flow's own worst setup slack is printed to two decimals
FLOW_ROUNDING_NS = 0.006

# A bound read from a report against the constraint's value, printed to three decimals
BOUND_TOLERANCE_NS = 0.0005

# Printed figures by unit
FORMATS = {"violations": "d", "ns": ".3f", "um2": ".0f", "uw": ".1f"}


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# ---------------------------------------------------------------------------
# Named checks
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Check:
    """A section of the corner report that must list paths of one kind.

    Each path must start on the launch edge and end on the capture edge
    (clock name, rise or fall), run at the section's corner and, where a
    bound is named, show the constraint's value on that line of its listing
    (a description, the constraint's variable and its sign in the listing).
    Named endpoints must each end one of the paths.
    """
    title: str
    corners: tuple
    path_type: str
    launch: tuple
    capture: tuple
    bound: tuple = None
    endpoints: tuple = ()


@dataclass(frozen=True)
class Design:
    name: str
    checks: tuple
    figures: tuple
    threads: int = 1

    @property
    def config(self):
        return ROOT / "flow" / self.name / "config.mk"

    @property
    def constraints(self):
        return ROOT / "flow" / self.name / "constraint.sdc"

    @property
    def report(self):
        return f"6_{self.name}.rpt"


CONTROL = Design(
    name="zoom_ctrl",
    checks=(
        Check("cmp_setup", CORNERS, "max", ("cmp_edge", "rise"), ("ready", "rise"),
              bound=("input external delay", "cmp_lead", -1)),
        Check("cmp_hold", CORNERS, "min", ("ready", "rise"), ("ready", "rise"),
              bound=("input external delay", "cmp_reset", 1)),
        Check("clear_release", CORNERS, "max", ("clk", "rise"), ("ready", "rise"),
              bound=("max_delay", "first_ready", 1)),
        Check("clear_hold", CORNERS, "min", ("clk", "fall"), ("clk", "fall"),
              endpoints=("late", "rst")),
    ),
    figures=("route_violations", "setup_slack_ns", "hold_slack_ns", "cmp_setup_slack_ns",
             "cmp_hold_slack_ns", "clear_release_slack_ns", "clear_hold_slack_ns",
             "ready_to_register_ns", "k_to_sel_ns"),
)

# The decimator's detailed routing takes most of its flow. On two threads the
# flow ran 1.4 times faster for 28 % more CPU, and left the same violations
# at every iteration and the same figures as on one.
DECIMATOR = Design(
    name="zoom_decim",
    threads=2,
    checks=(
        Check("k_bs_crossing setup", ("slow",), "max", ("clk", "rise"), ("clk", "rise"),
              bound=("input external delay", "code_late", 1)),
        Check("k_bs_crossing hold", ("fast",), "min", ("clk", "rise"), ("clk", "rise"),
              bound=("input external delay", "code_early", 1)),
        Check("rst_recovery", CORNERS, "max", ("clk", "fall"), ("clk", "rise"),
              bound=("input external delay", "reset_late", 1)),
        Check("rst_removal", CORNERS, "min", ("clk", "fall"), ("clk", "rise"),
              bound=("input external delay", "reset_early", 1)),
        Check("word_setup", CORNERS, "max", ("clk", "rise"), ("clk", "rise"),
              endpoints=("word", "valid")),
        Check("word_hold", CORNERS, "min", ("clk", "rise"), ("clk", "rise")),
    ),
    figures=("route_violations", "setup_slack_ns", "hold_slack_ns", "crossing_slack_ns",
             "recovery_slack_ns", "removal_slack_ns", "word_setup_slack_ns", "word_hold_slack_ns",
             "cell_area_um2", "core_area_um2", "power_typical_uw", "power_slow_uw", "power_fast_uw"),
)

DESIGNS = {design.name: design for design in (CONTROL, DECIMATOR)}


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
SETTING = re.compile(r"^set\s+(\w+)\s+(-?\d+(?:\.\d+)?)\s*$")


def constraint_values(text):
    """Numeric settings of an SDC file (set NAME VALUE), each given once."""
    values = {}
    for line in text.splitlines():
        match = SETTING.match(line.strip())
        if match:
            if match.group(1) in values:
                raise FlowError(f"constraint value {match.group(1)} is set twice")
            values[match.group(1)] = float(match.group(2))
    return values


# ---------------------------------------------------------------------------
# Timing report
# ---------------------------------------------------------------------------
NUMBER = r"-?\d+(?:\.\d+)?"
EDGE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
HEADER = re.compile(r"^(Endpoint|Path Type|Corner):\s+(\S+)")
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


@dataclass(frozen=True)
class TimingPath:
    launch: float       # launching edge's time, None for a port under a path delay exception
    launch_edge: tuple  # (clock, rise or fall) or None
    capture_edge: tuple
    arrival: float
    slack: float
    endpoint: str
    path_type: str
    corner: str
    lines: tuple


def clock_edge(match):
    """(clock, rise or fall) of an edge line. The timer names the inverted
    clock at a register behind an inverter clk', whose rise is clk's fall."""
    clock, edge = match.group(3, 4)
    if clock.endswith("'"):
        return clock[:-1], "fall" if edge == "rise" else "rise"
    return clock, edge


def paths(text):
    """The paths that report_checks lists, in order.

    The launch edge is the clock edge listed ahead of the arrival, and the
    capture edge the first one after it.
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
        launches = [match for match in map(EDGE.match, lines[:arrivals[0][0]]) if match]
        captures = [match for match in map(EDGE.match, lines[arrivals[0][0]:]) if match]
        headers = dict(match.groups() for match in map(HEADER.match, lines) if match)
        result.append(TimingPath(
            launch=float(launches[0].group(2)) if launches else None,
            launch_edge=clock_edge(launches[0]) if launches else None,
            capture_edge=clock_edge(captures[0]) if captures else None,
            arrival=arrivals[0][1], slack=slacks[0], endpoint=headers.get("Endpoint"),
            path_type=headers.get("Path Type"), corner=headers.get("Corner"), lines=tuple(lines)))
    return result


def worst_slack(text):
    return min(path.slack for path in paths(text))


def group_slack(text, corner, path_type):
    """Worst slack of a corner's path groups, whose paths must all be of that corner and kind."""
    found = paths(text)
    for path in found:
        if path.path_type != path_type or path.corner != corner:
            raise FlowError(f"a {path.path_type} path at {path.corner} among the {path_type} paths at {corner}")
    return min(path.slack for path in found)


def longest_delay(text):
    """Longest time from the launching clock edge to the end of a path."""
    delays = []
    for path in paths(text):
        if path.launch is None:
            raise FlowError("a path of the listing has no launching clock edge")
        delays.append(path.arrival - path.launch)
    return max(delays)


def bound_value(path, description):
    """The Delay column of the listing's line with that description, which must appear once."""
    pattern = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+(?:[\^v]\s+)?{re.escape(description)}\s*$")
    values = [float(match.group(1)) for match in map(pattern.match, path.lines) if match]
    if len(values) != 1:
        raise FlowError(f"path to {path.endpoint} shows {len(values)} '{description}' lines")
    return values[0]


def check_section(text, check, corner, limits):
    """Worst slack of a named check's section, whose every path must be the check's."""
    title = f"{check.title} {corner}"
    found = paths(text)
    for path in found:
        where = f"section '{title}', path to {path.endpoint}"
        if path.path_type != check.path_type or path.corner != corner:
            raise FlowError(f"{where}: a {path.path_type} path at {path.corner}")
        if path.launch_edge != check.launch or path.capture_edge != check.capture:
            raise FlowError(f"{where}: from {path.launch_edge} to {path.capture_edge}, "
                            f"not from {check.launch} to {check.capture}")
        if check.bound:
            description, name, sign = check.bound
            if name not in limits:
                raise FlowError(f"the constraints set no {name}")
            shown, expected = bound_value(path, description), sign * limits[name]
            if abs(shown - expected) > BOUND_TOLERANCE_NS:
                raise FlowError(f"{where}: {description} {shown:.3f} ns, the constraints give {expected:.3f} ns")
    ends = [path.endpoint or "" for path in found]
    for name in check.endpoints:
        if not any(end.startswith(name) for end in ends):
            raise FlowError(f"section '{title}' has no path to {name}")
    return min(path.slack for path in found)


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


def check_constraint_gaps(text):
    """check_setup lists nothing: no unclocked register, unconstrained endpoint or missing delay."""
    listed = [line.strip() for line in text.splitlines() if line.strip()]
    if listed:
        raise FlowError(f"check_setup lists {len(listed)} lines, the first {listed[0]!r}")


# ---------------------------------------------------------------------------
# Area and power
# ---------------------------------------------------------------------------
AREA = re.compile(rf"^(cells_um2|core_um2) ({NUMBER})$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")


def area_figures(text):
    values = {}
    for line in filter(None, (line.strip() for line in text.splitlines())):
        match = AREA.match(line)
        if not match or match.group(1) in values:
            raise FlowError(f"unreadable area line: {line!r}")
        values[match.group(1)] = float(match.group(2))
    if set(values) != {"cells_um2", "core_um2"} or not 0 < values["cells_um2"] < values["core_um2"]:
        raise FlowError("area section does not give the cells' and the core's area")
    return values["cells_um2"], values["core_um2"]


ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)$")

# Liberty of each power corner: typical, and the flow's slow and fast ones
POWER_CORNERS = {"typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
                 "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
                 "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

# Pins left without simulated activity, at most, against those with it
UNANNOTATED_SHARE = 0.01


def power_figures(text):
    """Total power at each power corner, whose section must show the activity annotated."""
    found = sections(text)
    figures = {}
    for corner in POWER_CORNERS:
        lines = [line.strip() for line in section(found, f"power {corner}").splitlines() if line.strip()]
        counts = {}
        for match in filter(None, map(ANNOTATION.match, lines)):
            if match.group(1) in counts:
                raise FlowError(f"power {corner}: the activity annotation is listed twice")
            counts[match.group(1)] = int(match.group(2))
        if set(counts) != {"vcd", "unannotated"}:
            raise FlowError(f"power {corner}: no annotation of simulated activity")
        if counts["vcd"] == 0 or counts["unannotated"] > UNANNOTATED_SHARE * counts["vcd"]:
            raise FlowError(f"power {corner}: activity on {counts['vcd']} pins, "
                            f"{counts['unannotated']} without")
        figures[f"power_{corner}_uw"] = total_power_uw("\n".join(lines))
    return figures


def total_power_uw(text):
    """Total power of report_power's table, in uW; its parts must add up to it."""
    totals = [match for match in map(POWER_TOTAL.match, (line.strip() for line in text.splitlines())) if match]
    if len(totals) != 1:
        raise FlowError(f"power section gives {len(totals)} totals")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise FlowError(f"unreadable power total: {totals[0].group(0)!r}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"power total {total} W is not the sum of its parts")
    return total * 1e6


# ---------------------------------------------------------------------------
# Figures of a corner report
# ---------------------------------------------------------------------------
def corner_figures(text, design, limits):
    """Figures of the corner report that the final report step writes.

    setup_slack_ns and hold_slack_ns are the worst over the path groups and
    the named checks at the slow and fast corners. Each named check gives
    its own worst slack: the decimator's crossing is the setup of k and bs
    at the slow corner and their hold at the fast one. For zoom_ctrl,
    ready_to_register_ns runs at the slow corner from ready rising at its
    pin, through ready's clock tree and the SAR register (or the go gate),
    to the pins d4..d0 and go: the logic's share of a bit cycle. k_to_sel_ns
    runs at the slow corner from ready rising at its pin, through ready's
    clock tree and the unit selection register, to the sel pins. Both
    delays include the 5 % late derate.
    """
    found = sections(text)
    check_parasitics(section(found, "parasitics"))
    check_constraint_gaps(section(found, "check_setup"))

    setup = [group_slack(section(found, f"setup {corner}"), corner, "max") for corner in CORNERS]
    hold = [group_slack(section(found, f"hold {corner}"), corner, "min") for corner in CORNERS]
    named = {}
    for check in design.checks:
        for corner in check.corners:
            slack = check_section(section(found, f"{check.title} {corner}"), check, corner, limits)
            named[check.title, corner] = slack
            (setup if check.path_type == "max" else hold).append(slack)

    def worst(title):
        return min(slack for (name, _), slack in named.items() if name == title)

    figures = {"setup_slack_ns": min(setup), "hold_slack_ns": min(hold)}
    if design is CONTROL:
        figures.update({
            "cmp_setup_slack_ns": named["cmp_setup", "slow"],
            "cmp_hold_slack_ns": worst("cmp_hold"),
            "clear_release_slack_ns": worst("clear_release"),
            "clear_hold_slack_ns": worst("clear_hold"),
            "ready_to_register_ns": longest_delay(section(found, "ready_to_register slow")),
            "k_to_sel_ns": longest_delay(section(found, "k_to_sel slow")),
        })
    else:
        cells, core = area_figures(section(found, "area"))
        figures.update({
            "crossing_slack_ns": min(worst("k_bs_crossing setup"), worst("k_bs_crossing hold")),
            "recovery_slack_ns": worst("rst_recovery"),
            "removal_slack_ns": worst("rst_removal"),
            "word_setup_slack_ns": worst("word_setup"),
            "word_hold_slack_ns": worst("word_hold"),
            "cell_area_um2": cells,
            "core_area_um2": core,
        })
    return figures


def group_setup(text):
    """Worst setup slack of the path groups at both corners, as the flow's own report takes it."""
    found = sections(text)
    return min(group_slack(section(found, f"setup {corner}"), corner, "max") for corner in CORNERS)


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
def work_folder(design):
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir).resolve() / "flow"
    return ROOT / "build" / "flow" / design.name


def run_flow(design, work):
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
    threads = max(1, min(design.threads, len(os.sched_getaffinity(0))))
    env = dict(os.environ, NUM_CORES=str(threads), TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={design.config}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit code {result.returncode}, see {work / 'flow.log'}")


def read_results(design, work):
    reports = work / "reports" / PLATFORM / design.name / "base"
    logs = work / "logs" / PLATFORM / design.name / "base"
    figures = {"route_violations": route_violations(read_text(reports / "5_route_drc.rpt"),
                                                    read_text(logs / "5_2_route.log"))}
    limits = constraint_values(read_text(design.constraints))
    corner_report = read_text(reports / design.report)
    figures.update(corner_figures(corner_report, design, limits))

    groups = group_setup(corner_report)
    flow_setup = flow_worst_setup(read_text(reports / "6_finish.rpt"))
    if abs(flow_setup - groups) > FLOW_ROUNDING_NS:
        raise FlowError(f"setup slack {groups:.3f} ns disagrees with the final report's {flow_setup:.2f} ns")

    try:
        metrics = json.loads(read_text(logs / "6_report.json"))
        size = (metrics["finish__design__instance__count__stdcell"],
                metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError) as error:
        raise FlowError(f"final metrics unreadable: {error}") from None
    return figures, size


def run_power(work, design):
    """report_power of the routed decimator at each power corner, from its simulated activity.

    benches/decim_power.sv runs the routed netlist with the kit's
    functional cell models on the tone record and dumps its activity,
    which power.tcl reads back onto the routed design and its parasitics.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    results = work / "results" / PLATFORM / design.name / "base"
    power = work / "power"
    shutil.rmtree(power, ignore_errors=True)
    power.mkdir(parents=True)

    models = [library / "verilog" / "primitives.v", library / "verilog" / "sky130_fd_sc_hd.v"]
    sources = [ROOT / "benches" / "decim_power.sv", results / "6_final.v", *models]
    for path in sources:
        if not path.is_file():
            raise FlowError(f"missing {path}")
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o",
                               str(power / "decim_power.vvp"), *map(str, sources)],
                              cwd=power, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FlowError(f"the routed netlist does not compile: {compiled.stderr.strip()[-300:]}")
    codes = ROOT / "tests" / "cases" / "decim" / "tone.codes"
    simulation = subprocess.run(["vvp", "-n", str(power / "decim_power.vvp"), f"+codes={codes}"],
                                cwd=power, capture_output=True, text=True)
    (power / "decim_power.log").write_text(simulation.stdout + simulation.stderr)
    results_lines = dict(line.split()[1:3] for line in simulation.stdout.splitlines()
                         if line.startswith("RESULT ") and len(line.split()) == 3)
    if simulation.returncode != 0 or "RESULT end" not in simulation.stdout:
        raise FlowError(f"the activity run failed, see {power / 'decim_power.log'}")
    if int(results_lines.get("words", "0")) < 1:
        raise FlowError("the routed netlist gave no word in its activity run")

    report = power / "6_zoom_decim_power.rpt"
    report.write_text("")
    for corner, liberty in POWER_CORNERS.items():
        env = dict(os.environ, POWER_LIB=str(library / "lib" / liberty), POWER_CORNER=corner,
                   ODB=str(results / "6_final.odb"), SDC=str(results / "6_final.sdc"),
                   SPEF=str(results / "6_final.spef"), VCD=str(power / "decim_power.vcd"),
                   SCOPE="decim_power/dut", REPORT=str(report))
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                              str(ROOT / "flow" / design.name / "power.tcl")],
                             cwd=power, env=env, capture_output=True, text=True)
        if run.returncode != 0:
            raise FlowError(f"power at the {corner} corner failed: {run.stderr.strip()[-300:]}")
    with open(report, "a") as stream:
        stream.write("==== end\n")
    return report


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in DESIGNS:
        print(f"usage: logic_flow.py {'|'.join(DESIGNS)}", file=sys.stderr)
        return 2
    design = DESIGNS[argv[0]]
    work = work_folder(design)
    start = time.monotonic()
    try:
        run_flow(design, work)
        figures, (cells, area) = read_results(design, work)
        if design is DECIMATOR:
            figures.update(power_figures(read_text(run_power(work, design))))
    except FlowError as error:
        print(f"logic_flow: {design.name}: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow of {design.name}: {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU, {cells} cells, {area:.0f} um2 of cells")
    for name in design.figures:
        print(f"{name} = {figures[name]:{FORMATS[name.rsplit('_', 1)[-1]]}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
