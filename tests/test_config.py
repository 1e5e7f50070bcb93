from pathlib import Path

import pytest

from clockwear.config import Config, ConfigError, named_operating

CASE = Path(__file__).parent / "cases" / "clockwear.toml"


def copy_case(tmp_path, old=None, new=None):
    text = CASE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "clockwear.toml"
    path.write_text(text)
    return path


def test_case_loads(tmp_path):
    config = Config(copy_case(tmp_path))

    assert config.cells == ["sky130_fd_sc_hd__nor2_1"]
    assert config.corner("tt_025C_1v80").vdd == 1.8
    assert config.build == tmp_path / "build"


def test_missing_file(tmp_path):
    missing = tmp_path / "absent.toml"

    with pytest.raises(ConfigError, match="absent.toml"):
        Config(missing)


def test_characterised_cell_not_extracted(tmp_path):
    path = copy_case(tmp_path, 'characterised = ["sky130_fd_sc_hd__nor2_1"]',
                     'characterised = ["sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__a21oi_2"]')

    with pytest.raises(ConfigError, match="a21oi_2"):
        Config(path)


def test_unknown_corner(tmp_path):
    config = Config(copy_case(tmp_path))

    with pytest.raises(ConfigError, match="ff_nokit"):
        config.corner("ff_nokit")


AGED = """
[[corner]]
name = "tt_125C_1v80"
process = "tt"
vdd = 1.8
temp = 125
kit_corner = "tt_100C_1v80"
characterise = false

[[aged]]
name = "tt_125C_1v80_year10"
base = "tt_125C_1v80"
use = "uses/year10.toml"
"""


def with_aged(tmp_path, text=AGED):
    path = copy_case(tmp_path)
    path.write_text(path.read_text() + text)
    return path


def test_states_only_corner_is_not_characterised(tmp_path):
    config = Config(with_aged(tmp_path))

    assert [corner.name for corner in config.corners] == ["tt_025C_1v80", "tt_125C_1v80"]
    assert [corner.name for corner in config.characterised_corners] == ["tt_025C_1v80"]
    assert config.aged_corner("tt_125C_1v80_year10").use == "uses/year10.toml"
    assert config.shifts("tt_125C_1v80_year10", "x") == tmp_path / "build" / "shifts" / "tt_125C_1v80_year10" / "x.json"


def test_aged_corner_on_unknown_base(tmp_path):
    path = with_aged(tmp_path, AGED.replace('base = "tt_125C_1v80"', 'base = "ff_nokit"'))

    with pytest.raises(ConfigError, match="ff_nokit"):
        Config(path)


def test_aged_corner_named_as_a_fresh_one(tmp_path):
    path = with_aged(tmp_path, AGED.replace('name = "tt_125C_1v80_year10"', 'name = "tt_025C_1v80"'))

    with pytest.raises(ConfigError, match="used twice"):
        Config(path)


def test_unknown_aged_corner(tmp_path):
    config = Config(with_aged(tmp_path))

    with pytest.raises(ConfigError, match="nokit"):
        config.aged_corner("tt_125C_1v80_nokit")


