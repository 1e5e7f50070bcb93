import hashlib
import json
import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

import clockwear
from clockwear.deck import Deck
from clockwear.pool import (Interrupted, ModelDigests, Pool, SimulationError, parse_echo, parse_printed,
                            simulator_errors)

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


def model_tree(folder):
    """A deck and its files as the build writes them, every include path absolute."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.lib").write_text(
        f'.lib tt\n.include "{folder / "tt_devices.spice"}"\n.endl tt\n\n'
        f'.lib ff\n.include "{folder / "ff_devices.spice"}"\n.endl ff\n')
    (folder / "tt_devices.spice").write_text(".param toxe=4.148e-09\n")
    (folder / "ff_devices.spice").write_text(".param toxe=4.048e-09\n")
    (folder / "nand2.sp").write_text(".subckt nand2 A B Y VPWR VGND\n.ends\n")
    (folder / "nor2.sp").write_text(".subckt nor2 A B Y VPWR VGND\n.ends\n")
    return f'* deck\n.lib "{folder / "models.lib"}" tt\n.include "{folder / "nand2.sp"}"\n.temp 25\n'


def test_deck_key_holds_no_path(tmp_path):
    first = model_tree(tmp_path / "one")
    second = model_tree(tmp_path / "elsewhere" / "two")

    assert first != second
    assert ModelDigests().deck_key(first, tmp_path / "one") == ModelDigests().deck_key(second, tmp_path / "elsewhere")


def test_deck_key_follows_a_byte_of_a_nested_file(tmp_path):
    deck = model_tree(tmp_path)
    before = ModelDigests().deck_key(deck, tmp_path)

    inner = tmp_path / "tt_devices.spice"
    inner.write_text(inner.read_text().replace("4.148", "4.149"))

    assert ModelDigests().deck_key(deck, tmp_path) != before


def test_deck_key_follows_the_section(tmp_path):
    deck = model_tree(tmp_path)

    assert ModelDigests().deck_key(deck.replace('" tt', '" ff'), tmp_path) != ModelDigests().deck_key(deck, tmp_path)


def test_deck_key_follows_the_included_file(tmp_path):
    deck = model_tree(tmp_path)

    assert ModelDigests().deck_key(deck.replace("nand2.sp", "nor2.sp"), tmp_path) != \
        ModelDigests().deck_key(deck, tmp_path)


def test_deck_key_missing_include(tmp_path):
    deck = model_tree(tmp_path)
    (tmp_path / "tt_devices.spice").unlink()

    with pytest.raises(SimulationError, match="tt_devices.spice"):
        ModelDigests().deck_key(deck, tmp_path)


def test_deck_key_ignores_a_section_not_read(tmp_path):
    deck = model_tree(tmp_path)
    (tmp_path / "ff_devices.spice").unlink()

    assert ModelDigests().deck_key(deck, tmp_path)


def stand_in(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs a shell body and counts its runs."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\necho run >> "{tmp_path / "runs"}"\n{body}\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def runs(tmp_path):
    path = tmp_path / "runs"
    return len(path.read_text().splitlines()) if path.exists() else 0


ECHO = 'echo "point p1 delay=1.25e-11 slew=3e-11"\necho "point p2 delay=2.5e-11 slew=4e-11"'
RESULTS = {"p1": {"delay": 1.25e-11, "slew": 3e-11}, "p2": {"delay": 2.5e-11, "slew": 4e-11}}


def cached_run(tmp_path):
    pool = Pool(tmp_path / "run", cache=tmp_path / "cache", workers=1, progress=False)
    deck = Deck("nor2_1_tt_0", "* stand-in deck\n.end\n", tmp_path)
    return pool, pool.run([(deck, ["p1", "p2"])])[0]


def entry(tmp_path):
    entries = list((tmp_path / "cache").glob("*.json"))
    assert len(entries) == 1
    return entries[0]


def test_cache_entry_holds_its_digest(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, ECHO)

    _, results = cached_run(tmp_path)

    assert results == RESULTS
    assert json.loads(entry(tmp_path).read_text()) == {
        "sha256": hashlib.sha256(json.dumps(RESULTS, sort_keys=True).encode()).hexdigest(), "results": RESULTS}


def test_cache_entry_read_back(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, ECHO)
    cached_run(tmp_path)
    capsys.readouterr()

    pool, results = cached_run(tmp_path)

    assert results == RESULTS
    assert runs(tmp_path) == 1
    assert (pool.stats["cached"], pool.stats["decks"], pool.stats["dropped"]) == (1, 0, 0)
    assert capsys.readouterr().err == ""


def one_digit(text):
    return text.replace("1.25e-11", "1.35e-11")


def cut_short(text):
    return text[:len(text) // 2]


def point_deleted(text):
    results = json.loads(text)["results"]
    del results["p2"]
    return json.dumps({"sha256": hashlib.sha256(json.dumps(results, sort_keys=True).encode()).hexdigest(),
                       "results": results})


def old_format(text):
    return json.dumps(json.loads(text)["results"])


@pytest.mark.parametrize("change, reason", [
    (one_digit, "does not match its digest"),
    (cut_short, "cannot be parsed"),
    (point_deleted, r"lacks points \['p2'\]"),
    (old_format, "carries no digest"),
], ids=["one digit", "cut short", "point deleted", "old format"])
def test_broken_cache_entry_is_dropped(tmp_path, monkeypatch, capsys, change, reason):
    stand_in(tmp_path, monkeypatch, ECHO)
    cached_run(tmp_path)
    path = entry(tmp_path)
    path.write_text(change(path.read_text()))
    capsys.readouterr()

    pool, results = cached_run(tmp_path)

    assert results == RESULTS
    assert runs(tmp_path) == 2
    assert (pool.stats["cached"], pool.stats["decks"], pool.stats["dropped"]) == (0, 1, 1)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert path.name in lines[0] and "nor2_1_tt_0" in lines[0]
    assert re.search(reason, lines[0])
    assert json.loads(path.read_text())["results"] == RESULTS


def test_failed_point_is_not_cached(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, 'echo "point p1 delay= slew=3e-11"\necho "point p2 delay=2.5e-11 slew=4e-11"')

    _, results = cached_run(tmp_path)

    assert results["p1"] is None
    assert not list((tmp_path / "cache").glob("*"))


def test_failed_deck_is_not_cached(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, f"{ECHO}\nexit 1")

    with pytest.raises(SimulationError, match=r"ngspice failed on nor2_1_tt_0 \(exit 1\)"):
        cached_run(tmp_path)
    assert not list((tmp_path / "cache").glob("*"))


SLEEPER = 'echo $$ >> "{pids}"\nexec sleep 60'


def pids_written(path, count):
    for _ in range(100):
        if path.exists() and len(path.read_text().split()) >= count:
            return [int(word) for word in path.read_text().split()]
        time.sleep(0.05)
    raise AssertionError(f"the stand-in wrote no {count} process ids to {path}")


def ended(pid):
    """True once the process is gone or a zombie, which has stopped but whose new parent may not reap it."""
    for _ in range(100):
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except (FileNotFoundError, ProcessLookupError):
            return True
        if state == "Z":
            return True
        time.sleep(0.05)
    return False


def stand_in_decks(tmp_path, count):
    return [(Deck(f"deck{number}", f"* stand-in deck {number}\n.end\n", tmp_path), ["p1"]) for number in range(count)]


def test_interrupt_stops_the_children(tmp_path, monkeypatch):
    pids = tmp_path / "pids"
    stand_in(tmp_path, monkeypatch, SLEEPER.format(pids=pids))
    pool = Pool(tmp_path / "run", workers=2, progress=False)
    stopped = []

    def interrupt():
        running = pids_written(pids, 2)
        os.kill(os.getpid(), signal.SIGINT)
        stopped.extend(ended(pid) for pid in running)

    # a shell may start the tests with SIGINT ignored
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    sender = threading.Thread(target=interrupt)
    try:
        sender.start()
        with pytest.raises(Interrupted) as caught:
            pool.run(stand_in_decks(tmp_path, 3))
    finally:
        sender.join()
        signal.signal(signal.SIGINT, previous)

    assert (caught.value.left, caught.value.total) == (3, 3)
    assert str(caught.value) == "interrupted with 3 of 3 decks left; their ngspice runs were stopped"
    assert stopped == [True, True]
    for pid in pids_written(pids, 2):
        assert not Path(f"/proc/{pid}").exists()
    assert not (tmp_path / "run" / "failed").exists()
    assert runs(tmp_path) == 2


CHILD = """\
import signal
import sys
from pathlib import Path

