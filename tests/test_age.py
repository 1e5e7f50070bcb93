import json
from pathlib import Path

import pytest

from clockwear.age import (AgeError, age_cell, check_names, check_use, configured_names, device_stress, read_cards,
                           run_age, vector_probability)
from clockwear.ageing.use import read_use, use_from_data
from clockwear.config import Config, Corner
from clockwear.gates import add_gate_sources, read_gate_sources
from test_config import AGED, copy_case
from test_netlist import CELL, EXTRACTED

CASES = Path(__file__).parent / "cases" / "ageing"
TABLE_ONE = Path(__file__).parents[1] / "cards" / "pbti_ag.toml"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
OXIDE = {NFET: 4.148, PFET: 4.23}


def device(kind, gate, drain, source):
    return {"kind": kind, "model": NFET if kind == "nfet" else PFET, "drain": drain, "gate": gate,
            "source": source, "bulk": "VNB" if kind == "nfet" else "VPB"}


# pfet vgs is taken from the higher channel node, nfet vgs from the lower; the inner node sits near 0.05 V
STATES = {
    "devices": {
        "X0": device("pfet", "A", "VPWR", "a_109_297#"),
        "X1": device("nfet", "A", "VGND", "Y"),
        "X2": device("pfet", "B", "a_109_297#", "Y"),
        "X3": device("nfet", "B", "Y", "VGND"),
    },
    "vectors": [
        {"inputs": {"A": 0, "B": 0}, "vgs": {"X0": -1.8, "X1": 0.0, "X2": -1.8, "X3": 0.0},
         "vth": {"X0": 0.40, "X1": 0.47, "X2": 0.38, "X3": 0.47}},
        {"inputs": {"A": 0, "B": 1}, "vgs": {"X0": -1.8, "X1": 0.0, "X2": 0.0, "X3": 1.8},
         "vth": {"X0": 0.42, "X1": 0.47, "X2": 0.42, "X3": 0.44}},
        {"inputs": {"A": 1, "B": 0}, "vgs": {"X0": 0.0, "X1": 1.8, "X2": -0.05, "X3": 0.0},
         "vth": {"X0": 0.42, "X1": 0.45, "X2": 0.42, "X3": 0.47}},
        {"inputs": {"A": 1, "B": 1}, "vgs": {"X0": 0.0, "X1": 1.8, "X2": 1.75, "X3": 1.8},
         "vth": {"X0": 0.42, "X1": 0.47, "X2": 0.42, "X3": 0.46}},
    ],
}


def stress_use(probability):
    return use_from_data({"temperature_c": 125, "vdd_v": 1.8, "age_s": 1e4, "frequency_hz": 1e7,
                          "frequency_reason": "round number", "probability": probability}, "probe")


def single(kind, vgs, vth):
    return {"devices": {"X1": device(kind, "A", "VGND", "Y")},
            "vectors": [{"inputs": {"A": 1}, "vgs": {"X1": vgs}, "vth": {"X1": vth}}]}


def corner(temp, vdd=1.8):
    return Corner(name="tt_probe", process="tt", vdd=vdd, temp=temp, kit_corner="tt")


def test_vector_probability():
    use = stress_use({"A": 0.3, "B": 0.8})

    assert vector_probability({"A": 0, "B": 1}, use) == pytest.approx(0.7 * 0.8)
    assert vector_probability({"A": 1, "B": 0}, use) == pytest.approx(0.3 * 0.2)


def test_nfet_stress_by_hand():
    use = stress_use({"A": 0.3, "B": 0.8})

    duty, overdrive = device_stress(STATES, "X3", use)

    # on for B = 1: 0.7 * 0.8 + 0.3 * 0.8
    assert duty == pytest.approx(0.8, rel=1e-12)
    # (0.56 * (1.8 - 0.44) + 0.24 * (1.8 - 0.46)) / 0.8 = 1.0832 / 0.8
    assert overdrive == pytest.approx(1.354, rel=1e-12)


def test_pfet_stress_by_hand():
    use = stress_use({"A": 0.3, "B": 0.8})

    duty, overdrive = device_stress(STATES, "X0", use)

    # on for A = 0: 0.7 * 0.2 + 0.7 * 0.8
    assert duty == pytest.approx(0.7, rel=1e-12)
    # (0.14 * (1.8 - 0.40) + 0.56 * (1.8 - 0.42)) / 0.7 = 0.9688 / 0.7
    assert overdrive == pytest.approx(1.384, rel=1e-12)


@pytest.mark.parametrize("kind, vgs, duty", [
    ("nfet", 0.4 + 1e-6, 1.0),
    ("nfet", 0.4 - 1e-6, 0.0),
    ("nfet", -1.8, 0.0),
    ("pfet", -0.4 - 1e-6, 1.0),
    ("pfet", -0.4 + 1e-6, 0.0),
    ("pfet", 1.8, 0.0),
], ids=["nfet just above", "nfet just below", "nfet negative", "pfet just above", "pfet just below",
        "pfet positive"])
