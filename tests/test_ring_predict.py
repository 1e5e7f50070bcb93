import pytest

from clockwear.grid import bilinear
from clockwear.ring.model import BUFFER, Ring, RingError
from clockwear.ring.predict import Arc, predict

SLEWS, LOADS = [0.05, 0.5], [0.001, 0.011]
# the 2 x 2 tables of tests/cases/ring/ring3.lib, rows by input slew
NOR2 = {"rise": {"delay": [[0.030, 0.090], [0.060, 0.130]], "slew": [[0.080, 0.200], [0.110, 0.230]]},
        "fall": {"delay": [[0.020, 0.050], [0.045, 0.085]], "slew": [[0.060, 0.120], [0.090, 0.150]]}}
INV = {"rise": {"delay": [[0.015, 0.030], [0.040, 0.060]], "slew": [[0.080, 0.110], [0.100, 0.140]]},
       "fall": {"delay": [[0.012, 0.025], [0.035, 0.050]], "slew": [[0.060, 0.090], [0.080, 0.120]]}}


class TableCalculator:
    """A stand-in for CellCalculator over one 2 x 2 table per edge, with fixed pin capacitance."""

    def __init__(self, cell, pin, side, tables, capacitance):
        self.cell = cell
        self.output = "Y"
        self.tables = tables
        self.capacitance = capacitance
        self.pin = pin
        self.difference = {"timing": [{"related_pin": pin, "timing_sense": "negative_unate",
                                       "sides": [{"side": side}]}]}
        self.fresh = {"timing": {"Y": [{"index_1": SLEWS, "index_2": LOADS}]}}
        self.calls = []

    def side_value(self, group, side, edge, slew, load, shifts):
        self.calls.append(shifts)
        return {quantity: bilinear(SLEWS, LOADS, self.tables[edge][quantity], slew, load)
                for quantity in ("delay", "slew")}

    def aged_timing(self, shifts):
        return []

    def aged_pins(self, shifts, timing, vdd):
        return {self.pin: {"rise_capacitance": self.capacitance[0], "fall_capacitance": self.capacitance[1]}}


def ring3(wire_pf=0.001):
    return Ring(profile="ring3", cell="ring3_nor2", stages=3, enable_pin="A", ring_pin="B", output_pin="Y",
                run_level=0, wire_pf=wire_pf, buffer="ring3_inv", buffer_pin="A", buffer_output="Y",
                buffer_load_pf=0.005, corner="tt")


def arcs():
    stage = Arc(TableCalculator("ring3_nor2", "B", {"A": 0}, NOR2, (0.0025, 0.0021)), "B", {"A": 0}, 1.8)
    buffer = Arc(TableCalculator("ring3_inv", "A", {}, INV, (0.0040, 0.0036)), "A", {}, 1.8)
    return stage, buffer


def zero():
    shifts = {f"stage{stage}": {"X0": 0.0} for stage in (1, 2, 3)}
    shifts[BUFFER] = {"X0": 0.0}
    return shifts


def test_iteration_and_period_against_a_hand_calculation():
    # Loads: 0.001 pF of wire and stage k+1's B pin, 0.0025 pF rising and 0.0021 pF falling, so 0.0035 and
    # 0.0031 pF; stage 3 adds the inverter's 0.0040 and 0.0036 pF, so 0.0075 and 0.0067 pF. On a 2 x 2 table
    # the output slew is affine in the input slew at a fixed load (fall_transition at stage 1: 0.060 + 0.030 u
    # + 0.060 v with u = (s - 0.05) / 0.45 and v = (c - 0.001) / 0.01). The six maps around the ring
    # (stage 1 fall, 2 rise, 3 fall, 1 rise, 2 fall, 3 rise) compose to s = P + Q s, solved as P / (1 - Q),
    # and the delays are the bilinear values at the solved slews.
    hand = {"stage1": {"rise": 0.048490715, "fall": 0.032911657},
            "stage2": {"rise": 0.047160829, "fall": 0.030107381},
            "stage3": {"rise": 0.071174979, "fall": 0.041329410}}
    hand_slews = {"stage1": {"rise": 0.098332974, "fall": 0.159787654},
                  "stage2": {"rise": 0.079919177, "fall": 0.113222198},
                  "stage3": {"rise": 0.076814813, "fall": 0.111994612}}

    stage, buffer = arcs()
    found = predict(ring3(), stage, buffer, zero(), "fresh", 0.1, 100)

    for arc in found.stages:
        for edge in ("rise", "fall"):
            assert arc.delay_ns[edge] == pytest.approx(hand[arc.instance][edge], rel=1e-6), (arc.instance, edge)
            # input_slew_ns is keyed by the output edge: a rising output follows a falling input
            assert arc.input_slew_ns[edge] == pytest.approx(hand_slews[arc.instance][edge], rel=1e-6)
    assert found.stages[2].load_pf == pytest.approx({"rise": 0.0075, "fall": 0.0067})
    assert found.period_ns == pytest.approx(0.271174972, rel=1e-6)
    # rising ring_in: stage 1 falls, stage 2 rises, stage 3 falls
    assert found.arrival_ns["rise"] == pytest.approx(0.032911657 + 0.047160829 + 0.041329410, rel=1e-6)
    assert found.arrival_ns["fall"] == pytest.approx(0.048490715 + 0.030107381 + 0.071174979, rel=1e-6)
    assert found.ring_in_slew_ns["rise"] == pytest.approx(0.159787654, rel=1e-6)
    assert found.ring_out_load_pf == {"rise": 0.0025, "fall": 0.0021}


