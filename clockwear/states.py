import hashlib
import itertools
import json
from pathlib import Path

from .deck import SUPPLIES, Deck, level_param, render
from .netlist import read_subckt, spice_number
from .pool import SimulationError


class StatesError(Exception):
    pass


def signal_pins(subckt):
    """Inputs drive only gates, directly or through a gate source; outputs connect to a channel. Both keep the
    port order."""
    channel = set()
    gates = set()
    for device in subckt.devices:
        channel.update((device.drain, device.source))
        gates.add(device.gate)
    gates.update(driving for _, gate, driving, _ in subckt.sources if gate in gates)
    inputs = [port for port in subckt.ports if port not in SUPPLIES and port in gates and port not in channel]
    outputs = [port for port in subckt.ports if port not in SUPPLIES and port in channel]
    floating = [port for port in subckt.ports if port not in SUPPLIES and port not in gates | channel]
    if floating or not inputs or not outputs:
        raise StatesError(f"{subckt.name}: cannot tell inputs from outputs (floating {floating})")
    return inputs, outputs


def node_probe(net, subckt, prefix):
    return f"v({prefix}_{net})" if net in subckt.ports else f"v(x{prefix}.{net})"


def threshold_key(device):
    return f"vth_{device}"


def current_key(port):
    return f"i_{port.lower()}"


def threshold_probe(device, prefix):
    # the kit wraps each device in a subcircuit whose BSIM4 instance is M followed by the model name
    return f"@m.x{prefix}.{device.name.lower()}.m{device.model.lower()}[vth]"


def states_deck(config, corner, cells, gmin=None):
    """One deck and one model load for the operating points of every cell at a corner.

    Each cell has its own supply sources, so that its leakage can be told apart. gmin replaces the configured
    junction conductance, for the leakage convergence run.
    """
    includes, params, supplies, sources, instances, members = [], [], [], [], [], []
    for number, cell in enumerate(cells):
        netlist = config.netlist(corner.name, cell)
        subckt = read_subckt(netlist, cell)
        inputs, outputs = signal_pins(subckt)
        prefix = f"c{number}"
        includes.append(f'.include "{netlist.resolve()}"')
        for supply in SUPPLIES:
            level = "{vdd}" if supply in ("VPWR", "VPB") else "0"
            supplies.append(f"v_{prefix}_{supply.lower()} {prefix}_{supply} 0 {level}")
        for pin in inputs:
            params.append(f"{level_param(prefix + '_' + pin, 0)}=0")
            sources.append(f"v_{prefix}_{pin.lower()} {prefix}_{pin} 0 {{{level_param(prefix + '_' + pin, 0)}}}")
        instances.append(f"x{prefix} " + " ".join(f"{prefix}_{port}" for port in subckt.ports) + f" {cell}")
        members.append((cell, prefix, subckt, inputs, outputs))
    width = max(len(inputs) for _, _, _, inputs, _ in members)
    control = []
    for index in range(2 ** width):
        for cell, prefix, subckt, inputs, outputs in members:
            vector = format(index % 2 ** len(inputs), f"0{len(inputs)}b")
            for pin, bit in zip(inputs, vector):
                control.append(f"alterparam {level_param(prefix + '_' + pin, 0)}={corner.vdd if bit == '1' else 0}")
        control += ["reset", "op"]
        for cell, prefix, subckt, inputs, outputs in members:
            if index >= 2 ** len(inputs):
                continue
            nets = sorted(net for net in subckt.nets if net not in SUPPLIES and net not in inputs)
            probes = " ".join(f"{net}=$&{node_probe(net, subckt, prefix)}" for net in nets)
            probes += "".join(f" {threshold_key(device.name)}=$&{threshold_probe(device, prefix)}"
                              for device in subckt.devices)
            currents = " ".join(f"{current_key(port)}=$&i(v_{prefix}_{port.lower()})"
                                for port in SUPPLIES + tuple(inputs))
            control.append(f'echo "state {prefix}_{index} {probes} {currents}"')
    text = render("states.sp", corner=corner.name, models=config.deck_models, process=corner.process,
                  includes="\n".join(includes), temp=corner.temp,
                  options=config.deck_options(gmin, operating_point=True), vdd=corner.vdd,
                  params=".param " + " ".join(params), supplies="\n".join(supplies), sources="\n".join(sources),
                  instances="\n".join(instances), control="\n".join(control))
    name = f"states_{corner.name}" if gmin is None else f"states_{corner.name}_gmin{gmin:g}"
    deck = Deck(name, text, config.build / "netlists" / corner.name, tag="state")
    expected = [f"{prefix}_{index}" for _, prefix, _, inputs, _ in members for index in range(2 ** len(inputs))]
    return deck, expected, members


