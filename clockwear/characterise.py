import json
import math
from dataclasses import dataclass

from . import kitlib
from .deck import cell_deck, level_param
from .measure import (MeasureError, Thresholds, check_settled, crossing, internal_energy, ramp_time,
                      stop_time)
from .netlist import read_subckt
from .pool import SimulationError

EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Point:
    ident: str
    group: int
    side: int
    input_edge: str
    output_edge: str
    slew: float
    load: float
    row: str


def output_edge(sense, input_edge):
    return input_edge if sense == "positive_unate" else OTHER[input_edge]


def side_label(side):
    return "&".join(f"{pin}" if bit else f"!{pin}" for pin, bit in sorted(side.items())) or "-"


def plan_points(groups, indices, extra_slews):
    """Every transient of one cell: each group, side state, input edge, slew and load.

    The extra slews are probe rows; they enter a table only where linear interpolation misses.
    """
    points = []
    for group_index, group in enumerate(groups):
        index_1, index_2 = indices[group_index]
        rows = [("grid", slew) for slew in index_1] + [("probe", slew) for slew in extra_slews
                                                      if index_1[0] < slew < index_1[-1] and slew not in index_1]
        for side_index, _ in enumerate(group["side_states"]):
            for input_edge in EDGES:
                for row, slew in rows:
                    for load in index_2:
                        ident = f"g{group_index}s{side_index}{input_edge[0]}_{slew:.6g}_{load:.6g}"
                        points.append(Point(ident, group_index, side_index, input_edge,
                                            output_edge(group["timing_sense"], input_edge), slew, load, row))
    return points


def point_stop_ns(point, thresholds, measure):
    ramp = ramp_time(point.slew, thresholds, point.input_edge)
    return stop_time(measure["input_delay_ns"], ramp, point.load * 1e3, measure["sizing_resistance_kohm"] * 1e-3,
                     measure["parasitic_ff"], measure["settle_constants"])


def point_control(point, pin, side, inputs, corner, thresholds, measure):
    vdd = corner.vdd
    tstop_ns = point_stop_ns(point, thresholds, measure)
    lines = []
    for other in inputs:
        if other == pin:
            start, end = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
        else:
            start = end = vdd * side[other]
        lines += [f"alterparam {level_param(other, 0)}={start}", f"alterparam {level_param(other, 1)}={end}"]
    ramp = ramp_time(point.slew, thresholds, point.input_edge)
    lines += [f"alterparam ramp={ramp:.9g}n", f"alterparam cload={point.load}p", "reset"]
    tstep = tstop_ns * measure["print_fraction"]
    lines.append(f"tran {tstep:.6g}n {tstop_ns:.6g}n")
    return lines, tstop_ns


def measure_lines(point, pin, output, corner, thresholds, tstop_ns):
    vdd = corner.vdd
    input_level = crossing(vdd, thresholds.input_rise if point.input_edge == "rise" else thresholds.input_fall)
    output_level = crossing(vdd, thresholds.output_rise if point.output_edge == "rise" else thresholds.output_fall)
    if point.output_edge == "rise":
        first = crossing(vdd, thresholds.slew_lower_rise)
        second = crossing(vdd, thresholds.slew_upper_rise)
    else:
        first = crossing(vdd, thresholds.slew_upper_fall)
        second = crossing(vdd, thresholds.slew_lower_fall)
    return [
        f"meas tran delay trig v({pin}) val={input_level} {point.input_edge}=1 "
        f"targ v({output}) val={output_level} {point.output_edge}=1",
        f"meas tran slew trig v({output}) val={first} {point.output_edge}=1 targ v({output}) val={second} {point.output_edge}=1",
        f"meas tran qvpwr integ i(vpwr) from=0 to={tstop_ns:.6g}n",
        f"meas tran qvpb integ i(vpb) from=0 to={tstop_ns:.6g}n",
        f"meas tran qin integ i(v_{pin.lower()}) from=0 to={tstop_ns:.6g}n",
        f"let vend = v({output})[length(v({output}))-1]",
        f'echo "point {point.ident} delay=$&delay slew=$&slew qvpwr=$&qvpwr qvpb=$&qvpb qin=$&qin vend=$&vend"',
    ]


