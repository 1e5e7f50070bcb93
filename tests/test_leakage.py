import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from clockwear.config import Config, ConfigError
from clockwear.leakage import LeakageError, convergence_rows, leakage_table, rows_csv, run_convergence, settings, worst
from clockwear.states import netlist_digest

from test_config import copy_case

ROOT = Path(__file__).parents[1]
CELL = "sky130_fd_sc_hd__nor2_1"
SETTINGS = {"reference_gmin": 1e-21, "relative_limit_pct": 1.0, "floor_pw": 0.002}
CORNER = SimpleNamespace(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25)


def states_of(values):
    return {"vectors": [{"inputs": {"A": a, "B": b}, "leakage_nw": value}
                        for (a, b), value in zip([(0, 0), (0, 1), (1, 0), (1, 1)], values)]}


# 1.1% apart must fail and 0.9% apart must pass, whichever gmin gives the larger value
@pytest.mark.parametrize("value, reference, passes", [
    (1.011, 1.0, False),
    (1.0, 1.011, False),
    (1.009, 1.0, True),
    (1.0, 1.009, True),
], ids=["1.1% larger first", "1.1% smaller first", "0.9% larger first", "0.9% smaller first"])
def test_relative_limit(value, reference, passes):
    rows = convergence_rows("tt_025C_1v80", CELL, {"!A": value}, {"!A": reference}, 1.0, 0.01)

    assert rows[0]["passed"] == passes
    assert rows[0]["limit_pw"] == pytest.approx(0.01 * reference)


# under the floor the limit is 0.01 pW, whatever the ratio
@pytest.mark.parametrize("value, reference, passes", [
    (0.0145, 0.005, True),
    (0.005, 0.0145, True),
    (0.0155, 0.005, False),
    (0.005, 0.0155, False),
], ids=["0.0095 pW larger first", "0.0095 pW smaller first", "0.0105 pW larger first", "0.0105 pW smaller first"])
def test_floor(value, reference, passes):
    row = convergence_rows("tt_025C_1v80", CELL, {"!A": value}, {"!A": reference}, 1.0, 0.01)[0]

    assert row["limit_pw"] == 0.01
    assert row["passed"] == passes


# the project's floor of 0.002 pW
@pytest.mark.parametrize("value, reference, passes", [
    (0.0031, 0.001, False),
    (0.001, 0.0031, False),
    (0.0029, 0.001, True),
    (0.001, 0.0029, True),
], ids=["0.0021 pW larger first", "0.0021 pW smaller first", "0.0019 pW larger first", "0.0019 pW smaller first"])
def test_project_floor(value, reference, passes):
    floor = settings(Config(ROOT / "clockwear.toml"))["floor_pw"]
    row = convergence_rows("tt_025C_1v80", CELL, {"!A": value}, {"!A": reference}, 1.0, floor)[0]

    assert row["limit_pw"] == 0.002
    assert row["passed"] == passes


def test_row_against_a_hand_calculation():
    row = convergence_rows("tt_025C_1v80", CELL, {"!A&!B": 0.5}, {"!A&!B": 0.4}, 1.0, 0.01)[0]

    # 0.5 - 0.4 = 0.1 pW, 25% of 0.4 pW; the limit is max(0.004, 0.01) = 0.01 pW, so ten times the limit
    assert row["difference_pw"] == pytest.approx(0.1)
    assert row["difference_pct"] == pytest.approx(25.0)
    assert row["share"] == pytest.approx(10.0)
    assert "0.5,1e-21,0.4,0.1,25,0.01,10.000,no" in rows_csv([row], 1e-18, 1e-21)


@pytest.mark.parametrize("shares", [(0.2, 0.7), (0.7, 0.2)], ids=["worst last", "worst first"])
def test_worst_in_both_orders(shares):
    rows = [{"state": str(share), "share": share} for share in shares]

    assert worst(rows)["state"] == "0.7"


def test_worst_of_nothing_fails():
    with pytest.raises(LeakageError, match="no leakage state"):
        worst([])


def test_table_in_pw_by_state():
    table = leakage_table(states_of([4.1e-4, 2.7e-3, 1.3e-4, 2.7e-3]), "case")

    assert table == pytest.approx({"!A&!B": 0.41, "!A&B": 2.7, "A&!B": 0.13, "A&B": 2.7})


def test_missing_state_fails():
    full = leakage_table(states_of([4.1e-4, 2.7e-3, 1.3e-4, 2.7e-3]), "case")
    short = leakage_table(states_of([4.1e-4, 2.7e-3, 1.3e-4]), "case")

    with pytest.raises(LeakageError, match=r"\['A&B'\] are missing"):
        convergence_rows("tt_025C_1v80", CELL, full, short, 1.0, 0.01)


