"""nor2_1's rising-output delays with the extracted netlist's pfet_01v8_hvt devices and with standard-Vt pfet_01v8
in their place, against the kit's cell_rise table on the kit's own grid."""
import argparse
import csv
import math
import re
import statistics
import sys
import time

from clockwear import kitlib
from clockwear.config import Config
from clockwear.measure import MeasureError, Thresholds
from clockwear.points import arc_points, leakage_by_state, plan_cell, point_values, simulate
from clockwear.pool import Pool, SimulationError
from clockwear.subset import SubsetError, checked_subset, netlist_devices, write_subset

CELL = "sky130_fd_sc_hd__nor2_1"
CORNER = "tt_025C_1v80"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
STANDARD = "sky130_fd_pr__pfet_01v8"
# the grid's middle 3 x 3: the third to fifth slew and the third to fifth load
MIDDLE = slice(2, 5)


def substituted(text, old=HVT, new=STANDARD):
    """The netlist text with every whole word old on a line that is not a comment made new.

    A word is bounded by whitespace, so longer names that hold old stay; ngspice reads names in any case.
    """
    pattern = re.compile(rf"(?<!\S){re.escape(old)}(?!\S)", re.IGNORECASE)
    lines, count = [], 0
    for line in text.splitlines(keepends=True):
        if not line.lstrip().startswith("*"):
            line, found = pattern.subn(new, line)
            count += found
        lines.append(line)
    if not count:
        raise ValueError(f"the netlist has no {old} device to replace")
    return "".join(lines)


def load_slope(table, loads):
    """Median over the rows (slews) of the least-squares slope of delay against load.

    Delays in ns over loads in pF give ns/pF, which is ps/fF.
    """
    mean_load = statistics.fmean(loads)
    spread = sum((load - mean_load) ** 2 for load in loads)
    slopes = []
    for row in table:
        if len(row) != len(loads):
            raise ValueError(f"a row of {len(row)} values against {len(loads)} loads")
        mean_delay = statistics.fmean(row)
        slopes.append(sum((load - mean_load) * (delay - mean_delay) for load, delay in zip(loads, row)) / spread)
    return statistics.median(slopes)


def middle(table):
    return [row[MIDDLE] for row in table[MIDDLE]]


def ratio_summary(table, kit):
    """Median, least and greatest of the point-by-point ratios of a table to the kit's."""
    ratios = [value / reference for row, kit_row in zip(table, kit, strict=True)
              for value, reference in zip(row, kit_row, strict=True)]
    return statistics.median(ratios), min(ratios), max(ratios)


