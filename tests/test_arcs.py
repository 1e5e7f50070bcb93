import os
import shutil
from pathlib import Path

import pytest

from clockwear.arcs import ArcError, check_against_verilog, find_arcs, sum_of_products
from clockwear.kitverilog import VerilogError

INPUTS = ["A", "B"]
NOR2 = {0: {"Y": 1}, 1: {"Y": 0}, 2: {"Y": 0}, 3: {"Y": 0}}
NAND2 = {0: {"Y": 1}, 1: {"Y": 1}, 2: {"Y": 1}, 3: {"Y": 0}}
XNOR2 = {0: {"Y": 1}, 1: {"Y": 0}, 2: {"Y": 0}, 3: {"Y": 1}}


def kit_verilog():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"
    assert path.is_file(), f"no kit Verilog at {path}"
    return path


def test_nor2():
    arcs = find_arcs(INPUTS, ["Y"], NOR2)

    assert sum_of_products(INPUTS, [0]) == "(!A&!B)"
    assert arcs["Y"] == {"function": "(!A&!B)", "groups": [
        {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]},
        {"related_pin": "B", "timing_sense": "negative_unate", "side_states": [{"A": 0}]}]}


def test_xnor2():
    arcs = find_arcs(INPUTS, ["Y"], XNOR2)

    assert arcs["Y"]["function"] == "(!A&!B) | (A&B)"
    assert arcs["Y"]["groups"] == [
        {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]},
        {"related_pin": "A", "timing_sense": "positive_unate", "side_states": [{"B": 1}]},
        {"related_pin": "B", "timing_sense": "negative_unate", "side_states": [{"A": 0}]},
        {"related_pin": "B", "timing_sense": "positive_unate", "side_states": [{"A": 1}]}]


@pytest.mark.parametrize("level, function", [(0, "0"), (1, "1")])
def test_constant_output(level, function):
    table = {index: {"Y": level} for index in range(4)}

    arcs = find_arcs(INPUTS, ["Y"], table)

    assert arcs["Y"] == {"function": function, "groups": []}


def test_matches_kit_verilog():
    check_against_verilog("sky130_fd_sc_hd__nor2_1", INPUTS, ["Y"], NOR2, find_arcs(INPUTS, ["Y"], NOR2),
                          kit_verilog())


def test_wrong_truth_table():
    arcs = find_arcs(INPUTS, ["Y"], NAND2)

    with pytest.raises(ArcError, match="the Verilog model"):
        check_against_verilog("sky130_fd_sc_hd__nor2_1", INPUTS, ["Y"], NAND2, arcs, kit_verilog())


def test_cell_not_in_kit_verilog():
    with pytest.raises(VerilogError, match="sky130_fd_sc_hd__nokit_1"):
        check_against_verilog("sky130_fd_sc_hd__nokit_1", INPUTS, ["Y"], NOR2, find_arcs(INPUTS, ["Y"], NOR2),
                              kit_verilog())
