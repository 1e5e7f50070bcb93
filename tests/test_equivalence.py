import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from clockwear.config import Config
from clockwear.equivalence import (EquivalenceError, compare, equivalence_decks, equivalence_settings,
                                   run_equivalence, summary_csv)
from clockwear.pool import Pool

ROOT = Path(__file__).parents[1]
CELL = "sky130_fd_sc_hd__nor2_1"
SETTINGS = {"relative_limit": 1e-6, "aged_cell": CELL, "aged_nfet_v": 0.08, "aged_pfet_v": 0.16}


def settings_config(**changes):
    return SimpleNamespace(subset=dict(SETTINGS, **changes), shift={"levels_v": [0.0, 0.08, 0.16]}, cells=[CELL])


# 2e-6 apart must fail and 5e-7 apart must pass, whichever run holds the larger value
@pytest.mark.parametrize("whole, subset, passes", [
    (1.0e-10, 1.000002e-10, False),
    (1.000002e-10, 1.0e-10, False),
    (1.0e-10, 1.0000005e-10, True),
    (1.0000005e-10, 1.0e-10, True),
], ids=["2e-6 subset larger", "2e-6 whole larger", "5e-7 subset larger", "5e-7 whole larger"])
def test_compare_at_the_limit(whole, subset, passes):
    rows, over = compare({"p": {"delay": whole}}, {"p": {"delay": subset}}, 1e-6)

    assert rows[0][4] == pytest.approx(2e-6 if not passes else 5e-7, rel=1e-3)
    assert (over == []) == passes


def test_compare_negative_values_and_zeros():
    rows, over = compare({"p": {"qvpwr": -3.0e-14, "qin": 0.0}}, {"p": {"qvpwr": -3.0e-14, "qin": 0.0}}, 1e-6)

    assert [row[4] for row in rows] == [0.0, 0.0]
    assert over == []


@pytest.mark.parametrize("whole, subset, message", [
    ({"p": {"delay": 1.0}, "q": {"delay": 1.0}}, {"p": {"delay": 1.0}}, r"one run only: \['q'\]"),
    ({"p": {"delay": 1.0}}, {"p": {"delay": 1.0, "slew": 1.0}}, "reports"),
    ({"p": None}, {"p": {"delay": 1.0}}, "failed in the whole library"),
    ({"p": {"delay": 1.0}}, {"p": None}, "failed in the subset"),
    ({}, {}, "no measure"),
], ids=["missing point", "missing measure", "failed whole", "failed subset", "empty"])
def test_compare_refuses(whole, subset, message):
    with pytest.raises(EquivalenceError, match=message):
        compare(whole, subset, 1e-6)


@pytest.mark.parametrize("first, second", [(1e-9, 3e-8), (3e-8, 1e-9)], ids=["larger last", "larger first"])
def test_summary_names_the_largest_difference(first, second):
    rows = [("tt_025C_1v80", "c0_r", "delay", 1.0, 1.0, first), ("tt_025C_1v80", "c1_f", "slew", 1.0, 1.0, second),
            ("tt_100C_1v80", "c0_r", "delay", 1.0, 1.0, 0.0)]

    cpu = {"equivalence_whole_tt_025C_1v80": 20.04, "equivalence_subset_tt_025C_1v80": 12.5,
           "equivalence_whole_tt_100C_1v80": 19.0, "equivalence_subset_tt_100C_1v80": 11.96}

    lines = summary_csv(rows, 1e-6, cpu).splitlines()

    worst = "c0_r,delay" if first > second else "c1_f,slew"
    assert lines[1] == f"tt_025C_1v80,2,2,1e-06,3e-08,{worst},20.0,12.5"
    assert lines[2] == "tt_100C_1v80,1,1,1e-06,0,c0_r,delay,19.0,12.0"


def test_settings_of_the_project():
    assert equivalence_settings(settings_config()) == (1e-6, CELL, {"nfet": 0.08, "pfet": 0.16})


@pytest.mark.parametrize("changes, message", [
    ({"aged_nfet_v": 0.1601}, "outside the shift range"),
    ({"aged_pfet_v": -0.001}, "outside the shift range"),
    ({"aged_cell": "sky130_fd_sc_hd__nokit_1"}, "not a characterised cell"),
], ids=["nfet past the range", "negative pfet", "unknown cell"])
def test_settings_refused(changes, message):
    with pytest.raises(EquivalenceError, match=message):
        equivalence_settings(settings_config(**changes))


def test_no_subset_table_fails():
    config = settings_config()
    config.subset = {}

    with pytest.raises(EquivalenceError, match=r"no \[subset\] table"):
        equivalence_settings(config)


def test_cached_pool_is_refused(tmp_path):
    pool = Pool(tmp_path / "run", cache=tmp_path / "cache", workers=1, progress=False)

    with pytest.raises(EquivalenceError, match="without the cache"):
        run_equivalence(settings_config(), pool, [], [CELL])


@pytest.fixture(scope="module")
def config():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return Config(ROOT / "clockwear.toml")


def test_decks_differ_only_in_the_model_line(config):
    corner = config.corner("tt_125C_1v80")
    for cell in config.cells:
        assert config.arcs(cell).is_file(), f"{config.arcs(cell)} is not built; make equivalence builds it"

    (whole, subset), expected = equivalence_decks(config, corner, config.cells, (CELL, {"nfet": 0.08, "pfet": 0.16}))

    changed = [(first, second) for first, second in zip(whole.text.splitlines(), subset.text.splitlines())
               if first != second]
    assert changed == [(f'.lib "{config.models}" tt', f'.lib "{config.deck_models}" tt')]
    assert len(whole.text.splitlines()) == len(subset.text.splitlines())
    # six cells of eight points, the aged cell's two, and one leakage point each
    assert len(expected) == 6 * 8 + 2 + 7
    # every gate source of the aged cell is set: nor2_1 has two nFETs and two pFETs
    assert sorted(line for line in subset.text.splitlines() if line.startswith("alter @v.xdut_aged.")) == sorted(
        [f"alter @v.xdut_aged.vbti_x{number}[dc] = {volts:.9g}"
         for number, volts in ((0, 0.16), (1, -0.08), (2, 0.16), (3, -0.08))])


def test_decks_without_a_cell_fail(config):
    with pytest.raises(EquivalenceError, match="no cell to sample"):
        equivalence_decks(config, config.corner("tt_025C_1v80"), [])
