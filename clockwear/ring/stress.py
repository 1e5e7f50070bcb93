from ..age import age_cell, check_use
from ..ageing.use import Use
from .model import BUFFER, RingError, stage_name
from .profile import CLASSES


def device_class(ring, instance, device):
    """enable_, ring_ or buffer_ with the device type; a stage device gated by no input pin is a ring device."""
    if instance == BUFFER:
        return f"buffer_{device['kind']}"
    return f"{'enable' if device['gate'] == ring.enable_pin else 'ring'}_{device['kind']}"


def ring_devices(ring, stage_states, buffer_states):
    """{instance: {device: (kind, class)}} of every stage and the buffer."""
    found = {}
    for instance, states in [(stage_name(stage), stage_states) for stage in range(1, ring.stages + 1)] + \
            [(BUFFER, buffer_states)]:
        found[instance] = {name: (entry["kind"], device_class(ring, instance, entry))
                           for name, entry in states["devices"].items()}
    return found


def stated_shifts(profile, devices):
    """Every device's shift from shifts_v: a device's own value, else its class's, else its type's."""
    stated = profile.shifts_v
    where = profile.path or profile.name
    named = {f"{instance}/{name}" for instance, members in devices.items() for name in members}
    for key in stated.get("device", {}):
        if key not in named:
            raise RingError(f"{where}: [shifts_v.device] {key}: no device of the ring; devices are named as "
                            f"stage1/X0 or {BUFFER}/X0")
    shifts = {}
    for instance, members in devices.items():
        shifts[instance] = {}
        for name, (kind, group) in members.items():
            for key, table in ((f"{instance}/{name}", stated.get("device", {})), (group, stated), (kind, stated)):
                if key in table:
                    shifts[instance][name] = table[key]
                    break
            else:
                raise RingError(f"{where}: [shifts_v] states no shift for {instance}/{name}, a {kind} of class "
                                f"{group}; give {kind}, {group} or the device")
    return shifts


def stress_levels(ring, mode, quiet_level):
    """Input probabilities of a stage and of the buffer during stress.

    Oscillating, ENB holds the run level and every ring net toggles. Stopped, ENB holds the other level and
    every ring net sits at the level that the stage then drives (quiet_level, low for a NOR).
    """
    if mode == "oscillating":
        return {ring.enable_pin: float(ring.run_level), ring.ring_pin: 0.5}, {ring.buffer_pin: 0.5}
    if mode == "stopped":
        return ({ring.enable_pin: float(1 - ring.run_level), ring.ring_pin: float(quiet_level)},
                {ring.buffer_pin: float(quiet_level)})
    raise RingError(f"unknown stress mode {mode!r}")


def stopped_level(ring, arcs):
    """The level every ring net holds when ENB stops the ring, from the stage's quiet state of its ring pin."""
    output = arcs["outputs"][ring.output_pin]
    for quiet in output["quiet"].get(ring.ring_pin, []):
        if quiet["side"] == {ring.enable_pin: 1 - ring.run_level}:
            return quiet["level"]
    raise RingError(f"{ring.cell}: no quiet state of {ring.ring_pin} with {ring.enable_pin} at "
                    f"{1 - ring.run_level}, so the level of a stopped ring is unknown")


def card_shifts(ring, corner, mode, quiet_level, age_s, frequency_hz, stage_states, buffer_states, cards, oxide):
    """{instance: {device: dVth}} and the age step's entry of every device, for one mode and age.

    Every stage sees the same stress, so the age step runs once for the stage cell and once for the buffer.
    """
    stage_levels, buffer_levels = stress_levels(ring, mode, quiet_level)
    entries = {}
    for key, states, levels in (("stage", stage_states, stage_levels), ("buffer", buffer_states, buffer_levels)):
        use = Use(name=f"{ring.profile}_{mode}", temperature_c=corner.temp, vdd_v=corner.vdd, age_s=age_s,
                  frequency_hz=frequency_hz, probability=levels)
        check_use(use, corner, cards)
        entries[key] = age_cell(states, use, cards, oxide)
    aged = {stage_name(stage): entries["stage"] for stage in range(1, ring.stages + 1)}
    aged[BUFFER] = entries["buffer"]
    return {instance: {name: entry["dvth_v"] for name, entry in members.items()}
            for instance, members in aged.items()}, aged


def class_shifts(shifts, devices, kept):
    """The shifts with every device outside the kept classes at 0 V."""
    unknown = set(kept) - set(CLASSES)
    if unknown:
        raise RingError(f"unknown device classes {sorted(unknown)}")
    return {instance: {name: (value if devices[instance][name][1] in kept else 0.0)
                       for name, value in members.items()} for instance, members in shifts.items()}
