import math
import re
from pathlib import Path

import pytest

from clockwear.ageing.card import read_card
from clockwear.ageing.laws import law_from_card
from clockwear.ageing.stress import Stress, run
from clockwear.ageing.use import FIRST_STEP_S, UseError, read_use

CASES = Path(__file__).parent / "cases" / "ageing"
YEAR_TEN = Path(__file__).parents[1] / "uses" / "year10.toml"


def variant(tmp_path, old, new):
    text = YEAR_TEN.read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


def test_year_ten():
    use = read_use(YEAR_TEN)

    assert use.age_s == 315576000
    assert use.frequency_hz == 1e7
    assert use.default_probability == 0.5
    assert use.temperature_c == 125
    assert use.vdd_v == 1.8
    assert not use.direct
    assert use.input_probability("A") == 0.5


def test_probability_of_one_pin(tmp_path):
    path = variant(tmp_path, "default = 0.5", "default = 0.5\nA = 1.0\nB = 0.0")

    use = read_use(path)

    assert use.input_probability("A") == 1.0
    assert use.input_probability("B") == 0.0
    assert use.input_probability("C") == 0.5


@pytest.mark.parametrize("old, new, message", [
    ('frequency_reason = "a 100 MHz', '# "a 100 MHz', "frequency_reason: missing; a use without shift_v states a stress by frequency_hz"),
    ("default = 0.5", "default = 1.001", r"\[probability\] default: 1.001 lies outside the range, a probability at least 0 and at most 1"),
    ("default = 0.5", "default = -0.001", r"\[probability\] default: -0.001 lies outside the range, a probability at least 0 and at most 1"),
    ("default = 0.5", "default = 0.5\nA = 1.001", r"\[probability\] A: 1.001 lies outside the range, a probability at least 0 and at most 1"),
    ("default = 0.5", 'default = "half"',
     r"\[probability\] default: 'half' is not a probability at least 0 and at most 1"),
    ("default = 0.5", "default = 0.5\nA = true",
     r"\[probability\] A: True is not a probability at least 0 and at most 1"),
    ("vdd_v = 1.8", 'vdd_v = 1.8\ncorner = "tt"', "corner: unknown key; the keys here are age_s, "),
    ("frequency_hz = 1.0e7", "frequency_hz = 0.0", "frequency_hz: 0.0 lies outside the range, a number above 0"),
    ("frequency_hz = 1.0e7", 'frequency_hz = "1e7"', "frequency_hz: '1e7' is not a number above 0"),
    ("age_s = 315576000", "age_s = 0", "age_s: 0 lies outside the range, an age in s above 1e-09"),
    ("age_s = 315576000", "age_s = 1e-9",
     "age_s: 1e-09 lies outside the range, an age in s above 1e-09"),
    ("age_s = 315576000", "age_s = { value = 1e4 }", "age_s: \\{'value': 10000.0\\} is not an age in s"),
    ("age_s = 315576000", 'age_s = "10 years"', "age_s: '10 years' is not an age in s"),
    ("age_s = 315576000\n", "", "age_s: missing"),
    ("vdd_v = 1.8", "vdd_v = true", "vdd_v: True is not a number above 0"),
    ("vdd_v = 1.8", "vdd_v = 0", "vdd_v: 0 lies outside the range, a number above 0"),
    ("vdd_v = 1.8", 'vdd_v = "1.8"', "vdd_v: '1.8' is not a number above 0"),
    ("temperature_c = 125", "temperature_c = inf", "temperature_c: inf is not a number"),
    ("frequency_reason = ", "frequency_reason = 1\n# ", "frequency_reason: 1 is not a text"),
    ("vdd_v = 1.8", "vdd_v = 1.8\n[[", "not a readable use profile"),
], ids=["no reason", "above one", "below zero", "pin above one", "text probability", "bool probability",
        "unknown key", "zero frequency", "text frequency", "zero age", "first grid step", "table age", "text age",
        "no age", "bool supply", "zero supply", "text supply", "infinite temperature", "number reason", "garbled"])
def test_bad_use(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)

    with pytest.raises(UseError, match=re.escape(f"{path}: ") + message):
        read_use(path)


def test_age_below_the_time_grid(tmp_path):
    path = variant(tmp_path, "age_s = 315576000", "age_s = 1e-10")

    with pytest.raises(UseError) as raised:
        read_use(path)

    assert str(raised.value) == f"{path}: age_s: 1e-10 lies outside the range, an age in s above 1e-09"


def test_shortest_age_runs_on_the_time_grid(tmp_path):
    shortest = math.nextafter(FIRST_STEP_S, math.inf)
    path = variant(tmp_path, "age_s = 315576000", f"age_s = {shortest!r}")

    use = read_use(path)

    assert use.age_s == shortest
    history = run(law_from_card(read_card(CASES / "power_hand.toml")), Stress(1.0), use.age_s)
    assert history.time[0] == FIRST_STEP_S
    assert history.time[-1] == shortest
    assert history.total[-1] > 0


def test_first_step_is_the_one_of_the_time_grid():
    assert FIRST_STEP_S == 1e-9
    assert run(law_from_card(read_card(CASES / "power_hand.toml")), Stress(1.0), 1.0).time[0] == FIRST_STEP_S


