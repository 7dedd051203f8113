"""Job control: the local pool of ngspice workers, the same pool on a dask.distributed cluster, and the progress
lines of a characterisation."""
import multiprocessing
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .cache import tool_part
from .errors import RecoverfitError, RunError
from .kit import load_kit
from .spice import Runner, RunStats, new_run_id

_worker = {}


def _start_worker(folders, kit_name, pdk_root, cache_folder):
    # an error here would break the pool with no message, so it is kept and raised by the first task
    try:
        folder = folders.get()
        kit = load_kit(kit_name, pdk_root)
        _worker["kit"] = kit
        _worker["runner"] = Runner(kit, folder, cache_folder)
    except RecoverfitError as error:
        _worker["error"] = error


def _call(run_id, function, *args):
    if "error" in _worker:
        raise _worker["error"]
    runner = _worker["runner"]
    runner.run_id = run_id
    runner.stats = RunStats()
    result = function(_worker["kit"], runner, *args)
    return result, runner.stats


class Progress:
    """Finished searches and tables of one characterisation, printed as they finish; away from a terminal a line
    is also printed after every `interval` seconds without one."""

    def __init__(self, name, log=print, terminal=None, interval=60.0):
        self.name = name
        self.log = log
        self.terminal = sys.stdout.isatty() if terminal is None else terminal
        self.interval = interval
        self.started = time.monotonic()
        self.printed = self.started
        self.tables = {}
        self.runs = 0
        self.lock = threading.Lock()
        self.stopped = threading.Event()
        self.ticker = None
        if not self.terminal:
            self.ticker = threading.Thread(target=self.tick, daemon=True)
            self.ticker.start()

    def add(self, table, units, searches=False):
        with self.lock:
            self.tables[table] = {"units": units, "done": 0, "searches": searches}

    def advance(self, table, units, runs):
        with self.lock:
            entry = self.tables[table]
            entry["done"] += units
            self.runs += runs
            finished = entry["done"] >= entry["units"]
            if self.terminal:
                self.log("\r" + self.line(), end="", flush=True)
            elif finished:
                self.show(self.line(f"{table} finished"))

    def tick(self):
        while not self.stopped.wait(min(self.interval, 5.0)):
            with self.lock:
                if time.monotonic() - self.printed >= self.interval:
                    self.show(self.line())

    def show(self, text):
        self.log(text, flush=True)
        self.printed = time.monotonic()

    def line(self, event=None):
        searches = [entry for entry in self.tables.values() if entry["searches"]]
        done = sum(entry["done"] for entry in searches)
        total = sum(entry["units"] for entry in searches)
        tables = sum(entry["done"] >= entry["units"] for entry in self.tables.values())
        minutes = (time.monotonic() - self.started) / 60
        head = f"{self.name}: " + (f"{event}, " if event else "")
        return (f"{head}{done}/{total} searches, {tables}/{len(self.tables)} tables, {self.runs} ngspice runs, "
                f"{minutes:.1f} minutes")

    def close(self):
        self.stopped.set()
        if self.ticker is not None:
            self.ticker.join()
        if self.terminal:
            self.log("", flush=True)


class Pool:
    def __init__(self, build, kit_name, pdk_root, workers, cache=True, progress=None, run_id=None):
        self.workers = workers
        self.run_id = run_id or new_run_id("unnamed")
        manager = multiprocessing.Manager()
        folders = manager.Queue()
        for number in range(workers):
            folders.put(str(Path(build) / "runs" / f"w{number:02d}"))
        self.executor = ProcessPoolExecutor(
            max_workers=workers, initializer=_start_worker,
            initargs=(folders, kit_name, pdk_root, str(Path(build) / "cache") if cache else None))
        self.manager = manager
        self.stats = RunStats()
        self.progress = progress

    def submit(self, function, *args, table=None, units=1):
        future = self.executor.submit(_call, self.run_id, function, *args)
        if self.progress is not None and table is not None:
            future.add_done_callback(lambda done: self._advance(done, table, units))
        return future

    def _advance(self, future, table, units):
        if future.cancelled() or future.exception() is not None:
            return
        self.progress.advance(table, units, future.result()[1].runs)

    def result(self, future):
        result, stats = future.result()
        self.stats.add(stats)
        return result

    def close(self):
        self.executor.shutdown()
        if self.manager is not None:
            self.manager.shutdown()


_cluster = {}
_cluster_lock = threading.Lock()


def _cluster_kit(kit_name, pdk_root):
    with _cluster_lock:
        if (kit_name, pdk_root) not in _cluster:
            _cluster[(kit_name, pdk_root)] = load_kit(kit_name, pdk_root)
        return _cluster[(kit_name, pdk_root)]


def _cluster_tool_part(kit_name, pdk_root):
    """The tool part of the cache key as a cluster worker computes it on its own machine."""
    return tool_part(_cluster_kit(kit_name, pdk_root))


def _cluster_call(setup, run_id, function, *args):
    """One task on a dask worker: a runner of its own whose every run has a folder of its own, named by its
    cache key, because a worker runs several tasks at once in threads."""
    build, kit_name, pdk_root, cache_folder = setup
    kit = _cluster_kit(kit_name, pdk_root)
    runner = Runner(kit, Path(build) / "runs" / "cluster", cache_folder, own_folders=True, run_id=run_id)
    result = function(kit, runner, *args)
    return result, runner.stats


class ClusterPool(Pool):
    """The pool on a dask.distributed scheduler, through its client's concurrent.futures executor; a worker whose
    ngspice, OSDI files or .spiceinit differ from this machine's is refused."""

    def __init__(self, build, kit_name, pdk_root, address, cache=True, progress=None, run_id=None):
        self.run_id = run_id or new_run_id("unnamed")
        try:
            from distributed import Client
        except ImportError:
            raise RunError("--scheduler needs dask.distributed: pip install -e '.[cluster]'") from None
        try:
            self.client = Client(address, timeout=30)
        except (OSError, TimeoutError) as error:
            raise RunError(f"cannot reach the dask scheduler at {address}: {error}") from None
        self.setup = (str(build), kit_name, pdk_root, str(Path(build) / "cache") if cache else None)
        local = tool_part(load_kit(kit_name, pdk_root))
        parts = self.client.run(_cluster_tool_part, kit_name, pdk_root)
        if not parts:
            self.client.close()
            raise RunError(f"the dask scheduler at {address} has no worker")
        differing = sorted(worker for worker, part in parts.items() if part != local)
        if differing:
            self.client.close()
            raise RunError(f"dask workers {', '.join(differing)} have another ngspice, OSDI files or .spiceinit than "
                           f"this machine (their part of the cache key differs), so they are refused")
        self.workers = sum(self.client.nthreads().values())
        self.executor = self.client.get_executor(pure=False)
        self.manager = None
        self.stats = RunStats()
        self.progress = progress

    def submit(self, function, *args, table=None, units=1):
        future = self.executor.submit(_cluster_call, self.setup, self.run_id, function, *args)
        if self.progress is not None and table is not None:
            future.add_done_callback(lambda done: self._advance(done, table, units))
        return future

    def close(self):
        self.executor.shutdown()
        self.client.close()


def make_pool(build, kit_name, pdk_root, workers, cache=True, progress=None, scheduler=None, run_id=None):
    """The local pool of `workers` processes, or the cluster of a dask scheduler's address; every task runs under
    the characterisation's run id."""
    if scheduler:
        return ClusterPool(build, kit_name, pdk_root, scheduler, cache, progress, run_id)
    return Pool(build, kit_name, pdk_root, workers, cache, progress, run_id)
