import json
import os
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from clockwear.age import run_age
from clockwear.ageing.use import UseError
from clockwear.calculator import CalculatorError, aged_cell_tables, aged_charges, aged_comment, aged_leakage
from clockwear.points import pin_capacitance
from clockwear.measure import MeasureError
from clockwear.config import Config, ConfigError
from clockwear.difference import level_key
from clockwear.gates import add_gate_sources, check_gate_sources
from clockwear.liberty import LibertyError, write_library
from clockwear.netlist import NetlistError
from clockwear.states import netlist_digest
from test_calculator import ALL, FRESH, LEVELS, LOADS, SLEWS, differences_of, make_calculator
from test_config import with_aged
from test_netlist import CELL, EXTRACTED

ROOT = Path(__file__).parents[1]
YEAR10 = {"X0": 0.0, "X1": 0.00483, "X2": 0.0, "X3": 0.00483}
DAY1 = {"X0": 0.0, "X1": 0.00038, "X2": 0.0, "X3": 0.00038}


def kit_header(corner):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
    assert path.is_file(), f"no kit Liberty at {path}"
    return path


# input capacitance

def charge_group(sense, charges):
    """One timing group of pin A whose side states carry the given input charges (pC) per output edge."""
    sides = [{"side": {"B": index}, **{edge: {"input_charge": [[value, -value * 3], [value * 0.5, value]]}
                                       for edge, value in side.items()}}
             for index, side in enumerate(charges)]
    return {"related_pin": "A", "timing_sense": sense, "sides": sides}


@pytest.mark.parametrize("order", [(0.004, 0.006), (0.006, 0.004)])
def test_pin_capacitance_takes_the_largest_median_in_both_orders(order):
    first, second = order
    timing = [charge_group("negative_unate", [{"rise": 0.001, "fall": first}, {"rise": 0.002, "fall": second}])]

    found = pin_capacitance(aged_charges(timing), "A", 1.8, "nokit")

    # a falling output is a rising input here; the median of |q| (the upper middle of four values) is q itself
    assert found["rise_capacitance"] == pytest.approx(0.006 / 1.8)
    assert found["fall_capacitance"] == pytest.approx(0.002 / 1.8)


def test_pin_capacitance_of_a_positive_unate_group_keeps_the_edge():
    timing = [charge_group("positive_unate", [{"rise": 0.001, "fall": 0.005}])]

    found = pin_capacitance(aged_charges(timing), "A", 1.8, "nokit")

    assert found["rise_capacitance"] == pytest.approx(0.001 / 1.8)
    assert found["fall_capacitance"] == pytest.approx(0.005 / 1.8)


def test_pin_capacitance_of_a_pin_with_no_group_fails():
    timing = [charge_group("negative_unate", [{"rise": 0.001, "fall": 0.005}])]

    with pytest.raises(MeasureError, match="no transient drives pin B rise"):
        pin_capacitance(aged_charges(timing), "B", 1.8, "nokit")


# input pin energy

QUIET_SLEWS = [0.1, 0.5, 1.5]
FRESH_SLEWS = [0.1, 0.5, 1.0, 1.5]
PROFILE = {"rise": [1.0, 1.4, 3.0], "fall": [2.0, 1.0, 0.5]}
SHIFTS = {"X0": 0.02, "X1": 0.1, "X4": 0.1, "X2": 0.04, "X3": 0.12}


def with_quiet(calculator):
    calculator.fresh["pins"] = {
        "A": {"direction": "input", "rise_capacitance": 0.002, "fall_capacitance": 0.002,
              "internal_power": [{"when": "!B", "index_1": FRESH_SLEWS, "rise_power": [0.01, 0.02, 0.03, 0.04],
                                  "fall_power": [0.05, 0.06, 0.07, 0.08]}]},
        "Y": {"direction": "output", "function": "(!A)", "max_capacitance": LOADS[-1]}}

    # linear in each shift, so the quadratic through the levels is exact
    def amount(dvn, dvp):
        return 0.5 * dvn + 0.25 * dvp + 10 * dvn * dvp

    calculator.difference["quiet"] = {"A": {"index_1": QUIET_SLEWS, "load": LOADS[0], "states": [{
        "side": {"B": 0},
        "zero": {edge: [0.0] * 3 for edge in PROFILE},
        "difference": {level_key(dvn, dvp): {edge: [amount(dvn, dvp) * value for value in profile]
                                             for edge, profile in PROFILE.items()}
                       for dvn in LEVELS for dvp in LEVELS if (dvn, dvp) != (0, 0)}}]}}
    return calculator


