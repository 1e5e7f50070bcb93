from dataclasses import dataclass, field

EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}

# names of the ring's instances, nets and ports, shared by ring.v, the SPEF, the SDF, the STA script and the
# closed-loop deck
ENABLE_NET = "ENB"
RING_IN = "ring_in"
RING_OUT = "ring_out"
BUFFER = "buffer"
BUFFER_OUT = "buffer_out"


class RingError(Exception):
    pass


def stage_name(stage):
    """Instance name of stage 1 to N."""
    return f"stage{stage}"


def output_net(stage, stages):
    """The net that stage drives; the last stage drives ring_out, which also feeds the buffer."""
    return RING_OUT if stage == stages else f"ring{stage}"


def input_net(stage, stages, broken=False):
    """The net on stage's ring pin; in the broken ring of ring.v stage 1 reads the port ring_in."""
    if stage == 1:
        return RING_IN if broken else RING_OUT
    return f"ring{stage - 1}"


@dataclass(frozen=True)
class Ring:
    """A ring as its profile states it, with the pins read from the cells' arcs."""
    profile: str
    cell: str
    stages: int
    enable_pin: str
    ring_pin: str
    output_pin: str
    # the level of ENB while the ring runs, at which the ring pin controls the output
    run_level: int
    wire_pf: float
    buffer: str
    buffer_pin: str
    buffer_output: str
    buffer_load_pf: float
    corner: str

    @property
    def instances(self):
        return [stage_name(stage) for stage in range(1, self.stages + 1)] + [BUFFER]


@dataclass
class ArcTiming:
    """One instance's arc on the ring path at one age, keyed by the output edge (rise or fall).

    input_slew_ns[edge] is the slew of the input transition that makes that output edge; load_pf[edge] the
    capacitance on the output for that edge; delay_ns and slew_ns are the arc's delay and output slew.
    """
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    shifts_v: dict
    input_slew_ns: dict = field(default_factory=dict)
    load_pf: dict = field(default_factory=dict)
    delay_ns: dict = field(default_factory=dict)
    slew_ns: dict = field(default_factory=dict)


@dataclass
class Prediction:
    """The ring at one age: every stage's arc, the buffer's, and the period that their delays sum to.

    arrival_ns[edge] is the arrival at ring_out for that edge of ring_in at time 0 (rise: stage 1's input
    rises). ring_in_slew_ns[edge] is the slew of that edge of ring_in, and ring_out_load_pf[edge] stage 1's
    ring-pin capacitance for that edge of ring_out; the STA script sets both on the broken ring.
    """
    label: str
    stages: list
    buffer: ArcTiming
    laps: int
    period_ns: float = 0.0
    arrival_ns: dict = field(default_factory=dict)
    ring_in_slew_ns: dict = field(default_factory=dict)
    ring_out_load_pf: dict = field(default_factory=dict)
