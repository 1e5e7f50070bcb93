import argparse
import json
import os
import signal
import sys
import time

from .buildlock import hold
from .config import Config, ConfigError


def name_of(item):
    if isinstance(item, tuple):
        item = item[0]
    return getattr(item, "name", item)


def selected(items, wanted, kind):
    if not wanted:
        return items
    chosen = [item for item in items if name_of(item) in wanted]
    unknown = set(wanted) - {name_of(item) for item in chosen}
    if unknown:
        raise ConfigError(f"unknown {kind}: {sorted(unknown)}")
    return chosen


def make_pool(config, arguments):
    from .pool import Pool
    cache = None if arguments.no_cache else config.build / "cache"
    workers = arguments.workers or config.pool.get("workers", 0)
    return Pool(config.build / "run", cache=cache, workers=workers)


def record_stage(config, stage, stats, begin):
    path = config.build / "stages.jsonl"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        handle.write(json.dumps({"stage": stage, "wall_s": time.monotonic() - begin, **stats}) + "\n")


def report(config, stage, pool, begin):
    stats = pool.stats
    print(f"{stage}: {stats['points']} points in {stats['decks']} decks (one model load each), "
          f"{stats['cached']} decks from cache, {stats.get('dropped', 0)} cache entries dropped, "
          f"{stats.get('retries', 0)} retried, "
          f"{stats['cpu_s']:.0f} s ngspice CPU, {stats.get('wall_s', time.monotonic() - begin):.0f} s wall", flush=True)
    record_stage(config, stage, stats, begin)


