import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .model import (BUFFER, BUFFER_OUT, EDGES, ENABLE_NET, OTHER, RING_IN, RING_OUT, RingError, output_net,
                    stage_name)
from .views import SDF, SPEF, VERILOG

SCRIPT = Path(__file__).parents[1] / "sta" / "ring.tcl"
SETTINGS = "sta_settings.tcl"
LOG = "sta.log"
COMMAND = ("sta", "-no_init", "-no_splash", "-exit")
# the project's bound between OpenSTA's own calculation and the iteration
LIMIT_PCT = 0.5
# report_net prints 9 decimals of single-precision values, and has shown a 0.001 pF wire as 0.000999999 pF
WIRE_TOLERANCE_PF = 1e-8

# the first word of every line that ring.tcl prints; a block closes with its tag and -end
TAG = "clockwear-"
NET, DCALC, ANNOTATION, ARRIVAL, DONE = (TAG + name for name in ("net", "dcalc", "annotation", "arrival", "done"))
SYMBOLS = {"^": "rise", "v": "fall"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MESSAGE = re.compile(r"(warning|error)\b", re.IGNORECASE)
ARC = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
VALUE = re.compile(r"\|?\s*(Delay|Annotated value|total_output_net_capacitance) = (\S+)")
WIRE = re.compile(r"Wire capacitance: (\S+)")
UNANNOTATED = re.compile(r"delay\s+(\S+) -> (\S+)")
CELL_ARCS = re.compile(r"cell arcs\s+(\d+)\s+(\d+)\s+(\d+)")


@dataclass
class StaResult:
    """What OpenSTA found for the broken ring.

    Delays and loads are keyed by instance and output edge, arrivals by the edge of ring_in. With an SDF,
    delay_ns holds the annotated delays and calculated_ns OpenSTA's own.
    """
    folder: str
    annotated: bool
    arrival_ns: dict = field(default_factory=dict)
    delay_ns: dict = field(default_factory=dict)
    calculated_ns: dict = field(default_factory=dict)
    load_pf: dict = field(default_factory=dict)
    wire_pf: dict = field(default_factory=dict)
    unannotated: list = field(default_factory=list)

    @property
    def period_ns(self):
        return sum(self.arrival_ns[edge] for edge in EDGES)

    def record(self):
        return {"period_ns": self.period_ns, "arrival_ns": dict(self.arrival_ns),
                "delay_ns": {instance: dict(delays) for instance, delays in self.delay_ns.items()},
                "annotated": self.annotated}


@dataclass(frozen=True)
class Miss:
    name: str
    sta_ns: float
    predicted_ns: float
    error_pct: float
    limit_pct: float

    def __str__(self):
        return (f"{self.name}: predicted {self.predicted_ns * 1e3:.4f} ps against OpenSTA's "
                f"{self.sta_ns * 1e3:.4f} ps, {self.error_pct:+.3f}% beyond {self.limit_pct:g}%")


# settings

def tcl_word(text):
    text = str(text)
    if not text or re.search(r"[\s{}\\\[\]$\"]", text):
        raise RingError(f"{text!r} cannot be passed to OpenSTA as one word")
    return text


def tcl_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise RingError(f"{what} {value!r} is not a non-negative number")
    return f"{value:.12g}"


def settings_text(ring, liberty, ring_in_slew_ns, ring_out_load_pf, sdf):
    stages = [stage_name(stage) for stage in range(1, ring.stages + 1)]
    nets = [output_net(stage, ring.stages) for stage in range(1, ring.stages + 1)]
    words = {"liberty": tcl_word(liberty), "verilog": VERILOG, "spef": SPEF, "sdf": SDF if sdf else '""',
             "stages": "{" + " ".join(stages) + "}", "ring_nets": "{" + " ".join(nets) + "}",
             "enable_port": ENABLE_NET, "ring_in": RING_IN, "ring_out": RING_OUT, "buffer_out": BUFFER_OUT,
             "enable_pin": tcl_word(ring.enable_pin), "ring_pin": tcl_word(ring.ring_pin),
             "output_pin": tcl_word(ring.output_pin), "buffer": BUFFER, "buffer_pin": tcl_word(ring.buffer_pin),
             "buffer_output": tcl_word(ring.buffer_output), "run_level": str(int(ring.run_level))}
    for edge in EDGES:
        if edge not in ring_in_slew_ns or edge not in ring_out_load_pf:
            raise RingError(f"ring {ring.profile}: no {edge} slew on {RING_IN} or {edge} load on {RING_OUT}")
        words[f"ring_in_slew({edge})"] = tcl_number(ring_in_slew_ns[edge], f"{RING_IN} {edge} slew")
        words[f"ring_out_load({edge})"] = tcl_number(ring_out_load_pf[edge], f"{RING_OUT} {edge} load")
    words["buffer_out_load"] = tcl_number(ring.buffer_load_pf, f"{BUFFER_OUT} load")
    return "".join(f"set {name} {value}\n" for name, value in words.items())


# run

def run_sta(ring, folder, liberty, ring_in_slew_ns, ring_out_load_pf, sdf=False):
    """OpenSTA on ring.v, ring.spef and, with sdf, ring.sdf in folder; slews in ns and loads in pF by edge."""
    folder = Path(folder).resolve()
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise RingError(f"{folder}: no Liberty at {liberty}")
    for name in (VERILOG, SPEF) + ((SDF,) if sdf else ()):
        if not (folder / name).is_file():
            raise RingError(f"{folder}: no {name}")
    if shutil.which(COMMAND[0]) is None:
        raise RingError(f"{folder}: {COMMAND[0]} is not on PATH")
    (folder / SETTINGS).write_text(settings_text(ring, liberty, ring_in_slew_ns, ring_out_load_pf, sdf))

    process = subprocess.run([*COMMAND, str(SCRIPT)], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True, errors="replace",
                             env={**os.environ, "TMPDIR": str(folder)})
    (folder / LOG).write_text(process.stdout)
    lines = process.stdout.splitlines()
    if process.returncode != 0:
        shown = next((line for line in lines if MESSAGE.match(line.strip())), lines[-1] if lines else "no output")
        raise RingError(f"{folder}: sta exited with code {process.returncode}: {shown.strip()} (see {LOG})")
    result = parse_output(lines, ring, str(folder), sdf)
    check_wires(result, ring)
    return result


def _number(text, line, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or not re.fullmatch(NUMBER, text):
        raise RingError(f"{where}: cannot read a number from the report line {line!r}")
    return value


def _blocks(lines, where):
    """(tag, words, body) of each tagged line or block of the output; anything else is an error."""
    blocks, open_block = [], None
    for line in lines:
        text = line.strip()
        if MESSAGE.match(text):
            raise RingError(f"{where}: OpenSTA reported {text!r}")
        if open_block is not None:
            tag, words, body = open_block
            if text.split() == [f"{tag}-end", *words[:1]]:
                blocks.append(open_block)
                open_block = None
            elif text.startswith(TAG):
                raise RingError(f"{where}: {tag} {' '.join(words)} is not closed before the line {text!r}")
            else:
                body.append(text)
            continue
        if not text:
            continue
        words = text.split()
        if words[0] in (NET, DCALC, ANNOTATION):
            open_block = (words[0], words[1:], [])
        elif words[0] in (ARRIVAL, DONE):
            blocks.append((words[0], words[1:], []))
        else:
            raise RingError(f"{where}: cannot parse the report line {text!r}")
    if open_block is not None:
        raise RingError(f"{where}: {open_block[0]} {' '.join(open_block[1])} is not closed")
    return blocks


def _net(result, words, body, where):
    if len(words) != 1:
        raise RingError(f"{where}: cannot parse the report line {' '.join([NET, *words])!r}")
    found = [WIRE.fullmatch(text) for text in body if text.startswith("Wire capacitance")]
    if len(found) != 1 or found[0] is None:
        raise RingError(f"{where}: net {words[0]} has no single readable wire capacitance line")
    line = found[0].group(0)
    result.wire_pf[words[0]] = [_number(text, line, where) for text in found[0].group(1).split("-")]


def _dcalc(result, words, body, where, ring):
    if len(words) != 3:
        raise RingError(f"{where}: cannot parse the report line {' '.join([DCALC, *words])!r}")
    instance, from_pin, to_pin = words
    cell = ring.buffer if instance == BUFFER else ring.cell
    cells = [text.split(":", 1)[1].strip() for text in body if text.startswith("Cell:")]
    if not cells or set(cells) != {cell}:
        raise RingError(f"{where}: {instance} is reported as cell {', '.join(cells) or 'none'}, not {cell}")
    arcs, current = {}, None
    for text in body:
        arc = ARC.fullmatch(text)
        if arc:
            if (arc.group(1), arc.group(3)) != (from_pin, to_pin) or arc.group(2) == arc.group(4):
                raise RingError(f"{where}: {instance}: the arc {text!r} is not the inverting arc {from_pin} to "
                                f"{to_pin}")
            edge = SYMBOLS[arc.group(4)]
            if edge in arcs:
                raise RingError(f"{where}: {instance}: the {edge} arc is reported twice")
            current = arcs[edge] = {}
            continue
        value = VALUE.match(text)
        if value is None:
            if re.match(r"\|?\s*(Delay|Annotated|total_output_net_capacitance)\b", text):
                raise RingError(f"{where}: {instance}: cannot parse the report line {text!r}")
            continue
        if current is None:
            raise RingError(f"{where}: {instance}: the line {text!r} comes before any arc")
        name, number = value.group(1), _number(value.group(2), text, f"{where}: {instance}")
        if name == "total_output_net_capacitance":
            current.setdefault(name, []).append(number)
        elif name in current:
            raise RingError(f"{where}: {instance}: {name} is reported twice for one arc")
        else:
            current[name] = number
    for edge in EDGES:
        entry = arcs.get(edge)
        if entry is None or "Delay" not in entry or "total_output_net_capacitance" not in entry:
            raise RingError(f"{where}: {instance}: no {edge} delay of the arc {from_pin} to {to_pin}")
        loads = entry["total_output_net_capacitance"]
        if max(loads) != min(loads):
            raise RingError(f"{where}: {instance}: the {edge} tables are read at loads {loads}")
        if result.annotated and "Annotated value" not in entry:
            raise RingError(f"{where}: {instance}: the {edge} delay of {from_pin} to {to_pin} is not annotated "
                            f"from {SDF}")
        result.calculated_ns.setdefault(instance, {})[edge] = entry["Delay"]
        result.delay_ns.setdefault(instance, {})[edge] = entry.get("Annotated value", entry["Delay"])
        result.load_pf.setdefault(instance, {})[edge] = loads[0]


def _arrival(result, words, where, ring):
    line = " ".join([ARRIVAL, *words])
    if len(words) != 6 or words[0] not in EDGES or words[2] not in SYMBOLS or words[4] not in SYMBOLS:
        raise RingError(f"{where}: cannot parse the report line {line!r}")
    edge, start, start_symbol, end, end_symbol, value = words
    # an odd ring inverts, so the edge at ring_out is the other one
    end_edge = OTHER[edge] if ring.stages % 2 else edge
    if (start, SYMBOLS[start_symbol], end, SYMBOLS[end_symbol]) != (RING_IN, edge, RING_OUT, end_edge):
        raise RingError(f"{where}: the path of a {edge} {RING_IN} is {start} {start_symbol} to {end} {end_symbol}, "
                        f"not {RING_IN} to a {end_edge} {RING_OUT}")
    if edge in result.arrival_ns:
        raise RingError(f"{where}: two paths from a {edge} {RING_IN}")
    result.arrival_ns[edge] = _number(value, line, where)


def _annotation(result, body, where, ring):
    counts = [CELL_ARCS.fullmatch(text) for text in body if text.startswith("cell arcs")]
    if len(counts) != 1 or counts[0] is None:
        raise RingError(f"{where}: the annotation report has no single readable cell arcs line")
    unannotated = []
    for text in body:
        if text.startswith("delay"):
            arc = UNANNOTATED.fullmatch(text)
            if arc is None:
                raise RingError(f"{where}: cannot parse the report line {text!r}")
            unannotated.append((arc.group(1), arc.group(2)))
    if len(unannotated) != int(counts[0].group(3)):
        raise RingError(f"{where}: the annotation report counts {counts[0].group(3)} unannotated cell arcs and "
                        f"lists {len(unannotated)}")
    result.unannotated = unannotated
    ring_arcs = {(f"{stage_name(stage)}/{ring.ring_pin}", f"{stage_name(stage)}/{ring.output_pin}")
                 for stage in range(1, ring.stages + 1)}
    ring_arcs.add((f"{BUFFER}/{ring.buffer_pin}", f"{BUFFER}/{ring.buffer_output}"))
    missed = sorted(arc for arc in unannotated if arc in ring_arcs)
    if missed:
        raise RingError(f"{where}: {SDF} leaves the ring arcs {', '.join(' -> '.join(arc) for arc in missed)} "
                        f"unannotated")


def parse_output(lines, ring, where, sdf):
    """The delays, loads, wires and arrivals of the tagged lines that ring.tcl prints."""
    result = StaResult(where, bool(sdf))
    blocks = _blocks(lines, where)
    tags = [tag for tag, _, _ in blocks]
    if tags.count(DONE) != 1 or tags[-1] != DONE:
        raise RingError(f"{where}: the report does not end with {DONE}")
    if sdf and tags.count(ANNOTATION) != 1:
        raise RingError(f"{where}: no single annotation report of {SDF}")
    if not sdf and ANNOTATION in tags:
        raise RingError(f"{where}: an annotation report without {SDF}")

    # the annotation report goes first, so that an unannotated arc is named by it
    for tag, words, body in sorted(blocks, key=lambda block: block[0] != ANNOTATION):
        if tag == ANNOTATION:
            _annotation(result, body, where, ring)
        elif tag == NET:
            _net(result, words, body, where)
        elif tag == DCALC:
            if words and words[0] in result.delay_ns:
                raise RingError(f"{where}: {words[0]} is reported twice")
            _dcalc(result, words, body, where, ring)
        elif tag == ARRIVAL:
            _arrival(result, words, where, ring)

    for instance in ring.instances:
        if instance not in result.delay_ns:
            raise RingError(f"{where}: no delay of instance {instance}")
    for edge in EDGES:
        if edge not in result.arrival_ns:
            raise RingError(f"{where}: no arrival at {RING_OUT} for a {edge} {RING_IN}")
    for stage in range(1, ring.stages + 1):
        if output_net(stage, ring.stages) not in result.wire_pf:
            raise RingError(f"{where}: no wire capacitance of net {output_net(stage, ring.stages)}")
    return result


def check_wires(result, ring):
    """Every ring net must carry the ring's wire as OpenSTA reads it from the SPEF."""
    for net, values in result.wire_pf.items():
        for value in values:
            if abs(value - ring.wire_pf) > WIRE_TOLERANCE_PF:
                raise RingError(f"{result.folder}: OpenSTA reads {value:.9g} pF of wire on net {net} from {SPEF}, "
                                f"and the ring states {ring.wire_pf:.9g} pF")


# comparison

def _miss(name, sta_ns, predicted_ns, limit_pct):
    error_pct = 100.0 * (predicted_ns - sta_ns) / abs(sta_ns) if sta_ns else math.copysign(math.inf, predicted_ns)
    if sta_ns == predicted_ns or abs(error_pct) <= limit_pct:
        return None
    return Miss(name, sta_ns, predicted_ns, error_pct, limit_pct)


def compare(result, prediction, limit_pct=LIMIT_PCT):
    """Every delay and arrival of the prediction further than limit_pct of OpenSTA's value from it, in ring
    order."""
    misses = []
    for arc in [*prediction.stages, prediction.buffer]:
        if arc.instance not in result.delay_ns:
            raise RingError(f"{result.folder}: OpenSTA has no delay of {arc.instance} of prediction "
                            f"{prediction.label}")
        for edge in EDGES:
            if edge not in arc.delay_ns:
                raise RingError(f"prediction {prediction.label}: {arc.instance} has no {edge} delay")
            misses.append(_miss(f"{arc.instance} {edge} delay", result.delay_ns[arc.instance][edge],
                                arc.delay_ns[edge], limit_pct))
    for edge in EDGES:
        if edge not in prediction.arrival_ns:
            raise RingError(f"prediction {prediction.label}: no arrival for a {edge} {RING_IN}")
        misses.append(_miss(f"arrival at {RING_OUT} for a {edge} {RING_IN}", result.arrival_ns[edge],
                            prediction.arrival_ns[edge], limit_pct))
    return [miss for miss in misses if miss is not None]
