# ---------------------------------------------------------------------------
# test_headroom.py  The headroom lines that benches/headroom.py writes
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from zoomadc.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("headroom", Path(__file__).resolve().parent.parent / "benches/headroom.py")
headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom)


def netlist(skip=None):
    """An OTA1 with one device per stacked role, two fingers for the P pair's A side."""
    lines = [".subckt ota1 inp inn outp outn cmfb tail vcmo vbp vcp vcn vbn vdda vssa"]
    for k, (role, drain, gate, source, _) in enumerate(headroom.STACK):
        if role == skip:
            continue
        model = "sky130_fd_pr__pfet_01v8" if role in ("head", "pa", "pb", "pca", "pcb") else "sky130_fd_pr__nfet_01v8"
        lines.append(f"X{k} {source} {gate} {drain} vdda {model} w=1 l=1")
    lines.append("X99 pa inp top vdda sky130_fd_pr__pfet_01v8 w=1 l=1")
    lines.append(".ends")
    return "\n".join(lines)


def test_one_line_group_for_every_finger():
    lines = headroom.headroom_lines(netlist())
    probes = [line for line in lines if line.startswith("let h_")]
    assert len(probes) == len(headroom.STACK) + 1
    assert "let h_pa_1 = v(xdut.top) - v(xdut.pa) - @m.xdut.x99.msky130_fd_pr__pfet_01v8[vdsat]" in lines
    assert "let h_tail_0 = v(xdut.bot) - @m.xdut.x9.msky130_fd_pr__nfet_01v8[vdsat]" in lines


def test_a_missing_device_fails():
    with pytest.raises(MeasureError):
        headroom.headroom_lines(netlist(skip="ncb"))


def test_fill_replaces_the_marker_line_only():
    body = "* a comment naming @HEADROOM@ is kept\n.include $ROOT/circuits/ota1.sp\n.control\n@HEADROOM@\n.endc"
    assert headroom.fill(body, ["let a = 1", "let b = 2"]).splitlines() == [
        "* a comment naming @HEADROOM@ is kept", ".control", "let a = 1", "let b = 2", ".endc"]


@pytest.mark.parametrize("body", ["", ".control\n.endc", "@HEADROOM@\n@HEADROOM@"])
def test_fill_refuses_a_deck_without_one_marker(body):
    with pytest.raises(MeasureError):
        headroom.fill(body, ["let a = 1"])
