"""Draw the unseen-shift points once and write tests/cases/unseen_shifts.toml.

The drawn points and the named cases are written together. Run from the repository root after
`clockwear arcs` and `clockwear states`; the output is committed and the gate never draws again.
"""
import json
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from clockwear.config import Config  # noqa: E402
from clockwear.deck import SUPPLIES  # noqa: E402
from clockwear.difference import sub_grid  # noqa: E402
from clockwear.netlist import read_subckt  # noqa: E402
from clockwear.participation import logical_groups  # noqa: E402
from clockwear.points import plan_cell  # noqa: E402

SEED = 20261220
DRAWN_PER_CELL = 20
CORNER = "tt_125C_1v80"
SHIFT_RANGE_V = (0.005, 0.155)
# kept this far from the middle shift level, so that no device sits on the shift grid
GRID_GAP_V = 0.004
# the fingers of one transistor are drawn this close, inside the calculator's spread of 0.01 V
FINGER_SPREAD_V = 0.008
OUTPUT = Path("tests/cases/unseen_shifts.toml")


def draw_shift(rng, taken):
    while True:
        value = round(rng.uniform(*SHIFT_RANGE_V), 3)
        if abs(value - 0.08) >= GRID_GAP_V and value not in taken:
            taken.add(value)
            return value


def between(rng, axis):
    """A value strictly inside a random interval of the axis, away from both ends of the interval."""
    interval = rng.randrange(len(axis) - 1)
    low, high = axis[interval], axis[interval + 1]
    return round(low + rng.uniform(0.15, 0.85) * (high - low), 6)


def kit_names(config, cell):
    """Extracted device name of each kit device, matched by type, gate and channel nets."""
    extracted = read_subckt(config.netlist(CORNER, cell), cell)
    kit = read_subckt(config.kit_path("spice"), cell)

    def key(device):
        return device.kind, device.gate, frozenset((device.drain, device.source))

    ours = {}
    for device in extracted.devices:
        ours.setdefault(key(device), []).append(device.name)
    mapping = {}
    for device in kit.devices:
        found = ours.get(key(device), [])
        if len(found) != 1:
            raise SystemExit(f"{cell}: kit device {device.name} matches {found}")
        mapping[device.name] = found[0]
    return mapping


def point(name, cell, pin, side, input_edge, slew, load, shifts, case=None):
    return {"name": name, "cell": cell, "pin": pin, "side": side, "input_edge": input_edge, "slew_ns": slew,
            "load_pf": load, "shifts_v": shifts, **({"case": case} if case else {})}


def fill_shifts(rng, devices, groups, stated):
    """A shift for every device: the stated ones, and for every other group a drawn shift whose fingers lie
    within FINGER_SPREAD_V of each other, so that no two devices share a value."""
    taken = set(stated.values())
    shifts = dict(stated)
    for members in groups.values():
        free = [name for name in members if name not in stated]
        if not free:
            continue
        base = draw_shift(rng, taken)
        shifts[free[0]] = base
        for name in free[1:]:
            while True:
                value = round(base + rng.uniform(-FINGER_SPREAD_V / 2, FINGER_SPREAD_V / 2), 4)
                if value not in taken and SHIFT_RANGE_V[0] <= value <= SHIFT_RANGE_V[1]:
                    taken.add(value)
                    shifts[name] = value
                    break
    return {name: shifts[name] for name in sorted(devices, key=lambda name: (len(name), name))}


def inside(axis, interval, fraction):
    return round(axis[interval] + fraction * (axis[interval + 1] - axis[interval]), 6)


