import os
import shutil
from pathlib import Path

import pytest

from clockwear.arcs import ArcError, check_against_verilog, find_arcs, sum_of_products
from clockwear.kitverilog import VerilogError, truth_table

INPUTS = ["A", "B"]
NOR2 = {0: {"Y": 1}, 1: {"Y": 0}, 2: {"Y": 0}, 3: {"Y": 0}}
NAND2 = {0: {"Y": 1}, 1: {"Y": 1}, 2: {"Y": 1}, 3: {"Y": 0}}
XNOR2 = {0: {"Y": 1}, 1: {"Y": 0}, 2: {"Y": 0}, 3: {"Y": 1}}


NOKIT = Path("tests/cases/nokit_nand2.v")


@pytest.fixture(scope="module")
def kit_verilog():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]


def test_nor2():
    arcs = find_arcs(INPUTS, ["Y"], NOR2)

    assert sum_of_products(INPUTS, [0]) == "(!A&!B)"
    assert arcs["Y"]["function"] == "(!A&!B)"
    assert arcs["Y"]["groups"] == [
        {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]},
        {"related_pin": "B", "timing_sense": "negative_unate", "side_states": [{"A": 0}]}]


def test_xnor2():
    arcs = find_arcs(INPUTS, ["Y"], XNOR2)

    assert arcs["Y"]["function"] == "(!A&!B) | (A&B)"
    assert arcs["Y"]["groups"] == [
        {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]},
        {"related_pin": "A", "timing_sense": "positive_unate", "side_states": [{"B": 1}]},
        {"related_pin": "B", "timing_sense": "negative_unate", "side_states": [{"A": 0}]},
        {"related_pin": "B", "timing_sense": "positive_unate", "side_states": [{"A": 1}]}]
    assert arcs["Y"]["quiet"] == {"A": [], "B": []}


@pytest.mark.parametrize("level, function", [(0, "0"), (1, "1")])
def test_constant_output(level, function):
    table = {index: {"Y": level} for index in range(4)}

    arcs = find_arcs(INPUTS, ["Y"], table)

    assert arcs["Y"]["function"] == function
    assert arcs["Y"]["groups"] == []
    assert arcs["Y"]["quiet"]["A"] == [{"side": {"B": 0}, "level": level}, {"side": {"B": 1}, "level": level}]


def test_matches_kit_verilog(kit_verilog):
    check_against_verilog("sky130_fd_sc_hd__nor2_1", INPUTS, ["Y"], NOR2, find_arcs(INPUTS, ["Y"], NOR2),
                          kit_verilog)


def test_wrong_truth_table(kit_verilog):
    arcs = find_arcs(INPUTS, ["Y"], NAND2)

    with pytest.raises(ArcError, match="the Verilog model"):
        check_against_verilog("sky130_fd_sc_hd__nor2_1", INPUTS, ["Y"], NAND2, arcs, kit_verilog)


def test_cell_not_in_kit_verilog(kit_verilog):
    with pytest.raises(VerilogError, match="sky130_fd_sc_hd__nokit_1"):
        check_against_verilog("sky130_fd_sc_hd__nokit_1", INPUTS, ["Y"], NOR2, find_arcs(INPUTS, ["Y"], NOR2),
                              kit_verilog)


def test_mux_primitive_resolves(kit_verilog):
    inputs = ["A0", "A1", "S"]
    table = truth_table(kit_verilog, "sky130_fd_sc_hd__mux2i_1", inputs, ["Y"])

    for index, row in table.items():
        a0, a1, select = (index >> 2) & 1, (index >> 1) & 1, index & 1
        assert row["Y"] == 1 - (a1 if select else a0)


def test_own_model_agrees():
    check_against_verilog("nokit_nand2", INPUTS, ["Y"], NAND2, find_arcs(INPUTS, ["Y"], NAND2), NOKIT)


@pytest.mark.parametrize("vector", range(4))
def test_one_flipped_vector_fails(vector):
    table = {index: dict(row) for index, row in NAND2.items()}
    table[vector]["Y"] ^= 1

    with pytest.raises(ArcError, match="the Verilog model"):
        check_against_verilog("nokit_nand2", INPUTS, ["Y"], table, find_arcs(INPUTS, ["Y"], table), NOKIT)


def test_missing_verilog_fails(tmp_path):
    with pytest.raises(VerilogError, match="no Verilog model"):
        truth_table([NOKIT, tmp_path / "none.v"], "nokit_nand2", INPUTS, ["Y"])
