import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from clockwear.config import Config
from clockwear.netlist import parse_subckts
from clockwear.pool import Pool, SimulationError, parse_echo
from clockwear.ring.loop import Run, closed_loop, gate, ring_deck, ring_periods, stop_ns
from clockwear.ring.model import Ring, RingError

ROOT = Path(__file__).parents[1]
CELL = "sky130_fd_sc_hd__nor2_1"
BUFFER = "sky130_fd_sc_hd__clkinv_8"
CORNER = "tt_125C_1v80"
SETTINGS = {"settle_periods": 3, "measured_periods": 10, "stop_margin": 1.15, "stopped_periods": 2.3,
            "spread_limit_pct": 0.1, "print_divider": 200}
# a sizing guess above the period of the 3-stage ring, so that the first run holds its crossings
GUESS_NS = 1.5


def short_ring(**changes):
    ring = Ring(profile="short", cell=CELL, stages=3, enable_pin="A", ring_pin="B", output_pin="Y", run_level=0,
                wire_pf=0.001, buffer=BUFFER, buffer_pin="A", buffer_output="Y", buffer_load_pf=0.005,
                corner=CORNER)
    return replace(ring, **changes)


@pytest.fixture(scope="module")
def config():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    config = Config(ROOT / "clockwear.toml")
    subset = config.model_subset / "subset.json"
    assert subset.is_file(), f"{subset} is not built; make models builds it"
    for cell in (CELL, BUFFER):
        path = config.source_netlist(CORNER, cell)
        assert path.is_file(), f"{path} is not built; make differences builds it"
    return config


def kinds(config, cell):
    subckt = parse_subckts(config.source_netlist(CORNER, cell).read_text(), only=cell)[cell]
    return {device.name: device.kind for device in subckt.devices}


def shifts(config, ring, volts=lambda instance, device, kind: 0.0):
    return {instance: {device: volts(instance, device, kind)
                       for device, kind in kinds(config, BUFFER if instance == "buffer" else CELL).items()}
            for instance in ring.instances}


def pfets_at(instance, device, kind):
    return 0.1 if kind == "pfet" else 0.0


# gate

@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)],
                         ids=["9.9% above", "10.1% above", "9.9% below", "10.1% below"])
def test_gate_just_inside_and_past_the_limit(factor, passed):
    error_pct, within = gate(2.0 * factor, 2.0, 10.0)

    assert error_pct == pytest.approx((factor - 1) * 100)
    assert within is passed


@pytest.mark.parametrize("predicted, closed", [(2.0, 0.0), (2.0, float("nan")), (-1.0, 2.0)])
def test_gate_refuses_a_period_that_is_not_positive(predicted, closed):
    with pytest.raises(RingError, match="not a positive number"):
        gate(predicted, closed, 10.0)


# results

def results(periods_ns, last_ns, label="fresh"):
    periods = {f"period{number}": value * 1e-9 for number, value in enumerate(periods_ns, start=1)}
    return {f"periods.{label}": periods, f"last.{label}": {"time": last_ns * 1e-9}}


def synthetic(periods_ns, last_ns=None, predicted_ns=2.0):
    ring = short_ring()
    run = Run("fresh", {}, predicted_ns)
    last = stop_ns(predicted_ns, SETTINGS) - 0.5 * predicted_ns if last_ns is None else last_ns
    return ring_periods(ring, [run], results(periods_ns, last), SETTINGS)["fresh"]


def test_period_is_the_mean_of_the_measured_periods():
    found = synthetic([2.0, 2.001] * 5)

    assert found["period_ns"] == pytest.approx(2.0005)
    assert found["spread_pct"] == pytest.approx(0.001 / 2.0005 * 100)


# one period off by just more or less than the limit, as the first or the last, above or below the others
@pytest.mark.parametrize("place", [0, 9])
@pytest.mark.parametrize("step", [1.0, -1.0])
@pytest.mark.parametrize("size, settled", [(0.00102, False), (0.00099, True)])
def test_spread_just_past_the_limit(place, step, size, settled):
    periods = [2.0] * 10
    periods[place] = 2.0 * (1 + step * size)

    if settled:
        assert synthetic(periods)["spread_pct"] < 0.1
    else:
        with pytest.raises(RingError, match=r"ring short, run fresh: not settled, .* more than 0.1%"):
            synthetic(periods)


