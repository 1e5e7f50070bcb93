import hashlib
import json
import re
from pathlib import Path

from .netlist import logical_lines, parse_subckts
from .pool import INCLUDE, ModelDigests, SimulationError

DEVICE_FILE = "models_fet.spice"
MANIFEST = "subset.json"
# a section that sets either switch draws random samples, which a subset would draw differently
RANDOM_SWITCH = re.compile(r"\b(mc_mm_switch|mc_pr_switch)\s*=\s*\{?\s*([^\s}]+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class SubsetError(Exception):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_text(path):
    # latin-1 keeps every byte, so a copied block is the kit's exactly
    return Path(path).read_bytes().decode("latin-1")


def section_lines(text, section, path):
    """The lines of one .lib section, each with its line end, without the .lib and .endl lines."""
    lines, inside = [], False
    for line in text.splitlines(keepends=True):
        words = line.split()
        head = words[0].lower() if words else ""
        if not inside and head == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif inside and head == ".endl":
            return lines
        elif inside:
            lines.append(line)
    if inside:
        raise SubsetError(f"{path}: section {section} has no .endl")
    raise SubsetError(f"{path}: no section {section}")


def subckt_blocks(text, path):
    """Each .subckt to .ends block of a models file, by lower-case name, as the file has it."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines(keepends=True):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if name is not None:
                raise SubsetError(f"{path}: subcircuit {words[1] if len(words) > 1 else '?'} inside {name}")
            if len(words) < 2:
                raise SubsetError(f"{path}: a .subckt line without a name")
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if head == ".ends":
                blocks[name] = "".join(lines)
                name = None
    if name is not None:
        raise SubsetError(f"{path}: subcircuit {name} has no .ends")
    return blocks


def called_subckts(block):
    """Subcircuits that the instances of a block call: the last word before the first parameter."""
    called = []
    for line in logical_lines(block):
        if not line.lower().startswith("x"):
            continue
        words = re.split(r"\s+\S+\s*=", line, maxsplit=1)[0].split()
        if len(words) < 2:
            raise SubsetError(f"cannot read the instance line {line!r}")
        called.append(words[-1].lower())
    return called


def netlist_devices(paths):
    """Device subcircuits that the netlists name."""
    devices = set()
    for path in paths:
        for subckt in parse_subckts(Path(path).read_text()).values():
            devices.update(device.model for device in subckt.devices)
    return devices


def section_files(library, section):
    try:
        return ModelDigests().loaded_files(f'.lib "{library}" {section}', library.parent)
    except SimulationError as error:
        raise SubsetError(f"section {section} of {library}: {error}") from None


def refuse_random(section, texts):
    for name, text in texts:
        for match in RANDOM_SWITCH.finditer(text):
            try:
                value = float(match.group(2))
            except ValueError:
                value = None
            if value != 0:
                raise SubsetError(f"section {section} sets {match.group(1)} = {match.group(2)} in {name}; "
                                  f"a subset draws other random samples than the whole library, so mismatch and "
                                  f"Monte Carlo sections are refused")


def rewritten(line, directory, device_file, subset_file):
    """An include or nested .lib line with its path made absolute; the device file becomes the subset."""
    match = INCLUDE.match(line)
    if not match or match.group(1).lower() == "endl":
        return line
    words = match.group(2).split()
    if not words:
        raise SubsetError(f"an include without a file: {line.strip()!r}")
    path = Path(words[0].strip("'\""))
    path = (path if path.is_absolute() else directory / path).resolve()
    if path == device_file:
        path = subset_file
    rest = "".join(f" {word}" for word in words[1:])
    return f'.{match.group(1)} "{path}"{rest}\n'


def write_subset(library, sections, devices, folder, command="python -m clockwear models"):
    """The kit's sections with the device file cut to the blocks that the devices need.

    Writes LIBRARY (same name as the kit's), the device subset and a manifest into folder; returns the
    manifest.
    """
    library = Path(library).resolve()
    folder = Path(folder).resolve()
    if not library.is_file():
        raise SubsetError(f"no model library at {library}")
    text = read_text(library)
    subset_file = folder / DEVICE_FILE
    device_file, kept, defined_elsewhere = None, {}, set()
    for section in sections:
        lines = section_lines(text, section, library)
        files = [path for path in section_files(library, section) if path != library]
        named = [path for path in files if path.name == DEVICE_FILE]
        if len(named) != 1:
            raise SubsetError(f"section {section} of {library} loads {len(named)} files named {DEVICE_FILE}, "
                              f"not one")
        if device_file not in (None, named[0]):
            raise SubsetError(f"sections {sections} load different device files, {device_file} and {named[0]}")
        device_file = named[0]
        others = [(path, read_text(path)) for path in files if path != device_file]
        refuse_random(section, [(library, "".join(lines))] + others)
        for _, other in others:
            defined_elsewhere.update(name.lower() for name in SUBCKT.findall(other))
        kept[section] = [rewritten(line, library.parent, device_file, subset_file) for line in lines]

    blocks = subckt_blocks(read_text(device_file), device_file)
    wanted, queue = [], sorted(device.lower() for device in devices)
    while queue:
        name = queue.pop(0)
        if name in wanted:
            continue
        if name not in blocks:
            if name in defined_elsewhere:
                continue
            raise SubsetError(f"no models file of sections {sections} of {library} holds the subcircuit {name}")
        wanted.append(name)
        queue += called_subckts(blocks[name])
    order = [name for name in blocks if name in wanted]

    folder.mkdir(parents=True, exist_ok=True)
    subset_file.write_bytes((
        f"* generated by {command} from {device_file}: the .subckt blocks of {', '.join(order)}, as the kit "
        f"has them; never edited\n" + "".join(blocks[name] for name in order)).encode("latin-1"))
    body = "".join(f".lib {section}\n" + "".join(lines) + f".endl {section}\n\n" for section, lines in kept.items())
    target = folder / library.name
    target.write_bytes((f"* generated by {command} from {library}: sections {', '.join(sections)} with "
                        f"{DEVICE_FILE} cut to the devices of the netlists; never edited\n\n" + body)
                       .encode("latin-1"))
    manifest = {"command": command, "library": str(library), "sections": list(sections), "devices": sorted(devices),
                "blocks": order, "sources": {str(library): digest(library), str(device_file): digest(device_file)},
                "written": {target.name: digest(target), subset_file.name: digest(subset_file)}}
    (folder / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    return manifest


def checked_subset(folder, library, sections):
    """The subset library in folder, after checking that it was written from the kit's present files for these
    sections and was not edited since."""
    folder = Path(folder)
    path = folder / MANIFEST
    if not path.is_file():
        raise SubsetError(f"no model subset in {folder}; clockwear models writes it")
    try:
        manifest = json.loads(path.read_text())
        sources, written = manifest["sources"], manifest["written"]
        known = str(Path(library).resolve()) == manifest["library"]
        missing = sorted(set(sections) - set(manifest["sections"]))
    except (ValueError, KeyError, TypeError) as error:
        raise SubsetError(f"{path} cannot be read ({error}); clockwear models writes it again") from None
    if not known or missing:
        raise SubsetError(f"the model subset in {folder} was written from {manifest['library']} for sections "
                          f"{manifest['sections']}, not from {library} for {sorted(sections)}")
    for name, value in sources.items():
        if not Path(name).is_file() or digest(name) != value:
            raise SubsetError(f"{name} changed since the model subset in {folder} was written; run clockwear models")
    for name, value in written.items():
        if not (folder / name).is_file() or digest(folder / name) != value:
            raise SubsetError(f"{folder / name} is not the file that clockwear models wrote")
    return folder / Path(manifest["library"]).name
