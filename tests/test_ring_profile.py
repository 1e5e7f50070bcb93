import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from clockwear.ring.model import RingError
from clockwear.ring.profile import profile_from_data, read_profile, resolve
from clockwear.ring.stress import stated_shifts

ROOT = Path(__file__).parents[1]
NOR2 = "sky130_fd_sc_hd__nor2_1"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
GOOD = {"cell": NOR2, "stages": 11, "enable_pin": "A", "wire_pf": 0.001, "buffer": INVERTER,
        "buffer_load_pf": 0.005, "corner": "tt_125C_1v80", "mode": "oscillating", "cards": ["cards/pbti_ag.toml"],
        "ages": {"day1": 86400, "year10": 315576000}}
ARCS = {
    NOR2: {"cell": NOR2, "inputs": ["A", "B"], "outputs": {"Y": {"function": "(!A&!B)", "groups": [
        {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]},
        {"related_pin": "B", "timing_sense": "negative_unate", "side_states": [{"A": 0}]}],
        "quiet": {"A": [{"side": {"B": 1}, "level": 0}], "B": [{"side": {"A": 1}, "level": 0}]}}}},
    INVERTER: {"cell": INVERTER, "inputs": ["A"], "outputs": {"Y": {"function": "(!A)", "groups": [
        {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{}]}], "quiet": {"A": []}}}},
    "sky130_fd_sc_hd__xnor2_1": {"cell": "sky130_fd_sc_hd__xnor2_1", "inputs": ["A", "B"], "outputs": {"Y": {
        "groups": [{"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]},
                   {"related_pin": "A", "timing_sense": "positive_unate", "side_states": [{"B": 1}]},
                   {"related_pin": "B", "timing_sense": "negative_unate", "side_states": [{"A": 0}]},
                   {"related_pin": "B", "timing_sense": "positive_unate", "side_states": [{"A": 1}]}]}}},
}


def changed(**keys):
    data = json.loads(json.dumps(GOOD))
    for key, value in keys.items():
        if value is None:
            data.pop(key)
        else:
            data[key] = value
    return data


@pytest.fixture
def config(tmp_path):
    for cell, arcs in ARCS.items():
        (tmp_path / f"{cell}.json").write_text(json.dumps(arcs))
    return SimpleNamespace(cells=list(ARCS), shift_corners=[SimpleNamespace(name="tt_125C_1v80")],
                           arcs=lambda cell: tmp_path / f"{cell}.json")


def test_the_committed_profiles_read(config):
    for path in sorted((ROOT / "rings").glob("*.toml")):
        profile = read_profile(path)
        ring = resolve(config, profile)
        assert (ring.ring_pin, ring.run_level, ring.buffer_pin) == ("B", 0, "A"), path.name


def test_stage_counts():
    assert profile_from_data(changed(stages=3), "three").stages == 3
    with pytest.raises(RingError, match="stages: 12 is even"):
        profile_from_data(changed(stages=12), "even")
    with pytest.raises(RingError, match="stages: 1 lies outside the range, an odd integer at least 3"):
        profile_from_data(changed(stages=1), "one")
    with pytest.raises(RingError, match="stages: 11.0 is not an odd integer"):
        profile_from_data(changed(stages=11.0), "float")


def test_either_enable_pin_and_an_unknown_one(config):
    ring = resolve(config, profile_from_data(changed(enable_pin="B"), "on_b"))
    assert (ring.enable_pin, ring.ring_pin, ring.run_level) == ("B", "A", 0)
    with pytest.raises(RingError, match="enable_pin: C is not an input of sky130_fd_sc_hd__nor2_1; its inputs "
                                        "are A, B"):
        resolve(config, profile_from_data(changed(enable_pin="C"), "on_c"))


def test_unknown_cells(config):
    with pytest.raises(RingError, match="cell: sky130_fd_sc_hd__nokit_1 is not a characterised cell"):
        resolve(config, profile_from_data(changed(cell="sky130_fd_sc_hd__nokit_1"), "nokit"))
    with pytest.raises(RingError, match="buffer: sky130_fd_sc_hd__nokit_2 is not a characterised cell"):
        resolve(config, profile_from_data(changed(buffer="sky130_fd_sc_hd__nokit_2"), "nokit"))
    with pytest.raises(RingError, match="buffer: sky130_fd_sc_hd__nor2_1 has inputs"):
        resolve(config, profile_from_data(changed(buffer=NOR2), "two_input_buffer"))


def test_a_stage_cell_without_one_inverting_arc_fails(config):
    with pytest.raises(RingError, match="the arc from B to Y of sky130_fd_sc_hd__xnor2_1 is "
                                        r"\['negative_unate', 'positive_unate'\]"):
        resolve(config, profile_from_data(changed(cell="sky130_fd_sc_hd__xnor2_1"), "xnor"))


