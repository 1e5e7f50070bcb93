from dataclasses import dataclass, field
from pathlib import Path

from .card import is_number, read_table


class UseError(Exception):
    pass


KEYS = {"temperature_c", "vdd_v", "age_s", "frequency_hz", "frequency_reason", "probability", "shift_v"}
TYPES = ("nfet", "pfet")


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

    @property
    def direct(self):
        return self.shift_by_type is not None

    def input_probability(self, pin):
        return self.probability.get(pin, self.default_probability)

    def direct_shift(self, device, kind):
        if device in self.shift_by_device:
            return self.shift_by_device[device]
        return self.shift_by_type.get(kind, 0.0)


def positive(value, what, name):
    if not is_number(value) or value <= 0:
        raise UseError(f"{name}: {what} must be a positive number, not {value!r}")
    return float(value)


def probability_value(value, what, name):
    if not is_number(value) or not 0 <= value <= 1:
        raise UseError(f"{name}: {what} must lie between 0 and 1, not {value!r}")
    return float(value)


def shift_value(value, what, name):
    if not is_number(value) or value < 0:
        raise UseError(f"{name}: shift of {what} must be a number of volts, zero or more, not {value!r}")
    return float(value)


def table(value, what, name):
    if not isinstance(value, dict):
        raise UseError(f"{name}: {what} must be a table, not {value!r}")
    return dict(value)


def use_from_data(data, name):
    unknown = set(data) - KEYS
    if unknown:
        raise UseError(f"{name}: unknown keys {sorted(unknown)}")
    for key in ("temperature_c", "vdd_v", "age_s"):
        if key not in data:
            raise UseError(f"{name}: no {key}")
    temperature = data["temperature_c"]
    if not is_number(temperature):
        raise UseError(f"{name}: temperature_c must be a finite number, not {temperature!r}")
    common = dict(name=name, temperature_c=float(temperature), vdd_v=positive(data["vdd_v"], "vdd_v", name),
                  age_s=positive(data["age_s"], "age_s", name))

    if "shift_v" in data:
        if "frequency_hz" in data or "probability" in data:
            raise UseError(f"{name}: a use states shifts or a stress, not both")
        stated = table(data["shift_v"], "shift_v", name)
        devices = table(stated.pop("device", {}), "shift_v.device", name)
        unknown = set(stated) - set(TYPES)
        if unknown:
            raise UseError(f"{name}: shift_v names {sorted(unknown)}; device types are {TYPES}")
        by_type = {kind: shift_value(value, kind, name) for kind, value in stated.items()}
        by_device = {device: shift_value(value, device, name) for device, value in devices.items()}
        return Use(**common, shift_by_type=by_type, shift_by_device=by_device)

    if "frequency_hz" not in data:
        raise UseError(f"{name}: no frequency_hz and no shift_v")
    reason = data.get("frequency_reason")
    if not isinstance(reason, str) or not reason.strip():
        raise UseError(f"{name}: frequency_hz needs a frequency_reason")
    stated = table(data.get("probability", {}), "probability", name)
    default = probability_value(stated.pop("default", 0.5), "default probability", name)
    probability = {pin: probability_value(value, f"probability of {pin}", name) for pin, value in stated.items()}
    return Use(**common, frequency_hz=positive(data["frequency_hz"], "frequency_hz", name),
               probability=probability, default_probability=default)


def read_use(path):
    return use_from_data(read_table(path, UseError, "use profile"), Path(path).stem)
