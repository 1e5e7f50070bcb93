import json
import os
import subprocess
from pathlib import Path

import pytest

from clockwear.age import age_cell, read_cards
from clockwear.ageing.use import read_use
from clockwear.calculator import CellCalculator
from clockwear.config import Config
from clockwear.grid import bound
from clockwear.kitmodels import oxide_thickness_nm
from clockwear.pool import parse_echo

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__nor2_1"
CORNER = "tt_125C_1v80"
# the point of the hand deck: 0.2 ns input slew, 10 fF load
SLEW, LOAD = 0.2, 0.01


def built(path):
    assert path.is_file(), f"{path} is not built; make calculated builds it"
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def config():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return Config(ROOT / "clockwear.toml")


def card_shifts(config):
    """Every nor2_1 device's shift under the test card, read through the card reader."""
    base = config.corner(CORNER)
    cards = read_cards([CASES / "ageing" / "pbti_nfet_fault.toml"])
    devices = age_cell(built(config.states(CORNER, CELL)), read_use(CASES / "ageing" / "hand.toml"), cards,
                       lambda model: oxide_thickness_nm(config.models, base.process, model))
    return {name: entry["dvth_v"] for name, entry in devices.items()}, {name: entry["kind"] for name, entry in
                                                                        devices.items()}


def hand_deck(config, folder):
    """Fall delays in ns of the hand-written deck with its nFET sources, and with them at 0 V."""
    (folder / "hand.sp").write_text((CASES / "nor2_1_nfet_aged_hand.sp").read_text().replace("@models@",
                                                                                           str(config.models)))
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = parse_echo(result.stdout.splitlines(), tag="hand")
    assert found.get("aged") and found.get("fresh"), f"a measure of the hand deck failed: {found}"
    return found["aged"]["delay"] * 1e9, found["fresh"]["delay"] * 1e9


def test_card_gives_the_nfets_their_hand_value(config):
    shifts, kinds = card_shifts(config)

    # 4.3 mV * (0.5 * 1e4 s)^0.25 * 4.148 nm / 1 nm
    for name, kind in kinds.items():
        expected = 4.3e-3 * 5000 ** 0.25 * 4.148 if kind == "nfet" else 0.0
        assert shifts[name] == pytest.approx(expected, rel=1e-3, abs=1e-9), name


def test_pbti_card_ages_the_nor2_1_fall_delay_through_its_nfets(config, tmp_path):
    shifts, _ = card_shifts(config)
    calculator = CellCalculator(built(config.tables(CORNER, CELL)), built(config.differences(CORNER, CELL)),
                                config.shift["finger_spread_v"])
    group = next(index for index, entry in enumerate(calculator.difference["timing"])
                 if entry["related_pin"] == "A")
    calculated = max(calculator.side_value(group, side, "fall", SLEW, LOAD, shifts)["delay"]
                     for side, _ in enumerate(calculator.difference["timing"][group]["sides"]))

    aged, fresh = hand_deck(config, tmp_path)
    limit = bound(aged, config.validation["limit_pct"], config.validation["limit_ps"] * 1e-3)

    # the hand shift must move the delay far past the bound, or the comparison could not tell
    assert aged > 0.04 and aged - fresh > 2 * limit
    assert abs(calculated - aged) <= limit, \
        f"aged nor2_1 fall delay off the hand deck: {calculated * 1e3:.2f} ps against {aged * 1e3:.2f} ps"