def named_cases(config, rng, devices, groups, arcs_of):
    a21oi = "sky130_fd_sc_hd__a21oi_2"
    xnor = "sky130_fd_sc_hd__xnor2_1"
    mux = "sky130_fd_sc_hd__mux2i_1"
    nor = "sky130_fd_sc_hd__nor2_1"
    cases = []

    # switching pair X2, X10 (A1) and held pair X0, X3 (A2) of the a21oi_2 pull-down
    for first, second in ((0.03, 0.13), (0.13, 0.03)):
        stated = {"X2": first, "X10": first, "X0": second, "X3": second}
        cases.append(point(f"a21oi_2 A1 rise pairs {first:g} {second:g}", a21oi, "A1", {"A2": 1, "B1": 0}, "rise",
                           1.5, inside(arcs_of[a21oi][1][0][1], 1, 0.5), fill_shifts(rng, devices[a21oi], groups[a21oi], stated),
                           "unequal shifts on the switching and held nFET pairs (design review, case 8)"))

    # xnor2_1 B rising with the kit's nFET names X3, X4, X5, X8 and X9
    names = kit_names(config, xnor)
    stated = {names["X3"]: 0.06, names["X4"]: 0.13, names["X5"]: 0.03, names["X8"]: 0.11, names["X9"]: 0.09}
    for level in (0, 1):
        cases.append(point(f"xnor2_1 B rise A={level} kit nFETs", xnor, "B", {"A": level}, "rise", 1.5, 0.0028,
                           fill_shifts(rng, devices[xnor], groups[xnor], stated),
                           "B-gated nFETs of the output and first stage carry different shifts (design review, case 17)"))

    # devices gated by the internal node a_47_47# of xnor2_1 and by the inverted select of mux2i_1
    cases.append(point("xnor2_1 A rise B=0 internal gate", xnor, "A", {"B": 0}, "rise", inside(arcs_of[xnor][1][0][0], 3, 0.4),
                       inside(arcs_of[xnor][1][0][1], 1, 0.6),
                       fill_shifts(rng, devices[xnor], groups[xnor], {}), "pull-down through X4, gated by a_47_47# (design review, case 7)"))
    cases.append(point("xnor2_1 A rise B=1 internal gate", xnor, "A", {"B": 1}, "rise", inside(arcs_of[xnor][1][1][0], 1, 0.5),
                       inside(arcs_of[xnor][1][1][1], 2, 0.3),
                       fill_shifts(rng, devices[xnor], groups[xnor], {}), "the arc switches a_47_47# first (design review, case 7)"))
    cases.append(point("mux2i_1 A0 rise internal gate", mux, "A0", {"A1": 1, "S": 0}, "rise",
                       inside(arcs_of[mux][1][0][0], 2, 0.5), inside(arcs_of[mux][1][0][1], 1, 0.5),
                       fill_shifts(rng, devices[mux], groups[mux], {}), "A0 path enabled by the inverted select (design review, case 7)"))
    cases.append(point("mux2i_1 S fall internal gate", mux, "S", {"A0": 1, "A1": 0}, "fall",
                       inside(arcs_of[mux][1][3][0], 5, 0.3), inside(arcs_of[mux][1][3][1], 0, 0.7),
                       fill_shifts(rng, devices[mux], groups[mux], {}), "S arc through the inverted select node"))

    # the two pFET groups of xnor2_1 B rising with A high, far apart in shift
    stated = {"X1": 0.02, "X7": 0.15}
    cases.append(point("xnor2_1 B rise A=1 pFET spread", xnor, "B", {"A": 1}, "rise",
                       inside(arcs_of[xnor][1][3][0], 3, 0.6), inside(arcs_of[xnor][1][3][1], 1, 0.4),
                       fill_shifts(rng, devices[xnor], groups[xnor], stated),
                       "pFET groups X1 and X7 of one arc at the two ends of the shift range (design review, case 15)"))
    stated = {"X0": 0.15, "X8": 0.02}
    cases.append(point("xnor2_1 B fall A=0 pFET spread", xnor, "B", {"A": 0}, "fall",
                       inside(arcs_of[xnor][1][2][0], 3, 0.6), inside(arcs_of[xnor][1][2][1], 1, 0.4),
                       fill_shifts(rng, devices[xnor], groups[xnor], stated),
                       "pFET groups X0 and X8 in series at the two ends of the shift range (design review, case 15)"))

    # nor2_1 B rising at the slowest slew and the lightest load, where the fresh fall delay is near zero
    lightest = arcs_of[nor][1][1][1][0]
    cases.append(point("nor2_1 B rise slowest slew lightest load", nor, "B", {"A": 0}, "rise", 1.5, lightest,
                       fill_shifts(rng, devices[nor], groups[nor], {}), "fresh delay near zero (design review, case 13)"))

    # single groups at the far ends of the shift range, where a linear correction missed by 5% to 11%
    def only(cell, stated, rest=0.0):
        return {name: stated.get(name, rest) for name in sorted(devices[cell], key=lambda name: (len(name), name))}

    lightest_a21oi = arcs_of[a21oi][1][0][1][0]
    cases.append(point("a21oi_2 A1 fall switching pair alone", a21oi, "A1", {"A2": 1, "B1": 0}, "fall", 1.5,
                       lightest_a21oi, only(a21oi, {"X2": 0.16, "X10": 0.16}),
                       "switching nFET pair at 0.16 V and every other device at 0 (design review, case 22)"))
    cases.append(point("a21oi_2 A1 rise pFET pair alone", a21oi, "A1", {"A2": 1, "B1": 0}, "rise", 1.5,
                       lightest_a21oi, only(a21oi, {"X5": 0.16, "X9": 0.16}),
                       "A1 pFET pair at 0.16 V and every other device at 0 (design review, case 22)"))
    cases.append(point("mux2i_1 S fall X8 alone", mux, "S", {"A0": 0, "A1": 1}, "fall", 1.5,
                       arcs_of[mux][1][2][1][0], only(mux, {"X8": 0.16}),
                       "one nFET at 0.16 V and every other device at 0 (design review, case 22)"))
    cases.append(point("mux2i_1 A0 rise X3 to a blocked node", mux, "A0", {"A1": 1, "S": 0}, "rise", 1.2,
                       0.0008, only(mux, {"X3": 0.15}, 0.01),
                       "X3 joins Y to a node whose path to ground is off (design review, case 20)"))

    # one type split between its groups while the other type is shifted as well
    pfets_high = {name: 0.16 for name, device in devices[a21oi].items() if device["kind"] == "pfet"}
    cases.append(point("a21oi_2 A1 rise held pair high with pFETs", a21oi, "A1", {"A2": 1, "B1": 0}, "rise", 1.5,
                       lightest_a21oi, only(a21oi, {"X0": 0.16, "X3": 0.16, **pfets_high}),
                       "held nFET pair and every pFET at 0.16 V, switching pair at 0 (design review, case 23)"))
    nfets_high = {name: 0.16 for name, device in devices[a21oi].items() if device["kind"] == "nfet"}
    cases.append(point("a21oi_2 B1 fall pFET split with nFETs", a21oi, "B1", {"A1": 0, "A2": 1}, "fall", 1.5,
                       lightest_a21oi, only(a21oi, {"X5": 0.16, "X9": 0.16, **nfets_high}),
                       "X5+X9 and every nFET at 0.16 V, X4+X6 at 0 (design review, case 23)"))
    stated = {"X0": 0.155, "X3": 0.151, "X2": 0.005, "X10": 0.009, "X1": 0.082, "X11": 0.077, "X4": 0.150,
              "X6": 0.154, "X5": 0.153, "X9": 0.149, "X7": 0.146, "X8": 0.142}
    cases.append(point("a21oi_2 A1 rise drawn-style split", a21oi, "A1", {"A2": 1, "B1": 0}, "rise", 1.372, 0.00091,
                       only(a21oi, stated), "nFET pairs at 0.153 and 0.007 V, pFETs high (design review, case 23)"))
    stated = {"X1": 0.155, "X11": 0.151, "X0": 0.147, "X3": 0.143, "X2": 0.139, "X10": 0.135, "X4": 0.005,
              "X6": 0.009, "X5": 0.153, "X9": 0.149, "X7": 0.08, "X8": 0.076}
    cases.append(point("a21oi_2 B1 fall drawn-style split", a21oi, "B1", {"A1": 0, "A2": 1}, "fall", 1.372, 0.00091,
                       only(a21oi, stated), "pFET groups at 0.007 and 0.151 V, nFETs high (design review, case 23)"))
    o211 = "sky130_fd_sc_hd__o211ai_1"
    stated = {"X4": 0.155, "X5": 0.005, "X7": 0.151, "X1": 0.07, "X0": 0.152, "X2": 0.148, "X3": 0.154, "X6": 0.145}
    cases.append(point("o211ai_1 B1 rise drawn-style split", o211, "B1", {"A1": 0, "A2": 1, "C1": 1}, "rise", 1.372,
                       0.00083, only(o211, stated), "nFET stack split, pFETs high (design review, case 23)"))

    # clkinv_8 between sub-grid loads of the heavy end, with both types shifted
    inverter = "sky130_fd_sc_hd__clkinv_8"
    nfets = sorted((name for name, device in devices[inverter].items() if device["kind"] == "nfet"),
                   key=lambda name: (len(name), name))
    pfets = sorted((name for name, device in devices[inverter].items() if device["kind"] == "pfet"),
                   key=lambda name: (len(name), name))
    high_n = {name: round(0.155 - 0.001 * number, 4) for number, name in enumerate(nfets)}
    high_p = {name: round(0.147 - 0.0008 * number, 4) for number, name in enumerate(pfets)}
    low_p = {name: round(0.005 + 0.0006 * number, 4) for number, name in enumerate(pfets)}
    cases.append(point("clkinv_8 A fall heavy load both types high", inverter, "A", {}, "fall", 0.59, 0.30,
                       only(inverter, {**high_n, **high_p}), "slew difference between loads (design review, case 24)"))
    cases.append(point("clkinv_8 A rise heavy load nFETs high", inverter, "A", {}, "rise", 0.59, 0.30,
                       only(inverter, {**high_n, **low_p}), "slew difference between loads (design review, case 24)"))
    return cases


