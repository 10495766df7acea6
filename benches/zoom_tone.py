# ---------------------------------------------------------------------------
# zoom_tone.py  Straddle, power and swing on a tone
# ---------------------------------------------------------------------------
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from zoomadc import blocks, converter, measure, model, spice  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COARSE_PARENTS = ["sar", "ctrl"]
WHOLE_PARENTS = ["dac31", "int1", "int2", "fine", "sar", "ctrl", "zoom_adc"]

# ---------------------------------------------------------------------------
# Run lengths
# ---------------------------------------------------------------------------
# Lead-in periods cover the reset synchroniser and, in the whole converter,
# the CMFB preset and the integrators' reset. The coarse path gives K from
# its third period on and judges 100 periods, one whole period of the
# 20 kHz tone. The whole converter integrates from its fifth period on
# (rst falls 2.25 us into the run) and judges 8 periods about the tone's
# rising zero crossing.
COARSE_LEAD, COARSE_JUDGED = 2, 100
WHOLE_LEAD, WHOLE_JUDGED = 5, 8
TONE_CROSSING = 50
PROGRESS_SECONDS = 30


def environment():
    env = os.environ
    corner = {
        "vdd": float(env["SIGNOFF_VDD"]), "vddd": float(env["SIGNOFF_VDDD"]),
        "vrefp": float(env["SIGNOFF_VREFP"]), "vrefn": float(env["SIGNOFF_VREFN"]),
        "amp_dbfs": float(env["SIGNOFF_AMP_DBFS"]), "fin_hz": float(env["SIGNOFF_FIN_HZ"]),
    }
    return Path(env["SIGNOFF_DIR"]).resolve(), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), corner


def tone_phase(crossing, fin_hz):
    """Phase in degrees that puts the tone's rising zero crossing at period `crossing`."""
    return -360.0 * ((crossing * converter.PERIOD * fin_hz) % 1.0)


