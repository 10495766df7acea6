# ---------------------------------------------------------------------------
# zoom_dc_post.py  Decimated error of the whole converter
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from zoomadc import converter, measure  # noqa: E402

# Eight start-up periods: on the five runs of the CI run of 79da143 (48
# periods each), judging periods 8 to 39 gave the same error as 16 to 47 at
# every corner and input, to the fourth decimal.
STARTUP = 8
JUDGED = 32


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDDD"])
    vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    waves = measure.read_wrdata(folder / "zoom_dc.txt")

    edges = converter.rising_edges(waves, supply)
    dout = converter.period_codes(waves, converter.dout_names(), supply, edges)
    late = converter.period_codes(waves, ["v(late)"], supply, edges)
    if dout.size < STARTUP + JUDGED:
        raise measure.MeasureError(f"{dout.size} periods, {STARTUP + JUDGED} needed")
    judged = dout[STARTUP:STARTUP + JUDGED]

    vin = float(np.median(measure.column(waves, "v(vset)")))
    error = measure.dc_error_lsb(vin, judged, vref)
    time = measure.column(waves, "time")
    swing = measure.column(waves, "v(xdut.y1p)") - measure.column(waves, "v(xdut.y1n)")
    after = time >= edges[STARTUP]

    print("codes: " + " ".join(str(code) for code in judged))
    print(f"error_lsb = {abs(error):.5f}")
    print(f"late_periods = {int(late[STARTUP:STARTUP + JUDGED].sum())}")
    print(f"swing_peak_mv = {1e3 * float(np.max(np.abs(swing[after]))):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"zoom_dc_post: {error}", file=sys.stderr)
        sys.exit(1)
