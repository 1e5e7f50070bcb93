import math
from pathlib import Path

import numpy as np
import pytest

from clockwear.ageing.card import read_card
from clockwear.ageing.laws import law_from_card
from clockwear.ageing.stress import History, Stress, StressError, lifetime, run, time_grid

CASES = Path(__file__).parent / "cases" / "ageing"
TABLE_ONE = Path(__file__).parents[1] / "cards" / "pbti_ag.toml"
TEN_YEARS = 315576000


def table_one():
    return law_from_card(read_card(TABLE_ONE))


def power_hand():
    return law_from_card(read_card(CASES / "power_hand.toml"))


def test_dc_table_one_hand_values():
    law = table_one()

    final = run(law, Stress(0.9, 1.0, None, "field"), 1e4).final()

    # 2.75e-3 V * 0.9**5.23 * (1e4 s)**0.32
    assert final["GD"] == pytest.approx(0.030200979, rel=1e-6)
    # 7.28e-3 V * 0.9**3.28 * (1e4 s)**0.2
    assert final["EAD"] == pytest.approx(0.032512234, rel=1e-6)
    # 0.29e-3 V * exp(3.55 * 0.9) * (1 - exp(-1e4 / 2e-4)), saturated
    assert final["AT"] == pytest.approx(0.0070789504, rel=1e-6)


def test_ten_year_gate_run():
    law = table_one()
    trapping = law.terms[2]

    history = run(law, Stress(0.5, 1.0, None, "gate"), TEN_YEARS)

    for name, values in history.terms.items():
        assert np.all(np.isfinite(values)), name
    at = history.terms["AT"]
    peak = int(np.argmax(at))
    assert at[-1] < at[peak]
    assert np.all(np.diff(history.overdrive) < 0)
    # saturated AT follows exp(p2 * overdrive), so its fall is set by the overdrive lost since its peak
    assert at[-1] == pytest.approx(trapping.saturation(history.overdrive[-1]), rel=1e-9)
    expected = math.exp(-trapping.slope * (history.overdrive[peak] - history.overdrive[-1]))
    assert at[-1] / at[peak] == pytest.approx(expected, rel=1e-4)


def test_duty_zero_gives_no_shift():
    history = run(table_one(), Stress(0.5, 0.0, None, "gate"), TEN_YEARS)

    for name, values in history.terms.items():
        assert np.all(values == 0.0), name


def test_duty_one_is_dc():
    law = table_one()

    dc = run(law, Stress(0.5, 1.0, None, "gate"), 1e4)
    stated = run(law, Stress(0.5, 1.0, 1e7, "gate"), 1e4)
    just_under = run(law, Stress(0.5, 1 - 1e-9, 1e7, "gate"), 1e4)

    for name in dc.terms:
        assert np.array_equal(stated.terms[name], dc.terms[name]), name
    assert just_under.total[-1] < dc.total[-1]


@pytest.mark.parametrize("stress, message", [
    (Stress(0.5, 1 + 1e-9, None, "gate"), "outside 0 to 1"),
    (Stress(0.5, -1e-9, None, "gate"), "outside 0 to 1"),
    (Stress(0.5, 0.5, None, "gate"), "needs a positive frequency"),
    (Stress(0.5, 0.5, 0.0, "gate"), "needs a positive frequency"),
    (Stress(0.0, 1.0, None, "gate"), "does not stress"),
    (Stress(0.5, 1.0, None, "nokit"), "stress mode"),
], ids=["duty above one", "duty below zero", "no frequency", "zero frequency", "zero overdrive", "unknown mode"])
def test_bad_stress(stress, message):
    with pytest.raises(StressError, match=message):
        run(table_one(), stress, 1e4)


def test_constant_field_power_law_is_exact():
    law = power_hand()

    history = run(law, Stress(0.9, 1.0, None, "field"), 1e4)

    expected = 2.0e-3 * 0.9 ** 3 * history.time ** 0.25
    assert np.allclose(history.terms["power"], expected, rtol=1e-9, atol=0)


def test_constant_field_ac_power_law_keeps_whole_shift():
    law = power_hand()

    history = run(law, Stress(0.9, 0.5, 1e7, "field"), 1e4)

    expected = 2.0e-3 * 0.9 ** 3 * (0.5 * history.time) ** 0.25
    assert np.allclose(history.terms["power"], expected, rtol=1e-9, atol=0)


