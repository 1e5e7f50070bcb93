import re
from dataclasses import replace
from pathlib import Path

import pytest

from clockwear.ring.model import EDGES, OTHER, ArcTiming, Prediction, Ring, RingError
from clockwear.ring.sta import LOG, StaResult, check_wires, compare, parse_output, run_sta
from clockwear.ring.views import liberty_units, ring_sdf, write_views

ROOT = Path(__file__).parents[1]
LIBERTY = ROOT / "tests" / "cases" / "ring" / "ring3.lib"
RING3 = Ring(profile="ring3", cell="ring3_nor2", stages=3, enable_pin="A", ring_pin="B", output_pin="Y", run_level=0,
             wire_pf=0.001, buffer="ring3_inv", buffer_pin="A", buffer_output="Y", buffer_load_pf=0.005,
             corner="tt_125C_1v80")
INSTANCES = ["stage1", "stage2", "stage3", "buffer"]
SLEWS = {"rise": 0.1, "fall": 0.2}
# stage 1's B pin, which ring_out drives in the closed ring
LOADS = {"rise": 0.0025, "fall": 0.0021}

# hand delays of the SDF, (rise, fall) of the output, unequal for every instance and edge
HAND = {"stage1": (0.0411, 0.0237), "stage2": (0.0523, 0.0319), "stage3": (0.0647, 0.0283), "buffer": (0.0171, 0.0159)}
# a rising ring_in makes stage 1 fall, stage 2 rise and stage 3 fall
HAND_ARRIVAL = {"rise": 0.0237 + 0.0523 + 0.0283, "fall": 0.0411 + 0.0319 + 0.0647}

# ring3.lib, rows by input slew 0.05 and 0.5 ns, columns by load 0.001 and 0.011 pF
NOR2_B = {"cell_rise": ((0.030, 0.090), (0.060, 0.130)), "cell_fall": ((0.020, 0.050), (0.045, 0.085)),
          "rise_transition": ((0.080, 0.200), (0.110, 0.230)), "fall_transition": ((0.060, 0.120), (0.090, 0.150))}
INV_A = {"cell_rise": ((0.015, 0.030), (0.040, 0.060)), "cell_fall": ((0.012, 0.025), (0.035, 0.050)),
         "rise_transition": ((0.080, 0.110), (0.100, 0.140)), "fall_transition": ((0.060, 0.090), (0.080, 0.120))}
NOR2_B_PIN = {"rise": 0.0025, "fall": 0.0021}
INV_A_PIN = {"rise": 0.0040, "fall": 0.0036}


def timing(instance, delays, cell="ring3_nor2", pin="B"):
    return ArcTiming(instance, cell, pin, "Y", {}, delay_ns=dict(delays))


def hand_prediction():
    stages = [timing(instance, {"rise": HAND[instance][0], "fall": HAND[instance][1]}) for instance in INSTANCES[:3]]
    return Prediction("hand", stages, timing("buffer", dict(zip(EDGES, HAND["buffer"])), "ring3_inv", "A"), 1)


def views(folder, prediction=None):
    write_views(folder, RING3, liberty_units(LIBERTY), prediction)
    return folder


def test_sdf_arrivals_are_the_hand_sums(tmp_path):
    result = run_sta(RING3, views(tmp_path, hand_prediction()), LIBERTY, SLEWS, LOADS, sdf=True)

    for edge in EDGES:
        assert result.arrival_ns[edge] == pytest.approx(HAND_ARRIVAL[edge], abs=1e-6), (
            f"{edge} arrival off its hand value: OpenSTA gives {result.arrival_ns[edge]:.9f} ns, the hand sum "
            f"{HAND_ARRIVAL[edge]:.9f} ns")
    for instance in INSTANCES:
        assert result.delay_ns[instance] == pytest.approx(dict(zip(EDGES, HAND[instance])), abs=1e-8)
    assert result.unannotated == [(f"{instance}/A", f"{instance}/Y") for instance in INSTANCES[:3]]


def bilinear(table, slew, load):
    x = (slew - 0.05) / (0.5 - 0.05)
    y = (load - 0.001) / (0.011 - 0.001)
    (low_low, low_high), (high_low, high_high) = table
    return (low_low * (1 - x) * (1 - y) + low_high * (1 - x) * y + high_low * x * (1 - y)
            + high_high * x * y)


