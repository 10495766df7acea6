# ---------------------------------------------------------------------------
# spice.py  Running ngspice from command benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from zoomadc.measure import MeasureError

FATAL = re.compile(r"^(error|fatal)|simulation interrupted|timestep too small|"
                   r"no such vector|could not find|measure .* failed|doanalyses", re.IGNORECASE | re.MULTILINE)


def _check(deck, log, status):
    text = Path(log).read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"ngspice exited {status} on {deck.name}; see {log}")
    found = FATAL.search(text)
    if found:
        raise MeasureError(f"ngspice reported '{found.group(0).strip()}' on {deck.name}; see {log}")
    return text


def run_many(decks):
    """Run decks side by side in batch mode, each in its own folder, one thread each.

    Returns their log texts and CPU seconds, in the order given. Every deck
    runs to its end before the first failure is raised.
    """
    started = []
    for deck in map(Path, decks):
        log = deck.with_suffix(".log")
        stream = open(log, "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        started.append((deck, log, stream, process))
    results = []
    for deck, log, stream, process in started:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stream.close()
        results.append((deck, log, process.returncode, usage.ru_utime + usage.ru_stime))
    texts = [_check(deck, log, code) for deck, log, code, _ in results]
    return texts, [cpu for *_, cpu in results]


def run(deck, log=None):
    """Run one deck; returns its log text and CPU seconds."""
    deck = Path(deck)
    if log is not None and Path(log) != deck.with_suffix(".log"):
        raise MeasureError("the log of a deck is its name with .log")
    texts, cpu = run_many([deck])
    return texts[0], cpu[0]


def measured(text, name):
    """Value of a meas result line 'name = value' in an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"measure {name} appears {len(found)} times in the log")
    return float(found[0])


def vectors(names):
    """The .save line and the wrdata list for the named vectors."""
    return ".save " + " ".join(names), " ".join(names)


def cells_used(texts):
    """Kit standard cells instantiated in the given netlist texts."""
    found = set()
    for text in texts:
        found.update(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, re.IGNORECASE))
    return sorted(name.lower() for name in found)


def subcircuits(library, names):
    """The text of the named subcircuits of a SPICE library, each exactly once."""
    wanted, taken, lines, inside = {name.lower() for name in names}, set(), [], False
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1].lower() in wanted and words[1].lower() not in taken
            if inside:
                taken.add(words[1].lower())
        if inside:
            lines.append(line)
            if words[:1] and words[0].lower() == ".ends":
                inside = False
    missing = wanted - taken
    if missing:
        raise MeasureError(f"{library} has no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"
