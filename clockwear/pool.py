import ctypes
import hashlib
import json
import os
import re
import shlex
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc|lib|endl)\b\s*(.*)$", re.IGNORECASE)
INCLUDE_LINE = re.compile(rb"^[^\S\n]*\.(include|inc|lib|endl)\b[^\S\n]*(.*)$", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


class Interrupted(KeyboardInterrupt):
    def __init__(self, left, total):
        super().__init__(f"interrupted with {left} of {total} decks left; their ngspice runs were stopped")
        self.left = left
        self.total = total


class Stopped(Exception):
    pass


def _unquote(word):
    return word.strip().strip("'\"")


class ModelDigests:
    """SHA-256 of a deck and of the model files that it loads.

    Every file is read and hashed in full for each key. The kit's files all carry one date, so a digest kept by
    size and modification time would survive an edit of a parameter that keeps the file's size.
    """

    def loaded_files(self, deck_text, directory):
        """Every model file that a deck loads, through the sections that it reads."""
        known = {}
        self._text_digest(deck_text.encode(), Path(directory), None, known, ())
        return sorted({path for path, _ in known})

    def deck_key(self, deck_text, directory="."):
        """The digest of the deck text with every include operand replaced by the digest of what it loads.

        No path enters the key, so a second checkout or kit at another place finds the same entries.
        """
        return self._text_digest(deck_text.encode(), Path(directory), None, {}, ())

    def _text_digest(self, data, directory, section, known, chain):
        # operands outside the section are never opened by ngspice, so only a placeholder is kept
        inside = section is None
        digest = hashlib.sha256()
        position = 0
        for match in INCLUDE_LINE.finditer(data):
            digest.update(data[position:match.start()])
            position = match.end()
            line = match.group(0)
            keyword = match.group(1).decode().lower()
            try:
                words = shlex.split(match.group(2).decode(errors="replace"), posix=True)
            except ValueError as error:
                raise SimulationError(f"cannot read the include line {line.decode(errors='replace').strip()!r}: "
                                      f"{error}") from None
            if keyword == "endl":
                inside = section is None
            elif keyword == "lib" and len(words) == 1:
                if section is not None:
                    inside = words[0].lower() == section.lower()
            elif words:
                operand = "-"
                if inside:
                    path = Path(_unquote(words[0]))
                    if not path.is_absolute():
                        path = directory / path
                    part = words[1] if keyword == "lib" and len(words) > 1 else None
                    operand = self._loaded_digest(path, part, known, chain)
                line = " ".join([f".{keyword}", operand, *words[1:]]).encode()
            digest.update(line)
        digest.update(data[position:])
        return digest.hexdigest()

    def _loaded_digest(self, path, section, known, chain):
        name = (path.resolve(), section.lower() if section else None)
        if name in known:
            return known[name]
        if name in chain:
            raise SimulationError(f"{path} loads itself through .include or .lib")
        if not path.is_file():
            raise SimulationError(f"a deck loads {path}, which does not exist")
        known[name] = self._text_digest(path.read_bytes(), path.parent, section, known, chain + (name,))
        return known[name]


# ngspice reports a failed measure with these lines; the point's empty value then marks it failed
MEASURE_ERROR = re.compile(r"^Error: (measure\b|&\w+: no such variable)")


def parse_echo(lines, tag="point"):
    """Lines that start with the tag hold an id and name=value pairs.

    A point whose value is empty (a failed measure) maps to None; a line of any other form is an error.
    """
    results = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) < 3:
            raise SimulationError(f"garbled result line {line!r}")
        values = {}
        for word in words[2:]:
            name, equals, text = word.partition("=")
            if not equals or not name:
                raise SimulationError(f"garbled result line {line!r}")
            if text == "":
                values = None
                break
            try:
                values[name] = float(text)
            except ValueError:
                raise SimulationError(f"garbled result line {line!r}: {name} is {text!r}") from None
        if words[1] in results:
            raise SimulationError(f"point {words[1]} reported twice")
        results[words[1]] = values
    return results