from clockwear.deck import Deck
from clockwear.pool import Interrupted, Pool

# a shell may start us with SIGINT ignored
signal.signal(signal.SIGINT, signal.default_int_handler)
folder = Path(sys.argv[1])
decks = [(Deck(f"deck{number}", f"* stand-in deck {number}\\n.end\\n", folder), ["p1"]) for number in range(3)]
try:
    Pool(folder / "run", workers=2, progress=False).run(decks)
except Interrupted as error:
    print(error, file=sys.stderr)
    sys.exit(130)
"""


def stopped(child):
    """Exit status and stderr of a child given 100 polls to end; one that is still running is killed."""
    for _ in range(100):
        if child.poll() is not None:
            break
        time.sleep(0.05)
    else:
        child.kill()
    error = child.stderr.read()
    child.wait()
    return child.returncode, error


def child_pool(tmp_path, monkeypatch):
    pids = tmp_path / "pids"
    stand_in(tmp_path, monkeypatch, SLEEPER.format(pids=pids))
    script = tmp_path / "child.py"
    script.write_text(CHILD)
    root = Path(clockwear.__file__).resolve().parent.parent
    child = subprocess.Popen([sys.executable, str(script), str(tmp_path)], stderr=subprocess.PIPE, text=True,
                             env={**os.environ, "PYTHONPATH": str(root)})
    return child, pids_written(pids, 2)


def test_children_die_with_a_killed_pool(tmp_path, monkeypatch):
    child, pids = child_pool(tmp_path, monkeypatch)

    child.kill()
    child.wait()

    assert all(ended(pid) for pid in pids)


def test_interrupted_pool_exits_with_one_line(tmp_path, monkeypatch):
    child, pids = child_pool(tmp_path, monkeypatch)

    child.send_signal(signal.SIGINT)
    status, error = stopped(child)

    assert status == 130
    assert error.splitlines() == ["interrupted with 3 of 3 decks left; their ngspice runs were stopped"]
    assert all(ended(pid) for pid in pids)
