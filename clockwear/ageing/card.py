import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class CardError(Exception):
    pass


# shift-valued parameters are stated for Vgov in V and t in s
SHIFT = {"mV": 1e-3, "V": 1.0}
PURE = {"1": 1.0}
TIME = {"s": 1.0, "ms": 1e-3, "us": 1e-6}

# units and role of every parameter of a law
LAWS = {
    "power": {"A": (SHIFT, "prefactor"), "m": (PURE, "voltage exponent"), "n": (PURE, "time exponent")},
    "as-grown-generation": {
        "g1": (SHIFT, "prefactor"), "m1": (PURE, "voltage exponent"), "n1": (PURE, "time exponent"),
        "g2": (SHIFT, "prefactor"), "m2": (PURE, "voltage exponent"), "n2": (PURE, "time exponent"),
        "p1": (SHIFT, "prefactor"), "p2": ({"1/V": 1.0}, "overdrive slope"), "tau": (TIME, "time constant"),
        "gamma": (PURE, "time exponent"),
        "B": ({"s^-beta": 1.0}, "prefactor"), "beta": (PURE, "time exponent"),
    },
}
ABOVE_ZERO = ("above 0", lambda value: value > 0)
ZERO_OR_ABOVE = ("0 or above", lambda value: value >= 0)
RANGES = {
    "time exponent": ABOVE_ZERO,
    "time constant": ABOVE_ZERO,
    "voltage exponent": ZERO_OR_ABOVE,
    "overdrive slope": ZERO_OR_ABOVE,
    "prefactor": ZERO_OR_ABOVE,
}
DEVICES = ("nfet", "pfet")
KEYS = ("law", "mechanism", "device", "temperature_c", "tox_nm", "source", "parameters")
REQUIRED = ("law", "device", "temperature_c", "tox_nm", "parameters")
ENTRY = ("value", "unit")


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
    path: str = field(default="", compare=False)


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def shown(value):
    if isinstance(value, bool):
        return f"the bool {str(value).lower()}"
    if isinstance(value, str):
        return f"the string {value!r}"
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    return str(value)


def listed(names):
    return ", ".join(sorted(names))


def refuse_unknown(data, known, place, error):
    for key in data:
        if key not in known:
            raise error(f"{place}{key}: unknown key; the keys are {listed(known)}")


def finite(value, place, error, expected="a finite number"):
    if not is_number(value):
        raise error(f"{place}: expected {expected}, not {shown(value)}")
    return float(value)


def text(value, place, error):
    if not isinstance(value, str):
        raise error(f"{place}: expected a string, not {shown(value)}")
    return value


def table(value, place, error):
    if not isinstance(value, dict):
        raise error(f"{place}: expected a table, not {shown(value)}")
    return dict(value)


def parameter(entry, key, units, role, where):
    place = f"{where}: [parameters] {key}"
    if not isinstance(entry, dict):
        raise CardError(f"{place}: expected an inline table {{ value = ..., unit = ... }}, not {shown(entry)}")
    refuse_unknown(entry, ENTRY, f"{place}.", CardError)
    for part in ENTRY:
        if part not in entry:
            raise CardError(f"{place}: no {part}; write {key} = {{ value = ..., unit = ... }}")
    unit = text(entry["unit"], f"{place}.unit", CardError)
    if unit not in units:
        raise CardError(f"{place}: unit {unit!r} is not allowed; the units are {listed(units)}")
    value = finite(entry["value"], f"{place}.value", CardError)
    bound, holds = RANGES[role]
    if not holds(value):
        raise CardError(f"{place}: {entry['value']} lies outside the range of a {role}, {bound}")
    return value * units[unit]


def card_from_data(data, name, path=None):
    where = path or name
    refuse_unknown(data, KEYS, f"{where}: ", CardError)
    for key in REQUIRED:
        if key not in data:
            raise CardError(f"{where}: no {key}")
    law = text(data["law"], f"{where}: law", CardError)
    if law not in LAWS:
        raise CardError(f"{where}: law: unknown law {law!r}; the laws are {listed(LAWS)}")
    device = text(data["device"], f"{where}: device", CardError)
    if device not in DEVICES:
        raise CardError(f"{where}: device: {device!r} is not a device type; the types are {listed(DEVICES)}")
    tox = finite(data["tox_nm"], f"{where}: tox_nm", CardError, "a number of nanometres")
    if tox <= 0:
        raise CardError(f"{where}: tox_nm: {data['tox_nm']} nm is not positive")
    temperature = finite(data["temperature_c"], f"{where}: temperature_c", CardError, "a finite number of degrees C")
    mechanism = text(data.get("mechanism", ""), f"{where}: mechanism", CardError)
    source = text(data.get("source", ""), f"{where}: source", CardError)

    stated = table(data["parameters"], f"{where}: parameters", CardError)
    wanted = LAWS[law]
    for key in stated:
        if key not in wanted:
            raise CardError(f"{where}: [parameters] {key}: not a parameter of law {law}; "
                            f"its parameters are {', '.join(wanted)}")
    for key in wanted:
        if key not in stated:
            raise CardError(f"{where}: [parameters] {key}: missing; law {law} needs {', '.join(wanted)}")
    parameters = {key: parameter(stated[key], key, units, role, where) for key, (units, role) in wanted.items()}

    return Card(name=name, law=law, mechanism=mechanism, device=device, temperature_c=temperature, tox_nm=tox,
                parameters=parameters, source=source, path=path or "")


def read_table(path, error, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"no {what} at {path}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not a readable {what}: {problem}") from None


def read_card(path):
    return card_from_data(read_table(path, CardError, "model card"), Path(path).stem, str(path))
