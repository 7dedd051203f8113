import os
import re
import shutil
import subprocess
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path
from string import Template


from . import waveform
from .cache import PROVENANCE, SCHEMA, Cache, run_key
from .errors import CrossingError, RawError, RunError
from .raw import read_raw
from .storage import space_error

DECKS = Path(__file__).parent / "decks"

FAULT = re.compile(r"error|timestep too small|singular matrix|could not find|not found", re.IGNORECASE)

# what ngspice prints after any fault, naming none
AFTERMATH = re.compile(r"there aren't any circuits loaded|simulation interrupted due to error|fatal error in ngspice"
                       r"|circuit not parsed|operating point could not be simulated|run simulation\(s\) aborted",
                       re.IGNORECASE)


def deck_template(name):
    return Template((DECKS / f"{name}.sp").read_text())


@dataclass
class Probes:
    """What the measurement record of a run keeps."""

    vdd: float
    nodes: list
    currents: list = field(default_factory=list)
    marks: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    levels: list = field(default_factory=lambda: [20.0, 50.0, 80.0])

    def as_dict(self):
        return {"vdd": self.vdd, "nodes": list(self.nodes), "currents": list(self.currents),
                "levels": list(self.levels),
                "marks": dict(self.marks), "windows": {k: list(v) for k, v in self.windows.items()}}


@dataclass
class Run:
    name: str
    deck: str
    probes: Probes
    tstop: float


def new_run_id(corner):
    """The id of a run: its corner and the second it started, in UTC."""
    return f"{corner}-{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}"


@dataclass
class RunStats:
    """This run's own ngspice work, and every record it used by the run that measured it (`measured`: run id to
    {cache key: CPU seconds}), so a record read twice counts once."""

    runs: int = 0
    processes: int = 0
    cached: int = 0
    unreadable: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    measured: dict = field(default_factory=dict)
    damaged: set = field(default_factory=set)

    def add(self, other):
        self.runs += other.runs
        self.processes += other.processes
        self.cached += other.cached
        # a damaged entry that another task also read counts once
        self.unreadable += other.unreadable - len(self.damaged & other.damaged)
        self.damaged |= other.damaged
        self.cpu_seconds += other.cpu_seconds
        self.wall_seconds += other.wall_seconds
        for run_id, records in other.measured.items():
            self.measured.setdefault(run_id, {}).update(records)

    def count(self, run_id, key, cpu_seconds):
        self.measured.setdefault(run_id, {})[key] = cpu_seconds

    def counts(self):
        """The records used so far, by the run that measured them."""
        return {run_id: len(records) for run_id, records in self.measured.items()}

    def by_run(self):
        """The ngspice runs and CPU seconds that each measuring run gave to the records used, by run id."""
        return {run_id: {"runs": len(records), "cpu_seconds": round(sum(records.values()), 3)}
                for run_id, records in sorted(self.measured.items())}

    def as_dict(self):
        return {"runs": self.runs, "processes": self.processes, "cached": self.cached, "unreadable": self.unreadable,
                "cpu_seconds": round(self.cpu_seconds, 3), "wall_seconds": round(self.wall_seconds, 3)}


def ngspice_faults(output, limit=3):
    """The lines of ngspice's output that name why a run failed, each with its indented continuation."""
    lines = output.splitlines()
    faults, aftermath = [], []
    for number, line in enumerate(lines):
        if line[:1].isspace() or not FAULT.search(line):
            continue
        if AFTERMATH.search(line):
            aftermath.append(" ".join(line.split()))
            continue
        words = line.split()
        for following in lines[number + 1:]:
            if not following[:1].isspace() or not following.strip() or AFTERMATH.search(following):
                break
            words += following.split()
        text = " ".join(words)
        if text not in faults:
            faults.append(text)
    return (faults or list(dict.fromkeys(aftermath)))[:limit]