def command_extract(config, arguments):
    from .extract import ExtractionError, extract_cell
    begin = time.monotonic()
    cells = selected(config.extracted_cells, arguments.cell, "cell")
    corners = selected(config.corners, arguments.corner, "corner")
    for cell in cells:
        if not config.kit_path("mag", cell=cell).is_file():
            raise ExtractionError(f"{cell}: the kit has no layout at {config.kit_path('mag', cell=cell)}")
    for cell in cells:
        text = extract_cell(cell, config.kit_path("mag", cell=cell), config.kit_path("magicrc"),
                            config.kit_path("spice"), config.build / "extract" / cell)
        for corner in corners:
            path = config.netlist(corner.name, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    print(f"extract: {len(cells)} cells by Magic, written for {len(corners)} corners, "
          f"{time.monotonic() - begin:.0f} s wall", flush=True)
    record_stage(config, "extract", {"points": 0, "decks": 0, "cached": 0, "cpu_s": 0.0, "magic_runs": len(cells)},
                 begin)


def command_models(config, arguments):
    from .subset import netlist_devices, write_subset
    netlists = [config.netlist(corner.name, cell) for corner in config.corners for cell in config.extracted_cells]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise ConfigError(f"no netlist at {missing[0]}; run clockwear extract first")
    manifest = write_subset(config.models, config.processes, netlist_devices(netlists), config.model_subset)
    print(f"models: {config.model_subset.relative_to(config.root)} holds sections {', '.join(manifest['sections'])} "
          f"of {config.models} with the blocks of {', '.join(manifest['blocks'])}", flush=True)


def command_equivalence(config, arguments):
    from .equivalence import EquivalenceError, rows_csv, run_equivalence, summary_csv
    from .pool import Pool
    begin = time.monotonic()
    pool = Pool(config.build / "run", workers=arguments.workers or config.pool.get("workers", 0))
    corners = selected(config.corners, arguments.corner, "corner")
    rows, over, limit = run_equivalence(config, pool, corners, selected(config.cells, arguments.cell, "cell"))
    folder = config.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_subset.csv").write_text(rows_csv(rows))
    summary = summary_csv(rows, limit, pool.deck_cpu)
    (folder / "model_subset_summary.csv").write_text(summary)
    print(summary, end="", flush=True)
    report(config, "equivalence", pool, begin)
    if over:
        listed = "; ".join(f"{corner} {point} {name} {whole!r} against {subset!r} ({relative:.2g})"
                           for corner, point, name, whole, subset, relative in over[:5])
        raise EquivalenceError(f"{len(over)} measures of the subset differ from the whole library by more than "
                               f"{limit:g} relative: {listed}")


def command_states(config, arguments):
    from .states import run_states
    begin = time.monotonic()
    pool = make_pool(config, arguments)
    run_states(config, pool, selected(config.corners, arguments.corner, "corner"),
               selected(config.extracted_cells, arguments.cell, "cell"))
    report(config, "states", pool, begin)


def command_leakage(config, arguments):
    from .leakage import LeakageError, rows_csv, run_convergence, worst
    begin = time.monotonic()
    corners = config.corners + [config.operating(aged) for aged in config.aged]
    rows, gmin, values = run_convergence(config, selected(corners, arguments.corner, "corner"),
                                         selected(config.extracted_cells, arguments.cell, "cell"))
    folder = config.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leakage_convergence.csv").write_text(rows_csv(rows, gmin, values["reference_gmin"]))
    top = worst(rows)
    print(f"leakage: {len(rows)} states at {len({row['corner'] for row in rows})} corners, gmin {gmin:g} against "
          f"{values['reference_gmin']:g}; the furthest is {top['cell']} {top['state']} at {top['corner']}, "
          f"{top['leakage_pw']:.5g} pW against {top['reference_pw']:.5g} pW ({top['difference_pw']:+.3g} pW, "
          f"{top['share']:.0%} of its limit of {top['limit_pw']:.3g} pW)", flush=True)
    record_stage(config, "leakage", {"points": 0, "decks": 0, "cached": 0, "cpu_s": 0.0}, begin)
    missed = [row for row in rows if not row["passed"]]
    if missed:
        listed = "; ".join(f"{row['cell']} {row['state']} at {row['corner']} {row['leakage_pw']:.4g} pW against "
                           f"{row['reference_pw']:.4g} pW" for row in missed)
        raise LeakageError(f"{len(missed)} leakage states move by more than {values['relative_limit_pct']:g}% or "
                           f"{values['floor_pw']:g} pW between gmin {gmin:g} and {values['reference_gmin']:g}: "
                           f"{listed}")


def command_verilog(config, arguments):
    from .kitverilog import specify_delays, write_models
    corner = config.characterised_corners[0]
    delays = {}
    for cell in config.cells:
        delays[cell] = specify_delays(config.read_tables(corner.name, cell))
    path = write_models(config.verilog, config.kit_path("primitives"), config.kit_path("verilog"), delays)
    print(f"verilog: {path.relative_to(config.root)} from the kit's primitives and cell models, "
          f"with the specify delays of {len(delays)} cells at {corner.name}", flush=True)


def command_arcs(config, arguments):
    from .arcs import run_arcs
    corner = selected(config.corners, arguments.corner, "corner")[0]
    cells = selected(config.extracted_cells, arguments.cell, "cell")
    run_arcs(config, corner.name, cells)
    print(f"arcs: {len(cells)} cells, function and senses agree with the kit's Verilog models", flush=True)


def command_characterise(config, arguments):
    from .characterise import run_characterise
    begin = time.monotonic()
    pool = make_pool(config, arguments)
    probe_pool = make_pool(config, arguments)
    screens, rounds = run_characterise(config, pool, probe_pool,
                                       selected(config.characterised_corners, arguments.corner, "corner"),
                                       selected(config.cells, arguments.cell, "cell"))
    report(config, "characterise", pool, begin)
    for screen in screens:
        run = screen.run
        kinds = {}
        for probe in screen.probes:
            counts = kinds.setdefault(probe["kind"], [0, 0])
            counts[0] += 1
            counts[1] += bool(probe["added"])
        rows = [f"{kind} {counts[0]} ({counts[1]} added)" for kind, counts in sorted(kinds.items())]
        print(f"  probes {run.corner.name} {run.cell}: {', '.join(rows) or 'none'}; "
              f"axes {' '.join(f'{len(index_1)}x{len(index_2)}' for index_1, index_2 in run.axes)}", flush=True)
    report(config, f"probe ({rounds} rounds)", probe_pool, begin)


def command_write(config, arguments):
    from .calculator import aged_cell_tables, aged_comment
    from .characterise import closed_tables
    from .liberty import write_library
    fresh = [(corner, None) for corner in config.characterised_corners]
    aged = [(config.operating(corner), corner) for corner in config.aged]
    for corner, aged_corner in selected(fresh + aged, arguments.corner, "corner"):
        cells = []
        for cell in [cell for cell in config.cells if cell not in corner.left_out]:
            source = aged_corner.base if aged_corner else corner.name
            fresh = closed_tables(config.read_tables(source, cell), config.tables(source, cell))
            cells.append(aged_cell_tables(config, aged_corner, cell) if aged_corner else fresh)
        path = config.liberty(corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        comment = aged_comment(config, aged_corner) if aged_corner else None
        write_library(path, path.stem, corner, config.kit_path("liberty", corner=corner.kit_corner), cells,
                      lef_dir=config.kit_path("lef"), comment=comment)
        print(f"write: {path.relative_to(config.root)} with {len(cells)} cells", flush=True)


def command_report(config, arguments):
    from .report import PROBE_HEADER, ReportError, kit_report, plot_histograms, probe_summary
    corners = selected([corner for corner in config.characterised_corners if corner.kit_corner == corner.name],
                       arguments.corner, "corner")
    found = {}

    def tables(corner, cell):
        if (corner, cell) not in found:
            found[corner, cell] = config.read_tables(corner, cell)
        return found[corner, cell]

    limit = config.report["kit_median_limit_pct"]
    result = kit_report(config.build / "signoff" / "sky130hd", [corner.name for corner in corners], tables, limit)
    folder = config.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_medians.csv").write_text(result["medians"])
    (folder / "kit_histograms.csv").write_text(result["histograms"])
    (folder / "kit_classes.csv").write_text(result["classes"])
    for corner, rows in result["rows"].items():
        plot_histograms(rows, corner, folder / f"kit_errors_{corner}.png")
    probes = [probe_summary(corner.name, tables(corner.name, cell))
              for corner in config.characterised_corners for cell in config.cells if cell not in corner.left_out]
    (folder / "probes.csv").write_text("\n".join([PROBE_HEADER] + probes) + "\n")
    print(result["medians"] + result["classes"] + "\n".join([PROBE_HEADER] + probes), flush=True)
    name, error, table, simulated = result["worst"]
    print(f"worst arcs item: {name}, {error:.2f}% ({table:.2f} ps against {simulated:.2f} ps); "
          f"{result['unranked']} slew items over a range of side states are not ranked", flush=True)
    if result["over"]:
        listed = ", ".join(f"{cell} at {corner} {value:.2f}%" for corner, cell, value in result["over"])
        raise ReportError(f"written cells whose own kit median passes {limit}%: {listed}")


def command_compare(config, arguments):
    from .kitcompare import comparable_corners, kit_comparison
    corners = [corner for corner in comparable_corners(config) if corner.characterise]
    result = kit_comparison(config, selected(corners, arguments.corner, "corner"))
    folder = config.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in result["files"].items():
        (folder / name).write_text(text)
    print(result["summary"], end="", flush=True)


def command_age(config, arguments):
    from .age import run_age, run_aged_states
    begin = time.monotonic()
    corners = selected(config.aged, arguments.corner, "aged corner")
    cells = selected(config.extracted_cells, arguments.cell, "cell")
    run_age(config, corners, cells)
    pool = make_pool(config, arguments)
    run_aged_states(config, pool, corners, cells)
    for corner in corners:
        for cell in cells:
            shifts = json.loads(config.shifts(corner.name, cell).read_text())["devices"]
            listed = " ".join(f"{name}={entry['dvth_v'] * 1e3:.2f}" for name, entry in shifts.items())
            print(f"age: {corner.name} {cell} dVth (mV) {listed}", flush=True)
    print(f"age: {len(cells)} cells at {len(corners)} aged corners, with the operating points of their netlists",
          flush=True)
    report(config, "age", pool, begin)


def command_difference(config, arguments):
    from .difference import run_difference
    begin = time.monotonic()
    pool = make_pool(config, arguments)
    summary = run_difference(config, pool, selected(config.shift_corners, arguments.corner, "corner"),
                             selected(config.cells, arguments.cell, "cell"))
    for corner, cell, transients, alone, share, gap in summary:
        print(f"  shifts {corner} {cell}: {transients} transients, {alone} group edges shifted alone; the zero-shift "
              f"run furthest from the fresh tables is {gap * 1e3:.3f} ps off, {100 * share:.0f}% of its bound",
              flush=True)
    report(config, "difference", pool, begin)


def command_calculate(config, arguments):
    from .calculator import run_calculate
    begin = time.monotonic()
    corners = selected(config.aged, arguments.corner, "aged corner")
    written = run_calculate(config, corners, selected(config.cells, arguments.cell, "cell"))
    print(f"calculate: {len(written)} aged tables at {len(corners)} aged corners, "
          f"{time.monotonic() - begin:.0f} s wall", flush=True)
    record_stage(config, "calculate", {"points": 0, "decks": 0, "cached": 0, "cpu_s": 0.0}, begin)


def command_validate(config, arguments):
    from .unseen import (REVIEW_PREFIX, ROW_HEADER, UnseenError, class_csv, histogram, histogram_csv,
                         plot_histograms, read_pending, read_points, review_score, row_csv, run_unseen)
    begin = time.monotonic()
    pool = make_pool(config, arguments)
    folder = config.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    fixed = read_points(config.project_path(config.validation["unseen"]))
    survivors = read_points(config.project_path(config.validation["review_draws"]), review=True)
    pending = read_pending(config.project_path(config.validation["pending"]))
    missed, faults = [], []
    for corner in selected(config.shift_corners, arguments.corner, "corner"):
        cells = selected(config.cells, arguments.cell, "cell")
        every = run_unseen(config, pool, corner, cells, fixed + survivors)
        rows = [row for row in every if row["review_key"] is None]
        drawn = [row for row in every if row["review_key"] is not None]
        if not rows:
            raise UnseenError(f"no unseen point was run at {corner.name}")
        classes = class_csv(rows)
        (folder / "unseen_points.csv").write_text("\n".join([ROW_HEADER] + [row_csv(row) for row in rows]) + "\n")
        (folder / "unseen_classes.csv").write_text(classes)
        (folder / "unseen_histograms.csv").write_text(histogram_csv(histogram(rows)))
        plot_histograms(rows, corner.name, folder / f"unseen_errors_{corner.name}.png")
        print(classes, end="", flush=True)
        missed += [f"{row['name']} {row['quantity']} {row['error_pct']:+.2f}% ({row['error_ps']:+.2f} ps)"
                   for row in rows if not row["passed"]]
        # the score of the review draws; a survivor of a cell that was not selected is not judged
        judged = [entry for entry in survivors if entry["cell"] in cells]
        lines, found = review_score(judged, drawn, pending, survivors)
        (folder / "review_draws.csv").write_text("\n".join(
            [ROW_HEADER] + [row_csv(dict(row, name=row["review_key"][len(REVIEW_PREFIX):])) for row in drawn]) + "\n")
        print(f"review draws at {corner.name}: {len(judged)} survivors, "
              f"{sum('misses' in line for line in lines)} miss", flush=True)
        for line in lines:
            print(f"  {line}", flush=True)
        faults += found
    report(config, "validate", pool, begin)
    if missed or faults:
        raise UnseenError("; ".join(
            ([f"{len(missed)} unseen-shift values miss the bound: {'; '.join(missed)}"] if missed else []) +
            ([f"the pending list disagrees with the review draws: {'; '.join(faults)}"] if faults else [])))


def command_trend(config, arguments):
    from .trend import run_trend
    cells = selected(config.cells, arguments.cell, "cell")
    folder = run_trend(config, cells, "sky130_fd_sc_hd__nor2_1")
    print(f"trend: device shifts and arc delays of {len(cells)} cells at {len(config.aged)} aged corners, and the "
          f"nor2_1 delays against age, in {folder.relative_to(config.root)}", flush=True)


def command_ring(config, arguments):
    from .ring.model import RingError
    from .ring.step import listed_score, run_ring
    from .unseen import read_pending
    begin = time.monotonic()
    if not config.ring:
        raise ConfigError(f"{config.path}: no [ring] table")
    every = config.ring["profiles"] + config.ring.get("listed", [])
    chosen = selected(every, arguments.profile, "ring profile")
    listed = [path for path in config.ring.get("listed", []) if path in chosen]
    pool = make_pool(config, arguments)
    benches, runs, failures, scores = run_ring(config, pool, [path for path in chosen if path not in listed], listed)
    for bench in benches:
        fresh = runs[bench.profile.name][0]
        for run in runs[bench.profile.name]:
            sta = run.sta["period_ns"] * 1e3 if run.sta else float("nan")
            if run.loop:
                closed = f"{run.loop['period_ns'] * 1e3:.2f} ps, error {run.loop['error_pct']:+.2f}%"
            else:
                closed = "no closed-loop period"
            change = ""
            if run is not fresh and run.loop and fresh.loop and fresh.sta:
                change = (f", change {100 * (run.sta['period_ns'] / fresh.sta['period_ns'] - 1):+.3f}% predicted "
                          f"and {100 * (run.loop['period_ns'] / fresh.loop['period_ns'] - 1):+.3f}% closed loop")
            print(f"ring: {bench.profile.name} {run.label}: iteration {run.prediction.period_ns * 1e3:.2f} ps "
                  f"({run.prediction.laps} laps), OpenSTA {sta:.2f} ps, closed loop {closed}{change}", flush=True)
    report(config, "ring", pool, begin)
    pending = read_pending(config.project_path(config.validation["pending"]))
    lines, faults = listed_score(scores, pending, list(scores),
                                 every=len(listed) == len(config.ring.get("listed", [])))
    for line in lines:
        print(f"ring listed: {line}", flush=True)
    if failures or faults:
        raise RingError("; ".join(([f"{len(failures)} ring checks failed: " + "; ".join(failures)] if failures else [])
                                  + ([f"the pending list disagrees with the listed rings: {'; '.join(faults)}"]
                                     if faults else [])))


def command_fit(config, arguments):
    from .fit import run_fit
    begin = time.monotonic()
    summary = run_fit(config)
    print(summary, flush=True)
    record_stage(config, "fit", {"points": 0, "decks": 0, "cached": 0, "cpu_s": 0.0}, begin)


COMMANDS = {
    "extract": command_extract,
    "models": command_models,
    "equivalence": command_equivalence,
    "states": command_states,
    "leakage": command_leakage,
    "verilog": command_verilog,
    "arcs": command_arcs,
    "characterise": command_characterise,
    "write": command_write,
    "report": command_report,
    "compare": command_compare,
    "age": command_age,
    "fit": command_fit,
    "difference": command_difference,
    "calculate": command_calculate,
    "validate": command_validate,
    "trend": command_trend,
    "ring": command_ring,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clockwear")
    parser.add_argument("step", choices=sorted(COMMANDS))
    parser.add_argument("--config", default="clockwear.toml")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--cell", action="append", help="only this cell (repeatable)")
    parser.add_argument("--profile", action="append", help="only this ring profile, as [ring] profiles names it "
                                                           "(repeatable)")
    parser.add_argument("--workers", type=int, default=0, help="ngspice processes at once (default: cores)")
    parser.add_argument("--no-cache", action="store_true", help="simulate every deck again")
    arguments = parser.parse_args(argv)
    # a job started in the background inherits an ignored SIGINT, and SIGTERM must stop ngspice as well
    handlers = signal.signal(signal.SIGINT, signal.default_int_handler), signal.signal(signal.SIGTERM, interrupt)
    try:
        config = Config(arguments.config)
        with hold(config.build, ["clockwear", *(sys.argv[1:] if argv is None else argv)]):
            COMMANDS[arguments.step](config, arguments)
    except KeyboardInterrupt as error:
        print(f"clockwear {arguments.step}: {error or 'interrupted'}", file=sys.stderr, flush=True)
        return 130
    except Exception as error:
        if os.environ.get("CLOCKWEAR_TRACEBACK"):
            raise
        print(f"clockwear {arguments.step}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGINT, handlers[0])
        signal.signal(signal.SIGTERM, handlers[1])
    return 0


def interrupt(number, frame):
    raise KeyboardInterrupt


if __name__ == "__main__":
    sys.exit(main())
