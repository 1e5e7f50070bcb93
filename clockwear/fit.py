import csv
import io
import json
import math

import lmfit
import numpy as np

from .ageing.card import card_from_data, read_card
from .ageing.laws import law_from_card
from .ageing.stress import Stress, cycle_by_cycle, lifetime, run

COMPONENTS = ("GD", "EAD", "AT")
SERIES = COMPONENTS + ("total", "discharge")
TEN_YEARS_S = 315576000.0
STATED = {"GD": ("g1", "m1", "n1"), "EAD": ("g2", "m2", "n2"), "AT": ("p1", "p2", "tau", "gamma")}
SHIFT_PARAMETERS = ("g1", "g2", "p1")
UNITS = {"A": "mV", "g1": "mV", "g2": "mV", "p1": "mV", "p2": "1/V", "tau": "s", "B": "s^-beta"}


class FitError(Exception):
    pass


def synthetic_data(card, overdrives, start_s, end_s, per_decade, discharge_range, discharge_per_decade,
                   noise_mv, discharge_noise, seed):
    """Rows (series, overdrive_v, time_s, value) under constant oxide field; shifts in mV, discharge as a fraction."""
    if card.law != "as-grown-generation":
        raise FitError(f"{card.name}: synthetic stress data need an as-grown-generation card, not {card.law}")
    law = law_from_card(card)
    generator = np.random.default_rng(seed)
    rows = []
    for overdrive in overdrives:
        history = run(law, Stress(overdrive, 1.0, None, "field"), end_s, start_s=start_s, per_decade=per_decade)
        for name in COMPONENTS:
            values = history.terms[name] * 1e3 + generator.normal(0.0, noise_mv, len(history.time))
            rows += [(name, overdrive, float(t), float(v)) for t, v in zip(history.time, values)]
        total = history.total * 1e3 + generator.normal(0.0, noise_mv, len(history.time))
        rows += [("total", overdrive, float(t), float(v)) for t, v in zip(history.time, total)]

    first, last = discharge_range
    count = round(math.log10(last / first) * discharge_per_decade)
    times = np.logspace(math.log10(first), math.log10(last), count + 1)
    fraction = 1 / (1 + law.recovery_amplitude * times ** law.recovery_exponent)
    fraction = fraction + generator.normal(0.0, discharge_noise, len(times))
    rows += [("discharge", 0.0, float(t), float(v)) for t, v in zip(times, fraction)]
    return rows


def write_data(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["series", "overdrive_v", "time_s", "value"])
        writer.writerows((series, f"{overdrive:.6g}", f"{time:.9g}", f"{value:.9g}")
                         for series, overdrive, time, value in rows)


def read_data(path):
    """Stress data by series: {series: {overdrive: (times, values)}}; any unreadable row is an error."""
    try:
        text = open(path).read()
    except FileNotFoundError:
        raise FitError(f"no stress data at {path}") from None
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != ["series", "overdrive_v", "time_s", "value"]:
        raise FitError(f"{path}: header {header} is not series,overdrive_v,time_s,value")
    data = {}
    for number, row in enumerate(reader, start=2):
        if len(row) != 4 or row[0] not in SERIES:
            raise FitError(f"{path}:{number}: cannot read {row}")
        try:
            overdrive, time, value = (float(word) for word in row[1:])
        except ValueError:
            raise FitError(f"{path}:{number}: cannot read {row}") from None
        if not (math.isfinite(overdrive) and math.isfinite(value) and time > 0):
            raise FitError(f"{path}:{number}: cannot read {row}")
        data.setdefault(row[0], {}).setdefault(overdrive, ([], []))
        data[row[0]][overdrive][0].append(time)
        data[row[0]][overdrive][1].append(value)
    missing = [series for series in SERIES if series not in data]
    if missing:
        raise FitError(f"{path}: no rows of {missing}")
    return {series: {overdrive: (np.array(times), np.array(values)) for overdrive, (times, values) in by.items()}
            for series, by in data.items()}


def flat(series):
    overdrive, time, value = [], [], []
    for level, (times, values) in sorted(series.items()):
        overdrive.append(np.full(len(times), level))
        time.append(times)
        value.append(values)
    return np.concatenate(overdrive), np.concatenate(time), np.concatenate(value)


