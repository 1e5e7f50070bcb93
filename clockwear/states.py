import itertools
import json

from .deck import SUPPLIES, cell_deck, level_param
from .netlist import read_subckt, spice_number
from .pool import SimulationError


class StatesError(Exception):
    pass


def signal_pins(subckt):
    """Inputs drive only gates; outputs connect to a channel. Both keep the port order."""
    channel = set()
    gates = set()
    for device in subckt.devices:
        channel.update((device.drain, device.source))
        gates.add(device.gate)
    inputs = [port for port in subckt.ports if port not in SUPPLIES and port in gates and port not in channel]
    outputs = [port for port in subckt.ports if port not in SUPPLIES and port in channel]
    floating = [port for port in subckt.ports if port not in SUPPLIES and port not in gates | channel]
    if floating or not inputs or not outputs:
        raise StatesError(f"{subckt.name}: cannot tell inputs from outputs (floating {floating})")
    return inputs, outputs


def node_probe(net, subckt):
    return f"v({net})" if net in subckt.ports else f"v(xdut.{net})"


def states_deck(config, corner, cell):
    netlist = config.netlist(corner.name, cell)
    subckt = read_subckt(netlist, cell)
    inputs, outputs = signal_pins(subckt)
    nets = sorted(net for net in subckt.nets if net not in SUPPLIES and net not in inputs)
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    control = []
    for index, vector in enumerate(vectors):
        for pin, bit in zip(inputs, vector):
            level = corner.vdd if bit else 0
            control += [f"alterparam {level_param(pin, 0)}={level}", f"alterparam {level_param(pin, 1)}={level}"]
        control += ["reset", "op"]
        probes = " ".join(f"{net}=$&{node_probe(net, subckt)}" for net in nets)
        control.append(f'echo "state {index} {probes} ivpwr=$&i(vpwr) ivpb=$&i(vpb)"')
    deck = cell_deck(f"states_{corner.name}_{cell}", "states deck", cell, corner, netlist, config.models,
                     config.measure["options"], subckt.ports, inputs, outputs, control, loads=False)
    deck.tag = "state"
    return deck, [str(index) for index in range(len(vectors))], subckt, inputs, outputs, vectors


def device_table(subckt):
    return {device.name: {"kind": device.kind, "model": device.model, "drain": device.drain, "gate": device.gate,
                          "source": device.source, "bulk": device.bulk,
                          "w_um": spice_number(device.params["w"]), "l_um": spice_number(device.params["l"])}
            for device in subckt.devices}


def build_states(corner, cell, subckt, inputs, outputs, vectors, results):
    vdd = corner.vdd
    rows = []
    for index, vector in enumerate(vectors):
        values = results[str(index)]
        if values is None:
            raise SimulationError(f"{cell} at {corner.name}: operating point {index} failed")
        voltages = {pin: vdd * bit for pin, bit in zip(inputs, vector)}
        voltages.update({"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0})
        voltages.update({net: value for net, value in values.items() if net not in ("ivpwr", "ivpb")})
        logic = {}
        for pin in outputs:
            level = voltages[pin] / vdd
            if level > 0.9:
                logic[pin] = 1
            elif level < 0.1:
                logic[pin] = 0
            else:
                raise StatesError(f"{cell} at {corner.name}: {pin} sits at {voltages[pin]:.3f} V "
                                  f"for inputs {dict(zip(inputs, vector))}")
        vgs = {}
        for device in subckt.devices:
            low, high = sorted((voltages[device.drain], voltages[device.source]))
            source = low if device.kind == "nfet" else high
            vgs[device.name] = voltages[device.gate] - source
        leakage_nw = -vdd * (values["ivpwr"] + values["ivpb"]) * 1e9
        rows.append({"inputs": dict(zip(inputs, vector)), "outputs": logic,
                     "nodes": {net: voltages[net] for net in sorted(voltages)}, "vgs": vgs,
                     "leakage_nw": leakage_nw})
    return {"cell": cell, "corner": corner.name, "vdd": vdd, "temp": corner.temp, "inputs": inputs,
            "outputs": outputs, "devices": device_table(subckt), "vectors": rows}


def run_states(config, pool, corners, cells):
    jobs, meta = [], []
    for corner in corners:
        for cell in cells:
            deck, expected, *rest = states_deck(config, corner, cell)
            jobs.append((deck, expected))
            meta.append((corner, cell, rest))
    for (corner, cell, rest), results in zip(meta, pool.run(jobs)):
        states = build_states(corner, cell, *rest, results)
        path = config.states(corner.name, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(states, indent=1))
