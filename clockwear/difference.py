import json

from . import grid, kitlib
from .deck import SUPPLIES
from .gates import SIGN, add_gate_sources
from .measure import Thresholds
from .participation import logical_groups, side_groups
from .points import (EDGES, SIDE_QUANTITIES, Point, leakage_by_state, output_edge, plan_cell, point_values,
                      simulate)


class DifferenceError(Exception):
    pass


def sub_grid(index_1, index_2, added_loads=()):
    """Every slew index and every other load index of the kit's table, both ends kept, with any added loads."""
    loads = list(index_2[::2])
    if loads[-1] != index_2[-1]:
        loads.append(index_2[-1])
    for load in added_loads:
        if not index_2[0] < load < index_2[-1]:
            raise DifferenceError(f"added load {load} lies outside the table's loads {index_2[0]} to {index_2[-1]}")
    return list(index_1), sorted(set(loads) | set(added_loads))


def level_key(dvn, dvp):
    return f"n{dvn:g}p{dvp:g}"


def alone_key(name, level, other):
    return f"G{name}@{level:g}~{other:g}"


def base_key(kind, other):
    """The shift point with a group's own type at 0 and the other type at the given level."""
    return level_key(0.0, other) if kind == "nfet" else level_key(other, 0.0)


def alone_runs(levels):
    """(own level, other type's level) of the runs that shift one group alone: both upper levels with the other
    type at 0, and the top level with the other type at the top as well."""
    return [(level, levels[0]) for level in levels[1:]] + [(levels[-1], levels[-1])]


def shift_settings(devices, levels, alone_groups, groups):
    """(key, {device: dVth}) of every shift point and of each run that shifts one listed group alone."""
    settings = []
    for dvn in levels:
        for dvp in levels:
            level = {"nfet": dvn, "pfet": dvp}
            settings.append((level_key(dvn, dvp), {name: level[device["kind"]] for name, device in devices.items()}))
    for name in alone_groups:
        members = set(groups[name])
        kind = devices[groups[name][0]]["kind"]
        for level, other in alone_runs(levels):
            shifts = {device: (level if device in members else 0.0 if devices[device]["kind"] == kind else other)
                      for device in devices}
            settings.append((alone_key(name, level, other), shifts))
    return settings


def cell_plan(config, corner, cell, levels, added):
    """Points and bookkeeping of one cell's shift runs."""
    arcs, kit_indices = plan_cell(config, corner, cell)
    states = config.read_states(corner.name, cell)
    devices = states["devices"]
    ports = set(states["inputs"]) | set(states["outputs"]) | set(SUPPLIES)
    groups = logical_groups(devices, ports)
    entry = next(iter(arcs["outputs"].values()))
    points, layout = [], []
    for group_index, group in enumerate(entry["groups"]):
        pin = group["related_pin"]
        index_1, index_2 = sub_grid(*kit_indices[group_index], added.get(cell, {}).get(pin, []))
        sides = []
        for side_index, side in enumerate(group["side_states"]):
            taking_part = side_groups(states, pin, side, groups)
            alone = [name for kind in ("nfet", "pfet") if len(taking_part[kind]) > 1 for name in taking_part[kind]]
            # the points of one shift setting follow each other, so that a deck alters the sources seldom
            for key, shifts in shift_settings(devices, levels, alone, groups):
                sources = tuple((name, SIGN[devices[name]["kind"]] * value) for name, value in sorted(shifts.items()))
                for input_edge in EDGES:
                    for slew in index_1:
                        for load in index_2:
                            ident = f"g{group_index}s{side_index}{input_edge[0]}_{slew:.6g}_{load:.6g}_{key}"
                            points.append(Point(ident, group_index, side_index, pin, input_edge,
                                                output_edge(group["timing_sense"], input_edge), slew, load, sources))
            sides.append({"side": side, "participating": taking_part, "alone": alone})
        layout.append({"related_pin": pin, "timing_sense": group["timing_sense"], "index_1": index_1,
                       "index_2": index_2, "sides": sides})
    quiet_points, quiet_layout = quiet_plan(arcs, kit_indices, devices, levels)
    return arcs, states, groups, points, layout, quiet_points, quiet_layout


