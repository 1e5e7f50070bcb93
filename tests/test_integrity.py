import json
import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from clockwear import cli
from clockwear.characterise import ProbeError, closed_tables
from clockwear.config import Config

from test_config import copy_case
from test_pool import SLEEPER, ended, pids_written, stand_in, stopped

CELL = "sky130_fd_sc_hd__nor2_1"
CORNER = "tt_025C_1v80"
PROBE = {"related_pin": "A", "timing_sense": "negative_unate", "slew": 0.3, "load": 0.02, "added": "",
         "misses": []}


def tables(config, **changes):
    """A tables file of the case's one cell, recorded at its corner, with a probe log of one centre."""
    data = {"cell": CELL, **config.recorded(CORNER), "probes": [dict(PROBE, kind="centre")], **changes}
    path = config.tables(CORNER, CELL)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def test_write_refuses_an_open_probe(tmp_path, capsys):
    config = Config(copy_case(tmp_path))
    tables(config, probes=[dict(PROBE, kind="centre"), dict(PROBE, kind="open", slew=0.6)])

    assert cli.main(["write", "--config", str(config.path)]) == 1
    error = capsys.readouterr().err
    assert "ProbeError" in error and "1 probes were left open" in error and "A 0.6 ns and 0.02 pF" in error
    assert not config.liberty(CORNER).exists()


def test_write_refuses_tables_of_another_temperature(tmp_path, capsys):
    config = Config(copy_case(tmp_path))
    tables(config, temp=85)

    assert cli.main(["write", "--config", str(config.path)]) == 1
    assert "made at temp 85, and corner tt_025C_1v80" in capsys.readouterr().err
    assert not config.liberty(CORNER).exists()


def test_tables_with_every_probe_closed_pass(tmp_path):
    config = Config(copy_case(tmp_path))
    path = tables(config)

    assert closed_tables(config.read_tables(CORNER, CELL), path)["probes"][0]["kind"] == "centre"


@pytest.mark.parametrize("probes", [None, "none"], ids=["missing", "not a list"])
def test_tables_without_a_probe_log_fail(probes):
    with pytest.raises(ProbeError, match="case.json: no probe log"):
        closed_tables({} if probes is None else {"probes": probes}, "case.json")


def test_extract_of_a_cell_the_kit_lacks_writes_nothing(tmp_path, capsys):
    path = copy_case(tmp_path, 'extracted = ["sky130_fd_sc_hd__nor2_1", ',
                     'extracted = ["sky130_fd_sc_hd__nokit_1", "sky130_fd_sc_hd__nor2_1", ')

    assert cli.main(["extract", "--config", str(path)]) == 1
    assert "sky130_fd_sc_hd__nokit_1: the kit has no layout at" in capsys.readouterr().err
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["lock"]


STEP = """\
import sys

from clockwear import cli
from clockwear.deck import Deck
from clockwear.pool import Pool


def step(config, arguments):
    decks = [(Deck(f"deck{number}", f"* stand-in deck {number}\\n.end\\n", config.build), ["p1"])
             for number in range(3)]
    Pool(config.build / "run", workers=2, progress=False).run(decks)


cli.COMMANDS["states"] = step
sys.exit(cli.main(["states", "--config", sys.argv[1], "--corner", "tt_025C_1v80"]))
"""


def running_step(tmp_path, monkeypatch):
    """A states run of the case whose ngspice is a stand-in that sleeps, and its two ngspice process ids."""
    pids = tmp_path / "pids"
    stand_in(tmp_path, monkeypatch, SLEEPER.format(pids=pids))
    path = copy_case(tmp_path)
    script = tmp_path / "step.py"
    script.write_text(STEP)
    root = Path(cli.__file__).resolve().parents[1]
    child = subprocess.Popen([sys.executable, str(script), str(path)], stderr=subprocess.PIPE, text=True,
                             env={**os.environ, "PYTHONPATH": str(root)}, start_new_session=True)
    return child, path, pids_written(pids, 2)


def test_a_second_run_in_one_build_folder_is_refused(tmp_path, monkeypatch, capsys):
    child, path, pids = running_step(tmp_path, monkeypatch)
    try:
        assert cli.main(["states", "--config", str(path), "--corner", "tt_100C_1v80"]) == 1
        error = capsys.readouterr().err
    finally:
        child.kill()
        child.wait()

    assert f"is in use by process {child.pid} (clockwear states --config {path} --corner tt_025C_1v80)" in error
    assert all(ended(pid) for pid in pids)


def test_the_lock_of_a_killed_run_is_taken_over(tmp_path, monkeypatch, capsys):
    child, path, pids = running_step(tmp_path, monkeypatch)
    child.kill()
    child.wait()
    assert all(ended(pid) for pid in pids)

    assert cli.main(["write", "--config", str(path)]) == 1
    error = capsys.readouterr().err
    assert f"took over the lock of {tmp_path / 'build'} from process {child.pid} (clockwear states" in error
    assert "no file at" in error


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_an_interrupted_step_stops_ngspice_and_prints_one_line(tmp_path, monkeypatch, number):
    child, path, pids = running_step(tmp_path, monkeypatch)

    child.send_signal(number)
    status, error = stopped(child)

    assert status == 130
    assert error.splitlines() == ["clockwear states: interrupted with 3 of 3 decks left; their ngspice runs were "
                                  "stopped"]
    assert all(ended(pid) for pid in pids)
    assert (tmp_path / "build" / "lock").read_text() == ""