def device_table(subckt):
    return {device.name: {"kind": device.kind, "model": device.model, "drain": device.drain, "gate": device.gate,
                          "source": device.source, "bulk": device.bulk,
                          "w_um": spice_number(device.params["w"]), "l_um": spice_number(device.params["l"])}
            for device in subckt.devices}


def balance(values, ports, vdd, relative_pct, floor_pw):
    """Leakage in nW from the VPWR and VPB sources, after the currents of every source of the cell sum to zero
    within the larger of relative_pct of the leakage and floor_pw."""
    currents = {port: values[current_key(port)] for port in ports}
    leakage_nw = -vdd * (currents["VPWR"] + currents["VPB"]) * 1e9
    imbalance_pw = vdd * abs(sum(currents.values())) * 1e12
    limit_pw = max(relative_pct / 100 * abs(leakage_nw) * 1e3, floor_pw)
    if not imbalance_pw <= limit_pw:
        listed = ", ".join(f"{port} {current:.6g} A" for port, current in currents.items())
        raise StatesError(f"the source currents miss Kirchhoff's current law by {imbalance_pw:.4g} pW at "
                          f"{vdd} V, more than {limit_pw:.4g} pW: {listed}")
    return leakage_nw


def build_states(corner, cell, prefix, subckt, inputs, outputs, results, limits):
    """The states of one cell from its operating points; limits is (percent, pW) of the current balance."""
    vdd = corner.vdd
    rows = []
    currents = {current_key(port) for port in SUPPLIES + tuple(inputs)}
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    for index, vector in enumerate(vectors):
        values = results[f"{prefix}_{index}"]
        if values is None:
            raise SimulationError(f"{cell} at {corner.name}: operating point {index} failed")
        voltages = {pin: vdd * bit for pin, bit in zip(inputs, vector)}
        voltages.update({"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0})
        keys = {threshold_key(device.name): device.name for device in subckt.devices}
        thresholds = {name: abs(values[key]) for key, name in keys.items()}
        voltages.update({net: value for net, value in values.items() if net not in currents | set(keys)})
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
        try:
            leakage_nw = balance(values, SUPPLIES + tuple(inputs), vdd, *limits)
        except StatesError as error:
            raise StatesError(f"{cell} at {corner.name}, inputs {dict(zip(inputs, vector))}: {error}") from None
        rows.append({"inputs": dict(zip(inputs, vector)), "outputs": logic,
                     "nodes": {net: voltages[net] for net in sorted(voltages)}, "vgs": vgs, "vth": thresholds,
                     "leakage_nw": leakage_nw})
    return {"cell": cell, "corner": corner.name, "process": corner.process, "vdd": vdd, "temp": corner.temp,
            "inputs": inputs,
            "outputs": outputs, "devices": device_table(subckt), "vectors": rows}


def netlist_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_states(config, pool, corners, cells):
    """The states of every cell at each corner, with each leakage again at the reference gmin."""
    from .leakage import settings
    values = settings(config)
    limits = (values["relative_limit_pct"], values["floor_pw"])
    jobs, members = [], []
    for corner in corners:
        for gmin in (None, values["reference_gmin"]):
            deck, expected, cell_members = states_deck(config, corner, cells, gmin=gmin)
            jobs.append((deck, expected))
        members.append((corner, cell_members))
    outputs_of = pool.run(jobs)
    for number, (corner, cell_members) in enumerate(members):
        results, reference_results = outputs_of[2 * number], outputs_of[2 * number + 1]
        for cell, prefix, subckt, inputs, outputs in cell_members:
            states = build_states(corner, cell, prefix, subckt, inputs, outputs, results, limits)
            reference = build_states(corner, cell, prefix, subckt, inputs, outputs, reference_results, limits)
            for row, other in zip(states["vectors"], reference["vectors"], strict=True):
                row["leakage_reference_nw"] = other["leakage_nw"]
            states["netlist_sha256"] = netlist_digest(config.netlist(corner.name, cell))
            states["gmin_s"] = config.measure["gmin"]
            states["reference_gmin_s"] = values["reference_gmin"]
            path = config.states(corner.name, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(states, indent=1))
