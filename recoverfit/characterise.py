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
from .arcs.constraint import (CAPTURE, STARTS, ConstraintBench, Entry, NonSeqBench, gate_levels, held_levels,
                              margin_criterion, output_senses, scan_modes, timing_word)
from .arcs.pulse import Pulse, PulseBench
from .arcs.delay import ClockedBench, LatchBench, edge_events, worst
from .errors import RecoverfitError, RunError
from .kit import load_kit, write_atomic
from .search import accuracy_bound, floor_for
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


def edge_bench(bench, runner, config, mode=None):
    """The bench of the output edges: a flip-flop's clock, clear and preset in one scan mode, a latch's gate,
    data and clear."""
    data = mode["data"] if mode else config["data"][0]
    arguments = (bench, runner, config["clock"], data, config["clear"], output_senses(config))
    if config["kind"] == "latch":
        return LatchBench(*arguments, gate_levels(config)[1])
    held = held_levels(config, {config["clock"], data, config["clear"], config.get("preset")})
    held.update(mode["levels"] if mode else {})
    return ClockedBench(*arguments, preset=config.get("preset"), held=held,
                        mode=f" when {mode['when']}" if mode else "")


def task_tau(kit, runner, context):
    """The clock-to-output delay (a latch: gate-to-output) of the stored state rising, at the smallest slew and
    load."""
    guess = TAU_GUESS
    smallest_slew = context.header["delay_template"]["index_1"][0] * 1e-9
    smallest_load = context.header["delay_template"]["index_2"][0] * 1e-12
    first = edge_events(context.config)
    event = next(iter(first.values()))[0]
    for _ in range(TAU_TRIES):
        bench = replace(context, tau=guess).bench(kit)
        try:
            result = edge_bench(bench, runner, context.config).measure(smallest_slew, smallest_load,
                                                                       context.config["outputs"][0])
        except RunError as error:
            last_error = error
            guess *= 8
            continue
        return result[event]["delay"]
    raise RunError(f"{context.cell} {context.corner.name}: no clock-to-output found up to tau {guess / 8:.3e} s: "
                   f"{last_error}")


def task_edges(kit, runner, context, slew, load, output, mode=None):
    chosen = None if mode is None else scan_modes(context.config)[mode]
    return edge_bench(context.bench(kit), runner, context.config, chosen).measure(slew, load, output)


def task_capacitance(kit, runner, context, pin, slew, states):
    bench = context.bench(kit)
    config = context.config
    held = held_levels(config, {pin, config["clear"], *states[pin]})
    return CapacitanceBench(bench, runner, states, reset=config["clear"], held=held).measure(pin, slew)


def constraint_bench(bench, runner, config, criteria, table):
    """The bench that searches the entries of one constraint table."""
    if table["kind"].startswith("non_seq"):
        return NonSeqBench(bench, runner, config, criteria)
    mode = scan_modes(config)[table["mode"]] if "mode" in table else None
    return ConstraintBench(bench, runner, config, criteria, table["pin"], table.get("forced"), mode)


def task_constraints(kit, runner, context, table, entries, guesses=None):
    """Entries of one table in order, each side state warm from its own result at the entry before."""
    bench = constraint_bench(context.bench(kit), runner, context.config, context.criteria, table)
    index = context.header["constraint_template"]
    guesses = dict(guesses or {})
    results = []
    for row, column in entries:
        result, found = search_entry(bench, table, index, row, column, guesses)
        guesses.update({name: side["pass_fail"] for name, side in found.items()})
        result.update(row=row, column=column)
        results.append(result)
    return results


def side_guesses(result):
    """The pass-fail value of each side state of a finished entry, by name."""
    return {name: side["pass_fail"] for name, side in result.get("sides", {"": result}).items()}


def entry_variants(table):
    """The side states of a table's entries, as (side, start): the level that the scan enable's edge selects,
    and the starting state of a release."""
    return [(side, start) for side in table.get("sides", [None]) for start in table.get("starts", [CAPTURE])]


def variant_name(table, side, start):
    parts = [f"selecting {side}"] if side is not None else []
    if "starts" in table:
        parts.append(f"from {start}")
    return ", ".join(parts)


