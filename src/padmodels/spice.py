# ngspice session runner and result cache

import hashlib
import json
import math
import os
import queue
import re
import signal
import subprocess
import tempfile
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from .errors import PadModelsError, SimulationError

# A session that starts or finishes no point for this long is taken as hung; it ends one point, never a bound
# on work.
HANG_GUARD_SECONDS = 30 * 60


class CacheError(PadModelsError):
    """A cache entry that can't be read back."""


class Stopped(PadModelsError):
    """A run ended by a signal; what was stored stays stored."""

_BAD = re.compile(r"aborted|Timestep too small|^\s*Error\b|error:|failed!|interrupted due to error|"
                  r"Unable to find definition|no such vector|Could not find include file|"
                  r"Unable to open|is not a valid|Too (?:few|many) parameters", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


@dataclass
class Point:
    """One analysis of a session: its control lines, what it measures and when it stops."""

    name: str
    lines: str
    measures: tuple
    stop: float = 0.0
    analysis: str = "tran"
    extra: dict = field(default_factory=dict)


@dataclass
class Deck:
    """What every point of a session shares: the circuit, and the folder ngspice reads it from."""

    name: str
    circuit: str
    spiceinit: str = ""
    environment: dict = field(default_factory=dict)


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    for line in done.stdout.split("\n"):
        if "ngspice-" in line:
            return line.strip(" *")
    raise SimulationError("ngspice -v printed no version line")


# Files that ngspice reads

def _reads(text):
    """Paths named by .include and by .lib calls (a .lib with one word opens a section and reads nothing)."""
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            yield words[1].strip("'\"")
        elif len(words) >= 3 and words[0].lower() == ".lib":
            yield words[1].strip("'\"")


_OSDI = re.compile(r"^\s*osdi\s+(\"[^\"]+\"|'[^']+'|\S+)", re.I | re.M)


def _expand(text, environment):
    return re.sub(r"\$(\w+)|\$\{(\w+)\}", lambda match: environment.get(match[1] or match[2], match[0]), text)


def search_path(spiceinit, environment):
    """Folders that the kit's .spiceinit adds to ngspice's sourcepath."""
    folders = []
    for line in spiceinit.split("\n"):
        match = re.match(r"\s*setcs\s+sourcepath\s*=\s*\((.*)\)", line)
        if match:
            folders += [Path(_expand(word, environment)) for word in match[1].split() if "$sourcepath" not in word]
    return folders


def files_read(circuit, spiceinit, environment, folder):
    """Every file that ngspice reads for a circuit: includes followed through nested includes, and OSDI binaries."""
    found, waiting = [], []
    sources = search_path(spiceinit, environment)
    for match in _OSDI.finditer(spiceinit):
        waiting.append((Path(_expand(match[1].strip("'\""), environment)), False))
    for name in _reads(circuit):
        waiting.append((Path(folder) / _expand(name, environment), True))
    seen = set()
    while waiting:
        path, text = waiting.pop()
        if not path.is_file():
            for source in sources:
                if (source / path.name).is_file():
                    path = source / path.name
                    break
        path = path.resolve() if path.exists() else path
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise SimulationError(f"ngspice would read {path}, which is missing")
        found.append(path)
        if text:
            for name in _reads(path.read_text(errors="replace")):
                waiting.append((path.parent / _expand(name, environment), True))
    return sorted(found)


def _digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def cache_key(deck, point, version, files):
    """SHA-256 of all that decides a point's result."""
    digest = hashlib.sha256()
    for part in (deck.circuit, point.lines, version, deck.spiceinit,
                 os.environ.get("PDK_ROOT", ""), deck.environment.get("PDK", os.environ.get("PDK", ""))):
        digest.update(part.encode() + b"\0")
    for path in files:
        digest.update(f"{path}\0{_digest(path)}\0".encode())
    return digest.hexdigest()


# Logs

def _blocks(log):
    """The log before the first point, and {point index: its part of the log}."""
    parts = re.split(r"^@@point (\d+)\s*$", log, flags=re.M)
    return parts[0], {int(parts[index]): parts[index + 1] for index in range(1, len(parts) - 1, 2)}


def judge(point, text, exit_code, deck_name):
    """The values of a point, or a SimulationError under the project's rule for a simulated point."""
    where = f"deck {deck_name}, point {point.name}"
    if exit_code != 0:
        raise SimulationError(f"{where}: ngspice exited with {exit_code}")
    if "@@done" not in text:
        raise SimulationError(f"{where}: the log ends before the point does")
    bad = _BAD.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.end())].strip()
        raise SimulationError(f"{where}: {line[:200]}")
    values = {}
    for match in _VALUE.finditer(text):
        values[match[1].lower()] = float(match[2])
    if point.analysis == "tran" and "last" not in values:
        raise SimulationError(f"{where}: the analysis printed no last time point")
    if point.analysis == "tran" and abs(values["last"] - point.stop) > 1e-6 * point.stop:
        raise SimulationError(f"{where}: the analysis ended at {values['last']:.6g} s, not at {point.stop:.6g} s")
    missing = [name for name in point.measures if name.lower() not in values]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    for wrdata in point.extra.get("wrdata", ()):
        _check_wrdata(Path(wrdata), point, where)
    return {name: values[name.lower()] for name in point.measures}