def test_125c_corner_takes_the_grid_of_100c(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    config = Config(Path(__file__).parent.parent / "clockwear.toml")
    corner = config.corner("tt_125C_1v80")

    assert corner.characterise and corner.temp == 125
    assert corner.kit_corner == "tt_100C_1v80"
    assert config.kit_path("liberty", corner=corner.kit_corner) == Path(
        "/nokit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib")


def test_left_out_cell_is_listed_per_corner(tmp_path):
    path = copy_case(tmp_path, 'kit_corner = "tt_025C_1v80"\n',
                     'kit_corner = "tt_025C_1v80"\nleft_out = ["sky130_fd_sc_hd__nor2_1"]\n')

    assert Config(path).corner("tt_025C_1v80").left_out == ["sky130_fd_sc_hd__nor2_1"]


def test_left_out_cell_must_be_characterised(tmp_path):
    path = copy_case(tmp_path, 'kit_corner = "tt_025C_1v80"\n',
                     'kit_corner = "tt_025C_1v80"\nleft_out = ["sky130_fd_sc_hd__nokit_1"]\n')

    with pytest.raises(ConfigError, match="nokit_1"):
        Config(path)


def test_a_base_corner_screens_at_the_base_bound(tmp_path):
    config = Config(with_aged(tmp_path))

    assert config.screen_limits("tt_125C_1v80") == (3.0, 1.2)
    assert config.screen_limits("tt_025C_1v80") == (5.0, 2.0)
    with pytest.raises(ConfigError, match="tt_125C_1v80_year10"):
        config.screen_limits("tt_125C_1v80_year10")


def test_the_base_bound_follows_the_configuration(tmp_path):
    path = with_aged(tmp_path)
    path.write_text(path.read_text().replace("base_limit_pct = 3.0", "base_limit_pct = 2.5"))

    assert Config(path).screen_limits("tt_125C_1v80") == (2.5, 1.2)


@pytest.mark.parametrize("line", ["", "base_limit_pct = \"3%\"", "base_limit_pct = 0.0", "base_limit_pct = -3.0",
                                  "base_limit_pct = true"])
def test_a_missing_or_garbled_base_bound_fails(tmp_path, line):
    path = copy_case(tmp_path, "base_limit_pct = 3.0\n", f"{line}\n")

    with pytest.raises(ConfigError, match="base_limit_pct"):
        Config(path)


def test_a_missing_base_floor_fails(tmp_path):
    path = copy_case(tmp_path, "base_limit_ps = 1.2\n", "")

    with pytest.raises(ConfigError, match="base_limit_ps"):
        Config(path)


@pytest.mark.parametrize("old, new", [("base_limit_ps = 1.2", "base_limit_ps = 2.5"),
                                      ("base_limit_ps = 1.2", "base_limit_ps = 2.0"),
                                      ("base_limit_pct = 3.0", "base_limit_pct = 5.0")])
def test_a_base_bound_that_leaves_no_share_fails(tmp_path, old, new):
    path = copy_case(tmp_path, old, new)

    with pytest.raises(ConfigError, match="leaves no share"):
        Config(path)


def test_deck_options_carry_gmin(tmp_path):
    config = Config(copy_case(tmp_path))

    assert config.deck_options() == "klu method=gear reltol=1e-3 gmin=1e-18"
    assert config.deck_options(1e-21) == "klu method=gear reltol=1e-3 gmin=1e-21"


@pytest.mark.parametrize("old, new, message", [
    ("gmin = 1e-18\n", "", r"\[measure\] gmin: missing"),
    ("gmin = 1e-18\n", "gmin = 0.0\n", r"\[measure\] gmin: 0.0 lies outside the range, a number above 0"),
    ("gmin = 1e-18\n", "gmin = -1e-18\n", r"\[measure\] gmin: -1e-18 lies outside"),
    ("gmin = 1e-18\n", 'gmin = "1e-18"\n', r"\[measure\] gmin: '1e-18' is not a number above 0"),
    ('options = "klu method=gear reltol=1e-3"', 'options = "klu method=gear reltol=1e-3 GMIN=1e-12"',
     "options sets gmin"),
], ids=["missing", "zero", "negative", "text", "twice"])
def test_gmin_refused(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=message):
        Config(copy_case(tmp_path, old, new))


def test_signoff_simulates_at_the_decks_gmin():
    import tomllib

    root = Path(__file__).parents[1]
    config = Config(root / "clockwear.toml")
    with open(root / "signoff" / "sky130hd.toml", "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"].split()

    assert f"gmin={config.measure['gmin']:g}" in options


ROOT = Path(__file__).parents[1]


def copy_project(tmp_path, old, new):
    """The project's own configuration with one edit, which must be found once."""
    text = (ROOT / "clockwear.toml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "clockwear.toml"
    path.write_text(text.replace(old, new))
    return path


def test_the_project_configuration_loads():
    config = Config(ROOT / "clockwear.toml")

    assert config.grid["probe_rounds"] == 3
    assert [aged.name for aged in config.aged] == ["tt_125C_1v80_day1", "tt_125C_1v80_year1", "tt_125C_1v80_year10"]


@pytest.mark.parametrize("old, new, message", [
    ('cards = ["cards/pbti_ag.toml"]', 'card = ["cards/pbti_ag.toml"]', r"\[ageing\] card: unknown key"),
    ("[kit]\n", "colour = 1\n[kit]\n", "colour: unknown key; the keys here are aged, ageing"),
    ("[kit]\n", "[kits]\nlibrary = 1\n[kit]\n", "kits: unknown key"),
    ('library = "sky130_fd_sc_hd"\n', 'library = "sky130_fd_sc_hd"\nlibary = "x"\n', r"\[kit\] libary: unknown key"),
    ('dir = "build"\n', 'dir = "build"\nfolder = "b"\n', r"\[build\] folder: unknown key"),
    ("[cells]\n", "[cells]\nfresh = []\n", r"\[cells\] fresh: unknown key"),
    ("probe_rounds = 3\n", "probe_rounds = 3\nprobe_round = 1\n", r"\[grid\] probe_round: unknown key"),
    ("workers = 0\n", "workers = 0\nthreads = 2\n", r"\[pool\] threads: unknown key"),
    ("settle_pct = 2.0\n", "settle_pct = 2.0\nsettle = 2.0\n", r"\[measure\] settle: unknown key"),
    ("finger_spread_v = 0.01\n", "finger_spread_v = 0.01\nfinger_spread = 0.01\n",
     r"\[shift\] finger_spread: unknown key"),
    ('kit_corner = "tt_025C_1v80"\n', 'kit_corner = "tt_025C_1v80"\ncorner = "x"\n',
     r'\[\[corner\]\] "tt_025C_1v80" corner: unknown key'),
    ('use = "uses/day1.toml"\n', 'use = "uses/day1.toml"\nuses = "x"\n',
     r'\[\[aged\]\] "tt_125C_1v80_day1" uses: unknown key'),
    ("sky130_use = { corner", "sky130_use = { age = 1, corner", r"\[fit.sky130_use\] age: unknown key"),
    ("floor_pw = 0.002\n", "floor_pw = 0.002\nfloor = 1\n", r"\[leakage\] floor: unknown key"),
    ("aged_cell = ", "cell = 1\naged_cell = ", r"\[subset\] cell: unknown key"),
    ("\nlimit_ps = 2.0\n", "\nlimit_ps = 2.0\nlimit = 2.0\n", r"\[validation\] limit: unknown key"),
], ids=["ageing card", "top key", "top table", "kit", "build", "cells", "grid", "pool", "measure", "shift", "corner",
        "aged", "fit inline", "leakage", "subset", "validation"])
def test_unknown_keys_are_refused(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=rf"clockwear.toml: {message}"):
        Config(copy_project(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("workers = 0\n", 'workers = "2"\n', r"\[pool\] workers: '2' is not an integer at least 0"),
    ("workers = 0\n", "workers = -1\n", r"\[pool\] workers: -1 lies outside the range, an integer at least 0"),
    ("probe_rounds = 3\n", 'probe_rounds = "3"\n', r"\[grid\] probe_rounds: '3' is not an integer at least 1"),
    ("probe_rounds = 3\n", "probe_rounds = 0\n", r"\[grid\] probe_rounds: 0 lies outside the range"),
    ("probe_rounds = 3\n", "probe_rounds = 3.0\n", r"\[grid\] probe_rounds: 3.0 is not an integer"),
    ("points_per_deck = 1200\n", "points_per_deck = 0\n", r"\[pool\] points_per_deck: 0 lies outside the range"),
    ("vdd = 1.8\ntemp = 25\n", "vdd = true\ntemp = 25\n", r'\[\[corner\]\] "tt_025C_1v80" vdd: True is not a number above 0'),
    ("print_fraction = 0.004\n", "print_fraction = 1.0\n", r"\[measure\] print_fraction: 1.0 lies outside"),
    ("levels_v = [0.0, 0.08, 0.16]", "levels_v = [0.0, 0.08]", r"\[shift\] levels_v: 2 entries where 3"),
    ("extra_slew_ns = [1.075]", "extra_slew_ns = [1.075, -1.0]", r"\[grid\] extra_slew_ns\[1\]: -1.0 lies outside"),
    ("sky130_fd_sc_hd__nor2_1 = { A = [0.0377818]", "sky130_fd_sc_hd__nor2_1 = { A = [0.0]",
     r"\[shift.added_loads\] sky130_fd_sc_hd__nor2_1.A\[0\]: 0.0 lies outside"),
    ("sky130_fd_sc_hd__nor2_1 = { A = [0.0377818]", "sky130_fd_sc_hd__nor2_2 = { A = [0.0377818]",
     r"\[shift.added_loads\] sky130_fd_sc_hd__nor2_2: not a configured cell"),
    ('extracted = [\n  "sky130_fd_sc_hd__nor2_1",', 'extracted = [\n  "sky130_fd_sc_hd__nor2_1",\n  "sky130_fd_sc_hd__nor2_1",',
     r"\[cells\] extracted: \['sky130_fd_sc_hd__nor2_1'\] named twice"),
    ("[pool]\nworkers = 0\npoints_per_deck = 1200\n", "", r"\[pool\]: missing"),
    ("relative_limit_pct = 1.0\n", "relative_limit_pct = 0\n", r"\[leakage\] relative_limit_pct: 0 lies outside"),
    ("floor_pw = 0.002\n", 'floor_pw = "0.01"\n', r"\[leakage\] floor_pw: '0.01' is not a number above 0"),
    ("reference_gmin = 1e-21\n", "reference_gmin = true\n", r"\[leakage\] reference_gmin: True is not a number"),
    ("[leakage]\nreference_gmin = 1e-21\nrelative_limit_pct = 1.0\nfloor_pw = 0.002\n", "", r"\[leakage\]: missing"),
    ("relative_limit = 1e-6\n", "", r"\[subset\] relative_limit: missing"),
    ("relative_limit = 1e-6\n", "relative_limit = true\n", r"\[subset\] relative_limit: True is not a number"),
    ("relative_limit = 1e-6\n", 'relative_limit = "1e-6"\n', r"\[subset\] relative_limit: '1e-6' is not"),
    ("relative_limit = 1e-6\n", "relative_limit = 0\n", r"\[subset\] relative_limit: 0 lies outside the range, a "
                                                         "number above 0 and below 1"),
], ids=["workers text", "workers negative", "rounds text", "rounds zero", "rounds float", "points zero", "vdd bool",
        "print fraction", "levels", "extra slew", "added load", "added load cell", "cell twice", "no pool",
        "leakage zero", "leakage text", "leakage bool", "no leakage", "subset missing", "subset bool", "subset text",
        "subset zero"])
def test_values_of_the_wrong_type_or_range_are_refused(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=rf"clockwear.toml: {message}"):
        Config(copy_project(tmp_path, old, new))


def test_one_probe_round_is_enough(tmp_path):
    assert Config(copy_project(tmp_path, "probe_rounds = 3\n", "probe_rounds = 1\n")).grid["probe_rounds"] == 1


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 1.8\ntemp = 25\n", "vdd = 1.8\ntemp = 85\n", "corner tt_025C_1v80 states temp 25 in its name, and its "
                                                         "keys give 85"),
    ("vdd = 1.8\ntemp = 25\n", "vdd = 1.6\ntemp = 25\n", "corner tt_025C_1v80 states vdd 1.8 in its name, and its "
                                                         "keys give 1.6"),
    ('name = "tt_025C_1v80"\nprocess = "tt"', 'name = "tt_025C_1v80"\nprocess = "ff"',
     "states process tt in its name, and its keys give ff"),
    ('name = "tt_125C_1v80_year10"', 'name = "tt_100C_1v80_year10"',
     "corner tt_100C_1v80_year10 states temp 100 in its name, and its keys give 125"),
], ids=["temp", "vdd", "process", "aged"])
def test_a_corner_name_that_its_keys_contradict_fails(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=message):
        Config(copy_project(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("vdd = 1.8\ntemp = 25\n", "vdd = 1.80\ntemp = 25.0\n"),
    ('name = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25',
     'name = "tt_cool"\nprocess = "tt"\nvdd = 1.8\ntemp = 85'),
], ids=["25.0", "no temperature in the name"])
def test_a_corner_name_that_its_keys_agree_with_passes(tmp_path, old, new):
    assert Config(copy_project(tmp_path, old, new)).corners[0].temp in (25, 85)