def main():
    config = Config("clockwear.toml")
    corner = config.corner(CORNER)
    rng = random.Random(SEED)
    devices, groups, arcs_of = {}, {}, {}
    for cell in config.cells:
        states = config.read_states(CORNER, cell)
        devices[cell] = states["devices"]
        ports = set(states["inputs"]) | set(states["outputs"]) | set(SUPPLIES)
        groups[cell] = logical_groups(states["devices"], ports)
        arcs, indices = plan_cell(config, corner, cell)
        arcs_of[cell] = (arcs, [sub_grid(*pair) for pair in indices])

    drawn = []
    for cell in config.cells:
        arcs, grids = arcs_of[cell]
        timing_groups = next(iter(arcs["outputs"].values()))["groups"]
        choices = [(group_index, side_index, edge) for group_index, group in enumerate(timing_groups)
                   for side_index, _ in enumerate(group["side_states"]) for edge in ("rise", "fall")]
        rng.shuffle(choices)
        for number in range(DRAWN_PER_CELL):
            group_index, side_index, edge = choices[number % len(choices)]
            group = timing_groups[group_index]
            slews, loads = grids[group_index]
            drawn.append(point(f"{cell.split('__')[1]} drawn {number + 1}", cell, group["related_pin"],
                               group["side_states"][side_index], edge, between(rng, slews), between(rng, loads),
                               fill_shifts(rng, devices[cell], groups[cell], {})))
    cases = named_cases(config, rng, devices, groups, arcs_of)

    lines = [f"# Unseen-shift points of the calculator gate, written by scripts/draw_unseen.py with seed {SEED}.",
             "# The drawn points have a slew and a load between sub-grid points and a different shift on every",
             "# device, the fingers of one transistor within 8 mV of each other. The named cases (with a case key)",
             "# state the shifts that broke earlier plans. Do not edit: a point that misses stays in this list.",
             "", f"seed = {SEED}"]
    for entry in drawn + cases:
        lines += ["", "[[point]]"]
        for key in ("name", "cell", "pin", "case", "input_edge", "slew_ns", "load_pf"):
            if key in entry:
                value = entry[key]
                lines.append(f"{key} = {json.dumps(value) if isinstance(value, str) else repr(value)}")
        side = ", ".join(f"{pin} = {level}" for pin, level in sorted(entry["side"].items()))
        lines.append(f"side = {{{side}}}" if side else "side = {}")
        shifts = ", ".join(f"{name} = {value!r}" for name, value in entry["shifts_v"].items())
        lines.append(f"shifts_v = {{{shifts}}}")
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"{OUTPUT}: {len(drawn)} drawn points and {len(cases)} named cases")


if __name__ == "__main__":
    main()
