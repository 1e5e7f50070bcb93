from types import SimpleNamespace

import pytest

from clockwear.config import Config
from clockwear.netlist import parse_subckts
from clockwear.pool import SimulationError
from clockwear.gates import add_gate_sources
from clockwear.states import StatesError, balance, build_states, signal_pins, states_deck, threshold_probe
from clockwear.subset import netlist_devices, write_subset
from test_netlist import CASE, CELL, EXTRACTED

CORNER = SimpleNamespace(name="tt_125C_1v80", process="tt", vdd=1.8, temp=125)


LIMITS = (1.0, 0.002)


def results(thresholds):
    rows = {}
    for index, (y, internal) in enumerate([(1.8, 1.8), (0.0, 1.8), (0.0, 0.3), (0.0, 0.05)]):
        rows[f"c0_{index}"] = {"Y": y, "a_109_297#": internal, "i_vpwr": -1e-12, "i_vpb": 0.0, "i_vgnd": 0.9e-12,
                               "i_vnb": 0.1e-12, "i_a": 0.0, "i_b": 0.0,
                               **{f"vth_{name}": value for name, value in thresholds.items()}}
    return rows


def test_thresholds_are_kept_positive():
    subckt = parse_subckts(EXTRACTED)[CELL]
    thresholds = {"X0": 0.651, "X1": 0.688, "X2": -0.627, "X3": 0.689}

    states = build_states(CORNER, CELL, "c0", subckt, ["A", "B"], ["Y"], results(thresholds), LIMITS)

    assert states["vectors"][1]["vth"] == {"X0": 0.651, "X1": 0.688, "X2": 0.627, "X3": 0.689}
    assert "vth_X0" not in states["vectors"][1]["nodes"]
    assert "i_vgnd" not in states["vectors"][1]["nodes"]
    assert states["vectors"][1]["leakage_nw"] == pytest.approx(1.8e-3)
    assert states["vectors"][1]["vgs"]["X3"] == pytest.approx(1.8)


def test_missing_threshold_fails():
    subckt = parse_subckts(EXTRACTED)[CELL]
    rows = results({"X0": 0.651, "X1": 0.688, "X2": 0.627, "X3": 0.689})
    del rows["c0_2"]["vth_X1"]

    with pytest.raises(KeyError, match="vth_X1"):
        build_states(CORNER, CELL, "c0", subckt, ["A", "B"], ["Y"], rows, LIMITS)


def test_failed_operating_point_fails():
    subckt = parse_subckts(EXTRACTED)[CELL]
    rows = results({"X0": 0.651, "X1": 0.688, "X2": 0.627, "X3": 0.689})
    rows["c0_3"] = None

    with pytest.raises(SimulationError, match="operating point 3"):
        build_states(CORNER, CELL, "c0", subckt, ["A", "B"], ["Y"], rows, LIMITS)


# the source currents must sum to zero within 1% of the leakage or 0.002 pW, whichever is larger
@pytest.mark.parametrize("vpwr, vgnd, passes", [
    (-1e-12, 1.0105e-12, False),
    (-1e-12, 0.9895e-12, False),
    (-1e-12, 1.0095e-12, True),
    (-1e-12, 0.9905e-12, True),
    (-1e-16, 2.1e-15 / 1.8 + 1e-16, False),
    (-1e-16, 1e-16 - 2.1e-15 / 1.8, False),
    (-1e-16, 1.9e-15 / 1.8 + 1e-16, True),
], ids=["1.05% more returned", "1.05% less returned", "0.95% more returned", "0.95% less returned",
        "0.0021 pW over the floor", "0.0021 pW under the floor", "0.0019 pW within the floor"])
def test_current_balance(vpwr, vgnd, passes):
    values = {"i_vpwr": vpwr, "i_vpb": 0.0, "i_vgnd": vgnd, "i_vnb": 0.0, "i_a": 0.0}
    if passes:
        assert balance(values, ("VPWR", "VGND", "VPB", "VNB", "A"), 1.8, *LIMITS) == pytest.approx(-1.8e9 * vpwr)
    else:
        with pytest.raises(StatesError, match="Kirchhoff"):
            balance(values, ("VPWR", "VGND", "VPB", "VNB", "A"), 1.8, *LIMITS)


def test_klu_supply_currents_of_the_review_fail():
    # the supply and ground currents of the aged o211ai_1 at 125 C with A1=0 A2=1 B1=0 C1=1 under KLU
    values = {"i_vpwr": 1.324831277669e-10, "i_vpb": 2.567390744446e-16, "i_vnb": 2.133318907234e-11,
              "i_vgnd": 1.789861551574e-11, "i_a1": 0.0, "i_a2": 0.0, "i_b1": 0.0, "i_c1": 0.0}

    with pytest.raises(StatesError, match="miss Kirchhoff's current law by 309"):
        balance(values, ("VPWR", "VGND", "VPB", "VNB", "A1", "A2", "B1", "C1"), 1.8, *LIMITS)


def test_missing_current_fails():
    rows = results({"X0": 0.651, "X1": 0.688, "X2": 0.627, "X3": 0.689})
    del rows["c0_1"]["i_b"]

    with pytest.raises(KeyError, match="i_b"):
        build_states(CORNER, CELL, "c0", parse_subckts(EXTRACTED)[CELL], ["A", "B"], ["Y"], rows, LIMITS)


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
    for port in ("vpwr", "vgnd", "vpb", "vnb", "a", "b"):
        assert f"i_{port}=$&i(v_c0_{port})" in deck.text
    assert ".option sparse reltol=1e-3 gmin=1e-18\n" in deck.text
    assert expected == ["c0_0", "c0_1", "c0_2", "c0_3"]


def test_inputs_of_an_aged_netlist_drive_their_gates_through_sources():
    shifts = {"X0": 0.0, "X1": 0.00483, "X2": 0.0, "X3": 0.00483}
    subckt = parse_subckts(add_gate_sources(EXTRACTED, CELL, shifts))[CELL]

    assert signal_pins(subckt) == (["A", "B"], ["Y"])