def quiet_plan(arcs, kit_indices, devices, levels):
    """Points of every quiet state of every input pin at the nine shift points, each kit slew, the first load.

    The input pins' own energy of an aged library is read from these.
    """
    entry = next(iter(arcs["outputs"].values()))
    points, layout = [], {}
    for pin, quiet in entry.get("quiet", {}).items():
        if not quiet:
            continue
        group_index = next(index for index, group in enumerate(entry["groups"]) if group["related_pin"] == pin)
        index_1, index_2 = kit_indices[group_index]
        layout[pin] = {"index_1": list(index_1), "load": index_2[0], "sides": [state["side"] for state in quiet]}
        for key, shifts in shift_settings(devices, levels, [], {}):
            sources = tuple((name, SIGN[devices[name]["kind"]] * value) for name, value in sorted(shifts.items()))
            for side_index, _ in enumerate(quiet):
                for input_edge in EDGES:
                    for slew in index_1:
                        ident = f"q{pin}s{side_index}{input_edge[0]}_{slew:.6g}_{key}"
                        points.append(Point(ident, -1, side_index, pin, input_edge, "", slew, index_2[0], sources))
    return points, layout


def assemble_quiet(levels, layout, values):
    """Each quiet state's energy at zero shift and its shift differences, per input edge, over slew."""
    quiet = {}
    for pin, plan in layout.items():
        states = []
        for side_index, side in enumerate(plan["sides"]):
            def energies(key, input_edge):
                return [values[f"q{pin}s{side_index}{input_edge[0]}_{slew:.6g}_{key}"]["energy"]
                        for slew in plan["index_1"]]

            zero = level_key(0, 0)
            states.append({"side": side,
                           "zero": {edge: energies(zero, edge) for edge in EDGES},
                           "difference": {level_key(dvn, dvp): {edge: [value - low for value, low in
                                                                       zip(energies(level_key(dvn, dvp), edge),
                                                                           energies(zero, edge))]
                                                                for edge in EDGES}
                                          for dvn in levels for dvp in levels if (dvn, dvp) != (0, 0)}})
        quiet[pin] = {"index_1": plan["index_1"], "load": plan["load"], "states": states}
    return quiet


def assemble(cell, corner, levels, groups, devices, layout, values, transients):
    """Zero-shift tables, shift differences and each group's own differences, per side state and output edge.

    A group's own difference is taken from the point with its own type at 0 and the other type at the level
    that the group's run held it at.
    """
    kinds = {name: devices[members[0]]["kind"] for name, members in groups.items()}
    timing = []
    for group_index, group in enumerate(layout):
        sides = []
        for side_index, side in enumerate(group["sides"]):
            entry = dict(side)
            for input_edge in EDGES:
                edge = output_edge(group["timing_sense"], input_edge)

                def table(key, quantity):
                    return [[values[f"g{group_index}s{side_index}{input_edge[0]}_{slew:.6g}_{load:.6g}_{key}"][quantity]
                             for load in group["index_2"]] for slew in group["index_1"]]

                def minus(key, base):
                    return {quantity: [[value - low for value, low in zip(row, low_row)]
                                       for row, low_row in zip(table(key, quantity), table(base, quantity))]
                            for quantity in SIDE_QUANTITIES}

                zero = level_key(0, 0)
                entry[edge] = {
                    "zero": {quantity: table(zero, quantity) for quantity in SIDE_QUANTITIES},
                    "difference": {level_key(dvn, dvp): minus(level_key(dvn, dvp), zero)
                                   for dvn in levels for dvp in levels if (dvn, dvp) != (0, 0)},
                    "alone": {name: {f"{level:g}~{other:g}": minus(alone_key(name, level, other),
                                                                   base_key(kinds[name], other))
                                     for level, other in alone_runs(levels)}
                              for name in side["alone"]},
                }
            sides.append(entry)
        timing.append({key: group[key] for key in ("related_pin", "timing_sense", "index_1", "index_2")} |
                      {"sides": sides})
    return {"cell": cell, "corner": corner, "levels_v": list(levels),
            "groups": groups, "kinds": kinds,
            "devices": {name: device["kind"] for name, device in devices.items()}, "timing": timing,
            "transients": transients}


