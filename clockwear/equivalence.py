import re
from dataclasses import dataclass

from . import kitlib
from .deck import SUPPLIES, Deck, render
from .gates import SIGN, add_gate_sources
from .measure import Thresholds
from .netlist import parse_subckts, read_subckt
from .points import EDGES, Point, measure_lines, output_edge, plan_cell, point_control, point_side


class EquivalenceError(Exception):
    pass


@dataclass
class Member:
    subckt: str
    suffix: str
    netlist: object
    ports: list
    arcs: dict
    points: list


def sample_points(arcs, indices, tag, shifts=None):
    """Both edges of the first timing group in its first side state, at the ends of the kit's axes.

    With shifts, (device, source volts) of every gate source, one point an edge at the first slew and the last
    load.
    """
    group = next(iter(arcs["outputs"].values()))["groups"][0]
    index_1, index_2 = indices[0]
    slews, loads = (index_1[0], index_1[-1]), (index_2[0], index_2[-1])
    if shifts is not None:
        slews, loads = slews[:1], loads[1:]
    points = []
    for input_edge in EDGES:
        for slew in slews:
            for load in loads:
                points.append(Point(f"{tag}_{input_edge[0]}_{slew:.6g}_{load:.6g}", 0, 0, group["related_pin"],
                                    input_edge, output_edge(group["timing_sense"], input_edge), slew, load,
                                    tuple(sorted((shifts or {}).items()))))
    return points


def sourced_netlist(config, corner, cell, folder):
    """The cell's netlist with a gate source on every device, as a subcircuit of its own name."""
    fresh = config.netlist(corner.name, cell).read_text()
    subckt = parse_subckts(fresh, only=cell)[cell]
    text = add_gate_sources(fresh, cell, {device.name: 0.0 for device in subckt.devices})
    name = f"{cell}_sources"
    text, count = re.subn(rf"^\.subckt {re.escape(cell)} ", f".subckt {name} ", text, flags=re.MULTILINE)
    if count != 1:
        raise EquivalenceError(f"{cell}: {count} .subckt lines to rename in its netlist")
    path = folder / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell} with gate sources, renamed to {name} for the model equivalence deck "
                    f"(clockwear equivalence)\n" + text)
    return path, name, subckt


def corner_members(config, corner, cells, aged):
    members, plans = [], {}
    for number, cell in enumerate(cells):
        arcs, indices = plans[cell] = plan_cell(config, corner, cell)
        netlist = config.netlist(corner.name, cell)
        subckt = read_subckt(netlist, cell)
        suffix = f"_c{number}"
        members.append(Member(cell, suffix, netlist, subckt.ports, arcs,
                              sample_points(arcs, indices, f"c{number}")))
    if aged:
        cell, levels = aged
        arcs, indices = plans[cell] if cell in plans else plan_cell(config, corner, cell)
        netlist, name, subckt = sourced_netlist(config, corner, cell, config.build / "equivalence" / corner.name)
        shifts = {device.name: SIGN[device.kind] * levels[device.kind] for device in subckt.devices}
        members.append(Member(name, "_aged", netlist, subckt.ports, arcs,
                              sample_points(arcs, indices, "aged", shifts)))
    return members


def equivalence_text(config, corner, members, thresholds, models):
    supplies, sources, loads, instances, includes = [], [], [], [], []
    control = ["op"]
    for member in members:
        includes.append(f'.include "{member.netlist.resolve()}"')
        for supply in SUPPLIES:
            level = "{vdd}" if supply in ("VPWR", "VPB") else "0"
            supplies.append(f"{supply.lower()}{member.suffix} {supply}{member.suffix} 0 {level}")
        for pin in member.arcs["inputs"]:
            sources.append(f"v_{pin.lower()}{member.suffix} {pin}{member.suffix} 0 pwl(0 0 1n 0 2n 0)")
        for pin in member.arcs["outputs"]:
            loads.append(f"c_{pin.lower()}{member.suffix} {pin}{member.suffix} 0 1f")
        instances.append(f"xdut{member.suffix} " + " ".join(f"{port}{member.suffix}" for port in member.ports) +
                         f" {member.subckt}")
        # leakage with every input low, from the operating point at the start
        control += [f'echo "point leak{member.suffix}"', f"print i(vpwr{member.suffix}) i(vpb{member.suffix})"]
    control.append("destroy all")
    for member in members:
        output = next(iter(member.arcs["outputs"]))
        sources_now = {}
        for point in member.points:
            lines, tstop_ns = point_control(point, point.pin, point_side(point, member.arcs), member.arcs["inputs"],
                                            output, corner, thresholds, config.measure, sources_now, member.suffix)
            control += lines + measure_lines(point, point.pin, output, corner, thresholds, tstop_ns, member.suffix,
                                             printed=True)
    return render("equivalence.sp", cells=f"{len(members)} cell instances", corner=corner.name, models=models,
                  process=corner.process, includes="\n".join(includes), temp=corner.temp,
                  options=config.deck_options(), vdd=corner.vdd, supplies="\n".join(supplies),
                  sources="\n".join(sources), loads="\n".join(loads), instances="\n".join(instances),
                  control="\n".join(control))


