import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..schema import Mapping, Number, SchemaError, Table, Text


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
RANGES = {
    "time exponent": Number(above=0, name="a time exponent"),
    "time constant": Number(above=0, name="a time constant"),
    "voltage exponent": Number(minimum=0, name="a voltage exponent"),
    "overdrive slope": Number(minimum=0, name="an overdrive slope"),
    "prefactor": Number(minimum=0, name="a prefactor"),
}
DEVICES = ("nfet", "pfet")
CARD = Table({"law": Text(), "mechanism": Text(), "device": Text(), "temperature_c": Number(),
              "tox_nm": Number(above=0), "source": Text(),
              "parameters": Mapping(Table({"value": Number(), "unit": Text()}))},
             optional=("mechanism", "source"))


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


def listed(names):
    return ", ".join(sorted(names))


def card_from_data(data, name, path=None):
    try:
        CARD.check(data, "")
        law, device, stated = data["law"], data["device"], data["parameters"]
        if law not in LAWS:
            raise SchemaError(f"law: unknown law {law!r}; the laws are {listed(LAWS)}")
        if device not in DEVICES:
            raise SchemaError(f"device: {device!r} is not a device type; the types are {listed(DEVICES)}")
        wanted = LAWS[law]
        for key in stated:
            if key not in wanted:
                raise SchemaError(f"[parameters] {key}: not a parameter of law {law}; its parameters are "
                                  f"{', '.join(wanted)}")
        parameters = {}
        for key, (units, role) in wanted.items():
            if key not in stated:
                raise SchemaError(f"[parameters] {key}: missing; law {law} needs {', '.join(wanted)}")
            unit = stated[key]["unit"]
            if unit not in units:
                raise SchemaError(f"[parameters] {key}.unit: {unit!r} is not allowed; the units are "
                                  f"{listed(units)}")
            parameters[key] = RANGES[role].check(stated[key]["value"], f"[parameters] {key}.value") * units[unit]
    except SchemaError as error:
        raise CardError(f"{path or name}: {error}") from None

    return Card(name=name, law=law, mechanism=data.get("mechanism", ""), device=device,
                temperature_c=float(data["temperature_c"]), tox_nm=float(data["tox_nm"]), parameters=parameters,
                source=data.get("source", ""), path=path or "")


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
