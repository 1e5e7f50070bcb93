from types import SimpleNamespace

import pytest

from clockwear.measure import Thresholds
from clockwear.points import (Point, arc_points, measure_lines, point_control, quiet_points, sides_label,
                              slowest)

CORNER = SimpleNamespace(name="tt_025C_1v80", vdd=1.8)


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
    point = Point("g0s0r_0.1227_0.0017", 0, 0, "A", "rise", "fall", 0.1227, 0.0017)

    lines = measure_lines(point, "A", "Y", CORNER, Thresholds(), 1.5)

    assert lines[0] == "meas tran delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1"
    assert lines[1] == "meas tran slew trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1"
    assert lines[2] == "meas tran qvpwr integ i(vpwr) from=0 to=1.5n"
    assert lines[-2].startswith('echo "point g0s0r_0.1227_0.0017 delay=$&delay slew=$&slew')
    assert lines[-1] == "destroy all"


def test_measure_lines_of_a_quiet_point_have_no_delay():
    point = quiet_points("A", [{"side": {"B": 1}, "level": 0}], [0.1227], 0.0005)[0]

    lines = measure_lines(point, "A", "Y", CORNER, Thresholds(), 1.5)

    assert not any("delay" in line for line in lines)
    assert lines[-2] == f'echo "point {point.ident} qvpwr=$&qvpwr qvpb=$&qvpb qin=$&qin vend=$&vend"'


def test_power_condition_of_several_side_states():
    assert sides_label([{"A0": 1, "A1": 0}]) == "A0&!A1"
    assert sides_label([{"B": 0, "C": 0}, {"B": 1, "C": 0}]) == "(!B&!C) | (B&!C)"


def test_points_of_a_group_cover_sides_edges_slews_and_loads():
    group = {"related_pin": "B", "timing_sense": "positive_unate", "side_states": [{"A": 0}, {"A": 1}]}

    points = arc_points(3, group, [0.1, 0.5], [0.001, 0.002, 0.004])

    assert len(points) == 2 * 2 * 2 * 3
    assert len({point.ident for point in points}) == len(points)
    assert {point.output_edge for point in points if point.input_edge == "rise"} == {"rise"}
    assert points[0] == Point("g3s0r_0.1_0.001", 3, 0, "B", "rise", "rise", 0.1, 0.001)


def test_point_control_sets_sources_and_load_by_alter():
    point = Point("g0s0f_0.3_0.002", 0, 0, "A", "fall", "rise", 0.3, 0.002)
    measure = {"input_delay_ns": 0.05, "sizing_resistance_kohm": 20.0, "parasitic_ff": 5.0,
               "settle_constants": 5.0, "print_fraction": 0.004}

    lines, tstop_ns = point_control(point, "A", {"B": 1}, ["A", "B"], "Y", CORNER, Thresholds(), measure)

    # the full swing of a 0.3 ns slew between 20% and 80% takes 0.5 ns
    assert lines[0] == "alter @v_a[pwl] = [ 0 1.8 5e-11 1.8 5.5e-10 0 ]"
    assert lines[1] == "alter @v_b[pwl] = [ 0 1.8 5e-11 1.8 5.5e-10 1.8 ]"
    assert lines[2] == "alter @c_y[capacitance] = 2e-15"
    assert tstop_ns == pytest.approx(0.05 + 0.5 + 5 * 20.0e-3 * 7.0)
    assert lines[3] == f"tran {tstop_ns * 0.004:.6g}n {tstop_ns:.6g}n"


def test_gate_sources_are_altered_only_where_they_change():
    measure = {"input_delay_ns": 0.05, "sizing_resistance_kohm": 20.0, "parasitic_ff": 5.0,
               "settle_constants": 5.0, "print_fraction": 0.004}
    first = Point("p1", 0, 0, "A", "rise", "fall", 0.3, 0.002, (("X0", 0.08), ("X1", 0.0), ("X2", -0.16)))
    second = Point("p2", 0, 0, "A", "rise", "fall", 0.5, 0.002, (("X0", 0.08), ("X1", -0.08), ("X2", -0.16)))
    sources_now = {}

    lines, _ = point_control(first, "A", {}, ["A"], "Y", CORNER, Thresholds(), measure, sources_now)
    assert [line for line in lines if "vbti" in line] == ["alter @v.xdut.vbti_x0[dc] = 0.08",
                                                          "alter @v.xdut.vbti_x2[dc] = -0.16"]

    lines, _ = point_control(second, "A", {}, ["A"], "Y", CORNER, Thresholds(), measure, sources_now)
    assert [line for line in lines if "vbti" in line] == ["alter @v.xdut.vbti_x1[dc] = -0.08"]
    assert sources_now == {"X0": 0.08, "X1": -0.08, "X2": -0.16}


def test_a_suffix_names_every_net_source_load_and_instance():
    measure = {"input_delay_ns": 0.05, "sizing_resistance_kohm": 20.0, "parasitic_ff": 5.0,
               "settle_constants": 5.0, "print_fraction": 0.004}
    point = Point("c2_r_0.3_0.002", 0, 0, "A", "rise", "fall", 0.3, 0.002, (("X0", 0.08),))

    control, tstop_ns = point_control(point, "A", {"B": 1}, ["A", "B"], "Y", CORNER, Thresholds(), measure,
                                      suffix="_c2")
    lines = measure_lines(point, "A", "Y", CORNER, Thresholds(), tstop_ns, suffix="_c2", printed=True)

    assert control[:4] == ["alter @v_a_c2[pwl] = [ 0 0 5e-11 0 5.5e-10 1.8 ]",
                           "alter @v_b_c2[pwl] = [ 0 1.8 5e-11 1.8 5.5e-10 1.8 ]",
                           "alter @c_y_c2[capacitance] = 2e-15", "alter @v.xdut_c2.vbti_x0[dc] = 0.08"]
    assert lines[0] == "meas tran delay trig v(A_c2) val=0.9 rise=1 targ v(Y_c2) val=0.9 fall=1"
    assert lines[2:6] == [f"meas tran qvpwr integ i(vpwr_c2) from=0 to={tstop_ns:.6g}n",
                          f"meas tran qvpb integ i(vpb_c2) from=0 to={tstop_ns:.6g}n",
                          f"meas tran qin integ i(v_a_c2) from=0 to={tstop_ns:.6g}n",
                          "let vend = v(Y_c2)[length(v(Y_c2))-1]"]
    assert lines[-3:] == ['echo "point c2_r_0.3_0.002"', "print delay slew qvpwr qvpb qin vend", "destroy all"]
