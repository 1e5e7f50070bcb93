import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kitlib
from .model import (BUFFER, BUFFER_OUT, EDGES, ENABLE_NET, RING_IN, RING_OUT, RingError, input_net, output_net,
                    stage_name)

WRITTEN = "written by clockwear ring"
VERILOG = "ring.v"
SPEF = "ring.spef"
SDF = "ring.sdf"

# ns and pF per Liberty unit; SPEF and SDF name the same units
TIME_SCALES = {"ps": 1e-3, "ns": 1.0}
CAPACITANCE_SCALES = {"ff": 1e-3, "pf": 1.0}
# 9 decimals of ns, so that eleven rounded stages sum within 1e-5 ps
SDF_DECIMALS = 9


@dataclass(frozen=True)
class Units:
    """Time and capacitance units as a Liberty header states them (time_unit "1ns", capacitive_load_unit (1, pf))."""
    time_size: float
    time_name: str
    capacitance_size: float
    capacitance_name: str

    @property
    def time_ns(self):
        return self.time_size * TIME_SCALES[self.time_name]

    @property
    def capacitance_pf(self):
        return self.capacitance_size * CAPACITANCE_SCALES[self.capacitance_name]

    @property
    def timescale(self):
        return f"{number(self.time_size)}{self.time_name}"


def number(value):
    return f"{value:.12g}"


