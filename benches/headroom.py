# ---------------------------------------------------------------------------
# headroom.py  OTA1 stack headroom on the schematic or the extracted layout
# ---------------------------------------------------------------------------
# Usage (a command bench): python3 benches/headroom.py DECK
#
# DECK is benches/DECK.sp, a plain deck whose control block holds the line
# @HEADROOM@. Each of OTA1's stacked devices is found in the cell netlist by
# its nets (an extracted layout renames and splits devices into fingers),
# and the line becomes Vds - Vdsat of every finger, with the least of them
# in `least`. The deck then prints its figures, which are passed on.
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zoomadc import spice  # noqa: E402
from zoomadc.measure import MeasureError  # noqa: E402

# role: drain, gate, source in ota1, and its Vds in the bench's nets
STACK = [
    ("head", "top", "vbp", "vdda", "v(vdda) - v(xdut.top)"),
    ("pa", "pa", "inp", "top", "v(xdut.top) - v(xdut.pa)"),
    ("pb", "pb", "inn", "top", "v(xdut.top) - v(xdut.pb)"),
    ("pca", "outn", "vcp", "pa", "v(xdut.pa) - v(outn)"),
    ("pcb", "outp", "vcp", "pb", "v(xdut.pb) - v(outp)"),
    ("nca", "outn", "vcn", "na", "v(outn) - v(xdut.na)"),
    ("ncb", "outp", "vcn", "nb", "v(outp) - v(xdut.nb)"),
    ("na", "na", "inp", "bot", "v(xdut.na) - v(xdut.bot)"),
    ("nb", "nb", "inn", "bot", "v(xdut.nb) - v(xdut.bot)"),
    ("tail", "bot", "tail", "vssa", "v(xdut.bot)"),
]
FIGURES = {"ota1_op": ["headroom_mv"], "vcmo_mc": ["headroom_mv", "vcmo_v"]}


def headroom_lines(netlist):
    """Control lines that leave the least Vds - Vdsat of the stack in `least`."""
    lines = ["let least = 1e3"]
    for role, drain, gate, source, vds in STACK:
        fingers = spice.devices(netlist, "ota1", drain, gate, source)
        if not fingers:
            raise MeasureError(f"no device of ota1's {role} ({drain} {gate} {source}) in the netlist")
        for k, (name, model) in enumerate(fingers):
            var = f"h_{role}_{k}"
            lines += [f"let {var} = {vds} - @m.xdut.{name}.m{model}[vdsat]",
                      f"if {var} < least", f"  let least = {var}", "end"]
    return lines


def fill(body, lines):
    """The deck body with its marker line replaced and its own cell includes dropped.

    The cells come from the sign-off's netlist, not from circuits/. The
    marker is a line that is @HEADROOM@ alone; there must be exactly one.
    """
    kept = [line for line in body.splitlines() if not line.startswith(".include $ROOT/circuits/")]
    if [line.strip() for line in kept].count("@HEADROOM@") != 1:
        raise MeasureError("the deck needs one line that is @HEADROOM@ alone")
    return "\n".join("\n".join(lines) if line.strip() == "@HEADROOM@" else line for line in kept)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        raise SystemExit(f"usage: headroom.py {'|'.join(FIGURES)}")
    name = sys.argv[1]
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    body = fill(body, headroom_lines(netlist.read_text()))
    deck = folder / f"{name}_run.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}", body]) + "\n")
    log, _ = spice.run(deck)
    for figure in FIGURES[name]:
        print(f"{figure} = {spice.measured(log, figure):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
