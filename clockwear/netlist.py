import re
from collections import Counter
from dataclasses import dataclass, field

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    @property
    def kind(self):
        if "nfet" in self.model:
            return "nfet"
        if "pfet" in self.model:
            return "pfet"
        raise NetlistError(f"{self.name}: unknown device model {self.model}")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name}: no device {name}")

    @property
    def nets(self):
        nets = set(self.ports)
        for device in self.devices:
            nets.update((device.drain, device.gate, device.source, device.bulk))
        return nets


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text, only=None):
    subckts = {}
    current = None
    skipping = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or skipping:
                raise NetlistError(f"nested .subckt in {words[1]}")
            if only is not None and words[1] != only:
                skipping = True
                continue
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
            continue
        if skipping:
            skipping = head != ".ends"
            continue
        if current is None:
            continue
        if head == ".ends":
            subckts[current.name] = current
            current = None
            continue
        current.lines.append(line)
        if head.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(nodes) != 5:
                raise NetlistError(f"{current.name}: cannot read device line {line!r}")
            drain, gate, source, bulk, model = nodes
            current.devices.append(Device(words[0], drain, gate, source, bulk, model, params))
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{current.name}: cannot read capacitor line {line!r}")
            current.capacitors.append((words[1], words[2], spice_number(words[3])))
        elif head.startswith("v"):
            if len(words) != 4:
                raise NetlistError(f"{current.name}: cannot read source line {line!r}")
            current.sources.append((words[0], words[1], words[2], spice_number(words[3])))
        else:
            raise NetlistError(f"{current.name}: unexpected line {line!r}")
    if current is not None:
        raise NetlistError(f"{current.name}: no .ends")
    return subckts


def read_subckt(path, name):
    with open(path) as handle:
        subckts = parse_subckts(handle.read(), only=name)
    if name not in subckts:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return subckts[name]


def device_signature(device):
    # the kit writes w=650000u and Magic w=0.65; both are microns under the models' scale of 1e-6
    width = round(spice_number(device.params["w"]), 6)
    length = round(spice_number(device.params["l"]), 6)
    return (device.model, width, length, device.gate, frozenset((device.drain, device.source)), device.bulk)


def compare_devices(extracted, reference):
    """Differences in device count, type, size and connectivity, as readable lines."""
    problems = []
    if sorted(extracted.ports) != sorted(reference.ports):
        problems.append(f"ports {extracted.ports} against {reference.ports}")
    ours = Counter(device_signature(device) for device in extracted.devices)
    theirs = Counter(device_signature(device) for device in reference.devices)
    if len(extracted.devices) != len(reference.devices):
        problems.append(f"{len(extracted.devices)} devices against {len(reference.devices)}")
    for signature in sorted(set(ours) | set(theirs), key=str):
        if ours[signature] != theirs[signature]:
            model, width, length, gate, channel, bulk = signature
            problems.append(
                f"{model} w={width} l={length} gate {gate} channel {'/'.join(sorted(channel))} bulk {bulk}: "
                f"{ours[signature]} extracted, {theirs[signature]} in the kit")
    return problems
