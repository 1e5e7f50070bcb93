import json
import math
from dataclasses import dataclass, field

from ..age import read_cards
from ..calculator import CellCalculator
from ..kitmodels import oxide_thickness_nm
from ..trend import age_grid, finish_age_plot
from .model import BUFFER, EDGES, RingError, stage_name
from .predict import Arc, predict
from .profile import read_arcs, read_profile, resolve
from .stress import card_shifts, class_shifts, ring_devices, stated_shifts, stopped_level

WRITTEN = "written by clockwear ring"
FRESH = "fresh"
STATED = "shifted"
# the device classes whose change alone the report gives, each with its own classes
ALONE = (("enable pFETs", ("enable_pfet",)), ("enable nFETs", ("enable_nfet",)), ("ring pFETs", ("ring_pfet",)),
         ("ring nFETs", ("ring_nfet",)), ("buffer", ("buffer_nfet", "buffer_pfet")))


@dataclass
class Run:
    """One age of a profile: its shifts, the iteration, and what OpenSTA and the closed loop make of it."""
    label: str
    age_s: float
    shifts: dict
    prediction: object
    entries: dict = None
    sta: dict = None
    own: dict = None
    loop: dict = None
    alone: dict = field(default_factory=dict)


class RingBench:
    """A profile's ring with the calculators, states and cards of its cells at its corner."""

    def __init__(self, config, path):
        self.config = config
        self.profile = read_profile(config.project_path(path))
        self.ring = resolve(config, self.profile)
        self.corner = config.corner(self.ring.corner)
        self.settings = config.ring
        arcs = {cell: read_arcs(config, cell, self.profile.path) for cell in (self.ring.cell, self.ring.buffer)}
        calculators, states = {}, {}
        for cell in arcs:
            calculators[cell] = CellCalculator(config.read_tables(self.corner.name, cell),
                                               json.loads(config.differences(self.corner.name, cell).read_text()),
                                               config.shift["finger_spread_v"])
            states[cell] = config.read_states(self.corner.name, cell)
        self.stage_arc = Arc(calculators[self.ring.cell], self.ring.ring_pin,
                             {self.ring.enable_pin: self.ring.run_level}, self.corner.vdd)
        self.buffer_arc = Arc(calculators[self.ring.buffer], self.ring.buffer_pin, {}, self.corner.vdd)
        self.stage_states, self.buffer_states = states[self.ring.cell], states[self.ring.buffer]
        self.devices = ring_devices(self.ring, self.stage_states, self.buffer_states)
        self.quiet_level = stopped_level(self.ring, arcs[self.ring.cell])
        self.cards = read_cards(config.project_path(card) for card in self.profile.cards)
        self._oxide = {}

    def oxide(self, model):
        if model not in self._oxide:
            self._oxide[model] = oxide_thickness_nm(self.config.models, self.corner.process, model)
        return self._oxide[model]

    def predict(self, shifts, label):
        return predict(self.ring, self.stage_arc, self.buffer_arc, shifts, label,
                       self.settings["repeat_limit_pct"], self.settings["laps"])

    def zero(self):
        return {instance: {name: 0.0 for name in members} for instance, members in self.devices.items()}

    def aged(self, age_s, frequency_hz):
        return card_shifts(self.ring, self.corner, self.profile.mode, self.quiet_level, age_s, frequency_hz,
                           self.stage_states, self.buffer_states, self.cards, self.oxide)

    def runs(self):
        """The fresh ring and every age (or the stated shifts), each with its iteration."""
        fresh = Run(FRESH, 0.0, self.zero(), self.predict(self.zero(), FRESH))
        if self.profile.stated:
            shifts = stated_shifts(self.profile, self.devices)
            return [fresh, Run(STATED, 0.0, shifts, self.predict(shifts, STATED))]
        runs = [fresh]
        for label, age_s in self.profile.ages:
            shifts, entries = self.aged(age_s, self.frequency(fresh))
            run = Run(label, age_s, shifts, self.predict(shifts, label), entries)
            for name, classes in ALONE:
                alone = self.predict(class_shifts(shifts, self.devices, classes), f"{label} {name} alone")
                run.alone[name] = alone.period_ns
            runs.append(run)
        return runs

    def frequency(self, fresh):
        # the fresh ring's own frequency is used throughout a stress
        return 1.0 / (fresh.prediction.period_ns * 1e-9)

    def trend(self, fresh):
        """Predicted period and frequency ratio on a log time grid up to the profile's last age."""
        last = max(age_s for _, age_s in self.profile.ages)
        rows = []
        for age_s in age_grid(last, self.settings["trend_per_decade"]):
            shifts, _ = self.aged(age_s, self.frequency(fresh))
            period = self.predict(shifts, f"{age_s:g} s").period_ns
            rows.append({"age_s": age_s, "period_ps": period * 1e3,
                         "ratio": fresh.prediction.period_ns / period})
        return rows


