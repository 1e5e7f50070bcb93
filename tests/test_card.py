from pathlib import Path

import pytest

from clockwear.ageing.card import CardError, read_card

TABLE_ONE = Path(__file__).parents[1] / "cards" / "pbti_ag.toml"


def variant(tmp_path, old, new):
    text = TABLE_ONE.read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


def test_table_one_card():
    card = read_card(TABLE_ONE)

    assert card.law == "as-grown-generation"
    assert card.device == "nfet"
    assert card.temperature_c == 125.0
    assert card.tox_nm == 1.0
    assert card.parameters["g1"] == pytest.approx(2.75e-3, rel=1e-12)
    assert card.parameters["g2"] == pytest.approx(7.28e-3, rel=1e-12)
    assert card.parameters["p1"] == pytest.approx(0.29e-3, rel=1e-12)
    assert card.parameters["tau"] == pytest.approx(2e-4, rel=1e-12)
    assert card.parameters["m1"] == 5.23


def test_shift_in_volts_is_kept(tmp_path):
    path = variant(tmp_path, 'g1 = { value = 2.75, unit = "mV" }', 'g1 = { value = 2.75e-3, unit = "V" }')

    card = read_card(path)

    assert card.parameters["g1"] == pytest.approx(2.75e-3, rel=1e-12)


def test_tau_in_microseconds(tmp_path):
    path = variant(tmp_path, 'tau = { value = 2e-4, unit = "s" }', 'tau = { value = 200, unit = "us" }')

    card = read_card(path)

    assert card.parameters["tau"] == pytest.approx(2e-4, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ('law = "as-grown-generation"', 'law = "as-grown-generation', "not a readable model card"),
    ('law = "as-grown-generation"', 'law = "nolaw"', "unknown law 'nolaw'"),
    ('beta = { value = 0.13, unit = "1" }\n', "", r"missing \['beta'\]"),
    ('tau = { value = 2e-4, unit = "s" }', "tau = 2e-4", "tau has no unit"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = 2e-4, unit = "mV" }', "tau in 'mV'"),
    ('beta = { value = 0.13, unit = "1" }',
     'beta = { value = 0.13, unit = "1" }\ndelta = { value = 1, unit = "1" }', r"unknown \['delta'\]"),
    ('device = "nfet"', 'device = "bjt"', "not 'bjt'"),
    ("tox_nm = 1.0", "tox_nm = 0.0", "tox_nm must be positive"),
    ("tox_nm = 1.0", "tox_nm = -1.0", "tox_nm must be positive"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = "short", unit = "s" }', "finite number"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = 2e-4, unit = "s", note = "fast" }',
     "exactly value and unit"),
    ('device = "nfet"\n', "", "no device"),
    ('mechanism = "PBTI"', 'mechanism = "PBTI"\nvoltage = 1.8', r"unknown keys \['voltage'\]"),
], ids=["garbled", "unknown law", "missing parameter", "bare number", "wrong unit", "extra parameter",
        "bjt", "zero tox", "negative tox", "text value", "extra field", "no device", "unknown key"])
def test_bad_card(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)

    with pytest.raises(CardError, match=message):
        read_card(path)


def test_smallest_positive_tox(tmp_path):
    path = variant(tmp_path, "tox_nm = 1.0", "tox_nm = 1e-3")

    assert read_card(path).tox_nm == 1e-3


def test_missing_card(tmp_path):
    with pytest.raises(CardError, match="no model card"):
        read_card(tmp_path / "nokit.toml")


@pytest.mark.parametrize("old, new", [
    ('law = "as-grown-generation"', 'law = ["as-grown-generation"]'),
    ('device = "nfet"', "device = 1"),
])
def test_law_or_device_not_a_name(tmp_path, old, new):
    path = variant(tmp_path, old, new)

    with pytest.raises(CardError):
        read_card(path)