def hand_calculation():
    """Delays by output edge, and arrivals by ring_in edge, of ring3 from its tables and the SPEF wire."""
    loads = {"stage1": {edge: NOR2_B_PIN[edge] + 0.001 for edge in EDGES},
             "stage2": {edge: NOR2_B_PIN[edge] + 0.001 for edge in EDGES},
             "stage3": {edge: INV_A_PIN[edge] + 0.001 + LOADS[edge] for edge in EDGES},
             "buffer": {edge: 0.005 for edge in EDGES}}
    # slews[edge] is the slew of an edge arriving on the instance's input
    slews = dict(SLEWS)
    delays = {}
    for instance in INSTANCES:
        tables = INV_A if instance == "buffer" else NOR2_B
        delays[instance], out = {}, {}
        for edge in EDGES:
            delays[instance][edge] = bilinear(tables[f"cell_{edge}"], slews[OTHER[edge]], loads[instance][edge])
            out[edge] = bilinear(tables[f"{edge}_transition"], slews[OTHER[edge]], loads[instance][edge])
        slews = out
    arrivals = {edge: delays["stage1"][OTHER[edge]] + delays["stage2"][edge] + delays["stage3"][OTHER[edge]]
                for edge in EDGES}
    return delays, arrivals, loads


def test_own_calculation_matches_a_hand_bilinear(tmp_path):
    delays, arrivals, loads = hand_calculation()
    # stage 1 falls from a 0.1 ns rise into 0.0021 + 0.001 pF: x = 0.05 / 0.45, y = 0.0021 / 0.01,
    # (0.020 + 0.030 y) (1 - x) + (0.045 + 0.040 y) x = 0.0263 + 0.0271 / 9
    assert delays["stage1"]["fall"] == pytest.approx(0.0263 + 0.0271 / 9, rel=1e-12)

    result = run_sta(RING3, views(tmp_path), LIBERTY, SLEWS, LOADS)

    for instance in INSTANCES:
        assert result.load_pf[instance] == pytest.approx(loads[instance], abs=1e-8)
        assert result.delay_ns[instance] == pytest.approx(delays[instance], rel=0.005)
    assert result.arrival_ns == pytest.approx(arrivals, rel=0.005)
    stages = [timing(instance, delays[instance]) for instance in INSTANCES[:3]]
    hand = Prediction("hand", stages, timing("buffer", delays["buffer"], "ring3_inv", "A"), 1, arrival_ns=arrivals)
    assert compare(result, hand) == []


def test_spef_wire_as_opensta_reads_it(tmp_path):
    result = run_sta(RING3, views(tmp_path), LIBERTY, SLEWS, LOADS)

    assert result.wire_pf["ring2"] == pytest.approx([RING3.wire_pf] * 2, abs=1e-9)
    # ring2's load is stage 3's B pin and the wire
    assert result.load_pf["stage2"] == pytest.approx({"rise": 0.0025 + 0.001, "fall": 0.0021 + 0.001}, abs=1e-9)


def test_spef_without_resistors_loses_its_wire(tmp_path):
    views(tmp_path)
    spef = tmp_path / "ring.spef"
    spef.write_text(re.sub(r"\*RES\n(\d+ .*\n)+", "", spef.read_text()))

    with pytest.raises(RingError, match=r"OpenSTA reads 0 pF of wire on net ring1 from ring.spef, and the ring "
                                        r"states 0.001 pF"):
        run_sta(RING3, tmp_path, LIBERTY, SLEWS, LOADS)


def test_sdf_instance_that_does_not_exist_fails(tmp_path):
    views(tmp_path, hand_prediction())
    sdf = tmp_path / "ring.sdf"
    sdf.write_text(sdf.read_text().replace("(INSTANCE stage2)", "(INSTANCE stage9)"))

    with pytest.raises(RingError, match=rf"{tmp_path}: OpenSTA reported 'Warning.*stage9"):
        run_sta(RING3, tmp_path, LIBERTY, SLEWS, LOADS, sdf=True)


def test_sdf_without_a_stage_fails(tmp_path):
    made = hand_prediction()
    views(tmp_path, made)
    cells = ring_sdf(made, RING3).split("  (CELL\n")
    (tmp_path / "ring.sdf").write_text("  (CELL\n".join(cell for cell in cells if "(INSTANCE stage2)" not in cell))

    with pytest.raises(RingError, match=r"ring.sdf leaves the ring arcs stage2/B -> stage2/Y unannotated"):
        run_sta(RING3, tmp_path, LIBERTY, SLEWS, LOADS, sdf=True)


def test_missing_view_fails(tmp_path):
    views(tmp_path)

    with pytest.raises(RingError, match=rf"{tmp_path}: no ring.sdf"):
        run_sta(RING3, tmp_path, LIBERTY, SLEWS, LOADS, sdf=True)


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """The output of one run without and one with the SDF."""
    found = {}
    for sdf in (False, True):
        folder = views(tmp_path_factory.mktemp(f"sdf{int(sdf)}"), hand_prediction())
        run_sta(RING3, folder, LIBERTY, SLEWS, LOADS, sdf=sdf)
        found[sdf] = (folder / LOG).read_text()
    return found


