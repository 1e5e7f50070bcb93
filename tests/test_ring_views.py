import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from clockwear.ring.model import ArcTiming, Prediction, Ring, RingError
from clockwear.ring.views import Units, liberty_units, ring_sdf, ring_spef, ring_verilog

ROOT = Path(__file__).parents[1]
LIBERTY = ROOT / "tests" / "cases" / "ring" / "ring3.lib"
RING3 = Ring(profile="ring3", cell="ring3_nor2", stages=3, enable_pin="A", ring_pin="B", output_pin="Y", run_level=0,
             wire_pf=0.001, buffer="ring3_inv", buffer_pin="A", buffer_output="Y", buffer_load_pf=0.005,
             corner="tt_125C_1v80")
NANOSECONDS = Units(1.0, "ns", 1.0, "pf")


def prediction(ring, delays, buffer=(0.0171, 0.0159)):
    """A prediction of the given (rise, fall) delays in ns of every stage and of the buffer."""
    stages = [ArcTiming(f"stage{stage}", ring.cell, ring.ring_pin, ring.output_pin, {},
                        delay_ns={"rise": rise, "fall": fall}) for stage, (rise, fall) in enumerate(delays, 1)]
    arc = ArcTiming("buffer", ring.buffer, ring.buffer_pin, ring.buffer_output, {},
                    delay_ns={"rise": buffer[0], "fall": buffer[1]})
    return Prediction("day1", stages, arc, 4)


def test_verilog_of_three_stages():
    assert ring_verilog(RING3) == """\
// written by clockwear ring for profile ring3
module ring (ENB, ring_in, ring_out, buffer_out);
  input ENB;
  input ring_in;
  output ring_out;
  output buffer_out;
  wire ring1;
  wire ring2;

  ring3_nor2 stage1 (.A(ENB), .B(ring_in), .Y(ring1));
  ring3_nor2 stage2 (.A(ENB), .B(ring1), .Y(ring2));
  ring3_nor2 stage3 (.A(ENB), .B(ring2), .Y(ring_out));
  ring3_inv buffer (.A(ring_out), .Y(buffer_out));
endmodule
"""


def test_verilog_of_eleven_stages_with_the_enable_on_b_links(tmp_path):
    ring = replace(RING3, stages=11, enable_pin="B", ring_pin="A")
    (tmp_path / "ring.v").write_text(ring_verilog(ring))
    (tmp_path / "link.tcl").write_text(f"""\
read_liberty {LIBERTY}
read_verilog ring.v
link_design ring
puts "cells [llength [get_cells *]]"
foreach pin {{stage1/A stage1/B stage6/A stage11/Y buffer/A buffer/Y}} {{
  puts "$pin [get_full_name [get_nets -of_objects [get_pins $pin]]]"
}}
""")

    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "link.tcl"], cwd=tmp_path, capture_output=True,
                         text=True)

    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stderr == ""
    assert run.stdout.splitlines() == ["cells 12", "stage1/A ring_in", "stage1/B ENB", "stage6/A ring5",
                                       "stage11/Y ring_out", "buffer/A ring_out", "buffer/Y buffer_out"]


def test_verilog_reads_in_yosys(tmp_path):
    (tmp_path / "ring.v").write_text(ring_verilog(replace(RING3, stages=11, enable_pin="B", ring_pin="A")))

    run = subprocess.run(["yosys", "-p", "read_verilog ring.v"], cwd=tmp_path, capture_output=True, text=True)

    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"warning|error", run.stdout + run.stderr, re.IGNORECASE), run.stdout
    assert "Successfully finished Verilog frontend." in run.stdout


