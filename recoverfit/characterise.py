import json
import multiprocessing
import os
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

from .arcs.bench import Bench, Corner
from .arcs.capacitance import CapacitanceBench
from .arcs.constraint import AsyncBench, Entry, output_senses
from .arcs.delay import ClockedBench, worst
from .errors import RecoverfitError, RunError
from .kit import load_kit, write_atomic
from .spice import Runner, RunStats

TAU_GUESS = 0.2e-9
TAU_TRIES = 6


@dataclass(frozen=True)
class Context:
    """Everything a worker needs to build a cell's benches, in picklable form."""

    kit: str
    header: dict
    cell: str
    ports: tuple
    config: dict
    corner: Corner
    options: str
    criteria: dict
    tau: float = None

    def bench(self, kit):
        return Bench(kit, self.header, self.cell, list(self.ports), self.corner, self.options, tau=self.tau)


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


def _call(function, *args):
    if "error" in _worker:
        raise _worker["error"]
    runner = _worker["runner"]
    runner.stats = RunStats()
    result = function(_worker["kit"], runner, *args)
    return result, runner.stats


def task_tau(kit, runner, context):
    guess = TAU_GUESS
    smallest_slew = context.header["delay_template"]["index_1"][0] * 1e-9
    smallest_load = context.header["delay_template"]["index_2"][0] * 1e-12
    for _ in range(TAU_TRIES):
        bench = replace(context, tau=guess).bench(kit)
        clocked = ClockedBench(bench, runner, context.config["clock"], context.config["data"][0],
                               context.config["clear"], context.config["outputs"])
        try:
            result = clocked.measure(smallest_slew, smallest_load, context.config["outputs"][0])
        except RunError as error:
            last_error = error
            guess *= 8
            continue
        return result["clock_rise_q_rise"]["delay"]
    raise RunError(f"{context.cell} {context.corner.name}: no clock-to-Q found up to tau {guess / 8:.3e} s: {last_error}")


def task_edges(kit, runner, context, slew, load, output):
    bench = context.bench(kit)
    clocked = ClockedBench(bench, runner, context.config["clock"], context.config["data"][0],
                           context.config["clear"], context.config["outputs"])
    return clocked.measure(slew, load, output)


def task_capacitance(kit, runner, context, pin, slew, states):
    bench = context.bench(kit)
    return CapacitanceBench(bench, runner, states, reset=context.config["clear"]).measure(pin, slew)


def task_constraints(kit, runner, context, kind, entries, guess):
    """Entries of one table in order, each warm from the one before."""
    bench = context.bench(kit)
    config = context.config
    asynchronous = AsyncBench(bench, runner, config["clear"], config["clock"], config["data"][0],
                              output_senses(config), 0, context.criteria)
    index = context.header["constraint_template"]
    results = []
    for row, column in entries:
        entry = Entry(kind, index["index_1"][row] * 1e-9, index["index_2"][column] * 1e-9)
        result = asynchronous.search(entry, guess)
        result.update(row=row, column=column)
        results.append(result)
        guess = result["pass_fail"]
    return results


class Progress:
    """Finished searches and tables of one characterisation, printed as they finish."""

    def __init__(self, name, log=print, terminal=None):
        self.name = name
        self.log = log
        self.terminal = sys.stdout.isatty() if terminal is None else terminal
        self.started = time.monotonic()
        self.tables = {}
        self.runs = 0
        self.lock = threading.Lock()

    def add(self, table, units, searches=False):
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
                self.log(self.line(f"{table} finished"), flush=True)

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
        if self.terminal:
            self.log("", flush=True)


class Pool:
    def __init__(self, build, kit_name, pdk_root, workers, cache=True, progress=None):
        self.workers = workers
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
        future = self.executor.submit(_call, function, *args)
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
        self.manager.shutdown()


STATES = {
    "CLK": lambda config: {config["data"][0]: 0},
    "data": lambda config: {config["clock"]: 0},
    "clear": lambda config: {config["clock"]: 0, config["data"][0]: 0},
}


def capacitance_states(config):
    states = {config["clock"]: STATES["CLK"](config), config["clear"]: STATES["clear"](config)}
    for pin in config["data"]:
        states[pin] = STATES["data"](config)
    return states