def plain_calculator():
    return make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.01 * n + 0.02 * p), {}, ALL)])


def test_input_power_by_hand_off_the_grid_in_the_last_interval():
    calculator = with_quiet(plain_calculator())

    power = calculator.input_power("A", SHIFTS)

    # mean nFET shift (0.02 + 0.1 + 0.1) / 3, mean pFET shift 0.08 V: amount 0.0366667 + 0.02 + 0.0586667;
    # at 1.0 ns, halfway through the last slew interval, the rise profile is 2.2 and the fall profile 0.75
    assert power[0]["when"] == "!B"
    assert power[0]["rise_power"][2] == pytest.approx(0.03 + 0.1153333 * 2.2, rel=1e-6)
    assert power[0]["fall_power"][2] == pytest.approx(0.07 + 0.1153333 * 0.75, rel=1e-6)
    assert power[0]["rise_power"][0] == pytest.approx(0.01 + 0.1153333 * 1.0, rel=1e-6)


def test_input_power_without_quiet_runs_fails():
    calculator = with_quiet(plain_calculator())
    del calculator.difference["quiet"]

    with pytest.raises(CalculatorError, match="no quiet shift runs"):
        calculator.input_power("A", SHIFTS)


def test_input_power_of_other_quiet_states_fails():
    calculator = with_quiet(plain_calculator())
    calculator.difference["quiet"]["A"]["states"][0]["side"] = {"B": 1}

    with pytest.raises(CalculatorError, match="quiet states"):
        calculator.input_power("A", SHIFTS)


def test_input_power_past_the_shift_range_fails():
    calculator = with_quiet(plain_calculator())

    with pytest.raises(CalculatorError, match="outside"):
        calculator.input_power("A", dict(SHIFTS, X3=0.1601))


# leakage

def test_leakage_from_the_operating_points_of_the_netlist(tmp_path):
    netlist = tmp_path / "aged.spice"
    netlist.write_text(add_gate_sources(EXTRACTED, CELL, YEAR10))
    states = {"cell": CELL, "corner": "tt_125C_1v80_year10", "netlist_sha256": netlist_digest(netlist),
              "vectors": [{"inputs": {"A": 0, "B": 1}, "leakage_nw": 0.5}, {"inputs": {"A": 1, "B": 1}, "leakage_nw": 0.2}]}

    assert aged_leakage(states, netlist) == [{"when": "!A&B", "value": 0.5}, {"when": "A&B", "value": 0.2}]

    netlist.write_text(add_gate_sources(EXTRACTED, CELL, DAY1))
    with pytest.raises(CalculatorError, match="run clockwear age again"):
        aged_leakage(states, netlist)


# gate sources against the shifts

def test_gate_sources_of_the_same_use_pass():
    check_gate_sources(add_gate_sources(EXTRACTED, CELL, YEAR10), CELL, YEAR10, "aged")


def test_gate_sources_of_another_use_fail():
    with pytest.raises(NetlistError, match="X1 is -0.00038 V"):
        check_gate_sources(add_gate_sources(EXTRACTED, CELL, DAY1), CELL, YEAR10, "aged")


@pytest.mark.parametrize("factor, passes", [(1 + 0.5e-8, True), (1 + 2e-8, False), (1 - 2e-8, False)])
def test_gate_source_within_nine_digits_of_its_shift(factor, passes):
    text = add_gate_sources(EXTRACTED, CELL, dict(YEAR10, X1=0.00483 * factor))

    if passes:
        check_gate_sources(text, CELL, YEAR10, "aged")
    else:
        with pytest.raises(NetlistError, match="the gate source of X1"):
            check_gate_sources(text, CELL, YEAR10, "aged")


def test_gate_source_of_the_wrong_sign_fails():
    text = add_gate_sources(EXTRACTED, CELL, YEAR10).replace("Vbti_x3 g_x3 B -0.00483", "Vbti_x3 g_x3 B 0.00483")

    with pytest.raises(NetlistError, match="X3 is 0.00483 V"):
        check_gate_sources(text, CELL, YEAR10, "aged")


def test_fresh_netlist_fails_as_aged():
    with pytest.raises(NetlistError, match="no gate source"):
        check_gate_sources(EXTRACTED, CELL, YEAR10, "aged")


