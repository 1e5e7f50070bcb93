from pathlib import Path

import pytest

from clockwear.ageing.use import UseError, read_use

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
    ('frequency_reason = "a 100 MHz', '# "a 100 MHz', "needs a frequency_reason"),
    ("default = 0.5", "default = 1.001", "between 0 and 1"),
    ("default = 0.5", "default = -0.001", "between 0 and 1"),
    ("default = 0.5", "default = 0.5\nA = 1.001", "probability of A"),
    ("default = 0.5", 'default = "half"', "between 0 and 1"),
    ("vdd_v = 1.8", "vdd_v = 1.8\ncorner = \"tt\"", r"unknown keys \['corner'\]"),
    ("frequency_hz = 1.0e7", "frequency_hz = 0.0", "frequency_hz must be a positive number"),
    ("age_s = 315576000", "age_s = 0", "age_s must be a positive number"),
    ("age_s = 315576000\n", "", "no age_s"),
    ("vdd_v = 1.8", "vdd_v = 1.8\n[[", "not a readable use profile"),
], ids=["no reason", "above one", "below zero", "pin above one", "text probability", "unknown key",
        "zero frequency", "zero age", "no age", "garbled"])
def test_bad_use(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)

    with pytest.raises(UseError, match=message):
        read_use(path)


def test_no_frequency_and_no_shift(tmp_path):
    path = tmp_path / "still.toml"
    path.write_text("temperature_c = 125\nvdd_v = 1.8\nage_s = 1e4\n")

    with pytest.raises(UseError, match="no frequency_hz and no shift_v"):
        read_use(path)


def direct_text(nfet="0.03", device="0.045"):
    return (f"temperature_c = 125\nvdd_v = 1.8\nage_s = 315576000\n\n"
            f"[shift_v]\nnfet = {nfet}\n\n[shift_v.device]\nX3 = {device}\n")


@pytest.mark.parametrize("nfet, device, message", [
    ("-0.001", "0.045", "shift of nfet"),
    ("0.03", "-0.001", "shift of X3"),
], ids=["type", "device"])
def test_negative_shift(tmp_path, nfet, device, message):
    path = tmp_path / "negative.toml"
    path.write_text(direct_text(nfet, device))

    with pytest.raises(UseError, match=message):
        read_use(path)


def test_shift_and_frequency(tmp_path):
    path = tmp_path / "both.toml"
    path.write_text(direct_text().replace("age_s = 315576000\n", "age_s = 315576000\nfrequency_hz = 1e7\n"))

    with pytest.raises(UseError, match="not both"):
        read_use(path)


def test_zero_shift(tmp_path):
    path = tmp_path / "zero.toml"
    path.write_text(direct_text("0.0", "0.0"))

    use = read_use(path)

    assert use.direct_shift("X3", "nfet") == 0.0


def test_shift_of_unknown_type(tmp_path):
    path = tmp_path / "bjt.toml"
    path.write_text(direct_text().replace("nfet = 0.03", "nfet = 0.03\nbjt = 0.01"))

    with pytest.raises(UseError, match="device types"):
        read_use(path)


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

    with pytest.raises(UseError, match="temperature_c"):
        read_use(path)


STILL = "temperature_c = 125\nvdd_v = 1.8\nage_s = 315576000\n"


@pytest.mark.parametrize("text", [
    STILL + 'frequency_hz = 1e7\nfrequency_reason = "round number"\nprobability = 0.5\n',
    STILL + "shift_v = 0.03\n",
    STILL + "[shift_v]\nnfet = 0.03\ndevice = 0.045\n",
], ids=["probability", "shift", "device shift"])
def test_bare_number_for_table(tmp_path, text):
    path = tmp_path / "bare.toml"
    path.write_text(text)

    with pytest.raises(UseError):
        read_use(path)


def test_empty_frequency_reason(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text(STILL + 'frequency_hz = 1e7\nfrequency_reason = " "\n')

    with pytest.raises(UseError, match="frequency_reason"):
        read_use(path)
