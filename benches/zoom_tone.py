# ---------------------------------------------------------------------------
# zoom_tone.py  Straddle, power and swing on a tone
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from zoomadc import converter, measure, spice  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COARSE_PARENTS = ["dac31", "sar", "ctrl"]
WHOLE_PARENTS = ["dac31", "int1", "int2", "sar", "ctrl", "zoom_adc"]

# ---------------------------------------------------------------------------
# Run lengths
# ---------------------------------------------------------------------------
# The 100 straddle periods are four runs of 25 consecutive periods of the
# tone, side by side, each after the two periods that K needs from reset.
# The SAR restarts from a known state every period, so a run boundary
# changes no code. The whole converter runs 40 periods with the tone's
# rising zero crossing at period 25, and is judged from period 10 on.
CHUNKS, CHUNK_JUDGED, CHUNK_START = 4, 25, 2
WHOLE_PERIODS, WHOLE_START, WHOLE_CROSSING = 40, 10, 25
TONE_CROSSING = 50


def environment():
    env = os.environ
    corner = {
        "vdd": float(env["SIGNOFF_VDD"]), "vddd": float(env["SIGNOFF_VDDD"]),
        "vrefp": float(env["SIGNOFF_VREFP"]), "vrefn": float(env["SIGNOFF_VREFN"]),
        "amp_dbfs": float(env["SIGNOFF_AMP_DBFS"]), "fin_hz": float(env["SIGNOFF_FIN_HZ"]),
    }
    return Path(env["SIGNOFF_DIR"]).resolve(), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), corner


