#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed_report.py  Table of the crossed-corner runs
# ---------------------------------------------------------------------------
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

BLOCKS = {
    "ota1_op":       "ota1, bias",
    "ota1_dc":       "ota1",
    "ota1_loop":     "ota1, dac_ref",
    "cmfb1_loop":    "ota1",
    "ota1_cds_pm":   "ota1",
    "cds_offset":    "ota1",
    "vcmo_mc":       "bias",
    "ota2_loop":     "ota2",
    "cmfb2_loop":    "ota2",
    "comp_speed":    "strongarm",
    "comp_offset":   "strongarm",
    "switch_ron":    "dac_in",
    "sar_short":     "sar_dac, sar_delay",
    "clkgen_timing": "clkgen",
    "fine_hold":     "fine, int2, clkgen",
}

HEADER = ["row", "where", "value", "unit", "netlist"]


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
def load_config(path, root):
    with open(root / path, "rb") as handle:
        data = tomllib.load(handle)
    corners, specs = [], []
    if "include" in data:
        corners, specs = load_config(data["include"], root)
    return corners + data.get("corner", []), specs + data.get("spec", [])


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g} {unit}"
    elif "min" in spec:
        text = f">= {spec['min']:g} {unit}"
    else:
        text = f"<= {spec['max']:g} {unit}"
    if "statistic" in spec:
        text += f", {spec['statistic']}"
    return text.strip()


def meets(spec, value):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def read_status(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing, the run was never made")
    try:
        fields = dict(item.split("=") for item in path.read_text().split())
        return int(fields["exit"]), float(fields["user"]) + float(fields["sys"])
    except (ValueError, KeyError) as error:
        raise ReportError(f"{path}: unreadable status ({error})")


def read_values(path):
    if not path.is_file():
        return None
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise ReportError(f"{path}: not a values file")
    for number, line in enumerate(lines[1:], 2):
        try:
            row, where, value, unit, netlist = line
            values.setdefault(row, []).append((where, float(value)))
        except ValueError:
            raise ReportError(f"{path}:{number}: unparsed line {line}")
    return values


def collect(runs, benches, corners, specs):
    results, cpu = [], {}
    for bench in benches:
        rows = [s for s in specs if s["figure"].split(".")[0] == bench]
        if not rows:
            raise ReportError(f"{bench}: no row of the configuration reads it")
        for corner in corners:
            folder = runs / bench / corner
            status, cpu[bench, corner] = read_status(folder.with_suffix(".status"))
            values = read_values(folder / "spec" / "values.csv")
            for spec in rows:
                found = (values or {}).get(spec["name"])
                if found:
                    verdict = "met" if all(meets(spec, v) for _, v in found) else "missed"
                else:
                    verdict = f"failed (exit {status})"
                results.append((bench, corner, spec, found, verdict))
    return results, cpu


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------
def figure_text(spec, found, corner):
    if not found:
        return "none"
    values = [v for _, v in found]
    text = f"{min(values):.4g}"
    if max(values) != min(values):
        text += f" to {max(values):.4g}"
    notes = {re.sub(r"sample \d+", "", w.removeprefix(corner)).strip(", ") for w, _ in found}
    samples = sum(bool(re.search(r"sample \d+", w)) for w, _ in found)
    if samples:
        outside = sum(not meets(spec, v) for v in values)
        notes.add(f"{samples} samples, {outside} outside")
    return text + "".join(f" ({note})" for note in sorted(notes - {""}))


def write_report(out, results, cpu, corner_rows, corners, command, revision, runs, note):
    named = {c["name"]: c for c in corner_rows}
    lines = [
        "# Crossed process corners",
        "",
        "Besides the three locked corners of the sign-off, each block's shortest bench is run",
        "once at six crossed corners, outside CI, on the netlists that the sign-off simulates",
        "(OTA1 extracted from its layout, every other block from its schematic). This record",
        f"was generated by `{command}` at revision {revision}. Do not edit it: run the target",
        "again.",
        "",
        "## 1 Corners",
        "",
        "The corners are defined in sweeps/crossed.toml and listed below. Skewed processes are",
        "taken cold at the low supply, and fast and slow devices hot at the low supply. For",
        "passives against transistors, slow devices with low passives are taken cold at the",
        "low supply, where OTA1's headroom, the switch resistance and the comparator are",
        "worst, and fast devices with high passives hot at the high supply, where OTA1's gain",
        "is lowest and switch leakage highest.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name in corners:
        corner = named.get(name)
        if corner is None:
            raise ReportError(f"{name}: no such corner in the configuration")
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                     f"| {corner.get('res', 'nominal')} |")

    lines += ["", "## 2 Results", "",
              "The table below gives every figure with the limit of its row and the verdict.",
              "For a row judged at 3 sigma the figure is the mean less and plus three standard",
              "deviations, and for a row judged on every sample it is the least and the greatest",
              "sample. A run that failed or gave no value for a row is marked failed.",
              *([""] + [note] if note else []), "",
              "| Block | Bench | Row | Corner | Figure | Limit | Verdict |",
              "|---|---|---|---|---|---|---|"]
    for bench, corner, spec, found, verdict in results:
        mark = verdict if verdict == "met" else f"**{verdict}**"
        lines.append(f"| {BLOCKS.get(bench, '')} | {bench} | {spec['name']} | {corner} "
                     f"| {figure_text(spec, found, corner)} | {limit_text(spec)} | {mark} |")

    misses = [r for r in results if r[4] != "met"]
    lines += ["", "## 3 Misses and failures", ""]
    if misses:
        lines += ["The rows below were missed or not measured. Each run's log is in "
                  f"{runs}/BENCH/CORNER.log.", "",
                  "| Block | Bench | Corner | Row | Figure | Limit | Verdict |",
                  "|---|---|---|---|---|---|---|"]
        for bench, corner, spec, found, verdict in misses:
            lines.append(f"| {BLOCKS.get(bench, '')} | {bench} | {corner} | {spec['name']} "
                         f"| {figure_text(spec, found, corner)} | {limit_text(spec)} | {verdict} |")
    else:
        lines.append("Every row was met at every crossed corner.")

    total = sum(cpu.values())
    lines += ["", "## 4 CPU time", "",
              f"The {len(cpu)} runs took {total / 60:.1f} CPU minutes in all, by bench as below.", "",
              "| Bench | CPU (s) |", "|---|---|"]
    for bench in dict.fromkeys(b for b, _ in cpu):
        lines.append(f"| {bench} | {sum(t for (b, _), t in cpu.items() if b == bench):.0f} |")
    out.write_text("\n".join(lines) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", default="make crossed")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--note", default="")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        corner_rows, specs = load_config(args.config, root)
        corners = args.corners.split()
        results, cpu = collect(Path(args.runs), args.benches.split(), corners, specs)
        misses = write_report(Path(args.out), results, cpu, corner_rows, corners,
                              args.command, args.revision, args.runs, args.note)
    except (ReportError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossed_report: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {len(results)} figures, {len(misses)} missed or failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
