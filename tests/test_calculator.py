import json

import pytest

from clockwear.calculator import CalculatorError, CellCalculator, read_shifts
from clockwear.grid import lagrange_weights
from clockwear.difference import level_key

CELL = "sky130_fd_sc_hd__nokit_cell"
LEVELS = [0.0, 0.08, 0.16]
SLEWS = [0.1, 0.5, 1.5]
LOADS = [0.001, 0.01, 0.05]
# every corner of the fresh table differs
FRESH = [[0.020, 0.050, 0.170],
         [0.032, 0.066, 0.190],
         [0.061, 0.104, 0.245]]
DEVICES = {"X0": "nfet", "X1": "nfet", "X2": "pfet", "X3": "pfet", "X4": "nfet"}
# X1 and X4 are two fingers of one transistor
GROUPS = {"X0": ["X0"], "X1+X4": ["X1", "X4"], "X2": ["X2"], "X3": ["X3"]}
QUANTITIES = ("delay", "slew", "energy", "input_charge")


def constant(value, rows=3, columns=3):
    return [[value] * columns for _ in range(rows)]


def scaled(table, factor):
    return [[value * factor for value in row] for row in table]


def side_tables(delay, slew_factor=1.5):
    return {"delay": delay, "slew": scaled(delay, slew_factor), "energy": scaled(delay, 0.01),
            "input_charge": scaled(delay, 0.001)}


def shift_side(side, differences, alone, participating):
    """alone maps a group to its own delay differences at 0.08 V and 0.16 V with the other type at 0, and at
    0.16 V with the other type at 0.16 V (the third table defaults to the second)."""
    zero = side_tables(constant(0.0))
    edges = {}
    for edge in ("rise", "fall"):
        edges[edge] = {"zero": zero,
                       "difference": {key: side_tables(table) for key, table in differences.items()},
                       "alone": {name: {"0.08~0": side_tables(tables[0]), "0.16~0": side_tables(tables[1]),
                                        "0.16~0.16": side_tables(tables[-1])}
                                 for name, tables in alone.items()}}
    return {"side": side, "participating": participating, "alone": list(alone), **edges}


def differences_of(function):
    """Shift differences whose value at every sub-grid point is function(dvn, dvp) times a per-point factor."""
    factors = [[1.0, 1.2, 1.5], [1.1, 1.3, 1.7], [1.4, 1.6, 2.0]]
    return {level_key(dvn, dvp): [[function(dvn, dvp) * factor for factor in row] for row in factors]
            for dvn in LEVELS for dvp in LEVELS if (dvn, dvp) != (0, 0)}


def make_calculator(sides):
    """sides: list of (side, fresh delay table, differences, groups' own differences, participating)."""
    fresh_sides, shift_sides = [], []
    for side, fresh, differences, alone, participating in sides:
        fresh_sides.append({"side": side, "rise": side_tables(fresh), "fall": side_tables(fresh, 2.0)})
        shift_sides.append(shift_side(side, differences, alone, participating))
    fresh = {"cell": CELL, "corner": "tt_125C_1v80",
             "timing": {"Y": [{"related_pin": "A", "timing_sense": "negative_unate", "timing_type": "combinational",
                               "index_1": SLEWS, "index_2": LOADS, "sides": fresh_sides}]}}
    difference = {"cell": CELL, "corner": "tt_125C_1v80", "levels_v": LEVELS,
                  "groups": GROUPS, "kinds": {name: DEVICES[members[0]] for name, members in GROUPS.items()}, "devices": dict(DEVICES),
                  "timing": [{"related_pin": "A", "timing_sense": "negative_unate", "index_1": SLEWS,
                              "index_2": LOADS, "sides": shift_sides}]}
    return CellCalculator(fresh, difference, 0.01)


ALL = {"nfet": ["X0", "X1+X4"], "pfet": ["X2", "X3"]}
NONE = {name: 0.0 for name in DEVICES}


def test_fresh_interpolation_off_grid_in_both_axes_and_last_interval():
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.0), {}, ALL)])

    # slew 1.0 ns lies in the last interval (weight 0.5), load 0.03 pF halfway between 0.01 and 0.05
    value = calculator.side_value(0, 0, "rise", 1.0, 0.03, NONE)

    low = (0.066 + 0.190) / 2
    high = (0.104 + 0.245) / 2
    assert value["delay"] == pytest.approx((low + high) / 2, abs=1e-12)
    assert value["slew"] == pytest.approx(1.5 * (low + high) / 2, abs=1e-12)

    # slew 0.3 ns (weight 0.5 of the first interval), load 0.0055 pF (weight 0.5 of the first)
    value = calculator.side_value(0, 0, "rise", 0.3, 0.0055, NONE)
    assert value["delay"] == pytest.approx((0.020 + 0.050 + 0.032 + 0.066) / 4, abs=1e-12)