def parse_printed(lines, tag="point"):
    """A line of the tag and an id, then one line of each value as print writes it (name = value).

    A point with no value, or a value line outside a point, is an error.
    """
    results, current = {}, None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == tag:
            if words[1] in results:
                raise SimulationError(f"point {words[1]} reported twice")
            current = results[words[1]] = {}
        elif len(words) == 3 and words[1] == "=":
            if current is None:
                raise SimulationError(f"value line {line!r} before any point")
            try:
                current[words[0]] = float(words[2])
            except ValueError:
                raise SimulationError(f"garbled value line {line!r}") from None
    empty = sorted(ident for ident, values in results.items() if not values)
    if empty:
        raise SimulationError(f"points {empty[:5]} reported no value")
    return results


def simulator_errors(output):
    return [line for line in output.splitlines()
            if re.match(r"^\s*error\b", line, re.IGNORECASE) and not MEASURE_ERROR.match(line.strip())]


def entry_digest(results):
    return hashlib.sha256(json.dumps(results, sort_keys=True).encode()).hexdigest()


def entry_results(data, expected):
    """The results that a cache entry holds; ValueError says what is wrong with it."""
    try:
        entry = json.loads(data)
    except ValueError as error:
        raise ValueError(f"cannot be parsed ({error})") from None
    if not isinstance(entry, dict):
        raise ValueError("is not a JSON object")
    if "sha256" not in entry:
        raise ValueError("carries no digest")
    results = entry.get("results")
    if set(entry) != {"sha256", "results"} or not isinstance(results, dict):
        raise ValueError("holds other keys than sha256 and results")
    if entry["sha256"] != entry_digest(results):
        raise ValueError("does not match its digest")
    missing = sorted(set(expected) - set(results))
    extra = sorted(set(results) - set(expected))
    if missing:
        raise ValueError(f"lacks points {missing[:5]}")
    if extra:
        raise ValueError(f"holds unexpected points {extra[:5]}")
    for ident, values in results.items():
        if not isinstance(values, dict) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in values.values()):
            raise ValueError(f"holds no values for point {ident}")
    return results


LIBC = ctypes.CDLL(None)
PR_SET_PDEATHSIG = 1


def _die_with_parent(parent):
    """Child setup that kills ngspice when the thread that started it ends, even by SIGKILL of Python.

    The signal follows the forking thread, not the process. A pool thread waits for its child's whole life, so
    the child never outlives it. A parent that died before prctl is caught by the check of the parent's id.
    """
    def setup():
        LIBC.prctl(PR_SET_PDEATHSIG, int(signal.SIGKILL))
        if os.getppid() != parent:
            os.kill(os.getpid(), signal.SIGKILL)
    return setup


