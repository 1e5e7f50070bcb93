import os

import pytest

from clockwear.deck import SUPPLIES
from clockwear.netlist import read_subckt
from clockwear.participation import ParticipationError, logical_groups, participating, side_groups

KIT_SPICE = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
VDD = 1.8


def kit_devices(cell):
    subckt = read_subckt(KIT_SPICE, f"sky130_fd_sc_hd__{cell}")
    devices = {device.name: {"kind": device.kind, "drain": device.drain, "gate": device.gate,
                             "source": device.source} for device in subckt.devices}
    return devices, set(subckt.ports)


def nor2_devices():
    return {"X0": {"kind": "pfet", "drain": "VPWR", "gate": "A", "source": "mid"},
            "X1": {"kind": "nfet", "drain": "VGND", "gate": "A", "source": "Y"},
            "X2": {"kind": "pfet", "drain": "mid", "gate": "B", "source": "Y"},
            "X3": {"kind": "nfet", "drain": "Y", "gate": "B", "source": "VGND"}}


NOR2_PORTS = {"A", "B", "Y"} | set(SUPPLIES)


def nodes(**levels):
    base = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}
    return base | {net: VDD * level for net, level in levels.items()}


def test_a21oi_2_fingers_form_one_group():
    devices, ports = kit_devices("a21oi_2")

    groups = logical_groups(devices, ports)

    # the kit names the A1 nFETs X10 and X11, on the two internal nets a_114_47# and a_285_47#
    assert sorted(groups.values()) == sorted([["X10", "X11"], ["X0", "X9"], ["X5", "X8"], ["X1", "X6"],
                                              ["X2", "X3"], ["X4", "X7"]])


def test_xnor2_1_b_gated_nfets_form_two_groups():
    devices, ports = kit_devices("xnor2_1")

    groups = logical_groups(devices, ports)

    assert ["X4"] in groups.values()
    assert ["X5"] in groups.values()
    assert len(groups) == 10


def test_devices_off_in_both_states_take_no_part():
    devices = nor2_devices()

    # B rises with A held high: the output stays low, so nothing switches
    with pytest.raises(ParticipationError, match="switches"):
        participating(devices, NOR2_PORTS, ["Y"], nodes(A=1, B=0, Y=0, mid=0.05),
                      nodes(A=1, B=1, Y=0, mid=0.05), VDD)

    # B rises with A low: X1 (gate A low) is off in both states
    found = participating(devices, NOR2_PORTS, ["Y"], nodes(A=0, B=0, Y=1, mid=1),
                          nodes(A=0, B=1, Y=0, mid=1), VDD)
    assert found == {"X0", "X2", "X3"}


def test_toggling_device_off_every_path_takes_no_part():
    devices, ports = kit_devices("xnor2_1")
    # A rises with B low; a_47_47# stays high, so the first stage's A devices X3 and X7 move nothing
    start = nodes(A=0, B=0, Y=1, **{"a_47_47#": 1, "a_129_47#": 0.03, "a_285_47#": 0.8, "a_377_297#": 1})
    end = nodes(A=1, B=0, Y=0, **{"a_47_47#": 1, "a_129_47#": 0.03, "a_285_47#": 0, "a_377_297#": 1})

    found = participating(devices, ports, ["Y"], start, end, VDD)

    assert found == {"X0", "X1", "X8", "X9"}


def test_floating_stack_device_takes_part_by_its_gate_level():
    devices, ports = kit_devices("xnor2_1")
    # X9 sits on a floating node at A = B = 0 and has almost no Vgs, but its gate a_47_47# is high
    start = nodes(A=0, B=0, Y=1, **{"a_47_47#": 1, "a_129_47#": 0.03, "a_285_47#": 0.81, "a_377_297#": 1})
    end = nodes(A=0, B=1, Y=0, **{"a_47_47#": 1, "a_129_47#": 0.03, "a_285_47#": 0, "a_377_297#": 1})

    found = participating(devices, ports, ["Y"], start, end, VDD)

    assert {"X9", "X4"} <= found
    assert not {"X5", "X6"} & found


def test_missing_node_voltage_fails():
    start = nodes(A=0, B=0, Y=1)
    end = nodes(A=0, B=1, Y=0, mid=1)

    with pytest.raises(ParticipationError, match="mid"):
        participating(nor2_devices(), NOR2_PORTS, ["Y"], start, end, VDD)


def test_side_groups_of_nor2_b():
    devices = nor2_devices()
    vectors = []
    for a in (0, 1):
        for b in (0, 1):
            out = int(not (a or b))
            vectors.append({"inputs": {"A": a, "B": b}, "nodes": nodes(A=a, B=b, Y=out, mid=1 - a)})
    states = {"cell": "nor2", "vdd": VDD, "inputs": ["A", "B"], "outputs": ["Y"], "devices": devices,
              "vectors": vectors}

    result = side_groups(states, "B", {"A": 0}, {"X0": ["X0"], "X1": ["X1"], "X2": ["X2"], "X3": ["X3"]})

    assert result == {"nfet": ["X3"], "pfet": ["X0", "X2"]}

    with pytest.raises(ParticipationError, match="no DC state"):
        side_groups(dict(states, vectors=vectors[:2]), "B", {"A": 1}, {"X0": ["X0"]})


def test_device_to_a_blocked_node_takes_part():
    devices, ports = kit_devices("a21oi_2")
    # B1 rises with A1 high and A2 low: the A1 nFETs X10 and X11 carry the charge of the stack nodes to Y
    start = nodes(A1=1, A2=0, B1=0, Y=1, **{"a_114_47#": 0.6, "a_285_47#": 0.6, "a_27_297#": 1})
    end = nodes(A1=1, A2=0, B1=1, Y=0, **{"a_114_47#": 0, "a_285_47#": 0, "a_27_297#": 1})

    found = participating(devices, ports, ["Y"], start, end, VDD)

    assert found == {"X5", "X8", "X10", "X11", "X4", "X7", "X2", "X3"}