def _size(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not value > 0 or not math.isfinite(value):
        raise RingError(f"{where}: {text!r} is not a positive size")
    return value


def liberty_units(path):
    """The time_unit and capacitive_load_unit of a Liberty file, read from its header."""
    try:
        head = kitlib.header(path)
    except kitlib.KitLibertyError as error:
        raise RingError(str(error)) from None
    except Exception as error:  # the parser raises its grammar's own exceptions
        raise RingError(f"{path}: the library header does not parse: {str(error).splitlines()[0]}") from None

    if "time_unit" not in head:
        raise RingError(f"{path}: no time_unit in the library header")
    text = kitlib.plain(head["time_unit"]).strip().lower()
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([a-z]+)", text)
    if not match or match.group(2) not in TIME_SCALES:
        raise RingError(f"{path}: time_unit {text!r} is not a known unit; the units are {', '.join(TIME_SCALES)}")
    time_size = _size(match.group(1), f"{path} time_unit")

    load = head.get("capacitive_load_unit")
    if load is None:
        raise RingError(f"{path}: no capacitive_load_unit in the library header")
    if not isinstance(load, list) or len(load) != 2:
        raise RingError(f"{path}: capacitive_load_unit {load!r} is not a size and a unit")
    name = kitlib.plain(load[1]).strip().lower()
    if name not in CAPACITANCE_SCALES:
        raise RingError(f"{path}: capacitive_load_unit {name!r} is not a known unit; the units are "
                        f"{', '.join(CAPACITANCE_SCALES)}")
    size = _size(kitlib.plain(load[0]).strip(), f"{path} capacitive_load_unit")
    return Units(time_size, match.group(2), size, name)


# ring.v

def ring_verilog(ring):
    stages = ring.stages
    lines = [f"// {WRITTEN} for profile {ring.profile}",
             f"module ring ({ENABLE_NET}, {RING_IN}, {RING_OUT}, {BUFFER_OUT});",
             f"  input {ENABLE_NET};", f"  input {RING_IN};", f"  output {RING_OUT};", f"  output {BUFFER_OUT};"]
    lines += [f"  wire {output_net(stage, stages)};" for stage in range(1, stages)]
    lines.append("")
    for stage in range(1, stages + 1):
        pins = {ring.enable_pin: ENABLE_NET, ring.ring_pin: input_net(stage, stages, broken=True),
                ring.output_pin: output_net(stage, stages)}
        lines.append(f"  {ring.cell} {stage_name(stage)} ({_connections(pins)});")
    buffer_pins = {ring.buffer_pin: RING_OUT, ring.buffer_output: BUFFER_OUT}
    lines.append(f"  {ring.buffer} {BUFFER} ({_connections(buffer_pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _connections(pins):
    return ", ".join(f".{pin}({net})" for pin, net in pins.items())


# ring.spef

def ring_nets(ring):
    """Each ring net with its driver and loads as SPEF connections."""
    stages = ring.stages
    nets = []
    for stage in range(1, stages + 1):
        loads = [f"*I {stage_name(stage + 1)}:{ring.ring_pin} I"] if stage < stages else [
            f"*I {BUFFER}:{ring.buffer_pin} I", f"*P {RING_OUT} O"]
        nets.append((output_net(stage, stages), [f"*I {stage_name(stage)}:{ring.output_pin} O", *loads]))
    return nets


def ring_spef(ring, units):
    if not ring.wire_pf >= 0 or not math.isfinite(ring.wire_pf):
        raise RingError(f"ring {ring.profile}: wire_pf {ring.wire_pf} is not a capacitance")
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "ring"', '*DATE ""', '*VENDOR "clockwear"',
             f'*PROGRAM "{WRITTEN}"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", f"*T_UNIT {number(units.time_size)} {units.time_name.upper()}",
             f"*C_UNIT {number(units.capacitance_size)} {units.capacitance_name.upper()}", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", ""]
    # OpenSTA 3.1.0 drops the capacitance of a net whose pins no resistor reaches, and gives no warning, so
    # every pin is tied to the wire node by a zero resistor
    wire = number(ring.wire_pf / units.capacitance_pf)
    for net, connections in ring_nets(ring):
        node = f"{net}:1"
        lines += [f"*D_NET {net} {wire}", "*CONN", *connections, "*CAP", f"1 {node} {wire}", "*RES"]
        lines += [f"{index} {node} {entry.split()[1]} 0" for index, entry in enumerate(connections, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


# ring.sdf

def _checked_arc(arc, instance, cell, input_pin, output_pin):
    found = (arc.instance, arc.cell, arc.input_pin, arc.output_pin)
    if found != (instance, cell, input_pin, output_pin):
        raise RingError(f"the prediction's arc {found} is not {(instance, cell, input_pin, output_pin)} of the ring")
    for edge in EDGES:
        value = arc.delay_ns.get(edge)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RingError(f"{instance}: the {edge} delay {value!r} is not a number of ns")
    return arc


def ring_arcs(prediction, ring):
    """The prediction's arcs in ring order, stage 1 first and the buffer last, checked against the ring."""
    if len(prediction.stages) != ring.stages:
        raise RingError(f"prediction {prediction.label}: {len(prediction.stages)} stages for a ring of "
                        f"{ring.stages}")
    arcs = [_checked_arc(arc, stage_name(stage), ring.cell, ring.ring_pin, ring.output_pin)
            for stage, arc in enumerate(prediction.stages, 1)]
    arcs.append(_checked_arc(prediction.buffer, BUFFER, ring.buffer, ring.buffer_pin, ring.buffer_output))
    return arcs


def ring_sdf(prediction, ring, units=None):
    """SDF 3.0 with one IOPATH of the ring arc of every instance; (rise) (fall) are the output edges."""
    scale = units.time_ns if units else 1.0
    timescale = units.timescale if units else "1ns"
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', '  (DESIGN "ring")', '  (VENDOR "clockwear")',
             f'  (PROGRAM "{WRITTEN}")', '  (VERSION "1")', "  (DIVIDER /)",
             f"  (TIMESCALE {timescale})"]
    for arc in ring_arcs(prediction, ring):
        rise, fall = (f"{arc.delay_ns[edge] / scale:.{SDF_DECIMALS}f}" for edge in EDGES)
        lines += ["  (CELL", f'    (CELLTYPE "{arc.cell}")', f"    (INSTANCE {arc.instance})",
                  f"    (DELAY (ABSOLUTE (IOPATH {arc.input_pin} {arc.output_pin} ({rise}) ({fall}))))", "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def write_views(folder, ring, units, prediction=None):
    """ring.v and ring.spef in folder, and ring.sdf when a prediction is given; returns the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {VERILOG: ring_verilog(ring), SPEF: ring_spef(ring, units)}
    if prediction is not None:
        texts[SDF] = ring_sdf(prediction, ring, units)
    paths = []
    for name, text in texts.items():
        (folder / name).write_text(text)
        paths.append(folder / name)
    return paths