def test_stopped_just_before_the_window():
    window_start = stop_ns(2.0, SETTINGS) - 2.3 * 2.0

    assert synthetic([2.0] * 10, last_ns=window_start + 0.001)["last_ns"] == pytest.approx(window_start + 0.001)
    with pytest.raises(RingError, match="ring short, run fresh: stopped, with the last 50% crossing"):
        synthetic([2.0] * 10, last_ns=window_start - 0.001)


def test_no_crossing_at_all_is_stopped():
    found = results([2.0] * 10, 30.0)
    found["last.fresh"] = None

    with pytest.raises(RingError, match="run fresh: stopped, with no 50% crossing"):
        ring_periods(short_ring(), [Run("fresh", {}, 2.0)], found, SETTINGS)


def missing_crossing(found):
    found["periods.fresh"] = None


def missing_period(found):
    del found["periods.fresh"]["period7"]


def not_a_number(found):
    found["periods.fresh"]["period3"] = float("nan")


def negative_period(found):
    found["periods.fresh"]["period1"] = -2e-9


def missing_point(found):
    del found["last.fresh"]


def garbled_last(found):
    found["last.fresh"] = {"when": 3e-8}


@pytest.mark.parametrize("spoil, message", [
    (missing_crossing, "a rising crossing from 4 to 14 is missing"),
    (missing_period, r"periods \[.*\] against"),
    (not_a_number, "period3 is nan, not a positive time"),
    (negative_period, "period1 is -2e-09, not a positive time"),
    (missing_point, "no result last.fresh"),
    (garbled_last, "garbled last crossing"),
], ids=["crossing missing", "period missing", "not a number", "negative", "point missing", "garbled last"])
def test_missing_or_garbled_result_fails(spoil, message):
    found = results([2.0] * 10, 30.0)
    spoil(found)

    with pytest.raises(RingError, match=f"ring short, run fresh: {message}"):
        ring_periods(short_ring(), [Run("fresh", {}, 2.0)], found, SETTINGS)


def test_garbled_result_line_fails():
    line = "point periods.fresh period1=8.37922E-1O period2=8.37922E-10"

    with pytest.raises(SimulationError, match="period1 is '8.37922E-1O'"):
        parse_echo([line])


def test_settings_without_a_key_fail():
    settings = {key: value for key, value in SETTINGS.items() if key != "stopped_periods"}

    with pytest.raises(RingError, match=r"lack \['stopped_periods'\]"):
        ring_periods(short_ring(), [Run("fresh", {}, 2.0)], results([2.0] * 10, 30.0), settings)


def test_settings_with_a_fraction_of_a_period_fail():
    with pytest.raises(RingError, match="settle_periods is 3.5, not a whole number"):
        ring_periods(short_ring(), [Run("fresh", {}, 2.0)], results([2.0] * 10, 30.0),
                     dict(SETTINGS, settle_periods=3.5))


# deck

def alters(block):
    return {match[0]: float(match[1]) for match in re.findall(r"^alter (@\S+) = (\S+)$", block, re.MULTILINE)}


def test_deck_alters_every_source_to_its_own_value(config):
    ring = short_ring()
    nor2 = kinds(config, CELL)
    first = {"stage1": {"X0": 0.011, "X1": 0.012, "X2": 0.013, "X3": 0.014},
             "stage2": {"X0": 0.021, "X1": 0.022, "X2": 0.023, "X3": 0.024}}
    second = {"stage1": first["stage2"], "stage2": first["stage1"]}

    def stated(table):
        return lambda instance, device, kind: table.get(instance, {}).get(device, 0.0)

    runs = [Run("first", shifts(config, ring, stated(first)), 1.0),
            Run("second", shifts(config, ring, stated(second)), 1.1)]
    deck, expected = ring_deck(config, ring, runs, 1.0, SETTINGS)
    blocks = deck.text.split(".control")[1].split("destroy all")

    sign = {"nfet": -1.0, "pfet": 1.0}
    for block, table in zip(blocks, (first, second)):
        assert alters(block) == {f"@v.x{instance}.vbti_{device.lower()}[dc]": pytest.approx(sign[nor2[device]] * volts)
                                 for instance, devices in table.items() for device, volts in devices.items()}
    assert "alter" not in blocks[2]
    assert expected == ["periods.first", "last.first", "periods.second", "last.second"]
    assert re.findall(r"^tran (\S+) (\S+)$", deck.text, re.MULTILINE) == [("0.005n", "16.1n"), ("0.005n", "17.71n")]