def largest_zero_difference(fresh, result, limit_pct, limit_ps):
    """(share of the bound, difference in ns, where) of the zero-shift run furthest from the fresh side tables.

    Both are runs of the same cell at the same slew and load, one with gate sources at 0 V, so they must agree
    within the solver's scatter.
    """
    output = next(iter(fresh["timing"]))
    largest = (0.0, 0.0, "")
    for group_index, group in enumerate(result["timing"]):
        fresh_group = fresh["timing"][output][group_index]
        for side_index, side in enumerate(group["sides"]):
            fresh_side = fresh_group["sides"][side_index]
            if fresh_side["side"] != side["side"]:
                raise DifferenceError(f"side state {side['side']} against the fresh table's {fresh_side['side']}")
            for edge in EDGES:
                for quantity in ("delay", "slew"):
                    for row, slew in enumerate(group["index_1"]):
                        for column, load in enumerate(group["index_2"]):
                            try:
                                known = fresh_side[edge][quantity][fresh_group["index_1"].index(slew)][
                                    fresh_group["index_2"].index(load)]
                            except ValueError:
                                raise DifferenceError(f"{group['related_pin']}: sub-grid point ({slew}, {load}) "
                                                      f"is not on the fresh grid") from None
                            gap = abs(side[edge]["zero"][quantity][row][column] - known)
                            share = gap / grid.bound(known, limit_pct, limit_ps * 1e-3)
                            if share > largest[0]:
                                largest = (share, gap, f"{group['related_pin']} {edge} {quantity} at {slew:g} ns, "
                                                f"{load:g} pF, side state {side['side']}")
    return largest


def run_difference(config, pool, corners, cells):
    settings = config.shift
    levels = [float(value) for value in settings["levels_v"]]
    if len(levels) != 3 or levels[0] != 0 or not levels[0] < levels[1] < levels[2]:
        raise DifferenceError(f"shift levels must be 0 and two increasing values, not {levels}")
    added = settings.get("added_loads", {})
    plans, layouts = [], []
    for corner in corners:
        thresholds = Thresholds.from_header(kitlib.header(config.kit_path("liberty", corner=corner.kit_corner)))
        for cell in cells:
            arcs, states, groups, points, layout, quiet_points, quiet_layout = cell_plan(config, corner, cell,
                                                                                         levels, added)
            netlist = config.source_netlist(corner.name, cell)
            netlist.parent.mkdir(parents=True, exist_ok=True)
            fresh = config.netlist(corner.name, cell).read_text()
            header = f"* {cell} with a gate source at 0 V on every device, for the shift runs (clockwear difference)\n"
            netlist.write_text(header + add_gate_sources(fresh, cell, {name: 0.0 for name in states["devices"]}))
            # the quiet points go into decks of their own, so that the timing decks keep their cache keys
            plans += [(corner, cell, arcs, points, thresholds, netlist),
                      (corner, cell, arcs, quiet_points, thresholds, netlist)]
            layouts.append((states, groups, layout, quiet_layout))
    results = simulate(config, pool, plans)
    summary = []
    for number, (states, groups, layout, quiet_layout) in enumerate(layouts):
        corner, cell, arcs, points, thresholds, _ = plans[2 * number]
        quiet_points = plans[2 * number + 1][3]
        raw = {**results[2 * number], **results[2 * number + 1]}
        leakage = leakage_by_state(states)
        values = {point.ident: point_values(point, raw[point.ident], corner, arcs, leakage, config.measure, thresholds)
                  for point in points + quiet_points}
        result = assemble(cell, corner.name, levels, groups, states["devices"], layout, values,
                          len(points) + len(quiet_points))
        result["quiet"] = assemble_quiet(levels, quiet_layout, values)
        fresh = config.read_tables(corner.name, cell)
        share, gap, where = largest_zero_difference(fresh, result, settings["zero_limit_pct"],
                                                    settings["zero_limit_ps"])
        if share > 1:
            raise DifferenceError(f"{cell}: the zero-shift run differs from the fresh table by {gap * 1e3:.3f} ps "
                                  f"({where}), more than {settings['zero_limit_pct']}% or {settings['zero_limit_ps']} ps")
        path = config.differences(corner.name, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1))
        alone = sum(len(side["alone"]) for group in layout for side in group["sides"]) * 2
        summary.append((corner.name, cell, len(points) + len(quiet_points), alone, share, gap))
    return summary
