# ---------------------------------------------------------------------------
# plots.py  Datasheet curves from sign-off run folders
# ---------------------------------------------------------------------------
"""Draws the datasheet's curves from the folders that `make plots` fills.

Usage: python3 doc/plots.py RUNS TONE OUT

RUNS holds the signoff sim folders loop/, startup/ and model/, TONE the
folder of `make tone`, and OUT receives the PNG files.
"""
import subprocess
import sys
from pathlib import Path

import matplotlib

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from zoomadc import decimator as dec  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6.0, 3.6)
DPI = 110
REVISION = "unknown"


def table(path):
    """Columns of a text table whose first line names them (wrdata, or numpy's header)."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plots: missing {path}; run the make target that writes it")
    with open(path) as stream:
        names = stream.readline().lstrip("#").split()
    data = np.loadtxt(path, comments="#", skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names[:data.shape[1]])}


def one(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plots: {len(found)} files match {folder}/{pattern}, not one")
    return found[0]


def revision():
    """Short hash of the checkout, marked when circuits, benches or the model differ from it."""
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit("plots: the revision cannot be read (git rev-parse failed)")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "zoomadc", "layout"],
                             capture_output=True, text=True).stdout.strip()
    return run.stdout.strip() + (" with uncommitted changes" if changed else "")


def source(figure, view, run):
    """Names the view and the run that made a curve, under the axes."""
    figure.text(0.01, 0.005, f"{view}; {run}; revision {REVISION}", fontsize=6.5, color="dimgrey",
                ha="left", va="bottom")


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------
def spectrum(runs, out):
    data = table(one(runs / "model", "spec/model/tt_amp_dbfs_*/spectrum.txt"))
    hz, density = data["frequency_hz"], data["psd_v2_per_hz"]
    keep = hz > 0
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(hz[keep], 10 * np.log10(density[keep]), linewidth=0.7)
    axes.axvline(1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSD (dBV$^2$/Hz)")
    axes.set_title("Model output, -1.5 dBFS tone, tt, 2$^{18}$ periods")
    axes.grid(True, which="both", linewidth=0.3)
    source(figure, "Model, parameters simulated at tt with OTA1 extracted", "signoff sim model --corner tt")
    save(figure, out / "spectrum.png")


def loop_gain(runs, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for corner in CORNERS:
        data = table(runs / "loop" / "spec" / "ota1_loop" / corner / "ota1_loop_gain.txt")
        magnitude.semilogx(data["frequency"], 20 * np.log10(data["mag"]), label=corner)
        phase.semilogx(data["frequency"], data["ph"], label=corner)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("OTA1 loop gain in the integrating phase (extracted OTA1)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend()
    source(figure, "Schematic with OTA1 extracted", "signoff sim ota1_loop --corner tt,ss_cold,ff_hot")
    save(figure, out / "ota1_loop.png")


def straddle(tone, out):
    data = table(one(tone, "spec/zoom_tone/tt_*/straddle.txt"))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(data["period"], data["margin_lsb"], marker=".", linewidth=0.7)
    axes.axhline(0, color="red", linewidth=0.8)
    axes.set_ylim(bottom=-0.2)
    axes.set_xlabel("Judged period")
    axes.set_ylabel("Straddle margin (LSB)")
    axes.set_title("Coarse path, -1.5 dBFS 20 kHz tone, tt")
    axes.grid(True, linewidth=0.3)
    source(figure, "Schematic of the coarse path (no OTA1)", "make tone (zoom_tone at tt)")
    save(figure, out / "straddle.png")


def startup(runs, out):
    data = table(runs / "startup" / "spec" / "startup" / "tt" / "startup.txt")
    time = 1e6 * data["time"]
    first = (data["v(xdut.y1p)"] + data["v(xdut.y1n)"]) / 2 - data["v(xdut.vcmo)"]
    second = (data["v(xdut.y2p)"] + data["v(xdut.y2n)"]) / 2 - data["v(vcm)"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, 1e3 * first, label="int1 less vcmo", linewidth=0.8)
    axes.plot(time, 1e3 * second, label="int2 less vcm", linewidth=0.8)
    axes.axhspan(-20, 20, color="green", alpha=0.1)
    axes.set_ylim(-200, 200)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Output common mode (mV)")
    axes.set_title("Start-up from a 0 to VDD ramp, tt")
    axes.grid(True, linewidth=0.3)
    source(figure, "Schematic with OTA1 extracted", "signoff sim startup --corner tt")
    axes.legend()
    save(figure, out / "startup.png")


def noise(runs, out):
    data = table(one(runs / "model", "spec/model/tt_amp_dbfs_*/ota1_noise.txt"))
    names = list(data)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(data[names[0]], 1e9 * data[names[1]])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/$\\sqrt{Hz}$)")
    axes.set_title("OTA1 differential input-referred noise, tt (.noise)")
    axes.grid(True, which="both", linewidth=0.3)
    source(figure, "OTA1 extracted, in its integrator feedback", "signoff sim model --corner tt")
    save(figure, out / "ota1_noise.png")


def decimation(out):
    figure, (wide, band) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]))
    frequency = np.geomspace(10.0, 1e6, 6000)
    for rate, label in ((0, "1 kHz band, 4 kS/s"), (1, "2 kHz band, 8 kS/s"), (2, "4 kHz band, 16 kS/s")):
        gain = 20 * np.log10(np.maximum(dec.response(rate, frequency), 1e-9))
        wide.semilogx(frequency, gain, label=label, linewidth=0.8)
        edge = dec.MODES[rate][0]
        inside = np.linspace(0.0, edge, 400)
        band.plot(inside / 1e3, 20 * np.log10(dec.response(rate, inside)), label=label)
    wide.set_ylim(-140, 5)
    wide.set_xlabel("Input frequency (Hz)")
    wide.set_ylabel("Gain (dB)")
    wide.set_title("Decimator, whole chain")
    wide.grid(True, which="both", linewidth=0.3)
    wide.legend(fontsize=7, loc="lower left")
    band.set_xlabel("Frequency (kHz)")
    band.set_ylabel("Gain (dB)")
    band.set_title("Passband")
    band.grid(True, linewidth=0.3)
    source(figure, "the decimator's integer coefficients (zoomadc/decimator.py)", "doc/plots.py")
    save(figure, out / "decimator.png")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plots.py RUNS TONE OUT")
    runs, tone, out = (Path(arg) for arg in sys.argv[1:])
    global REVISION
    REVISION = revision()
    out.mkdir(parents=True, exist_ok=True)
    spectrum(runs, out)
    loop_gain(runs, out)
    straddle(tone, out)
    startup(runs, out)
    noise(runs, out)
    decimation(out)


if __name__ == "__main__":
    main()
