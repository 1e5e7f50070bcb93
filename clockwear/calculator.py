import json
import math

from . import grid
from .grid import lagrange_weights
from .points import EDGES, QUANTITIES, SIDE_QUANTITIES, output_edge, pin_capacitance, side_label, slowest
from .difference import level_key
from .ageing.card import read_card
from .ageing.use import read_use
from .gates import check_gate_sources
from .states import netlist_digest

# a shift written as 0.16 by a use may arrive as 0.16000000000000003
RANGE_SLACK_V = 1e-12
OTHER_TYPE = {"nfet": "pfet", "pfet": "nfet"}


class CalculatorError(Exception):
    pass


def read_shifts(path, devices):
    """{device: dVth in V} from an age step's shifts file; every device of the cell, and only those."""
    try:
        data = json.loads(open(path).read())
        entries = data["devices"]
        shifts = {name: entry["dvth_v"] for name, entry in entries.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise CalculatorError(f"{path}: cannot read shifts ({type(error).__name__}: {error})") from None
    return checked_shifts(shifts, devices, path)


def checked_shifts(shifts, devices, where):
    unknown = sorted(set(shifts) - set(devices))
    if unknown:
        raise CalculatorError(f"{where}: devices {unknown} are not in the netlist")
    missing = sorted(set(devices) - set(shifts))
    if missing:
        raise CalculatorError(f"{where}: no shift for devices {missing}")
    for name, value in shifts.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CalculatorError(f"{where}: shift of {name} is not a number of volts: {value!r}")
    return {name: float(value) for name, value in shifts.items()}


class CellCalculator:
    """Aged values of one cell from its fresh tables, shift differences and the groups' own differences."""

    def __init__(self, fresh, difference, finger_spread_v):
        if fresh["cell"] != difference["cell"] or fresh["corner"] != difference["corner"]:
            raise CalculatorError(f"fresh tables of {fresh['cell']} at {fresh['corner']} against shift runs of "
                                  f"{difference['cell']} at {difference['corner']}")
        self.cell = fresh["cell"]
        self.finger_spread_v = finger_spread_v
        self.fresh = fresh
        self.difference = difference
        self.output = next(iter(fresh["timing"]))
        self.levels = difference["levels_v"]
        self.devices = difference["devices"]
        self.groups = difference["groups"]
        self.kinds = difference["kinds"]
        fresh_groups = fresh["timing"][self.output]
        shift_groups = difference["timing"]
        if [(group["related_pin"], group["timing_sense"]) for group in fresh_groups] != \
                [(group["related_pin"], group["timing_sense"]) for group in shift_groups]:
            raise CalculatorError(f"{self.cell}: the fresh tables and the shift runs hold different timing groups")

    def arc_name(self, group_index, side_index, edge):
        group = self.difference["timing"][group_index]
        side = group["sides"][side_index]["side"]
        return f"{self.cell} {group['related_pin']} to {self.output} {edge} ({side_label(side)})"

    def check_shifts(self, shifts, name):
        low, high = self.levels[0], self.levels[-1]
        for device, value in sorted(shifts.items()):
            if not low - RANGE_SLACK_V <= value <= high + RANGE_SLACK_V:
                raise CalculatorError(f"{name}: shift {value:g} V on {device} lies outside {low:g} to {high:g} V")

    def check_range(self, group_index, side_index, edge, slew, load, shifts):
        group = self.difference["timing"][group_index]
        name = self.arc_name(group_index, side_index, edge)
        self.check_shifts(shifts, name)
        for what, value, axis in (("slew", slew, group["index_1"]), ("load", load, group["index_2"])):
            if not axis[0] <= value <= axis[-1]:
                raise CalculatorError(f"{name}: {what} {value:g} lies outside {axis[0]:g} to {axis[-1]:g}")

    def means(self, taking_part, shifts):
        """Each group's mean shift, and each type's plain mean over the groups that take part."""
        for name, members in self.groups.items():
            values = [shifts[device] for device in members]
            if max(values) - min(values) > self.finger_spread_v + RANGE_SLACK_V:
                raise CalculatorError(f"{self.cell}: the fingers of {name} carry shifts from {min(values):g} to "
                                      f"{max(values):g} V, more than {self.finger_spread_v:g} V apart")
        group_shift = {name: sum(shifts[device] for device in members) / len(members)
                       for name, members in self.groups.items()}
        mean = {}
        for kind in ("nfet", "pfet"):
            names = taking_part[kind]
            if names:
                mean[kind] = sum(group_shift[name] for name in names) / len(names)
            else:
                # the type takes no part; its axis is read where its devices sit
                mean[kind] = self.device_mean(shifts, kind)
        return group_shift, mean

    def device_mean(self, shifts, kind):
        """The plain mean shift of every device of one type, 0 V for a type that the cell lacks."""
        values = [shifts[device] for device, found in self.devices.items() if found == kind]
        return sum(values) / len(values) if values else 0.0

    def side_value(self, group_index, side_index, edge, slew, load, shifts):
        """Delay and slew in ns, energy in pJ and input charge in pC of one side state and output edge."""
        self.check_range(group_index, side_index, edge, slew, load, shifts)
        fresh_group = self.fresh["timing"][self.output][group_index]
        shift_group = self.difference["timing"][group_index]
        fresh_side = fresh_group["sides"][side_index][edge]
        side = shift_group["sides"][side_index]
        tables = side[edge]
        group_shift, mean = self.means(side["participating"], shifts)
        weights_n = lagrange_weights(self.levels, mean["nfet"])
        weights_p = lagrange_weights(self.levels, mean["pfet"])
        bottom, middle, top = self.levels
        # each group's own difference is quadratic in its shift with the other type at 0, and the other type's
        # mean adds a term in the product of the two shifts
        own_weights = {name: [at_group - at_mean for at_group, at_mean in
                              zip(lagrange_weights(self.levels, group_shift[name]),
                                  lagrange_weights(self.levels, mean[self.kinds[name]]))]
                       for name in tables["alone"]}
        cross_shift = {name: mean[OTHER_TYPE[self.kinds[name]]] * (group_shift[name] - mean[self.kinds[name]])
                       for name in tables["alone"]}
        sub_1, sub_2 = shift_group["index_1"], shift_group["index_2"]
        result = {}
        for quantity in SIDE_QUANTITIES:
            value = grid.bilinear(fresh_group["index_1"], fresh_group["index_2"], fresh_side[quantity], slew, load)
            for weight_n, dvn in zip(weights_n, self.levels):
                for weight_p, dvp in zip(weights_p, self.levels):
                    if (dvn, dvp) == (0, 0):
                        continue
                    table = tables["difference"][level_key(dvn, dvp)][quantity]
                    value += weight_n * weight_p * grid.bilinear(sub_1, sub_2, table, slew, load)
            for name, alone in tables["alone"].items():
                own = {key: grid.bilinear(sub_1, sub_2, alone[key][quantity], slew, load) for key in alone}
                quadratic = [0.0, own[f"{middle:g}~{bottom:g}"], own[f"{top:g}~{bottom:g}"]]
                cross = (own[f"{top:g}~{top:g}"] - quadratic[2]) / (top * top)
                value += sum(weight * difference for weight, difference in zip(own_weights[name], quadratic))
                value += cross * cross_shift[name]
            result[quantity] = value
        return result

    def input_power(self, pin, shifts):
        """Each quiet state's input pin energy in pJ over slew, at the cell's mean nFET and pFET shifts."""
        fresh_groups = self.fresh["pins"][pin].get("internal_power", [])
        if not fresh_groups:
            return []
        quiet = self.difference.get("quiet", {}).get(pin)
        if quiet is None:
            raise CalculatorError(f"{self.cell}: pin {pin} has quiet states but no quiet shift runs")
        labels = [side_label(state["side"]) for state in quiet["states"]]
        if [group["when"] for group in fresh_groups] != labels:
            raise CalculatorError(f"{self.cell} pin {pin}: quiet states {labels} against the fresh tables' "
                                  f"{[group['when'] for group in fresh_groups]}")
        # a quiet state's difference is read at the mean shift of every device of each type
        self.check_shifts(shifts, self.cell)
        weights_n = lagrange_weights(self.levels, self.device_mean(shifts, "nfet"))
        weights_p = lagrange_weights(self.levels, self.device_mean(shifts, "pfet"))
        aged = []
        for group, state in zip(fresh_groups, quiet["states"]):
            entry = {"when": group["when"], "index_1": group["index_1"]}
            for edge in EDGES:
                values = []
                for slew, value in zip(group["index_1"], group[f"{edge}_power"]):
                    for weight_n, dvn in zip(weights_n, self.levels):
                        for weight_p, dvp in zip(weights_p, self.levels):
                            if (dvn, dvp) != (0, 0):
                                table = state["difference"][level_key(dvn, dvp)][edge]
                                value += weight_n * weight_p * grid.linear(quiet["index_1"], table, slew)
                    values.append(value)
                entry[f"{edge}_power"] = values
            aged.append(entry)
        return aged

    def aged_pins(self, shifts, timing, vdd):
        """Input capacitance and input pin energy at the shifts, and the output pin as the fresh tables state it."""
        charges = aged_charges(timing)
        pins = {}
        for pin, data in self.fresh["pins"].items():
            if data["direction"] != "input":
                pins[pin] = {key: data[key] for key in ("direction", "function", "max_capacitance")}
                continue
            pins[pin] = {"direction": "input", **pin_capacitance(charges, pin, vdd, self.cell)}
            power = self.input_power(pin, shifts)
            if power:
                pins[pin]["internal_power"] = power
        return pins

    def aged_timing(self, shifts):
        """Timing groups on the fresh grid with every entry aged, the slowest side state kept per entry."""
        aged = []
        for group_index, group in enumerate(self.fresh["timing"][self.output]):
            entry = {key: group[key] for key in ("related_pin", "timing_sense", "timing_type", "index_1", "index_2")}
            if "power_when" in group:
                entry["power_when"] = group["power_when"]
            index_1, index_2 = group["index_1"], group["index_2"]
            sides = [{edge: [[self.side_value(group_index, side_index, edge, slew, load, shifts) for load in index_2]
                             for slew in index_1] for edge in EDGES}
                     for side_index, _ in enumerate(group["sides"])]
            values = {edge: [[slowest([side[edge][row][column] for side in sides]) for column, _ in enumerate(index_2)]
                             for row, _ in enumerate(index_1)] for edge in EDGES}
            for name, (edge, quantity) in QUANTITIES.items():
                entry[name] = [[value[quantity] for value in row] for row in values[edge]]
            for edge in EDGES:
                entry[f"{edge}_power"] = [[value["energy"] for value in row] for row in values[edge]]
            entry["sides"] = [{"side": state["side"],
                               **{edge: {quantity: [[value[quantity] for value in row] for row in side[edge]]
                                         for quantity in SIDE_QUANTITIES} for edge in EDGES}}
                              for state, side in zip(group["sides"], sides)]
            aged.append(entry)
        return aged


def aged_charges(timing):
    """Input charge magnitudes of every timing group and side state over the aged table, keyed as the fresh
    tables key them, by related pin, input edge, group and side state."""
    charges = {}
    for group_index, group in enumerate(timing):
        for side_index, side in enumerate(group["sides"]):
            for edge in EDGES:
                # the input edge of an output edge, since output_edge maps either way
                key = (group["related_pin"], output_edge(group["timing_sense"], edge), group_index, side_index)
                charges[key] = [abs(value) for row in side[edge]["input_charge"] for value in row]
    return charges


def aged_leakage(states, netlist):
    """Leakage of every input state from the operating points of the aged netlist itself."""
    if states.get("netlist_sha256") != netlist_digest(netlist):
        raise CalculatorError(f"the operating points of {states.get('cell')} at {states.get('corner')} were not "
                              f"run on {netlist} as it stands; run clockwear age again")
    return [{"when": side_label(row["inputs"]), "value": row["leakage_nw"]} for row in states["vectors"]]


def run_calculate(config, aged_corners, cells):
    written = []
    for aged in aged_corners:
        corner = config.operating(aged)
        for cell in cells:
            fresh = config.read_tables(aged.base, cell)
            difference = json.loads(config.differences(aged.base, cell).read_text())
            calculator = CellCalculator(fresh, difference, config.shift["finger_spread_v"])
            shifts = read_shifts(config.shifts(aged.name, cell), difference["devices"])
            states = config.read_states(aged.name, cell)
            timing = calculator.aged_timing(shifts)
            result = {"cell": cell, "corner": aged.name, "process": corner.process, "vdd": corner.vdd,
                      "temp": corner.temp, "base_corner": aged.base, "use": aged.use,
                      "shifts_v": shifts, "pins": calculator.aged_pins(shifts, timing, corner.vdd),
                      "leakage": aged_leakage(states, config.netlist(aged.name, cell)),
                      "timing": {calculator.output: timing}}
            path = config.aged_tables(aged.name, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1))
            written.append(path)
    return written


