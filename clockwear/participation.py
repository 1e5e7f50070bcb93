from .deck import SUPPLIES

class ParticipationError(Exception):
    pass


def net_labels(devices, ports):
    """A label per net; ports keep their names and internal nets that connect alike share one.

    The two A1-A2 stacks of a21oi_2 end on different internal nets, and these labels let their fingers meet.
    """
    nets = set()
    for device in devices.values():
        nets.update((device["drain"], device["gate"], device["source"]))
    labels = {net: (net if net in ports else "") for net in nets}
    count = len(set(labels.values()))
    for _ in range(len(nets) + 1):
        signatures = {}
        for net in nets:
            if net in ports:
                continue
            channel = sorted((device["kind"], labels[device["gate"]],
                              labels[device["source"] if device["drain"] == net else device["drain"]])
                             for device in devices.values() if net in (device["drain"], device["source"]))
            gates = sorted((device["kind"], tuple(sorted((labels[device["drain"]], labels[device["source"]]))))
                           for device in devices.values() if device["gate"] == net)
            signatures[net] = repr((channel, gates))
        names = {signature: f"~{number}" for number, signature in enumerate(sorted(set(signatures.values())))}
        labels = {net: (net if net in ports else names[signatures[net]]) for net in nets}
        if len(set(labels.values())) == count:
            return labels
        count = len(set(labels.values()))
    raise ParticipationError("net labels did not settle")


def device_order(name):
    return (len(name), name)


def logical_groups(devices, ports):
    """Devices of one type on the same gate, source and drain nets, as lists of names, keyed by a group name."""
    labels = net_labels(devices, ports)
    found = {}
    for name in sorted(devices, key=device_order):
        device = devices[name]
        key = (device["kind"], labels[device["gate"]],
               tuple(sorted((labels[device["drain"]], labels[device["source"]]))))
        found.setdefault(key, []).append(name)
    return {"+".join(members): members for members in found.values()}


def logic_level(voltage, vdd):
    return voltage > vdd / 2


def conducts(device, nodes, vdd):
    high = logic_level(nodes[device["gate"]], vdd)
    return high if device["kind"] == "nfet" else not high


def participating(devices, ports, outputs, start, end, vdd):
    """Devices that take part in the change from one DC state to the other.

    A device is active when its gate toggles or it conducts in both states. The devices that take part are the
    active ones reached from a switching node (the output, or an internal node that drives gates and changes
    level) through active devices, stopping at rails, ports and other stage nodes. Reached devices that end on
    a node blocked by an off device count too, because they carry that node's charge to the switching node.
    start and end map every net to its DC voltage.
    """
    for net in {device[key] for device in devices.values() for key in ("drain", "gate", "source")}:
        if net not in start or net not in end:
            raise ParticipationError(f"no DC voltage for net {net}")
    gate_nets = {device["gate"] for device in devices.values()}
    channel_nets = {device[key] for device in devices.values() for key in ("drain", "source")}
    stage_nets = set(outputs) | {net for net in gate_nets & channel_nets if net not in ports}
    active = {name for name, device in devices.items()
              if logic_level(start[device["gate"]], vdd) != logic_level(end[device["gate"]], vdd)
              or (conducts(device, start, vdd) and conducts(device, end, vdd))}
    switching = [net for net in sorted(stage_nets) if logic_level(start[net], vdd) != logic_level(end[net], vdd)]
    if not switching:
        raise ParticipationError("no output or internal node switches between the two states")

    found = set()
    for origin in switching:
        reached, waiting = {origin}, [origin]
        while waiting:
            net = waiting.pop()
            for name in sorted(active):
                device = devices[name]
                if net not in (device["drain"], device["source"]):
                    continue
                found.add(name)
                other = device["source"] if device["drain"] == net else device["drain"]
                if other in reached or other in ports or other in stage_nets:
                    continue
                reached.add(other)
                waiting.append(other)
    return found


def side_groups(states, pin, side, groups):
    """Participating groups of each device type for one side state, as {kind: [group name]}."""
    vdd = states["vdd"]
    vectors = {tuple(sorted(row["inputs"].items())): row for row in states["vectors"]}
    rows = []
    for level in (0, 1):
        key = tuple(sorted(dict(side, **{pin: level}).items()))
        if key not in vectors:
            raise ParticipationError(f"{states['cell']}: no DC state for {dict(key)}")
        rows.append(vectors[key]["nodes"])
    ports = set(states["inputs"]) | set(states["outputs"]) | set(SUPPLIES)
    taking_part = participating(states["devices"], ports, states["outputs"], rows[0], rows[1], vdd)
    result = {"nfet": [], "pfet": []}
    for name, members in groups.items():
        inside = [member in taking_part for member in members]
        if any(inside):
            result[states["devices"][members[0]]["kind"]].append(name)
    return result