class Pool:
    def __init__(self, rundir, cache=None, workers=0, digests=None, progress=True):
        self.rundir = Path(rundir)
        self.cache = Path(cache) if cache else None
        self.workers = workers or len(os.sched_getaffinity(0))
        self.digests = digests or ModelDigests()
        self.progress = progress
        self.stats = {"decks": 0, "cached": 0, "dropped": 0, "points": 0, "cpu_s": 0.0, "wall_s": 0.0}
        # ngspice CPU seconds of each deck run in this pool, by deck name
        self.deck_cpu = {}
        self.lock = threading.Lock()
        # process ids of running ngspice children, not yet reaped
        self.children = set()
        self.children_lock = threading.Lock()
        self.stopping = threading.Event()

    def _worker_dir(self):
        name = threading.current_thread().name.rsplit("_", 1)[-1]
        path = self.rundir / f"worker{name}"
        path.mkdir(parents=True, exist_ok=True)
        return path

    def _read_cached(self, cached, deck, expected):
        """The results of a sound cache entry; a broken entry is named, deleted and counted."""
        try:
            data = cached.read_bytes()
        except FileNotFoundError:
            return None
        try:
            return entry_results(data, expected)
        except ValueError as error:
            print(f"clockwear: dropped cache entry {cached.name} of deck {deck.name}, which {error}; "
                  f"running the deck again", file=sys.stderr, flush=True)
            cached.unlink(missing_ok=True)
            with self.lock:
                self.stats["dropped"] += 1
            return None

    def _write_cached(self, cached, results):
        cached.parent.mkdir(parents=True, exist_ok=True)
        temporary = cached.with_name(f"{cached.stem}.{os.getpid()}.{threading.get_ident()}.tmp")
        temporary.write_text(json.dumps({"sha256": entry_digest(results), "results": results}))
        temporary.replace(cached)

    def _simulate(self, workdir):
        """Run ngspice on deck.sp in the worker folder; returns the exit code and the CPU seconds."""
        with self.children_lock:
            if self.stopping.is_set():
                raise Stopped
            with open(workdir / "deck.log", "w") as log:
                # its own process group keeps a terminal's Ctrl-C away from ngspice, so that an interrupted
                # deck is stopped by the pool and never reported as a failed one
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=workdir, stdout=log,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                           env={**os.environ, "OMP_NUM_THREADS": "1"}, process_group=0,
                                           preexec_fn=_die_with_parent(os.getpid()))
            self.children.add(process.pid)

        # wait before reaping, so that the id cannot be reused while the pool may still signal it
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
        with self.children_lock:
            self.children.discard(process.pid)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        if self.stopping.is_set():
            raise Stopped
        return process.returncode, usage.ru_utime + usage.ru_stime

    def _stop(self):
        with self.children_lock:
            self.stopping.set()
            for pid in self.children:
                os.kill(pid, signal.SIGKILL)

    def run_deck(self, deck, expected):
        """Run one deck; return its parsed points, which must be exactly the expected ids."""
        key = self.digests.deck_key(deck.text, deck.directory)
        cached = self.cache / f"{key}.json" if self.cache else None
        if cached:
            results = self._read_cached(cached, deck, expected)
            if results is not None:
                with self.lock:
                    self.stats["cached"] += 1
                return results
        workdir = self._worker_dir()
        (workdir / "deck.sp").write_text(deck.text)
        returncode, cpu = self._simulate(workdir)
        output = (workdir / "deck.log").read_text(errors="replace")
        errors = simulator_errors(output)
        if returncode != 0 or errors:
            keep = self.rundir / "failed" / f"{deck.name}.sp"
            keep.parent.mkdir(parents=True, exist_ok=True)
            keep.write_text(deck.text)
            keep.with_suffix(".log").write_text(output)
            raise SimulationError(f"ngspice failed on {deck.name} (exit {returncode}"
                                  f"{', ' + errors[0] if errors else ''}), see {keep.with_suffix('.log')}")
        parse = parse_printed if deck.printed else parse_echo
        results = parse(output.splitlines(), deck.tag)
        missing = sorted(set(expected) - set(results))
        extra = sorted(set(results) - set(expected))
        if missing or extra:
            raise SimulationError(f"{deck.name}: points missing {missing[:5]} or unexpected {extra[:5]}")
        with self.lock:
            self.stats["decks"] += 1
            self.stats["points"] += len(results)
            self.stats["cpu_s"] += cpu
            self.deck_cpu[deck.name] = cpu
        if cached and all(values is not None for values in results.values()):
            self._write_cached(cached, results)
        return results

    def _halt(self, executor):
        # a second interrupt during the clean-up starts it again rather than leaving ngspice running
        while True:
            try:
                self._stop()
                executor.shutdown(wait=True, cancel_futures=True)
                return
            except KeyboardInterrupt:
                continue

    def run(self, jobs):
        """jobs: list of (deck, expected ids); returns results in the same order; any failure raises.

        An interrupt stops every running ngspice and raises Interrupted once the workers have ended.
        """
        total = len(jobs)
        points = sum(len(expected) for _, expected in jobs)
        done = [0, 0]
        begin = time.monotonic()
        self.stopping.clear()

        def one(job):
            deck, expected = job
            results = self.run_deck(deck, expected)
            with self.lock:
                done[0] += 1
                done[1] += len(expected)
                if self.progress and not self.stopping.is_set():
                    print(f"  decks {done[0]}/{total} and points {done[1]}/{points} done, "
                          f"{total - done[0]} decks left ({time.monotonic() - begin:.0f} s)", file=sys.stderr, flush=True)
            return results

        # the largest decks start first, so that no long deck is left to run alone at the end
        order = sorted(range(total), key=lambda number: -len(jobs[number][1]))
        outputs = [None] * total
        executor = ThreadPoolExecutor(max_workers=self.workers)
        try:
            try:
                futures = [(number, executor.submit(one, jobs[number])) for number in order]
                for number, future in futures:
                    outputs[number] = future.result()
            except Exception:
                # a failed deck lets the others end, as their results are cached for the next run
                executor.shutdown(wait=True)
                raise
            executor.shutdown(wait=True)
        except KeyboardInterrupt:
            self._halt(executor)
            raise Interrupted(total - done[0], total) from None
        self.stats["wall_s"] += time.monotonic() - begin
        return outputs
