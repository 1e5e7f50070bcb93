import math
import re
from dataclasses import dataclass

from ..deck import SUPPLIES, Deck, render
from ..gates import SIGN, read_gate_sources, source_name
from ..netlist import NetlistError, parse_subckts
from .model import BUFFER, BUFFER_OUT, ENABLE_NET, RING_OUT, RingError, input_net, output_net, stage_name

# the keys of clockwear.toml [ring] that size and judge the closed loop
SETTINGS = ("settle_periods", "measured_periods", "stop_margin", "stopped_periods", "spread_limit_pct",
            "print_divider")
COUNTS = ("settle_periods", "measured_periods")
LABEL = re.compile(r"^[A-Za-z0-9_]+$")


@dataclass(frozen=True)
class Run:
    """One age of a profile: every instance's shifts as {instance: {device: dVth in V}} and its predicted period."""
    label: str
    shifts: dict
    predicted_ns: float


def check_settings(settings):
    missing = [key for key in SETTINGS if key not in settings]
    if missing:
        raise RingError(f"the ring settings lack {missing}")
    for key in SETTINGS:
        value = settings[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RingError(f"ring setting {key} is {value!r}, not a positive number")
        if key in COUNTS and value != int(value):
            raise RingError(f"ring setting {key} is {value!r}, not a whole number of periods")


def stop_ns(predicted_ns, settings):
    """Settling, the measured periods and one more, with room for a ring slower than its prediction."""
    periods = settings["settle_periods"] + settings["measured_periods"] + 1
    return periods * settings["stop_margin"] * predicted_ns


def period_ident(run):
    return f"periods.{run.label}"


def last_ident(run):
    return f"last.{run.label}"


def period_names(settings):
    return [f"period{number}" for number in range(1, int(settings["measured_periods"]) + 1)]


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def check_runs(ring, runs, fresh_ns):
    if not runs:
        raise RingError(f"ring {ring.profile}: no run to simulate")
    labels = [run.label for run in runs]
    for label in labels:
        if not isinstance(label, str) or not LABEL.match(label):
            raise RingError(f"ring {ring.profile}: run label {label!r} is not a plain word")
    twice = sorted({label for label in labels if labels.count(label) > 1})
    if twice:
        raise RingError(f"ring {ring.profile}: runs {twice} are given twice")
    for run in runs:
        if not positive(run.predicted_ns):
            raise RingError(f"ring {ring.profile}, run {run.label}: predicted period {run.predicted_ns!r} ns is "
                            f"not a positive number")
    if not positive(fresh_ns):
        raise RingError(f"ring {ring.profile}: fresh predicted period {fresh_ns!r} ns is not a positive number")


def read_sources(config, ring, cell):
    """The path of a cell's sources netlist, its subcircuit and the value of each device's gate source in it."""
    path = config.source_netlist(ring.corner, cell)
    if not path.is_file():
        raise RingError(f"ring {ring.profile}: no sources netlist {path} of {cell}; the difference step at "
                        f"{ring.corner} writes it")
    text = path.read_text()
    try:
        subckt = parse_subckts(text, only=cell).get(cell)
        if subckt is None:
            raise NetlistError(f"no subcircuit {cell}")
        values = {device: value for device, (_, value) in read_gate_sources(text, cell).items()}
    except NetlistError as error:
        raise RingError(f"ring {ring.profile}: {path}: {error}") from None
    return path, subckt, values


def instance_line(instance, cell, subckt, nets):
    """An instance with its ports on nets, the supplies on their own nets."""
    unknown = sorted(set(nets) - set(subckt.ports))
    if unknown:
        raise RingError(f"{instance}: {cell} has no port {unknown}")
    nets = dict({supply: supply for supply in SUPPLIES}, **nets)
    loose = [port for port in subckt.ports if port not in nets]
    if loose:
        raise RingError(f"{instance}: port {loose} of {cell} is on no ring net")
    return f"x{instance} " + " ".join(nets[port] for port in subckt.ports) + f" {cell}"


def instance_nets(ring):
    """The cell and the nets of every instance."""
    nets = {stage_name(stage): (ring.cell, {ring.enable_pin: ENABLE_NET, ring.ring_pin: input_net(stage, ring.stages),
                                            ring.output_pin: output_net(stage, ring.stages)})
            for stage in range(1, ring.stages + 1)}
    nets[BUFFER] = (ring.buffer, {ring.buffer_pin: RING_OUT, ring.buffer_output: BUFFER_OUT})
    return nets


def check_shifts(ring, run, devices):
    """Every instance and every device of its cell must have a finite shift."""
    instances = set(ring.instances)
    if set(run.shifts) != instances:
        raise RingError(f"ring {ring.profile}, run {run.label}: shifts for instances {sorted(run.shifts)} "
                        f"against {sorted(instances)}")
    for instance, shifts in run.shifts.items():
        names = set(devices[instance])
        if set(shifts) != names:
            raise RingError(f"ring {ring.profile}, run {run.label}: {instance} has shifts for {sorted(shifts)} "
                            f"against devices {sorted(names)}")
        for device, volts in shifts.items():
            if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
                raise RingError(f"ring {ring.profile}, run {run.label}: {instance} {device} shift {volts!r} is "
                                f"not a number")


def run_control(ring, run, kinds, now, step_ns, vdd, settings):
    # alter sets a source without evaluating the model cards again, which alterparam with reset would do
    lines = []
    for instance in ring.instances:
        for device, volts in run.shifts[instance].items():
            value = SIGN[kinds[instance][device]] * volts
            if now[instance][device] != value:
                lines.append(f"alter @v.x{instance}.{source_name(device).lower()}[dc] = {value:.9g}")
                now[instance][device] = value

    level = vdd / 2
    settle = int(settings["settle_periods"])
    lines.append(f"tran {step_ns:.6g}n {stop_ns(run.predicted_ns, settings):.9g}n")
    names = period_names(settings)
    for number, name in enumerate(names, start=settle + 1):
        lines.append(f"meas tran {name} trig v({RING_OUT}) val={level:g} rise={number} "
                     f"targ v({RING_OUT}) val={level:g} rise={number + 1}")
    # the last crossing is a point of its own, because a failed measure empties every value of its point,
    # and a ring that has stopped must be told from one that is only slow
    lines.append(f"meas tran last when v({RING_OUT})={level:g} cross=last")
    values = " ".join(f"{name}=$&{name}" for name in names)
    lines += [f'echo "point {period_ident(run)} {values}"', f'echo "point {last_ident(run)} time=$&last"',
              "destroy all"]
    return lines


def ring_deck(config, ring, runs, fresh_ns, settings):
    """One deck of every run of a profile, and the point ids that it must report.

    The print step of every run is the fresh ring's, so that fresh and aged rings are compared at one step.
    """
    check_settings(settings)
    check_runs(ring, runs, fresh_ns)
    if ring.stages < 3 or ring.stages % 2 == 0:
        raise RingError(f"ring {ring.profile}: {ring.stages} stages, and a ring needs an odd number, at least 3")
    if ring.run_level not in (0, 1):
        raise RingError(f"ring {ring.profile}: run level {ring.run_level!r} is not 0 or 1")
    corner = config.corner(ring.corner)

    # netlists with their gate sources
    cells = {cell: read_sources(config, ring, cell) for cell in dict.fromkeys((ring.cell, ring.buffer))}
    includes, instances, kinds, now = [], [], {}, {}
    for path, _, _ in cells.values():
        includes.append(f'.include "{path.resolve()}"')
    for instance, (cell, nets) in instance_nets(ring).items():
        _, subckt, values = cells[cell]
        instances.append(instance_line(instance, cell, subckt, nets))
        kinds[instance] = {device.name: device.kind for device in subckt.devices}
        now[instance] = dict(values)

    # wires and starting levels
    nets = [output_net(stage, ring.stages) for stage in range(1, ring.stages + 1)]
    wires = [f"c_{net} {net} 0 {ring.wire_pf:.9g}p" for net in nets]
    # alternating levels from ring1 low leave stage 1 alone against its input, so one edge travels the ring
    initial = " ".join(f"v({net})={0 if stage % 2 else corner.vdd:g}" for stage, net in enumerate(nets, start=1))

    control = []
    for run in runs:
        check_shifts(ring, run, kinds)
        control += run_control(ring, run, kinds, now, fresh_ns / settings["print_divider"], corner.vdd, settings)

    text = render("ring.sp", profile=ring.profile, stages=ring.stages, cell=ring.cell, buffer=ring.buffer,
                  corner=corner.name, models=config.deck_models, process=corner.process,
                  includes="\n".join(includes), temp=corner.temp, options=config.deck_options(), vdd=corner.vdd,
                  enable=f"{ring.run_level * corner.vdd:g}", instances="\n".join(instances), wires="\n".join(wires),
                  buffer_load=f"{ring.buffer_load_pf:.9g}p", initial=initial, control="\n".join(control))
    expected = [ident for run in runs for ident in (period_ident(run), last_ident(run))]
    directory = next(iter(cells.values()))[0].resolve().parent
    return Deck(f"ring_{ring.profile}", text, directory), expected


def run_period(ring, run, results, settings):
    """The mean period of one run in ns and the spread of its periods in percent, after the stopped and settled
    checks."""
    where = f"ring {ring.profile}, run {run.label}"
    for ident in (period_ident(run), last_ident(run)):
        if ident not in results:
            raise RingError(f"{where}: no result {ident}")

    # stopped
    stop = stop_ns(run.predicted_ns, settings)
    window_ns = settings["stopped_periods"] * run.predicted_ns
    last = results[last_ident(run)]
    if last is None:
        raise RingError(f"{where}: stopped, with no 50% crossing on {RING_OUT} in {stop:.6g} ns")
    if set(last) != {"time"} or not positive(last["time"]):
        raise RingError(f"{where}: garbled last crossing {last!r}")
    last_ns = last["time"] * 1e9
    if last_ns < stop - window_ns:
        raise RingError(f"{where}: stopped, with the last 50% crossing on {RING_OUT} at {last_ns:.6g} ns, before "
                        f"the last {settings['stopped_periods']:g} predicted periods ({stop - window_ns:.6g} ns "
                        f"to {stop:.6g} ns)")

    # periods
    values = results[period_ident(run)]
    names = period_names(settings)
    if values is None:
        raise RingError(f"{where}: a rising crossing from {int(settings['settle_periods']) + 1} to "
                        f"{int(settings['settle_periods'] + settings['measured_periods']) + 1} is missing in "
                        f"{stop:.6g} ns")
    if set(values) != set(names):
        raise RingError(f"{where}: periods {sorted(values)} against {names}")
    for name in names:
        if not positive(values[name]):
            raise RingError(f"{where}: {name} is {values[name]!r}, not a positive time")
    periods = [values[name] * 1e9 for name in names]
    mean = sum(periods) / len(periods)
    spread_pct = (max(periods) - min(periods)) / mean * 100
    if spread_pct > settings["spread_limit_pct"]:
        raise RingError(f"{where}: not settled, its {len(periods)} periods spread by {spread_pct:.4g}% "
                        f"({min(periods):.6g} ns to {max(periods):.6g} ns), more than "
                        f"{settings['spread_limit_pct']:g}%")
    return {"period_ns": mean, "spread_pct": spread_pct, "periods_ns": periods, "last_ns": last_ns,
            "stop_ns": stop}


def ring_periods(ring, runs, results, settings):
    """Each run's period by label, from the results of its deck; a stopped, unsettled or missing run fails."""
    check_settings(settings)
    return {run.label: run_period(ring, run, results, settings) for run in runs}


def closed_loop(config, pool, ring, runs, fresh_ns, settings):
    deck, expected = ring_deck(config, ring, runs, fresh_ns, settings)
    [results] = pool.run([(deck, expected)])
    return ring_periods(ring, runs, results, settings)


def gate(predicted_ns, closed_ns, limit_pct):
    """The signed error of the predicted period against the closed loop in percent, and whether it is within
    the limit."""
    for name, value in (("predicted", predicted_ns), ("closed-loop", closed_ns)):
        if not positive(value):
            raise RingError(f"{name} period {value!r} ns is not a positive number")
    error_pct = (predicted_ns - closed_ns) / closed_ns * 100
    return error_pct, abs(error_pct) <= limit_pct
