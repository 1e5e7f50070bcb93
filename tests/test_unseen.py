import pytest

from clockwear.unseen import (UnseenError, class_csv, histogram, judge, locate, read_points, worst_by_class)

ARCS = {"outputs": {"Y": {"groups": [
    {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]},
    {"related_pin": "A", "timing_sense": "positive_unate", "side_states": [{"B": 1}]}]}}}

POINT = """
[[point]]
name = "one"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
side = {B = 1}
input_edge = "fall"
slew_ns = 0.3
load_pf = 0.004
shifts_v = {X0 = 0.01, X1 = 0.02}
"""


def test_judge_just_past_the_percent_bound():
    assert judge(0.1049, 0.1, 5.0, 2.0)["passed"]
    assert not judge(0.1051, 0.1, 5.0, 2.0)["passed"]
    assert not judge(0.0949, 0.1, 5.0, 2.0)["passed"]


def test_judge_just_past_the_floor():
    assert judge(0.0219, 0.020, 5.0, 2.0)["passed"]
    verdict = judge(0.0221, 0.020, 5.0, 2.0)
    assert not verdict["passed"]
    assert verdict["error_ps"] == pytest.approx(2.1)
    assert verdict["error_pct"] == pytest.approx(10.5)
    assert verdict["bound_ps"] == pytest.approx(2.0)


def test_judge_near_zero_delay_uses_the_floor():
    assert judge(0.0015, -0.0004, 5.0, 2.0)["passed"]
    assert not judge(0.0017, -0.0004, 5.0, 2.0)["passed"]


def row(name, cls, error_ps, bound_ps, passed=True):
    return {"name": name, "class": cls, "error_ps": error_ps, "error_pct": error_ps, "bound_ps": bound_ps,
            "passed": passed}


def test_worst_is_the_largest_share_of_the_bound_in_both_orders():
    small = row("small", "fall delay negative_unate", -3.0, 10.0)
    large = row("large", "fall delay negative_unate", 1.9, 2.0)
    for rows in ([small, large], [large, small]):
        assert worst_by_class(rows)["fall delay negative_unate"]["name"] == "large"


def test_class_csv_counts_misses():
    rows = [row("a", "rise slew positive_unate", 1.0, 2.0), row("b", "rise slew positive_unate", 2.5, 2.0, False)]

    lines = class_csv(rows).splitlines()

    assert lines[1] == "rise slew positive_unate,2,1,b,2.50,2.50,2.00"


def test_histogram_bins_and_open_ends():
    rows = [dict(row("a", "c", 0, 1), error_pct=value) for value in (-7.0, -0.2, 0.0, 0.49, 0.5, 12.0)]

    counts = histogram(rows)["c"]

    assert counts[0] == 1 and counts[-1] == 1
    assert counts[10] == 1 and counts[11] == 2 and counts[12] == 1
    assert sum(counts) == 6


def test_locate_finds_the_group_by_side_state():
    entry = {"name": "one", "cell": "nokit", "pin": "A", "side": {"B": 1}, "input_edge": "fall"}

    assert locate(ARCS, entry) == (1, 0, "fall")
    with pytest.raises(UnseenError, match="no arc"):
        locate(ARCS, dict(entry, side={"B": 2}))


def test_read_points(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(POINT)

    points = read_points(path)

    assert points[0]["shifts_v"] == {"X0": 0.01, "X1": 0.02}


@pytest.mark.parametrize("text, message", [
    (POINT.replace('slew_ns = 0.3', 'slew_ns = "fast"'), "slew_ns must be a positive number"),
    (POINT.replace('input_edge = "fall"', 'input_edge = "up"'), "input_edge"),
    (POINT.replace('load_pf = 0.004\n', ''), r"missing \['load_pf'\]"),
    (POINT + "colour = 1\n", r"unknown \['colour'\]"),
    (POINT + POINT, "used twice"),
    (POINT.replace("[[point]]", "[[point"), "cannot read"),
    ("seed = 1\n", "no \\[\\[point\\]\\]"),
])
def test_garbled_points_fail(tmp_path, text, message):
    path = tmp_path / "points.toml"
    path.write_text(text)

    with pytest.raises(UnseenError, match=message):
        read_points(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(UnseenError, match="cannot read"):
        read_points(tmp_path / "none.toml")