def test_logs_parse(logs):
    for sdf, text in logs.items():
        assert isinstance(parse_output(text.splitlines(), RING3, "log", sdf), StaResult)


def drop_block(text, tag, name=None):
    words = f" {name}" if name else ""
    return re.sub(rf"clockwear-{tag}{words}\b.*?clockwear-{tag}-end{words}\n", "", text, flags=re.DOTALL)


@pytest.mark.parametrize("sdf, edit, message", [
    (False, lambda text: re.sub(r"(clockwear-arrival rise \S+ \S+ \S+ \S+ )0\.(\d)", r"\g<1>0.O\2", text),
     r"log: cannot read a number from the report line 'clockwear-arrival rise ring_in \^ ring_out v 0\.O"),
    (False, lambda text: text.replace("clockwear-arrival fall ring_in v", "clockwear-arrival fall ring_in"),
     r"log: cannot parse the report line 'clockwear-arrival fall ring_in ring_out"),
    (False, lambda text: text.replace("clockwear-done", "Startpoint: ring_in\nclockwear-done"),
     r"log: cannot parse the report line 'Startpoint: ring_in'"),
    (False, lambda text: text.replace("Delay = 0.0", "Delay = O.0", 1),
     r"log: stage1: cannot read a number from the report line 'Delay = O\.0"),
    (False, lambda text: text.replace("Delay =", "Delay:", 1), r"log: stage1: cannot parse the report line 'Delay:"),
    (False, lambda text: text.replace(" Wire capacitance: 0.001", " Wire capacitance: 0.OO1", 1),
     r"log: cannot read a number from the report line 'Wire capacitance: 0\.OO1"),
    (False, lambda text: re.sub(r"clockwear-arrival fall .*\n", "", text),
     "log: no arrival at ring_out for a fall ring_in"),
    (False, lambda text: text.replace("clockwear-arrival rise ring_in ^ ring_out v",
                                      "clockwear-arrival rise ring_in ^ ring_out ^"),
     r"log: the path of a rise ring_in is ring_in \^ to ring_out \^, not ring_in to a fall ring_out"),
    (False, lambda text: re.sub(r"(clockwear-arrival rise .*\n)", r"\1\1", text), "log: two paths from a rise ring_in"),
    (False, lambda text: drop_block(text, "dcalc", "buffer"), "log: no delay of instance buffer"),
    (False, lambda text: drop_block(text, "net", "ring_out"), "log: no wire capacitance of net ring_out"),
    (False, lambda text: text.replace("Cell: ring3_inv", "Cell: ring3_nor2"),
     "log: buffer is reported as cell ring3_nor2, not ring3_inv"),
    (False, lambda text: text.replace("B v -> Y ^", "B v -> Y v"),
     r"log: stage1: the arc 'B v -> Y v' is not the inverting arc B to Y"),
    (False, lambda text: text.replace("clockwear-dcalc-end stage2\n", ""),
     r"log: clockwear-dcalc stage2 B Y is not closed before the line 'clockwear-dcalc stage3 B Y'"),
    (False, lambda text: text.replace("clockwear-done\n", ""), "log: the report does not end with clockwear-done"),
    (False, lambda text: text.replace("clockwear-done", "Warning: ring.v line 3, something\nclockwear-done"),
     "log: OpenSTA reported 'Warning: ring.v line 3, something'"),
    (True, lambda text: re.sub(r"stage2/A -> stage2/Y", "stage2/B -> stage2/Y", text),
     "log: ring.sdf leaves the ring arcs stage2/B -> stage2/Y unannotated"),
    (True, lambda text: re.sub(r" delay +stage2/A -> stage2/Y *\n", "", text),
     "log: the annotation report counts 3 unannotated cell arcs and lists 2"),
    (True, lambda text: drop_block(text, "annotation"), "log: no single annotation report of ring.sdf"),
    (True, lambda text: text.replace("Annotated value = 0.0647", "Annotated 0.0647"),
     "log: stage3: cannot parse the report line 'Annotated 0.0647"),
    (True, lambda text: re.sub(r"Annotated value = 0\.0647.*\n", "", text),
     "log: stage3: the rise delay of B to Y is not annotated from ring.sdf"),
])
def test_garbled_or_missing_report_fails(logs, sdf, edit, message):
    text = edit(logs[sdf])
    assert text != logs[sdf]

    with pytest.raises(RingError, match=message):
        parse_output(text.splitlines(), RING3, "log", sdf)


