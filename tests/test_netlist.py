import shutil
from pathlib import Path

import pytest

from clockwear.config import Config
from clockwear.netlist import NetlistError, compare_devices, parse_subckts, read_subckt
from clockwear.states import states_deck

CELL = "sky130_fd_sc_hd__nor2_1"
CASE = Path(__file__).parent / "cases" / "clockwear.toml"

KIT = """\
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
X0 a_109_297# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

EXTRACTED = """\
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 a_109_297# B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.105 pd=1.21 as=0.26 ps=2.52 w=1 l=0.15
X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
C0 A VGND 0.05098f
.ends
"""


def extracted(old=None, new=None):
    text = EXTRACTED
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return parse_subckts(text)[CELL]


def reference():
    return parse_subckts(KIT)[CELL]


def test_identical_devices():
    assert compare_devices(extracted(), reference()) == []


def test_other_width():
    subckt = extracted("ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65", "ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.42")

    problems = compare_devices(subckt, reference())

    assert any("w=0.42" in line and "1 extracted, 0 in the kit" in line for line in problems)
    assert any("w=0.65" in line and "gate A" in line and "0 extracted, 1 in the kit" in line for line in problems)


def test_other_gate_net():
    subckt = extracted("X3 Y B VGND", "X3 Y A VGND")

    problems = compare_devices(subckt, reference())

    assert any("nfet_01v8" in line and "gate B" in line and "0 extracted, 1 in the kit" in line
               for line in problems)


def test_missing_device():
    subckt = extracted("X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15\n", "")

    problems = compare_devices(subckt, reference())

    assert "3 devices against 4" in problems
    assert any("gate B" in line and "0 extracted, 1 in the kit" in line for line in problems)


def test_missing_subcircuit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(KIT)

    assert read_subckt(path, CELL).ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__nokit_1"):
        read_subckt(path, "sky130_fd_sc_hd__nokit_1")


def test_states_deck_without_netlist(tmp_path):
    shutil.copyfile(CASE, tmp_path / "clockwear.toml")
    config = Config(tmp_path / "clockwear.toml")
    corner = config.corner("tt_025C_1v80")
    netlist = config.netlist(corner.name, CELL)
    assert not netlist.exists()

    with pytest.raises(FileNotFoundError) as error:
        states_deck(config, corner, [CELL])

    assert str(netlist) in str(error.value)