def change_pct(value, fresh):
    return 100.0 * (value - fresh) / fresh


def period_record(bench, run, fresh):
    """period.json of one run: the slews, loads and delays of every instance and the three periods."""
    prediction = run.prediction

    def arc_entry(arc):
        return {"instance": arc.instance, "cell": arc.cell, "input_pin": arc.input_pin,
                "output_pin": arc.output_pin, "shifts_v": arc.shifts_v,
                **{key: getattr(arc, key) for key in ("input_slew_ns", "load_pf", "delay_ns", "slew_ns")}}

    record = {"profile": bench.profile.name, "run": run.label, "age_s": run.age_s, "corner": bench.corner.name,
              "mode": bench.profile.mode, "stages": [arc_entry(arc) for arc in prediction.stages],
              "buffer": arc_entry(prediction.buffer), "laps": prediction.laps,
              "iteration": {"period_ns": prediction.period_ns, "arrival_ns": prediction.arrival_ns,
                            "ring_in_slew_ns": prediction.ring_in_slew_ns,
                            "ring_out_load_pf": prediction.ring_out_load_pf},
              "sta": run.sta, "own": run.own, "closed_loop": run.loop}
    if run.alone:
        record["alone_ns"] = run.alone
    if run.entries:
        record["devices"] = {instance: {name: {key: entry[key] for key in ("kind", "gate", "duty", "dvth_v")
                                               if key in entry}
                                        for name, entry in members.items()}
                             for instance, members in run.entries.items() if instance in (stage_name(1), BUFFER)}
    record["fresh_period_ns"] = fresh.prediction.period_ns
    return record


PERIOD_HEADER = ("profile,run,mode,age_s,iteration_ps,sta_ps,closed_loop_ps,error_pct,passed,predicted_change_pct,"
                 "closed_loop_change_pct,change_ratio,laps,spread_pct")
ALONE_HEADER = "profile,run,age_s,class,period_ps,change_pct"
TREND_HEADER = "profile,mode,age_s,period_ps,frequency_ratio"


def period_rows(name, mode, runs):
    """One row per run: the iteration, OpenSTA's period through the SDF, the closed loop and the changes."""
    fresh = runs[0]
    rows = []
    for run in runs:
        predicted, closed = run.sta["period_ns"], run.loop["period_ns"]
        start_predicted, start_closed = fresh.sta["period_ns"], fresh.loop["period_ns"]
        predicted_change = change_pct(predicted, start_predicted)
        closed_change = change_pct(closed, start_closed)
        ratio = f"{predicted_change / closed_change:.4f}" if run is not fresh and closed_change else ""
        rows.append(f"{name},{run.label},{mode or 'stated'},{run.age_s:.6g},{run.prediction.period_ns * 1e3:.3f},"
                    f"{predicted * 1e3:.3f},{closed * 1e3:.3f},{run.loop['error_pct']:+.3f},"
                    f"{'yes' if run.loop['passed'] else 'no'},{predicted_change:+.4f},{closed_change:+.4f},{ratio},"
                    f"{run.prediction.laps},{run.loop['spread_pct']:.4f}")
    return rows


def alone_rows(name, runs):
    fresh = runs[0].prediction.period_ns
    rows = []
    for run in runs[1:]:
        for label, period in [*run.alone.items(), ("all", run.prediction.period_ns)]:
            rows.append(f"{name},{run.label},{run.age_s:.6g},{label},{period * 1e3:.3f},"
                        f"{change_pct(period, fresh):+.4f}")
    return rows


def trend_rows(name, mode, rows):
    return [f"{name},{mode},{row['age_s']:.6g},{row['period_ps']:.3f},{row['ratio']:.7f}" for row in rows]


