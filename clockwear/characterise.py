import json
import math
from dataclasses import dataclass

from . import grid, kitlib
from .deck import cell_deck
from .gates import source_name
from .measure import (MeasureError, Thresholds, check_settled, crossing, internal_energy, ramp_time,
                      stop_time)
from .netlist import read_subckt
from .pool import SimulationError

EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Point:
    """One transient. A quiet point (group -1) toggles an input in a side state that holds the output."""
    ident: str
    group: int
    side: int
    pin: str
    input_edge: str
    output_edge: str
    slew: float
    load: float
    # (device, volts) of each gate source that the point sets
    sources: tuple = ()


def output_edge(sense, input_edge):
    return input_edge if sense == "positive_unate" else OTHER[input_edge]


def side_label(side):
    return "&".join(f"{pin}" if bit else f"!{pin}" for pin, bit in sorted(side.items())) or "-"


def sides_label(sides):
    if len(sides) == 1:
        return side_label(sides[0])
    return " | ".join(f"({side_label(side)})" for side in sides)


def arc_points(group_index, group, slews, loads):
    """Every side state and input edge of one timing group at each slew and load."""
    points = []
    for side_index, _ in enumerate(group["side_states"]):
        for input_edge in EDGES:
            for slew in slews:
                for load in loads:
                    ident = f"g{group_index}s{side_index}{input_edge[0]}_{slew:.6g}_{load:.6g}"
                    points.append(Point(ident, group_index, side_index, group["related_pin"], input_edge,
                                        output_edge(group["timing_sense"], input_edge), slew, load))
    return points


def quiet_points(pin, quiet, slews, load):
    return [Point(f"q{pin}s{side_index}{input_edge[0]}_{slew:.6g}", -1, side_index, pin, input_edge, "", slew, load)
            for side_index, _ in enumerate(quiet) for input_edge in EDGES for slew in slews]


def point_stop_ns(point, thresholds, measure):
    ramp = ramp_time(point.slew, thresholds, point.input_edge)
    return stop_time(measure["input_delay_ns"], ramp, point.load * 1e3, measure["sizing_resistance_kohm"] * 1e-3,
                     measure["parasitic_ff"], measure["settle_constants"])


def point_control(point, pin, side, inputs, output, corner, thresholds, measure, sources_now=None):
    """Source and load of one point, set by alter so that the model parameters are not evaluated again.

    sources_now holds the gate source values that the deck has set so far, all 0 V at its start; only the
    sources that change are altered, because each alter of a source costs about a millisecond.
    """
    vdd = corner.vdd
    tstop_ns = point_stop_ns(point, thresholds, measure)
    delay = measure["input_delay_ns"] * 1e-9
    ramp = ramp_time(point.slew, thresholds, point.input_edge) * 1e-9
    lines = []
    for other in inputs:
        if other == pin:
            start, end = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
        else:
            start = end = vdd * side[other]
        lines.append(f"alter @v_{other.lower()}[pwl] = [ 0 {start:g} {delay:.9g} {start:g} {delay + ramp:.9g} {end:g} ]")
    lines.append(f"alter @c_{output.lower()}[capacitance] = {point.load * 1e-12:.9g}")
    sources_now = {} if sources_now is None else sources_now
    for device, volts in point.sources:
        if sources_now.get(device, 0.0) != volts:
            lines.append(f"alter @v.xdut.{source_name(device).lower()}[dc] = {volts:.9g}")
            sources_now[device] = volts
    tstep = tstop_ns * measure["print_fraction"]
    lines.append(f"tran {tstep:.6g}n {tstop_ns:.6g}n")
    return lines, tstop_ns