def power_start(series, floor):
    """log-linear regression of g V^m t^n over the points well above the noise."""
    overdrive, time, value = flat(series)
    keep = value > floor
    if keep.sum() < 4:
        raise FitError("too few points above the noise to start a power-law fit")
    design = np.column_stack([np.ones(keep.sum()), np.log(overdrive[keep]), np.log(time[keep])])
    (log_prefactor, voltage, time_exponent), *_ = np.linalg.lstsq(design, np.log(value[keep]), rcond=None)
    return math.exp(log_prefactor), voltage, time_exponent


def saturating_start(series, floor):
    levels, saturations, taus = [], [], []
    for level, (times, values) in sorted(series.items()):
        saturation = float(np.median(values[times >= times[-1] / 10]))
        if saturation <= floor:
            continue
        above = np.nonzero(values >= saturation * (1 - math.exp(-1)))[0]
        levels.append(level)
        saturations.append(saturation)
        taus.append(times[above[0]])
    if len(levels) < 2:
        raise FitError("too few overdrives with a saturated AT to start its fit")
    slope, intercept = np.polyfit(levels, np.log(saturations), 1)
    return math.exp(intercept), slope, float(np.exp(np.mean(np.log(taus))))


def discharge_start(times, fractions):
    keep = (fractions > 0.05) & (fractions < 0.95)
    if keep.sum() < 3:
        raise FitError("too few discharge points between 5% and 95% to start its fit")
    slope, intercept = np.polyfit(np.log(times[keep]), np.log(1 / fractions[keep] - 1), 1)
    return math.exp(intercept), slope


def fit_power(data, noise_mv):
    series = data["total"]
    prefactor, voltage, time_exponent = power_start(series, 5 * max(noise_mv, 1e-12))
    parameters = lmfit.Parameters()
    parameters.add("A", value=prefactor, min=0)
    parameters.add("m", value=voltage)
    parameters.add("n", value=time_exponent)
    overdrive, time, value = flat(series)
    weight = 1 / max(noise_mv, 1e-6)

    def residual(parameters):
        p = parameters.valuesdict()
        return (p["A"] * overdrive ** p["m"] * time ** p["n"] - value) * weight

    return lmfit.minimize(residual, parameters, method="leastsq")


def fit_ag(data, noise_mv, discharge_noise):
    floor = 5 * max(noise_mv, 1e-12)
    parameters = lmfit.Parameters()
    for name, (prefactor_name, voltage_name, time_name) in (("GD", STATED["GD"]), ("EAD", STATED["EAD"])):
        prefactor, voltage, time_exponent = power_start(data[name], floor)
        parameters.add(prefactor_name, value=prefactor, min=0)
        parameters.add(voltage_name, value=voltage)
        parameters.add(time_name, value=time_exponent, min=0)
    amplitude, slope, tau = saturating_start(data["AT"], floor)
    parameters.add("p1", value=amplitude, min=0)
    parameters.add("p2", value=slope)
    parameters.add("tau", value=tau, min=0)
    parameters.add("gamma", value=1.0, min=0.05, max=5)
    discharge_times, fractions = next(iter(data["discharge"].values()))
    amplitude, exponent = discharge_start(discharge_times, fractions)
    parameters.add("B", value=amplitude, min=0)
    parameters.add("beta", value=exponent, min=0)

    flats = {name: flat(data[name]) for name in COMPONENTS}
    weight = 1 / max(noise_mv, 1e-6)
    discharge_weight = 1 / max(discharge_noise, 1e-6)

    def residual(parameters):
        p = parameters.valuesdict()
        parts = []
        overdrive, time, value = flats["GD"]
        parts.append((p["g1"] * overdrive ** p["m1"] * time ** p["n1"] - value) * weight)
        overdrive, time, value = flats["EAD"]
        parts.append((p["g2"] * overdrive ** p["m2"] * time ** p["n2"] - value) * weight)
        overdrive, time, value = flats["AT"]
        model = p["p1"] * np.exp(p["p2"] * overdrive) * -np.expm1(-(time / p["tau"]) ** p["gamma"])
        parts.append((model - value) * weight)
        model = 1 / (1 + p["B"] * discharge_times ** p["beta"])
        parts.append((model - fractions) * discharge_weight)
        return np.concatenate(parts)

    return lmfit.minimize(residual, parameters, method="leastsq")