YEAR10_USE = {"use": "year10", "age_s": 315576000.0, "frequency_hz": 1e7, "base_corner": "tt_125C_1v80"}


def aged_files(tmp_path, netlist_shifts, table_shifts=YEAR10, file_shifts=YEAR10, use=YEAR10_USE):
    (tmp_path / "uses").mkdir()
    (tmp_path / "uses" / "year10.toml").write_text((ROOT / "uses" / "year10.toml").read_text())
    config = Config(with_aged(tmp_path))
    aged = config.aged_corner("tt_125C_1v80_year10")
    shifts = {**use, "devices": {name: {"dvth_v": value} for name, value in file_shifts.items()}}
    for path, text in ((config.aged_tables(aged.name, CELL), {"cell": CELL, **config.recorded(aged.name),
                                                               "shifts_v": table_shifts}),
                       (config.shifts(aged.name, CELL), shifts)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(text))
    netlist = config.netlist(aged.name, CELL)
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(add_gate_sources(EXTRACTED, CELL, netlist_shifts))
    return config, aged


def test_aged_tables_with_their_own_netlist_are_read(tmp_path):
    config, aged = aged_files(tmp_path, YEAR10)

    assert aged_cell_tables(config, aged, CELL)["shifts_v"] == YEAR10


def test_aged_corner_with_a_netlist_of_another_use_fails(tmp_path):
    config, aged = aged_files(tmp_path, DAY1)

    with pytest.raises(NetlistError, match="X1 is -0.00038 V"):
        aged_cell_tables(config, aged, CELL)


@pytest.mark.parametrize("key, value", [("use", "year1"), ("age_s", 31557600.0), ("frequency_hz", 1e6),
                                        ("base_corner", "tt_025C_1v80")])
def test_shifts_and_netlist_of_another_use_fail_together(tmp_path, key, value):
    # the netlist and the shifts file agree with each other, but not with the corner's use
    config, aged = aged_files(tmp_path, YEAR10, use=dict(YEAR10_USE, **{key: value}))

    with pytest.raises(CalculatorError, match=f"{key} is"):
        aged_cell_tables(config, aged, CELL)


def test_aged_tables_of_other_shifts_than_the_shifts_file_fail(tmp_path):
    config, aged = aged_files(tmp_path, YEAR10, table_shifts=DAY1)

    with pytest.raises(CalculatorError, match="calculate again"):
        aged_cell_tables(config, aged, CELL)


def test_aged_corner_without_tables_fails(tmp_path):
    config, aged = aged_files(tmp_path, YEAR10)
    config.aged_tables(aged.name, CELL).unlink()

    with pytest.raises(ConfigError, match=f"no file at {config.aged_tables(aged.name, CELL)}; run its step first"):
        aged_cell_tables(config, aged, CELL)


# uses

@pytest.mark.parametrize("age, message", [(None, "age_s: missing"), ("-86400", "age_s: -86400 lies outside"),
                                          ("0", "age_s: 0 lies outside")])
def test_aged_corner_of_a_use_with_no_or_negative_age_fails(tmp_path, age, message):
    (tmp_path / "uses").mkdir()
    lines = ["temperature_c = 125", "vdd_v = 1.8", "frequency_hz = 1e7", 'frequency_reason = "round number"']
    if age is not None:
        lines.append(f"age_s = {age}")
    (tmp_path / "uses" / "year10.toml").write_text("\n".join(lines) + "\n")
    config = Config(with_aged(tmp_path))

    with pytest.raises(UseError, match=message):
        run_age(config, config.aged, [CELL])


# written libraries

def timing_cell(calculator, shifts, corner):
    timing = calculator.aged_timing(shifts)
    calculator.fresh["pins"] = {"A": {"direction": "input"},
                                "Y": {"direction": "output", "function": "(!A)", "max_capacitance": LOADS[-1]}}
    return {"cell": CELL, "corner": corner, "pins": calculator.aged_pins(shifts, timing, 1.8),
            "leakage": [{"when": "!A", "value": 0.31}, {"when": "A", "value": 0.12}], "timing": {"Y": timing}}


def read_library(path):
    library = parse_liberty(path.read_text())
    return library, library.get_groups("cell")[0]


