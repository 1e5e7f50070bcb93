import pytest

from clockwear.kitverilog import VerilogError, specify_delays, with_delays

KIT = """\
module nokit_xnor2 (Y, A, B);
specify
if ((B)) (A +=> Y ) = (0:0:0,0:0:0);  // delays are tris,tfall
if ((!B)) (A -=> Y ) = (0:0:0,0:0:0);  // delays are tris,tfall
endspecify
endmodule
module nokit_other (Y, A);
specify
(A -=> Y) = (0:0:0,0:0:0);
endspecify
endmodule
"""


def group(sense, offset):
    # every entry differs, and the middle one (row 1, column 1) is offset + 0.011
    return {"related_pin": "A", "timing_sense": sense, "index_1": [0.01, 0.1, 1.5], "index_2": [0.001, 0.01, 0.1],
            "cell_rise": [[offset + 0.01 * row + 0.001 * column for column in range(3)] for row in range(3)],
            "cell_fall": [[offset + 0.5 + 0.01 * row + 0.001 * column for column in range(3)] for row in range(3)]}


def test_specify_delays_read_the_middle_entry():
    tables = {"timing": {"Y": [group("negative_unate", 0.1), group("positive_unate", 0.2)]}}

    delays = specify_delays(tables)

    assert delays[("A", "Y", "negative_unate")] == (pytest.approx(0.111), pytest.approx(0.611))
    assert delays[("A", "Y", "positive_unate")] == (pytest.approx(0.211), pytest.approx(0.711))


def test_delays_go_to_their_own_sense_in_rise_fall_order():
    delays = {"nokit_xnor2": {("A", "Y", "positive_unate"): (0.211, 0.711),
                              ("A", "Y", "negative_unate"): (0.111, 0.611)}}

    text = with_delays(KIT, delays)

    assert "if ((B)) (A +=> Y ) = (0.2110:0.2110:0.2110,0.7110:0.7110:0.7110);  // delays are tris,tfall" in text
    assert "if ((!B)) (A -=> Y ) = (0.1110:0.1110:0.1110,0.6110:0.6110:0.6110);" in text
    # a cell that is not characterised keeps the kit's zeros
    assert "(A -=> Y) = (0:0:0,0:0:0);" in text


def test_path_without_a_group_fails():
    with pytest.raises(VerilogError, match="has no timing group"):
        with_delays(KIT, {"nokit_xnor2": {("A", "Y", "negative_unate"): (0.1, 0.6)}})


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(VerilogError, match="nokit_absent: no module"):
        with_delays(KIT, {"nokit_absent": {}})
