# ---------------------------------------------------------------------------
# spice.py  Running ngspice from command benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import time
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


def run_many(decks, progress=None, every=30.0):
    """Run decks side by side in batch mode, each in its own folder, one thread each.

    Returns their log texts and CPU seconds, in the order given. Every deck
    runs to its end before the first failure is raised. While they run,
    progress(decks still running) is called every `every` seconds.
    """
    running = {}
    for deck in map(Path, decks):
        log = deck.with_suffix(".log")
        stream = open(log, "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        running[process.pid] = (deck, log, stream)
    finished, last = {}, time.monotonic()
    while running:
        for pid in list(running):
            done, status, usage = os.wait4(pid, os.WNOHANG)
            if done == pid:
                deck, log, stream = running.pop(pid)
                stream.close()
                finished[deck] = (log, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime)
        time.sleep(0.5)
        if running and progress is not None and time.monotonic() - last >= every:
            last = time.monotonic()
            progress([deck for deck, _, _ in running.values()])
    results = [(deck, *finished[deck]) for deck in map(Path, decks)]
    texts = [_check(deck, log, code) for deck, log, code, _ in results]
    return texts, [cpu for *_, cpu in results]


def progress_init(folder):
    """The sign-off's ngspice start-up file in folder, with its progress reports on.

    ngspice reads a .spiceinit in its working folder ahead of the one in
    SPICE_USERINIT_DIR. The copy differs only in leaving out norefvalue, so
    that the log shows how far a long transient has come.
    """
    source = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not source.is_file():
        raise MeasureError(f"no ngspice start-up file at {source}")
    lines = [line for line in source.read_text().splitlines() if "norefvalue" not in line]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulated(log):
    """Last simulated time that ngspice reported in a log, or 0 before the first report."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return 0.0
    found = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", text)
    return float(found[-1]) if found else 0.0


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


def devices(netlist, subckt, drain, gate, source):
    """MOSFET instances of a subcircuit joined to the given nets.

    Works on a hand-written schematic and on an extracted netlist alike: a
    device matches when its gate is `gate` and its other two channel
    terminals are `drain` and `source` in either order (extraction may swap
    them). Returns (instance, model) pairs, lower case, in netlist order.
    """
    lines, inside, found = [], False, False
    for raw in netlist.splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            found = found or inside
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if words[0] == "+" or line.lstrip().startswith("+"):
                if not lines:
                    raise MeasureError(f"a continuation line opens subcircuit {subckt}")
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line)
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {subckt}")
    wanted = {drain.lower(), source.lower()}
    matches = []
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        name, d, g, s, model = words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower()
        if ("fet" in model) and g == gate.lower() and {d, s} == wanted and (d != s or len(wanted) == 1):
            matches.append((name, model))
    return matches


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _body(text, subckt):
    """Statements of one subcircuit, or of the top level when subckt is None, and its ports."""
    inside, found, ports, body = subckt is None, subckt is None, [], []
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = subckt is not None and len(words) > 1 and words[1] == subckt.lower()
            if inside:
                found, ports = True, [word for word in words[2:] if "=" not in word]
            continue
        if words[0] == ".ends":
            inside = subckt is None
            continue
        if inside:
            body.append(words)
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {subckt}")
    return ports, body


def ports(text, subckt):
    return _body(text, subckt)[0]


def instances(text, subckt, cell):
    """Instances of `cell` in a subcircuit (None for the top level), as (name, nets) pairs."""
    found = []
    for words in _body(text, subckt)[1]:
        words = [word for word in words if "=" not in word]
        if words[0].startswith("x") and len(words) > 2 and words[-1] == cell.lower():
            found.append((words[0], words[1:-1]))
    return found
