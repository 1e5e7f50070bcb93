import math
from dataclasses import dataclass

from scipy.optimize import brentq


class LawError(Exception):
    pass


@dataclass(frozen=True)
class PowerTerm:
    name: str
    prefactor: float
    voltage_exponent: float
    time_exponent: float
    recoverable: bool

    def value(self, overdrive, time):
        return self.prefactor * overdrive ** self.voltage_exponent * time ** self.time_exponent

    def equivalent_time(self, value, overdrive):
        if value <= 0:
            return 0.0
        return (value / (self.prefactor * overdrive ** self.voltage_exponent)) ** (1 / self.time_exponent)

    def charge(self, value, overdrive, on_time):
        return self.value(overdrive, self.equivalent_time(value, overdrive) + on_time)

    def periodic(self, overdrive, on_time, recovery):
        """Value at the end of an off phase once charge and discharge balance."""
        root = recovery ** (1 / self.time_exponent)
        return self.value(overdrive, root * on_time / (1 - root))


@dataclass(frozen=True)
class SaturatingTerm:
    name: str
    amplitude: float
    slope: float
    tau: float
    gamma: float
    recoverable: bool = True

    def saturation(self, overdrive):
        return self.amplitude * math.exp(self.slope * overdrive)

    def value(self, overdrive, time):
        return self.saturation(overdrive) * -math.expm1(-(time / self.tau) ** self.gamma)

    def equivalent_time(self, value, overdrive):
        fraction = value / self.saturation(overdrive)
        if fraction >= 1:
            return math.inf
        if fraction <= 0:
            return 0.0
        return self.tau * (-math.log1p(-fraction)) ** (1 / self.gamma)

    def charge(self, value, overdrive, on_time):
        return self.value(overdrive, self.equivalent_time(value, overdrive) + on_time)

    def periodic(self, overdrive, on_time, recovery):
        saturation = self.saturation(overdrive)
        balance = lambda value: recovery * self.charge(value, overdrive, on_time) - value
        return brentq(balance, 0.0, saturation * (1 - 1e-15), xtol=saturation * 1e-14, rtol=1e-13)


@dataclass(frozen=True)
class Law:
    name: str
    terms: tuple
    recovery_amplitude: float = None
    recovery_exponent: float = None

    def recovery(self, off_time):
        if self.recovery_amplitude is None:
            raise LawError(f"law {self.name} states no discharge, so it has no recovery")
        return 1 / (1 + self.recovery_amplitude * off_time ** self.recovery_exponent)


def law_from_card(card):
    p = card.parameters
    if card.law == "power":
        # no recovery is stated, so the whole shift is kept under AC stress
        return Law("power", (PowerTerm("power", p["A"], p["m"], p["n"], recoverable=False),))
    if card.law == "as-grown-generation":
        return Law("as-grown-generation", (
            PowerTerm("GD", p["g1"], p["m1"], p["n1"], recoverable=False),
            PowerTerm("EAD", p["g2"], p["m2"], p["n2"], recoverable=True),
            SaturatingTerm("AT", p["p1"], p["p2"], p["tau"], p["gamma"]),
        ), p["B"], p["beta"])
    raise LawError(f"{card.name}: no law {card.law}")
