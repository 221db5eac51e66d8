"""ngspice runs: one batch run a deck, one thread a run, one run folder a worker, cached by content.

A deck names its included files by their base names. The runner links those files
into the worker's folder, so the deck text does not depend on where the project or
the kit lies, and the cache key is the SHA-256 of the deck, of every included file,
of the .spiceinit and of the ngspice version. Only runs that pass every error rule
are cached; the cache holds the parsed measures, never waveforms.
"""

import hashlib
import json
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .errors import ApcornerError
from .render import NO_POINT, Deck
from .steady import Resolver

NGSPICE = "ngspice"
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILED_MEASURE = re.compile(r"^\s*Error:\s*measure\s+(\w+)", re.IGNORECASE)
FAILED_MEASURE_LINE = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!", re.IGNORECASE)
RUN_ERRORS = (
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"transient solution failed", re.IGNORECASE),
    re.compile(r"(operating point|dc solution|gmin stepping|source stepping) failed", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"^\s*error\b(?!:\s*measure)", re.IGNORECASE),
)
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|transient op failed", re.IGNORECASE)
STIMULUS_WARNING = re.compile(r"warning.*(pwl|time point|breakpoint|stimulus)", re.IGNORECASE)

# ngspice's own accounting of a run, which `.option acct` makes it print at the end
ACCOUNTING = ".option acct"
ACCOUNTS = {
    "elapsed": re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE),
    "analysis": re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE),
    "transient": re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.MULTILINE),
    "points": re.compile(r"^Accepted timepoints = ([0-9]+)", re.MULTILINE),
}
TRAN_STOP = re.compile(r"^\.tran\s+\S+\s+([0-9.eE+-]+)([pn]?)\b", re.MULTILINE | re.IGNORECASE)

_version_lock = threading.Lock()
_version = None


def ngspice_version():
    global _version
    with _version_lock:
        if _version is None:
            if shutil.which(NGSPICE) is None:
                raise ApcornerError("ngspice is not on PATH")
            result = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True, check=False)
            text = (result.stdout + result.stderr).strip()
            if result.returncode != 0 or "ngspice" not in text:
                raise ApcornerError(f"ngspice -v gave no version: {text[:200]}")
            _version = text
        return _version


def ngspice_release():
    """The release name that ngspice -v prints (ngspice-45), not its banner of asterisks."""
    match = re.search(r"\bngspice-\S+", ngspice_version())
    if not match:
        raise ApcornerError(f"ngspice -v names no release: {ngspice_version()[:200]}")
    return match.group(0)


def spiceinit(osdi):
    return f"set num_threads=1\nosdi {Path(osdi).name}\n"


TRAN_LINE = re.compile(r"^(\.tran \S+ \S+ 0 )(\S+)p((?: uic| STEADY_UIC)?)$", re.MULTILINE)
STEP_STOPPED = "Timestep too small"


def with_step(deck, step):
    """The same deck with another largest transient step, and no smaller steps of its own."""
    text, count = TRAN_LINE.subn(lambda found: f"{found.group(1)}{step:g}p{found.group(3)}", deck.text)
    if count != 1:
        raise ApcornerError(f"{deck.name}: {count} .tran lines where one is needed to set a smaller step")
    return replace(deck, name=f"{deck.name}/step{step:g}", text=text, smaller_steps=())


@dataclass
class Outcome:
    values: dict
    failed: list
    cached: bool


def digest_file(path):
    """SHA-256 of the file's content, read afresh on every call.

    A digest remembered by size and mtime would survive a rewrite that keeps both,
    and the cache would then serve results of the old file.
    """
    sha = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            sha.update(block)
    return sha.hexdigest()


def accounted(text):
    """The deck as it is run: ngspice's accounting option after the title line."""
    title, _, rest = text.partition("\n")
    return f"{title}\n{ACCOUNTING}\n{rest}"


def accounts(output):
    """ngspice's own figures of one run: seconds in all, in analysis and in the transient, and accepted time
    points; None for a figure it did not print (a run with no transient prints no transient time)."""
    found = {}
    for name, pattern in ACCOUNTS.items():
        values = pattern.findall(output)
        found[name] = float(values[-1]) if values else None
    return found


