# ---------------------------------------------------------------------------
# test_crossed_report.py  Known-answer tests of the crossed-corner table
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "sweeps" / "crossed_report.py"
spec = importlib.util.spec_from_file_location("crossed_report", SCRIPT)
crossed_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed_report)

CONFIG = """
[[corner]]
name    = "sf_cold"
process = "sf"
vdd     = 1.62
temp    = -40

[[spec]]
name   = "clk_nonoverlap"
figure = "clkgen_timing.nonoverlap_ns"
min    = 5
unit   = "ns"

[[spec]]
name   = "clk_early"
figure = "clkgen_timing.early_ns"
min    = 2
unit   = "ns"
"""

VALUES = """row,where,value,unit,netlist
clk_nonoverlap,sf_cold,6.25,ns,schematic
clk_early,sf_cold,1.5,ns,schematic
"""


# ---------------------------------------------------------------------------
# A made-up run
# ---------------------------------------------------------------------------
def make_run(tmp_path, values=VALUES, status="exit=1 user=10.5 sys=1.5"):
    (tmp_path / "crossed.toml").write_text(CONFIG)
    run = tmp_path / "runs" / "clkgen_timing" / "sf_cold"
    (run / "spec").mkdir(parents=True)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    if status is not None:
        run.with_suffix(".status").write_text(status + "\n")
    return tmp_path


def report(root, monkeypatch):
    monkeypatch.chdir(root)
    return crossed_report.main([
        "--config", "crossed.toml", "--runs", "runs", "--benches", "clkgen_timing",
        "--corners", "sf_cold", "--out", "table.md", "--revision", "abc1234"])


def test_known_answer(tmp_path, monkeypatch):
    root = make_run(tmp_path)
    assert report(root, monkeypatch) == 0
    text = (root / "table.md").read_text()
    assert "| clkgen | clkgen_timing | clk_nonoverlap | sf_cold | 6.25 | >= 5 ns | met |" in text
    assert "| clkgen | clkgen_timing | clk_early | sf_cold | 1.5 | >= 2 ns | **missed** |" in text
    assert "abc1234" in text
    assert "0.2 CPU minutes" in text


def test_failed_run_is_listed(tmp_path, monkeypatch):
    root = make_run(tmp_path, values="row,where,value,unit,netlist\n")
    assert report(root, monkeypatch) == 0
    text = (root / "table.md").read_text()
    assert text.count("failed (exit 1)") == 4


def test_missing_run_fails(tmp_path, monkeypatch):
    root = make_run(tmp_path, values=None, status=None)
    assert report(root, monkeypatch) != 0
    assert not (root / "table.md").exists()


@pytest.mark.parametrize("values", [
    VALUES + "clk_early,sf_cold,fast,ns,schematic\n",
    VALUES + "clk_early,sf_cold\n",
    "row;where;value\n",
])
def test_garbled_values_fail(tmp_path, monkeypatch, values):
    root = make_run(tmp_path, values=values)
    assert report(root, monkeypatch) != 0