def measure_lines(point, pin, output, corner, thresholds, tstop_ns):
    vdd = corner.vdd
    lines = []
    if point.output_edge:
        input_level = crossing(vdd, thresholds.input_rise if point.input_edge == "rise" else thresholds.input_fall)
        output_level = crossing(vdd, thresholds.output_rise if point.output_edge == "rise" else thresholds.output_fall)
        if point.output_edge == "rise":
            first = crossing(vdd, thresholds.slew_lower_rise)
            second = crossing(vdd, thresholds.slew_upper_rise)
        else:
            first = crossing(vdd, thresholds.slew_upper_fall)
            second = crossing(vdd, thresholds.slew_lower_fall)
        lines += [
            f"meas tran delay trig v({pin}) val={input_level} {point.input_edge}=1 "
            f"targ v({output}) val={output_level} {point.output_edge}=1",
            f"meas tran slew trig v({output}) val={first} {point.output_edge}=1 "
            f"targ v({output}) val={second} {point.output_edge}=1",
        ]
    lines += [
        f"meas tran qvpwr integ i(vpwr) from=0 to={tstop_ns:.6g}n",
        f"meas tran qvpb integ i(vpb) from=0 to={tstop_ns:.6g}n",
        f"meas tran qin integ i(v_{pin.lower()}) from=0 to={tstop_ns:.6g}n",
        f"let vend = v({output})[length(v({output}))-1]",
    ]
    timing = "delay=$&delay slew=$&slew " if point.output_edge else ""
    lines.append(f'echo "point {point.ident} {timing}qvpwr=$&qvpwr qvpb=$&qvpb qin=$&qin vend=$&vend"')
    # every tran keeps its plot, and a deck slows down about fourfold by its thousandth point unless they go
    lines.append("destroy all")
    return lines


def point_side(point, arcs):
    entry = next(iter(arcs["outputs"].values()))
    if point.group < 0:
        return entry["quiet"][point.pin][point.side]["side"]
    return entry["groups"][point.group]["side_states"][point.side]