def search_entry(bench, table, index, row, column, guesses=None):
    """Both criteria of one entry in every side state, and the worst of them with the side that set it."""
    found = {}
    for side, start in entry_variants(table):
        name = variant_name(table, side, start)
        entry = Entry(table["kind"], index["index_1"][row] * 1e-9, index["index_2"][column] * 1e-9, table["edge"],
                      side, start)
        found[name] = bench.search(entry, (guesses or {}).get(name))
    return worst_of_sides(found), found


def worst_of_sides(found):
    """The largest value of each criterion over the side states, with the side that gave it."""
    if not found:
        raise ValueError("no side state to pick from")
    if len(found) == 1:
        return dict(next(iter(found.values())))
    worst = {}
    for criterion in ("pass_fail", "margin"):
        side = max(found, key=lambda name: found[name][criterion])
        worst[criterion] = found[side][criterion]
        worst[f"bracket_{criterion}"] = found[side][f"bracket_{criterion}"]
        worst[f"bound_{criterion}"] = found[side][f"bound_{criterion}"] + [side]
        worst[f"runs_{criterion}"] = sum(result[f"runs_{criterion}"] for result in found.values())
    worst["sides"] = dict(found)
    return worst


def task_pulses(kit, runner, context, side):
    """One side state of a pulse over every slew, each search warm from the one before."""
    bench = PulseBench(context.bench(kit), runner, context.config, context.criteria)
    results = []
    guess = None
    for slew in context.header["pulse_template"]["index_1"]:
        pulse = Pulse(side["pin"], side["sense"], slew * 1e-9, side["state"], side.get("clock_level", 0))
        result = bench.search(pulse, guess)
        results.append(result)
        guess = result["width"]
    return results


def constraint_tables(config):
    """Recovery and removal of each asynchronous pin and setup and hold of the data pin, in each scan mode;
    setup and hold of the scan enable, the worst over the level it selects; the release of the preset pin
    against that of the clear pin."""
    modes = list(enumerate(scan_modes(config)))

    def where(number, mode):
        return {} if mode is None else {"mode": number, "when": mode["when"], "sdf_cond": mode["sdf_cond"]}

    tables = []
    for number, mode in modes:
        for key, forced in (("clear", 0), ("preset", 1)):
            if config.get(key):
                tables += [{"kind": kind, "pin": config[key], "edge": "rise", "forced": forced,
                            "starts": list(STARTS), **where(number, mode)}
                           for kind in ("recovery", "removal")]
    for number, mode in modes:
        pin = mode["data"] if mode else config["data"][0]
        tables += [{"kind": kind, "pin": pin, "edge": edge, **where(number, mode)}
                   for kind in ("setup", "hold") for edge in ("rise", "fall")]
    if config.get("scan"):
        tables += [{"kind": kind, "pin": config["scan"]["enable"], "edge": edge, "sides": [0, 1]}
                   for kind in ("setup", "hold") for edge in ("rise", "fall")]
    if config.get("clear") and config.get("preset"):
        tables += [{"kind": kind, "pin": config["preset"], "edge": "rise", "related": config["clear"],
                    "starts": list(STARTS)}
                   for kind in ("non_seq_setup", "non_seq_hold")]
    return tables


def pulse_tables(config):
    """Pulses of a flip-flop's clock high and low, or of a latch's gate open, from either stored state, and of
    each asynchronous pin low after storing the state that the pin does not force, with the clock low and high
    or the gate closed."""
    clock = config["clock"]
    idle, active = gate_levels(config)
    latch = config["kind"] == "latch"
    senses = ["high" if active else "low"] if latch else ["high", "low"]
    tables = [{"pin": clock, "sense": sense, "sides": [{"pin": clock, "sense": sense, "state": state}
                                                        for state in (0, 1)]}
              for sense in senses]
    for key, forced in (("clear", 0), ("preset", 1)):
        if config.get(key):
            pin = config[key]
            tables.append({"pin": pin, "sense": "low", "sides": [
                {"pin": pin, "sense": "low", "state": 1 - forced, "clock": clock, "clock_level": level}
                for level in ([idle] if latch else [0, 1])]})
    return tables


def side_name(side):
    if "clock_level" in side:
        return f"{side['clock']} {'high' if side['clock_level'] else 'low'}"
    return f"stored {side['state']}"


