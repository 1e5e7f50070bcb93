import json
import re

from .ageing.card import read_card
from .ageing.laws import law_from_card
from .ageing.stress import Stress, run
from .ageing.use import read_use
from .gates import add_gate_sources
from .kitmodels import oxide_thickness_nm
from .netlist import read_subckt
from .states import run_states, signal_pins


class AgeError(Exception):
    pass


def vector_probability(inputs, use):
    probability = 1.0
    for pin, bit in inputs.items():
        share = use.input_probability(pin)
        probability *= share if bit else 1 - share
    return probability


def device_stress(states, name, use):
    """Duty factor and mean overdrive of one device over the input vectors in which it is on."""
    kind = states["devices"][name]["kind"]
    duty, weighted = 0.0, 0.0
    for vector in states["vectors"]:
        drive = vector["vgs"][name] if kind == "nfet" else -vector["vgs"][name]
        threshold = vector["vth"][name]
        if drive > threshold:
            probability = vector_probability(vector["inputs"], use)
            duty += probability
            weighted += probability * (drive - threshold)
    return duty, (weighted / duty if duty > 0 else 0.0)


def age_device(duty, overdrive, card, tox_nm, use):
    entry = {"duty": duty, "overdrive_v": overdrive, "tox_nm": tox_nm}
    if card is None:
        return {**entry, "card": None, "dvth_v": 0.0}
    entry["card"] = card.name
    if duty == 0 or overdrive <= 0:
        return {**entry, "dvth_v": 0.0}

    # equal oxide field traps equal charge, whose shift grows with the oxide thickness
    scale = tox_nm / card.tox_nm
    stress = Stress(overdrive / scale, duty, use.frequency_hz, "gate")
    history = run(law_from_card(card), stress, use.age_s)
    card_terms = history.final()
    return {**entry, "overdrive_card_v": stress.overdrive, "card_terms_v": card_terms,
            "stopped_s": history.stopped_s, "dvth_v": sum(card_terms.values()) * scale}


def age_cell(states, use, cards, oxide):
    """Every device's dVth for one use; cards maps a device type to its card, oxide a model to its tox."""
    devices = {}
    for name, device in states["devices"].items():
        kind = device["kind"]
        if use.direct:
            devices[name] = {"kind": kind, "gate": device["gate"], "stated": True,
                             "dvth_v": use.direct_shift(name, kind)}
            continue
        duty, overdrive = device_stress(states, name, use)
        devices[name] = {"kind": kind, "gate": device["gate"],
                         **age_device(duty, overdrive, cards.get(kind), oxide(device["model"]), use)}
    return devices


def check_use(use, corner, cards):
    if abs(use.temperature_c - corner.temp) > 1e-9 or abs(use.vdd_v - corner.vdd) > 1e-9:
        raise AgeError(f"use {use.name} at {use.temperature_c} C and {use.vdd_v} V is aged on corner {corner.name} "
                       f"at {corner.temp} C and {corner.vdd} V")
    if use.direct:
        return
    for card in cards.values():
        if abs(card.temperature_c - use.temperature_c) > 1e-9:
            raise AgeError(f"card {card.name} holds at {card.temperature_c} C, use {use.name} is at "
                           f"{use.temperature_c} C, and no temperature law is stated")


def read_cards(paths):
    cards = {}
    for path in paths:
        card = read_card(path)
        if card.device in cards:
            raise AgeError(f"cards {cards[card.device].name} and {card.name} both apply to {card.device}s")
        cards[card.device] = card
    return cards


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def listed(names):
    return ", ".join(sorted(names, key=natural))


def configured_names(config, corner):
    """Input pins and device names of every configured cell, from the extracted netlists at a corner."""
    pins, devices = set(), set()
    for cell in config.extracted_cells:
        path = config.netlist(corner.name, cell)
        if not path.is_file():
            raise AgeError(f"no netlist at {path}; run clockwear extract first")
        subckt = read_subckt(path, cell)
        inputs, _ = signal_pins(subckt)
        pins.update(inputs)
        devices.update(device.name for device in subckt.devices)
    return pins, devices


def check_names(use, pins, devices):
    for pin in use.probability:
        if pin not in pins:
            raise AgeError(f"{use.where}: [probability] {pin}: no configured cell has an input pin {pin}; "
                           f"the input pins are {listed(pins)}")
    for device in use.shift_by_device or {}:
        if device not in devices:
            raise AgeError(f"{use.where}: [shift_v.device] {device}: no configured cell has a device {device}; "
                           f"the devices are {listed(devices)}")


def run_age(config, aged_corners, cells):
    cards = read_cards(config.project_path(path) for path in config.ageing.get("cards", []))

    # every use is checked before the first file is written
    uses, names = [], {}
    for aged in aged_corners:
        base = config.corner(aged.base)
        use = read_use(config.project_path(aged.use))
        check_use(use, base, cards)
        if base.name not in names:
            names[base.name] = configured_names(config, base)
        check_names(use, *names[base.name])
        uses.append((aged, base, use))

    known = {}
    for aged, base, use in uses:
        def oxide(model, process=base.process):
            if (process, model) not in known:
                known[process, model] = oxide_thickness_nm(config.models, process, model)
            return known[process, model]

        for cell in cells:
            states = config.read_states(base.name, cell)
            devices = age_cell(states, use, cards, oxide)
            shifts = {"cell": cell, "corner": aged.name, "base_corner": base.name, "use": use.name,
                      "age_s": use.age_s, "frequency_hz": use.frequency_hz,
                      "cards": {kind: card.name for kind, card in cards.items()}, "devices": devices}
            path = config.shifts(aged.name, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(shifts, indent=1))

            fresh = config.netlist(base.name, cell).read_text()
            text = add_gate_sources(fresh, cell, {name: entry["dvth_v"] for name, entry in devices.items()})
            header = f"* {cell} aged for use {use.name} on {base.name}, gate sources by clockwear age\n"
            path = config.netlist(aged.name, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(header + text)


def run_aged_states(config, pool, aged_corners, cells):
    """Operating points of the aged netlists in every input state, for the leakage of the aged libraries."""
    run_states(config, pool, [config.operating(aged) for aged in aged_corners], cells)
