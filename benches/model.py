# ---------------------------------------------------------------------------
# model.py  Modulator model with parameters simulated at the corner
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from zoomadc import blocks, model  # noqa: E402
from zoomadc.measure import MeasureError  # noqa: E402


def write_spectrum(path, output, frequency, amplitude_dbfs):
    """The output spectrum of the tone case, thinned on a log scale, for the datasheet's plot."""
    hz, density, _ = model.spectrum(output)
    keep = np.unique(np.concatenate([np.arange(0, 2000), np.geomspace(2000, hz.size - 1, 3000).astype(int)]))
    np.savetxt(path, np.column_stack([hz[keep], density[keep]]), fmt="%.6e",
               header=f"frequency_hz psd_v2_per_hz\ntone at {frequency:.4f} Hz and {amplitude_dbfs} dBFS")


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    vref = float(env["SIGNOFF_VREFP"]) - float(env["SIGNOFF_VREFN"])

    figures = blocks.characterise(folder, header, netlist, env)
    params = model.parameters(figures, vref)
    printed = {name: value for name, value in figures.items() if isinstance(value, (int, float))}

    # The sndr row sets the tone's amplitude, and its run also takes the
    # tone through the decimator; the interferer row runs the other cases.
    if "SIGNOFF_AMP_DBFS" in env:
        amplitude = float(env["SIGNOFF_AMP_DBFS"])
        figures, output, frequency = model.tone_case(params, amplitude)
        printed.update(figures)
        printed.update(model.decimator_case(params, amplitude))
        write_spectrum(folder / "spectrum.txt", output, frequency, amplitude)
    else:
        printed.update(model.interferer_case(params))
        printed.update(model.dc_case(params))
        printed.update(model.overload_case(params))

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