def _check_wrdata(path, point, where):
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()] if path.is_file() else []
    if not rows:
        raise SimulationError(f"{where}: wrdata file {path} is missing or empty")
    if abs(float(rows[-1][0]) - point.stop) > 1e-6 * point.stop:
        raise SimulationError(f"{where}: wrdata file {path} ends at {rows[-1][0]} s, not at the stop time")


def session_text(deck, points):
    body = []
    for index, point in enumerate(points):
        last = ["let last = time[length(time)-1]", "print last"] if point.analysis == "tran" else []
        body += [f'echo "@@point {index}"', point.lines.strip(), *last, 'echo "@@done"', "destroy all"]
    control = "\n".join([".control", "set num_threads=1", "set numdgt=10", *body, ".endc"])
    return f"{deck.circuit.rstrip()}\n{control}\n.end\n"


def _kept(folder, stem):
    """A name for a hung session's deck and log that no later session in the folder takes."""
    number = 1
    while (folder / f"{stem}.hung-{number}.out").exists():
        number += 1
    return f"{stem}.hung-{number}"


def _watch(process, guard):
    """The log lines and exit code of a process, or None for the code once guard seconds pass with no point
    started or finished, when the process is killed.

    The guard counts from the last point marker, so a long session of healthy points is never taken as hung."""
    lines, progress = [], [time.monotonic()]

    # Read the log as it comes, noting each point marker
    def read():
        for line in process.stdout:
            lines.append(line)
            if line.startswith("@@"):
                progress[0] = time.monotonic()

    reader = threading.Thread(target=read, daemon=True)
    reader.start()
    code = None
    while True:
        left = progress[0] + guard - time.monotonic()
        if left <= 0:
            process.kill()
            process.wait()
            break
        try:
            code = process.wait(timeout=left)
            break
        except subprocess.TimeoutExpired:
            continue
    reader.join()
    return lines, code


