import fcntl
import os
import sys
from contextlib import contextmanager
from pathlib import Path


class LockError(Exception):
    pass


def _read(descriptor):
    os.lseek(descriptor, 0, os.SEEK_SET)
    data = b""
    for _ in range(16):
        chunk = os.read(descriptor, 4096)
        if not chunk:
            break
        data += chunk
    return data.decode(errors="replace")


def _write(descriptor, text):
    os.ftruncate(descriptor, 0)
    os.lseek(descriptor, 0, os.SEEK_SET)
    os.write(descriptor, text.encode())


def holder(text):
    """The process that a lock file names, as far as its lines can be read."""
    fields = {}
    for line in text.splitlines():
        name, _, value = line.partition(" ")
        fields.setdefault(name, value.strip())
    pid, command = fields.get("pid", ""), fields.get("command", "")
    if pid.isdigit():
        return f"process {pid} ({command or 'command unknown'})"
    if not text.strip():
        return "a process that has not yet written the lock file"
    return f"an unknown process (the lock file holds {text.strip()[:80]!r})"


@contextmanager
def hold(folder, command):
    """Hold <folder>/lock for one run of the tool.

    flock is released by the kernel when its holder dies, even by SIGKILL, so a stale file never blocks a run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not isinstance(command, str):
        command = " ".join(str(word) for word in command)
    command = " ".join(command.split())
    descriptor = os.open(folder / "lock", os.O_RDWR | os.O_CREAT, 0o644)
    try:
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise LockError(f"{folder} is in use by {holder(_read(descriptor))}; "
                            f"one run of clockwear at a time may use a build folder") from None
        previous = _read(descriptor)
        if previous.strip():
            print(f"clockwear: took over the lock of {folder} from {holder(previous)}, which has ended",
                  file=sys.stderr, flush=True)
        _write(descriptor, f"pid {os.getpid()}\ncommand {command}\n")
        try:
            yield
        finally:
            _write(descriptor, "")
            fcntl.flock(descriptor, fcntl.LOCK_UN)
    finally:
        os.close(descriptor)