def test_quadratic_shift_axis_between_the_upper_levels():
    # D along dVn: 10 ps at 0.08 V and 24 ps at 0.16 V at the first sub-grid point; nothing along dVp
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(
        lambda n, p: {0.0: 0.0, 0.08: 0.010, 0.16: 0.024}[n]), {}, ALL)])
    shifts = {"X0": 0.12, "X1": 0.12, "X4": 0.12, "X2": 0.0, "X3": 0.0}

    value = calculator.side_value(0, 0, "rise", 0.1, 0.001, shifts)

    # Lagrange weights at 0.12 V are -0.125, 0.75 and 0.375: 0.75 * 10 + 0.375 * 24 = 16.5 ps
    assert lagrange_weights(LEVELS, 0.12) == pytest.approx([-0.125, 0.75, 0.375])
    assert value["delay"] - 0.020 == pytest.approx(0.0165, abs=1e-12)


def test_quadratic_surface_is_exact_on_a_product_of_quadratics():
    def surface(n, p):
        return (0.3 * n + 2.0 * n * n) * (1 + 4 * p) + 0.1 * p

    calculator = make_calculator([({"B": 0}, FRESH, differences_of(surface), {}, ALL)])
    shifts = {"X0": 0.05, "X1": 0.05, "X4": 0.05, "X2": 0.13, "X3": 0.13}

    value = calculator.side_value(0, 0, "fall", 1.5, 0.05, shifts)

    # the last sub-grid point has the factor 2.0
    assert value["delay"] - 0.245 == pytest.approx(2.0 * surface(0.05, 0.13), abs=1e-12)


def test_difference_interpolation_off_the_grid_in_the_last_interval():
    # D at 0.16 V on the nFETs is 20 ps times the per-point factors 1.3, 1.7, 1.6 and 2.0 around the point
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.125 * n), {}, ALL)])
    shifts = {"X0": 0.16, "X1": 0.16, "X4": 0.16, "X2": 0.0, "X3": 0.0}

    value = calculator.side_value(0, 0, "rise", 1.0, 0.03, shifts)

    fresh = ((0.066 + 0.190) / 2 + (0.104 + 0.245) / 2) / 2
    assert value["delay"] - fresh == pytest.approx(0.020 * (1.3 + 1.7 + 1.6 + 2.0) / 4, abs=1e-12)


def test_shift_past_the_range_fails():
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.0), {}, ALL)])

    with pytest.raises(CalculatorError, match=r"nokit_cell A to Y rise \(!B\): shift 0.161 V on X1"):
        calculator.side_value(0, 0, "rise", 0.5, 0.01, dict(NONE, X1=0.161))
    with pytest.raises(CalculatorError, match="shift -0.001 V on X2"):
        calculator.side_value(0, 0, "rise", 0.5, 0.01, dict(NONE, X2=-0.001))
    assert calculator.side_value(0, 0, "rise", 0.5, 0.01, dict(NONE, X0=0.16))


def test_slew_or_load_past_the_table_fails():
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.0), {}, ALL)])

    with pytest.raises(CalculatorError, match="slew 1.5001 lies outside 0.1 to 1.5"):
        calculator.side_value(0, 0, "fall", 1.5001, 0.01, NONE)
    with pytest.raises(CalculatorError, match="load 0.0009 lies outside"):
        calculator.side_value(0, 0, "fall", 0.5, 0.0009, NONE)


def test_own_difference_correction_with_opposite_signs():
    # two nFET groups act in opposite directions: X0 adds 40 ps at 0.08 V and 100 ps at 0.16 V,
    # the fingers X1 and X4 take 24 ps and 40 ps away
    alone = {"X0": (constant(0.040), constant(0.100)), "X1+X4": (constant(-0.024), constant(-0.040))}
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(
        lambda n, p: {0.0: 0.0, 0.08: 0.010, 0.16: 0.024}[n]), alone, ALL)])
    shifts = {"X0": 0.04, "X1": 0.125, "X4": 0.115, "X2": 0.0, "X3": 0.0}

    value = calculator.side_value(0, 0, "rise", 0.1, 0.001, shifts)

    # the fingers' mean is 0.12 V and the plain mean of the two groups 0.08 V, where the table gives 10 ps.
    # X0's quadratic through 0, 40 and 100 ps gives 17.5 ps at 0.04 V: 17.5 - 40 = -22.5 ps.
    # X1+X4's quadratic through 0, -24 and -40 ps gives -33 ps at 0.12 V: -33 + 24 = -9 ps.
    assert value["delay"] == pytest.approx(0.020 + 0.010 - 0.0225 - 0.009, abs=1e-12)