def run_session(deck, points, folder, guard=HANG_GUARD_SECONDS, processes=None):
    """Run points in one ngspice process; returns a list of values, a SimulationError or None for each point.

    None marks a point that a hung session never reached, which a new session can run. processes, where
    given, has add(process) and discard(process), so that a stop can end the process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.data"):
        old.unlink()
    path = folder / f"{deck.name}.sp"
    path.write_text(session_text(deck, points))
    # Remove an earlier deck's start-up file, which ngspice would read unseen by the cache key
    spiceinit = folder / ".spiceinit"
    if deck.spiceinit:
        spiceinit.write_text(deck.spiceinit)
    elif spiceinit.exists():
        spiceinit.unlink()
    environment = {**os.environ, **deck.environment, "OMP_NUM_THREADS": "1"}

    # Start ngspice where a stop can find it
    process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", path.name], cwd=folder, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    if processes is not None:
        processes.add(process)
    try:
        lines, code = _watch(process, guard)
    finally:
        if processes is not None:
            processes.discard(process)
    log = "".join(lines)
    hung = code is None

    # Keep a hung session's deck and log under a name of their own, because its errors name them
    stem = _kept(folder, deck.name) if hung else deck.name
    if hung:
        path.rename(folder / f"{stem}.sp")
    log_path = folder / f"{stem}.out"
    log_path.write_text(log)

    # Take the first point that a hung session did not finish as the one that hung. A session that hung after
    # its last point had finished, while quitting, keeps every point.
    prelude, blocks = _blocks(log)
    last = max(blocks, default=None)
    stuck = next((index for index in range(len(points)) if "@@done" not in blocks.get(index, "")), None)
    if hung and last is not None and stuck is None:
        hung = False
    loading = _BAD.search(prelude)
    results = []
    for index, point in enumerate(points):
        where = f"deck {deck.name}, point {point.name}"

        # Fail every point of a circuit that did not load cleanly
        if loading:
            line = prelude[prelude.rfind("\n", 0, loading.start()) + 1:prelude.find("\n", loading.end())].strip()
            results.append(SimulationError(f"{where}: while loading: {line[:200]}"))
        elif hung and last is None:
            results.append(SimulationError(f"{where}: session hung past the guard of {guard:g} s while loading "
                                           f"the circuit, log {log_path}"))
        elif hung and index == stuck:
            results.append(SimulationError(f"{where}: session hung past the guard of {guard:g} s in this point, "
                                           f"log {log_path}"))
        elif hung and index > stuck:
            results.append(None)
        else:
            # Judge a point that a hung session finished as if the session had ended cleanly
            try:
                results.append(judge(point, blocks.get(index, ""), 0 if code is None else code, deck.name))
            except SimulationError as error:
                results.append(error)
    return results


def read_entry(path, point):
    """The stored values of a point, or a CacheError that names the file and how to clear it."""
    try:
        entry = json.loads(path.read_text())
        values = entry["values"]
        problem = None
        if not isinstance(values, dict):
            problem = "its values are not a table of names"
        else:
            missing = [name for name in point.measures if name not in values]
            bad = [name for name, value in values.items()
                   if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)]
            if missing:
                problem = f"it has no value for {', '.join(missing)}"
            elif bad:
                problem = f"its value of {', '.join(bad)} is not a number"
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        problem = f"it does not parse ({type(error).__name__}: {error})"
    if problem:
        raise CacheError(f"cache entry {path} of point {point.name} is garbled: {problem}. "
                         f"Delete that file (or the whole folder {path.parent.parent}) and run again, "
                         "and the point is simulated afresh")
    return values


def write_entry(path, point, values):
    """Store a point's values under a temporary name in the same folder, then rename it into place."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(json.dumps({"point": point.name, "values": values}))
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


class _Processes:
    """The running ngspice processes of a runner; one that starts after a stop is ended at once."""

    def __init__(self, stopping):
        self._stopping = stopping
        self._running = set()
        self._lock = threading.Lock()

    def add(self, process):
        with self._lock:
            self._running.add(process)
            if self._stopping.is_set():
                process.kill()

    def discard(self, process):
        with self._lock:
            self._running.discard(process)

    def stop(self):
        with self._lock:
            self._stopping.set()
            for process in self._running:
                try:
                    process.kill()
                except OSError:
                    pass


