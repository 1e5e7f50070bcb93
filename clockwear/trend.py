import json
import math
from dataclasses import replace

from .age import age_cell, read_cards
from .ageing.use import read_use
from .calculator import CellCalculator
from .kitmodels import oxide_thickness_nm
from .points import EDGES, slowest

YEAR_S = 31557600
DEVICE_HEADER = "cell,device,type,gate,duty,use,age_s,dvth_mv"
ARC_HEADER = "cell,related_pin,timing_sense,edge,slew_ns,load_pf,corner,delay_ps,change_ps,change_pct"
TREND_HEADER = "age_s,related_pin,timing_sense,edge,delay_ps,change_ps,nfet_dvth_mv"


class TrendError(Exception):
    pass


def mid_point(group):
    """The middle entry of a table's slew and load indices."""
    return len(group["index_1"]) // 2, len(group["index_2"]) // 2


def age_grid(last_s, per_decade=4):
    """Ages from 1 s to last_s, per_decade a decade, last_s included."""
    if not last_s >= 1:
        raise TrendError(f"the last age must be 1 s or more, not {last_s!r}")
    count = math.floor(math.log10(last_s) * per_decade + 1e-9)
    ages = [10 ** (step / per_decade) for step in range(count + 1)]
    return ages if math.isclose(ages[-1], last_s) else ages + [float(last_s)]


def device_rows(cell, shifts_by_use):
    """One row per device and use, from the age step's shifts files."""
    rows = []
    for use, shifts in shifts_by_use:
        for name, entry in shifts["devices"].items():
            duty = entry.get("duty")
            rows.append(f"{cell},{name},{entry['kind']},{entry['gate']},{'' if duty is None else f'{duty:.4f}'},"
                        f"{use},{shifts['age_s']:.6g},{entry['dvth_v'] * 1e3:.4f}")
    return rows


def arc_rows(fresh, aged_by_corner):
    """Each timing group's delay at its middle entry, fresh and at every aged corner, with the change from fresh."""
    output = next(iter(fresh["timing"]))
    rows = []
    for position, group in enumerate(fresh["timing"][output]):
        row, column = mid_point(group)
        slew, load = group["index_1"][row], group["index_2"][column]
        for edge in EDGES:
            table = f"cell_{edge}"
            start = group[table][row][column]
            label = f"{fresh['cell']},{group['related_pin']},{group['timing_sense']},{edge},{slew:.6g},{load:.6g}"
            rows.append(f"{label},{fresh['corner']},{start * 1e3:.3f},0.000,0.000")
            for corner, aged in aged_by_corner:
                entry = aged["timing"][output][position]
                if (entry["related_pin"], entry["index_1"], entry["index_2"]) != (
                        group["related_pin"], group["index_1"], group["index_2"]):
                    raise TrendError(f"{fresh['cell']} at {corner}: the aged timing group {position} does not "
                                     f"match the fresh one")
                value = entry[table][row][column]
                rows.append(f"{label},{corner},{value * 1e3:.3f},{(value - start) * 1e3:.3f},"
                            f"{100 * (value - start) / start:.3f}")
    return rows


def delay_against_age(calculator, states, use, cards, oxide, ages):
    """The delay of every timing group and output edge at its middle entry, the slowest side state, per age."""
    output = calculator.output
    rows = []
    for age in ages:
        devices = age_cell(states, replace(use, age_s=age), cards, oxide)
        shifts = {name: entry["dvth_v"] for name, entry in devices.items()}
        nfets = [entry["dvth_v"] for entry in devices.values() if entry["kind"] == "nfet"]
        for position, group in enumerate(calculator.fresh["timing"][output]):
            row, column = mid_point(group)
            slew, load = group["index_1"][row], group["index_2"][column]
            for edge in EDGES:
                delay = slowest([calculator.side_value(position, side, edge, slew, load, shifts)
                                 for side, _ in enumerate(group["sides"])])["delay"]
                start = group[f"cell_{edge}"][row][column]
                rows.append({"age_s": age, "related_pin": group["related_pin"], "timing_sense": group["timing_sense"],
                             "edge": edge, "delay_ps": delay * 1e3,
                             "change_ps": (delay - start) * 1e3, "nfet_dvth_mv": max(nfets) * 1e3})
    return rows


