import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import kit

VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
ECHO = re.compile(r"^opal (\w+) (\d+) (.*)$")

# the simulator's own count of its work, printed by rusage at the end of every deck, or after each
# case of a deck that calls reset, which clears it; accepted time points do not depend on the
# machine, so budgets are counted in them
RUSAGE = {
    "time_points": re.compile(r"^Accepted timepoints\s*=\s*(\d+)\s*$"),
    "iterations": re.compile(r"^Transient iterations\s*=\s*(\d+)\s*$"),
}

# lines ngspice prints for a measure that has not crossed yet; the deck retries those points
EXPECTED_ERRORS = (
    re.compile(r"^Error: measure\s+\S+\s+\S*\s*:\s*out of interval"),
    re.compile(r"^\s*meas tran \S+ .* failed!$"),
)


class SpiceError(Exception):
    pass


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SpiceError(f"ngspice -v printed no version: {result.stdout!r}")


def deck_key(text):
    return hashlib.sha256(text.encode()).hexdigest()


def parse_output(text, deck_name):
    """Measured values, echo markers and work counts of one ngspice log; any other error fails the deck."""
    values = {}
    markers = []
    counts = {}
    ended = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped == "opal deck end":
            ended = True
            continue
        counted = False
        for name, pattern in RUSAGE.items():
            match = pattern.match(stripped)
            if match:
                counts[name] = counts.get(name, 0) + int(match[1])
                counted = True
        if counted:
            continue
        match = ECHO.match(stripped)
        if match:
            markers.append((match[1], int(match[2]), match[3]))
            continue
        if any(pattern.match(line) for pattern in EXPECTED_ERRORS):
            continue
        if re.search(r"\berror\b", line, re.I) and not line.startswith("Warning"):
            raise SpiceError(f"{deck_name}: ngspice error: {stripped}")
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    if not ended:
        raise SpiceError(f"{deck_name}: ngspice stopped before the end of the deck")
    missing = [name for name in RUSAGE if name not in counts]
    if missing:
        raise SpiceError(f"{deck_name}: the log has no rusage count of {' and '.join(missing).replace('_', ' ')}")
    return values, markers, counts


def usable_cores():
    """Cores this process may run on, from its CPU affinity rather than the machine's count."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


class Runner:
    """Runs decks in their own folders, one single-threaded ngspice each, cached by deck text."""

    def __init__(self, build, kit_name="ihp-sg13g2", jobs=None, quiet=False):
        self.build = Path(build)
        self.runs = self.build / "runs"
        self.cache = self.build / "cache"
        self.kit_name = kit_name
        self.jobs = jobs or usable_cores()
        self.quiet = quiet
        self.simulated = 0
        self.from_cache = 0
        self._lock = threading.Lock()
        # work behind every result returned, and the part of it simulated in this run
        self.counts = {"time_points": 0, "iterations": 0}
        self.fresh = {"time_points": 0, "iterations": 0}
        self.runs.mkdir(parents=True, exist_ok=True)
        self.cache.mkdir(parents=True, exist_ok=True)

    # cache

    def _cache_path(self, key):
        return self.cache / f"{key}.json"

    def cached(self, key):
        path = self._cache_path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            body = json.dumps(entry["result"], sort_keys=True)
            if entry["key"] != key or entry["checksum"] != hashlib.sha256(body.encode()).hexdigest():
                raise ValueError("checksum")
        except (ValueError, KeyError, TypeError):
            path.unlink()
            return None
        return entry["result"]

    def store(self, key, result):
        body = json.dumps(result, sort_keys=True)
        entry = {"key": key, "checksum": hashlib.sha256(body.encode()).hexdigest(), "result": result}
        temporary = self._cache_path(key).with_suffix(".tmp")
        temporary.write_text(json.dumps(entry))
        temporary.replace(self._cache_path(key))

    # runs

    def _count(self, result, fresh):
        with self._lock:
            for name in self.counts:
                self.counts[name] += result["counts"][name]
                if fresh:
                    self.fresh[name] += result["counts"][name]
            if fresh:
                self.simulated += 1
            else:
                self.from_cache += 1

    def run(self, name, text, outputs=()):
        """One deck's values, markers and counts, and the text of each file of outputs that the deck writes
        in its run folder."""
        key = deck_key(text)
        result = self.cached(key)
        if result is not None and "counts" in result and all(output in result.get("files", {}) for output in outputs):
            self._count(result, fresh=False)
            return result
        folder = self.runs / key[:20]
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(text)
        kit.copy_spiceinit(folder, self.kit_name)
        environment = dict(os.environ, PDK="ihp-sg13g2" if self.kit_name == "ihp-sg13g2" else self.kit_name)
        environment.setdefault("PDK_ROOT", str(kit.kit_root(self.kit_name).parent))
        environment["OMP_NUM_THREADS"] = "1"
        process = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder, env=environment, capture_output=True, text=True,
        )
        log = process.stdout + process.stderr
        (folder / "deck.out").write_text(log)
        if process.returncode != 0:
            raise SpiceError(f"{name}: ngspice exited {process.returncode} (see {folder / 'deck.out'})")
        values, markers, counts = parse_output(log, name)
        result = {"values": values, "markers": markers, "counts": counts}
        if outputs:
            missing = [output for output in outputs if not (folder / output).is_file()]
            if missing:
                raise SpiceError(f"{name}: ngspice wrote no {', '.join(missing)} (see {folder / 'deck.out'})")
            result["files"] = {output: (folder / output).read_text() for output in outputs}
        self.store(key, result)
        self._count(result, fresh=True)
        return result

    def run_all(self, decks, label="decks"):
        """decks: list of (name, text) or (name, text, outputs); returns results in the same order, largest deck
        first."""
        order = sorted(range(len(decks)), key=lambda index: -len(decks[index][1]))
        results = [None] * len(decks)
        failures = []
        done = 0
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(self.run, *decks[index]): index for index in order}
            for future in as_completed(futures):
                index = futures[future]
                done += 1
                try:
                    results[index] = future.result()
                except SpiceError as error:
                    failures.append(str(error))
                if not self.quiet:
                    print(f"  {label} {done}/{len(decks)} {decks[index][0]}", file=sys.stderr, flush=True)
        if failures:
            raise SpiceError("; ".join(sorted(failures)))
        return results