@pytest.mark.parametrize("name, stated", [
    ("tt_025C_1v80", ("tt", 25.0, 1.8)), ("ss_n40C_1v60", ("ss", -40.0, 1.6)),
    ("tt_125C_1v80_year10", ("tt", 125.0, 1.8)), ("plain", (None, None, None)), ("nokit_25C", (None, 25.0, None)),
])
def test_named_operating(name, stated):
    assert named_operating(name) == stated


RECORD = {"cell": "sky130_fd_sc_hd__nor2_1", "corner": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}


@pytest.mark.parametrize("changes", [{}, {"temp": 25.0}, {"vdd": 1.80}], ids=["same", "25.0", "1.80"])
def test_a_record_of_the_same_corner_passes(tmp_path, changes):
    config = Config(copy_case(tmp_path))

    assert config.check_recorded(dict(RECORD, **changes), "tt_025C_1v80", "case.json")["temp"] == RECORD["temp"]


@pytest.mark.parametrize("changes, message", [
    ({"temp": 85}, "made at temp 85, and corner tt_025C_1v80 of .* has 25"),
    ({"temp": 25.000001}, "made at temp 25.000001"),
    ({"vdd": 1.6}, "made at vdd 1.6"),
    ({"process": "ff"}, "made at process 'ff'"),
    ({"corner": "tt_100C_1v80"}, "made at corner 'tt_100C_1v80'"),
    ({"temp": "25"}, "made at temp '25'"),
    ({"temp": None}, "made at temp None"),
], ids=["85", "just past", "vdd", "process", "name", "text", "none"])
def test_a_record_of_another_corner_fails(tmp_path, changes, message):
    config = Config(copy_case(tmp_path))

    with pytest.raises(ConfigError, match=message):
        config.check_recorded(dict(RECORD, **changes), "tt_025C_1v80", "case.json")


