import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import kit

VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
ECHO = re.compile(r"^opal (\w+) (\d+) (.*)$")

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
    """Measured values and echo markers of one ngspice log; any other error fails the deck."""
    values = {}
    markers = []
    ended = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped == "opal deck end":
            ended = True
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
    return values, markers


class Runner:
    """Runs decks in their own folders, one single-threaded ngspice each, cached by deck text."""

    def __init__(self, build, kit_name="ihp-sg13g2", jobs=None, quiet=False):
        self.build = Path(build)
        self.runs = self.build / "runs"
        self.cache = self.build / "cache"
        self.kit_name = kit_name
        self.jobs = jobs or os.cpu_count() or 1
        self.quiet = quiet
        self.simulated = 0
        self.from_cache = 0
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

    def run(self, name, text):
        key = deck_key(text)
        result = self.cached(key)
        if result is not None:
            self.from_cache += 1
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
        values, markers = parse_output(log, name)
        result = {"values": values, "markers": markers}
        self.store(key, result)
        self.simulated += 1
        return result

    def run_all(self, decks, label="decks"):
        """decks: list of (name, text); returns results in the same order, largest deck first."""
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
