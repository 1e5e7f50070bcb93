import re
from pathlib import Path

from .netlist import NetlistError, logical_lines, spice_number
from .pool import ModelDigests


class ModelError(Exception):
    pass


def model_files(models, section):
    return ModelDigests().loaded_files(f'.lib "{Path(models).resolve()}" {section}', Path(models).parent)


def device_model_names(lines, subckt):
    """Model cards that the kit's device subcircuit instantiates."""
    names, inside = [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
        elif inside and head == ".ends":
            inside = False
        elif inside and head.startswith("m") and len(words) >= 6:
            names.append(words[5].lower())
    return names


def oxide_values(lines, base):
    """toxe of every bin of a model card, in metres."""
    card = re.compile(rf"^\.model\s+{re.escape(base)}(\.\d+)?\s", re.IGNORECASE)
    values = []
    for line in lines:
        if card.match(line):
            match = re.search(r"\btoxe\s*=\s*(\S+)", line, re.IGNORECASE)
            if not match:
                raise ModelError(f"model card {line.split()[1]} states no toxe")
            try:
                values.append(spice_number(match.group(1)))
            except NetlistError:
                raise ModelError(f"model card {line.split()[1]} gives toxe as {match.group(1)!r}") from None
    return values


def oxide_thickness_nm(models, section, device_model):
    """Electrical oxide thickness of a kit device, read from the model cards that the corner loads."""
    lines = []
    for path in model_files(models, section):
        lines += logical_lines(path.read_text(errors="replace"))
    bases = sorted(set(device_model_names(lines, device_model)))
    if not bases:
        raise ModelError(f"no subcircuit {device_model} in the models of section {section} of {models}")
    values = []
    for base in bases:
        values += oxide_values(lines, base)
    if not values:
        raise ModelError(f"{device_model}: no model card of {bases} in section {section}")
    if max(values) - min(values) > 1e-3 * max(values):
        raise ModelError(f"{device_model}: bins state toxe from {min(values)} to {max(values)} m")
    return values[0] * 1e9
