"""Leakage of every cell and input state, and one cell's first-grid delays and slews, at several gmin values."""
import argparse
import csv
import sys

from clockwear import kitlib
from clockwear.characterise import CellRun
from clockwear.config import Config
from clockwear.leakage import convergence_rows, leakage_table, settings
from clockwear.measure import Thresholds
from clockwear.points import leakage_by_state, plan_cell, point_values, simulate
from clockwear.pool import Pool
from clockwear.states import build_states, states_deck


def leakage_sweep(config, pool, corner, gmins):
    """{gmin: {(cell, state): pW}} from one states deck per gmin."""
    values = settings(config)
    jobs, members = [], None
    for gmin in gmins:
        deck, expected, members = states_deck(config, corner, config.extracted_cells, gmin=gmin)
        jobs.append((deck, expected))
    sweep = {}
    for gmin, results in zip(gmins, pool.run(jobs)):
        sweep[gmin] = {}
        for cell, prefix, subckt, inputs, outputs in members:
            states = build_states(corner, cell, prefix, subckt, inputs, outputs, results,
                                  (values["relative_limit_pct"], values["floor_pw"]))
            sweep[gmin].update({(cell, state): value
                                for state, value in leakage_table(states, f"{cell} at {gmin:g}").items()})
    return sweep


def delay_sweep(config, pool, corner, cell, gmins):
    """{gmin: {point: values}} of the cell's first grid, every gmin on the same points."""
    thresholds = Thresholds.from_header(kitlib.header(config.kit_path("liberty", corner=corner.kit_corner)))
    arcs, indices = plan_cell(config, corner, cell)
    states = config.read_states(corner.name, cell)
    run = CellRun(corner, cell, arcs, thresholds, states, indices, config.grid["extra_slew_ns"])
    points = [point for point in run.first_points() if point.output_edge]
    leakage = leakage_by_state(states)
    sweep = {}
    for gmin in gmins:
        config.measure["gmin"] = gmin
        raw = simulate(config, pool, [(corner, cell, arcs, points, thresholds, None)])[0]
        sweep[gmin] = {point.ident: point_values(point, raw[point.ident], corner, arcs, leakage, config.measure,
                                                 thresholds) for point in points}
    return sweep


def largest_change(values, reference, quantity):
    """(percent, ps, point) of the point whose quantity moves furthest in percent from the reference run."""
    if set(values) != set(reference) or not values:
        raise ValueError(f"the runs hold different points: {sorted(set(values) ^ set(reference))}")
    return max((abs(values[ident][quantity] / settled[quantity] - 1) * 100,
                abs(values[ident][quantity] - settled[quantity]) * 1e3, ident)
               for ident, settled in reference.items())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__nor2_1")
    parser.add_argument("--gmin", type=float, nargs="+", default=[1e-12, 1e-15, 1e-18, 1e-21])
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--output", default="reports/models")
    arguments = parser.parse_args()
    config = Config("clockwear.toml")
    corner = config.corner(arguments.corner)
    limits = settings(config)
    gmins = sorted(arguments.gmin, reverse=True)
    if len(gmins) < 2:
        parser.error("give at least two gmin values")
    pool = Pool(config.build / "study" / "gmin", cache=None, workers=arguments.workers, progress=False)
    folder = config.root / arguments.output
    folder.mkdir(parents=True, exist_ok=True)

    # leakage, each gmin against the next smaller one
    leakage = leakage_sweep(config, pool, corner, gmins)
    keys = sorted(leakage[gmins[0]])
    with open(folder / "gmin_leakage.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "cell", "state"] + [f"leakage_pw_at_{gmin:g}" for gmin in gmins])
        for cell, state in keys:
            writer.writerow([corner.name, cell, state] + [f"{leakage[gmin][cell, state]:.6g}" for gmin in gmins])
    print(f"leakage at {corner.name}, {len(keys)} states; bound {limits['relative_limit_pct']:g}% or "
          f"{limits['floor_pw']:g} pW")
    for larger, smaller in zip(gmins, gmins[1:]):
        rows = []
        for cell in config.extracted_cells:
            states = [state for owner, state in keys if owner == cell]
            rows += convergence_rows(corner.name, cell, {state: leakage[larger][cell, state] for state in states},
                                     {state: leakage[smaller][cell, state] for state in states},
                                     limits["relative_limit_pct"], limits["floor_pw"])
        worst = max(rows, key=lambda row: row["share"])
        print(f"  {larger:g} against {smaller:g}: {sum(not row['passed'] for row in rows)} of {len(rows)} states "
              f"miss; furthest {worst['cell']} {worst['state']} {worst['leakage_pw']:.5g} pW against "
              f"{worst['reference_pw']:.5g} pW ({worst['difference_pct']:+.3g}%)")

    # delays and slews against the smallest gmin
    delays = delay_sweep(config, pool, corner, arguments.cell, gmins[:-1])
    reference = gmins[-2]
    with open(folder / "gmin_delays.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "cell", "quantity", "gmin", "reference_gmin", "points", "largest_change_pct",
                         "change_ps", "at_point"])
        for gmin in gmins[:-2]:
            for quantity in ("delay", "slew"):
                percent, picoseconds, ident = largest_change(delays[gmin], delays[reference], quantity)
                points = len(delays[reference])
                writer.writerow([corner.name, arguments.cell, quantity, f"{gmin:g}", f"{reference:g}", points,
                                 f"{percent:.4f}", f"{picoseconds:.3f}", ident])
                print(f"  {arguments.cell} {quantity} at {gmin:g} against {reference:g}: largest change "
                      f"{percent:.4f}% ({picoseconds:.3f} ps) at {ident} of {points} points")
    stats = pool.stats
    print(f"{stats['points']} points in {stats['decks']} decks, {stats['cpu_s']:.1f} s ngspice CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
