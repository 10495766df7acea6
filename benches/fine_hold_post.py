# ---------------------------------------------------------------------------
# fine_hold_post.py  Errors of the values held for comp_fine and on Csam2
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from zoomadc import converter, measure  # noqa: E402

JUDGED = 6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDDD"])
    waves = measure.read_wrdata(folder / "fine_hold.txt")
    time = measure.column(waves, "time")

    # the edges after the integrators' release
    releases = measure.crossings(time, measure.column(waves, "v(rst)"), supply / 2, "fall")
    if releases.size != 1:
        raise measure.MeasureError(f"rst falls {releases.size} times")
    edges = converter.rising_edges(waves, supply)
    edges = edges[edges > releases[0]]
    if edges.size != JUDGED:
        raise measure.MeasureError(f"{edges.size} rising edges after the release, not {JUDGED}")
    inputs = converter.comparator_inputs((ROOT / "circuits" / "fine.sp").read_text(),
                                         (ROOT / "benches" / "fine_hold.sp").read_text())
    held = converter.held_values(waves, supply, edges, inputs)

    # The steps must take both integrators to both signs, or the run does not
    # test what it claims.
    for name in ("y1", "y2"):
        if not (held[name].min() < -0.02 and held[name].max() > 0.02):
            raise measure.MeasureError(f"{name} stays on one side of zero")

    bits = converter.period_codes(waves, ["v(finep)"], supply, edges)
    for index, edge in enumerate(edges):
        print(f"edge {1e6 * edge:.3f} us: y2 {1e3 * held['y2'][index]:8.3f} mV held {1e3 * held['fine'][index]:8.3f} mV"
              f" bit {bits[index]}, y1 {1e3 * held['y1'][index]:8.3f} mV on Csam2 {1e3 * held['csam2'][index]:8.3f} mV")
    fine, csam2 = converter.hold_errors_mv(held)
    wrong = int(np.sum(bits != (held["fine"] > 0).astype(int)))
    print(f"fine_hold_mv = {fine:.4f}")
    print(f"csam2_hold_mv = {csam2:.4f}")
    print(f"hold_error_mv = {max(fine, csam2):.4f}")
    print(f"y2_span_mv = {1e3 * float(np.ptp(held['y2'])):.2f}")
    print(f"fine_bits_against_held = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"fine_hold_post: {error}", file=sys.stderr)
        sys.exit(1)