def write_deck(folder, template, name, parents, header, netlist, corner, periods, crossing, names):
    """A deck from a template, with the rising zero crossing of the tone at period `crossing`."""
    vref = corner["vrefp"] - corner["vrefn"]
    amp = measure.dbfs_amplitude(corner["amp_dbfs"], vref)
    phase = -360.0 * ((crossing * converter.PERIOD * corner["fin_hz"]) % 1.0)
    save, listed = spice.vectors(names)
    body = (ROOT / "benches" / f"{template}.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = (rest.replace("@ROOT@", str(ROOT)).replace("@SAVE@", save).replace("@VECTORS@", listed)
            .replace("@DATA@", f"{name}.txt"))

    # kit cells that only the parents use are not in the cell netlist, and
    # the parents are inlined with $ROOT resolved, as signoff does for decks
    texts = [(ROOT / "circuits" / f"{parent}.sp").read_text() for parent in parents]
    defined = spice.cells_used([line for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt")])
    kit = folder / f"{name}_kit.spice"
    kit.write_text(spice.subcircuits(KIT_CELLS, [cell for cell in spice.cells_used(texts) if cell not in defined]))
    lines = [title, f".include {header}", f".include {netlist}", f".include {kit}"]
    lines += [text.replace("$ROOT", str(ROOT)) for text in texts]
    lines += [f".param amp={amp:.6g} phase={phase:.6g} periods={periods} fin_hz={corner['fin_hz']:.6g}", rest]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


# ---------------------------------------------------------------------------
# Coarse path
# ---------------------------------------------------------------------------
SEL = [f"v(sel{unit})" for unit in range(31)]
COARSE_VECTORS = ["v(clk)", "v(phi1)", "v(phi2)", "v(inp)", "v(inn)", *converter.k_names(), "v(late)", *SEL]


def coarse_decks(folder, header, netlist, corner):
    decks = []
    for chunk in range(CHUNKS):
        # run time t is tone time t + (chunk x 25 - 2) periods
        crossing = TONE_CROSSING - (chunk * CHUNK_JUDGED - CHUNK_START)
        decks.append(write_deck(folder, "zoom_tone_coarse", f"coarse{chunk}", COARSE_PARENTS, header, netlist,
                                corner, CHUNK_START + CHUNK_JUDGED + 1, crossing, COARSE_VECTORS))
    return decks


def coarse_figures(deck, corner):
    waves = measure.read_wrdata(deck.with_suffix(".txt"))
    supply, vref = corner["vddd"], corner["vrefp"] - corner["vrefn"]
    time = measure.column(waves, "time")
    edges = converter.rising_edges(waves, supply)[CHUNK_START:CHUNK_START + CHUNK_JUDGED]
    k = converter.period_codes(waves, converter.k_names(), supply, edges)
    late = converter.period_codes(waves, ["v(late)"], supply, edges)
    if k.size != CHUNK_JUDGED:
        raise measure.MeasureError(f"{deck.name} gave {k.size} periods, not {CHUNK_JUDGED}")

    # the modulator samples the input at the falling edge of phi1
    falls = measure.crossings(time, measure.column(waves, "v(phi1)"), supply / 2, "fall")
    instants = []
    for edge in edges:
        inside = falls[(falls > edge) & (falls < edge + converter.PERIOD)]
        if inside.size != 1:
            raise measure.MeasureError(f"{deck.name}: {inside.size} falling edges of phi1 in one period")
        instants.append(inside[0])
    vin = measure.sample(time, measure.column(waves, "v(inp)") - measure.column(waves, "v(inn)"), instants)
    margins = measure.straddle_margins(vin, k, vref)

    changes = np.concatenate([measure.crossings(time, measure.column(waves, name), supply / 2, edge)
                              for name in SEL for edge in ("rise", "fall")])
    rises = measure.crossings(time, measure.column(waves, "v(phi2)"), supply / 2, "rise")
    setup = measure.least_setup(changes[changes >= edges[0]], rises)
    return margins, k, int(late.sum()), setup


# ---------------------------------------------------------------------------
# Whole converter
# ---------------------------------------------------------------------------
def whole_deck(folder, header, netlist, corner):
    names = ["v(clk)", "v(xdut.y1p)", "v(xdut.y1n)", *converter.dout_names()]
    deck = write_deck(folder, "zoom_tone_whole", "whole", WHOLE_PARENTS, header, netlist, corner,
                      WHOLE_PERIODS, WHOLE_CROSSING, names)
    start, stop = WHOLE_START * converter.PERIOD, WHOLE_PERIODS * converter.PERIOD
    text = deck.read_text().replace(
        "\nrun\n",
        "\nrun\n"
        f"meas tran charge_analog integ i(vsa) from={start:.4g} to={stop:.4g}\n"
        f"meas tran charge_digital integ i(vsd) from={start:.4g} to={stop:.4g}\n", 1)
    deck.write_text(text.replace(".save ", ".save i(vsa) i(vsd) ", 1))
    return deck


def whole_figures(deck, log, corner):
    start, stop = WHOLE_START * converter.PERIOD, WHOLE_PERIODS * converter.PERIOD
    charge = spice.measured(log, "charge_analog") * corner["vdd"] + spice.measured(log, "charge_digital") * corner["vddd"]
    waves = measure.read_wrdata(deck.with_suffix(".txt"))
    time = measure.column(waves, "time")
    swing = measure.column(waves, "v(xdut.y1p)") - measure.column(waves, "v(xdut.y1n)")
    return {"power_uw": -1e6 * charge / (stop - start),
            "swing_peak_mv": 1e3 * float(np.max(np.abs(swing[time >= start])))}


def main():
    folder, header, netlist, corner = environment()
    coarse = coarse_decks(folder, header, netlist, corner)
    whole = whole_deck(folder, header, netlist, corner)
    logs, cpu = spice.run_many(coarse + [whole])

    margins, codes, late, setups = [], [], 0, []
    for deck in coarse:
        chunk_margins, k, chunk_late, setup = coarse_figures(deck, corner)
        margins.append(chunk_margins)
        codes.extend(int(code) for code in k)
        late += chunk_late
        setups.append(setup)
    margins = np.concatenate(margins)
    print("k: " + " ".join(str(code) for code in codes))

    figures = {"straddle_margin_lsb": float(margins.min()), "cycles": int(margins.size),
               "late_periods": late, "sel_setup_ns": 1e9 * min(setups)}
    figures.update(whole_figures(whole, logs[-1], corner))
    coarse_periods = CHUNKS * (CHUNK_START + CHUNK_JUDGED + 1)
    figures["coarse_cpu_s_per_period"] = sum(cpu[:-1]) / coarse_periods
    figures["whole_cpu_s_per_period"] = cpu[-1] / WHOLE_PERIODS
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError, IndexError) as error:
        print(f"zoom_tone: {error}", file=sys.stderr)
        sys.exit(1)