def fitted_card(card, law, parameters):
    """A card of the fitted values in the card reader's own form, so that predictions go through the same law."""
    stated = {name: {"value": parameter.value, "unit": UNITS.get(name, "1")} for name, parameter in parameters.items()}
    return card_from_data({"law": law, "device": card.device, "temperature_c": card.temperature_c,
                           "tox_nm": card.tox_nm, "parameters": stated}, f"{card.name}_{law}_fit")


def prediction(card, overdrive, age_s, duty=1.0, frequency_hz=None):
    return run(law_from_card(card), Stress(overdrive, duty, frequency_hz, "gate"), age_s)


def parameter_rows(card, result, law):
    rows = []
    for name, parameter in result.params.items():
        scale = 1e3 if name in SHIFT_PARAMETERS else 1.0
        stated = card.parameters[name] * scale if law == "as-grown-generation" else None
        error = parameter.stderr
        if stated is not None and error:
            distance = f"{(parameter.value - stated) / error:+.2f}"
        else:
            distance = ""
        rows.append((law, name, UNITS.get(name, "1"),
                     "" if stated is None else f"{stated:.6g}", f"{parameter.value:.6g}",
                     "" if error is None else f"{error:.3g}", distance))
    return rows


def use_overdrives(config, fit):
    """The paper's use bias, and the sky130 nFET at the library use mapped to the card's oxide."""
    overdrives = [("paper use", float(fit["paper_use_overdrive_v"]))]
    use = fit["sky130_use"]
    path = config.shifts(use["corner"], use["cell"])
    if not path.is_file():
        raise FitError(f"no shifts at {path}; run clockwear age first")
    device = json.loads(path.read_text())["devices"][use["device"]]
    if "overdrive_card_v" not in device:
        raise FitError(f"{use['cell']} {use['device']} at {use['corner']} has no card overdrive")
    overdrives.append((f"{use['cell'].split('__')[-1]} {use['device']} {use['corner']}", device["overdrive_card_v"]))
    return overdrives


def run_fit(config):
    fit = config.fit
    card = read_card(config.project_path(fit["card"]))
    folder = config.build / "reports" / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    noise_mv, discharge_noise = fit["noise_mv"], fit["discharge_noise"]

    # data and fits
    rows = synthetic_data(card, fit["overdrives_v"], fit["start_s"], fit["end_s"], fit["points_per_decade"],
                          fit["discharge_s"], fit["discharge_points_per_decade"], noise_mv, discharge_noise,
                          fit["seed"])
    write_data(folder / "data.csv", rows)
    data = read_data(folder / "data.csv")
    power = fit_power(data, noise_mv)
    ag = fit_ag(data, noise_mv, discharge_noise)
    for name, result in (("power", power), ("as-grown-generation", ag)):
        if not result.success or any(parameter.stderr is None for parameter in result.params.values()):
            raise FitError(f"the {name} fit did not converge with standard errors: {result.message}")
    power_card = fitted_card(card, "power", power.params)
    ag_card = fitted_card(card, "as-grown-generation", ag.params)

    lines = ["law,parameter,unit,stated,fitted,standard_error,distance_in_errors"]
    lines += [",".join(row) for row in parameter_rows(card, power, "power") + parameter_rows(card, ag, "as-grown-generation")]
    (folder / "parameters.csv").write_text(GENERATED + "\n".join(lines) + "\n")

    # divergence at use bias
    criterion = fit["lifetime_shift_mv"] * 1e-3
    beyond = f"beyond {fit['lifetime_search_s']:.0e}"
    times = [float(t) for t in fit["report_times_s"]] + [TEN_YEARS_S]
    divergence = ["use,overdrive_card_v,time_s,ag_mv,power_mv,power_over_ag"]
    summary = ["quantity,use,overdrive_card_v,value,unit"]
    curves = []
    for label, overdrive in use_overdrives(config, fit):
        for time in times:
            ag_value = float(prediction(ag_card, overdrive, time).total[-1])
            power_value = float(prediction(power_card, overdrive, time).total[-1])
            divergence.append(f"{label},{overdrive:.4g},{time:.6g},{ag_value * 1e3:.4g},{power_value * 1e3:.4g},"
                              f"{power_value / ag_value:.4g}")
        long_ag = prediction(ag_card, overdrive, fit["lifetime_search_s"])
        long_power = prediction(power_card, overdrive, fit["lifetime_search_s"])
        curves.append((label, overdrive, long_ag, long_power))
        for law, history in (("as-grown-generation", long_ag), ("power", long_power)):
            reached = lifetime(history, criterion)
            summary.append(f"lifetime to {fit['lifetime_shift_mv']:g} mV ({law}),{label},{overdrive:.4g},"
                           f"{beyond if reached is None else f'{reached:.4g}'},s")

        # defect shares at ten years
        for mode, duty, frequency in (("DC", 1.0, None), ("AC 1 kHz DF 0.5", 0.5, 1e3),
                                      ("AC 10 MHz DF 0.5", 0.5, 1e7)):
            history = prediction(card, overdrive, TEN_YEARS_S, duty, frequency)
            final = history.final()
            summary.append(f"GD share at 10 years {mode} (stated card),{label},{overdrive:.4g},"
                           f"{final['GD'] / sum(final.values()):.4f},1")

    # closed form against cycle-by-cycle stepping
    law = law_from_card(card)
    check_overdrive = float(fit["paper_use_overdrive_v"])
    on_time, off_time = 0.5e-3, 0.5e-3
    for term in law.terms:
        if not term.recoverable:
            continue
        closed = term.periodic(check_overdrive, on_time, law.recovery(off_time))
        stepped, cycles = cycle_by_cycle(term, law, check_overdrive, 1e3, 0.5)
        summary.append(f"{term.name} periodic steady state 1 kHz DF 0.5 closed form,paper use,{check_overdrive:.4g},"
                       f"{closed * 1e3:.6g},mV")
        summary.append(f"{term.name} periodic steady state 1 kHz DF 0.5 cycle by cycle ({cycles} cycles),paper use,"
                       f"{check_overdrive:.4g},{stepped * 1e3:.6g},mV")
    (folder / "divergence.csv").write_text(GENERATED + "\n".join(divergence) + "\n")
    (folder / "summary.csv").write_text(GENERATED + "\n".join(summary) + "\n")

    plot(folder, data, power.params, ag.params, curves, criterion)
    return "\n".join(["fit: " + line for line in lines + divergence + summary])


