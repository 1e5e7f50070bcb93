import json
import math
import tomllib
from pathlib import Path

from . import grid, kitlib
from .calculator import CellCalculator, checked_shifts
from .gates import SIGN
from .measure import Thresholds
from .points import EDGES, Point, leakage_by_state, output_edge, point_values, simulate
from .report import binned

POINT_KEYS = {"name", "cell", "pin", "side", "input_edge", "slew_ns", "load_pf", "shifts_v", "case"}
JUDGED = ("delay", "slew")
# signed error bins in percent; the outer two are open
BINS_PCT = [-5.0 + 0.5 * step for step in range(21)]


class UnseenError(Exception):
    pass


# what a survivor of a review draw adds: the seed of its draw, and what the review measured there
DRAWN_KEYS = {"build", "quantity", "calculated_ps", "simulated_ps"}
REVIEW_PREFIX = "clockwear:review-draw:"


def read_points(path, review=False):
    """Unseen points from their list; every key checked, so a garbled entry fails here.

    A list of review-draw survivors (review=True) also holds each point's seed and what the review measured.
    """
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UnseenError(f"{path}: cannot read the unseen points ({error})") from None
    unknown = sorted(set(data) - {"seed", "point"})
    if unknown:
        raise UnseenError(f"{path}: {unknown[0]}: unknown key; the file holds seed and [[point]] entries")
    if isinstance(data.get("seed", 0), bool) or not isinstance(data.get("seed", 0), int):
        raise UnseenError(f"{path}: seed must be an integer, not {data['seed']!r}")
    entries = data.get("point")
    if not isinstance(entries, list) or not entries:
        raise UnseenError(f"{path}: no [[point]] entries")
    points, names = [], set()
    for number, entry in enumerate(entries):
        where = f"{path}: point {number + 1}"
        if not isinstance(entry, dict):
            raise UnseenError(f"{where} is not a table")
        keys = POINT_KEYS | ({"seed", "drawn"} if review else set())
        missing = keys - {"case"} - set(entry)
        unknown = set(entry) - keys
        if missing or unknown:
            raise UnseenError(f"{where}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        if review:
            check_drawn(entry, where)
        # two names that differ only in a space and a hyphen would share a pending key
        name = review_key(entry) if review else entry["name"]
        if name in names:
            raise UnseenError(f"{where}: name {entry['name']!r} is used twice")
        names.add(name)
        if entry["input_edge"] not in EDGES:
            raise UnseenError(f"{where}: input_edge must be rise or fall, not {entry['input_edge']!r}")
        for key in ("slew_ns", "load_pf"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise UnseenError(f"{where}: {key} must be a positive number, not {value!r}")
        if not isinstance(entry["side"], dict) or not isinstance(entry["shifts_v"], dict):
            raise UnseenError(f"{where}: side and shifts_v must be tables")
        for key in ("name", "cell", "pin"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise UnseenError(f"{where}: {key} must be a text, not {entry[key]!r}")
        for pin, level in entry["side"].items():
            if isinstance(level, bool) or level not in (0, 1):
                raise UnseenError(f"{where}: side {pin} must be 0 or 1, not {level!r}")
        for device, shift in entry["shifts_v"].items():
            if isinstance(shift, bool) or not isinstance(shift, (int, float)) or not 0 <= shift < 1:
                raise UnseenError(f"{where}: shifts_v {device} must be a number of volts from 0 to 1, not "
                                  f"{shift!r}")
        points.append(entry)
    return points


def check_drawn(entry, where):
    seed = entry["seed"]
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise UnseenError(f"{where}: seed must be an integer, not {seed!r}")
    drawn = entry["drawn"]
    if not isinstance(drawn, dict) or set(drawn) != DRAWN_KEYS:
        raise UnseenError(f"{where}: drawn must be a table of {sorted(DRAWN_KEYS)}")
    if drawn["quantity"] not in JUDGED or not isinstance(drawn["build"], str):
        raise UnseenError(f"{where}: drawn quantity must be one of {JUDGED} and build a text")
    for key in ("calculated_ps", "simulated_ps"):
        value = drawn[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise UnseenError(f"{where}: drawn {key} must be a number, not {value!r}")


def review_key(entry):
    """The signoff/pending key of a review-draw survivor: its seed and its name."""
    return f"{REVIEW_PREFIX}{entry['seed']}-{entry['name'].replace(' ', '-')}"


def read_pending(path):
    """(key, reason) of every row of a pending list; a row without a reason is garbled."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise UnseenError(f"{path}: cannot read the pending list ({error})") from None
    rows = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise UnseenError(f"{path}:{number}: a row needs a key with a colon and a reason: {line!r}")
        if parts[0] in rows:
            raise UnseenError(f"{path}:{number}: key {parts[0]} is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def missed_text(rows):
    """How a missed survivor's row states its measured error, e.g. 'delay -5.10% (-11.89 ps, bound 11.67 ps)'."""
    return "; ".join(f"{row['quantity']} {row['error_pct']:+.2f}% ({row['error_ps']:+.2f} ps, bound "
                     f"{row['bound_ps']:.2f} ps)" for row in rows if not row["passed"])


def review_score(entries, rows, pending, survivors=None):
    """Lines of the review-draw score, and the faults of the pending list against it.

    entries are the survivors judged now, survivors the whole list (by default the same). A judged survivor
    that misses must stand in the pending list under its key with its measured error; one that passes must
    not stand there, and no listed review-draw key may name a point that is not in the whole list.
    """
    lines, faults = [], []
    keys = {review_key(entry) for entry in (entries if survivors is None else survivors)}
    for entry in entries:
        key = review_key(entry)
        own = [row for row in rows if row["review_key"] == key]
        if {row["quantity"] for row in own} != set(JUDGED):
            raise UnseenError(f"{entry['name']} (seed {entry['seed']}): no result for each of {JUDGED}")
        missed = missed_text(own)
        listed = pending.get(key)
        if missed:
            lines.append(f"{key}: misses, {missed}")
            if listed is None:
                faults.append(f"{key} misses and is not listed; add the row: {key}  {missed}")
            elif missed not in listed:
                faults.append(f"{key} is listed as {listed!r} but measures {missed}")
        else:
            worst = max(own, key=lambda row: abs(row["error_ps"]) / row["bound_ps"])
            lines.append(f"{key}: passes, worst {worst['quantity']} {worst['error_pct']:+.2f}% "
                         f"({worst['error_ps']:+.2f} ps, bound {worst['bound_ps']:.2f} ps)")
            if listed is not None:
                faults.append(f"{key} passes but is still listed; remove its row")
    for key in sorted(set(pending) - keys):
        if key.startswith(REVIEW_PREFIX):
            faults.append(f"{key} is listed but names no survivor in the review draws")
    return lines, faults


def locate(arcs, entry):
    """(group index, side index, output edge) of the arc that a point names."""
    groups = next(iter(arcs["outputs"].values()))["groups"]
    for group_index, group in enumerate(groups):
        if group["related_pin"] != entry["pin"]:
            continue
        for side_index, side in enumerate(group["side_states"]):
            if side == entry["side"]:
                return group_index, side_index, output_edge(group["timing_sense"], entry["input_edge"])
    raise UnseenError(f"{entry['name']}: {entry['cell']} has no arc from {entry['pin']} with side state {entry['side']}")


def judge(calculated, simulated, limit_pct, limit_ps):
    """Signed error in ps and percent, the bound in ps, and whether the error is inside it."""
    error = calculated - simulated
    allowed = grid.bound(simulated, limit_pct, limit_ps * 1e-3)
    percent = 100.0 * error / abs(simulated) if simulated else math.inf
    return {"error_ps": error * 1e3, "error_pct": percent, "bound_ps": allowed * 1e3, "passed": abs(error) <= allowed}


def class_name(edge, quantity, sense):
    return f"{edge} {quantity} {sense}"


def worst_by_class(rows):
    """The row of each class whose error takes the largest share of its bound."""
    worst = {}
    for row in rows:
        share = abs(row["error_ps"]) / row["bound_ps"]
        held = worst.get(row["class"])
        if held is None or share > abs(held["error_ps"]) / held["bound_ps"]:
            worst[row["class"]] = row
    return worst


def histogram(rows):
    """Counts of signed percent errors per class in BINS_PCT; the outer bins take everything beyond."""
    return binned(rows, lambda row: row["class"], lambda row: row["error_pct"], BINS_PCT)


def histogram_csv(counts):
    lines = ["class,low_pct,high_pct,count"]
    for name in sorted(counts):
        edges = [-math.inf] + BINS_PCT + [math.inf]
        for position, count in enumerate(counts[name]):
            lines.append(f"{name},{edges[position]:g},{edges[position + 1]:g},{count}")
    return "\n".join(lines) + "\n"


ROW_HEADER = ("name,cell,pin,side,input_edge,output_edge,timing_sense,slew_ns,load_pf,quantity,"
              "calculated_ps,simulated_ps,error_ps,error_pct,bound_ps,passed")


def row_csv(row):
    return (f"{row['name']},{row['cell']},{row['pin']},{row['side']},{row['input_edge']},{row['edge']},"
            f"{row['sense']},{row['slew_ns']:.6g},{row['load_pf']:.6g},{row['quantity']},{row['calculated_ps']:.3f},"
            f"{row['simulated_ps']:.3f},{row['error_ps']:.3f},{row['error_pct']:.3f},{row['bound_ps']:.3f},"
            f"{'yes' if row['passed'] else 'no'}")


CLASS_HEADER = "class,points,misses,worst_point,worst_error_pct,worst_error_ps,bound_ps"


def class_csv(rows):
    worst = worst_by_class(rows)
    lines = [CLASS_HEADER]
    for name in sorted(worst):
        members = [row for row in rows if row["class"] == name]
        row = worst[name]
        lines.append(f"{name},{len(members)},{sum(not member['passed'] for member in members)},{row['name']},"
                     f"{row['error_pct']:.2f},{row['error_ps']:.2f},{row['bound_ps']:.2f}")
    return "\n".join(lines) + "\n"


def compare(entry, located, sense, calculated, simulated, limits):
    group_index, side_index, edge = located
    rows = []
    for quantity in JUDGED:
        verdict = judge(calculated[quantity], simulated[quantity], *limits)
        side = "&".join(f"{pin}={level}" for pin, level in sorted(entry["side"].items())) or "-"
        rows.append({"name": entry["name"], "review_key": review_key(entry) if "seed" in entry else None,
                     "cell": entry["cell"], "pin": entry["pin"], "side": side,
                     "input_edge": entry["input_edge"], "edge": edge, "sense": sense, "slew_ns": entry["slew_ns"],
                     "load_pf": entry["load_pf"], "quantity": quantity, "class": class_name(edge, quantity, sense),
                     "calculated_ps": calculated[quantity] * 1e3, "simulated_ps": simulated[quantity] * 1e3,
                     **verdict})
    return rows


def run_unseen(config, pool, corner, cells, entries):
    """Direct runs of every given unseen point of the given cells, each compared with the calculator."""
    unknown = sorted({entry["cell"] for entry in entries} - set(config.cells))
    if unknown:
        raise UnseenError(f"unseen points name cells that are not characterised: {unknown}")
    limits = (config.validation["limit_pct"], config.validation["limit_ps"])
    thresholds = Thresholds.from_header(kitlib.header(config.kit_path("liberty", corner=corner.kit_corner)))
    plans, members = [], []
    for cell in cells:
        chosen = [entry for entry in entries if entry["cell"] == cell]
        if not chosen:
            continue
        arcs = json.loads(config.arcs(cell).read_text())
        fresh = config.read_tables(corner.name, cell)
        difference = json.loads(config.differences(corner.name, cell).read_text())
        calculator = CellCalculator(fresh, difference, config.shift["finger_spread_v"])
        points, prepared = [], []
        for number, entry in enumerate(chosen):
            shifts = checked_shifts(entry["shifts_v"], difference["devices"], entry["name"])
            located = locate(arcs, entry)
            group_index, side_index, edge = located
            calculated = calculator.side_value(group_index, side_index, edge, entry["slew_ns"], entry["load_pf"],
                                               shifts)
            sources = tuple((name, SIGN[difference["devices"][name]] * value) for name, value in sorted(shifts.items()))
            point = Point(f"u{number}", group_index, side_index, entry["pin"], entry["input_edge"], edge,
                          entry["slew_ns"], entry["load_pf"], sources)
            points.append(point)
            sense = next(iter(arcs["outputs"].values()))["groups"][group_index]["timing_sense"]
            prepared.append((entry, located, sense, calculated, point))
        plans.append((corner, cell, arcs, points, thresholds, config.source_netlist(corner.name, cell)))
        members.append(prepared)
    rows = []
    for plan, prepared, raw in zip(plans, members, simulate(config, pool, plans)):
        corner, cell, arcs, _, _, _ = plan
        states = config.read_states(corner.name, cell)
        leakage = leakage_by_state(states)
        for entry, located, sense, calculated, point in prepared:
            simulated = point_values(point, raw[point.ident], corner, arcs, leakage, config.measure, thresholds)
            rows += compare(entry, located, sense, calculated, simulated, limits)
    return rows


def plot_histograms(rows, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = sorted({row["class"] for row in rows})
    columns = 4
    lines = -(-len(names) // columns)
    figure, axes = plt.subplots(lines, columns, figsize=(3.2 * columns, 2.6 * lines), squeeze=False)
    for place, name in zip(axes.flat, names):
        values = [min(max(row["error_pct"], BINS_PCT[0] - 0.25), BINS_PCT[-1] + 0.25)
                  for row in rows if row["class"] == name]
        place.hist(values, bins=[BINS_PCT[0] - 0.5] + BINS_PCT + [BINS_PCT[-1] + 0.5], color="tab:blue")
        place.set_title(f"{name} ({len(values)})", fontsize=8)
        place.set_xlabel("calculator - ngspice (%)", fontsize=7)
        place.tick_params(labelsize=7)
    for place in list(axes.flat)[len(names):]:
        place.axis("off")
    figure.suptitle(f"Unseen-shift errors at {corner}, per arc class (outer bins open)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