def stand_in(folder, script):
    (folder / "bin").mkdir()
    path = folder / "bin" / "sta"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return str(folder / "bin")


def test_sta_exit_code_fails(tmp_path, monkeypatch):
    views(tmp_path)
    monkeypatch.setenv("PATH", stand_in(tmp_path, 'echo "clockwear-done"\nexit 3'))

    with pytest.raises(RingError, match=rf"{tmp_path}: sta exited with code 3: clockwear-done"):
        run_sta(RING3, tmp_path, LIBERTY, SLEWS, LOADS)


def test_sta_that_stops_early_fails(tmp_path, monkeypatch):
    views(tmp_path)
    monkeypatch.setenv("PATH", stand_in(tmp_path, "exit 0"))

    with pytest.raises(RingError, match=rf"{tmp_path}: the report does not end with clockwear-done"):
        run_sta(RING3, tmp_path, LIBERTY, SLEWS, LOADS)


def test_missing_sta_fails(tmp_path, monkeypatch):
    views(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(RingError, match="sta is not on PATH"):
        run_sta(RING3, tmp_path, LIBERTY, SLEWS, LOADS)


def test_unsafe_liberty_path_fails(tmp_path):
    views(tmp_path / "ring")
    library = tmp_path / "a library.lib"
    library.write_text(LIBERTY.read_text())

    with pytest.raises(RingError, match="a library.lib' cannot be passed to OpenSTA as one word"):
        run_sta(RING3, tmp_path / "ring", library, SLEWS, LOADS)


# the comparison

FOUND = StaResult("found", False, arrival_ns={"rise": 0.1043, "fall": 0.1377},
                  delay_ns={instance: dict(zip(EDGES, HAND[instance])) for instance in INSTANCES})


def scaled(instance=None, edge=None, factor=1.0):
    """The found delays and arrivals as a prediction, one of them (an instance's delay or an arrival) scaled."""
    made = hand_prediction()
    made.arrival_ns = dict(FOUND.arrival_ns)
    if instance is None:
        made.arrival_ns[edge] *= factor
    else:
        arc = made.buffer if instance == "buffer" else made.stages[INSTANCES.index(instance)]
        arc.delay_ns[edge] *= factor
    return made


@pytest.mark.parametrize("instance", ["stage2", "buffer", None])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("factor", [1.0049, 0.9951])
def test_comparison_inside_the_bound_passes(instance, edge, factor):
    assert compare(FOUND, scaled(instance, edge, factor), 0.5) == []


@pytest.mark.parametrize("instance, name", [("stage2", "stage2 {edge} delay"), ("buffer", "buffer {edge} delay"),
                                            (None, "arrival at ring_out for a {edge} ring_in")])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("factor, sign", [(1.0051, "+"), (0.9949, "-")])
def test_comparison_past_the_bound_fails(instance, name, edge, factor, sign):
    misses = compare(FOUND, scaled(instance, edge, factor), 0.5)

    assert [miss.name for miss in misses] == [name.format(edge=edge)]
    assert misses[0].error_pct == pytest.approx(100 * (factor - 1), rel=1e-9)
    assert f"{sign}0.510% beyond 0.5%" in str(misses[0])


def test_comparison_returns_every_miss():
    made = scaled("stage1", "rise", 1.02)
    made.stages[2].delay_ns["fall"] *= 0.97
    made.arrival_ns["fall"] *= 1.01

    names = [miss.name for miss in compare(FOUND, made, 0.5)]

    assert names == ["stage1 rise delay", "stage3 fall delay", "arrival at ring_out for a fall ring_in"]


def test_comparison_of_a_prediction_without_an_instance_fails():
    made = hand_prediction()
    made.stages[1] = replace(made.stages[1], instance="stage7")
    made.arrival_ns = dict(FOUND.arrival_ns)

    with pytest.raises(RingError, match="found: OpenSTA has no delay of stage7 of prediction hand"):
        compare(FOUND, made)


@pytest.mark.parametrize("offset, passes", [(0.9e-8, True), (-0.9e-8, True), (1.1e-8, False), (-1.1e-8, False)])
def test_wire_read_back_bound(offset, passes):
    result = StaResult("found", False, wire_pf={"ring1": [0.001, 0.001], "ring2": [0.001, 0.001 + offset]})

    if passes:
        check_wires(result, RING3)
    else:
        with pytest.raises(RingError, match=r"found: OpenSTA reads [0-9.]+ pF of wire on net ring2"):
            check_wires(result, RING3)
