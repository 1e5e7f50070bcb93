import json
from dataclasses import dataclass
from pathlib import Path

from ..ageing.card import read_table
from ..schema import Items, Mapping, Number, SchemaError, Table, Text
from .model import Ring, RingError

MODES = ("oscillating", "stopped")
# device classes of a ring, by the pin that gates them, for stated shifts and the report
CLASSES = ("enable_nfet", "enable_pfet", "ring_nfet", "ring_pfet", "buffer_nfet", "buffer_pfet")
SHIFT = Number(minimum=0, name="a shift in V")
STRESS_KEYS = ("mode", "cards", "ages")
PROFILE = Table({
    "cell": Text(), "stages": Number(minimum=3, integer=True, name="an odd integer"), "enable_pin": Text(),
    "wire_pf": Number(minimum=0, name="a capacitance in pF"), "buffer": Text(),
    "buffer_load_pf": Number(minimum=0, name="a capacitance in pF"), "corner": Text(), "mode": Text(),
    "cards": Items(Text(), distinct=True), "ages": Mapping(Number(above=0, name="an age in s")),
    "shifts_v": Table({"nfet": SHIFT, "pfet": SHIFT, **{name: SHIFT for name in CLASSES}, "device": Mapping(SHIFT)},
                      optional=("nfet", "pfet", *CLASSES, "device")),
}, optional=(*STRESS_KEYS, "shifts_v"))


@dataclass(frozen=True)
class Profile:
    """A ring profile as written: the ring, and its stress by mode, cards and ages or its stated shifts."""
    name: str
    path: str
    cell: str
    stages: int
    enable_pin: str
    wire_pf: float
    buffer: str
    buffer_load_pf: float
    corner: str
    mode: str = None
    cards: tuple = ()
    ages: tuple = ()
    shifts_v: dict = None

    @property
    def stated(self):
        return self.shifts_v is not None


def profile_from_data(data, name, path=None):
    where = path or name
    try:
        PROFILE.check(data, "")
        if data["stages"] % 2 == 0:
            raise SchemaError(f"stages: {data['stages']} is even, and a ring of inverting stages needs an odd count")
        stress = [key for key in STRESS_KEYS if key in data]
        if "shifts_v" in data:
            if stress:
                raise SchemaError(f"{stress[0]}: a profile states shifts_v or a stress, not both")
        else:
            for key in STRESS_KEYS:
                if key not in data:
                    raise SchemaError(f"{key}: missing; a profile without shifts_v states a stress by mode, cards "
                                      f"and ages")
            if data["mode"] not in MODES:
                raise SchemaError(f"mode: {data['mode']!r} is not a mode; the modes are {', '.join(MODES)}")
            if not data["ages"]:
                raise SchemaError("[ages]: no age is named")
            if "fresh" in data["ages"]:
                raise SchemaError("[ages] fresh: the name of the unaged ring, which no age may take")
    except SchemaError as error:
        raise RingError(f"{where}: {error}") from None
    common = {key: data[key] for key in ("cell", "stages", "enable_pin", "buffer", "corner")}
    common.update(wire_pf=float(data["wire_pf"]), buffer_load_pf=float(data["buffer_load_pf"]))
    if "shifts_v" in data:
        stated = dict(data["shifts_v"])
        stated["device"] = {device: float(value) for device, value in stated.get("device", {}).items()}
        return Profile(name=name, path=path or "", **common,
                       shifts_v={key: value if key == "device" else float(value) for key, value in stated.items()})
    return Profile(name=name, path=path or "", **common, mode=data["mode"], cards=tuple(data["cards"]),
                   ages=tuple((age, float(seconds)) for age, seconds in data["ages"].items()))


def read_profile(path):
    return profile_from_data(read_table(path, RingError, "ring profile"), Path(path).stem, str(path))


def single_output(arcs, where):
    outputs = list(arcs["outputs"])
    if len(outputs) != 1:
        raise RingError(f"{where}: cell {arcs['cell']} has {len(outputs)} outputs, and a ring stage needs one")
    return outputs[0], arcs["outputs"][outputs[0]]


def ring_arc(arcs, pin, where, key):
    """(output, run level of the other pin or None) of the negative-unate arc from pin; one side state at most."""
    output, entry = single_output(arcs, where)
    groups = [group for group in entry["groups"] if group["related_pin"] == pin]
    if len(groups) != 1 or groups[0]["timing_sense"] != "negative_unate":
        senses = [group["timing_sense"] for group in groups]
        raise RingError(f"{where}: {key}: the arc from {pin} to {output} of {arcs['cell']} is {senses or 'missing'}, "
                        f"and a ring needs one inverting arc")
    sides = groups[0]["side_states"]
    if len(sides) != 1:
        raise RingError(f"{where}: {key}: {arcs['cell']} pin {pin} has {len(sides)} side states, and a ring stage "
                        f"needs exactly one")
    return output, sides[0]


def resolve(config, profile):
    """The ring of a profile, checked against the configured cells, their arcs and the shift corners."""
    where = profile.path or profile.name
    for key, cell in (("cell", profile.cell), ("buffer", profile.buffer)):
        if cell not in config.cells:
            raise RingError(f"{where}: {key}: {cell} is not a characterised cell; the cells are "
                            f"{', '.join(config.cells)}")
    shift_corners = [corner.name for corner in config.shift_corners]
    if profile.corner not in shift_corners:
        raise RingError(f"{where}: corner: {profile.corner} has no shift runs; the corners with shift runs are "
                        f"{', '.join(shift_corners) or 'none'}")
    arcs = read_arcs(config, profile.cell, where)
    inputs = arcs["inputs"]
    if len(inputs) != 2:
        raise RingError(f"{where}: cell: {profile.cell} has inputs {inputs}, and a ring stage needs two")
    if profile.enable_pin not in inputs:
        raise RingError(f"{where}: enable_pin: {profile.enable_pin} is not an input of {profile.cell}; its inputs "
                        f"are {', '.join(inputs)}")
    ring_pin = next(pin for pin in inputs if pin != profile.enable_pin)
    output, side = ring_arc(arcs, ring_pin, where, "enable_pin")
    if set(side) != {profile.enable_pin}:
        raise RingError(f"{where}: enable_pin: the arc from {ring_pin} holds side state {side}")

    buffer_arcs = read_arcs(config, profile.buffer, where)
    if len(buffer_arcs["inputs"]) != 1:
        raise RingError(f"{where}: buffer: {profile.buffer} has inputs {buffer_arcs['inputs']}, and the buffer "
                        f"needs one")
    buffer_pin = buffer_arcs["inputs"][0]
    buffer_output, _ = ring_arc(buffer_arcs, buffer_pin, where, "buffer")
    return Ring(profile=profile.name, cell=profile.cell, stages=profile.stages, enable_pin=profile.enable_pin,
                ring_pin=ring_pin, output_pin=output, run_level=side[profile.enable_pin], wire_pf=profile.wire_pf,
                buffer=profile.buffer, buffer_pin=buffer_pin, buffer_output=buffer_output,
                buffer_load_pf=profile.buffer_load_pf, corner=profile.corner)


def read_arcs(config, cell, where):
    path = config.arcs(cell)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise RingError(f"{where}: no arcs of {cell} at {path}; run clockwear arcs first") from None
    except ValueError as error:
        raise RingError(f"{where}: {path} is not readable JSON ({error})") from None