def plot_trend(curves, measured, marks, path):
    """Predicted frequency ratio against stress time, one curve per profile, with the closed loop's at its ages."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, place = plt.subplots(figsize=(6.4, 4.0))
    for (name, mode), rows in curves.items():
        fresh = rows[0]["period_ps"] * rows[0]["ratio"]
        place.semilogx([row["age_s"] for row in rows], [100 * (row["ratio"] - 1) for row in rows],
                       label=f"{name}, {mode} ({fresh:.1f} ps fresh)")
        points = measured.get((name, mode), [])
        if points:
            place.semilogx([age for age, _ in points], [100 * (ratio - 1) for _, ratio in points], "o",
                           color=place.get_lines()[-1].get_color(), markersize=4,
                           label=f"{name}, closed loop")
    finish_age_plot(figure, place, marks, "stress time (s)", "frequency change from fresh (%)",
                    "Ring frequency against stress time, predicted (lines) and closed loop (points)", path)


def run_views(config, bench, runs, limit_pct):
    """ring.v, ring.spef and ring.sdf of every run, OpenSTA through each SDF, and OpenSTA's own calculation of
    the fresh ring; returns every miss of the comparison with the iteration."""
    from .sta import compare, run_sta
    from .views import liberty_units, write_views

    liberty = config.liberty(bench.corner.name)
    if not liberty.is_file():
        raise RingError(f"{bench.profile.name}: no Liberty at {liberty}; run clockwear write first")
    units = liberty_units(liberty)
    misses = []
    for run in runs:
        prediction = run.prediction
        folder = ring_folder(config, bench, run)
        write_views(folder, bench.ring, units, prediction)
        annotated = run_sta(bench.ring, folder, liberty, prediction.ring_in_slew_ns, prediction.ring_out_load_pf,
                            sdf=True)
        run.sta = annotated.record()
        misses += [(bench.profile.name, run.label, "through the SDF", miss)
                   for miss in compare(annotated, prediction, limit_pct)]
        if run.label == FRESH:
            own_folder = folder / "own"
            write_views(own_folder, bench.ring, units)
            own = run_sta(bench.ring, own_folder, liberty, prediction.ring_in_slew_ns, prediction.ring_out_load_pf,
                          sdf=False)
            run.own = own.record()
            misses += [(bench.profile.name, run.label, "OpenSTA's own", miss)
                       for miss in compare(own, prediction, limit_pct)]
    return misses


def judge(name, run, limit_pct):
    """The gate of one run: the period through OpenSTA within limit_pct of the closed loop's."""
    from .loop import gate

    run.loop["error_pct"], run.loop["passed"] = gate(run.sta["period_ns"], run.loop["period_ns"], limit_pct)
    if run.loop["passed"]:
        return []
    return [f"{name} {run.label}: the period through OpenSTA, {run.sta['period_ns'] * 1e3:.2f} ps, is "
            f"{run.loop['error_pct']:+.2f}% from the closed loop's {run.loop['period_ns'] * 1e3:.2f} ps, past "
            f"{limit_pct:g}%"]


def stopped_misses(name, runs, limit_pct):
    """Every age of a stopped profile whose predicted or closed-loop period moves by limit_pct or more."""
    fresh = runs[0]
    misses = []
    for run in runs[1:]:
        for what, found, start in (("predicted", run.sta, fresh.sta), ("closed-loop", run.loop, fresh.loop)):
            if not found or not start:
                misses.append(f"{name} {run.label}: no {what} period to compare with the fresh ring")
                continue
            change = change_pct(found["period_ns"], start["period_ns"])
            if abs(change) >= limit_pct:
                misses.append(f"{name} {run.label}: the {what} period moves by {change:+.4f}% under stopped "
                              f"stress, {limit_pct:g}% or more")
    return misses


def ring_folder(config, bench, run):
    return config.build / "ring" / bench.profile.name / run.label


LISTED_PREFIX = "clockwear:ring:"


def listed_score(misses, pending, names, every=True):
    """Lines of the listed profiles' score, and the faults of the pending list against it.

    misses maps each listed profile that ran to its gate misses as (run, error in percent). A profile that
    misses must stand in the pending list under its key with each measured error; one that passes must not
    stand there. With every, a listed key that names no listed profile is a fault as well.
    """
    lines, faults = [], []
    for name in names:
        key = f"{LISTED_PREFIX}{name}"
        measured = [f"{label} {error:+.2f}%" for label, error in misses.get(name, [])]
        row = pending.get(key)
        if measured:
            lines.append(f"{key}: misses, {', '.join(measured)}")
            if row is None:
                faults.append(f"{key} misses and is not listed; add the row: {key}  {', '.join(measured)}")
            else:
                faults += [f"{key} is listed as {row!r} but measures {text}" for text in measured if text not in row]
        else:
            lines.append(f"{key}: passes")
            if row is not None:
                faults.append(f"{key} passes but is still listed; remove its row")
    if every:
        faults += [f"{key} is listed but names no listed ring profile" for key in sorted(pending)
                   if key.startswith(LISTED_PREFIX) and key[len(LISTED_PREFIX):] not in names]
    return lines, faults