def test_deck_nets_levels_and_loads(config):
    ring = short_ring()

    deck, _ = ring_deck(config, ring, [Run("fresh", shifts(config, ring), 1.0)], 1.0, SETTINGS)
    lines = deck.text.splitlines()

    assert lines[0].startswith("* clockwear closed-loop ring short")
    assert "xstage1 ENB ring_out VGND VNB VPB VPWR ring1 sky130_fd_sc_hd__nor2_1" in lines
    assert "xstage3 ENB ring2 VGND VNB VPB VPWR ring_out sky130_fd_sc_hd__nor2_1" in lines
    assert "xbuffer ring_out VGND VNB VPB VPWR buffer_out sky130_fd_sc_hd__clkinv_8" in lines
    assert ".ic v(ring1)=0 v(ring2)=1.8 v(ring_out)=0" in lines
    assert {"c_ring1 ring1 0 0.001p", "c_ring2 ring2 0 0.001p", "c_ring_out ring_out 0 0.001p",
            "c_buffer_out buffer_out 0 0.005p", "venb ENB 0 0"} <= set(lines)
    assert f'.include "{config.source_netlist(CORNER, CELL).resolve()}"' in lines
    assert "meas tran period1 trig v(ring_out) val=0.9 rise=4 targ v(ring_out) val=0.9 rise=5" in lines
    assert "meas tran period10 trig v(ring_out) val=0.9 rise=13 targ v(ring_out) val=0.9 rise=14" in lines
    assert "meas tran last when v(ring_out)=0.9 cross=last" in lines


def test_deck_refuses_shifts_of_another_cell(config):
    ring = short_ring()
    stated = shifts(config, ring)
    stated["stage2"] = dict(stated["stage2"], X9=0.01)

    with pytest.raises(RingError, match=r"run aged: stage2 has shifts for .*'X9'"):
        ring_deck(config, ring, [Run("aged", stated, 1.0)], 1.0, SETTINGS)


@pytest.mark.parametrize("changes, runs, message", [
    ({}, [Run("aged", {}, 1.0), Run("aged", {}, 1.1)], r"runs \['aged'\] are given twice"),
    ({"stages": 4}, [Run("fresh", {}, 1.0)], "4 stages, and a ring needs an odd number"),
], ids=["label twice", "even stages"])
def test_deck_refuses_a_profile_it_cannot_run(config, changes, runs, message):
    with pytest.raises(RingError, match=message):
        ring_deck(config, short_ring(**changes), runs, 1.0, SETTINGS)


def test_deck_without_a_sources_netlist_fails(tmp_path):
    config = Config(ROOT / "clockwear.toml")
    config.build = tmp_path
    ring = short_ring()

    with pytest.raises(RingError, match=f"no sources netlist {tmp_path}/sources/{CORNER}/{CELL}.spice"):
        ring_deck(config, ring, [Run("fresh", {}, 1.0)], 1.0, SETTINGS)


# closed loop

@pytest.fixture(scope="module")
def first_run(config, tmp_path_factory):
    ring = short_ring()
    runs = [Run("fresh", shifts(config, ring), GUESS_NS), Run("pfets", shifts(config, ring, pfets_at), GUESS_NS)]
    pool = Pool(tmp_path_factory.mktemp("first") / "run", workers=1, progress=False)
    return closed_loop(config, pool, ring, runs, GUESS_NS, SETTINGS)


def test_pfet_shift_slows_the_ring(first_run):
    # the alter must reach the sources inside every instance, or both rings would run alike
    assert first_run["pfets"]["period_ns"] > 1.01 * first_run["fresh"]["period_ns"]


def test_ring_slower_than_predicted_passes_the_gate(config, first_run, tmp_path):
    ring = short_ring()
    predicted = {label: 0.92 * found["period_ns"] for label, found in first_run.items()}
    runs = [Run("fresh", shifts(config, ring), predicted["fresh"]),
            Run("pfets", shifts(config, ring, pfets_at), predicted["pfets"])]
    pool = Pool(tmp_path / "run", workers=1, progress=False)

    found = closed_loop(config, pool, ring, runs, predicted["fresh"], SETTINGS)

    for label, period in predicted.items():
        error_pct, passed = gate(period, found[label]["period_ns"], 10.0)
        assert passed, f"{label}: {error_pct:.3f}%"
        assert error_pct == pytest.approx(-8.0, abs=0.1)


def test_ring_with_the_enable_at_its_controlling_level_is_stopped(config, tmp_path):
    ring = short_ring(run_level=1)
    pool = Pool(tmp_path / "run", workers=1, progress=False)

    with pytest.raises(RingError, match="ring short, run fresh: stopped"):
        closed_loop(config, pool, ring, [Run("fresh", shifts(config, ring), GUESS_NS)], GUESS_NS, SETTINGS)
