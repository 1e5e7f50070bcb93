from dataclasses import dataclass, field
from pathlib import Path

from .card import finite, read_table, refuse_unknown, table, text
from .stress import FIRST_STEP_S


class UseError(Exception):
    pass


STRESS_KEYS = ("frequency_hz", "frequency_reason", "probability")
KEYS = ("temperature_c", "vdd_v", "age_s", *STRESS_KEYS, "shift_v")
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


def positive(value, place, unit, expected):
    number = finite(value, place, UseError, expected)
    if number <= 0:
        raise UseError(f"{place}: {value} {unit} is not positive")
    return number


def age(value, where):
    place = f"{where}: age_s"
    number = finite(value, place, UseError, "a number of seconds")
    if number <= 0:
        raise UseError(f"{place}: {value} s is not an age; age_s must be a positive number of seconds")
    if number <= FIRST_STEP_S:
        raise UseError(f"{place}: {value} s is not longer than the first step of the ageing time grid, "
                       f"{FIRST_STEP_S} s")
    return number


def probability_value(value, place):
    number = finite(value, place, UseError, "a number from 0 to 1")
    if not 0 <= number <= 1:
        raise UseError(f"{place}: {value} lies outside 0 to 1")
    return number


def shift_value(value, place):
    number = finite(value, place, UseError, "a number of volts")
    if number < 0:
        raise UseError(f"{place}: {value} V is negative; a shift must be 0 V or more")
    return number


def direct_shifts(data, where):
    stated = table(data["shift_v"], f"{where}: shift_v", UseError)
    refuse_unknown(stated, (*TYPES, "device"), f"{where}: [shift_v] ", UseError)
    devices = table(stated.pop("device", {}), f"{where}: [shift_v] device", UseError)
    by_type = {kind: shift_value(value, f"{where}: [shift_v] {kind}") for kind, value in stated.items()}
    by_device = {device: shift_value(value, f"{where}: [shift_v.device] {device}")
                 for device, value in devices.items()}
    return by_type, by_device


def input_probabilities(data, where):
    stated = table(data.get("probability", {}), f"{where}: probability", UseError)
    default = probability_value(stated.pop("default", 0.5), f"{where}: [probability] default")
    return default, {pin: probability_value(value, f"{where}: [probability] {pin}") for pin, value in stated.items()}


def use_from_data(data, name, path=None):
    where = path or name
    refuse_unknown(data, KEYS, f"{where}: ", UseError)
    for key in ("temperature_c", "vdd_v", "age_s"):
        if key not in data:
            raise UseError(f"{where}: no {key}")
    common = dict(
        name=name, path=path or "",
        temperature_c=finite(data["temperature_c"], f"{where}: temperature_c", UseError,
                             "a finite number of degrees C"),
        vdd_v=positive(data["vdd_v"], f"{where}: vdd_v", "V", "a number of volts"),
        age_s=age(data["age_s"], where))

    if "shift_v" in data:
        for key in STRESS_KEYS:
            if key in data:
                raise UseError(f"{where}: {key}: a use states shifts or a stress, not both")
        by_type, by_device = direct_shifts(data, where)
        return Use(**common, shift_by_type=by_type, shift_by_device=by_device)

    if "frequency_hz" not in data:
        raise UseError(f"{where}: no frequency_hz and no shift_v")
    frequency = positive(data["frequency_hz"], f"{where}: frequency_hz", "Hz", "a number of hertz")
    if "frequency_reason" not in data:
        raise UseError(f"{where}: no frequency_reason; frequency_hz needs a frequency_reason")
    if not text(data["frequency_reason"], f"{where}: frequency_reason", UseError).strip():
        raise UseError(f"{where}: frequency_reason: empty; frequency_hz needs a frequency_reason")
    default, probability = input_probabilities(data, where)
    return Use(**common, frequency_hz=frequency, probability=probability, default_probability=default)


def read_use(path):
    return use_from_data(read_table(path, UseError, "use profile"), Path(path).stem, str(path))
