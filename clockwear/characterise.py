import json

from . import grid, kitlib
from .measure import MeasureError, Thresholds
from .points import (EDGES, QUANTITIES, SIDE_QUANTITIES, arc_points, leakage_by_state, output_edge,
                     pin_capacitance, plan_cell, point_values, quiet_points, side_label, sides_label, slowest,
                     simulate)


class ProbeError(Exception):
    pass


def closed_tables(tables, path):
    """Tables whose probe log holds no open probe; a centre left unprobed after the last round may hide a miss."""
    probes = tables.get("probes")
    if not isinstance(probes, list):
        raise ProbeError(f"{path}: no probe log")
    left = [probe for probe in probes if probe.get("kind") == "open"]
    if left:
        first = left[0]
        raise ProbeError(f"{path}: {len(left)} probes were left open after the last probe round, the first at "
                         f"{first['related_pin']} {first['slew']:g} ns and {first['load']:g} pF; raise [grid] "
                         f"probe_rounds and characterise again")
    return tables


def interpolation_misses(grid_rows, probe_row, index_1, slew, limit_pct, limit_ps):
    """Columns at which a probe row differs from linear interpolation along the slew axis by more than the
    bound, and the size of that difference in every column."""
    errors = [abs(measured - grid.linear(index_1, [row[column] for row in grid_rows], slew))
              for column, measured in enumerate(probe_row)]
    misses = [column for column, (measured, error) in enumerate(zip(probe_row, errors))
              if error > grid.bound(measured, limit_pct, limit_ps * 1e-3)]
    return misses, errors


class CellRun:
    """The growing grid of one cell at one corner, and the values measured on it."""

    def __init__(self, corner, cell, arcs, thresholds, states, indices, extra_slews):
        self.corner, self.cell, self.arcs, self.thresholds, self.states = corner, cell, arcs, thresholds, states
        self.output = next(iter(arcs["outputs"]))
        self.entry = arcs["outputs"][self.output]
        self.groups = self.entry["groups"]
        self.axes = [(list(index_1), list(index_2)) for index_1, index_2 in indices]
        self.extra = [[slew for slew in extra_slews if index_1[0] < slew < index_1[-1] and slew not in index_1]
                      for index_1, _ in indices]
        self.values = {}
        self.transients = {"grid": 0, "probe": 0}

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

    def fill_points(self):
        points = []
        for group_index, group in enumerate(self.groups):
            index_1, index_2 = self.axes[group_index]
            points += [point for point in arc_points(group_index, group, index_1, index_2)
                       if point.ident not in self.values]
        return points

    def pin_group(self, pin):
        for group_index, group in enumerate(self.groups):
            if group["related_pin"] == pin:
                return group_index
        raise MeasureError(f"{self.cell}: pin {pin} has no timing group")


