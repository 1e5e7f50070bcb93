"""Delay and slew of one cell's full grid at two print steps, and the ngspice CPU time of each."""
import argparse
import csv
import sys

from clockwear import kitlib
from clockwear.characterise import CellRun
from clockwear.config import Config
from clockwear.measure import Thresholds
from clockwear.points import leakage_by_state, plan_cell, point_values, simulate
from clockwear.pool import Pool


def run(config, corner, cell, fraction, workers):
    config.measure["print_fraction"] = fraction
    pool = Pool(config.build / "study" / "print_step", cache=None, workers=workers, progress=False)
    thresholds = Thresholds.from_header(kitlib.header(config.kit_path("liberty", corner=corner.kit_corner)))
    arcs, indices = plan_cell(config, corner, cell)
    states = config.read_states(corner.name, cell)
    run = CellRun(corner, cell, arcs, thresholds, states, indices, config.grid["extra_slew_ns"])
    points = [point for point in run.first_points() if point.output_edge]
    raw = simulate(config, pool, [(corner, cell, arcs, points, thresholds, None)])[0]
    leakage = leakage_by_state(states)
    values = {point.ident: point_values(point, raw[point.ident], corner, arcs, leakage, config.measure, thresholds)
              for point in points}
    return points, values, pool.stats


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fractions", type=float, nargs=2, default=[0.001, 0.004])
    parser.add_argument("--workers", type=int, default=0)
    parser.add_argument("--limit-pct", type=float, default=0.5)
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()
    config = Config()
    corner = config.corner(arguments.corner)
    fine, coarse = arguments.fractions
    points, reference, fine_stats = run(config, corner, arguments.cell, fine, arguments.workers)
    _, values, coarse_stats = run(config, corner, arguments.cell, coarse, arguments.workers)

    worst = {}
    over = {"delay": [], "slew": []}
    for point in points:
        for quantity in ("delay", "slew"):
            before, after = reference[point.ident][quantity], values[point.ident][quantity]
            change_pct = abs(after / before - 1) * 100
            if change_pct > arguments.limit_pct:
                over[quantity].append(f"{point.ident} {before * 1e3:.2f} ps {change_pct:.3f}%")
            if quantity not in worst or change_pct > worst[quantity][0]:
                worst[quantity] = (change_pct, abs(after - before) * 1e3, point.ident)

    with open(arguments.output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "quantity", "points", "fine_fraction", "coarse_fraction",
                         "worst_change_pct", "change_ps", "point"])
        for quantity, (change_pct, change_ps, ident) in worst.items():
            writer.writerow([arguments.cell, corner.name, quantity, len(points), fine, coarse,
                             f"{change_pct:.3f}", f"{change_ps:.3f}", ident])
    for label, stats in (("fine", fine_stats), ("coarse", coarse_stats)):
        print(f"{label}: {stats['points']} points, {stats['decks']} decks, {stats['cpu_s']:.1f} s ngspice CPU")
    for quantity, (change_pct, change_ps, ident) in worst.items():
        print(f"{quantity}: worst change {change_pct:.3f}% ({change_ps:.3f} ps) at {ident}")
    for quantity, found in over.items():
        print(f"{quantity}: {len(found)} of {len(points)} points move by more than {arguments.limit_pct}%")
        for line in found:
            print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