def test_a_record_without_its_corner_fails(tmp_path):
    config = Config(copy_case(tmp_path))
    record = dict(RECORD)
    del record["process"]

    with pytest.raises(ConfigError, match="case.json: records no process"):
        config.check_recorded(record, "tt_025C_1v80", "case.json")


@pytest.mark.parametrize("text, message", [(None, "no file at"), ('{"cell": ', "not readable JSON"),
                                           ("[]", "not a table of results")], ids=["missing", "cut", "list"])
def test_an_unreadable_record_fails_with_its_name(tmp_path, text, message):
    config = Config(copy_case(tmp_path))
    path = config.tables("tt_025C_1v80", "sky130_fd_sc_hd__nor2_1")
    if text is not None:
        path.parent.mkdir(parents=True)
        path.write_text(text)

    with pytest.raises(ConfigError, match=f"{message}"):
        config.read_tables("tt_025C_1v80", "sky130_fd_sc_hd__nor2_1")
    if text is not None:
        with pytest.raises(ConfigError, match=str(path)):
            config.read_tables("tt_025C_1v80", "sky130_fd_sc_hd__nor2_1")


def test_an_aged_corner_records_its_base(tmp_path):
    config = Config(with_aged(tmp_path))

    assert config.recorded("tt_125C_1v80_year10") == {"corner": "tt_125C_1v80_year10", "process": "tt", "vdd": 1.8,
                                                      "temp": 125}
