from types import SimpleNamespace

import pytest

from clockwear.config import Config
from clockwear.netlist import parse_subckts
from clockwear.pool import SimulationError
from clockwear.gates import add_gate_sources
from clockwear.states import build_states, signal_pins, states_deck, threshold_probe
from clockwear.subset import netlist_devices, write_subset
from test_netlist import CASE, CELL, EXTRACTED

CORNER = SimpleNamespace(name="tt_125C_1v80", vdd=1.8, temp=125)


def results(thresholds):
    rows = {}
    for index, (y, internal) in enumerate([(1.8, 1.8), (0.0, 1.8), (0.0, 0.3), (0.0, 0.05)]):
        rows[f"c0_{index}"] = {"Y": y, "a_109_297#": internal, "ivpwr": -1e-12, "ivpb": 0.0,
                               **{f"vth_{name}": value for name, value in thresholds.items()}}
    return rows


def test_thresholds_are_kept_positive():
    subckt = parse_subckts(EXTRACTED)[CELL]
    thresholds = {"X0": 0.651, "X1": 0.688, "X2": -0.627, "X3": 0.689}

    states = build_states(CORNER, CELL, "c0", subckt, ["A", "B"], ["Y"], results(thresholds))

    assert states["vectors"][1]["vth"] == {"X0": 0.651, "X1": 0.688, "X2": 0.627, "X3": 0.689}
    assert "vth_X0" not in states["vectors"][1]["nodes"]
    assert states["vectors"][1]["vgs"]["X3"] == pytest.approx(1.8)


def test_missing_threshold_fails():
    subckt = parse_subckts(EXTRACTED)[CELL]
    rows = results({"X0": 0.651, "X1": 0.688, "X2": 0.627, "X3": 0.689})
    del rows["c0_2"]["vth_X1"]

    with pytest.raises(KeyError, match="vth_X1"):
        build_states(CORNER, CELL, "c0", subckt, ["A", "B"], ["Y"], rows)


def test_failed_operating_point_fails():
    subckt = parse_subckts(EXTRACTED)[CELL]
    rows = results({"X0": 0.651, "X1": 0.688, "X2": 0.627, "X3": 0.689})
    rows["c0_3"] = None

    with pytest.raises(SimulationError, match="operating point 3"):
        build_states(CORNER, CELL, "c0", subckt, ["A", "B"], ["Y"], rows)


def test_deck_probes_every_threshold(tmp_path):
    (tmp_path / "clockwear.toml").write_text(CASE.read_text())
    config = Config(tmp_path / "clockwear.toml")
    corner = config.corner("tt_025C_1v80")
    netlist = config.netlist(corner.name, CELL)
    netlist.parent.mkdir(parents=True)
    netlist.write_text(EXTRACTED)
    subckt = parse_subckts(EXTRACTED)[CELL]
    write_subset(config.models, config.processes, netlist_devices([netlist]), config.model_subset)

    deck, expected, _ = states_deck(config, corner, [CELL])

    assert f'.lib "{config.model_subset / "sky130.lib.spice"}" tt' in deck.text

    assert threshold_probe(subckt.device("X3"), "c0") == "@m.xc0.x3.msky130_fd_pr__nfet_01v8[vth]"
    for device in subckt.devices:
        assert f"vth_{device.name}=$&{threshold_probe(device, 'c0')}" in deck.text
    assert expected == ["c0_0", "c0_1", "c0_2", "c0_3"]


def test_inputs_of_an_aged_netlist_drive_their_gates_through_sources():
    shifts = {"X0": 0.0, "X1": 0.00483, "X2": 0.0, "X3": 0.00483}
    subckt = parse_subckts(add_gate_sources(EXTRACTED, CELL, shifts))[CELL]

    assert signal_pins(subckt) == (["A", "B"], ["Y"])