GENERATED = "# generated by clockwear fit from the configuration's [fit] table\n"


def plot(folder, data, power, ag, curves, criterion):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    metadata = {"Software": "clockwear fit"}
    p = {name: parameter.value for name, parameter in ag.items()}
    figure, axes = plt.subplots(2, 2, figsize=(10, 8))
    for axis, name in zip(axes.flat, COMPONENTS + ("total",)):
        for level, (times, values) in sorted(data[name].items()):
            shown = values > 0
            line, = axis.loglog(times[shown], values[shown], ".", markersize=2)
            grid = np.logspace(math.log10(times[0]), math.log10(times[-1]), 200)
            if name == "GD":
                model = p["g1"] * level ** p["m1"] * grid ** p["n1"]
            elif name == "EAD":
                model = p["g2"] * level ** p["m2"] * grid ** p["n2"]
            elif name == "AT":
                model = p["p1"] * math.exp(p["p2"] * level) * -np.expm1(-(grid / p["tau"]) ** p["gamma"])
            else:
                model = power["A"].value * level ** power["m"].value * grid ** power["n"].value
            axis.loglog(grid, model, "-", color=line.get_color(), label=f"{level:g} V")
        axis.set_title(f"{name}: {'power law' if name == 'total' else 'A-G'} fit, constant oxide field")
        axis.set_xlabel("stress time (s)")
        axis.set_ylabel("dVth (mV)")
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "fit.png", dpi=80, metadata=metadata)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(7, 5))
    for label, overdrive, ag_history, power_history in curves:
        line, = axis.loglog(ag_history.time, ag_history.total * 1e3, label=f"A-G, {label} ({overdrive:.3g} V)")
        axis.loglog(power_history.time, power_history.total * 1e3, "--", color=line.get_color(),
                    label=f"power law, {label}")
    axis.axhline(criterion * 1e3, color="grey", linewidth=0.8)
    axis.axvline(TEN_YEARS_S, color="grey", linewidth=0.8)
    axis.set_xlim(1, None)
    axis.set_ylim(1e-3, None)
    axis.set_xlabel("time at constant gate voltage (s)")
    axis.set_ylabel("dVth in the card frame (mV)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "divergence.png", dpi=80, metadata=metadata)
    plt.close(figure)
