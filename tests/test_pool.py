import os

import pytest

from clockwear.pool import ModelDigests, Pool, SimulationError, parse_echo, parse_printed, simulator_errors

MODELS = """\
* two corners of one device
.lib tt
.include "tt_devices.spice"
.endl tt

.lib ff
.include "ff_devices.spice"
.endl ff
"""


def test_parse_echo_good_line():
    lines = ["Circuit: clockwear", "point g0s0r_0.01_0.0005 delay=1.25e-11 slew=-3e-12 vend=1.799", "done"]

    results = parse_echo(lines)

    assert results == {"g0s0r_0.01_0.0005": {"delay": 1.25e-11, "slew": -3e-12, "vend": 1.799}}


def test_parse_echo_failed_measure():
    results = parse_echo(["point p1 delay= slew=2e-11", "point p2 delay=1e-11 slew=2e-11"])

    assert results["p1"] is None
    assert results["p2"] == {"delay": 1e-11, "slew": 2e-11}


@pytest.mark.parametrize("lines, message", [
    (["point p1 delay=1e-11 slew"], "garbled"),
    (["point p1 delay=abc"], "delay is 'abc'"),
    (["point p1"], "garbled"),
    (["point p1 delay=1e-11", "point p1 delay=2e-11"], "reported twice"),
], ids=["no equals", "not a number", "tag and id only", "twice"])
def test_parse_echo_rejects(lines, message):
    with pytest.raises(SimulationError, match=message):
        parse_echo(lines)


def test_parse_echo_other_tag():
    assert parse_echo(["point 0 delay=1", "state 0 Y=1.8"], tag="state") == {"0": {"Y": 1.8}}


def test_simulator_errors():
    # the first two lines are what ngspice prints for a measure that finds no crossing
    output = "\n".join([
        "Error: measure  d1  trig(TARG) : out of interval",
        "Error: &d1: no such variable.",
        " meas tran d1 trig v(a) val=0.5 rise=1 targ v(b) val=5 rise=1 failed!",
        "Error: unknown subckt: xdut a b sky130_fd_sc_hd__nokit_1",
        "point p1 d1=",
    ])

    assert simulator_errors(output) == ["Error: unknown subckt: xdut a b sky130_fd_sc_hd__nokit_1"]


def model_files(tmp_path):
    (tmp_path / "models.lib").write_text(MODELS)
    (tmp_path / "tt_devices.spice").write_text(".param toxe=4.148e-09\n")
    (tmp_path / "ff_devices.spice").write_text(".param toxe=4.048e-09\n")
    return f'* deck\n.lib "{tmp_path / "models.lib"}" tt\n.temp 25\n'


def test_loaded_files_follow_the_section(tmp_path):
    deck = model_files(tmp_path)

    loaded = ModelDigests().loaded_files(deck, tmp_path)

    assert loaded == sorted([(tmp_path / "models.lib").resolve(), (tmp_path / "tt_devices.spice").resolve()])


def test_loaded_files_missing_include(tmp_path):
    deck = f'.include "{tmp_path / "absent.spice"}"\n'

    with pytest.raises(SimulationError, match="absent.spice"):
        ModelDigests().loaded_files(deck, tmp_path)


def test_deck_key_follows_included_bytes(tmp_path):
    deck = model_files(tmp_path)
    inner = tmp_path / "tt_devices.spice"
    before = ModelDigests().deck_key(deck, tmp_path)
    assert ModelDigests().deck_key(deck, tmp_path) == before

    # one byte, same size and date, as a kit update whose files all carry one date
    status = inner.stat()
    inner.write_text(inner.read_text().replace("4.148", "4.149"))
    os.utime(inner, ns=(status.st_atime_ns, status.st_mtime_ns))
    assert (inner.stat().st_size, inner.stat().st_mtime_ns) == (status.st_size, status.st_mtime_ns)

    assert ModelDigests().deck_key(deck, tmp_path) != before


def test_deck_key_of_one_digests_object_follows_an_edit(tmp_path):
    deck = model_files(tmp_path)
    inner = tmp_path / "tt_devices.spice"
    digests = ModelDigests()
    before = digests.deck_key(deck, tmp_path)

    status = inner.stat()
    inner.write_text(inner.read_text().replace("4.148", "4.149"))
    os.utime(inner, ns=(status.st_atime_ns, status.st_mtime_ns))

    assert digests.deck_key(deck, tmp_path) != before


def test_parse_printed_values():
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "point c0_r_0.01_0.0005",
             "delay = 5.277554999999999e-11", "slew = 3.1e-11", "point leak_c0", "i(vpwr_c0) = -1.2e-13"]

    results = parse_printed(lines)

    assert results == {"c0_r_0.01_0.0005": {"delay": 5.277554999999999e-11, "slew": 3.1e-11},
                       "leak_c0": {"i(vpwr_c0)": -1.2e-13}}


@pytest.mark.parametrize("lines, message", [
    (["delay = 1e-11", "point p1", "slew = 2e-11"], "before any point"),
    (["point p1", "delay = abc"], "garbled value line"),
    (["point p1", "delay = 1e-11", "point p1", "delay = 1e-11"], "reported twice"),
    (["point p1", "point p2", "delay = 1e-11"], r"\['p1'\] reported no value"),
], ids=["value first", "not a number", "twice", "no value"])
def test_parse_printed_rejects(lines, message):
    with pytest.raises(SimulationError, match=message):
        parse_printed(lines)


def test_results_keep_the_job_order(tmp_path, monkeypatch):
    pool = Pool(tmp_path / "run", workers=1, progress=False)
    started = []

    def fake_run(deck, expected):
        started.append(deck)
        return {ident: {"deck": deck} for ident in expected}

    monkeypatch.setattr(pool, "run_deck", fake_run)
    jobs = [("small", ["a"]), ("large", ["b", "c", "d"]), ("middle", ["e", "f"])]

    outputs = pool.run(jobs)

    assert [sorted(output) for output in outputs] == [["a"], ["b", "c", "d"], ["e", "f"]]
    assert started == ["large", "middle", "small"]
