import pytest

from clockwear.difference import (DifferenceError, alone_key, alone_runs, assemble, largest_zero_difference,
                                  assemble_quiet, level_key, quiet_plan, shift_settings, sub_grid)

KIT_SLEWS = [0.01, 0.02, 0.05, 0.12, 0.3, 0.65, 1.5]
KIT_LOADS = [0.0005, 0.0012, 0.0034, 0.0088, 0.0231, 0.0605, 0.1585]


def test_sub_grid_keeps_every_slew_and_every_other_load_with_both_ends():
    slews, loads = sub_grid(KIT_SLEWS, KIT_LOADS)

    assert slews == KIT_SLEWS
    assert loads == [0.0005, 0.0034, 0.0231, 0.1585]

    slews, loads = sub_grid(KIT_SLEWS, KIT_LOADS[:6])
    assert loads == [0.0005, 0.0034, 0.0231, 0.0605]


def test_added_load_joins_the_sub_grid():
    _, loads = sub_grid(KIT_SLEWS, KIT_LOADS, [0.0088])

    assert loads == [0.0005, 0.0034, 0.0088, 0.0231, 0.1585]

    with pytest.raises(DifferenceError, match="outside"):
        sub_grid(KIT_SLEWS, KIT_LOADS, [0.2])


def test_shift_settings_cover_nine_levels_and_each_group_alone():
    devices = {"X0": {"kind": "nfet"}, "X1": {"kind": "nfet"}, "X2": {"kind": "pfet"}, "X3": {"kind": "nfet"}}
    groups = {"X0": ["X0"], "X1+X3": ["X1", "X3"], "X2": ["X2"]}

    settings = dict(shift_settings(devices, [0.0, 0.08, 0.16], ["X0", "X1+X3"], groups))

    assert len(settings) == 15
    assert settings[level_key(0.16, 0.08)] == {"X0": 0.16, "X1": 0.16, "X2": 0.08, "X3": 0.16}
    assert settings[alone_key("X1+X3", 0.16, 0.0)] == {"X0": 0.0, "X1": 0.16, "X2": 0.0, "X3": 0.16}
    assert settings[alone_key("X0", 0.08, 0.0)] == {"X0": 0.08, "X1": 0.0, "X2": 0.0, "X3": 0.0}
    assert settings[alone_key("X0", 0.16, 0.16)] == {"X0": 0.16, "X1": 0.0, "X2": 0.16, "X3": 0.0}
    assert alone_runs([0.0, 0.08, 0.16]) == [(0.08, 0.0), (0.16, 0.0), (0.16, 0.16)]


def test_assemble_takes_differences_from_the_zero_point_of_the_same_deck():
    layout = [{"related_pin": "A", "timing_sense": "negative_unate", "index_1": [0.1, 1.5], "index_2": [0.001, 0.01],
               "sides": [{"side": {"B": 0}, "participating": {"nfet": ["X0", "X1"], "pfet": []},
                          "alone": ["X0"]}]}]
    values = {}
    for input_edge, base in (("r", 0.050), ("f", 0.030)):
        for slew in (0.1, 1.5):
            for load in (0.001, 0.01):
                stem = f"g0s0{input_edge}_{slew:.6g}_{load:.6g}"
                offset = base + slew / 10 + load
                for dvn in (0.0, 0.08, 0.16):
                    for dvp in (0.0, 0.08, 0.16):
                        delay = offset + 0.1 * dvn + 0.01 * dvp
                        values[f"{stem}_{level_key(dvn, dvp)}"] = {"delay": delay, "slew": 2 * delay,
                                                                    "energy": 0.0, "input_charge": 0.0}
                for level, other, extra in ((0.08, 0.0, 0.004), (0.16, 0.0, 0.011), (0.16, 0.16, 0.02)):
                    values[f"{stem}_{alone_key('X0', level, other)}"] = {"delay": offset + extra + 0.01 * other,
                                                                         "slew": 2 * offset, "energy": 0.0,
                                                                         "input_charge": 0.0}
    devices = {"X0": {"kind": "nfet"}, "X1": {"kind": "nfet"}}

    result = assemble("nokit", "tt_125C_1v80", [0.0, 0.08, 0.16], {"X0": ["X0"], "X1": ["X1"]}, devices, layout,
                      values, len(values))

    # input rise gives the output fall of a negative unate arc
    fall = result["timing"][0]["sides"][0]["fall"]
    assert fall["zero"]["delay"][1][0] == pytest.approx(0.050 + 0.15 + 0.001)
    assert fall["difference"][level_key(0.16, 0.08)]["delay"][1][0] == pytest.approx(0.016 + 0.0008)
    assert fall["alone"]["X0"]["0.08~0"]["delay"][0][1] == pytest.approx(0.004)
    assert fall["alone"]["X0"]["0.16~0"]["slew"][0][1] == pytest.approx(0.0)
    assert fall["alone"]["X0"]["0.16~0"]["delay"][1][1] == pytest.approx(0.011)
    # the run with the pFETs at 0.16 V is taken from the point with the nFETs at 0 and the pFETs at 0.16 V
    assert fall["alone"]["X0"]["0.16~0.16"]["delay"][1][1] == pytest.approx(0.020)
    rise = result["timing"][0]["sides"][0]["rise"]
    assert rise["zero"]["delay"][0][0] == pytest.approx(0.030 + 0.01 + 0.001)
    assert level_key(0, 0) not in rise["difference"]