class Screen:
    """Probes of one run's grid that add a slew row or a load column wherever linear interpolation misses the
    bound of the corner, (percent, ps)."""

    def __init__(self, run, limits):
        self.run, self.limits = run, limits
        self.probes = []
        # planned rows that were not kept: (group, (slew below, slew above), {table name: {load: error}})
        self.dropped = []
        self.centres = set()
        self.pending = []

    def record(self, group_index, kind, slew, load, added, misses):
        group = self.run.groups[group_index]
        self.probes.append({"related_pin": group["related_pin"], "timing_sense": group["timing_sense"],
                            "kind": kind, "slew": slew, "load": load, "added": added, "misses": misses})

    def judge_rows(self):
        """Keep each planned slew row where linear interpolation between its neighbours misses.

        The errors of a row that is not kept go to the screen, which would otherwise estimate that interval
        from the grid alone.
        """
        run = self.run
        for group_index, _ in enumerate(run.groups):
            index_1, index_2 = run.axes[group_index]
            kept = []
            for slew in run.extra[group_index]:
                found, errors = [], {}
                for name, (edge, quantity) in QUANTITIES.items():
                    rows = [[run.merged(group_index, row, load, edge)[quantity] for load in index_2]
                            for row in index_1]
                    probe = [run.merged(group_index, slew, load, edge)[quantity] for load in index_2]
                    misses, sizes = interpolation_misses(rows, probe, index_1, slew, *self.limits)
                    found += [f"{quantity} {edge} at {index_2[column] * 1e3:.4g} fF" for column in misses]
                    errors[name] = dict(zip(index_2, sizes))
                self.record(group_index, "row", slew, None, "slew" if found else "", found)
                if found:
                    kept.append(slew)
                else:
                    below = max(value for value in index_1 if value < slew)
                    above = min(value for value in index_1 if value > slew)
                    self.dropped.append((group_index, (below, above), errors))
            run.axes[group_index] = (sorted(index_1 + kept), index_2)

    def measured_slew(self, group_index, name):
        """Errors of the dropped rows of one group and table, by (slew interval, load index) of its axes.

        A row counts only while the interval that it was judged in is still whole.
        """
        index_1, index_2 = self.run.axes[group_index]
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
        run = self.run
        points = []
        self.pending = []
        for group_index, group in enumerate(run.groups):
            index_1, index_2 = run.axes[group_index]
            flagged = {}
            for name in QUANTITIES:
                for row, column, axis in grid.screen(index_1, index_2, run.table(group_index, name),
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
        run = self.run
        screened = list(run.axes)
        added = [(set(), set()) for _ in run.groups]
        for group_index, row, column, slew, load, axis in self.pending:
            index_1, index_2 = screened[group_index]
            found = []
            for name, (edge, quantity) in QUANTITIES.items():
                measured = run.merged(group_index, slew, load, edge)[quantity]
                estimate = grid.bilinear(index_1, index_2, run.table(group_index, name, screened), slew, load)
                if grid.misses(measured, estimate, self.limits[0], self.limits[1] * 1e-3):
                    found.append(f"{name} {estimate * 1e3:.2f} ps against {measured * 1e3:.2f} ps")
            if found:
                added[group_index][0 if axis == "slew" else 1].add(slew if axis == "slew" else load)
            self.record(group_index, "centre", slew, load, axis if found else "", found)
        for group_index, (slews, loads) in enumerate(added):
            index_1, index_2 = screened[group_index]
            run.axes[group_index] = (sorted(set(index_1) | slews), sorted(set(index_2) | loads))
        self.pending = []

    def leave_open(self):
        for group_index, _, _, slew, load, _ in self.pending:
            self.record(group_index, "open", slew, load, "", [])
        self.pending = []


def timing_tables(run):
    several = {group["related_pin"] for group in run.groups
               if sum(other["related_pin"] == group["related_pin"] for other in run.groups) > 1}
    timing = []
    for group_index, group in enumerate(run.groups):
        index_1, index_2 = run.axes[group_index]
        entry = {"related_pin": group["related_pin"], "timing_sense": group["timing_sense"],
                 "timing_type": "combinational", "index_1": index_1, "index_2": index_2}
        for name in QUANTITIES:
            entry[name] = run.table(group_index, name)
        for edge in EDGES:
            entry[f"{edge}_power"] = [[run.merged(group_index, slew, load, edge)["energy"] for load in index_2]
                                      for slew in index_1]
        if group["related_pin"] in several:
            entry["power_when"] = sides_label(group["side_states"])
        entry["sides"] = [{"side": side, **{edge: run.side_tables(group_index, side_index, edge) for edge in EDGES}}
                          for side_index, side in enumerate(group["side_states"])]
        timing.append(entry)
    return timing


def input_power(run):
    """Energy of each input pin toggling in a side state that holds the output, by state and slew."""
    found = {}
    for pin, quiet in run.entry.get("quiet", {}).items():
        index_1 = run.axes[run.pin_group(pin)][0]
        groups = []
        for side_index, state in enumerate(quiet):
            slews = [slew for slew in index_1 if f"q{pin}s{side_index}r_{slew:.6g}" in run.values]
            power = {edge: [run.values[f"q{pin}s{side_index}{edge[0]}_{slew:.6g}"]["energy"] for slew in slews]
                     for edge in EDGES}
            groups.append({"when": side_label(state["side"]), "index_1": slews,
                           "rise_power": power["rise"], "fall_power": power["fall"]})
        found[pin] = groups
    return found


def input_charges(run):
    """Magnitudes of the input charge of every arc point, by (related pin, input edge, group, side state)."""
    charges = {}
    for ident, values in run.values.items():
        if ident.startswith("q"):
            continue
        group_index, side_index, input_edge = _ident_parts(ident)
        key = (run.groups[group_index]["related_pin"], input_edge, group_index, side_index)
        charges.setdefault(key, []).append(abs(values["input_charge"]))
    return charges


def _ident_parts(ident):
    head = ident.split("_", 1)[0]
    group, rest = head[1:].split("s", 1)
    return int(group), int(rest[:-1]), {"r": "rise", "f": "fall"}[rest[-1]]


def assemble(run, screen):
    """Liberty tables of the cell on its final grid, with the input pins' own energy, and the screen's probes."""
    timing = timing_tables(run)
    power = input_power(run)
    charges = input_charges(run)
    pins = {}
    for pin in run.arcs["inputs"]:
        pins[pin] = {"direction": "input", **pin_capacitance(charges, pin, run.corner.vdd, run.cell)}
        if power.get(pin):
            pins[pin]["internal_power"] = power[pin]
    pins[run.output] = {"direction": "output", "function": run.entry["function"],
                        "max_capacitance": max(max(group["index_2"]) for group in timing)}
    leakage = [{"when": side_label(row["inputs"]), "value": row["leakage_nw"]} for row in run.states["vectors"]]
    return {"cell": run.cell, "corner": run.corner.name, "process": run.corner.process, "vdd": run.corner.vdd,
            "temp": run.corner.temp, "pins": pins, "leakage": leakage,
            "timing": {run.output: timing}, "probes": screen.probes, "transients": run.transients,
            "screen_limits": {"pct": screen.limits[0], "ps": screen.limits[1]}}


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


def run_characterise(config, pool, probe_pool, corners, cells):
    """Tables on the kit's grid, then rounds of screening and centre probes that add rows and columns."""
    screens = []
    for corner in corners:
        thresholds = Thresholds.from_header(kitlib.header(config.kit_path("liberty", corner=corner.kit_corner)))
        for cell in cells:
            arcs, indices = plan_cell(config, corner, cell)
            states = config.read_states(corner.name, cell)
            run = CellRun(corner, cell, arcs, thresholds, states, indices, config.grid["extra_slew_ns"])
            screens.append(Screen(run, config.screen_limits(corner.name)))

    measure(config, pool, [(screen.run, screen.run.first_points()) for screen in screens], "grid")
    for screen in screens:
        screen.judge_rows()

    rounds = 0
    margin = config.grid["screen_margin"]
    for _ in range(config.grid["probe_rounds"]):
        if not measure(config, probe_pool, [(screen.run, screen.centre_points(margin)) for screen in screens],
                       "probe"):
            break
        rounds += 1
        for screen in screens:
            screen.judge_centres()
        measure(config, probe_pool, [(screen.run, screen.run.fill_points()) for screen in screens], "probe")
    else:
        # the rows and columns of the last round are screened but not probed; their cells stay listed
        for screen in screens:
            screen.centre_points(margin)
            screen.leave_open()

    for screen in screens:
        path = config.tables(screen.run.corner.name, screen.run.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(assemble(screen.run, screen), indent=1))
    return screens, rounds
