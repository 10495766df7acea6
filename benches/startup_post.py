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

    # int1's common mode against vcmo where rst falls
    releases = measure.crossings(time, measure.column(waves, "v(xdut.rst)"), supply / 2, "fall")
    releases = releases[releases > RAMP_END]
    if releases.size == 0:
        raise measure.MeasureError("rst never falls after the ramp")
    release = releases[0]
    y1p = measure.column(waves, "v(xdut.y1p)")
    y1n = measure.column(waves, "v(xdut.y1n)")
    vcmo = measure.column(waves, "v(xdut.vcmo)")
    at_release = measure.sample(time, (y1p + y1n) / 2 - vcmo, [release])[0]

    first = common("v(xdut.y1p)", "v(xdut.y1n)")
    second = common("v(xdut.y2p)", "v(xdut.y2n)")
    target1 = float(measure.column(waves, "v(xdut.vcmo)")[-1])
    target2 = float(measure.column(waves, "v(vcm)")[-1])
    samples = max(measure.settle_count(first, target1, TOLERANCE), measure.settle_count(second, target2, TOLERANCE))
    print(f"int1 common mode {first[-1]:.4f} V against {target1:.4f} V, int2 {second[-1]:.4f} V against {target2:.4f} V")
    print(f"rst falls at {release * 1e6:.4f} us")
    print(f"settle_cycles = {int(np.ceil(samples / 2))}")
    print(f"cm_release_mv = {1000 * at_release:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
