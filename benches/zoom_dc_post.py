# ---------------------------------------------------------------------------
# zoom_dc_post.py  Decimated error of the whole converter
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from zoomadc import converter, measure  # noqa: E402

# The integrators are released 2.25 us into the run, in period 4, and the
# 6 periods after that are judged. A sinc2 window that short reads up to
# about 1.3 LSB off by itself (window_error_lsb), so int1's change of state
# over the window corrects it, which is exact in the ideal loop for any
# window length.
LEAD = 5
JUDGED = 6
A1 = 31 / 21
END_OF_PHI2 = 1e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDDD"])
    vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    waves = measure.read_wrdata(folder / "zoom_dc.txt")
    time = measure.column(waves, "time")

    edges = converter.rising_edges(waves, supply)
    if edges.size < LEAD + JUDGED + 1:
        raise measure.MeasureError(f"{edges.size} clock edges, {LEAD + JUDGED + 1} needed")
    released = measure.crossings(time, measure.column(waves, "v(xdut.rst)"), supply / 2, "fall")
    if released.size != 1 or released[0] > edges[LEAD]:
        raise measure.MeasureError("the integrators are not released before the judged periods")

    judged = edges[LEAD:LEAD + JUDGED]
    dout = converter.period_codes(waves, converter.dout_names(), supply, judged)
    late = converter.period_codes(waves, ["v(late)"], supply, judged)

    # int1's differential state at the end of each phi2, just ahead of the
    # rising edge that ends it
    swing = measure.column(waves, "v(xdut.y1p)") - measure.column(waves, "v(xdut.y1n)")
    state = measure.sample(time, swing, edges[LEAD:LEAD + JUDGED + 1] - END_OF_PHI2)

    vin = float(np.median(measure.column(waves, "v(vset)")))
    error, window = measure.corrected_dc_error_lsb(vin, dout, np.diff(state), vref, A1)

    print("codes: " + " ".join(str(code) for code in dout))
    print(f"error_lsb = {abs(error):.5f}")
    print(f"window_error_lsb = {abs(window):.5f}")
    print(f"judged_periods = {dout.size}")
    print(f"late_periods = {int(late.sum())}")
    print(f"swing_peak_mv = {1e3 * float(np.max(np.abs(state))):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"zoom_dc_post: {error}", file=sys.stderr)
        sys.exit(1)