def build_decks(config, corner, cell, arcs, points, thresholds, step_divider=1, label="tran"):
    netlist = config.netlist(corner.name, cell)
    subckt = read_subckt(netlist, cell)
    inputs = arcs["inputs"]
    outputs = list(arcs["outputs"])
    if len(outputs) != 1:
        raise SimulationError(f"{cell}: cells with {len(outputs)} outputs are not supported")
    output = outputs[0]
    groups = arcs["outputs"][output]["groups"]
    measure = dict(config.measure)
    measure["print_fraction"] = measure["print_fraction"] / step_divider
    most = config.pool.get("points_per_deck", 200)
    count = -(-len(points) // most)
    size = -(-len(points) // count)
    chunks = [points[start:start + size] for start in range(0, len(points), size)]
    jobs = []
    for number, chunk in enumerate(chunks):
        control = []
        for point in chunk:
            group = groups[point.group]
            pin = group["related_pin"]
            side = group["side_states"][point.side]
            lines, tstop_ns = point_control(point, pin, side, inputs, corner, thresholds, measure)
            control += lines + measure_lines(point, pin, output, corner, thresholds, tstop_ns)
        deck = cell_deck(f"{label}_{corner.name}_{cell}_{number}", "transient deck", cell, corner, netlist,
                         config.models, config.measure["options"], subckt.ports, inputs, outputs, control,
                         tdelay_ns=config.measure["input_delay_ns"])
        jobs.append((deck, [point.ident for point in chunk]))
    return jobs


def simulate(config, pool, plans):
    """Results of every point of every plan in one pool run.

    A failed measure is retried once with a smaller step; a second failure is an error.
    """
    jobs, owners = [], []
    for number, (corner, cell, arcs, points, thresholds) in enumerate(plans):
        decks = build_decks(config, corner, cell, arcs, points, thresholds)
        jobs += decks
        owners += [number] * len(decks)
    results = [{} for _ in plans]
    for number, output in zip(owners, pool.run(jobs)):
        results[number].update(output)
    retry, retry_owners = [], []
    for number, (corner, cell, arcs, points, thresholds) in enumerate(plans):
        failed = [point for point in points if results[number][point.ident] is None]
        if failed:
            pool.stats["retries"] = pool.stats.get("retries", 0) + len(failed)
            decks = build_decks(config, corner, cell, arcs, failed, thresholds, step_divider=10, label="retry")
            retry += decks
            retry_owners += [number] * len(decks)
    for number, output in zip(retry_owners, pool.run(retry) if retry else []):
        results[number].update(output)
    for number, (corner, cell, arcs, points, thresholds) in enumerate(plans):
        still = [point.ident for point in points if results[number][point.ident] is None]
        if still:
            raise SimulationError(f"{cell} at {corner.name}: measures failed after a retry at {still[:5]}")
    return results


def leakage_by_state(states):
    return {tuple(sorted(row["inputs"].items())): row["leakage_nw"] for row in states["vectors"]}


def point_values(point, values, corner, arcs, states_leakage, measure, thresholds):
    """Delay and slew in ns, internal energy in pJ and input charge in pC of one point, after the settle check."""
    output = next(iter(arcs["outputs"]))
    group = arcs["outputs"][output]["groups"][point.group]
    pin = group["related_pin"]
    side = group["side_states"][point.side]
    vdd = corner.vdd
    rail = vdd if point.output_edge == "rise" else 0.0
    check_settled(f"{point.ident}", values["vend"], rail, vdd, measure["settle_pct"])
    start = dict(side, **{pin: 0 if point.input_edge == "rise" else 1})
    end = dict(side, **{pin: 1 if point.input_edge == "rise" else 0})
    leakage_w = 0.5 * (states_leakage[tuple(sorted(start.items()))] + states_leakage[tuple(sorted(end.items()))]) * 1e-9
    tstop = point_stop_ns(point, thresholds, measure) * 1e-9
    supply_charge = -(values["qvpwr"] + values["qvpb"])
    energy = internal_energy(supply_charge, vdd, point.load * 1e-12, point.output_edge, leakage_w, tstop)
    for name in ("delay", "slew"):
        if not math.isfinite(values[name]):
            raise MeasureError(f"{point.ident}: {name} is not finite")
    if values["slew"] <= 0:
        raise MeasureError(f"{point.ident}: slew {values['slew']} is not positive")
    return {"delay": values["delay"] * 1e9, "slew": values["slew"] * 1e9 / thresholds.slew_derate,
            "energy": energy * 1e12, "input_charge": -values["qin"] * 1e12}


def slowest(candidates):
    """The side state entry with the largest delay; its slew and energy go with it."""
    if not candidates:
        raise ValueError("no side state to choose from")
    return max(candidates, key=lambda entry: entry["delay"])


def interpolation_misses(grid_rows, probe_row, index_1, slew, limit_pct, limit_ps):
    """Loads at which a probe row differs from linear interpolation along the slew axis by more than the bound."""
    below = max(position for position, value in enumerate(index_1) if value < slew)
    above = below + 1
    weight = (slew - index_1[below]) / (index_1[above] - index_1[below])
    misses = []
    for column, measured in enumerate(probe_row):
        estimate = grid_rows[below][column] + weight * (grid_rows[above][column] - grid_rows[below][column])
        error_ps = abs(estimate - measured) * 1e3
        if error_ps > limit_ps and error_ps > abs(measured) * 1e3 * limit_pct / 100.0:
            misses.append(column)
    return misses


def assemble(cell, corner, arcs, states, points, values, thresholds, limits):
    """Liberty tables of one cell from the point values; probe rows join a table only where they are needed."""
    output = next(iter(arcs["outputs"]))
    entry = arcs["outputs"][output]
    by_ident = {point.ident: point for point in points}
    timing = []
    probes = []
    charges = {}
    for group_index, group in enumerate(entry["groups"]):
        mine = [point for point in points if point.group == group_index]
        loads = sorted({point.load for point in mine})
        grid = sorted({point.slew for point in mine if point.row == "grid"})
        extra = sorted({point.slew for point in mine if point.row == "probe"})
        tables = {}
        for edge in EDGES:
            cells = {}
            for point in mine:
                if point.output_edge == edge:
                    cells.setdefault((point.slew, point.load), []).append(values[point.ident])
            tables[edge] = {key: slowest(candidates) for key, candidates in cells.items()}
        kept = []
        for slew in extra:
            worst = []
            for edge in EDGES:
                for quantity in ("delay", "slew"):
                    rows = [[tables[edge][(row, load)][quantity] for load in loads] for row in grid]
                    probe = [tables[edge][(slew, load)][quantity] for load in loads]
                    misses = interpolation_misses(rows, probe, grid, slew, *limits)
                    worst += [f"{quantity} {edge} at {loads[column] * 1e3:.4g} fF" for column in misses]
            probes.append({"related_pin": group["related_pin"], "timing_sense": group["timing_sense"],
                           "slew": slew, "kept": bool(worst), "misses": worst})
            if worst:
                kept.append(slew)
        index_1 = sorted(grid + kept)

        def table(edge, quantity):
            return [[tables[edge][(slew, load)][quantity] for load in loads] for slew in index_1]

        timing.append({"related_pin": group["related_pin"], "timing_sense": group["timing_sense"],
                       "timing_type": "combinational", "index_1": index_1, "index_2": loads,
                       "cell_rise": table("rise", "delay"), "cell_fall": table("fall", "delay"),
                       "rise_transition": table("rise", "slew"), "fall_transition": table("fall", "slew"),
                       "rise_power": table("rise", "energy"), "fall_power": table("fall", "energy")})
        for point in mine:
            key = (group["related_pin"], point.input_edge, point.group, point.side)
            charges.setdefault(key, []).append(abs(values[point.ident]["input_charge"]))
    pins = {}
    for pin in arcs["inputs"]:
        capacitance = {}
        for edge in EDGES:
            medians = [sorted(found)[len(found) // 2] for (name, input_edge, _, _), found in charges.items()
                       if name == pin and input_edge == edge]
            if not medians:
                raise MeasureError(f"{cell}: no transient drives pin {pin} {edge}")
            capacitance[edge] = max(medians) / corner.vdd
        pins[pin] = {"direction": "input", "rise_capacitance": capacitance["rise"],
                     "fall_capacitance": capacitance["fall"]}
    pins[output] = {"direction": "output", "function": entry["function"],
                    "max_capacitance": max(max(group["index_2"]) for group in timing)}
    leakage = [{"when": side_label(row["inputs"]), "value": row["leakage_nw"]} for row in states["vectors"]]
    return {"cell": cell, "corner": corner.name, "pins": pins, "leakage": leakage,
            "timing": {output: timing}, "probes": probes}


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
    return arcs, plan_points(groups, indices, config.grid["extra_slew_ns"])


def run_characterise(config, pool, corners, cells):
    plans = []
    for corner in corners:
        thresholds = Thresholds.from_header(kitlib.header(config.kit_path("liberty", corner=corner.kit_corner)))
        for cell in cells:
            arcs, points = plan_cell(config, corner, cell)
            plans.append((corner, cell, arcs, points, thresholds))
    limits = (config.grid["probe_limit_pct"], config.grid["probe_limit_ps"])
    for (corner, cell, arcs, points, thresholds), raw in zip(plans, simulate(config, pool, plans)):
        states = json.loads(config.states(corner.name, cell).read_text())
        leakage = leakage_by_state(states)
        values = {point.ident: point_values(point, raw[point.ident], corner, arcs, leakage, config.measure, thresholds)
                  for point in points}
        tables = assemble(cell, corner, arcs, states, points, values, thresholds, limits)
        path = config.tables(corner.name, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(tables, indent=1))
