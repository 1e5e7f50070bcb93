import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class CardError(Exception):
    pass


# shift-valued parameters are stated for Vgov in V and t in s
SHIFT = {"mV": 1e-3, "V": 1.0}
PURE = {"1": 1.0}
TIME = {"s": 1.0, "ms": 1e-3, "us": 1e-6}

LAWS = {
    "power": {"A": SHIFT, "m": PURE, "n": PURE},
    "as-grown-generation": {
        "g1": SHIFT, "m1": PURE, "n1": PURE,
        "g2": SHIFT, "m2": PURE, "n2": PURE,
        "p1": SHIFT, "p2": {"1/V": 1.0}, "tau": TIME, "gamma": PURE,
        "B": {"s^-beta": 1.0}, "beta": PURE,
    },
}
DEVICES = ("nfet", "pfet")
KEYS = {"law", "mechanism", "device", "temperature_c", "tox_nm", "source", "parameters"}


@dataclass(frozen=True)
class Card:
    name: str
    law: str
    mechanism: str
    device: str
    temperature_c: float
    tox_nm: float
    parameters: dict
    source: str = ""


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def number(value, what):
    if not is_number(value):
        raise CardError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def card_from_data(data, name):
    unknown = set(data) - KEYS
    if unknown:
        raise CardError(f"{name}: unknown keys {sorted(unknown)}")
    for key in ("law", "device", "temperature_c", "tox_nm", "parameters"):
        if key not in data:
            raise CardError(f"{name}: no {key}")
    law = data["law"]
    if not isinstance(law, str) or law not in LAWS:
        raise CardError(f"{name}: unknown law {law!r}; known laws are {sorted(LAWS)}")
    device = data["device"]
    if not isinstance(device, str) or device not in DEVICES:
        raise CardError(f"{name}: device must be one of {DEVICES}, not {device!r}")
    tox = number(data["tox_nm"], f"{name}: tox_nm")
    if tox <= 0:
        raise CardError(f"{name}: tox_nm must be positive")

    stated = data["parameters"]
    if not isinstance(stated, dict):
        raise CardError(f"{name}: parameters must be a table")
    wanted = LAWS[law]
    missing = sorted(set(wanted) - set(stated))
    extra = sorted(set(stated) - set(wanted))
    if missing or extra:
        raise CardError(f"{name}: law {law} needs {sorted(wanted)}; missing {missing}, unknown {extra}")
    parameters = {}
    for key, units in wanted.items():
        entry = stated[key]
        if not isinstance(entry, dict) or "unit" not in entry:
            raise CardError(f"{name}: parameter {key} has no unit; write {key} = {{ value = ..., unit = ... }}")
        if set(entry) != {"value", "unit"}:
            raise CardError(f"{name}: parameter {key} must hold exactly value and unit")
        if entry["unit"] not in units:
            raise CardError(f"{name}: parameter {key} in {entry['unit']!r}; allowed units are {sorted(units)}")
        parameters[key] = number(entry["value"], f"{name}: {key}") * units[entry["unit"]]

    return Card(name=name, law=law, mechanism=str(data.get("mechanism", "")), device=device,
                temperature_c=number(data["temperature_c"], f"{name}: temperature_c"), tox_nm=tox,
                parameters=parameters, source=str(data.get("source", "")))


def read_table(path, error, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"no {what} at {path}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not a readable {what}: {problem}") from None


def read_card(path):
    return card_from_data(read_table(path, CardError, "model card"), Path(path).stem)