def run_ring(config, pool, paths, listed=()):
    """Every profile: the iteration, OpenSTA, the closed loop and the gate, with period.json and the reports.

    Every failure of a profile is collected, the reports are written, and then the step fails naming them all.
    A listed profile runs as well, but its gate misses are returned apart, as a score that the pending list
    must state.
    """
    from . import loop

    settings = config.ring
    failures = []
    benches = [RingBench(config, path) for path in [*paths, *listed]]
    held = {bench.profile.name for bench in benches[len(paths):]}
    scores = {name: [] for name in sorted(held)}
    if len({bench.profile.name for bench in benches}) != len(benches):
        raise RingError(f"two ring profiles share a name: {[bench.profile.name for bench in benches]}")
    runs = {bench.profile.name: bench.runs() for bench in benches}

    # views and OpenSTA
    for bench in benches:
        for name, label, kind, miss in run_views(config, bench, runs[bench.profile.name],
                                                 settings["sta_limit_pct"]):
            failures.append(f"{name} {label}: {kind} {miss}")

    # every profile's closed loop in one pool run
    jobs, plans = [], []
    for bench in benches:
        planned = [loop.Run(run.label, run.shifts, run.prediction.period_ns) for run in runs[bench.profile.name]]
        jobs.append(loop.ring_deck(config, bench.ring, planned, planned[0].predicted_ns, settings))
        plans.append(planned)
    for bench, planned, results in zip(benches, plans, pool.run(jobs)):
        name = bench.profile.name
        for run, plan in zip(runs[name], planned):
            try:
                run.loop = loop.run_period(bench.ring, plan, results, settings)
            except RingError as error:
                failures.append(str(error))
                continue
            missed = judge(name, run, settings["gate_limit_pct"])
            if name in held:
                scores[name] += [(run.label, run.loop["error_pct"])] if missed else []
            else:
                failures += missed

    # stopped stress leaves the ring devices unstressed
    for bench in benches:
        if bench.profile.mode == "stopped":
            failures += stopped_misses(bench.profile.name, runs[bench.profile.name], settings["stopped_limit_pct"])

    # period.json of every run
    for bench in benches:
        fresh = runs[bench.profile.name][0]
        for run in runs[bench.profile.name]:
            path = ring_folder(config, bench, run) / "period.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(period_record(bench, run, fresh), indent=1))

    # reports
    folder = config.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    periods, alone, trends, short = [PERIOD_HEADER], [ALONE_HEADER], [TREND_HEADER], [TREND_HEADER]
    curves, measured, marks = {}, {}, {}
    for bench in benches:
        name, mode = bench.profile.name, bench.profile.mode
        if all(run.loop for run in runs[name]):
            periods += period_rows(name, mode, runs[name])
        alone += alone_rows(name, runs[name]) if not bench.profile.stated else []
        if not bench.profile.stated:
            rows = bench.trend(runs[name][0])
            failures += trend_misses(name, rows, runs[name])
            lines = trend_rows(name, mode, rows)
            trends += lines
            short += [line for line, row in zip(lines, rows) if short_age(row["age_s"]) or row is rows[-1]]
            curves[name, mode] = rows
            fresh = runs[name][0]
            measured[name, mode] = [(run.age_s, fresh.loop["period_ns"] / run.loop["period_ns"])
                                    for run in runs[name][1:] if run.loop and fresh.loop]
            marks.update(bench.profile.ages)
    for name, lines in (("ring_periods.csv", periods), ("ring_classes.csv", alone), ("ring_trend.csv", trends),
                        ("ring_trend_short.csv", short)):
        (folder / name).write_text(f"# {WRITTEN}\n" + "\n".join(lines) + "\n")
    if curves:
        plot_trend(curves, measured, sorted(marks.items(), key=lambda item: item[1]), folder / "ring_trend.png")
    return benches, runs, failures, scores


def trend_misses(name, rows, runs):
    """The trend at each named age against that age's own prediction, which must be the same number."""
    misses = []
    for run in runs[1:]:
        found = [row["period_ps"] for row in rows if math.isclose(row["age_s"], run.age_s, rel_tol=1e-12)]
        expected = run.prediction.period_ns * 1e3
        if len(found) == 1 and abs(found[0] - expected) <= 1e-9 * expected:
            continue
        if found or run.age_s == max(entry.age_s for entry in runs[1:]):
            misses.append(f"{name} {run.label}: the trend gives {found} ps at {run.age_s:g} s and the age's own "
                          f"prediction {expected:.4f} ps")
    return misses


def short_age(age_s):
    """The ages of the short trend under reports/: whole decades."""
    exponent = math.log10(age_s)
    return abs(exponent - round(exponent)) < 1e-9