def equivalence_decks(config, corner, cells, aged=None):
    """Two decks of one sample of points, on the kit's whole library and on the subset, that differ only in
    the model line; and the point ids that each must report."""
    thresholds = Thresholds.from_header(kitlib.header(config.kit_path("liberty", corner=corner.kit_corner)))
    if not cells:
        raise EquivalenceError(f"no cell to sample at {corner.name}")
    members = corner_members(config, corner, cells, aged)
    expected = [f"leak{member.suffix}" for member in members] + [point.ident for member in members
                                                                 for point in member.points]
    directory = config.netlist(corner.name, cells[0]).resolve().parent
    return [Deck(f"equivalence_{label}_{corner.name}", equivalence_text(config, corner, members, thresholds, models),
                 directory, printed=True)
            for label, models in (("whole", config.models), ("subset", config.deck_models))], expected


def compare(whole, subset, limit):
    """One row per point and measure, (point, measure, whole, subset, relative difference), and the rows
    whose difference passes the limit. Both runs must report the same points and measures."""
    if set(whole) != set(subset):
        raise EquivalenceError(f"points of one run only: {sorted(set(whole) ^ set(subset))[:5]}")
    rows, over = [], []
    for point in sorted(whole):
        if whole[point] is None or subset[point] is None:
            raise EquivalenceError(f"point {point} failed in the {'whole library' if whole[point] is None else 'subset'}")
        if set(whole[point]) != set(subset[point]):
            raise EquivalenceError(f"point {point} reports {sorted(whole[point])} on the whole library and "
                                   f"{sorted(subset[point])} on the subset")
        for name in sorted(whole[point]):
            first, second = whole[point][name], subset[point][name]
            scale = max(abs(first), abs(second))
            relative = abs(first - second) / scale if scale else 0.0
            row = (point, name, first, second, relative)
            rows.append(row)
            if relative > limit:
                over.append(row)
    if not rows:
        raise EquivalenceError("no measure to compare")
    return rows, over


def equivalence_settings(config):
    """(relative limit, aged cell, {type: shift}) from [subset], whose types and ranges the configuration
    reader has checked; the shifts must lie within the shift runs' range."""
    settings = config.subset
    if not settings:
        raise EquivalenceError("no [subset] table in the configuration")
    levels = [float(value) for value in config.shift["levels_v"]]
    numbers = {key: float(settings[key]) for key in ("relative_limit", "aged_nfet_v", "aged_pfet_v")}
    for key in ("aged_nfet_v", "aged_pfet_v"):
        if not min(levels) <= numbers[key] <= max(levels):
            raise EquivalenceError(f"[subset] {key} = {numbers[key]} V lies outside the shift range {levels} V")
    cell = settings.get("aged_cell")
    if cell not in config.cells:
        raise EquivalenceError(f"[subset] aged_cell {cell!r} is not a characterised cell")
    return numbers["relative_limit"], cell, {"nfet": numbers["aged_nfet_v"], "pfet": numbers["aged_pfet_v"]}


def run_equivalence(config, pool, corners, cells):
    """Rows of every corner's comparison, those past the limit, and the limit; the pool runs without a cache."""
    limit, cell, levels = equivalence_settings(config)
    if pool.cache:
        raise EquivalenceError("the equivalence decks must run without the cache")
    aged_bases = {corner.name for corner in config.shift_corners}
    jobs = []
    for corner in corners:
        decks, expected = equivalence_decks(config, corner, cells, (cell, levels) if corner.name in aged_bases else None)
        jobs += [(deck, expected) for deck in decks]
    results = pool.run(jobs)
    every, over = [], []
    for number, corner in enumerate(corners):
        rows, missed = compare(results[2 * number], results[2 * number + 1], limit)
        every += [(corner.name, *row) for row in rows]
        over += [(corner.name, *row) for row in missed]
    return every, over, limit


def rows_csv(rows):
    lines = ["corner,point,measure,whole,subset,relative"]
    lines += [f"{corner},{point},{name},{whole!r},{subset!r},{relative:.3g}"
              for corner, point, name, whole, subset, relative in rows]
    return "\n".join(lines) + "\n"


def summary_csv(rows, limit, deck_cpu):
    """Per corner, the count of points and measures, the largest relative difference with its place, and the
    ngspice CPU of the two decks, whose difference is mostly that of the two model loads."""
    lines = ["corner,points,measures,limit,largest_relative,point,measure,whole_cpu_s,subset_cpu_s"]
    for corner in dict.fromkeys(row[0] for row in rows):
        found = [row for row in rows if row[0] == corner]
        worst = max(found, key=lambda row: row[5])
        cpu = [deck_cpu[f"equivalence_{label}_{corner}"] for label in ("whole", "subset")]
        lines.append(f"{corner},{len({row[1] for row in found})},{len(found)},{limit:g},{worst[5]:.3g},{worst[1]},"
                     f"{worst[2]},{cpu[0]:.1f},{cpu[1]:.1f}")
    return "\n".join(lines) + "\n"
