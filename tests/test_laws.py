import math
from pathlib import Path

import pytest

from clockwear.ageing.card import read_card
from clockwear.ageing.laws import LawError, PowerTerm, SaturatingTerm, law_from_card
from clockwear.ageing.stress import cycle_by_cycle

CASES = Path(__file__).parent / "cases" / "ageing"
TABLE_ONE = Path(__file__).parents[1] / "cards" / "pbti_ag.toml"

# 1 kHz at a duty factor of 0.5
ON_TIME = 5e-4
OFF_TIME = 5e-4


def table_one():
    return law_from_card(read_card(TABLE_ONE))


def law_term(law, name):
    return next(term for term in law.terms if term.name == name)


def test_power_law_hand_value():
    law = law_from_card(read_card(CASES / "power_hand.toml"))

    value = law.terms[0].value(0.9, 1e4)

    # 2.0e-3 V * 0.9**3 * (1e4 s)**0.25 = 2.0e-3 * 0.729 * 10
    assert value == pytest.approx(0.01458, rel=1e-9), f"power law off its hand value: {value} V against 0.01458 V"


def test_table_one_terms():
    law = table_one()

    assert [term.name for term in law.terms] == ["GD", "EAD", "AT"]
    assert [term.recoverable for term in law.terms] == [False, True, True]
    assert isinstance(law.terms[2], SaturatingTerm)


def test_power_card_has_no_recovery():
    law = law_from_card(read_card(CASES / "power_hand.toml"))

    assert not law.terms[0].recoverable
    with pytest.raises(LawError, match="no recovery"):
        law.recovery(OFF_TIME)


def test_recovery_hand_value():
    recovery = table_one().recovery(OFF_TIME)

    # 1 / (1 + 0.79 * (5e-4)**0.13) = 1 / (1 + 0.79 * 0.372249)
    assert recovery == pytest.approx(0.77273855, rel=1e-7)


def test_power_equivalent_time_round_trip():
    ead = law_term(table_one(), "EAD")

    assert ead.equivalent_time(ead.value(0.5, 123.0), 0.5) == pytest.approx(123.0, rel=1e-12)
    assert ead.equivalent_time(0.0, 0.5) == 0.0


def test_saturating_equivalent_time():
    at = law_term(table_one(), "AT")

    assert at.equivalent_time(at.value(0.5, 3e-4), 0.5) == pytest.approx(3e-4, rel=1e-9)
    assert at.equivalent_time(at.saturation(0.5), 0.5) == math.inf
    assert at.equivalent_time(at.saturation(0.5) * (1 - 1e-9), 0.5) < math.inf


def test_power_periodic_hand_value():
    law = table_one()
    ead = law_term(law, "EAD")
    recovery = law.recovery(OFF_TIME)

    value = ead.periodic(0.5, ON_TIME, recovery)

    # r**5 = 0.275526; t_eq = 0.275526 * 5e-4 s / (1 - 0.275526) = 1.901561e-4 s
    assert ead.value(0.5, 1.901561e-4) == pytest.approx(value, rel=1e-6)
    # 7.28e-3 V * 0.5**3.28 * (1.901561e-4 s)**0.2
    assert value == pytest.approx(1.3507502e-4, rel=1e-6)


def test_saturating_periodic_hand_value():
    law = table_one()
    at = law_term(law, "AT")
    recovery = law.recovery(OFF_TIME)

    value = at.periodic(0.5, ON_TIME, recovery)

    # with gamma 1 a cycle maps AT to r * (sat - (sat - AT) * a), whose fixed point is sat * (1 - u)
    fading = math.exp(-ON_TIME / 2e-4)
    unfilled = (1 - recovery) / (1 - recovery * fading)
    saturation = 0.29e-3 * math.exp(3.55 * 0.5)
    assert value == pytest.approx(saturation * (1 - unfilled), rel=1e-9)
    # 1.7110815e-3 V * (1 - 0.2426530)
    assert value == pytest.approx(1.2958825e-3, rel=1e-6)


@pytest.mark.parametrize("name", ["EAD", "AT"])
def test_periodic_against_cycle_by_cycle(name):
    law = table_one()
    chosen = law_term(law, name)

    stepped, cycles = cycle_by_cycle(chosen, law, 0.5, 1e3, 0.5, tolerance=1e-12)

    assert cycles > 2
    assert chosen.periodic(0.5, ON_TIME, law.recovery(OFF_TIME)) == pytest.approx(stepped, rel=1e-6)


def test_periodic_below_dc():
    law = table_one()
    recovery = law.recovery(OFF_TIME)

    for chosen in law.terms[1:]:
        assert 0 < chosen.periodic(0.5, ON_TIME, recovery) < chosen.value(0.5, 1.0)


def test_saturating_periodic_with_gamma_below_one():
    at = SaturatingTerm("AT", 0.29e-3, 3.55, 2e-4, 0.5)
    law = table_one()

    stepped, cycles = cycle_by_cycle(at, law, 0.5, 1e3, 0.5, tolerance=1e-12)

    assert at.periodic(0.5, ON_TIME, law.recovery(OFF_TIME)) == pytest.approx(stepped, rel=1e-6)


def test_power_periodic_grows_with_on_time():
    ead = PowerTerm("EAD", 7.28e-3, 3.28, 0.2, recoverable=True)

    shorter = ead.periodic(0.5, 4e-4, 0.77)
    longer = ead.periodic(0.5, 6e-4, 0.77)

    assert shorter < longer