def kit_rise_tables(path, cell):
    """The kit's cell_rise values in ns by related pin, with their slew (ns) and load (pF) indices."""
    head = kitlib.header(path)
    time_unit = str(head["time_unit"]).strip('"').lower()
    load_unit = head["capacitive_load_unit"]
    if time_unit != "1ns" or float(load_unit[0]) != 1.0 or str(load_unit[1]).strip('"').lower() != "pf":
        raise ValueError(f"{path}: tables in {time_unit} and {load_unit}, not 1ns and 1 pF")
    tables = {}
    for pin in kitlib.cell(path, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            table = timing.get_groups("cell_rise")[0]
            tables[str(timing["related_pin"]).strip('"')] = (
                [float(value) for value in table.get_array("index_1")[0]],
                [float(value) for value in table.get_array("index_2")[0]],
                [[float(value) for value in row] for row in table.get_array("values")])
    return tables


def standard_vt(config, folder):
    """The netlist copy with standard-Vt pFETs, and a Config whose decks load a model subset of its devices."""
    netlist = folder / f"{CELL}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(substituted(config.netlist(CORNER, CELL).read_text()))
    devices = netlist_devices([netlist])
    if HVT in devices or STANDARD not in devices:
        raise ValueError(f"{netlist}: devices {sorted(devices)} after the substitution")
    write_subset(config.models, config.processes, devices, folder / "models", command="python scripts/pfet_vt.py")
    other = Config(config.path)
    other.pool = dict(config.pool)
    # deck_models is a cached property, so this value stands in for the project's subset
    other.deck_models = checked_subset(folder / "models", other.models, other.processes)
    return netlist, other


def rise_points(arcs, indices):
    """The points of each timing group whose output rises, on the group's kit grid, by related pin."""
    groups = next(iter(arcs["outputs"].values()))["groups"]
    chosen = {}
    for group_index, group in enumerate(groups):
        if len(group["side_states"]) != 1:
            raise ValueError(f"{CELL}: pin {group['related_pin']} has {len(group['side_states'])} side states")
        index_1, index_2 = indices[group_index]
        found = [point for point in arc_points(group_index, group, index_1, index_2) if point.output_edge == "rise"]
        chosen[group["related_pin"]] = (index_1, index_2, {(point.slew, point.load): point for point in found})
    return chosen


def rise_tables(config, pool, corner, netlist, thresholds, arcs, chosen, states):
    """cell_rise in ns by related pin on the kit's grid, from the one side state of each group."""
    points = [point for _, _, by_grid in chosen.values() for point in by_grid.values()]
    raw = simulate(config, pool, [(corner, CELL, arcs, points, thresholds, netlist)])[0]
    leakage = leakage_by_state(states)
    return {pin: [[point_values(by_grid[slew, load], raw[by_grid[slew, load].ident], corner, arcs, leakage,
                                config.measure, thresholds)["delay"] for load in index_2] for slew in index_1]
            for pin, (index_1, index_2, by_grid) in chosen.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", default="build/study/pfet_vt")
    parser.add_argument("--output", default="reports/kit/nor2_1_pfet_vt.csv")
    arguments = parser.parse_args()
    begin = time.monotonic()
    config = Config("clockwear.toml")
    folder = config.root / arguments.folder
    corner = config.corner(CORNER)
    kit_path = config.kit_path("liberty", corner=corner.kit_corner)
    thresholds = Thresholds.from_header(kitlib.header(kit_path))
    arcs, indices = plan_cell(config, corner, CELL)
    states = config.read_states(corner.name, CELL)
    kit = kit_rise_tables(kit_path, CELL)
    for group, (index_1, index_2) in zip(next(iter(arcs["outputs"].values()))["groups"], indices):
        if kit[group["related_pin"]][:2] != (list(index_1), list(index_2)):
            raise ValueError(f"pin {group['related_pin']}: the kit's cell_rise indices are not plan_cell's")

    try:
        netlist, other = standard_vt(config, folder)
    except (ValueError, SubsetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    chosen = rise_points(arcs, indices)
    count = sum(len(by_grid) for _, _, by_grid in chosen.values())
    runs = [("pfet_01v8_hvt", config, config.netlist(CORNER, CELL)), ("pfet_01v8", other, netlist)]
    pool = Pool(folder / "run", cache=None, workers=arguments.workers, progress=False)
    results = {}
    for source, run_config, run_netlist in runs:
        # a netlist's points would fit one deck and run on one ngspice, so each worker gets a deck
        run_config.pool["points_per_deck"] = math.ceil(count / arguments.workers)
        try:
            results[source] = rise_tables(run_config, pool, corner, run_netlist, thresholds, arcs, chosen, states)
        except (SimulationError, MeasureError) as error:
            print(f"error: {source}: {error}", file=sys.stderr)
            return 1

    rows = []
    for pin in sorted(kit):
        index_1, index_2, kit_table = kit[pin]
        for source, table in [("kit", kit_table)] + [(source, results[source][pin]) for source, _, _ in runs]:
            median, least, greatest = ratio_summary(table, kit_table)
            rows.append({"cell": CELL, "corner": CORNER, "table": "cell_rise", "pin": pin, "source": source,
                         "points": sum(len(row) for row in table),
                         "median_ratio_to_kit": f"{median:.4f}", "least_ratio_to_kit": f"{least:.4f}",
                         "greatest_ratio_to_kit": f"{greatest:.4f}",
                         "load_slope_ps_per_ff_median_of_7_slews": f"{load_slope(table, index_2):.3f}",
                         "load_slope_ps_per_ff_middle_3x3": f"{load_slope(middle(table), index_2[MIDDLE]):.3f}"})
    output = config.root / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    slews, loads = kit["A"][0], kit["A"][1]
    print(f"{CELL} at {CORNER}: output rise of pins A and B, the kit's {len(slews)} slews x {len(loads)} loads, "
          f"on {config.netlist(CORNER, CELL).relative_to(config.root)} and on "
          f"{netlist.relative_to(config.root)} ({HVT} -> {STANDARD})")
    print(f"middle 3 x 3: slews {', '.join(f'{value:g}' for value in slews[MIDDLE])} ns, "
          f"loads {', '.join(f'{value * 1e3:g}' for value in loads[MIDDLE])} fF")
    stats = pool.stats
    print(f"{stats['points']} points, {stats['decks']} decks, {stats.get('retries', 0)} retried, "
          f"{stats['cpu_s']:.1f} s ngspice CPU, {time.monotonic() - begin:.1f} s wall")
    for row in rows:
        print(f"  {row['pin']} {row['source']:<14} median ratio {row['median_ratio_to_kit']} "
              f"({row['least_ratio_to_kit']}..{row['greatest_ratio_to_kit']}), "
              f"slope {row['load_slope_ps_per_ff_median_of_7_slews']} ps/fF")
    print(f"written {output.relative_to(config.root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
