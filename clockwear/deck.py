import re
from dataclasses import dataclass
from pathlib import Path

TEMPLATES = Path(__file__).parent / "decks"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


@dataclass
class Deck:
    name: str
    text: str
    directory: Path
    tag: str = "point"
    # results written by print, every digit, in place of echo lines
    printed: bool = False


def render(template, **fields):
    text = (TEMPLATES / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise KeyError(f"{template}: no value for {sorted(set(left))}")
    return text


def level_param(pin, which):
    return f"lvl_{pin.lower()}_{which}"


def cell_deck(name, purpose, cell, corner, netlist, models, options, ports, inputs, outputs, control,
              tdelay_ns=0.05):
    """A deck of one cell instance whose inputs ramp between two parameterised levels."""
    params = " ".join(f"{level_param(pin, which)}=0" for pin in inputs for which in (0, 1))
    sources = "\n".join(
        f"v_{pin.lower()} {pin} 0 pwl(0 {{{level_param(pin, 0)}}} {{tdelay}} {{{level_param(pin, 0)}}} "
        f"{{tdelay+ramp}} {{{level_param(pin, 1)}}})" for pin in inputs)
    load_lines = "\n".join(f"c_{pin.lower()} {pin} 0 {{cload}}" for pin in outputs)
    text = render("cell.sp", purpose=purpose, cell=cell, corner=corner.name, models=models,
                  process=corner.process, netlist=Path(netlist).resolve(), temp=corner.temp, options=options,
                  vdd=corner.vdd, tdelay=f"{tdelay_ns}n", params=f".param {params}" if params else "",
                  sources=sources, loads=load_lines, ports=" ".join(ports), control="\n".join(control))
    return Deck(name, text, Path(netlist).resolve().parent)
