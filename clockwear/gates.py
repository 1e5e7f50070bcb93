from .netlist import NetlistError, parse_subckts

SIGN = {"nfet": -1.0, "pfet": 1.0}


def source_name(device):
    return f"Vbti_{device.lower()}"


def gate_node(device):
    return f"g_{device.lower()}"


def add_gate_sources(text, cell, shifts):
    """The netlist with a source in series with every gate, dVth below the net on nFETs and above it on pFETs.

    shifts maps every device name to its dVth in volts; a slower device always has a positive dVth.
    """
    subckt = parse_subckts(text, only=cell).get(cell)
    if subckt is None:
        raise NetlistError(f"no subcircuit {cell} to age")
    names = {device.name for device in subckt.devices}
    if set(shifts) != names:
        raise NetlistError(f"{cell}: shifts for {sorted(shifts)} against devices {sorted(names)}")
    if subckt.sources:
        raise NetlistError(f"{cell}: the netlist already holds sources {[line[0] for line in subckt.sources]}")
    devices = {device.name: device for device in subckt.devices}

    lines, inside, added = [], False, []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            for name in sorted(devices, key=lambda name: (len(name), name)):
                device = devices[name]
                lines.append(f"{source_name(name)} {gate_node(name)} {device.gate} "
                             f"{SIGN[device.kind] * shifts[name]:.9g}")
            inside = False
        elif inside and words and words[0] in devices:
            device = devices[words[0]]
            if words[2] != device.gate:
                raise NetlistError(f"{cell}: device line {line!r} must be one line with its gate third")
            words[2] = gate_node(words[0])
            added.append(words[0])
            line = " ".join(words)
        lines.append(line)
    if sorted(added) != sorted(devices):
        raise NetlistError(f"{cell}: gates of {sorted(set(devices) - set(added))} were not found on one line")
    return "\n".join(lines) + "\n"


def read_gate_sources(text, cell):
    """Each device's (driving net, source value) read back from an aged netlist."""
    subckt = parse_subckts(text, only=cell).get(cell)
    if subckt is None:
        raise NetlistError(f"no subcircuit {cell} in the aged netlist")
    sources = {name.lower(): (plus, minus, value) for name, plus, minus, value in subckt.sources}
    found = {}
    for device in subckt.devices:
        entry = sources.pop(source_name(device.name).lower(), None)
        if entry is None or entry[0] != device.gate or device.gate != gate_node(device.name):
            raise NetlistError(f"{cell}: device {device.name} has no gate source on node {gate_node(device.name)}")
        found[device.name] = (entry[1], entry[2])
    if sources:
        raise NetlistError(f"{cell}: sources {sorted(sources)} belong to no device")
    return found


def check_gate_sources(text, cell, shifts, where):
    """Every gate source of an aged netlist against its device's shift, so that a netlist aged for another use fails."""
    subckt = parse_subckts(text, only=cell).get(cell)
    if subckt is None:
        raise NetlistError(f"{where}: no subcircuit {cell}")
    found = read_gate_sources(text, cell)
    if set(found) != set(shifts):
        raise NetlistError(f"{where}: gate sources on {sorted(found)} against shifts of {sorted(shifts)}")
    for device in subckt.devices:
        expected = SIGN[device.kind] * shifts[device.name]
        _, value = found[device.name]
        # the netlist holds nine significant digits
        if abs(value - expected) > 1e-12 + 1e-8 * abs(expected):
            raise NetlistError(f"{where}: the gate source of {device.name} is {value:.9g} V, and its shift of "
                               f"{shifts[device.name]:.9g} V needs {expected:.9g} V")
