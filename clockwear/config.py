import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path

from .schema import Entries, Flag, Items, Mapping, Number, SchemaError, Table, Text


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_corner: str
    characterise: bool = True
    # cells whose own kit median misses; each stands in signoff/pending with its figure
    left_out: tuple = ()


@dataclass(frozen=True)
class AgedCorner:
    name: str
    base: str
    use: str
    # cells whose aged tables miss signoff's direct runs
    left_out: tuple = ()


TEXT = Text()
TEXTS = Items(Text(), distinct=True)
POSITIVE = Number(above=0)
NOT_NEGATIVE = Number(minimum=0)
PERCENT = Number(above=0, below=100)
POSITIVES = Items(POSITIVE)

KIT = {key: TEXT for key in ("library", "models", "magicrc", "liberty", "spice", "mag", "verilog", "primitives",
                             "lef")}
CORNER = {"name": TEXT, "process": TEXT, "vdd": POSITIVE, "temp": Number(above=-273.15), "kit_corner": TEXT,
          "characterise": Flag(), "left_out": Items(Text(), empty=True, distinct=True)}
AGED = {"name": TEXT, "base": TEXT, "use": TEXT, "left_out": Items(Text(), empty=True, distinct=True)}
FIT = {
    "card": TEXT, "overdrives_v": POSITIVES, "start_s": POSITIVE, "end_s": POSITIVE,
    "points_per_decade": Number(minimum=1, integer=True), "discharge_s": Items(POSITIVE, length=2),
    "discharge_points_per_decade": Number(minimum=1, integer=True), "noise_mv": NOT_NEGATIVE,
    "discharge_noise": NOT_NEGATIVE, "seed": Number(minimum=0, integer=True), "paper_use_overdrive_v": POSITIVE,
    "sky130_use": Table({"corner": TEXT, "cell": TEXT, "device": TEXT}), "report_times_s": POSITIVES,
    "lifetime_shift_mv": POSITIVE, "lifetime_search_s": POSITIVE,
}
GRID = {"extra_slew_ns": Items(POSITIVE, empty=True, distinct=True), "probe_limit_pct": PERCENT,
        "probe_limit_ps": POSITIVE, "base_limit_pct": PERCENT, "base_limit_ps": POSITIVE,
        "screen_margin": Number(minimum=1), "probe_rounds": Number(minimum=1, integer=True)}
SHIFT = {"levels_v": Items(NOT_NEGATIVE, length=3, distinct=True), "finger_spread_v": NOT_NEGATIVE,
         "zero_limit_pct": PERCENT, "zero_limit_ps": POSITIVE,
         "added_loads": Mapping(Mapping(Items(POSITIVE, distinct=True)))}
VALIDATION = {"unseen": TEXT, "review_draws": TEXT, "pending": TEXT, "limit_pct": PERCENT, "limit_ps": POSITIVE}
MEASURE = {"settle_pct": PERCENT, "options": TEXT, "op_options": TEXT, "gmin": POSITIVE,
           "print_fraction": Number(above=0, below=1), "input_delay_ns": POSITIVE, "sizing_resistance_kohm": POSITIVE,
           "parasitic_ff": NOT_NEGATIVE, "settle_constants": POSITIVE}
LEAKAGE = {"reference_gmin": POSITIVE, "relative_limit_pct": PERCENT, "floor_pw": POSITIVE}
SUBSET = {"relative_limit": Number(above=0, below=1), "aged_cell": TEXT, "aged_nfet_v": NOT_NEGATIVE,
          "aged_pfet_v": NOT_NEGATIVE}
POOL = {"workers": Number(minimum=0, integer=True), "points_per_deck": Number(minimum=1, integer=True)}
RING = {"profiles": TEXTS, "listed": Items(Text(), empty=True, distinct=True), "settle_periods": Number(minimum=1, integer=True),
        "measured_periods": Number(minimum=2, integer=True), "stop_margin": Number(above=1),
        "stopped_periods": POSITIVE, "spread_limit_pct": PERCENT, "print_divider": Number(minimum=1, integer=True),
        "repeat_limit_pct": PERCENT, "laps": Number(minimum=1, integer=True), "sta_limit_pct": PERCENT,
        "gate_limit_pct": PERCENT, "stopped_limit_pct": PERCENT, "trend_per_decade": Number(minimum=1, integer=True)}

CONFIGURATION = Table({
    "kit": Table(KIT),
    "build": Table({"dir": TEXT}),
    "cells": Table({"extracted": TEXTS, "characterised": TEXTS}),
    "corner": Entries(Table(CORNER, optional=("characterise", "left_out"))),
    "aged": Entries(Table(AGED, optional=("left_out",))),
    "ageing": Table({"cards": Items(Text(), empty=True, distinct=True)}),
    "fit": Table(FIT),
    "grid": Table(GRID),
    "shift": Table(SHIFT, optional=("added_loads",)),
    "validation": Table(VALIDATION),
    "report": Table({"kit_median_limit_pct": PERCENT}),
    "measure": Table(MEASURE),
    "leakage": Table(LEAKAGE),
    "subset": Table(SUBSET),
    "pool": Table(POOL),
    "ring": Table(RING, optional=("listed",)),
}, optional=("build", "aged", "ageing", "fit", "subset", "ring"))