def test_units_of_the_liberty_header():
    units = liberty_units(LIBERTY)

    assert units == NANOSECONDS
    assert (units.time_ns, units.capacitance_pf, units.timescale) == (1.0, 1.0, "1ns")


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1furlong";', "time_unit '1furlong' is not a known unit"),
    ('time_unit : "1ns";', "", "no time_unit in the library header"),
    ('capacitive_load_unit (1.0, "pf");', "", "no capacitive_load_unit in the library header"),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "nf");', "capacitive_load_unit 'nf' is not"),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (0, "pf");', "'0' is not a positive size"),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0);', "is not a size and a unit"),
])
def test_garbled_units_fail(tmp_path, old, new, message):
    path = tmp_path / "units.lib"
    path.write_text(LIBERTY.read_text().replace(old, new))

    with pytest.raises(RingError, match=message):
        liberty_units(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(RingError, match="no kit Liberty at .*none.lib"):
        liberty_units(tmp_path / "none.lib")


def liberty_units_from(folder, time_unit, load_unit):
    path = folder / f"units_{time_unit}.lib"
    path.write_text(LIBERTY.read_text().replace('"1ns"', f'"{time_unit}"').replace('(1.0, "pf")', load_unit))
    return liberty_units(path)


def test_units_in_ps_and_ff(tmp_path):
    assert liberty_units_from(tmp_path, "1ps", '(1, "ff")') == Units(1.0, "ps", 1.0, "ff")
    assert liberty_units_from(tmp_path, "10ps", '(10, "ff")').timescale == "10ps"


def spef_nets(text):
    """Each D_NET's total, connections, capacitors and resistors."""
    nets = {}
    for block in re.findall(r"\*D_NET (.*?)\*END", text, re.DOTALL):
        lines = block.strip().splitlines()
        name, total = lines[0].split()
        sections, current = {}, None
        for line in lines[1:]:
            if line in ("*CONN", "*CAP", "*RES"):
                current = sections[line] = []
            else:
                current.append(line)
        nets[name] = (total, sections)
    return nets


def test_spef_of_three_stages():
    text = ring_spef(RING3, NANOSECONDS)
    nets = spef_nets(text)

    assert '*SPEF "IEEE 1481-1998"' in text and "*DIVIDER /" in text
    assert "*T_UNIT 1 NS" in text and "*C_UNIT 1 PF" in text
    assert list(nets) == ["ring1", "ring2", "ring_out"]
    assert nets["ring1"] == ("0.001", {"*CONN": ["*I stage1:Y O", "*I stage2:B I"], "*CAP": ["1 ring1:1 0.001"],
                                       "*RES": ["1 ring1:1 stage1:Y 0", "2 ring1:1 stage2:B 0"]})
    total, sections = nets["ring_out"]
    assert total == "0.001"
    assert sections["*CONN"] == ["*I stage3:Y O", "*I buffer:A I", "*P ring_out O"]
    assert sections["*CAP"] == ["1 ring_out:1 0.001"]
    assert sections["*RES"] == ["1 ring_out:1 stage3:Y 0", "2 ring_out:1 buffer:A 0", "3 ring_out:1 ring_out 0"]


def test_spef_in_the_liberty_units():
    text = ring_spef(replace(RING3, wire_pf=0.0015), Units(1.0, "ns", 1.0, "ff"))

    assert "*C_UNIT 1 FF" in text
    assert spef_nets(text)["ring2"][1]["*CAP"] == ["1 ring2:1 1.5"]


def test_spef_refuses_a_negative_wire():
    with pytest.raises(RingError, match="wire_pf -0.001 is not a capacitance"):
        ring_spef(replace(RING3, wire_pf=-0.001), NANOSECONDS)


DELAYS3 = [(0.0411, 0.0237), (0.0523, 0.0319), (0.0647, 0.0283)]


def test_sdf_of_three_stages():
    text = ring_sdf(prediction(RING3, DELAYS3), RING3, NANOSECONDS)

    assert text.startswith('(DELAYFILE\n  (SDFVERSION "3.0")\n  (DESIGN "ring")\n')
    assert "  (DIVIDER /)\n  (TIMESCALE 1ns)\n" in text
    assert re.findall(r"\(INSTANCE (\w+)\)\n\s*\(DELAY \(ABSOLUTE \(IOPATH (\w+) (\w+) \((\S+)\) \((\S+)\)\)\)\)",
                      text) == [
        ("stage1", "B", "Y", "0.041100000", "0.023700000"),
        ("stage2", "B", "Y", "0.052300000", "0.031900000"),
        ("stage3", "B", "Y", "0.064700000", "0.028300000"),
        ("buffer", "A", "Y", "0.017100000", "0.015900000")]
    assert text.count('(CELLTYPE "ring3_nor2")') == 3 and text.count('(CELLTYPE "ring3_inv")') == 1
    assert text.count("(") == text.count(")")


def test_sdf_in_picoseconds():
    text = ring_sdf(prediction(RING3, DELAYS3), RING3, Units(1.0, "ps", 1.0, "ff"))

    assert "(TIMESCALE 1ps)" in text
    assert "(IOPATH B Y (41.100000000) (23.700000000))" in text


def test_sdf_of_eleven_stages_sums_exactly():
    ring = replace(RING3, stages=11)
    delays = [(0.0970024171 + stage * 1.37e-5, 0.0576272531 - stage * 2.91e-5) for stage in range(11)]

    text = ring_sdf(prediction(ring, delays), ring)
    written = [tuple(float(value) for value in pair)
               for pair in re.findall(r"\(IOPATH B Y \(([^()]+)\) \(([^()]+)\)\)", text)]

    assert len(written) == 11

    for start in (0, 1):
        # a rising ring_in takes the fall delay of odd stages and the rise delay of even ones
        exact = sum(pair[(position + 1 + start) % 2] for position, pair in enumerate(delays))
        summed = sum(pair[(position + 1 + start) % 2] for position, pair in enumerate(written))
        assert abs(summed - exact) < 1e-8


@pytest.mark.parametrize("change, message", [
    (lambda made: made.stages.pop(), "2 stages for a ring of 3"),
    (lambda made: made.stages.reverse(), r"\('stage3', 'ring3_nor2', 'B', 'Y'\) is not \('stage1'"),
    (lambda made: setattr(made.buffer, "cell", "ring3_nor2"), r"\('buffer', 'ring3_nor2', 'A', 'Y'\) is not"),
    (lambda made: setattr(made.stages[1], "input_pin", "A"), r"\('stage2', 'ring3_nor2', 'A', 'Y'\) is not"),
    (lambda made: made.stages[2].delay_ns.pop("fall"), "stage3: the fall delay None is not a number"),
    (lambda made: made.buffer.delay_ns.update(rise=float("nan")), "buffer: the rise delay nan is not a number"),
    (lambda made: made.stages[0].delay_ns.update(rise="0.04"), "stage1: the rise delay '0.04' is not a number"),
])
def test_sdf_refuses_a_prediction_of_another_ring(change, message):
    made = prediction(RING3, DELAYS3)
    change(made)

    with pytest.raises(RingError, match=message):
        ring_sdf(made, RING3)