class Runner:
    """Runs points through sessions of a counted size, a worker each with its own run folder."""

    def __init__(self, build, jobs=None, session_points=64, guard=HANG_GUARD_SECONDS):
        if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
            raise PadModelsError(f"the number of ngspice workers must be a whole number of at least 1, not {jobs!r}")
        self.build = Path(build)
        self.jobs = jobs or os.cpu_count() or 1
        self.session_points = session_points
        self.guard = guard
        self.cache = self.build / "cache"
        self.version = ngspice_version()
        self.simulated = 0
        self.cached = 0
        self.busy = 0.0
        self._lock = threading.Lock()
        self._stopping = threading.Event()
        self._processes = _Processes(self._stopping)

        # Hand out the workers, so that at most jobs sessions of this runner run at once
        self._runs = None
        self._workers = queue.Queue()
        for worker in range(self.jobs):
            self._workers.put(f"worker-{worker}")

    @property
    def runs(self):
        """This runner's own folder under build/runs, made on first use and kept with its logs after the run.

        A second runner on the same build folder, in this process or another, gets a folder of its own."""
        with self._lock:
            if self._runs is None:
                parent = self.build / "runs"
                parent.mkdir(parents=True, exist_ok=True)
                self._runs = Path(tempfile.mkdtemp(prefix=time.strftime("%Y%m%d-%H%M%S-"), dir=parent))
            return self._runs

    def entry(self, key):
        return self.cache / key[:2] / f"{key}.json"

    def stop(self):
        """End every running ngspice process and start no new session."""
        self._processes.stop()

    def run(self, deck, points, progress=None, account=None, failed=None):
        """{point name: values}; raises SimulationError naming every failed point.

        account, where given, gains the points asked for, the points simulated and their sessions' seconds.
        failed, where given, gains {point name: message} of each failed point instead, and nothing is raised."""
        if self._stopping.is_set():
            raise Stopped("the run was stopped")
        if account is not None:
            with self._lock:
                account["points"] = account.get("points", 0) + len(points)
        files = files_read(deck.circuit, deck.spiceinit, {**os.environ, **deck.environment}, self.runs / "worker-0")
        keys = [cache_key(deck, point, self.version, files) for point in points]
        results, waiting = {}, []
        for point, key in zip(points, keys):
            path = self.entry(key)
            if path.is_file():
                results[point.name] = read_entry(path, point)
                with self._lock:
                    self.cached += 1
            else:
                waiting.append((point, key))
        size = max(1, min(self.session_points, -(-len(waiting) // self.jobs)))
        sessions = [waiting[start:start + size] for start in range(0, len(waiting), size)]
        failures = []

        def work(session):
            place = self.runs / self._workers.get()
            try:
                outcome = [None] * len(session)
                left = list(range(len(session)))

                # Run what a hung session did not reach in a new session; the point that hung is not run again
                while left:
                    if self._stopping.is_set():
                        raise Stopped("the run was stopped")
                    started = time.monotonic()
                    found = run_session(deck, [session[index][0] for index in left], place, self.guard,
                                        self._processes)
                    elapsed = time.monotonic() - started
                    with self._lock:
                        self.busy += elapsed
                        if account is not None:
                            account["seconds"] = account.get("seconds", 0.0) + elapsed
                    if self._stopping.is_set():
                        raise Stopped("the run was stopped")

                    # Store each point as its session ends, so that a stopped run keeps it
                    for index, values in zip(left, found):
                        outcome[index] = values
                        if isinstance(values, dict):
                            point, key = session[index]
                            with self._lock:
                                write_entry(self.entry(key), point, values)
                                self.simulated += 1
                                if account is not None:
                                    account["simulated"] = account.get("simulated", 0) + 1
                    left = [index for index, values in zip(left, found) if values is None]
                return outcome
            finally:
                self._workers.put(place.name)

        pool = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            running = {pool.submit(work, session): session for session in sessions}
            while running:
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    session = running.pop(future)
                    for (point, _), values in zip(session, future.result()):
                        if isinstance(values, SimulationError):
                            failures.append(str(values))
                            if failed is not None:
                                failed[point.name] = str(values)
                        else:
                            results[point.name] = values
                    if progress:
                        progress(len(results), len(points))
        except (KeyboardInterrupt, Stopped):
            self.stop()
            raise
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
        if failures and failed is None:
            shown = "\n  ".join(failures[:10])
            more = f"\n  and {len(failures) - 10} more" if len(failures) > 10 else ""
            raise SimulationError(f"{len(failures)} of {len(points)} points of deck {deck.name} failed:\n  {shown}{more}")
        return results


def _raise_stopped(number, frame):
    raise Stopped(f"stopped by {signal.Signals(number).name}")


@contextmanager
def stop_on_signals(runner):
    """Turn SIGTERM into Stopped, and end the runner's ngspice processes on it or on SIGINT."""
    previous = signal.signal(signal.SIGTERM, _raise_stopped)
    try:
        yield
    except (KeyboardInterrupt, Stopped):
        runner.stop()
        raise
    finally:
        signal.signal(signal.SIGTERM, previous)
