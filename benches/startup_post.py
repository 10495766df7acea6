# ---------------------------------------------------------------------------
# startup_post.py  Settling of both integrator common modes
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from zoomadc import converter, measure  # noqa: E402

RAMP_END = 1e-6
TOLERANCE = 0.020


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDDD"])
    waves = measure.read_wrdata(folder / "startup.txt")
    time = measure.column(waves, "time")

    # both phases of every period after the ramp, 10 ns before each clock edge
    edges = converter.rising_edges(waves, supply)
    edges = edges[edges > RAMP_END]
    instants = np.sort(np.concatenate([edges[1:] - 10e-9, edges[:-1] + 240e-9]))

    def common(plus, minus):
        return measure.sample(time, (measure.column(waves, plus) + measure.column(waves, minus)) / 2, instants)

    first = common("v(xdut.y1p)", "v(xdut.y1n)")
    second = common("v(xdut.y2p)", "v(xdut.y2n)")
    target1 = float(measure.column(waves, "v(xdut.vcmo)")[-1])
    target2 = float(measure.column(waves, "v(vcm)")[-1])
    samples = max(measure.settle_count(first, target1, TOLERANCE), measure.settle_count(second, target2, TOLERANCE))
    print(f"int1 common mode {first[-1]:.4f} V against {target1:.4f} V, int2 {second[-1]:.4f} V against {target2:.4f} V")
    print(f"settle_cycles = {int(np.ceil(samples / 2))}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