def test_gate_stepping_converges():
    law = table_one()

    coarse = run(law, Stress(0.5, 1.0, None, "gate"), TEN_YEARS, per_decade=20).final()
    fine = run(law, Stress(0.5, 1.0, None, "gate"), TEN_YEARS, per_decade=200).final()

    for name in fine:
        assert coarse[name] == pytest.approx(fine[name], rel=5e-3), name
    assert sum(coarse.values()) == pytest.approx(sum(fine.values()), rel=5e-3)


def test_gate_run_below_field_run():
    law = table_one()

    gate = run(law, Stress(0.5, 1.0, None, "gate"), TEN_YEARS)
    field = run(law, Stress(0.5, 1.0, None, "field"), TEN_YEARS)

    assert gate.total[-1] < field.total[-1]


def test_stress_stops_at_zero_overdrive():
    law = law_from_card(read_card(CASES / "power_stop.toml"))

    history = run(law, Stress(0.1, 1.0, None, "gate"), 1e4)

    assert history.stopped_s is not None
    stop = int(np.searchsorted(history.time, history.stopped_s))
    assert history.time[stop] == history.stopped_s
    for name, values in history.terms.items():
        assert np.all(values[stop:] == values[stop]), name
    assert np.all(history.overdrive[stop + 1:] <= 0)
    assert 0.1 <= history.total[-1] < 0.12


def test_stress_short_of_zero_overdrive():
    law = law_from_card(read_card(CASES / "power_stop.toml"))

    # without feedback the shift at 2e-4 s would be 1 V * 0.1**0.1 * (2e-4)**0.25 = 0.094 V
    history = run(law, Stress(0.1, 1.0, None, "gate"), 2e-4)

    assert history.stopped_s is None
    assert history.total[-1] < 0.1
    assert history.overdrive[-1] > 0


def test_lifetime_inside_interval():
    history = run(power_hand(), Stress(0.9, 1.0, None, "field"), 1e4)

    found = lifetime(history, 5e-3)

    # (5e-3 V / (2e-3 V * 0.9**3))**4
    assert found == pytest.approx(138.30883, rel=1e-6)
    assert not np.any(np.isclose(history.time, found, rtol=1e-3))


def test_lifetime_in_last_interval():
    history = run(power_hand(), Stress(0.9, 1.0, None, "field"), 1e4)

    found = lifetime(history, 0.0145)

    # (0.0145 V / (2e-3 V * 0.9**3))**4
    assert found == pytest.approx(9782.3211, rel=1e-6)
    assert history.time[-2] < found < history.time[-1]


def test_lifetime_at_the_age():
    history = run(power_hand(), Stress(0.9, 1.0, None, "field"), 1e4)

    found = lifetime(history, history.total[-1])

    assert found == pytest.approx(1e4, rel=1e-12)


def test_lifetime_never_reached():
    history = run(power_hand(), Stress(0.9, 1.0, None, "field"), 1e4)

    assert lifetime(history, history.total[-1] * (1 + 1e-9)) is None


def test_lifetime_at_first_point():
    history = run(power_hand(), Stress(0.9, 1.0, None, "field"), 1e4)

    assert lifetime(history, history.total[0]) == history.time[0]
    assert lifetime(history, history.total[0] * 0.5) == history.time[0]
    assert lifetime(history, history.total[0] * (1 + 1e-9)) > history.time[0]


def test_lifetime_after_zero_shift():
    times = np.array([1.0, 10.0, 100.0])
    history = History(times, np.full(3, 0.5), {"power": np.array([0.0, 0.02, 0.04])})

    assert lifetime(history, 0.01) == 10.0


def test_time_grid_ends_at_age():
    grid = time_grid(TEN_YEARS)

    assert grid[-1] == TEN_YEARS
    assert grid[0] == pytest.approx(1e-9, rel=1e-12)
    assert np.all(np.diff(grid) > 0)
    assert np.all(np.diff(np.log10(grid)) <= 1 / 20 + 1e-12)


def test_time_grid_twenty_steps_a_decade():
    grid = time_grid(1e-7, per_decade=20)

    assert len(grid) == 41


def test_time_grid_too_few_steps():
    with pytest.raises(StressError, match="at least 20"):
        time_grid(1e4, per_decade=19)


@pytest.mark.parametrize("end", [1e-9, 1e-10], ids=["at start", "before start"])
def test_time_grid_empty(end):
    with pytest.raises(StressError, match="is empty"):
        time_grid(end, start=1e-9)


def test_time_grid_just_past_start():
    grid = time_grid(1e-9 * (1 + 1e-6), start=1e-9)

    assert len(grid) == 2
    assert grid[-1] == 1e-9 * (1 + 1e-6)