def characterise(kitdata, cell, config, corner, options, criteria, build, workers, pdk_root=None, log=print,
                 grid=None):
    """Every arc of one flip-flop at one corner, written to build/results/CORNER/CELL.json."""
    started = time.monotonic()
    header = kitdata["header"]
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    header = {**header, "delay_template": {**header["delay_template"], **grid}} if grid else header
    context = Context(kitdata["kit"], header, cell, tuple(kitdata["cells"][cell]["ports"]), config,
                      corner, options, criteria)
    progress = Progress(f"{cell} {corner.name}", log)
    pool = Pool(build, kitdata["kit"], pdk_root, workers, progress=progress)
    try:
        tau = pool.result(pool.submit(task_tau, context))
        log(f"{cell} {corner.name}: tau {tau * 1e12:.1f} ps")
        context = replace(context, tau=tau)

        constraint = header["constraint_template"]
        delay = header["delay_template"]
        rows, columns = len(constraint["index_1"]), len(constraint["index_2"])
        for kind in ("recovery", "removal"):
            progress.add(kind, rows * columns, searches=True)
        for output in config["outputs"]:
            progress.add(f"edges {output}", len(delay["index_1"]) * len(delay["index_2"]))
        progress.add("capacitance", len(config["inputs"]))

        first_column = {kind: pool.submit(task_constraints, context, kind, [(row, 0) for row in range(rows)], None,
                                          table=kind, units=rows)
                        for kind in ("recovery", "removal")}

        edge_futures = {}
        for i, slew in enumerate(delay["index_1"]):
            for j, load in enumerate(delay["index_2"]):
                for output in config["outputs"]:
                    edge_futures[(i, j, output)] = pool.submit(task_edges, context, slew * 1e-9, load * 1e-12, output,
                                                               table=f"edges {output}")
        capacitance_slew = delay["index_1"][1] * 1e-9
        states = capacitance_states(config)
        capacitance_futures = {pin: pool.submit(task_capacitance, context, pin, capacitance_slew, states,
                                                table="capacitance")
                               for pin in config["inputs"]}

        tables = {kind: {} for kind in first_column}
        row_futures = []
        for kind, future in first_column.items():
            for result in pool.result(future):
                tables[kind][(result["row"], result["column"])] = result
                if columns > 1:
                    row_futures.append((kind, pool.submit(
                        task_constraints, context, kind, [(result["row"], column) for column in range(1, columns)],
                        result["pass_fail"], table=kind, units=columns - 1)))
        for kind, future in row_futures:
            for result in pool.result(future):
                tables[kind][(result["row"], result["column"])] = result

        edges = {key: pool.result(future) for key, future in edge_futures.items()}
        capacitance = {pin: pool.result(future) for pin, future in capacitance_futures.items()}
    finally:
        pool.close()
        progress.close()

    results = {
        "cell": cell,
        "corner": asdict(corner),
        "run_id": f"{corner.name}-{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}",
        "tau": tau,
        "criteria": criteria,
        "options": options,
        "constraints": {
            kind: {"pin": config["clear"], "related_pin": config["clock"],
                   "index_1": constraint["index_1"], "index_2": constraint["index_2"],
                   "entries": [tables[kind][(row, column)] for row in range(rows) for column in range(columns)]}
            for kind in tables
        },
        "edges": _edge_tables(edges, config, delay),
        "edges_index": {"index_1": delay["index_1"], "index_2": delay["index_2"]},
        "capacitance": {pin: {**value, "slew": capacitance_slew} for pin, value in capacitance.items()},
        "stats": {**pool.stats.as_dict(), "minutes": round((time.monotonic() - started) / 60, 2), "workers": workers},
    }
    path = Path(build) / "results" / corner.name / f"{cell}.json"
    write_atomic(path, json.dumps(results, indent=1) + "\n")
    return results


def _edge_tables(edges, config, delay):
    """7x7 tables of each output, the slowest side state where several apply."""
    rows, columns = len(delay["index_1"]), len(delay["index_2"])
    events = {"rising_edge": ("clock_rise_q_rise", "clock_rise_q_fall"), "clear": ("clear_clock_high", "clear_clock_low")}
    tables = {}
    for output in config["outputs"]:
        for timing_type, names in events.items():
            grouped = {}
            for i in range(rows):
                for j in range(columns):
                    measured = edges[(i, j, output)]
                    for name in names:
                        direction = measured[name]["direction"]
                        grouped.setdefault(direction, {}).setdefault((i, j), []).append(measured[name])
            for direction, cells in grouped.items():
                tables.setdefault(output, {}).setdefault(timing_type, {})[direction] = {
                    "delay": [[worst([m["delay"] for m in cells[(i, j)]]) for j in range(columns)] for i in range(rows)],
                    "transition": [[worst([m["transition"] for m in cells[(i, j)]]) for j in range(columns)]
                                   for i in range(rows)],
                }
    return tables
