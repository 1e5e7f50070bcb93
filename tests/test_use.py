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
    ('frequency_reason = "a 100 MHz', '# "a 100 MHz', "no frequency_reason; frequency_hz needs a frequency_reason"),
    ("default = 0.5", "default = 1.001", r"\[probability\] default: 1.001 lies outside 0 to 1"),
    ("default = 0.5", "default = -0.001", r"\[probability\] default: -0.001 lies outside 0 to 1"),
    ("default = 0.5", "default = 0.5\nA = 1.001", r"\[probability\] A: 1.001 lies outside 0 to 1"),
    ("default = 0.5", 'default = "half"',
     r"\[probability\] default: expected a number from 0 to 1, not the string 'half'"),
    ("default = 0.5", "default = 0.5\nA = true",
     r"\[probability\] A: expected a number from 0 to 1, not the bool true"),
    ("vdd_v = 1.8", 'vdd_v = 1.8\ncorner = "tt"', "corner: unknown key; the keys are age_s, "),
    ("frequency_hz = 1.0e7", "frequency_hz = 0.0", "frequency_hz: 0.0 Hz is not positive"),
    ("frequency_hz = 1.0e7", 'frequency_hz = "1e7"', "frequency_hz: expected a number of hertz, not the string '1e7'"),
    ("age_s = 315576000", "age_s = 0", "age_s: 0 s is not an age; age_s must be a positive number of seconds"),
    ("age_s = 315576000", "age_s = 1e-9",
     "age_s: 1e-09 s is not longer than the first step of the ageing time grid, 1e-09 s"),
    ("age_s = 315576000", "age_s = { value = 1e4 }", "age_s: expected a number of seconds, not a table"),
    ("age_s = 315576000", 'age_s = "10 years"', "age_s: expected a number of seconds, not the string '10 years'"),
    ("age_s = 315576000\n", "", "no age_s"),
    ("vdd_v = 1.8", "vdd_v = true", "vdd_v: expected a number of volts, not the bool true"),
    ("vdd_v = 1.8", "vdd_v = 0", "vdd_v: 0 V is not positive"),
    ("vdd_v = 1.8", 'vdd_v = "1.8"', "vdd_v: expected a number of volts, not the string '1.8'"),
    ("temperature_c = 125", "temperature_c = inf", "temperature_c: expected a finite number of degrees C, not inf"),
    ("frequency_reason = ", "frequency_reason = 1\n# ", "frequency_reason: expected a string, not 1"),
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

    assert str(raised.value) == (f"{path}: age_s: 1e-10 s is not longer than the first step of the ageing time grid, "
                                 "1e-09 s")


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

    assert str(raised.value) == f"{path}: [probability] A: 1.0000001 lies outside 0 to 1"


def test_name_is_the_stem_and_path_as_given():
    use = read_use(str(YEAR_TEN))

    assert use.name == "year10"
    assert use.where == str(YEAR_TEN)


def test_no_frequency_and_no_shift(tmp_path):
    path = tmp_path / "still.toml"
    path.write_text("temperature_c = 125\nvdd_v = 1.8\nage_s = 1e4\n")

    with pytest.raises(UseError, match="no frequency_hz and no shift_v"):
        read_use(path)


def direct_text(nfet="0.03", device="0.045"):
    return (f"temperature_c = 125\nvdd_v = 1.8\nage_s = 315576000\n\n"
            f"[shift_v]\nnfet = {nfet}\n\n[shift_v.device]\nX3 = {device}\n")


@pytest.mark.parametrize("nfet, device, message", [
    ("-0.001", "0.045", r"\[shift_v\] nfet: -0.001 V is negative; a shift must be 0 V or more"),
    ("0.03", "-0.001", r"\[shift_v.device\] X3: -0.001 V is negative; a shift must be 0 V or more"),
    ('"30 mV"', "0.045", r"\[shift_v\] nfet: expected a number of volts, not the string '30 mV'"),
    ("0.03", "false", r"\[shift_v.device\] X3: expected a number of volts, not the bool false"),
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

    assert str(raised.value) == f"{path}: [shift_v] bjt: unknown key; the keys are device, nfet, pfet"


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

    assert str(raised.value) == f"{path}: temperature_c: expected a finite number of degrees C, not nan"


STILL = "temperature_c = 125\nvdd_v = 1.8\nage_s = 315576000\n"


@pytest.mark.parametrize("text, message", [
    (STILL + 'frequency_hz = 1e7\nfrequency_reason = "round number"\nprobability = 0.5\n',
     "probability: expected a table, not 0.5"),
    (STILL + "shift_v = 0.03\n", "shift_v: expected a table, not 0.03"),
    (STILL + "[shift_v]\nnfet = 0.03\ndevice = 0.045\n", r"\[shift_v\] device: expected a table, not 0.045"),
], ids=["probability", "shift", "device shift"])
def test_bare_number_for_table(tmp_path, text, message):
    path = tmp_path / "bare.toml"
    path.write_text(text)

    with pytest.raises(UseError, match=re.escape(f"{path}: ") + message):
        read_use(path)


def test_empty_frequency_reason(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text(STILL + 'frequency_hz = 1e7\nfrequency_reason = " "\n')

    with pytest.raises(UseError, match=re.escape(f"{path}: frequency_reason: empty")):
        read_use(path)
