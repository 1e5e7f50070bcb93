import os
import subprocess
import sys
from pathlib import Path

import pytest

import clockwear
from clockwear.buildlock import LockError, hold

COMMAND = "clockwear characterise --corner tt_100C_1v80"

HOLDER = """\
import sys
import time

from clockwear.buildlock import hold

with hold(sys.argv[1], sys.argv[2]):
    print("held", flush=True)
    time.sleep(60)
"""


def start_holder(tmp_path, folder):
    script = tmp_path / "holder.py"
    script.write_text(HOLDER)
    root = Path(clockwear.__file__).resolve().parent.parent
    child = subprocess.Popen([sys.executable, str(script), str(folder), COMMAND], stdout=subprocess.PIPE, text=True,
                             env={**os.environ, "PYTHONPATH": str(root)})
    assert child.stdout.readline() == "held\n"
    return child


def test_lock_of_a_live_process(tmp_path, capsys):
    folder = tmp_path / "build"
    child = start_holder(tmp_path, folder)
    try:
        with pytest.raises(LockError) as caught:
            with hold(folder, "clockwear characterise --corner tt_125C_1v80"):
                pass
    finally:
        child.kill()
        child.wait()

    assert str(caught.value) == (f"{folder} is in use by process {child.pid} ({COMMAND}); "
                                 f"one run of clockwear at a time may use a build folder")
    assert capsys.readouterr().err == ""


def test_lock_of_a_killed_process(tmp_path, capsys):
    folder = tmp_path / "build"
    child = start_holder(tmp_path, folder)
    child.kill()
    child.wait()

    with hold(folder, "clockwear states"):
        assert (folder / "lock").read_text() == f"pid {os.getpid()}\ncommand clockwear states\n"

    assert capsys.readouterr().err == (f"clockwear: took over the lock of {folder} from process {child.pid} "
                                       f"({COMMAND}), which has ended\n")


def test_lock_left_by_a_dead_process(tmp_path, capsys):
    folder = tmp_path / "build"
    folder.mkdir()
    (folder / "lock").write_text(f"pid 4194999\ncommand {COMMAND}\n")

    with hold(folder, "clockwear leakage"):
        assert (folder / "lock").read_text() == f"pid {os.getpid()}\ncommand clockwear leakage\n"

    error = capsys.readouterr().err
    assert error == f"clockwear: took over the lock of {folder} from process 4194999 ({COMMAND}), which has ended\n"


def test_normal_release(tmp_path, capsys):
    folder = tmp_path / "build"

    with hold(folder, COMMAND):
        assert (folder / "lock").read_text() == f"pid {os.getpid()}\ncommand {COMMAND}\n"
    assert (folder / "lock").read_text() == ""
    with hold(folder, COMMAND):
        pass

    assert capsys.readouterr().err == ""


def test_release_on_an_exception(tmp_path, capsys):
    folder = tmp_path / "build"

    with pytest.raises(RuntimeError):
        with hold(folder, COMMAND):
            raise RuntimeError("a failed step")
    with hold(folder, COMMAND):
        pass

    assert (folder / "lock").read_text() == ""
    assert capsys.readouterr().err == ""


def test_garbled_lock_file(tmp_path, capsys):
    folder = tmp_path / "build"
    folder.mkdir()
    (folder / "lock").write_bytes(b"\x00\xffowner unknown\n")

    with hold(folder, COMMAND):
        pass

    error = capsys.readouterr().err
    assert error.startswith(f"clockwear: took over the lock of {folder} from an unknown process")
    assert "owner unknown" in error
    assert len(error.splitlines()) == 1
