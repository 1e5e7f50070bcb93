from dataclasses import dataclass, field
from pathlib import Path

from ..schema import Mapping, Number, SchemaError, Table, Text
from .card import read_table
from .stress import FIRST_STEP_S


class UseError(Exception):
    pass


STRESS_KEYS = ("frequency_hz", "frequency_reason", "probability")
SHIFT = Number(minimum=0, name="a shift in V")
# an ageing run starts its log time grid at FIRST_STEP_S, so an age must be longer
USE = Table({
    "temperature_c": Number(), "vdd_v": Number(above=0), "age_s": Number(above=FIRST_STEP_S, name="an age in s"),
    "frequency_hz": Number(above=0), "frequency_reason": Text(),
    "probability": Mapping(Number(minimum=0, maximum=1, name="a probability")),
    "shift_v": Table({"nfet": SHIFT, "pfet": SHIFT, "device": Mapping(SHIFT)}, optional=("nfet", "pfet", "device")),
}, optional=(*STRESS_KEYS, "shift_v"))


@dataclass(frozen=True)
class Use:
    name: str
    temperature_c: float
    vdd_v: float
    age_s: float
    frequency_hz: float = None
    probability: dict = field(default_factory=dict)
    default_probability: float = 0.5
    shift_by_type: dict = None
    shift_by_device: dict = None
    path: str = field(default="", compare=False)

    @property
    def direct(self):
        return self.shift_by_type is not None

    @property
    def where(self):
        return self.path or self.name

    def input_probability(self, pin):
        return self.probability.get(pin, self.default_probability)

    def direct_shift(self, device, kind):
        if device in self.shift_by_device:
            return self.shift_by_device[device]
        return self.shift_by_type.get(kind, 0.0)


def use_from_data(data, name, path=None):
    try:
        USE.check(data, "")
        stress = [key for key in STRESS_KEYS if key in data]
        if "shift_v" in data and stress:
            raise SchemaError(f"{stress[0]}: a use states shifts or a stress, not both")
        if "shift_v" not in data:
            for key in ("frequency_hz", "frequency_reason"):
                if key not in data:
                    raise SchemaError(f"{key}: missing; a use without shift_v states a stress by frequency_hz "
                                      f"and its frequency_reason")
    except SchemaError as error:
        raise UseError(f"{path or name}: {error}") from None

    common = dict(name=name, path=path or "", temperature_c=float(data["temperature_c"]),
                  vdd_v=float(data["vdd_v"]), age_s=float(data["age_s"]))
    if "shift_v" in data:
        stated = dict(data["shift_v"])
        devices = stated.pop("device", {})
        return Use(**common, shift_by_type={kind: float(value) for kind, value in stated.items()},
                   shift_by_device={device: float(value) for device, value in devices.items()})
    probability = dict(data.get("probability", {}))
    default = float(probability.pop("default", 0.5))
    return Use(**common, frequency_hz=float(data["frequency_hz"]),
               probability={pin: float(value) for pin, value in probability.items()}, default_probability=default)


def read_use(path):
    return use_from_data(read_table(path, UseError, "use profile"), Path(path).stem, str(path))