def test_threshold_edge(kind, vgs, duty):
    found, overdrive = device_stress(single(kind, vgs, 0.4), "X1", stress_use({"A": 1.0}))

    assert found == duty
    assert overdrive == pytest.approx(1e-6 if duty else 0.0, abs=1e-12)


def test_gate_source_hand_value(tmp_path):
    cards = read_cards([CASES / "pbti_power_hand.toml"])
    use = read_use(CASES / "hand.toml")

    devices = age_cell(STATES, use, cards, OXIDE.__getitem__)
    path = tmp_path / "aged.spice"
    path.write_text(add_gate_sources(EXTRACTED, CELL, {name: entry["dvth_v"] for name, entry in devices.items()}))
    found = read_gate_sources(path.read_text(), CELL)

    # X3 is on for B = 1 with vth 0.44 and 0.46 V, so duty 0.5 and overdrive 1.35 V;
    # 1e-3 V * (1.35 / 4.148)**2 * (0.5 * 1e4 s)**0.25 * 4.148 = 3.6946e-3 V
    net, value = found["X3"]
    assert net == "B"
    assert value == pytest.approx(-3.6946e-3, rel=1e-2), \
        f"gate source off its hand value: {value} V against -3.6946e-3 V"
    assert found["X0"] == ("A", 0.0)
    assert found["X2"] == ("B", 0.0)


def test_gate_source_below_open_loop():
    cards = read_cards([CASES / "pbti_power_hand.toml"])
    use = read_use(CASES / "hand.toml")

    devices = age_cell(STATES, use, cards, OXIDE.__getitem__)

    # the shift lowers the overdrive in gate mode, at most by the final 8.907e-4 of 0.32546 V in the card frame,
    # so the value lies between the open loop one and (1 - 0.0027367)**2 = 0.99453 of it
    assert 3.6946e-3 * 0.99453 < devices["X3"]["dvth_v"] < 3.6946e-3
    assert devices["X3"]["stopped_s"] is None
    assert devices["X0"]["card"] is None


def test_age_cell_with_stated_shifts():
    use = read_use(CASES / "direct.toml")

    devices = age_cell(STATES, use, {}, OXIDE.__getitem__)

    assert {name: entry["dvth_v"] for name, entry in devices.items()} == {
        "X0": 0.0, "X1": 0.03, "X2": 0.0, "X3": 0.045}


def test_age_cell_table_one():
    cards = read_cards([TABLE_ONE])
    use = read_use(CASES / "hand.toml")

    devices = age_cell(STATES, use, cards, OXIDE.__getitem__)

    assert devices["X3"]["dvth_v"] > 0
    assert devices["X3"]["dvth_v"] == pytest.approx(sum(devices["X3"]["card_terms_v"].values()) * 4.148, rel=1e-12)
    assert devices["X3"]["overdrive_card_v"] == pytest.approx(1.35 / 4.148, rel=1e-12)


def test_check_use_other_temperature():
    use = use_from_data({"temperature_c": 25, "vdd_v": 1.8, "age_s": 1e4, "frequency_hz": 1e7,
                         "frequency_reason": "round number"}, "cold")

    with pytest.raises(AgeError, match="is aged on corner"):
        check_use(use, corner(125.0), {})


def test_check_use_other_supply():
    with pytest.raises(AgeError, match="is aged on corner"):
        check_use(read_use(CASES / "hand.toml"), corner(125.0, vdd=1.6), {})


def test_check_use_card_at_other_temperature():
    use = use_from_data({"temperature_c": 25, "vdd_v": 1.8, "age_s": 1e4, "frequency_hz": 1e7,
                         "frequency_reason": "round number"}, "cold")

    with pytest.raises(AgeError, match="no temperature law"):
        check_use(use, corner(25.0), read_cards([TABLE_ONE]))


def test_check_use_matching():
    check_use(read_use(CASES / "hand.toml"), corner(125.0), read_cards([TABLE_ONE]))


def test_two_nfet_cards():
    with pytest.raises(AgeError, match="both apply to nfets"):
        read_cards([TABLE_ONE, CASES / "pbti_power_hand.toml"])


# pin and device names of a use against the configured cells

BASE = "tt_125C_1v80"
TWO_AGED = AGED + f"""
[[aged]]
name = "tt_125C_1v80_year1"
base = "{BASE}"
use = "uses/year1.toml"
"""
XNOR2 = "sky130_fd_sc_hd__xnor2_1"
STRESS_USE = ('temperature_c = 125\nvdd_v = 1.8\nage_s = 1e4\nfrequency_hz = 1e7\nfrequency_reason = "round number"\n'
              "\n[probability]\ndefault = 0.5\n")
DIRECT_USE = "temperature_c = 125\nvdd_v = 1.8\nage_s = 1e4\n\n[shift_v]\nnfet = 0.03\n\n[shift_v.device]\n"


