import math
from dataclasses import dataclass

import numpy as np

from .laws import SaturatingTerm


class StressError(Exception):
    pass


MODES = ("gate", "field")
# first point of the log time grid of an ageing run
FIRST_STEP_S = 1e-9


@dataclass(frozen=True)
class Stress:
    overdrive: float
    duty: float = 1.0
    frequency_hz: float = None
    mode: str = "gate"


@dataclass
class History:
    time: np.ndarray
    overdrive: np.ndarray
    terms: dict
    stopped_s: float = None

    @property
    def total(self):
        return sum(self.terms.values())

    def final(self):
        return {name: float(values[-1]) for name, values in self.terms.items()}


def time_grid(end, start=FIRST_STEP_S, per_decade=20):
    if not (start > 0 and end > start):
        raise StressError(f"time grid from {start} s to {end} s is empty")
    if per_decade < 20:
        raise StressError(f"{per_decade} steps a decade; at least 20 are needed")
    count = math.ceil(math.log10(end / start) * per_decade)
    grid = np.logspace(math.log10(start), math.log10(end), count + 1)
    grid[-1] = end
    return grid


def check_stress(stress):
    if stress.mode not in MODES:
        raise StressError(f"stress mode {stress.mode!r}; known modes are {MODES}")
    if not 0 <= stress.duty <= 1:
        raise StressError(f"duty factor {stress.duty} lies outside 0 to 1")
    if not stress.overdrive > 0:
        raise StressError(f"overdrive {stress.overdrive} V does not stress the device")
    alternating = 0 < stress.duty < 1
    if alternating and not (stress.frequency_hz and stress.frequency_hz > 0):
        raise StressError(f"duty factor {stress.duty} needs a positive frequency")
    return alternating


def run(law, stress, age_s, start_s=FIRST_STEP_S, per_decade=20):
    """dVth of every term of a law over a log time grid, in the card's frame and in volts."""
    alternating = check_stress(stress)
    times = time_grid(age_s, start_s, per_decade)
    terms = {term.name: np.zeros(len(times)) for term in law.terms}
    overdrive = np.full(len(times), stress.overdrive)
    if stress.duty == 0:
        return History(times, overdrive, terms)
    if alternating:
        on_time = stress.duty / stress.frequency_hz
        off_time = (1 - stress.duty) / stress.frequency_hz
        recovery = law.recovery(off_time) if any(term.recoverable for term in law.terms) else None

    stopped = None
    for index, time in enumerate(times):
        if index == 0:
            present = stress.overdrive
        elif stress.mode == "field":
            present = stress.overdrive
        else:
            present = stress.overdrive - sum(values[index - 1] for values in terms.values())
        if present <= 0:
            # no overdrive is left, so the device is no longer stressed and every term holds its value
            stopped = float(times[index - 1])
            for values in terms.values():
                values[index:] = values[index - 1]
            overdrive[index:] = present
            break
        overdrive[index] = present
        stressed_time = stress.duty * time
        for term in law.terms:
            values = terms[term.name]
            if alternating and term.recoverable:
                value = min(term.periodic(present, on_time, recovery), term.value(present, stressed_time))
            elif isinstance(term, SaturatingTerm) or index == 0:
                value = term.value(present, stressed_time)
            else:
                step = stress.duty * (time - times[index - 1])
                value = term.value(present, term.equivalent_time(values[index - 1], present) + step)
            if not math.isfinite(value):
                raise StressError(f"{term.name} is {value} at {time:.3g} s (overdrive {present:.4g} V)")
            values[index] = value
    return History(times, overdrive, terms, stopped)


def cycle_by_cycle(term, law, overdrive, frequency_hz, duty, tolerance=1e-9, limit=10 ** 7):
    """A recoverable term stepped one stress cycle at a time until it settles; (value, cycles)."""
    on_time = duty / frequency_hz
    recovery = law.recovery((1 - duty) / frequency_hz)
    value = 0.0
    for cycle in range(1, limit + 1):
        following = recovery * term.charge(value, overdrive, on_time)
        if abs(following - value) <= tolerance * following:
            return following, cycle
        value = following
    raise StressError(f"{term.name} has not settled after {limit} cycles")


def lifetime(history, criterion):
    """Time at which the total shift first reaches the criterion, interpolated in log time and log shift."""
    total = history.total
    reached = np.nonzero(total >= criterion)[0]
    if len(reached) == 0:
        return None
    index = int(reached[0])
    if index == 0:
        return float(history.time[0])
    low, high = total[index - 1], total[index]
    if low <= 0:
        return float(history.time[index])
    weight = math.log(criterion / low) / math.log(high / low)
    start, end = math.log(history.time[index - 1]), math.log(history.time[index])
    return math.exp(start + weight * (end - start))