def test_correction_vanishes_when_every_group_of_a_type_has_one_shift():
    alone = {"X0": (constant(0.040), constant(0.100)), "X1+X4": (constant(-0.024), constant(-0.040))}
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(
        lambda n, p: {0.0: 0.0, 0.08: 0.010, 0.16: 0.024}[n]), alone, ALL)])

    value = calculator.side_value(0, 0, "rise", 0.1, 0.001, {"X0": 0.08, "X1": 0.08, "X4": 0.08, "X2": 0.0,
                                                             "X3": 0.0})

    assert value["delay"] == pytest.approx(0.020 + 0.010, abs=1e-12)


def test_cross_term_with_the_other_type_shifted():
    # X0 alone adds 40 ps at 0.08 V and 100 ps at 0.16 V with the pFETs at 0, and 130 ps at 0.16 V with the
    # pFETs at 0.16 V; X1+X4 adds nothing in any run
    alone = {"X0": (constant(0.040), constant(0.100), constant(0.130)),
             "X1+X4": (constant(0.0), constant(0.0), constant(0.0))}
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.0), alone, ALL)])
    shifts = {"X0": 0.16, "X1": 0.0, "X4": 0.0, "X2": 0.04, "X3": 0.12}

    value = calculator.side_value(0, 0, "rise", 0.1, 0.001, shifts)

    # nFET mean 0.08 V, pFET mean 0.08 V. Own quadratic: 100 - 40 = 60 ps. Cross term: (130 - 100) ps over
    # 0.16 V x 0.16 V, times 0.08 V x (0.16 - 0.08) V = 7.5 ps. The other group: 0 - 0 and no cross term.
    assert value["delay"] == pytest.approx(0.020 + 0.060 + 0.0075, abs=1e-12)


def test_type_with_no_group_taking_part_is_read_at_its_devices_mean():
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.1 * p), {},
                                   {"nfet": ["X0", "X1+X4"], "pfet": []})])
    shifts = {"X0": 0.0, "X1": 0.0, "X4": 0.0, "X2": 0.04, "X3": 0.12}

    value = calculator.side_value(0, 0, "rise", 0.1, 0.001, shifts)

    assert value["delay"] == pytest.approx(0.020 + 0.1 * 0.08, abs=1e-12)


def test_slowest_side_state_in_both_orders():
    slow = [[value + 0.005 for value in row] for row in FRESH]
    zero = differences_of(lambda n, p: 0.0)
    for order in ((FRESH, slow), (slow, FRESH)):
        calculator = make_calculator([({"B": 0}, order[0], zero, {}, ALL), ({"B": 1}, order[1], zero, {}, ALL)])

        timing = calculator.aged_timing(NONE)[0]

        assert timing["cell_rise"][1][1] == pytest.approx(0.066 + 0.005)
        assert timing["rise_transition"][1][1] == pytest.approx(1.5 * (0.066 + 0.005))
        assert [side["rise"]["delay"][1][1] for side in timing["sides"]] == pytest.approx(
            [order[0][1][1], order[1][1][1]])


def test_fingers_further_apart_than_the_spread_fail():
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.0), {}, ALL)])

    assert calculator.side_value(0, 0, "rise", 0.5, 0.01, dict(NONE, X1=0.05, X4=0.06))
    with pytest.raises(CalculatorError, match="fingers of X1\\+X4 carry shifts from 0.05 to 0.0601 V"):
        calculator.side_value(0, 0, "rise", 0.5, 0.01, dict(NONE, X1=0.05, X4=0.0601))


def test_shifts_file_must_name_exactly_the_netlist_devices(tmp_path):
    path = tmp_path / "shifts.json"
    entries = {name: {"dvth_v": 0.01} for name in DEVICES}

    path.write_text(json.dumps({"devices": entries}))
    assert read_shifts(path, DEVICES) == {name: 0.01 for name in DEVICES}

    path.write_text(json.dumps({"devices": dict(entries, X7={"dvth_v": 0.02})}))
    with pytest.raises(CalculatorError, match=r"\['X7'\] are not in the netlist"):
        read_shifts(path, DEVICES)

    path.write_text(json.dumps({"devices": {name: entries[name] for name in ("X0", "X1", "X2")}}))
    with pytest.raises(CalculatorError, match="no shift for devices"):
        read_shifts(path, DEVICES)


def test_garbled_shifts_file_fails(tmp_path):
    path = tmp_path / "shifts.json"

    path.write_text('{"devices": {"X0": {"dvth_v": 0.01}, ')
    with pytest.raises(CalculatorError, match="cannot read shifts"):
        read_shifts(path, DEVICES)

    path.write_text(json.dumps({"devices": {name: {"dvth_v": "0.01"} for name in DEVICES}}))
    with pytest.raises(CalculatorError, match="not a number"):
        read_shifts(path, DEVICES)

    with pytest.raises(CalculatorError, match="cannot read shifts"):
        read_shifts(tmp_path / "missing.json", DEVICES)