@pytest.mark.parametrize("name", ["tt_125C_1v80_day1", "tt_125C_1v80_year1", "tt_125C_1v80_year10"])
def test_aged_library_name_and_nom_temperature(tmp_path, name):
    config = Config(ROOT / "clockwear.toml")
    corner = config.operating(config.aged_corner(name))
    path = tmp_path / config.liberty(name).name
    shifts = {"X0": 0.0, "X1": 0.0048, "X4": 0.0048, "X2": 0.0, "X3": 0.0}

    write_library(path, path.stem, corner, kit_header(corner.kit_corner),
                  [timing_cell(plain_calculator(), shifts, name)])
    library, _ = read_library(path)

    assert library.args[0] == f"sky130_fd_sc_hd__{name}"
    assert float(library["nom_temperature"]) == 125.0
    assert float(library["nom_voltage"]) == 1.8
    assert str(library["default_operating_conditions"]).strip('"') == name


def test_aged_library_says_what_made_it(tmp_path):
    config = Config(ROOT / "clockwear.toml")
    aged = config.aged_corner("tt_125C_1v80_year10")
    corner = config.operating(aged)
    path = tmp_path / config.liberty(aged.name).name
    shifts = {"X0": 0.0, "X1": 0.0048, "X4": 0.0048, "X2": 0.0, "X3": 0.0}

    write_library(path, path.stem, corner, kit_header(corner.kit_corner),
                  [timing_cell(plain_calculator(), shifts, aged.name)], comment=aged_comment(config, aged))
    library, _ = read_library(path)

    assert str(library["comment"]).strip('"') == (
        "aged by clockwear from base corner tt_125C_1v80; use year10 (uses/year10.toml) at 125 C and 1.8 V for "
        "3.15576e+08 s; card pbti_ag (cards/pbti_ag.toml, PBTI of nfets, law as-grown-generation); pfets keep "
        "their threshold; 1e+07 stress cycles a second")


def test_comment_of_a_use_with_stated_shifts(tmp_path):
    (tmp_path / "uses").mkdir()
    (tmp_path / "uses" / "year10.toml").write_text(
        "temperature_c = 125\nvdd_v = 1.8\nage_s = 1.0\n[shift_v]\nnfet = 0.1\n[shift_v.device]\nX3 = 0.05\n")
    config = Config(with_aged(tmp_path))

    assert aged_comment(config, config.aged_corner("tt_125C_1v80_year10")).endswith(
        "for 1 s; stated shifts (nfet 0.1 V, X3 0.05 V), no card")


@pytest.mark.parametrize("comment", ['a "quoted" word', "two\nlines", "back\\slash", ""],
                         ids=["quote", "line end", "backslash", "empty"])
def test_comment_that_liberty_cannot_hold_fails(tmp_path, comment):
    config = Config(ROOT / "clockwear.toml")
    corner = config.operating(config.aged_corner("tt_125C_1v80_year10"))
    shifts = {"X0": 0.0, "X1": 0.0048, "X4": 0.0048, "X2": 0.0, "X3": 0.0}

    with pytest.raises(LibertyError, match="comment"):
        write_library(tmp_path / "bad.lib", "bad", corner, kit_header(corner.kit_corner),
                      [timing_cell(plain_calculator(), shifts, corner.name)], comment=comment)


def test_aged_table_entry_against_the_calculator(tmp_path):
    # the second side state is slower at low slew and faster at high slew, so each wins somewhere
    second = [[value * (1.3 - row * 0.3) for value in values] for row, values in enumerate(FRESH)]
    calculator = make_calculator([({"B": 0}, FRESH, differences_of(lambda n, p: 0.02 * n + 0.01 * p), {}, ALL),
                                  ({"B": 1}, second, differences_of(lambda n, p: 0.05 * n), {}, ALL)])
    shifts = {"X0": 0.03, "X1": 0.11, "X4": 0.11, "X2": 0.07, "X3": 0.13}
    corner = SimpleNamespace(name="tt_125C_1v80_year10", process="tt", vdd=1.8, temp=125.0)
    path = tmp_path / "sky130_fd_sc_hd__tt_125C_1v80_year10.lib"

    write_library(path, path.stem, corner, kit_header("tt_100C_1v80"),
                  [timing_cell(calculator, shifts, corner.name)])
    _, cell = read_library(path)
    timing = cell.get_groups("pin")[-1].get_groups("timing")[0]
    rows = timing.get_groups("cell_fall")[0].get_array("values")

    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            expected = max(calculator.side_value(0, side, "fall", slew, load, shifts)["delay"] for side in (0, 1))
            assert rows[row][column] == pytest.approx(expected, rel=1e-6), (slew, load)
