import math
from pathlib import Path

import pytest

from clockwear.ageing.card import read_card
from clockwear.fit import (FitError, fit_ag, fit_power, fitted_card, prediction, read_data, synthetic_data,
                           write_data)

ROOT = Path(__file__).parent.parent
OVERDRIVES = [0.7, 0.8, 0.9, 1.0, 1.1]
SHIFTS = {"g1", "g2", "p1"}


def table_one():
    return read_card(ROOT / "cards" / "pbti_ag.toml")


def data_file(tmp_path, noise_mv, discharge_noise, seed):
    rows = synthetic_data(table_one(), OVERDRIVES, 3e-6, 1e4, 20, [1e-6, 1e3], 10, noise_mv, discharge_noise, seed)
    path = tmp_path / "data.csv"
    write_data(path, rows)
    return path


def stated(card, name):
    return card.parameters[name] * (1e3 if name in SHIFTS else 1.0)


def test_noise_free_fit_recovers_every_parameter(tmp_path):
    card = table_one()
    data = read_data(data_file(tmp_path, 0.0, 0.0, 0))

    result = fit_ag(data, 0.0, 0.0)

    for name in card.parameters:
        fitted = result.params[name].value
        assert fitted == pytest.approx(stated(card, name), rel=0.01), f"{name} fitted {fitted}"


def test_second_seed_within_three_standard_errors(tmp_path):
    card = table_one()
    data = read_data(data_file(tmp_path, 0.05, 0.003, 2))

    result = fit_ag(data, 0.05, 0.003)

    for name in card.parameters:
        parameter = result.params[name]
        assert parameter.stderr, f"{name} has no standard error"
        distance = (parameter.value - stated(card, name)) / parameter.stderr
        assert abs(distance) <= 3, f"{name} lies {distance:+.2f} standard errors from its stated value"


def test_power_fit_of_a_power_law_recovers_it(tmp_path):
    times = [10 ** (exponent / 4) for exponent in range(-20, 17)]
    total = [("total", overdrive, time, 1.5 * overdrive ** 4.0 * time ** 0.15)
             for overdrive in OVERDRIVES for time in times]
    filler = [(name, 0.7, 1.0, 0.0) for name in ("GD", "EAD", "AT")]
    discharge = [("discharge", 0.0, 1.0, 0.5)]
    path = tmp_path / "power.csv"
    write_data(path, total + filler + discharge)

    result = fit_power(read_data(path), 0.0)

    assert result.params["A"].value == pytest.approx(1.5, rel=1e-3)
    assert result.params["m"].value == pytest.approx(4.0, rel=1e-3)
    assert result.params["n"].value == pytest.approx(0.15, rel=1e-3)


def test_synthetic_data_need_an_ag_card():
    card = read_card(Path(__file__).parent / "cases" / "ageing" / "power_fit.toml")

    with pytest.raises(FitError, match="as-grown-generation"):
        synthetic_data(card, OVERDRIVES, 3e-6, 1e4, 20, [1e-6, 1e3], 10, 0.0, 0.0, 0)


def test_fitted_card_predicts_as_the_stated_one(tmp_path):
    card = table_one()
    result = fit_ag(read_data(data_file(tmp_path, 0.0, 0.0, 0)), 0.0, 0.0)

    fitted = fitted_card(card, "as-grown-generation", result.params)

    for overdrive in (0.3, 0.5):
        own = prediction(card, overdrive, 1e6).total[-1]
        again = prediction(fitted, overdrive, 1e6).total[-1]
        assert again == pytest.approx(own, rel=1e-3)


def test_power_prediction_against_hand_value():
    card = read_card(Path(__file__).parent / "cases" / "ageing" / "power_fit.toml")

    value = prediction(card, 0.3, 1e4).total[-1]

    # 1.5 mV * 0.3^4 * 1e4^0.15 = 1.5e-3 * 0.0081 * 3.98107 = 4.8370e-5 V; the feedback is 0.02% of 0.3 V
    assert value == pytest.approx(4.8370e-5, rel=2e-3)


def test_ten_year_prediction_is_finite():
    history = prediction(table_one(), 0.5, 315576000.0, 0.5, 1e3)

    assert all(math.isfinite(value) for values in history.terms.values() for value in values)
    assert history.terms["GD"][-1] > history.terms["EAD"][-1]


GOOD = "series,overdrive_v,time_s,value\nGD,0.7,1e-5,0.1\nEAD,0.7,1e-5,0.1\nAT,0.7,1e-5,0.1\n" \
       "total,0.7,1e-5,0.3\ndischarge,0,1e-3,0.6\n"


def test_small_data_file_reads(tmp_path):
    path = tmp_path / "data.csv"
    path.write_text(GOOD)

    data = read_data(path)

    assert data["GD"][0.7][1][0] == 0.1


@pytest.mark.parametrize("old, new", [
    ("series,overdrive_v,time_s,value", "series,overdrive,time,value"),
    ("GD,0.7,1e-5,0.1", "GD,0.7,1e-5,zero"),
    ("GD,0.7,1e-5,0.1", "GD,0.7,1e-5"),
    ("GD,0.7,1e-5,0.1", "NOKIT,0.7,1e-5,0.1"),
    ("GD,0.7,1e-5,0.1", "GD,0.7,-1e-5,0.1"),
    ("GD,0.7,1e-5,0.1", "GD,0.7,1e-5,nan"),
    ("discharge,0,1e-3,0.6\n", ""),
])
def test_garbled_data_file_fails(tmp_path, old, new):
    path = tmp_path / "data.csv"
    path.write_text(GOOD.replace(old, new))

    with pytest.raises(FitError):
        read_data(path)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(FitError, match="no stress data"):
        read_data(tmp_path / "absent.csv")