def write_deck(folder, template, name, parents, header, netlist, corner, periods, crossing, names):
    """A deck from a template, with the rising zero crossing of the tone at period `crossing`."""
    vref = corner["vrefp"] - corner["vrefn"]
    amp = measure.dbfs_amplitude(corner["amp_dbfs"], vref)
    phase = tone_phase(crossing, corner["fin_hz"])
    save, listed = spice.vectors(names)
    body = (ROOT / "benches" / f"{template}.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = (rest.replace("@ROOT@", str(ROOT)).replace("@SAVE@", save).replace("@VECTORS@", listed)
            .replace("@DATA@", f"{name}.txt"))

    # Kit cells that only the parents and the bench use are not in the cell
    # netlist. The parents are inlined with $ROOT resolved, as signoff does
    # for decks.
    texts = [(ROOT / "circuits" / f"{parent}.sp").read_text() for parent in parents]
    defined = spice.cells_used([line for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt")])
    kit = folder / f"{name}_kit.spice"
    kit.write_text(spice.subcircuits(KIT_CELLS, [cell for cell in spice.cells_used(texts + [rest]) if cell not in defined]))
    lines = [title, f".include {header}", f".include {netlist}", f".include {kit}"]
    lines += [text.replace("$ROOT", str(ROOT)) for text in texts]
    lines += [f".param amp={amp:.6g} phase={phase:.6g} periods={periods} fin_hz={corner['fin_hz']:.6g}", rest]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


# ---------------------------------------------------------------------------
# Straddle
# ---------------------------------------------------------------------------
def straddle(waves, edges, k, phase, supply, vref):
    """Margins of the input held at the fall of phi1e in each period.

    The modulator holds the input when phi1e opens the CDS short, a few ns
    before phi1 opens the input switches, whose charge then spikes the
    source for about a nanosecond. The input is read at phi1e's fall, so
    the figure is not taken on that spike.
    """
    time = measure.column(waves, "time")
    vin = measure.column(waves, "v(inp)") - measure.column(waves, "v(inn)")
    held = measure.sampled_at_falls(time, vin, measure.column(waves, phase), edges, supply, converter.PERIOD)
    return measure.straddle_margins(held, k, vref)


# ---------------------------------------------------------------------------
# Coarse path
# ---------------------------------------------------------------------------
SEL = [f"v(sel{unit})" for unit in range(31)]
COARSE_VECTORS = ["v(clk)", "v(phi1e)", "v(phi2)", "v(inp)", "v(inn)", *converter.k_names(), "v(late)", *SEL]


def coarse_deck(folder, header, netlist, corner):
    return write_deck(folder, "zoom_tone_coarse", "coarse", COARSE_PARENTS, header, netlist, corner,
                      COARSE_LEAD + COARSE_JUDGED + 1, COARSE_LEAD + TONE_CROSSING, COARSE_VECTORS)


def coarse_figures(deck, corner):
    waves = measure.read_wrdata(deck.with_suffix(".txt"))
    supply, vref = corner["vddd"], corner["vrefp"] - corner["vrefn"]
    time = measure.column(waves, "time")
    edges = converter.rising_edges(waves, supply)[COARSE_LEAD:COARSE_LEAD + COARSE_JUDGED]
    k = converter.period_codes(waves, converter.k_names(), supply, edges)
    late = converter.period_codes(waves, ["v(late)"], supply, edges)
    if k.size != COARSE_JUDGED:
        raise measure.MeasureError(f"{deck.name} gave {k.size} periods, not {COARSE_JUDGED}")
    margins = straddle(waves, edges, k, "v(phi1e)", supply, vref)

    setup = measure.sel_setup(waves, SEL, "v(phi2)", supply, edges[0])
    return margins, k, int(late.sum()), setup


# ---------------------------------------------------------------------------
# Whole converter
# ---------------------------------------------------------------------------
WHOLE_SEL = [f"v(xdut.sel{unit})" for unit in range(31)]
FINE_INPUTS = converter.comparator_inputs((ROOT / "circuits" / "fine.sp").read_text(),
                                          (ROOT / "circuits" / "zoom_adc.sp").read_text(), "zoom_adc")
HOLDS = ["v(xdut.clkf)", "v(xdut.phi2e)", *[f"v(xdut.xint2.{plate})" for plate in ("lp", "rp", "ln", "rn")],
         *[f"v(xdut.{net})" for net in FINE_INPUTS]]
WHOLE_VECTORS = ["v(clk)", "v(inp)", "v(inn)", "v(xdut.phi1e)", "v(xdut.phi2)", "v(xdut.rst)", "v(xdut.y1p)",
                 "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)", *converter.k_names(), *converter.dout_names(),
                 *WHOLE_SEL, *[name for name in HOLDS if name not in ("v(xdut.y2p)", "v(xdut.y2n)")]]
SUPPLIES = {"analog": ("vsa", "vdd"), "digital": ("vsd", "vddd"), "vrefp": ("vrp", "vrefp"), "vrefn": ("vrn", "vrefn")}


def whole_deck(folder, header, netlist, corner):
    periods = WHOLE_LEAD + WHOLE_JUDGED
    deck = write_deck(folder, "zoom_tone_whole", "whole", WHOLE_PARENTS, header, netlist, corner,
                      periods, WHOLE_LEAD + WHOLE_JUDGED // 2, WHOLE_VECTORS)
    start, stop = WHOLE_LEAD * converter.PERIOD, periods * converter.PERIOD
    charges = "".join(f"meas tran charge_{name} integ i({source}) from={start:.4g} to={stop:.4g}\n"
                      for name, (source, _) in SUPPLIES.items())
    text = deck.read_text().replace("\nrun\n", "\nrun\n" + charges, 1)
    sources = " ".join(f"i({source})" for source, _ in SUPPLIES.values())
    deck.write_text(text.replace(".save ", f".save {sources} ", 1))
    return deck


def whole_figures(deck, log, corner):
    """Figures of the whole converter, and its record for the model's comparison."""
    supply, vref = corner["vddd"], corner["vrefp"] - corner["vrefn"]
    start, stop = WHOLE_LEAD * converter.PERIOD, (WHOLE_LEAD + WHOLE_JUDGED) * converter.PERIOD

    # Charge drawn from each source over the judged periods, times its
    # voltage. A reference that takes charge back is counted as drawing it,
    # because a reference buffer must sink that charge.
    power = {name: 1e6 * abs(spice.measured(log, f"charge_{name}")) * corner[volts] / (stop - start)
             for name, (_, volts) in SUPPLIES.items()}

    waves = measure.read_wrdata(deck.with_suffix(".txt"))
    time = measure.column(waves, "time")
    edges = converter.rising_edges(waves, supply)
    released = measure.crossings(time, measure.column(waves, "v(xdut.rst)"), supply / 2, "fall")
    if released.size != 1 or released[0] > edges[WHOLE_LEAD]:
        raise measure.MeasureError("the integrators are not released before the judged periods")
    judged = edges[WHOLE_LEAD:WHOLE_LEAD + WHOLE_JUDGED]
    k = converter.period_codes(waves, converter.k_names(), supply, judged)
    dout = converter.period_codes(waves, converter.dout_names(), supply, judged)
    if k.size != WHOLE_JUDGED or dout.size != WHOLE_JUDGED:
        raise measure.MeasureError(f"{deck.name} gave {k.size} periods, not {WHOLE_JUDGED}")
    margins = straddle(waves, judged, k, "v(xdut.phi1e)", supply, vref)

    # The values that comp_fine and Csam2 hold, as the fine_hold bench
    # reads them, over the judged periods. At this run's tolerance the
    # comparator's fast nodes are integrated coarsely, and its pair reads
    # about 9 % low at clkf's midpoint though it held int2's output within
    # 0.3 mV up to clkf's onset; the fine_hold bench, at trtol 1, judges it.
    held = converter.held_values(waves, supply, judged, FINE_INPUTS, prefix="xdut.")
    fine_hold, csam2_hold = converter.hold_errors_mv(held)

    # OTA1's output settled at the end of each phi2, just ahead of the
    # rising edge, and its whole excursion over the judged periods. The
    # state at the end of the lead-in starts the model.
    swing = measure.column(waves, "v(xdut.y1p)") - measure.column(waves, "v(xdut.y1n)")
    second = measure.column(waves, "v(xdut.y2p)") - measure.column(waves, "v(xdut.y2n)")
    ends = np.append(judged[1:], judged[-1] + converter.PERIOD) - 1e-9
    ends = ends[ends <= time[-1]]
    settled = measure.sample(time, swing, ends)
    first = judged[0] - 1e-9
    inside = (time >= judged[0]) & (time <= time[-1])
    figures = {"whole_sel_setup_ns": 1e9 * measure.sel_setup(waves, WHOLE_SEL, "v(xdut.phi2)", supply, judged[0]),
               "power_uw": sum(power.values()),
               "power_reference_uw": power["vrefp"] + power["vrefn"],
               "whole_straddle_margin_lsb": float(margins.min()),
               "swing_peak_mv": 1e3 * float(np.max(np.abs(settled))),
               "swing_transient_mv": 1e3 * float(np.max(np.abs(swing[inside]))),
               "whole_fine_hold_mv": fine_hold,
               "whole_csam2_hold_mv": csam2_hold}
    record = {"settled": settled, "bs": (dout - k + 1) // 3, "k": k, "int2": held["fine"],
              "y1": float(measure.sample(time, swing, [first])[0]),
              "y2": float(measure.sample(time, second, [first])[0])}
    return figures, record


# ---------------------------------------------------------------------------
# Model on the same stimulus
# ---------------------------------------------------------------------------
def model_figures(figures, record, corner):
    """The model's peak settled swing over the judged periods against the transistors'.

    The model runs noiseless and without mismatch, as the transient does,
    from int1's and int2's state at the end of the lead-in, on the tone at
    the SAR's sampling instant and at the modulator's, moved earlier by
    OTA1's lag through the CDS short (input_delay), and takes its bits from
    its own comparator, the sign of int2's output. Each bit that differs
    from comp_fine's is printed with the value that comp_fine held at its
    decision and the model's int2 output; model_bs_differ counts them.
    """
    vref = corner["vrefp"] - corner["vrefn"]
    params = model.parameters(figures, vref, noise=False, mismatch=False)
    amp = measure.dbfs_amplitude(corner["amp_dbfs"], vref)
    phase = math.radians(tone_phase(WHOLE_LEAD + WHOLE_JUDGED // 2, corner["fin_hz"]))
    sar, mod = model.tone(amp, corner["fin_hz"], WHOLE_JUDGED, phase, start=WHOLE_LEAD,
                          delay=params.input_delay)
    i2 = model.int2_state(params, record["y1"], record["y2"])
    run = model.simulate(params, sar, mod, y1=record["y1"], i2=i2, decisions=None)
    modelled = run.y1[:record["settled"].size]
    differ = np.nonzero(run.bs != record["bs"])[0]
    for period in differ:
        print(f"bit_differs: period {period} transistor {record['bs'][period]} model {run.bs[period]}"
              f" int2 {1e3 * record['int2'][period]:.2f} mV, model {1e3 * run.y2[period]:.2f} mV")
    return {"model_swing_peak_mv": 1e3 * float(np.max(np.abs(modelled))),
            "swing_error_pct": measure.peak_error_pct(modelled, record["settled"]),
            "model_k_differ": int(np.sum(run.k != record["k"])),
            "model_bs_differ": int(differ.size)}


def main():
    folder, header, netlist, corner = environment()
    coarse = coarse_deck(folder, header, netlist, corner)
    whole = whole_deck(folder, header, netlist, corner)
    lengths = {coarse: (COARSE_LEAD + COARSE_JUDGED + 1) * converter.PERIOD,
               whole: (WHOLE_LEAD + WHOLE_JUDGED) * converter.PERIOD}

    def progress(decks):
        shown = [f"{deck.stem} {1e6 * spice.simulated(deck.with_suffix('.log')):.1f} of {1e6 * lengths[deck]:.1f} us"
                 for deck in decks]
        print("zoom_tone: " + ", ".join(shown), flush=True)

    spice.progress_init(folder)

    # The model's block simulations run beside the two transients
    (folder / "blocks").mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        characterised = pool.submit(blocks.characterise, folder / "blocks", header, netlist, os.environ)
        logs, cpu = spice.run_many([coarse, whole], progress=progress, every=PROGRESS_SECONDS)
        block_figures = characterised.result()

    margins, k, late, setup = coarse_figures(coarse, corner)
    print("k: " + " ".join(str(code) for code in k))
    np.savetxt(folder / "straddle.txt", np.column_stack([np.arange(COARSE_JUDGED), k, margins]),
               fmt=["%d", "%d", "%.5f"], header="period k margin_lsb")

    # The coarse path reads sel at the logic's pins, the whole converter after
    # the line buffers; the row takes the lesser of the two.
    figures = {"straddle_margin_lsb": float(margins.min()), "cycles": int(margins.size),
               "late_periods": late, "coarse_sel_setup_ns": 1e9 * setup}
    whole_values, record = whole_figures(whole, logs[1], corner)
    figures.update(whole_values)
    figures.update(model_figures(block_figures, record, corner))
    figures["sel_setup_ns"] = min(figures["coarse_sel_setup_ns"], figures["whole_sel_setup_ns"])
    figures["coarse_cpu_s_per_period"] = cpu[0] / (COARSE_LEAD + COARSE_JUDGED + 1)
    figures["whole_cpu_s_per_period"] = cpu[1] / (WHOLE_LEAD + WHOLE_JUDGED)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ModelError, KeyError, ValueError, IndexError) as error:
        print(f"zoom_tone: {error}", file=sys.stderr)
        sys.exit(1)
