from functools import partial

import pytest

from clockwear.unseen import (UnseenError, class_csv, histogram, judge, locate, read_pending, read_points,
                              review_key, review_score, worst_by_class)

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


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(UnseenError, match="cannot read"):
        read_points(tmp_path / "none.toml")


SURVIVOR = POINT.replace('name = "one"', 'name = "one drawn 3"\nseed = 918273') + \
    'drawn = {build = "f144f5c", quantity = "delay", calculated_ps = 221.52, simulated_ps = 233.41}\n'
KEY = "clockwear:review-draw:918273-one-drawn-3"


def test_read_review_draws(tmp_path):
    path = tmp_path / "draws.toml"
    path.write_text(SURVIVOR)

    entry = read_points(path, review=True)[0]

    assert entry["seed"] == 918273 and entry["drawn"]["simulated_ps"] == 233.41
    assert review_key(entry) == KEY


def test_one_name_under_two_seeds_is_two_survivors(tmp_path):
    path = tmp_path / "draws.toml"
    path.write_text(SURVIVOR + SURVIVOR.replace("918273", "55501"))

    assert [review_key(entry) for entry in read_points(path, review=True)] == [
        KEY, "clockwear:review-draw:55501-one-drawn-3"]


POINTS = read_points
DRAWS = partial(read_points, review=True)


@pytest.mark.parametrize("reader, text, message", [
    (POINTS, POINT.replace('slew_ns = 0.3', 'slew_ns = "fast"'), "slew_ns must be a positive number"),
    (POINTS, POINT.replace('input_edge = "fall"', 'input_edge = "up"'), "input_edge"),
    (POINTS, POINT.replace('load_pf = 0.004\n', ''), r"missing \['load_pf'\]"),
    (POINTS, POINT + "colour = 1\n", r"unknown \['colour'\]"),
    (POINTS, POINT + POINT, "used twice"),
    (POINTS, POINT.replace("[[point]]", "[[point"), "cannot read"),
    (POINTS, "seed = 1\n", "no \\[\\[point\\]\\]"),
    (POINTS, "seeds = 1\n" + POINT, "seeds: unknown key"),
    (POINTS, 'seed = "1"\n' + POINT, "seed must be an integer"),
    (POINTS, POINT.replace("side = {B = 1}", "side = {B = 2}"), "side B must be 0 or 1, not 2"),
    (POINTS, POINT.replace("side = {B = 1}", "side = {B = true}"), "side B must be 0 or 1, not True"),
    (POINTS, POINT.replace("X1 = 0.02", "X1 = -0.02"), "shifts_v X1 must be a number of volts"),
    (POINTS, POINT.replace("X1 = 0.02", 'X1 = "0.02"'), "shifts_v X1 must be a number of volts"),
    (POINTS, POINT.replace('pin = "A"', "pin = 1"), "pin must be a text"),
    (DRAWS, SURVIVOR.replace("seed = 918273\n", ""), r"missing \['seed'\]"),
    (DRAWS, SURVIVOR.replace("seed = 918273", 'seed = "918273"'), "seed must be an integer"),
    (DRAWS, SURVIVOR.replace('quantity = "delay"', 'quantity = "power"'), "drawn quantity"),
    (DRAWS, SURVIVOR.replace("simulated_ps = 233.41", 'simulated_ps = "233"'), "drawn simulated_ps"),
    (DRAWS, SURVIVOR.replace(", simulated_ps = 233.41", ""), "drawn must be a table"),
    (DRAWS, SURVIVOR + SURVIVOR, "used twice"),
    (DRAWS, SURVIVOR + SURVIVOR.replace('"one drawn 3"', '"one-drawn 3"'), "used twice"),
    (DRAWS, POINT, r"missing \['drawn', 'seed'\]"),
    (read_pending, "clockwear:mapping\n", "needs a key"),
    (read_pending, "mapping not built\n", "needs a key"),
    (read_pending, "a:b x\na:b y\n", "twice"),
])
def test_garbled_input_fails(tmp_path, reader, text, message):
    path = tmp_path / "input"
    path.write_text(text)

    with pytest.raises(UnseenError, match=message):
        reader(path)


