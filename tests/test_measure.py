import pytest

from clockwear.measure import (MeasureError, Thresholds, check_settled, crossing, internal_energy, ramp_time,
                               settled)

VDD = 1.8
HEADER = {"input_threshold_pct_rise": "50.0", "input_threshold_pct_fall": "50.0",
          "output_threshold_pct_rise": "50.0", "output_threshold_pct_fall": "50.0",
          "slew_lower_threshold_pct_rise": "20.0", "slew_upper_threshold_pct_rise": "80.0",
          "slew_lower_threshold_pct_fall": "20.0", "slew_upper_threshold_pct_fall": "80.0",
          "slew_derate_from_library": "1.0"}


@pytest.mark.parametrize("rail, toward", [(VDD, -1.0), (0.0, 1.0)], ids=["rise", "fall"])
def test_settle_limit(rail, toward):
    inside = rail + toward * 0.019 * VDD
    outside = rail + toward * 0.021 * VDD

    assert settled(inside, rail, VDD, 2.0)
    assert not settled(outside, rail, VDD, 2.0)
    check_settled("inside", inside, rail, VDD, 2.0)
    with pytest.raises(MeasureError, match="outside"):
        check_settled("outside", outside, rail, VDD, 2.0)


def test_ramp_time():
    assert ramp_time(0.1227, Thresholds(), "rise") == pytest.approx(0.1227 / 0.6)
    assert ramp_time(0.1227, Thresholds(), "fall") == pytest.approx(0.1227 / 0.6)
    assert ramp_time(0.1227, Thresholds(slew_derate=0.5), "rise") == pytest.approx(0.1227 / 0.6 / 2)


def test_ramp_time_uses_edge_thresholds():
    thresholds = Thresholds(slew_lower_rise=10.0, slew_upper_rise=90.0)

    assert ramp_time(0.1, thresholds, "rise") == pytest.approx(0.1 / 0.8)
    assert ramp_time(0.1, thresholds, "fall") == pytest.approx(0.1 / 0.6)


def test_crossing():
    assert crossing(VDD, 50) == pytest.approx(0.9)


def test_internal_energy_at_one_point():
    # 20 fC at 1.8 V is 36 fJ; the load takes C V^2 = 32.4 fJ and leakage 1 nW for 2 ns
    energy = internal_energy(20e-15, VDD, 10e-15, "rise", 1e-9, 2e-9)

    assert energy == pytest.approx(36e-15 - 32.4e-15 - 2e-18, rel=1e-9)
    assert internal_energy(20e-15, VDD, 10e-15, "fall", 1e-9, 2e-9) == pytest.approx(36e-15 - 2e-18, rel=1e-9)


def test_thresholds_from_header():
    thresholds = Thresholds.from_header(HEADER)

    assert thresholds == Thresholds()


@pytest.mark.parametrize("attribute", ["slew_upper_threshold_pct_fall", "slew_derate_from_library"])
def test_thresholds_header_missing_attribute(attribute):
    header = {name: value for name, value in HEADER.items() if name != attribute}

    with pytest.raises(MeasureError, match=attribute):
        Thresholds.from_header(header)