def aged_cell_tables(config, aged, cell):
    """The aged tables of one cell, after their shifts, the shifts file and the aged netlist's gate sources agree."""
    path = config.aged_tables(aged.name, cell)
    tables = config.read_aged_tables(aged.name, cell)
    if tables.get("cell") != cell:
        raise CalculatorError(f"{path}: tables of {tables.get('cell')} at {tables.get('corner')}")
    shifts = read_shifts(config.shifts(aged.name, cell), tables["shifts_v"])
    stated = read_use(config.project_path(aged.use))
    written = json.loads(config.shifts(aged.name, cell).read_text())
    for key, value in (("use", stated.name), ("age_s", stated.age_s), ("frequency_hz", stated.frequency_hz),
                       ("base_corner", aged.base)):
        if written.get(key) != value:
            raise CalculatorError(f"{config.shifts(aged.name, cell)}: {key} is {written.get(key)!r}, and corner "
                                  f"{aged.name} states {value!r}; run clockwear age again")
    if shifts != tables["shifts_v"]:
        raise CalculatorError(f"{path}: calculated at other shifts than {config.shifts(aged.name, cell)} gives; "
                              f"run clockwear calculate again")
    netlist = config.netlist(aged.name, cell)
    check_gate_sources(netlist.read_text(), cell, shifts, str(netlist))
    return tables


