# ---------------------------------------------------------------------------
# converter.py  Period-by-period reading of converter runs
# ---------------------------------------------------------------------------
import numpy as np

from zoomadc import measure
from zoomadc.measure import MeasureError

PERIOD = 500e-9
CODE_READ = 240e-9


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
