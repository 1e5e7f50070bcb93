import os
import shutil
from pathlib import Path

import pytest

from clockwear.extract import ExtractionError, extract_cell, ordered_capacitors
from clockwear.netlist import parse_subckts

CELL = "sky130_fd_sc_hd__nor2_1"


def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("magic"), "magic is not on PATH"
    root = Path(os.environ["PDK_ROOT"]) / "sky130A"
    paths = {"mag": root / f"libs.ref/sky130_fd_sc_hd/mag/{CELL}.mag",
             "magicrc": root / "libs.tech/magic/sky130A.magicrc",
             "spice": root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"}
    for path in paths.values():
        assert path.is_file(), f"no kit file at {path}"
    return paths


def without_one_nfet(text):
    # the kit names the nfet channel layer scnmos
    lines = text.splitlines(keepends=True)
    heading = next(index for index, line in enumerate(lines) if line.startswith("<< ") and "nmos" in line)
    assert lines[heading + 1].startswith("rect ")
    assert lines[heading + 2].startswith("rect "), "the cell should have two nfets"
    return "".join(lines[:heading + 1] + lines[heading + 2:])


def test_kit_layout_extracts(tmp_path):
    paths = kit()

    text = extract_cell(CELL, paths["mag"], paths["magicrc"], paths["spice"], tmp_path / "work")

    header = next(line.split() for line in text.splitlines() if line.startswith(".subckt"))
    assert header == [".subckt", CELL, "A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(parse_subckts(text)[CELL].devices) == 4


def test_layout_missing_a_device(tmp_path):
    paths = kit()
    mag = tmp_path / "layout" / f"{CELL}.mag"
    mag.parent.mkdir()
    mag.write_text(without_one_nfet(paths["mag"].read_text()))

    with pytest.raises(ExtractionError, match="3 devices against 4"):
        extract_cell(CELL, mag, paths["magicrc"], paths["spice"], tmp_path / "work")


def test_capacitors_come_out_in_one_order():
    first = "\n".join([".subckt c A B Y", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                       "C0 Y B 0.08765f", "C1 A VGND 0.05098f", "C2 B A 0.05841f", ".ends"])
    second = "\n".join([".subckt c A B Y", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                        "C0 A B 0.05841f", "C1 B Y 0.08765f", "C2 A VGND 0.05098f", ".ends"])

    assert ordered_capacitors(first) == ordered_capacitors(second)
    assert ordered_capacitors(first).splitlines()[2:5] == ["C0 A B 0.05841f", "C1 A VGND 0.05098f",
                                                            "C2 B Y 0.08765f"]
