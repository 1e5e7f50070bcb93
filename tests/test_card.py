import re
from pathlib import Path

import pytest

from clockwear.ageing.card import CardError, read_card

TABLE_ONE = Path(__file__).parents[1] / "cards" / "pbti_ag.toml"
CASES = Path(__file__).parent / "cases" / "ageing"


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
    ('law = "as-grown-generation"', 'law = "nolaw"', "law: unknown law 'nolaw'"),
    ('beta = { value = 0.13, unit = "1" }\n', "", r"\[parameters\] beta: missing"),
    ('tau = { value = 2e-4, unit = "s" }', "tau = 2e-4", r"\[parameters\] tau: 0.0002 is not a table"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = 2e-4, unit = "mV" }',
     r"\[parameters\] tau.unit: 'mV' is not allowed; the units are ms, s, us"),
    ('beta = { value = 0.13, unit = "1" }',
     'beta = { value = 0.13, unit = "1" }\ndelta = { value = 1, unit = "1" }',
     r"\[parameters\] delta: not a parameter of law as-grown-generation"),
    ('device = "nfet"', 'device = "bjt"', "device: 'bjt' is not a device type"),
    ("tox_nm = 1.0", "tox_nm = 0.0", "tox_nm: 0.0 lies outside the range, a number above 0"),
    ("tox_nm = 1.0", "tox_nm = -1.0", "tox_nm: -1.0 lies outside the range, a number above 0"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = "short", unit = "s" }',
     r"\[parameters\] tau.value: 'short' is not a number"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = 2e-4, unit = "s", note = "fast" }',
     r"\[parameters\] tau.note: unknown key; the keys here are unit, value"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = 2e-4 }', r"\[parameters\] tau.unit: missing"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { unit = "s" }', r"\[parameters\] tau.value: missing"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = 2e-4, unit = 1 }',
     r"\[parameters\] tau.unit: 1 is not a text"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = true, unit = "s" }',
     r"\[parameters\] tau.value: True is not a number"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = { low = 1 }, unit = "s" }',
     r"\[parameters\] tau.value: \{'low': 1\} is not a number"),
    ('tau = { value = 2e-4, unit = "s" }', 'tau = { value = inf, unit = "s" }',
     r"\[parameters\] tau.value: inf is not a number"),
    ('device = "nfet"\n', "", "device: missing"),
    ('mechanism = "PBTI"', 'mechanism = "PBTI"\nvoltage = 1.8', "voltage: unknown key; the keys here are"),
    ('mechanism = "PBTI"', "mechanism = 1", "mechanism: 1 is not a text"),
    ("temperature_c = 125", 'temperature_c = "125"', "temperature_c: '125' is not a number"),
    ("tox_nm = 1.0", "tox_nm = true", "tox_nm: True is not a number above 0"),
], ids=["garbled", "unknown law", "missing parameter", "bare number", "wrong unit", "extra parameter",
        "bjt", "zero tox", "negative tox", "text value", "extra field", "no unit", "no value", "number unit",
        "bool value", "table value", "infinite value", "no device", "unknown key", "number mechanism",
        "text temperature", "bool tox"])
def test_bad_card(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)

    with pytest.raises(CardError, match=re.escape(f"{path}: ") + message):
        read_card(path)


def test_parameters_not_a_table(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text('law = "power"\ndevice = "nfet"\ntemperature_c = 125\ntox_nm = 1.0\nparameters = 1.0\n')

    with pytest.raises(CardError, match=re.escape(f"{path}: [parameters]: 1.0 is not a table")):
        read_card(path)


def test_negative_time_exponent_names_its_range(tmp_path):
    path = variant(tmp_path, 'n1 = { value = 0.32, unit = "1" }', 'n1 = { value = -0.32, unit = "1" }')

    with pytest.raises(CardError) as raised:
        read_card(path)

    assert str(raised.value) == (f"{path}: [parameters] n1.value: -0.32 lies outside the range, a time exponent "
                                 "above 0")


def test_zero_tau(tmp_path):
    path = variant(tmp_path, 'tau = { value = 2e-4, unit = "s" }', 'tau = { value = 0, unit = "s" }')

    with pytest.raises(CardError) as raised:
        read_card(path)

    assert str(raised.value) == f"{path}: [parameters] tau.value: 0 lies outside the range, a time constant above 0"


# stated apart from the card reader's table, from the role of each parameter in its law
ABOVE_ZERO = {"as-grown-generation": ["n1", "n2", "gamma", "beta", "tau"], "power": ["n"]}
ZERO_OR_ABOVE = {"as-grown-generation": ["g1", "m1", "g2", "m2", "p1", "p2", "B"], "power": ["A", "m"]}
CARD_OF = {"as-grown-generation": TABLE_ONE, "power": CASES / "power_hand.toml"}


def with_value(tmp_path, law, key, value):
    text = CARD_OF[law].read_text()
    line = re.compile(rf"^{key} = {{ value = [^,]+,", re.MULTILINE)
    assert len(line.findall(text)) == 1
    path = tmp_path / f"{key}.toml"
    path.write_text(line.sub(f"{key} = {{ value = {value},", text))
    return path


def role_cases(roles):
    return [(law, key) for law, keys in roles.items() for key in keys]


@pytest.mark.parametrize("law, key", role_cases(ABOVE_ZERO))
def test_time_parameter_above_zero(tmp_path, law, key):
    assert read_card(with_value(tmp_path, law, key, 0.01)).parameters[key] > 0

    for value in (0, -0.01):
        path = with_value(tmp_path, law, key, value)
        with pytest.raises(CardError, match=re.escape(f"{path}: [parameters] {key}.value: {value} lies outside") +
                           r" the range, a time (exponent|constant) above 0$"):
            read_card(path)


@pytest.mark.parametrize("law, key", role_cases(ZERO_OR_ABOVE))
def test_voltage_exponent_and_prefactor_zero_or_above(tmp_path, law, key):
    assert read_card(with_value(tmp_path, law, key, 0)).parameters[key] == 0

    path = with_value(tmp_path, law, key, -0.01)
    with pytest.raises(CardError, match=re.escape(f"{path}: [parameters] {key}.value: -0.01 lies outside the range, ") +
                       r"an? (voltage exponent|overdrive slope|prefactor) at least 0$"):
        read_card(path)


def test_card_with_zero_voltage_exponent():
    card = read_card(CASES / "pbti_nfet_fault.toml")

    assert card.parameters["m"] == 0.0
    assert card.name == "pbti_nfet_fault"


def test_name_is_the_stem_and_path_as_given():
    card = read_card(str(TABLE_ONE))

    assert card.name == "pbti_ag"
    assert card.path == str(TABLE_ONE)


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