def test_a_corner_without_shift_runs_fails(config):
    with pytest.raises(RingError, match="corner: tt_025C_1v80 has no shift runs; the corners with shift runs are "
                                        "tt_125C_1v80"):
        resolve(config, profile_from_data(changed(corner="tt_025C_1v80"), "cold"))


def test_capacitances():
    assert profile_from_data(changed(wire_pf=0, buffer_load_pf=0), "bare").wire_pf == 0.0
    with pytest.raises(RingError, match="wire_pf: -0.001 lies outside the range, a capacitance in pF at least 0"):
        profile_from_data(changed(wire_pf=-0.001), "negative")
    with pytest.raises(RingError, match="buffer_load_pf: -1e-06 lies outside the range"):
        profile_from_data(changed(buffer_load_pf=-1e-6), "negative")


def test_missing_and_unknown_keys():
    for key in ("cell", "stages", "enable_pin", "wire_pf", "buffer", "buffer_load_pf", "corner"):
        with pytest.raises(RingError, match=f"{key}: missing"):
            profile_from_data(changed(**{key: None}), "short")
    for key in ("mode", "cards", "ages"):
        with pytest.raises(RingError, match=f"{key}: missing; a profile without shifts_v states a stress"):
            profile_from_data(changed(**{key: None}), "short")
    with pytest.raises(RingError, match="wires: unknown key"):
        profile_from_data(changed(wires=3), "extra")


def test_stress_and_stated_shifts_exclude_each_other():
    stated = changed(mode=None, cards=None, ages=None, shifts_v={"nfet": 0.0, "pfet": 0.1})
    assert profile_from_data(stated, "stated").stated
    with pytest.raises(RingError, match="mode: a profile states shifts_v or a stress, not both"):
        profile_from_data(changed(shifts_v={"nfet": 0.1}), "both")


def test_modes_and_ages():
    assert profile_from_data(changed(mode="stopped"), "stopped").mode == "stopped"
    with pytest.raises(RingError, match="mode: 'halted' is not a mode"):
        profile_from_data(changed(mode="halted"), "halted")
    with pytest.raises(RingError, match=r"\[ages\]: no age is named"):
        profile_from_data(changed(ages={}), "ageless")
    with pytest.raises(RingError, match=r"\[ages\] day1: -1 lies outside the range, an age in s above 0"):
        profile_from_data(changed(ages={"day1": -1}), "negative")
    with pytest.raises(RingError, match=r"\[ages\] fresh: the name of the unaged ring"):
        profile_from_data(changed(ages={"fresh": 1}), "fresh")


def test_garbled_and_missing_files(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("stages = 11\nenable_pin = \"A\n")
    with pytest.raises(RingError, match="garbled.toml: not a readable ring profile"):
        read_profile(path)
    with pytest.raises(RingError, match="no ring profile at"):
        read_profile(tmp_path / "absent.toml")


DEVICES = {"stage1": {"X0": ("pfet", "enable_pfet"), "X1": ("nfet", "enable_nfet"), "X2": ("pfet", "ring_pfet"),
                      "X3": ("nfet", "ring_nfet")},
           "buffer": {"X0": ("nfet", "buffer_nfet"), "X1": ("pfet", "buffer_pfet")}}


def test_stated_shifts_take_the_device_then_the_class_then_the_type():
    shifts = {"nfet": 0.01, "pfet": 0.02, "ring_nfet": 0.1, "device": {"stage1/X1": 0.05}}
    profile = profile_from_data(changed(mode=None, cards=None, ages=None, shifts_v=shifts), "stated")

    found = stated_shifts(profile, DEVICES)

    assert found == {"stage1": {"X0": 0.02, "X1": 0.05, "X2": 0.02, "X3": 0.1}, "buffer": {"X0": 0.01, "X1": 0.02}}


def test_a_device_without_a_stated_shift_fails():
    profile = profile_from_data(changed(mode=None, cards=None, ages=None, shifts_v={"ring_nfet": 0.1}), "short")
    with pytest.raises(RingError, match="states no shift for stage1/X0, a pfet of class enable_pfet"):
        stated_shifts(profile, DEVICES)
    profile = profile_from_data(changed(mode=None, cards=None, ages=None,
                                        shifts_v={"nfet": 0, "pfet": 0, "device": {"stage9/X0": 0.1}}), "stray")
    with pytest.raises(RingError, match=r"\[shifts_v.device\] stage9/X0: no device of the ring"):
        stated_shifts(profile, DEVICES)