def build_decks(config, corner, cell, arcs, points, thresholds, step_divider=1, label="tran", netlist=None):
    if not points:
        return []
    netlist = netlist or config.netlist(corner.name, cell)
    subckt = read_subckt(netlist, cell)
    inputs = arcs["inputs"]
    outputs = list(arcs["outputs"])
    if len(outputs) != 1:
        raise SimulationError(f"{cell}: cells with {len(outputs)} outputs are not supported")
    output = outputs[0]
    measure = dict(config.measure)
    measure["print_fraction"] = measure["print_fraction"] / step_divider
    most = config.pool.get("points_per_deck", 400)
    count = -(-len(points) // most)
    size = -(-len(points) // count)
    chunks = [points[start:start + size] for start in range(0, len(points), size)]
    jobs = []
    for number, chunk in enumerate(chunks):
        control, sources_now = [], {}
        for point in chunk:
            lines, tstop_ns = point_control(point, point.pin, point_side(point, arcs), inputs, output, corner,
                                            thresholds, measure, sources_now)
            control += lines + measure_lines(point, point.pin, output, corner, thresholds, tstop_ns)
        deck = cell_deck(f"{label}_{corner.name}_{cell}_{number}", "transient deck", cell, corner, netlist,
                         config.models, config.measure["options"], subckt.ports, inputs, outputs, control,
                         tdelay_ns=config.measure["input_delay_ns"])
        jobs.append((deck, [point.ident for point in chunk]))
    return jobs


def simulate(config, pool, plans):
    """Results of every point of every plan in one pool run.

    A plan is (corner, cell, arcs, points, thresholds, netlist), where a netlist of None is the corner's own.
    A failed measure is retried once with a smaller step; a second failure is an error.
    """
    jobs, owners = [], []
    for number, (corner, cell, arcs, points, thresholds, netlist) in enumerate(plans):
        # two plans may hold the same cell, so a failed deck is kept under its plan's number
        decks = build_decks(config, corner, cell, arcs, points, thresholds, label=f"tran{number}", netlist=netlist)
        jobs += decks
        owners += [number] * len(decks)
    results = [{} for _ in plans]
    for number, output in zip(owners, pool.run(jobs)):
        results[number].update(output)
    retry, retry_owners = [], []
    for number, (corner, cell, arcs, points, thresholds, netlist) in enumerate(plans):
        failed = [point for point in points if results[number][point.ident] is None]
        if failed:
            pool.stats["retries"] = pool.stats.get("retries", 0) + len(failed)
            decks = build_decks(config, corner, cell, arcs, failed, thresholds, step_divider=10,
                                label=f"retry{number}", netlist=netlist)
            retry += decks
            retry_owners += [number] * len(decks)
    for number, output in zip(retry_owners, pool.run(retry) if retry else []):
        results[number].update(output)
    for number, (corner, cell, arcs, points, thresholds, _) in enumerate(plans):
        still = [point.ident for point in points if results[number][point.ident] is None]
        if still:
            raise SimulationError(f"{cell} at {corner.name}: measures failed after a retry at {still[:5]}")
    return results


def leakage_by_state(states):
    return {tuple(sorted(row["inputs"].items())): row["leakage_nw"] for row in states["vectors"]}


def point_values(point, values, corner, arcs, states_leakage, measure, thresholds):
    """Delay and slew in ns, internal energy in pJ and input charge in pC of one point, after the settle check.

    A quiet point has no delay or slew, and its output must stay at the level of its side state.
    """
    side = point_side(point, arcs)
    vdd = corner.vdd
    if point.output_edge:
        rail = vdd if point.output_edge == "rise" else 0.0
    else:
        entry = next(iter(arcs["outputs"].values()))
        rail = vdd * entry["quiet"][point.pin][point.side]["level"]
    check_settled(f"{point.ident}", values["vend"], rail, vdd, measure["settle_pct"])
    start = dict(side, **{point.pin: 0 if point.input_edge == "rise" else 1})
    end = dict(side, **{point.pin: 1 if point.input_edge == "rise" else 0})
    leakage_w = 0.5 * (states_leakage[tuple(sorted(start.items()))] + states_leakage[tuple(sorted(end.items()))]) * 1e-9
    tstop = point_stop_ns(point, thresholds, measure) * 1e-9
    supply_charge = -(values["qvpwr"] + values["qvpb"])
    energy = internal_energy(supply_charge, vdd, point.load * 1e-12, point.output_edge, leakage_w, tstop)
    result = {"energy": energy * 1e12, "input_charge": -values["qin"] * 1e12}
    if not point.output_edge:
        return result
    for name in ("delay", "slew"):
        if not math.isfinite(values[name]):
            raise MeasureError(f"{point.ident}: {name} is not finite")
    if values["slew"] <= 0:
        raise MeasureError(f"{point.ident}: slew {values['slew']} is not positive")
    return dict(result, delay=values["delay"] * 1e9, slew=values["slew"] * 1e9 / thresholds.slew_derate)


def slowest(candidates):
    """The side state entry with the largest delay; its slew and energy go with it."""
    if not candidates:
        raise ValueError("no side state to choose from")
    return max(candidates, key=lambda entry: entry["delay"])


def interpolation_misses(grid_rows, probe_row, index_1, slew, limit_pct, limit_ps):
    """Columns at which a probe row differs from linear interpolation along the slew axis by more than the
    bound, and the size of that difference in every column."""
    errors = [abs(measured - grid.linear(index_1, [row[column] for row in grid_rows], slew))
              for column, measured in enumerate(probe_row)]
    misses = [column for column, (measured, error) in enumerate(zip(probe_row, errors))
              if error > grid.bound(measured, limit_pct, limit_ps * 1e-3)]
    return misses, errors


SIDE_QUANTITIES = ("delay", "slew", "energy", "input_charge")
QUANTITIES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
              "rise_transition": ("rise", "slew"), "fall_transition": ("fall", "slew")}


class CellRun:
    """The growing grid of one cell at one corner, and the values measured on it."""

    def __init__(self, corner, cell, arcs, thresholds, states, indices, extra_slews, limits):
        self.corner, self.cell, self.arcs, self.thresholds, self.states = corner, cell, arcs, thresholds, states
        # the screen's and probes' bound at this corner, (percent, ps)
        self.limits = limits
        self.output = next(iter(arcs["outputs"]))
        self.entry = arcs["outputs"][self.output]
        self.groups = self.entry["groups"]
        self.axes = [(list(index_1), list(index_2)) for index_1, index_2 in indices]
        self.extra = [[slew for slew in extra_slews if index_1[0] < slew < index_1[-1] and slew not in index_1]
                      for index_1, _ in indices]
        self.values = {}
        self.transients = {"grid": 0, "probe": 0}
        self.probes = []
        # planned rows that were not kept: (group, (slew below, slew above), {table name: {load: error}})
        self.dropped = []
        self.centres = set()
        self.pending = []

    def merged(self, group_index, slew, load, edge):
        """The slowest side state's entry at one point; every side state must have its value."""
        group = self.groups[group_index]
        found = []
        for side_index, _ in enumerate(group["side_states"]):
            for input_edge in EDGES:
                if output_edge(group["timing_sense"], input_edge) != edge:
                    continue
                ident = f"g{group_index}s{side_index}{input_edge[0]}_{slew:.6g}_{load:.6g}"
                if ident not in self.values:
                    raise MeasureError(f"{self.cell} at {self.corner.name}: no value for {ident}")
                found.append(self.values[ident])
        return slowest(found)

    def side_tables(self, group_index, side_index, edge):
        """Tables of one side state and output edge on the final grid, before the slowest is taken."""
        group = self.groups[group_index]
        input_edge = next(each for each in EDGES if output_edge(group["timing_sense"], each) == edge)
        index_1, index_2 = self.axes[group_index]
        values = [[self.values[f"g{group_index}s{side_index}{input_edge[0]}_{slew:.6g}_{load:.6g}"] for load in index_2]
                  for slew in index_1]
        return {quantity: [[entry[quantity] for entry in row] for row in values] for quantity in SIDE_QUANTITIES}

    def table(self, group_index, name, axes=None):
        edge, quantity = QUANTITIES[name]
        index_1, index_2 = (axes or self.axes)[group_index]
        return [[self.merged(group_index, slew, load, edge)[quantity] for load in index_2] for slew in index_1]

    def first_points(self):
        points = []
        for group_index, group in enumerate(self.groups):
            index_1, index_2 = self.axes[group_index]
            points += arc_points(group_index, group, index_1 + self.extra[group_index], index_2)
        for pin, quiet in self.entry.get("quiet", {}).items():
            if quiet:
                index_1, index_2 = self.axes[self.pin_group(pin)]
                points += quiet_points(pin, quiet, index_1, index_2[0])
        return points

    def pin_group(self, pin):
        for group_index, group in enumerate(self.groups):
            if group["related_pin"] == pin:
                return group_index
        raise MeasureError(f"{self.cell}: pin {pin} has no timing group")

    def judge_rows(self):
        """Keep each planned slew row where linear interpolation between its neighbours misses.

        The errors of a row that is not kept go to the screen, which would otherwise estimate that interval
        from the grid alone.
        """
        for group_index, group in enumerate(self.groups):
            index_1, index_2 = self.axes[group_index]
            kept = []
            for slew in self.extra[group_index]:
                found, errors = [], {}
                for name, (edge, quantity) in QUANTITIES.items():
                    rows = [[self.merged(group_index, row, load, edge)[quantity] for load in index_2]
                            for row in index_1]
                    probe = [self.merged(group_index, slew, load, edge)[quantity] for load in index_2]
                    misses, sizes = interpolation_misses(rows, probe, index_1, slew, *self.limits)
                    found += [f"{quantity} {edge} at {index_2[column] * 1e3:.4g} fF" for column in misses]
                    errors[name] = dict(zip(index_2, sizes))
                self.probes.append({"related_pin": group["related_pin"], "timing_sense": group["timing_sense"],
                                    "kind": "row", "slew": slew, "load": None, "added": "slew" if found else "",
                                    "misses": found})
                if found:
                    kept.append(slew)
                else:
                    below = max(value for value in index_1 if value < slew)
                    above = min(value for value in index_1 if value > slew)
                    self.dropped.append((group_index, (below, above), errors))
            self.axes[group_index] = (sorted(index_1 + kept), index_2)

    def measured_slew(self, group_index, name):
        """Errors of the dropped rows of one group and table, by (slew interval, load index) of its axes.

        A row counts only while the interval that it was judged in is still whole.
        """
        index_1, index_2 = self.axes[group_index]
        intervals = list(zip(index_1, index_1[1:]))
        found = {}
        for owner, interval, errors in self.dropped:
            if owner != group_index or interval not in intervals:
                continue
            row = intervals.index(interval)
            for column, load in enumerate(index_2):
                if load in errors[name]:
                    found[(row, column)] = errors[name][load]
        return found

    def centre_points(self, margin):
        """Centres of the cells that the screen cannot clear, each side state and edge, not probed before."""
        points = []
        self.pending = []
        for group_index, group in enumerate(self.groups):
            index_1, index_2 = self.axes[group_index]
            flagged = {}
            for name in QUANTITIES:
                for row, column, axis in grid.screen(index_1, index_2, self.table(group_index, name),
                                                     self.limits[0], self.limits[1] * 1e-3, margin,
                                                     self.measured_slew(group_index, name)):
                    flagged.setdefault((row, column), axis)
            for (row, column), axis in sorted(flagged.items()):
                slew = (index_1[row] + index_1[row + 1]) / 2
                load = (index_2[column] + index_2[column + 1]) / 2
                if (group_index, slew, load) in self.centres:
                    continue
                self.centres.add((group_index, slew, load))
                self.pending.append((group_index, row, column, slew, load, axis))
                points += arc_points(group_index, group, [slew], [load])
        return points

    def judge_centres(self):
        """Split the axis of each centre that misses, so that its row or column joins the table.

        Every centre of a round is judged on the grid that the round screened.
        """
        screened = list(self.axes)
        added = [(set(), set()) for _ in self.groups]
        for group_index, row, column, slew, load, axis in self.pending:
            group = self.groups[group_index]
            index_1, index_2 = screened[group_index]
            found = []
            for name, (edge, quantity) in QUANTITIES.items():
                measured = self.merged(group_index, slew, load, edge)[quantity]
                estimate = grid.bilinear(index_1, index_2, self.table(group_index, name, screened), slew, load)
                if grid.misses(measured, estimate, self.limits[0], self.limits[1] * 1e-3):
                    found.append(f"{name} {estimate * 1e3:.2f} ps against {measured * 1e3:.2f} ps")
            if found:
                added[group_index][0 if axis == "slew" else 1].add(slew if axis == "slew" else load)
            self.probes.append({"related_pin": group["related_pin"], "timing_sense": group["timing_sense"],
                                "kind": "centre", "slew": slew, "load": load, "added": axis if found else "",
                                "misses": found})
        for group_index, (slews, loads) in enumerate(added):
            index_1, index_2 = screened[group_index]
            self.axes[group_index] = (sorted(set(index_1) | slews), sorted(set(index_2) | loads))
        self.pending = []

    def leave_open(self):
        for group_index, _, _, slew, load, axis in self.pending:
            group = self.groups[group_index]
            self.probes.append({"related_pin": group["related_pin"], "timing_sense": group["timing_sense"],
                                "kind": "open", "slew": slew, "load": load, "added": "", "misses": []})
        self.pending = []

    def fill_points(self):
        points = []
        for group_index, group in enumerate(self.groups):
            index_1, index_2 = self.axes[group_index]
            points += [point for point in arc_points(group_index, group, index_1, index_2)
                       if point.ident not in self.values]
        return points

    def assemble(self):
        """Liberty tables of the cell on its final grid, with the input pins' own energy."""
        timing = []
        several = {group["related_pin"] for group in self.groups
                   if sum(other["related_pin"] == group["related_pin"] for other in self.groups) > 1}
        for group_index, group in enumerate(self.groups):
            index_1, index_2 = self.axes[group_index]
            entry = {"related_pin": group["related_pin"], "timing_sense": group["timing_sense"],
                     "timing_type": "combinational", "index_1": index_1, "index_2": index_2}
            for name in QUANTITIES:
                entry[name] = self.table(group_index, name)
            for edge in EDGES:
                entry[f"{edge}_power"] = [[self.merged(group_index, slew, load, edge)["energy"] for load in index_2]
                                          for slew in index_1]
            if group["related_pin"] in several:
                entry["power_when"] = sides_label(group["side_states"])
            entry["sides"] = [{"side": side, **{edge: self.side_tables(group_index, side_index, edge)
                                                for edge in EDGES}}
                              for side_index, side in enumerate(group["side_states"])]
            timing.append(entry)

        input_power = {}
        for pin, quiet in self.entry.get("quiet", {}).items():
            groups = []
            for side_index, state in enumerate(quiet):
                index_1 = self.axes[self.pin_group(pin)][0]
                slews = [slew for slew in index_1 if f"q{pin}s{side_index}r_{slew:.6g}" in self.values]
                power = {edge: [self.values[f"q{pin}s{side_index}{edge[0]}_{slew:.6g}"]["energy"] for slew in slews]
                         for edge in EDGES}
                groups.append({"when": side_label(state["side"]), "index_1": slews,
                               "rise_power": power["rise"], "fall_power": power["fall"]})
            input_power[pin] = groups

        charges = {}
        for ident, values in self.values.items():
            if ident.startswith("q"):
                continue
            group_index, side_index, input_edge = _ident_parts(ident)
            key = (self.groups[group_index]["related_pin"], input_edge, group_index, side_index)
            charges.setdefault(key, []).append(abs(values["input_charge"]))
        pins = {}
        for pin in self.arcs["inputs"]:
            pins[pin] = {"direction": "input", **pin_capacitance(charges, pin, self.corner.vdd, self.cell)}
            if input_power.get(pin):
                pins[pin]["internal_power"] = input_power[pin]
        pins[self.output] = {"direction": "output", "function": self.entry["function"],
                             "max_capacitance": max(max(group["index_2"]) for group in timing)}
        leakage = [{"when": side_label(row["inputs"]), "value": row["leakage_nw"]} for row in self.states["vectors"]]
        return {"cell": self.cell, "corner": self.corner.name, "pins": pins, "leakage": leakage,
                "timing": {self.output: timing}, "probes": self.probes, "transients": self.transients,
                "screen_limits": {"pct": self.limits[0], "ps": self.limits[1]}}


def pin_capacitance(charges, pin, vdd, cell):
    """Rise and fall capacitance of an input pin: the median input charge of each timing group and side state,
    the largest of those medians, over the supply.

    charges maps (related pin, input edge, group, side state) to the magnitudes of its input charges.
    """
    capacitance = {}
    for edge in EDGES:
        medians = [sorted(found)[len(found) // 2] for (name, input_edge, _, _), found in charges.items()
                   if name == pin and input_edge == edge]
        if not medians:
            raise MeasureError(f"{cell}: no transient drives pin {pin} {edge}")
        capacitance[f"{edge}_capacitance"] = max(medians) / vdd
    return capacitance


def _ident_parts(ident):
    head = ident.split("_", 1)[0]
    group, rest = head[1:].split("s", 1)
    return int(group), int(rest[:-1]), {"r": "rise", "f": "fall"}[rest[-1]]


def measure(config, pool, work, phase):
    """Simulate the points of each (run, points) pair and keep their values in the run."""
    work = [(run, points) for run, points in work if points]
    if not work:
        return 0
    plans = [(run.corner, run.cell, run.arcs, points, run.thresholds, None) for run, points in work]
    for (run, points), raw in zip(work, simulate(config, pool, plans)):
        run.transients[phase] += len(points)
        leakage = leakage_by_state(run.states)
        for point in points:
            run.values[point.ident] = point_values(point, raw[point.ident], run.corner, run.arcs, leakage,
                                                   config.measure, run.thresholds)
    return sum(len(points) for _, points in work)


def plan_cell(config, corner, cell):
    arcs = json.loads(config.arcs(cell).read_text())
    output = next(iter(arcs["outputs"]))
    groups = arcs["outputs"][output]["groups"]
    kit = kitlib.timing_indices(config.kit_path("liberty", corner=corner.kit_corner), cell)
    indices = []
    for group in groups:
        key = (output, group["related_pin"], group["timing_sense"])
        if key not in kit:
            raise SimulationError(f"{cell}: the kit has no table for {key} at {corner.kit_corner}")
        indices.append(kit[key])
    return arcs, indices


def run_characterise(config, pool, probe_pool, corners, cells):
    """Tables on the kit's grid, then rounds of screening and centre probes that add rows and columns."""
    runs = []
    for corner in corners:
        thresholds = Thresholds.from_header(kitlib.header(config.kit_path("liberty", corner=corner.kit_corner)))
        for cell in cells:
            arcs, indices = plan_cell(config, corner, cell)
            states = json.loads(config.states(corner.name, cell).read_text())
            runs.append(CellRun(corner, cell, arcs, thresholds, states, indices, config.grid["extra_slew_ns"],
                                config.screen_limits(corner.name)))

    measure(config, pool, [(run, run.first_points()) for run in runs], "grid")
    for run in runs:
        run.judge_rows()

    rounds = 0
    margin = config.grid["screen_margin"]
    for _ in range(config.grid["probe_rounds"]):
        if not measure(config, probe_pool, [(run, run.centre_points(margin)) for run in runs], "probe"):
            break
        rounds += 1
        for run in runs:
            run.judge_centres()
        measure(config, probe_pool, [(run, run.fill_points()) for run in runs], "probe")
    else:
        # the rows and columns of the last round are screened but not probed; their cells stay listed
        for run in runs:
            run.centre_points(margin)
            run.leave_open()

    for run in runs:
        path = config.tables(run.corner.name, run.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(run.assemble(), indent=1))
    return runs, rounds
