"""Job control: the local pool of ngspice workers, the same pool on a dask.distributed cluster, and the progress
lines of a characterisation."""
import asyncio
import multiprocessing
import os
import signal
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

# pools open in this process, for the stop signals
_open = []

STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)

# tries of a scheduler's address, and the seconds that each may take
CONNECT_TRIES = 3
CONNECT_SECONDS = 10


def _start_worker(folders, kit_name, pdk_root, cache_folder):
    # The worker leads a process group of its own, which its ngspice runs join, so that one kill of the group
    # ends both and the terminal's interrupt reaches the main process alone.
    os.setpgid(0, 0)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    for number in STOP_SIGNALS[1:]:
        signal.signal(number, signal.SIG_DFL)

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
        self.stopped = False
        _open.append(self)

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

    def stop(self):
        """Kill every worker with its ngspice runs. Called from a signal handler, so it takes no lock; the pids
        are still the workers' because the executor reaps them only at shutdown."""
        self.stopped = True
        for pid in list(self.executor._processes or ()):
            try:
                os.killpg(pid, signal.SIGKILL)
            except ProcessLookupError:
                # not yet a group leader, so not yet running ngspice
                try:
                    os.kill(pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass

    def close(self):
        if self in _open:
            _open.remove(self)
        if self.stopped:
            self.stop()
        self.executor.shutdown(cancel_futures=self.stopped)
        if self.manager is not None:
            self.manager.shutdown()


class Stopped(BaseException):
    """A stop signal taken in the main thread; no handler of errors catches it."""

    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number


def stop_on_signals():
    """Make SIGINT, SIGTERM and SIGHUP kill the workers of every open pool and raise Stopped in the main thread,
    and give the function that puts the former handlers back. A signal that the process was started ignoring
    (nohup, a background job) stays ignored."""
    if threading.current_thread() is not threading.main_thread():
        return lambda: None
    owner = os.getpid()
    previous = {number: signal.getsignal(number) for number in STOP_SIGNALS}
    taken = [number for number, handler in previous.items() if handler != signal.SIG_IGN]

    def stop(number, frame):
        if os.getpid() != owner:
            # a forked worker before it set its own handlers
            signal.signal(number, signal.SIG_DFL)
            os.kill(os.getpid(), number)
            return
        for other in taken:
            signal.signal(other, signal.SIG_IGN)
        for pool in list(_open):
            pool.stop()
        raise Stopped(number)

    def restore():
        for number in taken:
            handler = previous[number]
            signal.signal(number, handler if handler is not None else signal.SIG_DFL)

    for number in taken:
        signal.signal(number, stop)
    return restore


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
        reach_scheduler(address)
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
        self.stopped = False
        _open.append(self)

    def submit(self, function, *args, table=None, units=1):
        future = self.executor.submit(_cluster_call, self.setup, self.run_id, function, *args)
        if self.progress is not None and table is not None:
            future.add_done_callback(lambda done: self._advance(done, table, units))
        return future

    def stop(self):
        # the client is left alone inside a signal handler, and its futures are cancelled by close
        self.stopped = True

    def close(self):
        if self in _open:
            _open.remove(self)
        self.executor.shutdown(wait=not self.stopped)
        self.client.close()


def check_address(address):
    """Refuse a --scheduler that is not of the form SCHEME://HOST:PORT of a dask.distributed transport, before
    anything runs."""
    try:
        from distributed.comm import get_address_host_port
    except ImportError:
        raise RunError("--scheduler needs dask.distributed: pip install -e '.[cluster]'") from None
    try:
        host, port = get_address_host_port(address)
    except ValueError as error:
        raise RunError(f"--scheduler {address!r} is not a scheduler address such as tcp://HOST:8786 ({error})") \
            from None
    if not host or any(character.isspace() for character in host) or not 0 < port < 65536:
        raise RunError(f"--scheduler {address!r} is not a scheduler address such as tcp://HOST:8786")


async def _identity(address, seconds):
    from distributed.comm import connect
    comm = await connect(address, timeout=seconds)
    try:
        await comm.write({"op": "identity", "reply": True})
        return await comm.read()
    finally:
        comm.abort()


def reach_scheduler(address, tries=None, seconds=None):
    """Ask the address who it is, up to `tries` times. The client alone would wait for ever on a port that
    accepts and never answers, because dask bounds the connect but not the handshake after it."""
    tries = tries or CONNECT_TRIES
    seconds = seconds or CONNECT_SECONDS
    reason = None
    for _ in range(tries):
        try:
            identity = asyncio.run(asyncio.wait_for(_identity(address, seconds), seconds))
        except (TimeoutError, asyncio.TimeoutError):
            reason = f"no answer in {seconds:g} s"
            continue
        except Exception as error:
            reason = f"{type(error).__name__} {error}".strip()
            continue
        kind = identity.get("type") if isinstance(identity, dict) else None
        if kind == "Scheduler":
            return
        raise RunError(f"{address} is not a dask scheduler: it answers as {kind or 'no dask server'}")
    raise RunError(f"cannot reach the dask scheduler at {address}: {tries} tries failed, the last with {reason}")


def make_pool(build, kit_name, pdk_root, workers, cache=True, progress=None, scheduler=None, run_id=None):
    """The local pool of `workers` processes, or the cluster of a dask scheduler's address; every task runs under
    the characterisation's run id. The progress lines stop with a pool that cannot be made, because the caller
    closes them only with the pool."""
    try:
        if scheduler:
            return ClusterPool(build, kit_name, pdk_root, scheduler, cache, progress, run_id)
        return Pool(build, kit_name, pdk_root, workers, cache, progress, run_id)
    except BaseException:
        if progress is not None:
            progress.close()
        raise
