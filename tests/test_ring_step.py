from types import SimpleNamespace

import pytest

from clockwear.ring.step import Run, alone_rows, judge, period_rows, short_age, stopped_misses


def run(label, iteration, sta, closed, age=0.0):
    prediction = SimpleNamespace(period_ns=iteration, laps=3)
    return Run(label, age, {}, prediction, sta={"period_ns": sta}, loop={"period_ns": closed, "spread_pct": 0.001})


def test_the_gate_just_inside_and_just_past_its_bound_on_both_sides():
    for predicted, passed in ((1.099, True), (1.101, False), (0.901, True), (0.899, False)):
        found = run("year10", predicted, predicted, 1.0)
        misses = judge("ring11", found, 10.0)
        assert found.loop["passed"] is passed and bool(misses) is not passed, predicted
    assert "ring11 year10: the period through OpenSTA, 1101.00 ps, is +10.10% from the closed loop's 1000.00 ps" \
           in judge("ring11", run("year10", 1.101, 1.101, 1.0), 10.0)[0]


def test_a_stopped_ring_that_moves_is_named_in_either_direction():
    fresh = run("fresh", 2.0, 2.0, 2.0)
    for closed, moved in ((2.0019, False), (2.0021, True), (1.9981, False), (1.9979, True)):
        aged = run("year10", 2.0, 2.0, closed)
        misses = stopped_misses("ring11_stopped", [fresh, aged], 0.1)
        assert bool(misses) is moved, closed
    misses = stopped_misses("ring11_stopped", [fresh, run("year1", 2.003, 2.003, 2.0)], 0.1)
    assert misses == ["ring11_stopped year1: the predicted period moves by +0.1500% under stopped stress, "
                      "0.1% or more"]


def test_a_stopped_ring_without_a_closed_loop_period_is_a_miss():
    fresh = run("fresh", 2.0, 2.0, 2.0)
    aged = run("year10", 2.0, 2.0, 2.0)
    aged.loop = None
    assert stopped_misses("ring11_stopped", [fresh, aged], 0.1) == [
        "ring11_stopped year10: no closed-loop period to compare with the fresh ring"]


def test_period_rows_give_both_changes_and_their_ratio():
    fresh = run("fresh", 2.19, 2.19, 2.0)
    aged = run("year10", 2.2995, 2.2995, 2.2, age=3.15576e8)
    for item in (fresh, aged):
        judge("ring11", item, 10.0)

    rows = period_rows("ring11", "oscillating", [fresh, aged])

    assert rows[0] == "ring11,fresh,oscillating,0,2190.000,2190.000,2000.000,+9.500,yes,+0.0000,+0.0000,,3,0.0010"
    # +5% predicted against +10% in the closed loop
    assert rows[1] == ("ring11,year10,oscillating,3.15576e+08,2299.500,2299.500,2200.000,+4.523,yes,+5.0000,"
                       "+10.0000,0.5000,3,0.0010")


def test_alone_rows_name_each_class_and_the_total():
    fresh = run("fresh", 2.0, 2.0, 2.0)
    aged = run("year10", 2.01, 2.01, 2.0, age=10.0)
    aged.alone = {"ring nFETs": 2.008, "buffer": 1.999}

    assert alone_rows("ring11", [fresh, aged]) == ["ring11,year10,10,ring nFETs,2008.000,+0.4000",
                                                   "ring11,year10,10,buffer,1999.000,-0.0500",
                                                   "ring11,year10,10,all,2010.000,+0.5000"]


def test_short_trend_keeps_whole_decades():
    assert short_age(1.0) and short_age(1e8) and short_age(10.0)
    assert not short_age(10 ** 0.25) and not short_age(3.15576e8)
    with pytest.raises(ValueError):
        short_age(0.0)


def test_a_listed_profile_must_stand_in_the_pending_list_with_its_error():
    from clockwear.ring.step import listed_score

    misses = {"ring3_short": [("fresh", 14.2912), ("year10", 14.17)]}
    row = {"clockwear:ring:ring3_short": "fresh +14.29%, year10 +14.17%: too short for the tables"}

    lines, faults = listed_score(misses, row, ["ring3_short"])
    assert lines == ["clockwear:ring:ring3_short: misses, fresh +14.29%, year10 +14.17%"] and faults == []

    _, faults = listed_score(misses, {}, ["ring3_short"])
    assert faults == ["clockwear:ring:ring3_short misses and is not listed; add the row: clockwear:ring:ring3_short  "
                      "fresh +14.29%, year10 +14.17%"]
    _, faults = listed_score({"ring3_short": [("fresh", 14.31)]}, row, ["ring3_short"])
    assert faults == ["clockwear:ring:ring3_short is listed as 'fresh +14.29%, year10 +14.17%: too short for the "
                      "tables' but measures fresh +14.31%"]


def test_a_listed_profile_that_passes_or_a_stray_row_is_a_fault():
    from clockwear.ring.step import listed_score

    row = {"clockwear:ring:ring3_short": "fresh +14.29%"}
    lines, faults = listed_score({"ring3_short": []}, row, ["ring3_short"])
    assert lines == ["clockwear:ring:ring3_short: passes"]
    assert faults == ["clockwear:ring:ring3_short passes but is still listed; remove its row"]

    stray = {"clockwear:ring:ring5": "fresh +11.00%", "clockwear:mapping": "not built"}
    assert listed_score({}, stray, []) == ([], ["clockwear:ring:ring5 is listed but names no listed ring profile"])
    assert listed_score({}, stray, [], every=False) == ([], [])


def test_the_trend_must_repeat_the_prediction_of_each_named_age_on_its_grid():
    from clockwear.ring.step import trend_misses

    fresh = run("fresh", 2.0, 2.0, 2.0)
    day1 = run("day1", 2.0001, 2.0001, 2.0, age=86400.0)
    year10 = run("year10", 2.002, 2.002, 2.0, age=3.15576e8)
    rows = [{"age_s": 1.0, "period_ps": 2000.0}, {"age_s": 1e5, "period_ps": 2000.2},
            {"age_s": 3.15576e8, "period_ps": 2002.0}]

    # day1 is not on the grid of 4 a decade, and the last age is
    assert trend_misses("ring11", rows, [fresh, day1, year10]) == []
    rows[-1]["period_ps"] = 2002.001
    assert trend_misses("ring11", rows, [fresh, day1, year10]) == [
        "ring11 year10: the trend gives [2002.001] ps at 3.15576e+08 s and the age's own prediction 2002.0000 ps"]
    assert trend_misses("ring11", rows[:2], [fresh, day1, year10]) == [
        "ring11 year10: the trend gives [] ps at 3.15576e+08 s and the age's own prediction 2002.0000 ps"]