def test_buffer_reads_the_last_stage_slews():
    stage, buffer = arcs()
    found = predict(ring3(), stage, buffer, zero(), "fresh", 0.1, 100)

    # a rising buffer output follows a falling ring_out, whose slew is stage 3's fall slew
    assert found.buffer.input_slew_ns["rise"] == found.stages[2].slew_ns["fall"]
    assert found.buffer.delay_ns["rise"] == pytest.approx(
        bilinear(SLEWS, LOADS, INV["rise"]["delay"], found.stages[2].slew_ns["fall"], 0.005))


def test_each_stage_is_read_at_its_own_shifts():
    stage, buffer = arcs()
    shifts = zero()
    shifts["stage2"] = {"X0": 0.05}

    predict(ring3(), stage, buffer, shifts, "aged", 0.1, 100)

    assert {"X0": 0.05} in stage.calculator.calls and {"X0": 0.0} in stage.calculator.calls


def test_slews_that_do_not_repeat_within_the_laps_fail():
    stage, buffer = arcs()
    assert predict(ring3(), stage, buffer, zero(), "fresh", 0.1, 3).laps == 3
    with pytest.raises(RingError, match="do not repeat within 0.1% after 2 laps"):
        predict(ring3(), stage, buffer, zero(), "fresh", 0.1, 2)


def test_a_load_outside_the_table_fails_naming_the_stage():
    stage, buffer = arcs()
    with pytest.raises(RingError, match="stage1 fall: .*outside"):
        predict(ring3(wire_pf=0.02), stage, buffer, zero(), "fresh", 0.1, 100)


def test_an_arc_without_its_side_state_fails():
    calculator = TableCalculator("ring3_nor2", "B", {"A": 0}, NOR2, (0.0025, 0.0021))
    with pytest.raises(RingError, match="no side state"):
        Arc(calculator, "B", {"A": 1}, 1.8)
    with pytest.raises(RingError, match="0 negative-unate timing groups from pin A"):
        Arc(calculator, "A", {"B": 0}, 1.8)


def test_the_iteration_through_its_sdf_and_through_opensta_own_calculation(tmp_path):
    from pathlib import Path

    from clockwear.ring.sta import compare, run_sta
    from clockwear.ring.views import liberty_units, write_views

    liberty = Path(__file__).parent / "cases" / "ring" / "ring3.lib"
    stage, buffer = arcs()
    prediction = predict(ring3(), stage, buffer, zero(), "fresh", 0.1, 100)
    units = liberty_units(liberty)

    write_views(tmp_path / "sdf", ring3(), units, prediction)
    annotated = run_sta(ring3(), tmp_path / "sdf", liberty, prediction.ring_in_slew_ns, prediction.ring_out_load_pf,
                        sdf=True)
    # the hand arrivals of the first test, one by one
    assert annotated.arrival_ns["rise"] == pytest.approx(0.121401896, abs=2e-6)
    assert annotated.arrival_ns["fall"] == pytest.approx(0.149773075, abs=2e-6)

    write_views(tmp_path / "own", ring3(), units)
    own = run_sta(ring3(), tmp_path / "own", liberty, prediction.ring_in_slew_ns, prediction.ring_out_load_pf)
    assert compare(own, prediction, 0.5) == []
    assert own.period_ns == pytest.approx(0.271174972, rel=1e-5)
