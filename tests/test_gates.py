import pytest

from clockwear.gates import add_gate_sources, read_gate_sources
from clockwear.netlist import NetlistError, parse_subckts
from test_netlist import CELL, EXTRACTED

SHIFTS = {"X0": 0.011, "X1": 0.012, "X2": 0.013, "X3": 0.014}


def test_sources_read_back():
    aged = add_gate_sources(EXTRACTED, CELL, SHIFTS)

    found = read_gate_sources(aged, CELL)

    assert found == {"X0": ("A", pytest.approx(0.011)), "X1": ("A", pytest.approx(-0.012)),
                     "X2": ("B", pytest.approx(0.013)), "X3": ("B", pytest.approx(-0.014))}


def test_gates_moved_to_own_nodes():
    aged = add_gate_sources(EXTRACTED, CELL, SHIFTS)

    subckt = parse_subckts(aged)[CELL]

    assert {device.name: device.gate for device in subckt.devices} == {
        "X0": "g_x0", "X1": "g_x1", "X2": "g_x2", "X3": "g_x3"}
    assert [(device.drain, device.source) for device in subckt.devices] == [
        ("VPWR", "a_109_297#"), ("VGND", "Y"), ("a_109_297#", "Y"), ("Y", "VGND")]
    assert subckt.capacitors == [("A", "VGND", pytest.approx(0.05098e-15))]


def test_missing_shift():
    shifts = {name: value for name, value in SHIFTS.items() if name != "X2"}

    with pytest.raises(NetlistError, match="shifts for"):
        add_gate_sources(EXTRACTED, CELL, shifts)


def test_shift_of_unknown_device():
    with pytest.raises(NetlistError, match="shifts for"):
        add_gate_sources(EXTRACTED, CELL, {**SHIFTS, "X9": 0.01})


def test_aged_twice():
    aged = add_gate_sources(EXTRACTED, CELL, SHIFTS)

    with pytest.raises(NetlistError, match="already holds sources"):
        add_gate_sources(aged, CELL, SHIFTS)


def test_unknown_cell():
    with pytest.raises(NetlistError, match="no subcircuit"):
        add_gate_sources(EXTRACTED, "sky130_fd_sc_hd__nokit_1", SHIFTS)


def test_source_of_no_device():
    aged = add_gate_sources(EXTRACTED, CELL, SHIFTS).replace(".ends", "Vbti_x9 g_x9 A 0.01\n.ends")

    with pytest.raises(NetlistError, match="belong to no device"):
        read_gate_sources(aged, CELL)


def test_device_without_source():
    aged = add_gate_sources(EXTRACTED, CELL, SHIFTS)
    lines = [line for line in aged.splitlines() if not line.startswith("Vbti_x2 ")]

    with pytest.raises(NetlistError, match="device X2 has no gate source"):
        read_gate_sources("\n".join(lines) + "\n", CELL)


def test_fresh_netlist_has_no_sources():
    with pytest.raises(NetlistError, match="has no gate source"):
        read_gate_sources(EXTRACTED, CELL)
