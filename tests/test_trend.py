import pytest

from clockwear.ageing.use import use_from_data
from clockwear.trend import (TrendError, age_grid, arc_rows, check_last_age, delay_against_age, device_rows,
                             mid_point, trend_csv)
from test_calculator import ALL, FRESH, LOADS, SLEWS, differences_of, make_calculator


def test_age_grid_ends_on_the_last_age():
    ages = age_grid(315576000)

    # 4 a decade from 1 s to 10^8.25 s, then ten years
    assert ages[0] == 1.0
    assert ages[4] == pytest.approx(10.0)
    assert len(ages) == 35
    assert ages[-2] == pytest.approx(10 ** 8.25)
    assert ages[-1] == 315576000


def test_age_grid_on_a_whole_decade_keeps_one_last_point():
    assert age_grid(1e4) == pytest.approx([10 ** (step / 4) for step in range(17)])


@pytest.mark.parametrize("last", [0.5, float("nan")])
def test_age_grid_below_one_second_fails(last):
    with pytest.raises(TrendError, match="1 s or more"):
        age_grid(last)


def fresh_group(pin, delays):
    return {"related_pin": pin, "timing_sense": "negative_unate", "index_1": [0.01, 0.1, 1.5],
            "index_2": [0.001, 0.01, 0.1], "cell_rise": delays, "cell_fall": [[2 * value for value in row]
                                                                            for row in delays]}


def test_arc_rows_take_the_middle_entry_of_each_table():
    delays = [[0.01, 0.02, 0.03], [0.04, 0.050, 0.06], [0.07, 0.08, 0.09]]
    fresh = {"cell": "nokit", "corner": "tt_125C_1v80", "timing": {"Y": [fresh_group("A", delays)]}}
    aged = {"timing": {"Y": [fresh_group("A", [[value + 0.0005 for value in row] for row in delays])]}}

    rows = arc_rows(fresh, [("tt_125C_1v80_year10", aged)])

    assert mid_point(fresh["timing"]["Y"][0]) == (1, 1)
    assert rows[0] == "nokit,A,negative_unate,rise,0.1,0.01,tt_125C_1v80,50.000,0.000,0.000"
    assert rows[1] == "nokit,A,negative_unate,rise,0.1,0.01,tt_125C_1v80_year10,50.500,0.500,1.000"
    # the fall table is twice the rise table, and the aged one adds 1 ps to it
    assert rows[3] == "nokit,A,negative_unate,fall,0.1,0.01,tt_125C_1v80_year10,101.000,1.000,1.000"


def test_arc_rows_of_another_grid_fail():
    delays = [[0.01, 0.02, 0.03], [0.04, 0.050, 0.06], [0.07, 0.08, 0.09]]
    fresh = {"cell": "nokit", "corner": "tt_125C_1v80", "timing": {"Y": [fresh_group("A", delays)]}}
    other = fresh_group("A", delays)
    other["index_2"] = [0.001, 0.02, 0.1]

    with pytest.raises(TrendError, match="does not match"):
        arc_rows(fresh, [("tt_125C_1v80_year10", {"timing": {"Y": [other]}})])


def test_device_rows_give_the_shift_in_millivolts():
    shifts = {"age_s": 86400, "devices": {"X1": {"kind": "nfet", "gate": "A", "duty": 0.5, "dvth_v": 0.00038},
                                          "X0": {"kind": "pfet", "gate": "A", "stated": True, "dvth_v": 0.0}}}

    assert device_rows("nokit", [("day1", shifts)]) == ["nokit,X1,nfet,A,0.5000,day1,86400,0.3800",
                                                        "nokit,X0,pfet,A,,day1,86400,0.0000"]


def test_delay_against_age_is_the_slowest_side_at_the_middle_entry():
    second = [[value * (1.3 - row * 0.3) for value in values] for row, values in enumerate(FRESH)]
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.02 * n + 0.01 * p), {}, ALL),
                                  ({"B": 1}, second, differences_of(lambda n, p: 0.05 * n), {}, ALL)])
    for group in calculator.fresh["timing"]["Y"]:
        for edge in ("rise", "fall"):
            group[f"cell_{edge}"] = [[max(side[edge]["delay"][row][column] for side in group["sides"])
                                      for column, _ in enumerate(LOADS)] for row, _ in enumerate(SLEWS)]
    kinds = {"X0": "nfet", "X1": "nfet", "X4": "nfet", "X2": "pfet", "X3": "pfet"}
    states = {"devices": {name: {"kind": kind, "gate": "A"} for name, kind in kinds.items()}}
    use = use_from_data({"temperature_c": 125, "vdd_v": 1.8, "age_s": 1e4,
                         "shift_v": {"nfet": 0.1, "pfet": 0.05}}, "stated")

    rows = delay_against_age(calculator, states, use, {}, None, [1.0, 1e4])

    shifts = {name: 0.1 if kind == "nfet" else 0.05 for name, kind in kinds.items()}
    expected = max(calculator.side_value(0, side, "fall", SLEWS[1], LOADS[1], shifts)["delay"] for side in (0, 1))
    fall = [row for row in rows if row["edge"] == "fall"]
    assert [row["age_s"] for row in fall] == [1.0, 1e4]
    assert fall[1]["delay_ps"] == pytest.approx(expected * 1e3)
    assert fall[1]["change_ps"] == pytest.approx((expected - max(FRESH[1][1], second[1][1])) * 1e3)
    assert fall[1]["nfet_dvth_mv"] == pytest.approx(100.0)


def curve(delay_ps):
    return [{"age_s": age, "related_pin": "A", "timing_sense": "negative_unate", "edge": edge,
             "delay_ps": delay_ps if age == 1e4 else 1.0, "change_ps": 0.0, "nfet_dvth_mv": 0.0}
            for age in (1.0, 1e4) for edge in ("rise", "fall")]


AGED_ENTRY = {"cell": "nokit", "corner": "tt_125C_1v80_year10",
              "timing": {"Y": [fresh_group("A", [[0.05] * 3] * 3)]}}


def test_curve_ends_on_the_aged_tables():
    rows = curve(50.0)
    for row in rows:
        if row["edge"] == "fall" and row["age_s"] == 1e4:
            row["delay_ps"] = 100.0

    check_last_age(rows, AGED_ENTRY)
    assert trend_csv(rows).splitlines()[0] == "age_s,related_pin,timing_sense,edge,delay_ps,change_ps,nfet_dvth_mv"


@pytest.mark.parametrize("rise, fall", [(50.0001, 100.0), (50.0, 99.9998)])
def test_curve_off_the_aged_tables_fails(rise, fall):
    rows = curve(rise)
    for row in rows:
        if row["edge"] == "fall" and row["age_s"] == 1e4:
            row["delay_ps"] = fall

    with pytest.raises(TrendError, match="the curve gives"):
        check_last_age(rows, AGED_ENTRY)


def test_curve_without_the_last_age_of_a_group_fails():
    rows = [row for row in curve(50.0) if row["edge"] == "rise"]

    with pytest.raises(TrendError, match=r"fall: the curve gives \[\]"):
        check_last_age(rows, AGED_ENTRY)