def test_a_fixed_point_may_not_carry_a_seed(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(SURVIVOR)

    with pytest.raises(UnseenError, match="unknown"):
        read_points(path)


def survivor(name="one drawn 3", seed=918273):
    return {"name": name, "seed": seed}


def scored(entry, delay_ps, slew_ps=0.5, bound_ps=11.67):
    key = review_key(entry)
    return [{"review_key": key, "quantity": quantity, "error_ps": error, "error_pct": 100 * error / 233.41,
             "bound_ps": bound_ps, "passed": abs(error) <= bound_ps}
            for quantity, error in (("delay", delay_ps), ("slew", slew_ps))]


MISS = "delay -5.09% (-11.89 ps, bound 11.67 ps)"


def test_a_listed_miss_with_its_error_is_no_fault():
    lines, faults = review_score([survivor()], scored(survivor(), -11.89), {KEY: f"{MISS}; the fresh table"})

    assert faults == []
    assert lines == [f"{KEY}: misses, {MISS}"]


def test_a_miss_that_is_not_listed_is_a_fault():
    _, faults = review_score([survivor()], scored(survivor(), -11.89), {"clockwear:mapping": "not built"})

    assert len(faults) == 1 and "not listed" in faults[0] and f"{KEY}  {MISS}" in faults[0]


def test_a_miss_listed_with_another_error_is_a_fault():
    _, faults = review_score([survivor()], scored(survivor(), -11.89), {KEY: "delay -5.10% (-11.90 ps)"})

    assert len(faults) == 1 and "measures" in faults[0]


@pytest.mark.parametrize("delay_ps, missed", [(-11.66, False), (-11.68, True), (11.68, True)])
def test_a_survivor_misses_just_past_its_bound(delay_ps, missed):
    lines, _ = review_score([survivor()], scored(survivor(), delay_ps), {})

    assert ("misses" in lines[0]) is missed


def test_a_pass_that_is_still_listed_is_a_fault():
    lines, faults = review_score([survivor()], scored(survivor(), -3.0), {KEY: MISS})

    assert lines == [f"{KEY}: passes, worst delay -1.29% (-3.00 ps, bound 11.67 ps)"]
    assert faults == [f"{KEY} passes but is still listed; remove its row"]


@pytest.mark.parametrize("delay_ps, slew_ps, worst", [(-3.0, 0.5, "delay -1.29%"), (0.5, -3.0, "slew -1.29%")])
def test_a_pass_names_its_worst_quantity_in_both_orders(delay_ps, slew_ps, worst):
    lines, _ = review_score([survivor()], scored(survivor(), delay_ps, slew_ps=slew_ps), {})

    assert f"passes, worst {worst}" in lines[0]


def test_a_slew_miss_counts_as_well():
    lines, faults = review_score([survivor()], scored(survivor(), 1.0, slew_ps=12.0), {})

    assert "slew" in lines[0] and "misses" in lines[0] and len(faults) == 1


def test_a_listed_key_of_no_survivor_is_a_fault():
    stale = "clockwear:review-draw:1-gone"
    _, faults = review_score([survivor()], scored(survivor(), -3.0), {stale: "delay -6%"})

    assert faults == [f"{stale} is listed but names no survivor in the review draws"]


def test_a_survivor_of_a_cell_not_run_keeps_its_row():
    other = survivor("two drawn 5")
    listed = {review_key(other): "delay -6.00%"}

    _, faults = review_score([survivor()], scored(survivor(), -3.0), listed, [survivor(), other])

    assert faults == []


def test_a_survivor_without_results_fails():
    with pytest.raises(UnseenError, match="no result"):
        review_score([survivor()], scored(survivor(), -3.0)[:1], {})


def test_read_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# note\n\nclockwear:mapping     not built yet\nuart:goals:area  12% over\n")

    assert read_pending(path) == {"clockwear:mapping": "not built yet", "uart:goals:area": "12% over"}


def test_missing_pending_fails(tmp_path):
    with pytest.raises(UnseenError, match="cannot read"):
        read_pending(tmp_path / "pending")
