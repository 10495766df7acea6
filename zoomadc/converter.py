# ---------------------------------------------------------------------------
# converter.py  Period-by-period reading of converter runs
# ---------------------------------------------------------------------------
import numpy as np

from zoomadc import measure, spice
from zoomadc.measure import MeasureError

PERIOD = 500e-9
CODE_READ = 240e-9
HOLD_LEAD = 1e-9


def rising_edges(waves, supply):
    time = measure.column(waves, "time")
    edges = measure.crossings(time, measure.column(waves, "v(clk)"), supply / 2, "rise")
    if edges.size < 2:
        raise MeasureError("the clock has fewer than two rising edges")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - PERIOD) > 0.02 * PERIOD):
        raise MeasureError("the clock edges are not 500 ns apart")
    return edges


def period_codes(waves, names, supply, edges):
    """Codes on the named outputs, read CODE_READ after each rising edge that the run reaches past."""
    time = measure.column(waves, "time")
    instants = edges + CODE_READ
    instants = instants[instants <= time[-1]]
    bits = [measure.column(waves, name) for name in names]
    return measure.decode_bus(time, bits, instants, supply)


def dout_names():
    return [f"v(dout{bit})" for bit in range(4, -1, -1)]


def k_names():
    return [f"v(k{bit})" for bit in range(4, -1, -1)]


def comparator_inputs(fine, parent, parent_cell=None):
    """Nets, named from the parent, that comp_fine's comparator takes as its inputs.

    fine is the text of the subcircuit `fine` (sampling pair and comparator),
    parent the text that places it once, inside parent_cell or at the top
    level. A net inside fine comes back as 'xfine.net', a port of fine as the
    parent's net on that port, so the figures follow the wiring that ran.
    """
    comparators = spice.instances(fine, "fine", "strongarm")
    placed = spice.instances(parent, parent_cell, "fine")
    if len(comparators) != 1 or len(placed) != 1:
        raise MeasureError(f"{len(comparators)} comparators in fine, {len(placed)} fine in the parent")
    pins = spice.ports(fine, "fine")
    name, nets = placed[0]
    if len(nets) != len(pins):
        raise MeasureError(f"{name} has {len(nets)} nets for the {len(pins)} ports of fine")
    return [nets[pins.index(net)] if net in pins else f"{name}.{net}" for net in comparators[0][1][:2]]


def held_values(waves, supply, edges, inputs, prefix=""):
    """Values held for comp_fine and on Csam2 in each period that starts at an edge, differential volts.

    comp_fine's inputs (the two nets `inputs`, from comparator_inputs) are
    read where clkf rises and set against int2's output HOLD_LEAD before the
    clock edge. Csam2 (lp - rp against ln - rn in xint2) is read HOLD_LEAD
    before phi2 falls and set against int1's output HOLD_LEAD before phi2e
    falls, while OTA1 still has its feedback. Csam2's vcmo-side plates float from phi2e on, so their
    charge, which phi1 passes on to int2, is fixed there. The input-side
    switches that open with phi2 then kick both plates together, which
    changes the voltage across Csam2 by the floating plate's parasitic share
    but not that charge. `prefix` names the instance that holds the
    integrators.
    """
    time = measure.column(waves, "time")

    def net(name):
        return measure.column(waves, f"v({prefix}{name})")

    def once(name, edge, what):
        return measure.one_per_period(measure.crossings(time, net(name), supply / 2, edge), edges, PERIOD, what)

    edges = np.asarray(edges, dtype=float)
    decided = once("clkf", "rise", "rising edges of clkf")
    opened = once("phi2e", "fall", "falling edges of phi2e")
    closed = once("phi2", "fall", "falling edges of phi2")
    if np.any(decided <= opened) or np.any(closed - HOLD_LEAD <= opened):
        raise MeasureError("clkf rises, or phi2 falls, too soon after phi2e falls")

    pair = net(inputs[0]) - net(inputs[1])
    csam2 = net("xint2.lp") - net("xint2.rp") - net("xint2.ln") + net("xint2.rn")
    return {"fine": measure.sample(time, pair, decided),
            "y2": measure.sample(time, net("y2p") - net("y2n"), edges - HOLD_LEAD),
            "csam2": measure.sample(time, csam2, closed - HOLD_LEAD),
            "y1": measure.sample(time, net("y1p") - net("y1n"), opened - HOLD_LEAD)}


def hold_errors_mv(held):
    """Largest error of comp_fine's pair and of Csam2 against what they should hold, in mV."""
    try:
        fine, y2, csam2, y1 = (np.asarray(held[name], dtype=float) for name in ("fine", "y2", "csam2", "y1"))
    except KeyError as error:
        raise MeasureError(f"no held values {error}") from None
    if fine.size == 0 or not fine.shape == y2.shape == csam2.shape == y1.shape:
        raise MeasureError("held values are empty or differ in count")
    if not all(np.all(np.isfinite(values)) for values in (fine, y2, csam2, y1)):
        raise MeasureError("a held value is not finite")
    return 1e3 * float(np.max(np.abs(fine - y2))), 1e3 * float(np.max(np.abs(csam2 - y1)))
