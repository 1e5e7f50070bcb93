import re
import subprocess
import tempfile
from pathlib import Path


class VerilogError(Exception):
    pass


TESTBENCH = """\
module clockwear_truth;
reg [{top}:0] vector;
wire {outputs};
{cell} dut({connections});
integer k;
initial begin
  for (k = 0; k < {count}; k = k + 1) begin
    vector = k;
    #1;
    $display("vector %0d{formats}", k{values});
  end
end
endmodule
"""


def truth_table(verilog, cell, inputs, outputs):
    """Outputs of the kit's functional model for every input vector; the first input is the most significant bit."""
    verilog = Path(verilog)
    primitives = verilog.parent / "primitives.v"
    for path in (verilog, primitives):
        if not path.is_file():
            raise VerilogError(f"no Verilog model at {path}")
    width = len(inputs)
    connections = ", ".join([f".{pin}(vector[{width - 1 - index}])" for index, pin in enumerate(inputs)]
                            + [f".{pin}({pin})" for pin in outputs])
    bench = TESTBENCH.format(top=width - 1, outputs=", ".join(outputs), cell=cell, connections=connections,
                             count=2 ** width, formats=" %b" * len(outputs),
                             values="".join(f", {pin}" for pin in outputs))
    with tempfile.TemporaryDirectory(prefix="clockwear_verilog_") as workdir:
        (Path(workdir) / "bench.v").write_text(bench)
        compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-o", "truth", "bench.v", str(primitives),
                                   str(verilog)], cwd=workdir, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise VerilogError(f"{cell}: iverilog failed: {compiled.stderr.strip()[-400:]}")
        simulated = subprocess.run(["vvp", "-n", "truth"], cwd=workdir, capture_output=True, text=True)
    if simulated.returncode != 0:
        raise VerilogError(f"{cell}: vvp failed: {simulated.stderr.strip()[-400:]}")
    table = {}
    for line in simulated.stdout.splitlines():
        words = line.split()
        if not words or words[0] != "vector":
            continue
        if len(words) != 2 + len(outputs) or any(word not in ("0", "1") for word in words[2:]):
            raise VerilogError(f"{cell}: unexpected simulation line {line!r}")
        table[int(words[1])] = {pin: int(word) for pin, word in zip(outputs, words[2:])}
    if sorted(table) != list(range(2 ** width)):
        raise VerilogError(f"{cell}: the simulation printed {len(table)} of {2 ** width} vectors")
    return table


SPECIFY_PATH = re.compile(r"\(\s*(\w+)\s*([+-]?)=>\s*(\w+)\s*\)")


def specify_senses(verilog, cell):
    """(related pin, output, sense) of every path in the specify blocks of the cell's timing models."""
    text = Path(verilog).read_text()
    senses = set()
    for match in re.finditer(rf"module\s+{re.escape(cell)}\s*\((.*?)endmodule", text, re.DOTALL):
        for block in re.findall(r"specify(.*?)endspecify", match.group(1), re.DOTALL):
            for pin, polarity, output in SPECIFY_PATH.findall(block):
                sense = {"+": "positive_unate", "-": "negative_unate", "": "non_unate"}[polarity]
                senses.add((pin, output, sense))
    if not senses:
        raise VerilogError(f"{cell}: no specify paths in {verilog}")
    return senses