def zero_pair(first, second):
    """A fresh table and a shift-run result of one side state whose two points differ by first and second ns."""
    fresh_side = {"side": {"B": 0}}
    zero_side = {"side": {"B": 0}}
    for edge in ("rise", "fall"):
        fresh_side[edge] = {"delay": [[0.1, 0.2, 0.3]], "slew": [[0.1, 0.2, 0.3]]}
        zero_side[edge] = {"zero": {"delay": [[0.1, 0.3]], "slew": [[0.1, 0.3]]}}
    zero_side["fall"]["zero"]["delay"] = [[0.1 + first, 0.3 + second]]
    fresh = {"timing": {"Y": [{"index_1": [0.5], "index_2": [0.001, 0.002, 0.004], "sides": [fresh_side]}]}}
    result = {"timing": [{"related_pin": "A", "index_1": [0.5], "index_2": [0.001, 0.004], "sides": [zero_side]}]}
    return fresh, result


def test_largest_zero_difference_in_both_orders():
    # bounds of 1% or 0.1 ps are 1 ps at 0.1 ns (0.001 pF) and 3 ps at 0.3 ns (0.004 pF)
    cases = ((0.0002, -0.0009, "0.004 pF", 0.3, 0.0009), (-0.0003, 0.0006, "0.001 pF", 0.3, 0.0003))
    for first, second, where, share, gap in cases:
        found = largest_zero_difference(*zero_pair(first, second), 1.0, 0.1)

        assert found[0] == pytest.approx(share)
        assert found[1] == pytest.approx(gap)
        assert "fall delay" in found[2] and where in found[2]


def test_zero_difference_just_past_its_bound():
    assert largest_zero_difference(*zero_pair(0.00101, 0.0), 1.0, 0.1)[0] > 1
    assert largest_zero_difference(*zero_pair(0.00099, 0.0), 1.0, 0.1)[0] < 1


def test_zero_point_off_the_fresh_grid_fails():
    fresh, result = zero_pair(0.0, 0.0)
    result["timing"][0]["index_2"] = [0.001, 0.003]

    with pytest.raises(DifferenceError, match="not on the fresh grid"):
        largest_zero_difference(fresh, result, 1.0, 0.1)

    fresh, result = zero_pair(0.0, 0.0)
    result["timing"][0]["sides"][0]["side"] = {"B": 1}
    with pytest.raises(DifferenceError, match="side state"):
        largest_zero_difference(fresh, result, 1.0, 0.1)


QUIET_ARCS = {"outputs": {"Y": {"groups": [{"related_pin": "A"}, {"related_pin": "B"}],
                                "quiet": {"A": [{"side": {"B": 1}, "level": 0}], "B": []}}}}
QUIET_DEVICES = {"X0": {"kind": "pfet"}, "X1": {"kind": "nfet"}}


def test_quiet_points_take_every_kit_slew_at_the_first_load_and_nine_shifts():
    indices = [([0.01, 0.5, 1.5], [0.0005, 0.002]), ([0.02, 1.5], [0.0007, 0.003])]

    points, layout = quiet_plan(QUIET_ARCS, indices, QUIET_DEVICES, [0.0, 0.08, 0.16])

    # pin B holds no quiet state, so only pin A's one state is run, two edges at three slews, nine times
    assert len(points) == 9 * 2 * 3
    assert layout == {"A": {"index_1": [0.01, 0.5, 1.5], "load": 0.0005, "sides": [{"B": 1}]}}
    point = next(point for point in points if point.ident == f"qAs0f_1.5_{level_key(0.08, 0.16)}")
    assert (point.group, point.pin, point.input_edge, point.output_edge, point.load) == (-1, "A", "fall", "", 0.0005)
    # an nFET source sits below its net and a pFET source above it
    assert dict(point.sources) == {"X0": 0.16, "X1": -0.08}


def test_quiet_differences_are_taken_from_the_zero_point():
    layout = {"A": {"index_1": [0.01, 1.5], "load": 0.0005, "sides": [{"B": 1}]}}
    values = {}
    for dvn in (0.0, 0.08, 0.16):
        for dvp in (0.0, 0.08, 0.16):
            for edge, base in (("r", 0.004), ("f", 0.007)):
                for slew in (0.01, 1.5):
                    energy = base + slew * 0.001 + 0.02 * dvn - 0.01 * dvp
                    values[f"qAs0{edge}_{slew:.6g}_{level_key(dvn, dvp)}"] = {"energy": energy, "input_charge": 0.0}

    quiet = assemble_quiet([0.0, 0.08, 0.16], layout, values)["A"]

    assert quiet["index_1"] == [0.01, 1.5]
    state = quiet["states"][0]
    assert state["side"] == {"B": 1}
    assert state["zero"]["fall"] == pytest.approx([0.007 + 0.00001, 0.007 + 0.0015])
    assert state["difference"][level_key(0.16, 0.08)]["rise"] == pytest.approx([0.0032 - 0.0008] * 2)
    assert level_key(0, 0) not in state["difference"]
