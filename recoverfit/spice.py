import os
import re
import resource
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template


from . import waveform
from .cache import SCHEMA, Cache, run_key
from .errors import CrossingError, RawError, RunError
from .raw import read_raw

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


@dataclass
class RunStats:
    runs: int = 0
    cached: int = 0
    unreadable: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0

    def add(self, other):
        self.runs += other.runs
        self.cached += other.cached
        self.unreadable += other.unreadable
        self.cpu_seconds += other.cpu_seconds
        self.wall_seconds += other.wall_seconds

    def as_dict(self):
        return {"runs": self.runs, "cached": self.cached, "unreadable": self.unreadable,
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


def require_ngspice(executable="ngspice"):
    if shutil.which(executable) is None:
        raise RunError(f"{executable} is not on PATH")


def _short(value):
    # ten digits keep a 10 ns crossing to 1e-18 s and the record near a few hundred bytes
    return float(f"{float(value):.10g}")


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

    def __init__(self, kit, folder, cache_folder=None, executable="ngspice"):
        self.kit = kit
        self.folder = Path(folder)
        self.cache = Cache(cache_folder) if cache_folder else None
        self.executable = executable
        self.stats = RunStats()
        require_ngspice(executable)
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(kit.spiceinit, self.folder / ".spiceinit")
        except OSError as error:
            raise RunError(f"cannot set up the run folder {self.folder}: {error.strerror or error}") from None

    def environment(self):
        env = dict(os.environ)
        env["PDK"] = self.kit.name
        env["PDK_ROOT"] = str(self.kit.root.parent)
        return env

    def key(self, run):
        return run_key(run.deck, self.folder, self.kit, run.probes.as_dict(), self.search_path())

    def search_path(self):
        return [Path(self.kit.corner_lib).parent]

    def run(self, run):
        try:
            key = self.key(run)
        except RunError as error:
            raise RunError(f"deck {run.name}: {error}") from error
        if self.cache:
            unreadable = self.cache.unreadable
            record = self.cache.get(key)
            self.stats.unreadable += self.cache.unreadable - unreadable
            if record is not None:
                self.stats.cached += 1
                return record
        record = self.simulate(run)
        if self.cache:
            self.cache.put(key, record)
        return record

    def simulate(self, run):
        deck_path = self.folder / "deck.sp"
        raw_path = self.folder / "run.raw"
        try:
            deck_path.write_text(run.deck)
            raw_path.unlink(missing_ok=True)
        except OSError as error:
            raise RunError(f"deck {run.name}: cannot write in {self.folder}: {error.strerror or error}") from None
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        try:
            process = subprocess.Popen([self.executable, "-b", "-r", raw_path.name, deck_path.name],
                                       cwd=self.folder, env=self.environment(),
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise RunError(f"deck {run.name}: cannot start {self.executable}: {error.strerror or error}") from None
        output, _ = process.communicate()
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.stats.runs += 1
        self.stats.cpu_seconds += cpu
        self.stats.wall_seconds += wall
        self.last_cpu, self.last_wall = cpu, wall
        (self.folder / "ngspice.log").write_text(output)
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