def project(tmp_path, year10, netlists=(CELL, XNOR2)):
    """A project of nor2_1 and xnor2_1 with their netlists at the base corner, nor2_1 states and two aged uses."""
    path = copy_case(tmp_path)
    path.write_text(path.read_text() + TWO_AGED)
    config = Config(path)
    texts = {CELL: EXTRACTED, XNOR2: (CASES / "xnor2_1.spice").read_text()}
    for cell in netlists:
        config.netlist(BASE, cell).parent.mkdir(parents=True, exist_ok=True)
        config.netlist(BASE, cell).write_text(texts[cell])
    config.states(BASE, CELL).parent.mkdir(parents=True)
    config.states(BASE, CELL).write_text(json.dumps({**STATES, **config.recorded(BASE)}))
    (tmp_path / "uses").mkdir()
    (tmp_path / "uses" / "year1.toml").write_text(STRESS_USE)
    (tmp_path / "uses" / "year10.toml").write_text(year10)
    return config


def written(config):
    return sorted(str(path.relative_to(config.build)) for path in config.build.rglob("*")
                  if path.is_file() and ("year" in path.parent.name))


def test_configured_names_of_both_cells(tmp_path):
    config = project(tmp_path, STRESS_USE)

    pins, devices = configured_names(config, config.corner(BASE))

    assert pins == {"A", "B"}
    assert devices == {f"X{index}" for index in range(10)}


def test_misspelled_pin_fails_before_any_file_is_written(tmp_path):
    config = project(tmp_path, STRESS_USE + "AA = 1.0\n")

    with pytest.raises(AgeError) as raised:
        run_age(config, config.aged, [CELL])

    assert str(raised.value) == (f"{tmp_path / 'uses' / 'year10.toml'}: [probability] AA: no configured cell has an "
                                 "input pin AA; the input pins are A, B")
    assert written(config) == []


def test_stated_pin_probability_reaches_the_shifts(tmp_path):
    config = project(tmp_path, STRESS_USE + "A = 1.0\n")

    run_age(config, config.aged, [CELL])

    # X1 and X0 have A on their gates: the nFET is on for A = 1 and the pFET for A = 0
    year10 = json.loads(config.shifts("tt_125C_1v80_year10", CELL).read_text())["devices"]
    year1 = json.loads(config.shifts("tt_125C_1v80_year1", CELL).read_text())["devices"]
    assert year10["X1"]["duty"] == 1.0
    assert year10["X0"]["duty"] == 0.0
    assert year1["X1"]["duty"] == 0.5
    assert written(config) == [f"{folder}/tt_125C_1v80_{age}/{CELL}.{suffix}"
                               for folder, suffix in (("netlists", "spice"), ("shifts", "json"))
                               for age in ("year1", "year10")]


def test_misspelled_device_fails(tmp_path):
    config = project(tmp_path, DIRECT_USE + "X33 = 0.05\n")

    with pytest.raises(AgeError) as raised:
        run_age(config, config.aged, [CELL])

    assert str(raised.value) == (f"{tmp_path / 'uses' / 'year10.toml'}: [shift_v.device] X33: no configured cell has a "
                                 "device X33; the devices are X0, X1, X2, X3, X4, X5, X6, X7, X8, X9")
    assert written(config) == []


def test_stated_device_shift_reaches_the_shifts(tmp_path):
    config = project(tmp_path, DIRECT_USE + "X3 = 0.05\n")

    run_age(config, [config.aged_corner("tt_125C_1v80_year10")], [CELL])

    devices = json.loads(config.shifts("tt_125C_1v80_year10", CELL).read_text())["devices"]
    assert {name: entry["dvth_v"] for name, entry in devices.items()} == {"X0": 0.0, "X1": 0.03, "X2": 0.0, "X3": 0.05}


def test_device_of_a_cell_left_out_of_the_run_passes(tmp_path):
    config = project(tmp_path, DIRECT_USE + "X7 = 0.05\n")

    run_age(config, [config.aged_corner("tt_125C_1v80_year10")], [CELL])

    assert config.shifts("tt_125C_1v80_year10", CELL).is_file()


def test_names_of_a_fake_config(tmp_path):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(EXTRACTED)
    config = type("Fake", (), {"extracted_cells": [CELL], "netlist": lambda self, corner, cell: netlist})()
    names = configured_names(config, corner(125.0))
    good = use_from_data({"temperature_c": 125, "vdd_v": 1.8, "age_s": 1e4, "frequency_hz": 1e7,
                          "frequency_reason": "round number", "probability": {"default": 0.2, "B": 1.0}}, "probe")
    bad = use_from_data({"temperature_c": 125, "vdd_v": 1.8, "age_s": 1e4, "shift_v": {"device": {"X7": 0.05}}},
                        "probe")

    check_names(good, *names)
    with pytest.raises(AgeError, match=r"probe: \[shift_v.device\] X7: no configured cell has a device X7; "
                                       r"the devices are X0, X1, X2, X3$"):
        check_names(bad, *names)


def test_missing_netlist_says_to_extract(tmp_path):
    config = project(tmp_path, STRESS_USE, netlists=(CELL,))

    with pytest.raises(AgeError, match=f"no netlist at .*{XNOR2}.spice; run clockwear extract first"):
        run_age(config, config.aged, [CELL])
    assert written(config) == []