@pytest.mark.parametrize("states, message", [
    (states_of([4.1e-4, "0.27e-3x", 1.3e-4, 2.7e-3]), "'0.27e-3x' of state !A&B is not a number"),
    (states_of([4.1e-4, float("nan"), 1.3e-4, 2.7e-3]), "nan of state !A&B is not a number"),
    (states_of([4.1e-4, None, 1.3e-4, 2.7e-3]), "None of state !A&B is not a number"),
    ({"vectors": [{"inputs": {"A": 0}}]}, "without inputs or leakage"),
    ({"vectors": [{"inputs": {"A": 0}, "leakage_nw": 1.0}, {"inputs": {"A": 0}, "leakage_nw": 1.0}]}, "twice"),
    ({"vectors": []}, "no input states"),
    ([], "no input states"),
], ids=["garbled", "nan", "none", "no leakage", "twice", "empty", "not a table"])
def test_garbled_states_fail(states, message):
    with pytest.raises(LeakageError, match=message):
        leakage_table(states, "case")


def settings_config(tmp_path, **changes):
    return SimpleNamespace(path=tmp_path / "clockwear.toml", data={"leakage": dict(SETTINGS, **changes)},
                           measure={"gmin": 1e-18})


def test_settings_of_the_project():
    assert settings(Config(ROOT / "clockwear.toml")) == {"reference_gmin": 1e-21, "relative_limit_pct": 1.0,
                                                         "floor_pw": 0.002}


@pytest.mark.parametrize("changes, message", [
    ({"reference_gmin": 1e-18}, "not below"),
    ({"reference_gmin": 1e-15}, "not below"),
], ids=["equal", "above"])
def test_settings_refused(tmp_path, changes, message):
    with pytest.raises(LeakageError, match=message):
        settings(settings_config(tmp_path, **changes))


def test_settings_just_below_the_decks_gmin_pass(tmp_path):
    assert settings(settings_config(tmp_path, reference_gmin=0.999e-18))["reference_gmin"] == 0.999e-18


def write_states(config, states, netlist="* netlist\n"):
    """States of the case's one cell, recorded at its corner unless they are text, and its netlist."""
    path = config.states(CORNER.name, CELL)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({**config.recorded(CORNER.name), **states}) if isinstance(states, dict) else states)
    netlist_path = config.netlist(CORNER.name, CELL)
    netlist_path.parent.mkdir(parents=True, exist_ok=True)
    netlist_path.write_text(netlist)
    return netlist_digest(netlist_path)


def both_runs(values, references):
    states = states_of(values)
    for row, reference in zip(states["vectors"], references):
        row["leakage_reference_nw"] = reference
    return dict(states, gmin_s=1e-18, reference_gmin_s=1e-21)


def test_states_with_both_runs_are_compared(tmp_path):
    config = Config(copy_case(tmp_path))
    states = both_runs([4.1e-4, 2.7e-3, 1.3e-4, 2.7e-3], [4.09e-4, 2.7e-3, 1.3e-4, 2.6e-3])
    digest = write_states(config, {})
    write_states(config, dict(states, netlist_sha256=digest))

    rows, gmin, values = run_convergence(config, [CORNER], [CELL])

    assert [(row["state"], row["passed"]) for row in rows] == [("!A&!B", True), ("!A&B", True), ("A&!B", True),
                                                                ("A&B", False)]
    assert rows[0]["difference_pw"] == pytest.approx(0.001)


@pytest.mark.parametrize("states, message", [
    (None, "no file at"),
    ('{"vectors": [', "not readable JSON"),
    (dict(both_runs([1e-3] * 4, [1e-3] * 4), temp=100), "made at temp 100"),
    (dict(both_runs([1e-3] * 4, [1e-3] * 4), gmin_s=1e-15), "simulated at gmin 1e-15 and 1e-21, not at 1e-18"),
    (dict(both_runs([1e-3] * 4, [1e-3] * 4), reference_gmin_s=1e-18), "at gmin 1e-18 and 1e-18, not"),
    ({}, "simulated at gmin None and None"),
    (dict(both_runs([1e-3] * 4, [1e-3] * 4), netlist_sha256="0" * 64), "older than its netlist"),
    (both_runs([1e-3] * 4, [1e-3] * 3), "without inputs or leakage_reference_nw"),
], ids=["missing", "cut short", "other temperature", "other gmin", "other reference", "no gmin", "old netlist", "no reference"])
def test_states_that_cannot_serve_fail(tmp_path, states, message):
    config = Config(copy_case(tmp_path))
    if states is not None:
        digest = write_states(config, states)
        if isinstance(states, dict) and "netlist_sha256" not in states and states:
            write_states(config, dict(states, netlist_sha256=digest))

    with pytest.raises((LeakageError, ConfigError), match=message):
        run_convergence(config, [CORNER], [CELL])
