import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc|lib|endl)\b\s*(.*)$", re.IGNORECASE)


class SimulationError(Exception):
    pass


def _unquote(word):
    return word.strip().strip("'\"")


def _referenced(text, directory, section=None):
    """Files that a deck or model file loads, as (path, section) pairs."""
    inside = section is None
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        keyword, rest = match.group(1).lower(), shlex.split(match.group(2), posix=True) if match.group(2).strip() else []
        if keyword == "endl":
            inside = section is None
            continue
        if keyword == "lib" and len(rest) == 1:
            if section is not None:
                inside = rest[0].lower() == section.lower()
            continue
        if not inside or not rest:
            continue
        path = Path(_unquote(rest[0]))
        if not path.is_absolute():
            path = directory / path
        found.append((path, rest[1] if keyword == "lib" and len(rest) > 1 else None))
    return found


class ModelDigests:
    """SHA-256 of the model files that a deck loads.

    Every file is read and hashed in full for each key. The kit's files all carry one date, so a digest kept by
    size and modification time would survive an edit of a parameter that keeps the file's size.
    """

    def file_digest(self, path):
        path = Path(path)
        try:
            return hashlib.sha256(path.read_bytes()).hexdigest()
        except FileNotFoundError:
            raise SimulationError(f"a deck loads {path}, which does not exist") from None

    def loaded_files(self, deck_text, directory):
        pending = [(path, section) for path, section in _referenced(deck_text, Path(directory))]
        seen = []
        while pending:
            path, section = pending.pop(0)
            if (path, section) in seen:
                continue
            seen.append((path, section))
            if not path.is_file():
                raise SimulationError(f"a deck loads {path}, which does not exist")
            pending.extend(_referenced(path.read_text(errors="replace"), path.parent, section))
        return sorted({path.resolve() for path, _ in seen})

    def deck_key(self, deck_text, directory="."):
        digest = hashlib.sha256(deck_text.encode())
        for path in self.loaded_files(deck_text, directory):
            digest.update(str(path).encode())
            digest.update(self.file_digest(path).encode())
        return digest.hexdigest()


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


class Pool:
    def __init__(self, rundir, cache=None, workers=0, digests=None, progress=True):
        self.rundir = Path(rundir)
        self.cache = Path(cache) if cache else None
        self.workers = workers or len(os.sched_getaffinity(0))
        self.digests = digests or ModelDigests()
        self.progress = progress
        self.stats = {"decks": 0, "cached": 0, "points": 0, "cpu_s": 0.0, "wall_s": 0.0}
        # ngspice CPU seconds of each deck run in this pool, by deck name
        self.deck_cpu = {}
        self.lock = threading.Lock()

    def _worker_dir(self):
        name = threading.current_thread().name.rsplit("_", 1)[-1]
        path = self.rundir / f"worker{name}"
        path.mkdir(parents=True, exist_ok=True)
        return path

    def run_deck(self, deck, expected):
        """Run one deck; return its parsed points, which must be exactly the expected ids."""
        key = self.digests.deck_key(deck.text, deck.directory)
        cached = self.cache / f"{key}.json" if self.cache else None
        if cached and cached.is_file():
            results = json.loads(cached.read_text())
            with self.lock:
                self.stats["cached"] += 1
            return results
        workdir = self._worker_dir()
        path = workdir / "deck.sp"
        path.write_text(deck.text)
        with open(workdir / "deck.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        output = (workdir / "deck.log").read_text(errors="replace")
        cpu = usage.ru_utime + usage.ru_stime
        errors = simulator_errors(output)
        if process.returncode != 0 or errors:
            keep = self.rundir / "failed" / f"{deck.name}.sp"
            keep.parent.mkdir(parents=True, exist_ok=True)
            keep.write_text(deck.text)
            keep.with_suffix(".log").write_text(output)
            raise SimulationError(f"ngspice failed on {deck.name} (exit {process.returncode}"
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
            cached.parent.mkdir(parents=True, exist_ok=True)
            temporary = cached.with_suffix(".tmp")
            temporary.write_text(json.dumps(results))
            temporary.replace(cached)
        return results

    def run(self, jobs):
        """jobs: list of (deck, expected ids); returns results in the same order; any failure raises."""
        total = len(jobs)
        points = sum(len(expected) for _, expected in jobs)
        done = [0, 0]
        begin = time.monotonic()

        def one(job):
            deck, expected = job
            results = self.run_deck(deck, expected)
            with self.lock:
                done[0] += 1
                done[1] += len(expected)
                if self.progress:
                    print(f"  decks {done[0]}/{total} and points {done[1]}/{points} done, "
                          f"{total - done[0]} decks left ({time.monotonic() - begin:.0f} s)", file=sys.stderr, flush=True)
            return results

        # the largest decks start first, so that no long deck is left to run alone at the end
        order = sorted(range(total), key=lambda number: -len(jobs[number][1]))
        outputs = [None] * total
        with ThreadPoolExecutor(max_workers=self.workers) as executor:
            for number, result in zip(order, executor.map(one, [jobs[number] for number in order])):
                outputs[number] = result
        self.stats["wall_s"] += time.monotonic() - begin
        return outputs