def cpu_so_far(process):
    """The CPU seconds (user and system) of a child not yet reaped, from /proc, which keeps them until the child
    is reaped; None where /proc cannot be read."""
    try:
        fields = Path(f"/proc/{process.pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def reap(process):
    """Wait for a process whose output has been drained, keep its exit status as Popen's return code, and give
    its own CPU seconds (user and system). RUSAGE_CHILDREN would also count the children of other threads, which
    a dask worker runs beside it."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


@contextmanager
def ended_on_error(process):
    """Kill and reap an ngspice process whose output is left unread, on a stop signal or any error."""
    try:
        yield
    except BaseException:
        process.kill()
        process.wait()
        raise


def require_ngspice(executable="ngspice"):
    if shutil.which(executable) is None:
        raise RunError(f"{executable} is not on PATH")


def write_log(folder, output):
    path = folder / "ngspice.log"
    try:
        path.write_text(output)
    except OSError as error:
        raise (space_error(folder, f"cannot write {path.name}", error)
               or RunError(f"cannot write {path}: {error.strerror or error}")) from None


def _short(value):
    # ten digits keep a 10 ns crossing to 1e-18 s and the record near a few hundred bytes
    return float(f"{float(value):.10g}")


SOURCE = re.compile(r"^(v\S+)\s+\S+\s+\S+\s+pwl\((.*)\)\s*$", re.IGNORECASE)
TRIAL_DONE = "recoverfit-trial-done"


def merge_decks(decks):
    """One deck that runs several one-trial decks in turn through `alter` and `tran` in its control block, or
    None where they differ in more than their title, their PWL sources and their .tran line. Every trial sets
    every source that any trial alters, writes its own raw file and then echoes a marker."""
    split = [deck.splitlines() for deck in decks]
    if len({len(lines) for lines in split}) != 1:
        return None
    first = split[0]
    altered, tran = [], None
    for number, line in enumerate(first):
        others = {lines[number] for lines in split}
        if line.lower().startswith(".tran"):
            tran = number
        elif len(others) > 1:
            if number == 0 and all(text.startswith("*") for text in others):
                continue
            if not all(SOURCE.match(text) for text in others):
                return None
            altered.append(number)
    # a control block that does more than set the threads would be lost from the merged deck
    control = [number for number, line in enumerate(first) if line.lower().startswith(".control")]
    if tran is None or len(control) != 1 or first[control[0] + 1:] != ["set num_threads=1", ".endc", ".end"]:
        return None
    kept = [line for number, line in enumerate(first[:control[0]]) if number != tran]
    block = [".control", "set num_threads=1"]
    for trial, lines in enumerate(split):
        for number in altered:
            name, points = SOURCE.match(lines[number]).groups()
            block.append(f"alter @{name}[pwl] = [ {points} ]")
        block += [lines[tran][1:], f"write t{trial}.raw", f"echo {TRIAL_DONE} {trial}"]
    return "\n".join(kept + block + [".endc", ".end"]) + "\n"


def make_record(plot, probes, tstop, source=""):
    """Crossings, final levels, marked values, window extremes and charges of one run."""
    time_vector = plot.vector("time")
    if time_vector.size < 2 or time_vector[-1] < tstop * (1 - 1e-9):
        end = time_vector[-1] if time_vector.size else 0.0
        raise RunError(f"{source}: run stopped at {end:.4e} s before tstop {tstop:.4e} s")
    vdd = probes.vdd
    record = {"schema": SCHEMA, "tstop": _short(time_vector[-1]), "crossings": {}, "final": {},
              "marks": {}, "windows": {}}
    for node in probes.nodes:
        values = plot.vector(f"v({node})").real
        crossings = {}
        for level in probes.levels:
            for edge in ("rise", "fall"):
                times = waveform.crossings(time_vector, values, vdd * level / 100, edge)
                crossings[f"{edge}{level:g}"] = [_short(t) for t in times]
        record["crossings"][node] = crossings
        record["final"][node] = _short(values[-1])
    for mark, moment in probes.marks.items():
        record["marks"][mark] = {
            node: _short(waveform.value_at(time_vector, plot.vector(f"v({node})").real, moment))
            for node in probes.nodes}
    end = float(time_vector[-1])
    for window, (start, stop) in probes.windows.items():
        # a window that ends at tstop ends at the last point, which ngspice may place a rounding short of it
        if end < stop <= tstop * (1 + 1e-9):
            stop = end
        entry = {}
        for node in probes.nodes:
            low, high = waveform.window_extremes(time_vector, plot.vector(f"v({node})").real, start, stop)
            entry[node] = [_short(low), _short(high)]
        for source_name in probes.currents:
            current = plot.vector(f"i({source_name})").real
            entry[f"charge:{source_name}"] = _short(waveform.window_integral(time_vector, current, start, stop))
        record["windows"][window] = entry
    return record


class Runner:
    """Runs decks in one worker's own folder, through the cache."""

    def __init__(self, kit, folder, cache_folder=None, executable="ngspice", own_folders=False, run_id=None):
        self.kit = kit
        self.folder = Path(folder)
        self.cache = Cache(cache_folder) if cache_folder else None
        self.executable = executable
        self.own_folders = own_folders
        # a runner outside a characterisation names its records by the time it started
        self.run_id = run_id or new_run_id("unnamed")
        self.stats = RunStats()
        require_ngspice(executable)
        self.prepare(self.folder)

    def prepare(self, folder):
        try:
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(self.kit.spiceinit, folder / ".spiceinit")
        except OSError as error:
            raise (space_error(folder, "cannot set up the run folder", error)
                   or RunError(f"cannot set up the run folder {folder}: {error.strerror or error}")) from None

    def workdir(self, key):
        """The folder of one run: the runner's own, or with own_folders a folder named by the run's cache key
        beside it, removed by `release` once the record is written."""
        if not self.own_folders:
            return self.folder
        folder = self.folder.parent / key[:24]
        self.prepare(folder)
        return folder

    def release(self, folder):
        if self.own_folders and folder != self.folder:
            shutil.rmtree(folder, ignore_errors=True)

    def environment(self):
        env = dict(os.environ)
        env["PDK"] = self.kit.name
        env["PDK_ROOT"] = str(self.kit.root.parent)
        return env

    def key(self, run):
        return run_key(run.deck, self.folder, self.kit, run.probes.as_dict(), self.search_path())

    def search_path(self):
        return [Path(self.kit.corner_lib).parent]

    def measurement(self, key, entry):
        """The measurement of a cache entry, counted by the run that measured it."""
        self.stats.count(entry["run_id"], key, entry["cpu_seconds"])
        return {part: value for part, value in entry.items() if part not in PROVENANCE}

    def keep(self, key, record, cpu_seconds):
        """Count a record of this run and put it in the cache with its share of CPU seconds."""
        self.stats.count(self.run_id, key, cpu_seconds)
        if self.cache:
            self.cache.put(key, {**record, "run_id": self.run_id, "cpu_seconds": cpu_seconds})

    def cached(self, key, probes):
        """The cache's record of a run, or None. A damaged entry counts once in the stats however often it is
        read, because a merged deck's trial that fails is looked up again when it is rerun alone."""
        unreadable = self.cache.unreadable
        record = self.cache.get(key, probes.as_dict())
        if self.cache.unreadable > unreadable and key not in self.stats.damaged:
            self.stats.damaged.add(key)
            self.stats.unreadable += 1
        return record

    def run(self, run):
        try:
            key = self.key(run)
        except RunError as error:
            raise RunError(f"deck {run.name}: {error}") from error
        if self.cache:
            record = self.cached(key, run.probes)
            if record is not None:
                self.stats.cached += 1
                return self.measurement(key, record)
        folder = self.workdir(key)
        try:
            before = self.stats.cpu_seconds
            record = self.simulate(run, folder)
            self.keep(key, record, self.stats.cpu_seconds - before)
        finally:
            self.release(folder)
        return record

    def run_many(self, runs, most=3):
        """The records of several runs in order, those not in the cache simulated up to `most` to an ngspice
        process. A trial without its marker or whose raw file does not reach its tstop is rerun alone, and its
        own exit status decides."""
        records = [None] * len(runs)
        keys = []
        for run in runs:
            try:
                keys.append(self.key(run))
            except RunError as error:
                raise RunError(f"deck {run.name}: {error}") from error
        pending = []
        for number, key in enumerate(keys):
            if self.cache:
                records[number] = self.cached(key, runs[number].probes)
                if records[number] is not None:
                    self.stats.cached += 1
                    records[number] = self.measurement(key, records[number])
                    continue
            pending.append(number)
        for start in range(0, len(pending), max(1, most)):
            group = pending[start:start + max(1, most)]
            merged = merge_decks([runs[number].deck for number in group]) if len(group) > 1 else None
            found = [None] * len(group)
            if merged:
                folder = self.workdir(keys[group[0]])
                try:
                    found = self.simulate_trials(merged, [runs[number] for number in group],
                                                 [keys[number] for number in group], folder)
                finally:
                    self.release(folder)
            for number, record in zip(group, found):
                records[number] = record if record is not None else self.run(runs[number])
        return records

    def simulate_trials(self, deck, runs, keys, folder=None):
        """The record of each trial of a merged deck, or None for a trial that did not finish; each is read and
        put in the cache as soon as its marker appears, so a cut deck keeps its finished trials. Each trial's
        share of CPU seconds is the process's CPU time over the trials, known once the process is reaped, so a
        finished trial is put first with the CPU time so far over the trials finished and then again."""
        folder = folder or self.folder
        deck_path = folder / "deck.sp"
        try:
            for old in folder.glob("t*.raw"):
                old.unlink()
            deck_path.write_text(deck)
        except OSError as error:
            raise (space_error(folder, f"cannot write {deck_path.name}", error)
                   or RunError(f"deck {runs[0].name} and {len(runs) - 1} more: cannot write in {folder}: "
                               f"{error.strerror or error}")) from None
        start = time.monotonic()
        try:
            process = subprocess.Popen([self.executable, "-b", deck_path.name], cwd=folder,
                                       env=self.environment(), stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise RunError(f"deck {runs[0].name}: cannot start {self.executable}: {error.strerror or error}") from None
        records = [None] * len(runs)
        output = []
        with process.stdout, ended_on_error(process):
            for line in process.stdout:
                output.append(line)
                words = line.split()
                if len(words) == 2 and words[0] == TRIAL_DONE and words[1].isdigit() and int(words[1]) < len(runs):
                    trial = int(words[1])
                    records[trial] = self.read_trial(folder / f"t{trial}.raw", runs[trial])
                    so_far = cpu_so_far(process)
                    # without /proc the trial is put only once the process is reaped
                    if records[trial] is not None and self.cache and so_far is not None:
                        self.cache.put(keys[trial], {**records[trial], "run_id": self.run_id,
                                                     "cpu_seconds": so_far / (trial + 1)})
        cpu = reap(process)
        self.stats.runs += len(runs)
        self.stats.processes += 1
        self.stats.cpu_seconds += cpu
        self.stats.wall_seconds += time.monotonic() - start
        for key, record in zip(keys, records):
            if record is not None:
                self.keep(key, record, cpu / len(runs))
        write_log(folder, "".join(output))
        return records

    def read_trial(self, path, run):
        try:
            plots = read_raw(path)
            transient = [plot for plot in plots if plot.plotname.lower().startswith("transient")]
            if not transient:
                return None
            return make_record(transient[-1], run.probes, run.tstop, source=f"deck {run.name}")
        except (RawError, CrossingError, RunError):
            return None

    def simulate(self, run, folder=None):
        folder = folder or self.folder
        deck_path = folder / "deck.sp"
        raw_path = folder / "run.raw"
        try:
            deck_path.write_text(run.deck)
            raw_path.unlink(missing_ok=True)
        except OSError as error:
            raise (space_error(folder, f"cannot write {deck_path.name}", error)
                   or RunError(f"deck {run.name}: cannot write in {folder}: {error.strerror or error}")) from None
        start = time.monotonic()
        try:
            process = subprocess.Popen([self.executable, "-b", "-r", raw_path.name, deck_path.name],
                                       cwd=folder, env=self.environment(), stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise RunError(f"deck {run.name}: cannot start {self.executable}: {error.strerror or error}") from None
        with process.stdout, ended_on_error(process):
            output = process.stdout.read()
        cpu = reap(process)
        wall = time.monotonic() - start
        self.stats.runs += 1
        self.stats.processes += 1
        self.stats.cpu_seconds += cpu
        self.stats.wall_seconds += wall
        self.last_cpu, self.last_wall = cpu, wall
        write_log(folder, output)
        if process.returncode != 0:
            faults = " | ".join(ngspice_faults(output)) or "no error line in its output"
            raise RunError(f"deck {run.name}: ngspice exited with {process.returncode}: {faults}")
        try:
            plots = read_raw(raw_path)
            transient = [plot for plot in plots if plot.plotname.lower().startswith("transient")]
            if not transient:
                raise RawError(f"{raw_path}: no transient plot")
            return make_record(transient[-1], run.probes, run.tstop, source=f"deck {run.name}")
        except (RawError, CrossingError) as error:
            raise RunError(f"deck {run.name}: {error}") from error