def aged_comment(config, aged):
    """The library-level comment of an aged library: its base corner, its cards and its use, so that a copy
    found alone says what it models."""
    use = read_use(config.project_path(aged.use))
    if use.direct:
        stated = ", ".join(f"{kind} {value:g} V" for kind, value in sorted(use.shift_by_type.items()))
        stated += "".join(f", {device} {value:g} V" for device, value in sorted(use.shift_by_device.items()))
        wear = f"stated shifts ({stated}), no card"
    else:
        cards = [(path, read_card(config.project_path(path))) for path in config.ageing.get("cards", [])]
        if not cards:
            raise CalculatorError(f"aged corner {aged.name}: no card is configured in [ageing] cards")
        wear = "; ".join(f"card {card.name} ({path}, {card.mechanism} of {card.device}s, law {card.law})"
                         for path, card in cards)
        kept = sorted({"nfet", "pfet"} - {card.device for _, card in cards})
        if kept:
            wear += "; " + ", ".join(f"{kind}s" for kind in kept) + " keep their threshold"
        wear += f"; {use.frequency_hz:g} stress cycles a second"
    return (f"aged by clockwear from base corner {aged.base}; use {use.name} ({aged.use}) at "
            f"{use.temperature_c:g} C and {use.vdd_v:g} V for {use.age_s:g} s; {wear}")