def check_last_age(rows, aged):
    """The curve's last age against the aged tables of the same use, which the calculate step wrote."""
    output = next(iter(aged["timing"]))
    last = max(row["age_s"] for row in rows)
    for group in aged["timing"][output]:
        row, column = mid_point(group)
        for edge in EDGES:
            key = (last, group["related_pin"], group["timing_sense"], edge)
            found = [entry["delay_ps"] for entry in rows
                     if (entry["age_s"], entry["related_pin"], entry["timing_sense"], entry["edge"]) == key]
            expected = group[f"cell_{edge}"][row][column] * 1e3
            if len(found) != 1 or abs(found[0] - expected) > 1e-6 * abs(expected):
                raise TrendError(f"{aged['cell']} {group['related_pin']} {edge}: the curve gives {found} ps at "
                                 f"{last:g} s and the aged tables of {aged['corner']} {expected:.4f} ps")


def trend_csv(rows):
    return "\n".join([TREND_HEADER] + [f"{row['age_s']:.6g},{row['related_pin']},{row['timing_sense']},{row['edge']},"
                                       f"{row['delay_ps']:.4f},"
                                       f"{row['change_ps']:.4f},{row['nfet_dvth_mv']:.4f}" for row in rows]) + "\n"


def plot_trend(rows, marks, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, place = plt.subplots(figsize=(6.4, 4.0))
    for key in sorted({(row["related_pin"], row["edge"], row["timing_sense"]) for row in rows}):
        line = [row for row in rows if (row["related_pin"], row["edge"], row["timing_sense"]) == key]
        fresh = line[0]["delay_ps"] - line[0]["change_ps"]
        place.semilogx([row["age_s"] for row in line], [row["change_ps"] for row in line],
                       label=f"{key[0]} to output, {key[1]}, {key[2]} ({fresh:.1f} ps fresh)")
    finish_age_plot(figure, place, marks, "age (s)", "delay change from fresh (ps)", title, path)


def finish_age_plot(figure, place, marks, xlabel, ylabel, title, path):
    """A line at each named age, the axis labels, title and legend, and the PNG written and closed."""
    import matplotlib.pyplot as plt

    for name, age in marks:
        place.axvline(age, color="grey", linewidth=0.6, linestyle=":")
        place.text(age, place.get_ylim()[1], f" {name}", fontsize=7, va="top", rotation=90)
    place.set_xlabel(xlabel)
    place.set_ylabel(ylabel)
    place.set_title(title, fontsize=9)
    place.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def run_trend(config, cells, trend_cell):
    """Shifts of every device, the delay change of every arc at each aged corner, and delay against age."""
    if not config.aged:
        raise TrendError("no aged corner is configured")
    bases = {aged.base for aged in config.aged}
    if len(bases) != 1:
        raise TrendError(f"the aged corners stand on more than one fresh corner: {sorted(bases)}")
    base = config.corner(bases.pop())
    folder = config.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)

    devices, arcs = [DEVICE_HEADER], [ARC_HEADER]
    for cell in cells:
        shifts = [(aged.name, json.loads(config.shifts(aged.name, cell).read_text())) for aged in config.aged]
        devices += device_rows(cell, [(entry["use"], entry) for _, entry in shifts])
        fresh = config.read_tables(base.name, cell)
        arcs += arc_rows(fresh, [(aged.name, config.read_aged_tables(aged.name, cell))
                                 for aged in config.aged])
    (folder / "aged_devices.csv").write_text("\n".join(devices) + "\n")
    (folder / "aged_arcs.csv").write_text("\n".join(arcs) + "\n")

    uses = [read_use(config.project_path(aged.use)) for aged in config.aged]
    last = max(uses, key=lambda use: use.age_s)
    # one curve passes through every aged corner only where the uses differ in age alone
    unlike = [use.name for use in uses if replace(use, name=last.name, age_s=last.age_s) != last]
    if unlike:
        raise TrendError(f"uses {unlike} differ from {last.name} in more than their age")
    cards = read_cards(config.project_path(path) for path in config.ageing.get("cards", []))
    calculator = CellCalculator(config.read_tables(base.name, trend_cell),
                                json.loads(config.differences(base.name, trend_cell).read_text()),
                                config.shift["finger_spread_v"])
    states = config.read_states(base.name, trend_cell)
    rows = delay_against_age(calculator, states, last, cards,
                             lambda model: oxide_thickness_nm(config.models, base.process, model),
                             age_grid(last.age_s))
    check_last_age(rows, json.loads(config.aged_tables(config.aged[uses.index(last)].name, trend_cell).read_text()))
    (folder / "age_trend.csv").write_text(trend_csv(rows))
    plot_trend(rows, [(use.name, use.age_s) for use in uses],
               f"{trend_cell.split('__')[-1]} at {base.name}, middle table entry, use {last.name} at every age",
               folder / f"age_trend_{trend_cell.split('__')[-1]}.png")
    return folder