def span_ps(text):
    """The stop time of the deck's transient in ps, or None for a deck with none."""
    found = TRAN_STOP.search(text)
    if not found:
        return None
    scale = {"p": 1.0, "n": 1e3, "": 1e12}[found.group(2).lower()]
    return float(found.group(1)) * scale


def deck_kind(deck):
    """The class of a deck for the profile: its pass test where it has one, else the kind its name gives."""
    parts = deck.name.split("/")
    if parts[0] in ("second", "path"):
        return "second simulation" if parts[0] == "second" else "timed path"
    if "snapshot" in parts:
        return "state pulse snapshot"
    if "steady" in parts:
        return "steady state"
    test = deck.facts.get("test")
    if test:
        if deck.facts.get("relaxed") and not test.endswith("relaxed"):
            return f"{test} relaxed"
        return test
    for name in ("gate_relaxed", "latch_transparent", "latch_clock", "delay", "capacitance"):
        if name in parts:
            return "gate_setup relaxed" if name == "gate_relaxed" else name
    return "other"


def cache_key(deck, osdi):
    sha = hashlib.sha256()
    sha.update(accounted(deck.text).encode())
    for path in sorted(deck.includes, key=lambda item: Path(item).name):
        sha.update(Path(path).name.encode())
        sha.update(digest_file(path).encode())
    sha.update(spiceinit(osdi).encode())
    sha.update(digest_file(osdi).encode())
    sha.update(ngspice_version().encode())
    return sha.hexdigest()


def require(values, names, deck_name):
    """Fail, naming the deck and the measures, when a run's values lack any of names."""
    missing = [name for name in names if name not in values]
    if missing:
        raise ApcornerError(f"{deck_name}: measure missing from the run: {', '.join(missing)}")


def parse_output(text, deck):
    """Measures of one run, or an error by the rules of finding R2."""
    values = {}
    failed = []
    for line in text.splitlines():
        if STIMULUS_WARNING.search(line):
            raise ApcornerError(f"{deck.name}: stimulus warning: {line.strip()}")
        match = FAILED_MEASURE.match(line) or FAILED_MEASURE_LINE.match(line)
        if match:
            failed.append(match.group(1).lower())
            continue
        for pattern in RUN_ERRORS:
            if pattern.search(line):
                raise ApcornerError(f"{deck.name}: ngspice error: {line.strip()}")
        match = MEASURE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    failed = sorted(set(failed))
    check_measures(values, failed, deck)
    return {name: values[name.lower()] for name in deck.measures if name.lower() in values}, failed


def check_measures(values, failed, deck):
    """A failed measure must be on the deck's allowed list, and every other measure it names must be there.

    A cache hit goes through the same rules, because the key holds the deck's text but
    not its lists.
    """
    if failed == NO_POINT and deck.op_may_fail and not values:
        return
    allowed = {name.lower() for name in deck.may_fail}
    unlisted = [name for name in failed if name not in allowed]
    if unlisted:
        raise ApcornerError(f"{deck.name}: measures failed: {', '.join(unlisted)}")
    missing = [name for name in deck.measures if name.lower() not in values and name.lower() not in failed]
    if missing:
        raise ApcornerError(f"{deck.name}: measures missing from the output: {', '.join(missing)}")