def worst_side(sides):
    """The widest pulse over the side states, with the names of those that set it."""
    if not sides:
        raise ValueError("no side state to pick from")
    widest = max(side["width"] for side in sides.values())
    names = [name for name, side in sides.items() if side["width"] == widest]
    return names, sides[names[0]]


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


def capacitance_states(config):
    """Levels of the other inputs while a pin is driven, chosen so that no output switches: the clock or gate
    toggles with the data at the stored 0, the data with the clock or gate idle, the clear and preset pins with
    both; every other input is held at its quiet level."""
    idle = gate_levels(config)[0]
    clock, data = config["clock"], config["data"][0]
    states = {clock: {data: 0}, config["clear"]: {clock: idle, data: 0}}
    if config.get("preset"):
        states[config["preset"]] = {clock: idle, data: 0}
    for pin in config["data"]:
        states[pin] = {clock: idle}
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
        pulse_index = header["pulse_template"]["index_1"]
        rows, columns = len(constraint["index_1"]), len(constraint["index_2"])
        tables = constraint_tables(config)
        pulses = pulse_tables(config)
        for table in tables:
            progress.add(table_name(table), rows * columns, searches=True)
        for table in pulses:
            progress.add(pulse_name(table), len(table["sides"]) * len(pulse_index), searches=True)
        for output in config["outputs"]:
            progress.add(f"edges {output}", len(delay["index_1"]) * len(delay["index_2"]))
        progress.add("capacitance", len(config["inputs"]))

        first_column = [(table, pool.submit(task_constraints, context, table, [(row, 0) for row in range(rows)],
                                            None, table=table_name(table), units=rows))
                        for table in tables]
        pulse_futures = [(table, [pool.submit(task_pulses, context, side, table=pulse_name(table),
                                              units=len(pulse_index)) for side in table["sides"]])
                         for table in pulses]
        modes = list(range(len(scan_modes(config)))) if config.get("scan") else [None]
        edge_futures = {}
        for i, slew in enumerate(delay["index_1"]):
            for j, load in enumerate(delay["index_2"]):
                for output in config["outputs"]:
                    for mode in modes:
                        edge_futures[(i, j, output, mode)] = pool.submit(
                            task_edges, context, slew * 1e-9, load * 1e-12, output, mode, table=f"edges {output}",
                            units=1 / len(modes))
        capacitance_slew = delay["index_1"][1] * 1e-9
        states = capacitance_states(config)
        capacitance_futures = {pin: pool.submit(task_capacitance, context, pin, capacitance_slew, states,
                                                table="capacitance")
                               for pin in config["inputs"]}

        found = {table_name(table): {} for table in tables}
        row_futures = []
        for table, future in first_column:
            for result in pool.result(future):
                found[table_name(table)][(result["row"], result["column"])] = result
                if columns > 1:
                    row_futures.append((table, pool.submit(
                        task_constraints, context, table, [(result["row"], column) for column in range(1, columns)],
                        side_guesses(result), table=table_name(table), units=columns - 1)))
        for table, future in row_futures:
            for result in pool.result(future):
                found[table_name(table)][(result["row"], result["column"])] = result

        pulse_results = [(table, [pool.result(future) for future in futures]) for table, futures in pulse_futures]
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
        "constraints": [
            constraint_record(table, config, constraint,
                              [found[table_name(table)][(row, column)] for row in range(rows) for column in range(columns)])
            for table in tables
        ],
        "pulses": [_pulse_table(table, sides, pulse_index) for table, sides in pulse_results],
        **edge_results(edges, config, delay),
        "edges_index": {"index_1": delay["index_1"], "index_2": delay["index_2"]},
        "capacitance": {pin: {**value, "slew": capacitance_slew} for pin, value in capacitance.items()},
        "stats": {**pool.stats.as_dict(), "minutes": round((time.monotonic() - started) / 60, 2), "workers": workers},
    }
    path = Path(build) / "results" / corner.name / f"{cell}.json"
    write_atomic(path, json.dumps(results, indent=1) + "\n")
    return results


def table_name(table):
    when = f" when {table['when']}" if table.get("when") else ""
    return f"{table['kind']} {table['edge']} {table['pin']}{when}"


def table_timing(table, config):
    """The related pin and timing type of a constraint table."""
    # a release of the preset pin is related to the rising release of the clear pin
    word = "rising" if table.get("related") else timing_word(config)
    return table.get("related", config["clock"]), f"{table['kind']}_{word}"


