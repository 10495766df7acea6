# ---------------------------------------------------------------------------
# test_spice.py  Known-answer tests of the netlist reading in zoomadc.spice
# ---------------------------------------------------------------------------
import pytest

from zoomadc import spice
from zoomadc.measure import MeasureError

SCHEMATIC = """* hand-written
.subckt ota1 inp inn outp outn vdda vssa
XMpa    pa    inp  top  vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2
XMpb    pb    inn  top  vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1  $ other half
XMna    na    inp  bot  vssa sky130_fd_pr__nfet_01v8_lvt
+ w=40 l=0.5
.ends ota1
.subckt other a b
XMpa    pa    inp  top  vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends other
"""

EXTRACTED = """* ota1, extracted by Magic
.subckt ota1 inp inn outp outn vdda vssa
X5 top top top vdda sky130_fd_pr__pfet_01v8_lvt ad=3.6 w=20 l=1
X6 top inp pa vdda sky130_fd_pr__pfet_01v8_lvt ad=3.6 w=20 l=1
X13 pb inn top vdda sky130_fd_pr__pfet_01v8_lvt ad=3.6 w=20 l=1
X14 pa inp top vdda sky130_fd_pr__pfet_01v8_lvt ad=3.6 w=20 l=1
X4 pa top sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
"""


def test_finds_a_schematic_device_by_its_nets():
    assert spice.devices(SCHEMATIC, "ota1", "pa", "inp", "top") == [("xmpa", "sky130_fd_pr__pfet_01v8_lvt")]
    assert spice.devices(SCHEMATIC, "OTA1", "pb", "inn", "top") == [("xmpb", "sky130_fd_pr__pfet_01v8_lvt")]


def test_reads_continuation_lines():
    assert spice.devices(SCHEMATIC, "ota1", "na", "inp", "bot") == [("xmna", "sky130_fd_pr__nfet_01v8_lvt")]


def test_finds_every_finger_with_drain_and_source_in_either_order():
    assert spice.devices(EXTRACTED, "ota1", "pa", "inp", "top") == [
        ("x6", "sky130_fd_pr__pfet_01v8_lvt"), ("x14", "sky130_fd_pr__pfet_01v8_lvt")]


def test_skips_dummies_capacitors_and_other_gates():
    assert spice.devices(EXTRACTED, "ota1", "pa", "inn", "top") == []
    assert spice.devices(EXTRACTED, "ota1", "top", "top", "top") == [("x5", "sky130_fd_pr__pfet_01v8_lvt")]
    assert spice.devices(EXTRACTED, "ota1", "pa", "top", "top") == []


def test_refuses_a_missing_subcircuit():
    with pytest.raises(MeasureError):
        spice.devices(EXTRACTED, "ota2", "pa", "inp", "top")


def test_refuses_a_continuation_that_opens_a_subcircuit():
    with pytest.raises(MeasureError):
        spice.devices(".subckt ota1 a b\n+ w=1\n.ends\n", "ota1", "a", "b", "a")


# ---------------------------------------------------------------------------
# Instances and ports
# ---------------------------------------------------------------------------
PARENT = """* parent
.subckt fine inp inn clk
+ outp outn
xcmp  hp hn clk outp outn strongarm  $ comparator
xsw   hp clk inp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends fine
xfine y2p y2n
+ clkf fp fn fine
"""


def test_reads_instances_and_ports_across_continuations():
    assert spice.ports(PARENT, "fine") == ["inp", "inn", "clk", "outp", "outn"]
    assert spice.instances(PARENT, "fine", "strongarm") == [("xcmp", ["hp", "hn", "clk", "outp", "outn"])]
    assert spice.instances(PARENT, None, "fine") == [("xfine", ["y2p", "y2n", "clkf", "fp", "fn"])]
    assert spice.instances(PARENT, None, "strongarm") == []


def test_instances_refuse_a_missing_subcircuit():
    with pytest.raises(MeasureError):
        spice.instances(PARENT, "coarse", "strongarm")
    with pytest.raises(MeasureError):
        spice.instances("+ xcmp a b strongarm\n", None, "strongarm")