class Runner:
    """Runs decks in the workers' folders. With a label, every simulated run adds one line of ngspice's own
    accounting to build/profile/LABEL-PID.jsonl, for the profile of python -m apcorner.budget."""

    def __init__(self, build, osdi, workers=None, label=None):
        self.build = Path(build)
        self.osdi = Path(osdi)
        self.workers = max(1, int(workers or os.cpu_count() or 1))
        self.cache = self.build / "cache"
        self.cache.mkdir(parents=True, exist_ok=True)
        self.folders = queue.Queue()
        # runs of two commands at once (make -j, or a trial beside a build) must not share a folder
        own = self.build / "run" / str(os.getpid())
        shutil.rmtree(own, ignore_errors=True)
        for number in range(self.workers):
            folder = own / f"worker{number}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(spiceinit(self.osdi))
            self.folders.put(folder)
        self.runs = 0
        self.hits = 0
        self.smaller_step_runs = []
        self.count_lock = threading.Lock()
        self.steady = Resolver(self)
        self.profile = None
        if label is not None:
            self.profile = self.build / "profile" / f"{label}-{os.getpid()}.jsonl"
            self.profile.parent.mkdir(parents=True, exist_ok=True)
            self.profile.write_text("")

    def entry(self, key):
        return self.cache / key[:2] / f"{key}.json"

    def run(self, deck):
        """The outcome of one deck; a transient that stops with "timestep too small" runs again at each of the
        deck's smaller largest steps in turn, and only when every one stops is it an error."""
        if deck.start is not None:
            deck = self.steady.apply(deck)
        try:
            return self.run_once(deck)
        except ApcornerError as error:
            if STEP_STOPPED not in str(error) or not deck.smaller_steps:
                raise
            stopped = [str(error)]
        for step in deck.smaller_steps:
            try:
                outcome = self.run_once(with_step(deck, step))
            except ApcornerError as error:
                if STEP_STOPPED not in str(error):
                    raise
                stopped.append(str(error))
                continue
            with self.count_lock:
                self.smaller_step_runs.append(f"{deck.name} at {step:g} ps")
            return outcome
        raise ApcornerError(f"{deck.name}: stopped at every largest step: {' / '.join(stopped)}")

    def run_once(self, deck):
        if deck.start is not None or "STEADY_" in deck.text:
            raise ApcornerError(f"{deck.name}: the deck's start was never put in")
        key = cache_key(deck, self.osdi)
        entry = self.entry(key)
        if entry.is_file():
            stored = json.loads(entry.read_text())
            check_measures({name.lower(): value for name, value in stored["values"].items()}, stored["failed"], deck)
            with self.count_lock:
                self.hits += 1
            values = {name: stored["values"][name] for name in deck.measures if name in stored["values"]}
            return Outcome(values, stored["failed"], True)

        folder = self.folders.get()
        try:
            for path in list(deck.includes) + [self.osdi]:
                link = folder / Path(path).name
                if link.is_symlink() or link.exists():
                    link.unlink()
                link.symlink_to(Path(path).resolve())
            (folder / "deck.sp").write_text(accounted(deck.text))
            started = time.monotonic()
            result = subprocess.run(
                [NGSPICE, "-b", "deck.sp"],
                cwd=folder,
                capture_output=True,
                text=True,
                check=False,
                env=dict(os.environ, OMP_NUM_THREADS="1"),
            )
            wall = time.monotonic() - started
        finally:
            self.folders.put(folder)
        output = result.stdout + "\n" + result.stderr
        self.account(deck, output, wall)
        if deck.op_may_fail and NO_OPERATING_POINT.search(output):
            with self.count_lock:
                self.runs += 1
            self.store(entry, deck, {}, NO_POINT)
            return Outcome({}, list(NO_POINT), False)
        if result.returncode != 0:
            tail = " | ".join(output.strip().splitlines()[-5:])
            raise ApcornerError(f"{deck.name}: ngspice exited with {result.returncode}: {tail}")
        values, failed = parse_output(output, deck)
        with self.count_lock:
            self.runs += 1
        self.store(entry, deck, values, failed)
        return Outcome(values, failed, False)

    def account(self, deck, output, wall):
        if self.profile is None:
            return
        line = {"kind": deck_kind(deck), "deck": deck.name, "wall": round(wall, 4), "span_ps": span_ps(deck.text),
                **accounts(output)}
        with self.count_lock:
            with open(self.profile, "a") as handle:
                handle.write(json.dumps(line) + "\n")

    def store(self, entry, deck, values, failed):
        entry.parent.mkdir(parents=True, exist_ok=True)
        temporary = entry.with_name(f"{entry.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        temporary.write_text(json.dumps({"deck": deck.name, "values": values, "failed": failed}))
        temporary.replace(entry)

    def run_all(self, decks, progress=None):
        """Outcomes in the order of the decks; the first error stops the batch."""
        def job(deck):
            outcome = self.run(deck)
            if progress is not None:
                progress.step()
            return outcome

        if progress is not None:
            progress.expect(len(decks))
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(job, decks))
