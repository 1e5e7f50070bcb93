from ..calculator import CalculatorError
from ..grid import GridError
from .model import BUFFER, EDGES, OTHER, ArcTiming, Prediction, RingError, stage_name


class Arc:
    """One cell's arc from one input pin in one side state, read through the cell's calculator."""

    def __init__(self, calculator, pin, side, vdd):
        self.calculator = calculator
        self.pin = pin
        self.vdd = vdd
        groups = [index for index, group in enumerate(calculator.difference["timing"])
                  if group["related_pin"] == pin and group["timing_sense"] == "negative_unate"]
        if len(groups) != 1:
            raise RingError(f"{calculator.cell}: {len(groups)} negative-unate timing groups from pin {pin}")
        self.group = groups[0]
        sides = [index for index, entry in enumerate(calculator.difference["timing"][self.group]["sides"])
                 if entry["side"] == side]
        if len(sides) != 1:
            raise RingError(f"{calculator.cell}: pin {pin} has no side state {side} in its shift runs")
        self.side = sides[0]
        self._capacitance = {}

    @property
    def slews(self):
        """The slew axis of the arc's fresh table."""
        return self.calculator.fresh["timing"][self.calculator.output][self.group]["index_1"]

    def value(self, output_edge, slew, load, shifts):
        """Delay and slew in ns of one output edge."""
        return self.calculator.side_value(self.group, self.side, output_edge, slew, load, shifts)

    def capacitance(self, shifts):
        """The pin's rise and fall capacitance in pF at the shifts, as the Liberty writer takes it."""
        key = tuple(sorted(shifts.items()))
        if key not in self._capacitance:
            timing = self.calculator.aged_timing(shifts)
            pins = self.calculator.aged_pins(shifts, timing, self.vdd)
            self._capacitance[key] = {edge: pins[self.pin][f"{edge}_capacitance"] for edge in EDGES}
        return self._capacitance[key]


def predict(ring, stage_arc, buffer_arc, shifts, label, repeat_pct, laps):
    """The ring's slews iterated around the loop until they repeat, and the delays and period that follow.

    shifts maps every instance to its devices' shifts. Each stage's load for an output edge is the wire and
    the next stage's ring-pin capacitance for that edge, and the last stage adds the buffer's input.
    """
    names = [stage_name(stage) for stage in range(1, ring.stages + 1)]
    try:
        pins = {name: stage_arc.capacitance(shifts[name]) for name in names}
        buffer_pin = buffer_arc.capacitance(shifts[BUFFER])
    except (CalculatorError, GridError) as error:
        raise RingError(f"{ring.profile} {label}: pin capacitance: {error}") from None
    loads = []
    for position, name in enumerate(names):
        following = names[(position + 1) % len(names)]
        loads.append({edge: ring.wire_pf + pins[following][edge] +
                      (buffer_pin[edge] if position == len(names) - 1 else 0.0) for edge in EDGES})

    def evaluate(position, output_edge, slew):
        try:
            return stage_arc.value(output_edge, slew, loads[position][output_edge], shifts[names[position]])
        except (CalculatorError, GridError) as error:
            raise RingError(f"{ring.profile} {label}: {names[position]} {output_edge}: {error}") from None

    # slews[position][edge] is the slew of the input edge on a stage's ring pin; a rising input makes a
    # falling output, which is the next stage's falling input
    axis = stage_arc.slews
    start = axis[len(axis) // 2]
    slews = [{edge: start for edge in EDGES} for _ in names]
    for lap in range(1, laps + 1):
        before = [dict(entry) for entry in slews]
        for position in range(len(names)):
            for input_edge in EDGES:
                output_edge = OTHER[input_edge]
                result = evaluate(position, output_edge, slews[position][input_edge])
                slews[(position + 1) % len(names)][output_edge] = result["slew"]
        if all(abs(slews[position][edge] - before[position][edge]) <= repeat_pct / 100 * before[position][edge]
               for position in range(len(names)) for edge in EDGES):
            break
    else:
        raise RingError(f"{ring.profile} {label}: the ring's slews do not repeat within {repeat_pct:g}% after "
                        f"{laps} laps")

    stages = []
    for position, name in enumerate(names):
        arc = ArcTiming(name, ring.cell, ring.ring_pin, ring.output_pin, dict(shifts[name]))
        for output_edge in EDGES:
            slew = slews[position][OTHER[output_edge]]
            result = evaluate(position, output_edge, slew)
            arc.input_slew_ns[output_edge] = slew
            arc.load_pf[output_edge] = loads[position][output_edge]
            arc.delay_ns[output_edge] = result["delay"]
            arc.slew_ns[output_edge] = result["slew"]
        stages.append(arc)

    last = stages[-1]
    buffer = ArcTiming(BUFFER, ring.buffer, ring.buffer_pin, ring.buffer_output, dict(shifts[BUFFER]))
    for output_edge in EDGES:
        slew = last.slew_ns[OTHER[output_edge]]
        try:
            result = buffer_arc.value(output_edge, slew, ring.buffer_load_pf, shifts[BUFFER])
        except (CalculatorError, GridError) as error:
            raise RingError(f"{ring.profile} {label}: {BUFFER} {output_edge}: {error}") from None
        buffer.input_slew_ns[output_edge] = slew
        buffer.load_pf[output_edge] = ring.buffer_load_pf
        buffer.delay_ns[output_edge] = result["delay"]
        buffer.slew_ns[output_edge] = result["slew"]

    prediction = Prediction(label, stages, buffer, lap)
    prediction.period_ns = sum(arc.delay_ns[edge] for arc in stages for edge in EDGES)
    for start_edge in EDGES:
        # a rising ring_in makes stage 1 fall, stage 2 rise and so on
        edges = [OTHER[start_edge] if position % 2 == 0 else start_edge for position in range(len(stages))]
        prediction.arrival_ns[start_edge] = sum(arc.delay_ns[edge] for arc, edge in zip(stages, edges))
        prediction.ring_in_slew_ns[start_edge] = stages[0].input_slew_ns[OTHER[start_edge]]
        prediction.ring_out_load_pf[start_edge] = pins[names[0]][start_edge]
    return prediction