# the temperature and supply that a corner's name states, as in tt_025C_1v80 and ss_n40C_1v60
NAMED_TEMP = re.compile(r"(?:^|_)(n?)(\d+)C(?=_|$)")
NAMED_VDD = re.compile(r"(?:^|_)(\d+)v(\d+)(?=_|$)")
PROCESSES = ("tt", "ff", "ss", "sf", "fs")


def named_operating(name):
    """(process, temp, vdd) that a corner name states; None where it states nothing."""
    first = name.split("_", 1)[0]
    temp = NAMED_TEMP.search(name)
    vdd = NAMED_VDD.search(name)
    return (first if first in PROCESSES else None,
            (-1 if temp.group(1) else 1) * float(temp.group(2)) if temp else None,
            float(f"{vdd.group(1)}.{vdd.group(2)}") if vdd else None)


def same(first, second):
    return math.isclose(float(first), float(second), rel_tol=1e-12, abs_tol=1e-12)


def expand(text, **fields):
    text = text.format(**fields) if fields else text
    if "$PDK_ROOT" in text and "PDK_ROOT" not in os.environ:
        raise ConfigError("PDK_ROOT is not set")
    return os.path.expandvars(text)


class Config:
    def __init__(self, path="clockwear.toml"):
        self.path = Path(path)
        if not self.path.is_file():
            raise ConfigError(f"no configuration at {self.path}")
        try:
            with open(self.path, "rb") as handle:
                self.data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{self.path}: not a readable TOML file: {error}") from None
        try:
            CONFIGURATION.check(self.data, "")
        except SchemaError as error:
            raise ConfigError(f"{self.path}: {error}") from None
        self.root = self.path.resolve().parent
        self.kit = self.data["kit"]
        self.cells = list(self.data["cells"]["characterised"])
        self.extracted_cells = list(self.data["cells"]["extracted"])
        self.corners = [Corner(**entry) for entry in self.data["corner"]]
        self.grid = self.data["grid"]
        self.measure = self.data["measure"]
        self.pool = self.data["pool"]
        self.aged = [AgedCorner(**entry) for entry in self.data.get("aged", [])]
        self.ageing = self.data.get("ageing", {})
        self.fit = self.data.get("fit", {})
        self.report = self.data["report"]
        self.shift = self.data["shift"]
        self.validation = self.data["validation"]
        self.subset = self.data.get("subset", {})
        self.ring = self.data.get("ring", {})
        missing = set(self.cells) - set(self.extracted_cells)
        if missing:
            raise ConfigError(f"characterised cells not extracted: {sorted(missing)}")
        for corner in self.corners + self.aged:
            stray = set(corner.left_out) - set(self.cells)
            if stray:
                raise ConfigError(f"{self.path}: corner {corner.name} leaves out cells that are not characterised: "
                                  f"{sorted(stray)}")
        self.build = self.root / self.data.get("build", {}).get("dir", "build")
        names = [corner.name for corner in self.corners] + [corner.name for corner in self.aged]
        if len(set(names)) != len(names):
            raise ConfigError(f"{self.path}: a corner name is used twice in {names}")
        fresh = {corner.name for corner in self.corners}
        for aged in self.aged:
            if aged.base not in fresh:
                raise ConfigError(f"{self.path}: aged corner {aged.name} is based on unknown corner {aged.base}")
        for corner in self.corners:
            self._check_name(corner.name, corner)
        for aged in self.aged:
            self._check_name(aged.name, self.corner(aged.base))
        stray = set(self.shift.get("added_loads", {})) - set(self.extracted_cells)
        if stray:
            raise ConfigError(f"{self.path}: [shift.added_loads] {sorted(stray)[0]}: not a configured cell")
        for key in ("options", "op_options"):
            if "gmin" in self.measure[key].lower():
                raise ConfigError(f"{self.path}: [measure] {key} sets gmin; [measure] gmin is its one place")
        if "klu" in self.measure["op_options"].lower().split():
            raise ConfigError(f"{self.path}: [measure] op_options selects KLU, whose supply currents at the "
                              f"operating point miss Kirchhoff's current law at a small gmin")
        self.probe_limits = self._limits("probe")
        self.base_limits = self._limits("base")
        if self.base_limits[0] >= self.probe_limits[0] or self.base_limits[1] >= self.probe_limits[1]:
            raise ConfigError(f"{self.path}: the base corners' screen bound {self.base_limits} leaves no share of "
                              f"the probe bound {self.probe_limits} in percent and in ps")

    def _check_name(self, name, corner):
        """A corner whose name states a process, temperature or supply must have them in its keys."""
        process, temp, vdd = named_operating(name)
        if process is not None and process != corner.process:
            raise ConfigError(f"{self.path}: corner {name} states process {process} in its name, and its keys give "
                              f"{corner.process}")
        for key, named, value in (("temp", temp, corner.temp), ("vdd", vdd, corner.vdd)):
            if named is not None and not same(named, value):
                raise ConfigError(f"{self.path}: corner {name} states {key} {named:g} in its name, and its keys "
                                  f"give {value:g}")

    def recorded(self, name):
        """What a states or tables file records of the corner that it was made at."""
        corner = self.corner(name) if name in {fresh.name for fresh in self.corners} else \
            self.operating(self.aged_corner(name))
        return {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}

    def check_recorded(self, data, name, path):
        """Refuse a file that was made at another corner than the configuration's of this name."""
        wanted = self.recorded(name)
        if not isinstance(data, dict):
            raise ConfigError(f"{path}: not a table of results")
        for key, value in wanted.items():
            if key not in data:
                raise ConfigError(f"{path}: records no {key}, so the corner it was made at is unknown; "
                                  f"run its step again")
            found = data[key]
            if key in ("corner", "process"):
                equal = found == value
            else:
                equal = not isinstance(found, bool) and isinstance(found, (int, float)) and same(found, value)
            if not equal:
                raise ConfigError(f"{path}: made at {key} {found!r}, and corner {name} of {self.path} has "
                                  f"{value!r}; run its step again")
        return data

    def read_record(self, path, name):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ConfigError(f"no file at {path}; run its step first") from None
        except json.JSONDecodeError as error:
            raise ConfigError(f"{path}: not readable JSON ({error})") from None
        return self.check_recorded(data, name, path)

    def read_states(self, name, cell):
        return self.read_record(self.states(name, cell), name)

    def read_tables(self, name, cell):
        return self.read_record(self.tables(name, cell), name)

    def read_aged_tables(self, name, cell):
        return self.read_record(self.aged_tables(name, cell), name)

    def _limits(self, prefix):
        """(percent, ps) of one screen bound in [grid]."""
        return float(self.grid[f"{prefix}_limit_pct"]), float(self.grid[f"{prefix}_limit_ps"])

    def deck_options(self, gmin=None, operating_point=False):
        """The .option line of a deck: the transient or the operating-point options, and the junction
        conductance gmin."""
        options = self.measure["op_options" if operating_point else "options"]
        return f"{options} gmin={self.measure['gmin'] if gmin is None else gmin:g}"

    def screen_limits(self, corner):
        """The between-point screen's bound at one fresh corner, (percent, ps).

        A corner that aged corners are built on keeps room for the shift difference in the specification's
        bound, so its screen uses the tighter base bound.
        """
        if corner not in {fresh.name for fresh in self.corners}:
            raise ConfigError(f"unknown corner {corner}")
        if corner in {aged.base for aged in self.aged}:
            return self.base_limits
        return self.probe_limits

    @property
    def characterised_corners(self):
        return [corner for corner in self.corners if corner.characterise]

    def aged_corner(self, name):
        for corner in self.aged:
            if corner.name == name:
                return corner
        raise ConfigError(f"unknown aged corner {name}")

    def operating(self, aged):
        """The process, supply and temperature of an aged corner's base, under the aged corner's name."""
        return replace(self.corner(aged.base), name=aged.name, characterise=False,
                       left_out=tuple(aged.left_out))

    def project_path(self, text):
        path = Path(expand(text))
        return path if path.is_absolute() else self.root / path

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"unknown corner {name}")

    def kit_path(self, key, **fields):
        return Path(expand(self.kit[key], **fields))

    @property
    def models(self):
        return self.kit_path("models")

    @property
    def processes(self):
        return sorted({corner.process for corner in self.corners})

    @property
    def model_subset(self):
        return self.build / "models"

    @cached_property
    def deck_models(self):
        """The model library that the decks load: the kit's sections with only the devices of the netlists.

        signoff and the equivalence check load the kit's whole library.
        """
        from .subset import checked_subset
        return checked_subset(self.model_subset, self.models, self.processes)

    def netlist(self, corner, cell):
        return self.build / "netlists" / corner / f"{cell}.spice"

    def states(self, corner, cell):
        return self.build / "states" / corner / f"{cell}.json"

    def arcs(self, cell):
        return self.build / "arcs" / f"{cell}.json"

    def tables(self, corner, cell):
        return self.build / "tables" / corner / f"{cell}.json"

    def source_netlist(self, corner, cell):
        return self.build / "sources" / corner / f"{cell}.spice"

    def differences(self, corner, cell):
        return self.build / "differences" / corner / f"{cell}.json"

    def aged_tables(self, corner, cell):
        return self.build / "aged" / corner / f"{cell}.json"

    @property
    def shift_corners(self):
        """Fresh corners that an aged corner is based on, in the order of the configuration."""
        bases = {aged.base for aged in self.aged}
        return [corner for corner in self.corners if corner.name in bases]

    def shifts(self, corner, cell):
        return self.build / "shifts" / corner / f"{cell}.json"

    @property
    def verilog(self):
        return self.build / "verilog" / f"{self.kit['library']}.v"

    def liberty(self, corner):
        return self.build / "lib" / corner / f"{self.kit['library']}__{corner}.lib"
