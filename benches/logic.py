# ---------------------------------------------------------------------------
# logic.py  Icarus runs of the logic's testbenches
# ---------------------------------------------------------------------------
# Usage (a command bench): python3 benches/logic.py bench|reset|decim_bench|decim_reset
#
# The testbench and its RTL are compiled with iverilog -g2012 and run with
# vvp in $SIGNOFF_DIR (build/logic/ when run by hand). A bench ends with
# lines `RESULT name value` and `RESULT end`, and the figures are printed
# only when every one of them was read.
import os
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
SHOWN = 20


class Bench(NamedTuple):
    top: str
    sources: tuple      # patterns under ROOT, each of which must match
    results: tuple
    printed: tuple
    reports: tuple      # first words of the lines that name a failure
    outputs: int = 0    # output bits, for a reset test
    arguments: tuple = ()


CTRL = ("rtl/zoom_ctrl.sv",)
DECIM = ("rtl/zoom_decim.sv", "rtl/decim_*.sv")
SELF_CHECK = (("checks", "failures"), ("failures", "checks"), ("MISMATCH", "UNREACHED"))
RESET_TEST = (("instants", "unknown_outputs"), ("unknown_outputs",), ("UNKNOWN",))

BENCHES = {
    "bench":       Bench("logic_bench", CTRL, *SELF_CHECK),
    "reset":       Bench("logic_reset", CTRL, *RESET_TEST, outputs=53),
    "decim_bench": Bench("decim_bench", DECIM, *SELF_CHECK,
                         arguments=(f"+vectors={ROOT / 'tests' / 'cases' / 'decim'}",)),
    "decim_reset": Bench("decim_reset", DECIM, *RESET_TEST, outputs=25),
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
    starts = BENCHES[kind].reports
    return [line.strip() for line in text.splitlines() if line.split()[:1] and line.split()[0] in starts]


def figures(text, kind):
    """The figures of a run of the given kind, in the order they are printed.

    A count of failures must agree with the report lines: none when it is
    zero and some when it is not. A reset test must have checked at
    least one instant and name each unknown bit once.
    """
    bench = BENCHES[kind]
    results = read_results(text, bench.results)
    reports = report_lines(text, kind)
    if not bench.outputs:
        if results["failures"] == 0 and reports:
            raise LogicError(f"no failures counted but {len(reports)} reported")
        if results["failures"] > 0 and not reports:
            raise LogicError(f"{results['failures']} failures counted but none reported")
    else:
        if results["instants"] == 0:
            raise LogicError("the reset test checked no instant")
        if results["unknown_outputs"] > bench.outputs:
            raise LogicError(f"{results['unknown_outputs']} unknown outputs of {bench.outputs} bits")
        if results["unknown_outputs"] != len(reports):
            raise LogicError(f"{results['unknown_outputs']} unknown outputs counted but {len(reports)} named")
    return {name: results[name] for name in bench.printed}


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


def sources(kind):
    """The RTL files of a testbench in a fixed order. A pattern that matches no file fails."""
    files = []
    for pattern in BENCHES[kind].sources:
        matched = sorted(ROOT.glob(pattern))
        if not matched:
            raise LogicError(f"no file matches {pattern}")
        files += matched
    return files


def simulate(kind, folder):
    """Compile and run one testbench in folder; returns vvp's output."""
    bench = BENCHES[kind]
    folder.mkdir(parents=True, exist_ok=True)
    image, log = folder / f"{bench.top}.vvp", folder / f"{bench.top}.log"
    log.write_text("")
    built = run(["iverilog", "-g2012", "-s", bench.top, "-o", str(image),
                 *map(str, sources(kind)), str(ROOT / "benches" / f"{bench.top}.sv")], log)
    problems = compile_problems(built)
    if problems:
        raise LogicError(f"iverilog reported '{problems[0]}'; see {log}")
    return run(["vvp", "-n", str(image), *bench.arguments], log)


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
    print(f"{BENCHES[kind].top}: {usage.ru_utime + usage.ru_stime:.2f} CPU seconds", file=sys.stderr)

    for name, value in taken.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