@pytest.mark.parametrize("value", ["1.0", "0.0"])
def test_probability_at_its_limits(tmp_path, value):
    path = variant(tmp_path, "default = 0.5", f"default = 0.5\nA = {value}")

    assert read_use(path).input_probability("A") == float(value)


def test_probability_just_above_one(tmp_path):
    path = variant(tmp_path, "default = 0.5", "default = 0.5\nA = 1.0000001")

    with pytest.raises(UseError) as raised:
        read_use(path)

    assert str(raised.value) == f"{path}: [probability] A: 1.0000001 lies outside the range, a probability at least 0 and at most 1"


def test_name_is_the_stem_and_path_as_given():
    use = read_use(str(YEAR_TEN))

    assert use.name == "year10"
    assert use.where == str(YEAR_TEN)


def test_no_frequency_and_no_shift(tmp_path):
    path = tmp_path / "still.toml"
    path.write_text("temperature_c = 125\nvdd_v = 1.8\nage_s = 1e4\n")

    with pytest.raises(UseError, match="frequency_hz: missing; a use without shift_v states a stress"):
        read_use(path)


def direct_text(nfet="0.03", device="0.045"):
    return (f"temperature_c = 125\nvdd_v = 1.8\nage_s = 315576000\n\n"
            f"[shift_v]\nnfet = {nfet}\n\n[shift_v.device]\nX3 = {device}\n")


@pytest.mark.parametrize("nfet, device, message", [
    ("-0.001", "0.045", r"\[shift_v\] nfet: -0.001 lies outside the range, a shift in V at least 0"),
    ("0.03", "-0.001", r"\[shift_v.device\] X3: -0.001 lies outside the range, a shift in V at least 0"),
    ('"30 mV"', "0.045", r"\[shift_v\] nfet: '30 mV' is not a shift in V at least 0"),
    ("0.03", "false", r"\[shift_v.device\] X3: False is not a shift in V at least 0"),
], ids=["type", "device", "text type", "bool device"])
def test_bad_shift(tmp_path, nfet, device, message):
    path = tmp_path / "negative.toml"
    path.write_text(direct_text(nfet, device))

    with pytest.raises(UseError, match=re.escape(f"{path}: ") + message):
        read_use(path)


def test_shift_and_frequency(tmp_path):
    path = tmp_path / "both.toml"
    path.write_text(direct_text().replace("age_s = 315576000\n", "age_s = 315576000\nfrequency_hz = 1e7\n"))

    with pytest.raises(UseError, match=re.escape(f"{path}: frequency_hz: a use states shifts or a stress, not both")):
        read_use(path)


def test_shift_and_frequency_reason(tmp_path):
    path = tmp_path / "both.toml"
    path.write_text(direct_text().replace("age_s = 315576000\n", 'age_s = 315576000\nfrequency_reason = "none"\n'))

    with pytest.raises(UseError, match="frequency_reason: a use states shifts or a stress, not both"):
        read_use(path)


def test_zero_shift(tmp_path):
    path = tmp_path / "zero.toml"
    path.write_text(direct_text("0.0", "0.0"))

    use = read_use(path)

    assert use.direct_shift("X3", "nfet") == 0.0


def test_shift_of_unknown_type(tmp_path):
    path = tmp_path / "bjt.toml"
    path.write_text(direct_text().replace("nfet = 0.03", "nfet = 0.03\nbjt = 0.01"))

    with pytest.raises(UseError) as raised:
        read_use(path)

    assert str(raised.value) == f"{path}: [shift_v] bjt: unknown key; the keys here are device, nfet, pfet"


def test_direct_shift():
    use = read_use(CASES / "direct.toml")

    assert use.direct
    assert use.frequency_hz is None
    assert use.direct_shift("X3", "nfet") == 0.045
    assert use.direct_shift("X1", "nfet") == 0.03
    assert use.direct_shift("X0", "pfet") == 0.0


def test_missing_use(tmp_path):
    with pytest.raises(UseError, match="no use profile"):
        read_use(tmp_path / "nokit.toml")


def test_temperature_not_a_number(tmp_path):
    path = variant(tmp_path, "temperature_c = 125", "temperature_c = nan")

    with pytest.raises(UseError) as raised:
        read_use(path)

    assert str(raised.value) == f"{path}: temperature_c: nan is not a number"


STILL = "temperature_c = 125\nvdd_v = 1.8\nage_s = 315576000\n"


@pytest.mark.parametrize("text, message", [
    (STILL + 'frequency_hz = 1e7\nfrequency_reason = "round number"\nprobability = 0.5\n',
     r"\[probability\]: 0.5 is not a table"),
    (STILL + "shift_v = 0.03\n", r"\[shift_v\]: 0.03 is not a table"),
    (STILL + "[shift_v]\nnfet = 0.03\ndevice = 0.045\n", r"\[shift_v.device\]: 0.045 is not a table"),
], ids=["probability", "shift", "device shift"])
def test_bare_number_for_table(tmp_path, text, message):
    path = tmp_path / "bare.toml"
    path.write_text(text)

    with pytest.raises(UseError, match=re.escape(f"{path}: ") + message):
        read_use(path)


def test_empty_frequency_reason(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text(STILL + 'frequency_hz = 1e7\nfrequency_reason = " "\n')

    with pytest.raises(UseError, match=re.escape(f"{path}: frequency_reason: ' ' is not a text")):
        read_use(path)
