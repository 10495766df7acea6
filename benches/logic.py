# ---------------------------------------------------------------------------
# logic.py  Icarus runs of the zoom_ctrl testbenches
# ---------------------------------------------------------------------------
# Usage (a command bench): python3 benches/logic.py bench|reset
#
# The testbench and rtl/zoom_ctrl.sv are compiled with iverilog -g2012 and
# run with vvp in $SIGNOFF_DIR (build/logic/ when run by hand). A bench
# ends with lines `RESULT name value` and `RESULT end`, and the figures
# are printed only when every one of them was read.
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "zoom_ctrl.sv"
OUTPUT_BITS = 53
SHOWN = 20

# kind: top module, its result lines, the figures printed, its report lines
BENCHES = {
    "bench": ("logic_bench", ("checks", "failures"), ("failures", "checks"), ("MISMATCH", "UNREACHED")),
    "reset": ("logic_reset", ("instants", "unknown_outputs"), ("unknown_outputs",), ("UNKNOWN",)),
}


class LogicError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------
def read_results(text, names):
    """The named results of a run, each given exactly once ahead of `RESULT end`."""
    results, ended = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "RESULT":
            continue
        if ended:
            raise LogicError(f"line {number}: a result after the end line: {line.strip()}")
        if words == ["RESULT", "end"]:
            ended = True
            continue
        if len(words) != 3 or words[1] not in names or not words[2].isdigit():
            raise LogicError(f"line {number}: unreadable result line: {line.strip()}")
        if words[1] in results:
            raise LogicError(f"line {number}: result {words[1]} given twice")
        results[words[1]] = int(words[2])
    if not ended:
        raise LogicError("the run did not reach its end line")
    missing = [name for name in names if name not in results]
    if missing:
        raise LogicError(f"no result for {', '.join(missing)}")
    return results


def report_lines(text, kind):
    """The lines in which a run names a mismatch, an unreached case or an unknown bit."""
    starts = BENCHES[kind][3]
    return [line.strip() for line in text.splitlines() if line.split()[:1] and line.split()[0] in starts]


def figures(text, kind):
    """The figures of a run of the given kind, in the order they are printed.

    A count of failures must agree with the report lines: none when it is
    zero and some when it is not. The reset test must have checked at
    least one instant and name each unknown bit once.
    """
    _, names, printed, _ = BENCHES[kind]
    results = read_results(text, names)
    reports = report_lines(text, kind)
    if kind == "bench":
        if results["failures"] == 0 and reports:
            raise LogicError(f"no failures counted but {len(reports)} reported")
        if results["failures"] > 0 and not reports:
            raise LogicError(f"{results['failures']} failures counted but none reported")
    else:
        if results["instants"] == 0:
            raise LogicError("the reset test checked no instant")
        if results["unknown_outputs"] > OUTPUT_BITS:
            raise LogicError(f"{results['unknown_outputs']} unknown outputs of {OUTPUT_BITS} bits")
        if results["unknown_outputs"] != len(reports):
            raise LogicError(f"{results['unknown_outputs']} unknown outputs counted but {len(reports)} named")
    return {name: results[name] for name in printed}


def compile_problems(text):
    """Lines of iverilog's output that void a build even when it exits 0."""
    return [line.strip() for line in text.splitlines()
            if "sorry:" in line.lower() or "error" in line.lower()]


# ---------------------------------------------------------------------------
# Running Icarus
# ---------------------------------------------------------------------------
def run(command, log):
    """Run a command, append its output to log and return it; any failure raises."""
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, text=True, errors="replace")
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from None
    with open(log, "a") as stream:
        stream.write(f"$ {' '.join(map(str, command))}\n{done.stdout}")
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited {done.returncode}; see {log}")
    return done.stdout


def simulate(kind, folder):
    """Compile and run one testbench in folder; returns vvp's output."""
    top = BENCHES[kind][0]
    folder.mkdir(parents=True, exist_ok=True)
    image, log = folder / f"{top}.vvp", folder / f"{top}.log"
    log.write_text("")
    built = run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL),
                 str(ROOT / "benches" / f"{top}.sv")], log)
    problems = compile_problems(built)
    if problems:
        raise LogicError(f"iverilog reported '{problems[0]}'; see {log}")
    return run(["vvp", "-n", str(image)], log)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise LogicError(f"usage: logic.py {'|'.join(BENCHES)}")
    kind = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    text = simulate(kind, folder)
    taken = figures(text, kind)

    reports = report_lines(text, kind)
    for line in reports[:SHOWN]:
        print(line, file=sys.stderr)
    if len(reports) > SHOWN:
        print(f"and {len(reports) - SHOWN} more report lines", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{BENCHES[kind][0]}: {usage.ru_utime + usage.ru_stime:.2f} CPU seconds", file=sys.stderr)

    for name, value in taken.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