def constraint_record(table, config, index, entries):
    related_pin, timing_type = table_timing(table, config)
    record = {"kind": table["kind"], "timing_type": timing_type, "pin": table["pin"], "related_pin": related_pin,
              "edge": table["edge"], "criterion": criterion_record(table, config), "index_1": index["index_1"],
              "index_2": index["index_2"], "entries": entries}
    record.update({key: table[key] for key in ("when", "sdf_cond") if key in table})
    return record


def criterion_record(table, config):
    """The margin criterion of a table, and for a pushout the pin whose edge the output delay is taken from: the
    clock, or the constrained pin where an open latch follows it."""
    criterion = margin_criterion(table["kind"], config)
    if criterion != "pushout":
        return {"name": criterion}
    follows = config["kind"] == "latch" and table["kind"] in ("recovery", "setup")
    return {"name": criterion, "from": table["pin"] if follows else config["clock"]}


def pulse_name(table):
    return f"pulse {table['sense']} {table['pin']}"


def _pulse_table(table, sides, index):
    """Each slew's widest pulse over the side states, with every side's own result."""
    entries = []
    for row in range(len(index)):
        found = {side_name(side): results[row] for side, results in zip(table["sides"], sides)}
        names, worst_result = worst_side(found)
        entries.append({"row": row, "width": worst_result["width"], "slew_limited": worst_result["slew_limited"],
                        "bound_by": names, "sides": found})
    return {"pin": table["pin"], "sense": table["sense"], "index_1": index, "entries": entries}


def edge_results(edges, config, delay):
    """The output tables, the slowest over the scan modes, and each mode's own where the modes differ by more
    than the accuracy bound anywhere on the clock-to-output arc."""
    modes = sorted({key[3] for key in edges}, key=lambda mode: -1 if mode is None else mode)
    by_mode = {mode: _edge_tables({key[:3]: value for key, value in edges.items() if key[3] == mode}, config, delay)
               for mode in modes}
    if len(modes) == 1:
        return {"edges": by_mode[modes[0]]}
    combined = slowest_tables(list(by_mode.values()))
    largest = mode_difference(list(by_mode.values()))
    scan = scan_modes(config)
    split = largest["ratio"] > 1
    results = {"edges": combined,
               "edge_modes": {"split": split, **largest,
                              "modes": [{"when": scan[mode]["when"], "sdf_cond": scan[mode]["sdf_cond"]}
                                        for mode in modes]}}
    if split:
        results["edges_by_mode"] = {output: {scan[mode]["when"]: by_mode[mode][output] for mode in modes}
                                    for output in config["outputs"]}
    return results


def slowest_tables(tables):
    """Entry by entry, the largest delay and transition of several sets of output tables."""
    first = tables[0]
    return {output: {timing_type: {direction: {quantity: [[worst([other[output][timing_type][direction][quantity][i][j]
                                                                  for other in tables])
                                                           for j in range(len(row))]
                                                          for i, row in enumerate(values)]
                                               for quantity, values in quantities.items()}
                                   for direction, quantities in directions.items()}
                     for timing_type, directions in arcs.items()}
            for output, arcs in first.items()}


def mode_difference(tables):
    """The largest difference between two scan modes on the clock-to-output arc, in units of the accuracy bound."""
    found = {"ratio": 0.0, "difference": 0.0, "where": ""}
    first, second = tables
    for output, arcs in first.items():
        for timing_type in ("rising_edge", "falling_edge"):
            for direction, quantities in arcs.get(timing_type, {}).items():
                for quantity, values in quantities.items():
                    for i, row in enumerate(values):
                        for j, value in enumerate(row):
                            other = second[output][timing_type][direction][quantity][i][j]
                            bound = accuracy_bound(max(value, other), floor_for("delay"))
                            ratio = abs(value - other) / bound
                            if ratio > found["ratio"]:
                                found = {"ratio": ratio, "difference": abs(value - other),
                                         "where": f"{output} {timing_type} {direction} {quantity} at {i}, {j}"}
    return found


def _edge_tables(edges, config, delay):
    """7x7 tables of each output, the slowest side state where several apply."""
    rows, columns = len(delay["index_1"]), len(delay["index_2"])
    events = edge_events(config)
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
