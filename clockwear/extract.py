import re
import shutil
import subprocess
from pathlib import Path

from .netlist import NetlistError, compare_devices, parse_subckts, read_subckt

MAGIC_SCRIPT = """\
load {cell}
select top cell
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}.spice
quit -noprompt
"""


class ExtractionError(Exception):
    pass


def run_magic(mag, magicrc, workdir):
    workdir = Path(workdir)
    cell = Path(mag).stem
    if not Path(mag).is_file():
        raise ExtractionError(f"{cell}: the kit has no layout at {mag}")
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(mag, workdir / f"{cell}.mag")
    (workdir / "extract.tcl").write_text(MAGIC_SCRIPT.format(cell=cell))
    with open(workdir / "magic.log", "w") as log:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"],
            cwd=workdir, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = workdir / f"{cell}.spice"
    if result.returncode != 0 or not output.is_file():
        raise ExtractionError(f"{cell}: Magic failed, see {workdir / 'magic.log'}")
    return output


def reorder_ports(text, cell, ports):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            if sorted(words[2:]) != sorted(ports):
                raise ExtractionError(f"{cell}: extracted ports {words[2:]} against the kit's {ports}")
            lines[index] = " ".join([".subckt", cell] + list(ports))
            return "\n".join(lines) + "\n"
    raise ExtractionError(f"{cell}: no .subckt line in the extracted netlist")


def ordered_capacitors(text):
    """Capacitors sorted by their nets and numbered afresh.

    Magic writes them in another order on every run, and every deck's cache key holds the netlist.
    """
    lines = text.splitlines()
    positions = [index for index, line in enumerate(lines) if re.match(r"^C\d+\s", line)]
    entries = sorted((sorted(lines[index].split()[1:3]), lines[index].split()[3:]) for index in positions)
    for number, (index, (nets, rest)) in enumerate(zip(positions, entries)):
        lines[index] = " ".join([f"C{number}", *nets, *rest])
    return "\n".join(lines) + "\n"


def extract_cell(cell, mag, magicrc, kit_spice, workdir):
    """Extract one cell, check it against the kit netlist and return the netlist text."""
    raw = run_magic(mag, magicrc, workdir).read_text()
    try:
        reference = read_subckt(kit_spice, cell)
        extracted = parse_subckts(raw).get(cell)
    except NetlistError as error:
        raise ExtractionError(str(error)) from None
    if extracted is None:
        raise ExtractionError(f"{cell}: the extracted netlist has no subcircuit of that name")
    problems = compare_devices(extracted, reference)
    if problems:
        raise ExtractionError(f"{cell}: extraction differs from the kit netlist:\n  " + "\n  ".join(problems))
    body = ordered_capacitors(reorder_ports(raw, cell, reference.ports))
    header = f"* {cell}, extracted from {Path(mag).name} by Magic, C only (clockwear extract)\n"
    return header + "\n".join(line for line in body.splitlines() if not line.startswith("* NGSPICE")) + "\n"
