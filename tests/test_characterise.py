from types import SimpleNamespace

import pytest

from clockwear.characterise import Point, assemble, interpolation_misses, measure_lines, plan_points, slowest
from clockwear.measure import MeasureError, Thresholds

CORNER = SimpleNamespace(name="tt_025C_1v80", vdd=1.8)
SLEWS = [0.1, 0.5, 1.5]
PROBE = 1.075
WEIGHT = (PROBE - 0.5) / (1.5 - 0.5)


def test_slowest_keeps_its_own_slew_and_energy():
    quick = {"delay": 0.10, "slew": 0.30, "energy": 0.007}
    slow = {"delay": 0.12, "slew": 0.20, "energy": 0.005}

    for candidates in ([quick, slow], [slow, quick]):
        chosen = slowest(candidates)
        assert chosen == {"delay": 0.12, "slew": 0.20, "energy": 0.005}


def test_slowest_of_nothing():
    with pytest.raises(ValueError):
        slowest([])


def test_measure_lines_input_rise_output_fall():
    point = Point("g0s0r_0.1227_0.0017", 0, 0, "rise", "fall", 0.1227, 0.0017, "grid")

    lines = measure_lines(point, "A", "Y", CORNER, Thresholds(), 1.5)

    assert lines[0] == "meas tran delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1"
    assert lines[1] == "meas tran slew trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1"
    assert lines[2] == "meas tran qvpwr integ i(vpwr) from=0 to=1.5n"
    assert lines[-1].startswith('echo "point g0s0r_0.1227_0.0017 delay=$&delay slew=$&slew')


def grid(first, second):
    # all entries distinct
    return [[first, second], [first * 1.7, second * 1.6], [first * 3.1, second * 2.9]]


def interpolated(rows, column):
    return rows[1][column] + WEIGHT * (rows[2][column] - rows[1][column])


def test_probe_against_percent_bound():
    rows = grid(0.4, 0.9)
    probe = [interpolated(rows, 0) / 1.049, interpolated(rows, 1) / 1.051]

    assert interpolation_misses(rows, probe, SLEWS, PROBE, 5.0, 2.0) == [1]


def test_probe_against_picosecond_floor():
    # 5% of these delays is about 1 ps, so the 2 ps floor is the bound
    rows = grid(0.010, 0.012)
    probe = [interpolated(rows, 0) + 0.0019, interpolated(rows, 1) + 0.0021]

    assert interpolation_misses(rows, probe, SLEWS, PROBE, 5.0, 2.0) == [1]


def test_assemble_merges_side_states_entry_by_entry():

    arcs = {"inputs": ["A"], "outputs": {"Y": {"function": "(!A)", "groups": [
        {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}, {"B": 1}]}]}}}
    states = {"vectors": [{"inputs": {"A": a, "B": b}, "leakage_nw": 1.0 + a + 2 * b} for a in (0, 1) for b in (0, 1)]}
    points = plan_points(arcs["outputs"]["Y"]["groups"], [([0.1, 1.5], [0.001, 0.01])], [])
    values = {}
    for point in points:
        # side 0 is slower at the light load, side 1 at the heavy one
        slower = (point.side == 0) == (point.load == 0.001)
        values[point.ident] = {"delay": 0.2 if slower else 0.1, "slew": 0.05 + point.side,
                               "energy": 0.01 * (point.side + 1),
                               "input_charge": 1.8 * (0.002 if point.side == 0 else 0.003)}

    tables = assemble("nokit_cell", CORNER, arcs, states, points, values, Thresholds(), (5.0, 2.0))
    timing = tables["timing"]["Y"][0]

    assert timing["cell_fall"] == [[0.2, 0.2], [0.2, 0.2]]
    assert timing["fall_transition"] == [[0.05, 1.05], [0.05, 1.05]]
    assert timing["fall_power"] == [[0.01, 0.02], [0.01, 0.02]]
    assert tables["pins"]["A"]["rise_capacitance"] == pytest.approx(0.003)
    assert tables["pins"]["A"]["fall_capacitance"] == pytest.approx(0.003)
    assert [entry["when"] for entry in tables["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_assemble_fails_without_a_transient_on_a_pin():

    arcs = {"inputs": ["A", "B"], "outputs": {"Y": {"function": "(!A)", "groups": [
        {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]}]}}}
    points = plan_points(arcs["outputs"]["Y"]["groups"], [([0.1, 1.5], [0.001, 0.01])], [])
    values = {point.ident: {"delay": 0.1, "slew": 0.05, "energy": 0.01, "input_charge": 0.004} for point in points}
    with pytest.raises(MeasureError, match="pin B"):
        assemble("nokit_cell", CORNER, arcs, {"vectors": []}, points, values, Thresholds(), (5.0, 2.0))
