import json
import os
from pathlib import Path

import pytest

from clockwear.age import read_cards
from clockwear.config import Config
from clockwear.kitmodels import oxide_thickness_nm
from clockwear.ring.model import Ring, RingError
from clockwear.ring.stress import card_shifts, class_shifts, ring_devices, stopped_level, stress_levels

ROOT = Path(__file__).parents[1]
CORNER = "tt_125C_1v80"
NOR2 = "sky130_fd_sc_hd__nor2_1"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
RING = Ring(profile="ring5", cell=NOR2, stages=5, enable_pin="A", ring_pin="B", output_pin="Y", run_level=0,
            wire_pf=0.001, buffer=INVERTER, buffer_pin="A", buffer_output="Y", buffer_load_pf=0.005, corner=CORNER)
TEN_YEARS = 315576000
FREQUENCY = 4.5e8


def built(path):
    assert path.is_file(), f"{path} is not built; make calculated builds it"
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def config():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return Config(ROOT / "clockwear.toml")


def aged(config, mode):
    corner = config.corner(CORNER)
    cards = read_cards([ROOT / "cards" / "pbti_ag.toml"])
    return card_shifts(RING, corner, mode, 0, TEN_YEARS, FREQUENCY, built(config.states(CORNER, NOR2)),
                       built(config.states(CORNER, INVERTER)), cards,
                       lambda model: oxide_thickness_nm(config.models, corner.process, model))


def vector(states, **inputs):
    return next(entry for entry in states["vectors"] if entry["inputs"] == inputs)


def test_the_ring_nfet_under_oscillating_stress_against_a_hand_calculation(config):
    states = built(config.states(CORNER, NOR2))
    _, entries = aged(config, "oscillating")

    # ENB low holds A at 0, and B is high half the time; X3 (gate B) is on only with B high
    on = vector(states, A=0, B=1)
    assert states["devices"]["X3"]["gate"] == "B" and states["devices"]["X3"]["kind"] == "nfet"
    assert entries["stage3"]["X3"]["duty"] == pytest.approx(0.5)
    assert entries["stage3"]["X3"]["overdrive_v"] == pytest.approx(on["vgs"]["X3"] - on["vth"]["X3"], rel=1e-12)
    assert entries["stage3"]["X3"]["dvth_v"] > 0
    # the enable nFET X1 never conducts while the ring runs
    assert entries["stage3"]["X1"]["duty"] == 0 and entries["stage3"]["X1"]["dvth_v"] == 0
    # the buffer toggles with the ring
    assert entries["buffer"]["X0"]["duty"] == pytest.approx(0.5)


def test_the_enable_nfet_under_stopped_stress_against_a_hand_calculation(config):
    states = built(config.states(CORNER, NOR2))
    shifts, entries = aged(config, "stopped")

    # ENB high, every ring net low: A at 1 and B at 0 all the time, DC on X1 alone of the nFETs
    on = vector(states, A=1, B=0)
    assert states["devices"]["X1"]["gate"] == "A"
    assert entries["stage1"]["X1"]["duty"] == pytest.approx(1.0)
    assert entries["stage1"]["X1"]["overdrive_v"] == pytest.approx(on["vgs"]["X1"] - on["vth"]["X1"], rel=1e-12)
    assert shifts["stage1"]["X1"] > 0
    assert entries["stage1"]["X3"]["duty"] == 0 and shifts["stage1"]["X3"] == 0
    # the ring pFET under the off enable pFET sees its stack node leak down, short of its threshold
    assert entries["stage1"]["X2"]["duty"] == 0
    assert abs(on["vgs"]["X2"]) < on["vth"]["X2"]
    # the buffer's input is held low, so its nFETs rest
    assert entries["buffer"]["X0"]["duty"] == 0


def test_every_stage_takes_the_same_shifts(config):
    shifts, _ = aged(config, "oscillating")
    assert all(shifts[f"stage{stage}"] == shifts["stage1"] for stage in range(2, 6))


def test_stress_levels_of_each_mode():
    assert stress_levels(RING, "oscillating", 0) == ({"A": 0.0, "B": 0.5}, {"A": 0.5})
    assert stress_levels(RING, "stopped", 0) == ({"A": 1.0, "B": 0.0}, {"A": 0.0})
    with pytest.raises(RingError, match="unknown stress mode 'halted'"):
        stress_levels(RING, "halted", 0)


def test_stopped_level_from_the_quiet_state():
    arcs = {"outputs": {"Y": {"quiet": {"B": [{"side": {"A": 1}, "level": 0}]}}}}
    assert stopped_level(RING, arcs) == 0
    with pytest.raises(RingError, match="no quiet state of B with A at 1"):
        stopped_level(RING, {"outputs": {"Y": {"quiet": {"B": [{"side": {"A": 0}, "level": 1}]}}}})


def test_class_shifts_keep_only_the_named_classes():
    states = {"devices": {"X0": {"kind": "pfet", "gate": "A"}, "X1": {"kind": "nfet", "gate": "A"},
                          "X2": {"kind": "pfet", "gate": "B"}, "X3": {"kind": "nfet", "gate": "B"}}}
    buffer = {"devices": {"X0": {"kind": "nfet", "gate": "A"}, "X1": {"kind": "pfet", "gate": "A"}}}
    devices = ring_devices(RING, states, buffer)
    shifts = {instance: {name: 0.01 for name in members} for instance, members in devices.items()}

    kept = class_shifts(shifts, devices, ("ring_nfet", "buffer_pfet"))

    assert kept["stage2"] == {"X0": 0.0, "X1": 0.0, "X2": 0.0, "X3": 0.01}
    assert kept["buffer"] == {"X0": 0.0, "X1": 0.01}
    with pytest.raises(RingError, match="unknown device classes"):
        class_shifts(shifts, devices, ("ring_nfets",))
