import json
import math
import os
import time
from concurrent.futures import FIRST_COMPLETED, wait
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from .arcs.bench import Bench, Corner
from .arcs.capacitance import CapacitanceBench
from .arcs.constraint import COST, ConstraintBench, Entry, NonSeqBench, Prediction
from .arcs.pulse import Pulse, PulseBench
from .arcs.delay import ClockedBench, LatchBench, edge_events, worst
from .cell import OTHER_HISTORY, Cell
from .errors import RunError
from .kit import write_atomic
from .plan import constraint_grids as plan_grids
from .plan import (capacitance_states, constraint_tables, criterion_record, entry_variants,
                   pulse_name, pulse_tables, side_name, table_name, table_timing, variant_name)
from .pool import Progress, make_pool
from .search import accuracy_bound, extrapolate, floor_for, prediction_margin, seeded_prediction
from .spice import new_run_id

TAU_GUESS = 0.2e-9
TAU_TRIES = 6


@dataclass(frozen=True)
class Context:
    """Everything a worker needs to build a cell's benches, in picklable form."""

    kit: str
    header: dict
    cell: Cell
    ports: tuple
    corner: Corner
    options: str
    criteria: dict
    tau: float = None
    cost: tuple = tuple(COST.items())

    def bench(self, kit):
        return Bench(kit, self.header, self.cell.name, list(self.ports), self.corner, self.options, tau=self.tau)


def edge_bench(bench, runner, cell, mode=None):
    """The bench of the output edges: a flip-flop's clock, clear and preset in one scan mode, a latch's gate,
    data and clear."""
    if cell.latch:
        return LatchBench(bench, runner, cell)
    return ClockedBench(bench, runner, cell, mode)


def task_tau(kit, runner, context, guess=TAU_GUESS):
    """The clock-to-output delay (a latch: gate-to-output) of the stored state rising, at the smallest slew and
    load, the first guess of tau eight times larger at each try that finds none."""
    smallest_slew = context.header["delay_template"]["index_1"][0] * 1e-9
    smallest_load = context.header["delay_template"]["index_2"][0] * 1e-12
    first = edge_events(context.cell)
    event = next(iter(first.values()))[0]
    for _ in range(TAU_TRIES):
        bench = replace(context, tau=guess).bench(kit)
        try:
            result = edge_bench(bench, runner, context.cell).measure(smallest_slew, smallest_load,
                                                                     context.cell.outputs[0])
        except RunError as error:
            last_error = error
            guess *= 8
            continue
        return result[event]["delay"]
    raise RunError(f"{context.cell.name} {context.corner.name}: no clock-to-output found up to tau {guess / 8:.3e} "
                   f"s: {last_error}")


def measured_counts(runner):
    """The records a task's runner has used so far, by the run that measured them."""
    return runner.stats.counts() if runner is not None else {}


def measured_since(runner, before):
    """The records used since `before`, a snapshot of measured_counts, by the run that measured them."""
    after = measured_counts(runner)
    return {run_id: count - before.get(run_id, 0) for run_id, count in sorted(after.items())
            if count > before.get(run_id, 0)}


def combined_counts(counts):
    """Several entries' records by measuring run, summed."""
    total = {}
    for entry in counts:
        for run_id, count in entry.items():
            total[run_id] = total.get(run_id, 0) + count
    return dict(sorted(total.items()))


def task_edges(kit, runner, context, slew, load, output, mode=None):
    chosen = None if mode is None else context.cell.scan_modes[mode]
    before = measured_counts(runner)
    found = edge_bench(context.bench(kit), runner, context.cell, chosen).measure(slew, load, output)
    return {**found, "measured_by": measured_since(runner, before)}


def task_capacitance(kit, runner, context, pin, slew, states):
    return CapacitanceBench(context.bench(kit), runner, context.cell, states).measure(pin, slew)


def constraint_bench(bench, runner, cell, criteria, table, cost=None):
    """The bench that searches the entries of one constraint table."""
    if table["kind"].startswith("non_seq"):
        return NonSeqBench(bench, runner, cell, criteria, cost)
    mode = cell.scan_modes[table["mode"]] if "mode" in table else None
    return ConstraintBench(bench, runner, cell, criteria, table["pin"], table.get("forced"), mode, cost)


def task_constraints(kit, runner, context, table, entries, known=None, seed=None):
    """Entries of one table in order, each side state predicted from the seed's same entry (`seed`: the seed's
    tau and its table, entries by (row, column)) or from the finished neighbours in `known` and in this task; the
    errors of the earlier predictions set the width of the first step. Each result carries the errors of its own
    predictions under "prediction_errors"."""
    cost = dict(context.cost)
    bench = constraint_bench(context.bench(kit), runner, context.cell, context.criteria, table, cost)
    index = table_index(table, context)
    known = dict(known or {})
    floor = floor_for(table["kind"])
    results = []
    for row, column in entries:
        predictions, methods = {}, {}
        errors = earlier_errors(known, row, column)

        def predictor(name, found):
            searched = {other: side for other, side in found.items() if "pass_fail" in side}
            if cost["predict"] and searched:
                method, centre, difference = side_prediction(name, searched, row, column, known)
            elif cost["predict"]:
                method, centre, difference = predict(name, row, column, known, index, context.tau, seed)
            else:
                method, centre, difference = nearest(name, row, column, known)
            if method == "nearest":
                return Prediction.around(centre, floor, context.tau)
            if method is None:
                return None
            key = f"{name}|{method}"
            fallback = Prediction.around(centre, floor, context.tau).margin
            predictions[name] = Prediction(centre, prediction_margin(errors.get(key, []), centre, floor, fallback),
                                           difference)
            methods[name] = key
            return predictions[name]

        seed_entry = seed["entries"].get((row, column)) if seed else None
        prune = seed_entry if seed_entry is not None and cost["prune"] else None
        before = measured_counts(runner)
        result, found = search_entry(bench, table, index, row, column, predictor, prune)
        own = {}
        for name, side in found.items():
            if name in predictions and "pass_fail" in side:
                own[methods[name]] = abs(predictions[name].centre - side["pass_fail"])
        result.update(row=row, column=column, prediction_errors=own, measured_by=measured_since(runner, before))
        known[(row, column)] = result
        results.append(result)
    return results


def earlier_errors(known, row, column):
    """The errors of the predictions at the finished entries towards the smallest slews of (row, column), by side
    state and method, in a fixed order, so that a bracket does not depend on which entries other workers have
    finished."""
    errors = {}
    for place in sorted(known):
        if place[0] <= row and place[1] <= column and place != (row, column):
            for key, error in known[place].get("prediction_errors", {}).items():
                errors.setdefault(key, []).append(error)
    return errors


def side_values(result):
    """Each side state's own result of a finished entry, by name."""
    return result.get("sides", {"": result})


def side_prediction(name, searched, row, column, known):
    """A side state of an entry from another side state of the same entry, already searched, plus the difference
    between the two at the nearest finished entry where both were searched ("side"), or with no difference where
    none is ("side, same entry")."""
    first = next(iter(searched))
    own = searched[first]
    for place in ((row, column - 1), (row - 1, column), (row - 1, column - 1), *sorted(known)):
        sides = side_values(known[place]) if place in known else {}
        if "pass_fail" in sides.get(name, {}) and "pass_fail" in sides.get(first, {}):
            offset = {criterion: sides[name][criterion] - sides[first][criterion]
                      for criterion in ("pass_fail", "margin")}
            centre = own["pass_fail"] + offset["pass_fail"]
            return "side", centre, max(own["margin"] + offset["margin"] - centre, 0.0)
    return "side, same entry", own["pass_fail"], max(own["margin"] - own["pass_fail"], 0.0)


def nearest(name, row, column, known):
    """Without predicted brackets: the finished entry to the left, else the one above, as the centre of a bracket
    of fixed width ("nearest")."""
    for place in ((row, column - 1), (row - 1, column)):
        if place in known:
            side = side_values(known[place]).get(name, {})
            return "nearest", side.get("pass_fail", known[place]["pass_fail"]), None
    return None, None, None


def predict(name, row, column, known, index, tau, seed=None):
    """The predicted value of one side state of an entry, as (method, centre, margin minus pass-fail).

    Cold, from the finished neighbours of the table: across both slew axes where the three neighbours towards the
    smallest slews are known ("neighbours": v(r, c-1) + v(r-1, c) - v(r-1, c-1)), else extrapolated along one
    slew axis through the last two entries ("row" or "column") or from the one before it ("row, one point" or
    "column, one point").

    Seeded: the entry at the smallest slews from the seed's ("seed": v0 scaled by the ratio of tau plus the seed's
    slew part); an inner entry as cold plus the seed's mixed difference ("seed, neighbours"); an entry of the
    first row or column from the one before it plus the seed's step, scaled by this corner's previous step over
    the seed's ("seed, row", "seed, column") or by the ratio of tau ("seed, row, one point", "seed, column, one
    point"). (None, None, None) where nothing predicts it."""
    def value(result, criterion="pass_fail"):
        side = side_values(result).get(name, {})
        return side[criterion] if criterion in side else result[criterion]

    def difference(result):
        return max(value(result, "margin") - value(result), 0.0)

    def from_seed():
        own = value(known[(0, 0)]) if (0, 0) in known else None
        return ("seed", seeded_prediction(value(entry), value(seed["entries"][(0, 0)]), seed["tau"], tau, own),
                difference(entry) * ratio)

    corner = [(row, column - 1), (row - 1, column), (row - 1, column - 1)]
    seeded = seed is not None and all(place in seed["entries"] for place in [(row, column), (0, 0), *corner]
                                      if min(place) >= 0)
    if seeded:
        entry = seed["entries"][(row, column)]
        ratio = tau / seed["tau"]
        if (row, column) == (0, 0) or not any(place in known for place in corner):
            return from_seed()
    if all(place in known for place in corner):
        left, above, diagonal = (known[place] for place in corner)
        centre = value(left) + value(above) - value(diagonal)
        spread = max(difference(left) + difference(above) - difference(diagonal), 0.0)
        if not seeded:
            return "neighbours", centre, spread
        # the seed's mixed difference carries the part of the table that the three neighbours cannot
        seed_left, seed_above, seed_diagonal = (seed["entries"][place] for place in corner)
        mixed = value(entry) - value(seed_left) - value(seed_above) + value(seed_diagonal)
        return "seed, neighbours", centre + mixed, spread
    if seeded:
        # along the first row or column: the seed's step from the entry before, scaled by this corner's own step
        # over the seed's one entry further back, or by the ratio of tau where there is none
        previous = (row, column - 1) if row == 0 else (row - 1, column)
        before = (row, column - 2) if row == 0 else (row - 2, column)
        if previous not in known:
            return from_seed()
        step = value(entry) - value(seed["entries"][previous])
        axis = "row" if row == 0 else "column"
        if min(before) >= 0 and before in known and before in seed["entries"]:
            seed_step = value(seed["entries"][previous]) - value(seed["entries"][before])
            if seed_step != 0:
                ratio = (value(known[previous]) - value(known[before])) / seed_step
                return f"seed, {axis}", value(known[previous]) + step * ratio, difference(known[previous])
        return f"seed, {axis}, one point", value(known[previous]) + step * ratio, difference(known[previous])
    # along one axis the constraints of every table of the first run (sg13g2_dfrbp_1 at tt) lie nearer a straight
    # line in the square root of the slew than in the slew itself
    across = [c for c in range(column) if (row, c) in known]
    down = [r for r in range(row) if (r, column) in known]
    if across:
        axis = [math.sqrt(index["index_2"][c]) for c in across[-2:]]
        centre = extrapolate(axis, [value(known[(row, c)]) for c in across[-2:]], math.sqrt(index["index_2"][column]))
        return "row" if len(axis) > 1 else "row, one point", centre, difference(known[(row, across[-1])])
    if down:
        axis = [math.sqrt(index["index_1"][r]) for r in down[-2:]]
        centre = extrapolate(axis, [value(known[(r, column)]) for r in down[-2:]], math.sqrt(index["index_1"][row]))
        return "column" if len(axis) > 1 else "column, one point", centre, difference(known[(down[-1], column)])
    return None, None, None


def side_leads(entry, floor):
    """How far the binding side state of a finished entry lies above each other one, in units of the accuracy
    bound at its value, the smaller of the two criteria; a side pruned there carries the lead it was pruned on.
    Sides of the other history that passed their check are left out. None where the entry has one side state or
    its sides bind differently by criterion."""
    sides = {name: side for name, side in entry.get("sides", {}).items() if "checked" not in side}
    if len(sides) < 2:
        return None
    searched = {name: side for name, side in sides.items() if "pruned" not in side}
    binding = {criterion: max(searched, key=lambda name: searched[name][criterion])
               for criterion in ("pass_fail", "margin")}
    if binding["pass_fail"] != binding["margin"]:
        return None
    top = searched[binding["pass_fail"]]
    leads = {}
    for name, side in sides.items():
        if name == binding["pass_fail"]:
            continue
        if "pruned" in side:
            leads[name] = side["lead"]
            continue
        leads[name] = min((top[criterion] - side[criterion]) / accuracy_bound(top[criterion], floor)
                          for criterion in ("pass_fail", "margin"))
    return binding["pass_fail"], leads


def prune_decision(seed_entry, floor):
    """The side state to search in full and the leads of the others, where the seed's last full search shows
    one side binding every other by more than the accuracy bound; else None."""
    found = side_leads(seed_entry, floor)
    if found is None:
        return None
    binding, leads = found
    if all(lead > 1 for lead in leads.values()):
        return binding, leads
    return None


def search_entry(bench, table, index, row, column, predictor=None, seed_entry=None):
    """Both criteria of one entry in every side state, and the worst of them with the side that set it; `predictor`
    gives each side state's first bracket from its name and the sides found so far. With a seed entry whose one
    side binds every other by more than the accuracy bound, that side is searched and the others get one run of
    each criterion at its values, which must pass; a side that fails is searched in full. The other history of a
    setup or hold entry gets one run of each criterion at the largest values of the first, and is searched in
    full where it fails there."""
    variants = {variant_name(table, side, start): Entry(table["kind"], index["index_1"][row] * 1e-9,
                                                        index["index_2"][column] * 1e-9, table["edge"], side, start)
                for side, start in entry_variants(table)}
    later = {name: entry for name, entry in variants.items()
             if "histories" in table and entry.start == OTHER_HISTORY}
    first = {name: entry for name, entry in variants.items() if name not in later}
    predictor = predictor or (lambda name, found: None)
    decision = prune_decision(seed_entry, floor_for(table["kind"])) if seed_entry is not None else None
    if decision is not None and set(decision[1]) | {decision[0]} != set(first):
        decision = None
    found = {}
    if decision is None:
        for name, entry in first.items():
            found[name] = bench.search(entry, predictor(name, found))
    else:
        binding, leads = decision
        found[binding] = bench.search(first[binding], predictor(binding, found))
        values = {criterion: found[binding][criterion] for criterion in ("pass_fail", "margin")}
        for name, lead in leads.items():
            found[name] = checked_side(bench, first[name], values, lambda: predictor(name, found),
                                       {"pruned": True, "lead": lead}, "fell_back")
    if later:
        values = {criterion: worst_of_sides(found)[criterion] for criterion in ("pass_fail", "margin")}
        for name, entry in later.items():
            found[name] = checked_side(bench, entry, values, lambda: predictor(name, found), {"checked": True},
                                       "check_failed")
    return worst_of_sides(found), found


def checked_side(bench, entry, values, prediction, passed_record, failed_key):
    """One run of each criterion of a side state at `values`; where both pass, `passed_record` with the values
    and the runs, else the side searched in full and marked `failed_key`. The runs at the values count in either
    case, except a relaxed run that the full search reads again and counts."""
    passed, runs = bench.passes_at(entry, values)
    if passed:
        return {**passed_record, "passed_at": values, "runs_pass_fail": 1, "runs_margin": runs - 1}
    result = bench.search(entry, prediction())
    shared = 1 if "relaxed_delay" in result else 0
    return {**result, failed_key: True, "runs_pass_fail": result["runs_pass_fail"] + 1,
            "runs_margin": result["runs_margin"] + runs - 1 - shared}


def worst_of_sides(found):
    """The largest value of each criterion over the side states searched in full, with the side that gave it; a
    pruned or checked side passed at the values of the others, so it cannot be larger."""
    if not found:
        raise ValueError("no side state to pick from")
    if len(found) == 1:
        return dict(next(iter(found.values())))
    searched = {name: result for name, result in found.items() if "pruned" not in result and "checked" not in result}
    worst = {}
    for criterion in ("pass_fail", "margin"):
        side = max(searched, key=lambda name: searched[name][criterion])
        worst[criterion] = searched[side][criterion]
        worst[f"bracket_{criterion}"] = searched[side][f"bracket_{criterion}"]
        worst[f"bound_{criterion}"] = searched[side][f"bound_{criterion}"] + [side]
        worst[f"runs_{criterion}"] = sum(result[f"runs_{criterion}"] for result in found.values())
        if criterion == "margin" and "conditioning" in searched[side]:
            worst["conditioning"] = searched[side]["conditioning"]
    worst["sides"] = dict(found)
    for key, marked in (("pruned", "pruned"), ("fell_back", "fell_back"), ("checked", "checked"),
                        ("check_failed", "check_failed")):
        names = [name for name, result in found.items() if result.get(marked)]
        if names:
            worst[key] = names
    return worst


def task_pulses(kit, runner, context, side, guess=None):
    """One side state of a pulse over every slew, each search warm from the one before, the first from `guess`
    (a seed's width scaled by the ratio of tau) where given."""
    bench = PulseBench(context.bench(kit), runner, context.cell, context.criteria)
    results = []
    for slew in context.header["pulse_template"]["index_1"]:
        pulse = Pulse(side["pin"], side["sense"], slew * 1e-9, side["state"], side.get("clock_level", 0))
        before = measured_counts(runner)
        found = bench.search(pulse, guess)
        result = {**found, "measured_by": measured_since(runner, before)}
        results.append(result)
        guess = result["width"]
    return results


def worst_side(sides):
    """The widest pulse over the side states, with the names of those that set it."""
    if not sides:
        raise ValueError("no side state to pick from")
    widest = max(side["width"] for side in sides.values())
    names = [name for name, side in sides.items() if side["width"] == widest]
    return names, sides[names[0]]


def table_index(table, context):
    """A constraint table's own grid, else the constraint template of the context's header."""
    return table.get("index") or context.header["constraint_template"]


def constraint_wavefront(pool, context, tables, seeds):
    """Every entry of every constraint table on its own grid, each submitted as soon as the entries above and to
    the left of it are finished, because it is predicted from them and from the errors of their predictions."""
    found = {table_name(table): {} for table in tables}
    waiting, submitted = {}, set()

    def ready(name, row, column):
        known = found[name]
        return (row == 0 or (row - 1, column) in known) and (column == 0 or (row, column - 1) in known)

    def launch():
        for table in tables:
            name = table_name(table)
            index = table_index(table, context)
            for row in range(len(index["index_1"])):
                for column in range(len(index["index_2"])):
                    if (name, row, column) not in submitted and ready(name, row, column):
                        submitted.add((name, row, column))
                        known = {place: result for place, result in found[name].items()
                                 if place[0] <= row and place[1] <= column}
                        future = pool.submit(task_constraints, context, table, [(row, column)], known,
                                             seeds.get(name), table=name, units=1)
                        waiting[future] = (name, row, column)

    launch()
    while waiting:
        done, _ = wait(list(waiting), return_when=FIRST_COMPLETED)
        for future in done:
            name, row, column = waiting.pop(future)
            (result,) = pool.result(future)
            found[name][(row, column)] = result
        launch()
    return found


def seed_tables(seed):
    """A seed corner's constraint tables by name, each with its tau and its entries by (row, column), and its
    pulse widths by table and side."""
    if seed is None:
        return {}, {}
    tables = {table_name(record): {"tau": seed["tau"],
                                   "entries": {(entry["row"], entry["column"]): entry for entry in record["entries"]}}
              for record in seed["constraints"]}
    pulses = {pulse_name(record): {name: [entry["sides"][name]["width"] for entry in record["entries"]]
                                   for name in record["entries"][0]["sides"]}
              for record in seed["pulses"]}
    return tables, pulses


def characterise(kitdata, cell, corner, options, criteria, build, workers, pdk_root=None, log=print, grid=None,
                 seed=None, cost=None, scheduler=None, pulse_grid=None, constraint_grids=None):
    """Every arc of one flip-flop at one corner, written to build/results/CORNER/CELL.json; `seed`, the results of
    a finished corner or supply of the same cell, predicts the first brackets and prunes side states;
    `constraint_grids` gives each constraint table its grid by name (default: the kit's constraint template)."""
    started = time.monotonic()
    header = kitdata["header"]
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    header = {**header, "delay_template": {**header["delay_template"], **grid}} if grid else header
    if pulse_grid:
        header = {**header, "pulse_template": {**header["pulse_template"], "index_1": pulse_grid}}
    cost = {**COST, **(cost or {})}
    context = Context(kitdata["kit"], header, cell, tuple(kitdata["cells"][cell.name]["ports"]), corner, options,
                      criteria, cost=tuple(cost.items()))
    seeds, seed_pulses = seed_tables(seed)
    run_id = new_run_id(corner.name)
    progress = Progress(f"{cell.name} {corner.name}", log)
    pool = make_pool(build, kitdata["kit"], pdk_root, workers, progress=progress, scheduler=scheduler, run_id=run_id)
    try:
        tau = pool.result(pool.submit(task_tau, context, seed["tau"] if seed else TAU_GUESS))
        log(f"{cell.name} {corner.name}: tau {tau * 1e12:.1f} ps" + (f", seed {seed['run_id']} tau "
                                                                     f"{seed['tau'] * 1e12:.1f} ps" if seed else ""))
        context = replace(context, tau=tau)

        delay = header["delay_template"]
        pulse_index = header["pulse_template"]["index_1"]
        tables = constraint_tables(cell, constraint_grids or plan_grids({}, header, cell))
        pulses = pulse_tables(cell)
        for table in tables:
            progress.add(table_name(table), len(table["index"]["index_1"]) * len(table["index"]["index_2"]),
                         searches=True)
        for table in pulses:
            progress.add(pulse_name(table), len(table["sides"]) * len(pulse_index), searches=True)
        for output in cell.outputs:
            progress.add(f"edges {output}", len(delay["index_1"]) * len(delay["index_2"]))
        progress.add("capacitance", len(cell.inputs))

        pulse_futures = []
        for table in pulses:
            futures = []
            for side in table["sides"]:
                widths = seed_pulses.get(pulse_name(table), {}).get(side_name(side))
                guess = widths[0] * tau / seed["tau"] if widths and cost["predict"] else None
                futures.append(pool.submit(task_pulses, context, side, guess, table=pulse_name(table),
                                           units=len(pulse_index)))
            pulse_futures.append((table, futures))
        modes = list(range(len(cell.scan_modes))) if cell.scan else [None]
        edge_futures = {}
        for i, slew in enumerate(delay["index_1"]):
            for j, load in enumerate(delay["index_2"]):
                for output in cell.outputs:
                    for mode in modes:
                        edge_futures[(i, j, output, mode)] = pool.submit(
                            task_edges, context, slew * 1e-9, load * 1e-12, output, mode, table=f"edges {output}",
                            units=1 / len(modes))
        capacitance_slew = delay["index_1"][1] * 1e-9
        states = capacitance_states(cell)
        capacitance_futures = {pin: pool.submit(task_capacitance, context, pin, capacitance_slew, states,
                                                table="capacitance")
                               for pin in cell.inputs}

        found = constraint_wavefront(pool, context, tables, seeds)

        pulse_results = [(table, [pool.result(future) for future in futures]) for table, futures in pulse_futures]
        edges = {key: pool.result(future) for key, future in edge_futures.items()}
        edges_measured_by = {output: [[combined_counts(edges[(i, j, output, mode)].pop("measured_by")
                                                       for mode in modes)
                                       for j in range(len(delay["index_2"]))]
                                      for i in range(len(delay["index_1"]))]
                             for output in cell.outputs}
        capacitance = {pin: pool.result(future) for pin, future in capacitance_futures.items()}
    finally:
        pool.close()
        progress.close()

    measured_by = pool.stats.by_run()
    results = {
        "cell": cell.name,
        "corner": asdict(corner),
        "run_id": run_id,
        "measured_by": measured_by,
        "tau": tau,
        "criteria": criteria,
        "options": options,
        "constraints": [
            constraint_record(table, cell, table["index"],
                              [found[table_name(table)][(row, column)] for row in range(len(table["index"]["index_1"]))
                               for column in range(len(table["index"]["index_2"]))])
            for table in tables
        ],
        "pulses": [_pulse_table(table, sides, pulse_index) for table, sides in pulse_results],
        **edge_results(edges, cell, delay),
        "edges_index": {"index_1": delay["index_1"], "index_2": delay["index_2"]},
        "edges_measured_by": edges_measured_by,
        "capacitance": {pin: {**value, "slew": capacitance_slew} for pin, value in capacitance.items()},
        "stats": {**pool.stats.as_dict(), "minutes": round((time.monotonic() - started) / 60, 2),
                  "workers": pool.workers,
                  "measured": {"runs": sum(part["runs"] for part in measured_by.values()),
                               "cpu_seconds": round(sum(part["cpu_seconds"] for part in measured_by.values()), 3),
                               "run_ids": list(measured_by)}},
        "cost": cost,
        **({"seed": {"corner": seed["corner"]["name"], "run_id": seed["run_id"], "tau": seed["tau"],
                     "stats": seed["stats"], "runs_per_entry": runs_per_entry(seed)}} if seed else {}),
    }
    path = Path(build) / "results" / corner.name / f"{cell.name}.json"
    write_atomic(path, json.dumps(results, indent=1) + "\n")
    return results


def runs_per_entry(results):
    """The mean ngspice runs of a constraint entry, both criteria summed over the side states, by kind, and of a
    pulse width search by its pin's sense, and of every constraint entry together under "all"."""
    found = {}
    for record in results["constraints"]:
        found.setdefault(record["kind"], []).extend(entry["runs_pass_fail"] + entry["runs_margin"]
                                                    for entry in record["entries"])
    every = [runs for values in found.values() for runs in values]
    means = {kind: round(sum(values) / len(values), 2) for kind, values in found.items()}
    if every:
        means["all"] = round(sum(every) / len(every), 2)
    widths = [sum(side["runs"] for side in entry["sides"].values()) for record in results["pulses"]
              for entry in record["entries"]]
    if widths:
        means["min_pulse_width"] = round(sum(widths) / len(widths), 2)
    return means


def constraint_record(table, cell, index, entries):
    related_pin, timing_type = table_timing(table, cell)
    record = {"kind": table["kind"], "timing_type": timing_type, "pin": table["pin"], "related_pin": related_pin,
              "edge": table["edge"], "criterion": criterion_record(table, cell), "index_1": index["index_1"],
              "index_2": index["index_2"], "entries": entries}
    record.update({key: table[key] for key in ("when", "sdf_cond") if key in table})
    return record


def _pulse_table(table, sides, index):
    """Each slew's widest pulse over the side states, with every side's own result."""
    entries = []
    for row in range(len(index)):
        found = {side_name(side): results[row] for side, results in zip(table["sides"], sides)}
        names, worst_result = worst_side(found)
        entries.append({"row": row, "width": worst_result["width"], "slew_limited": worst_result["slew_limited"],
                        "bound_by": names,
                        "measured_by": combined_counts(side["measured_by"] for side in found.values()),
                        "sides": found})
    return {"pin": table["pin"], "sense": table["sense"], "index_1": index, "entries": entries}


def edge_results(edges, cell, delay):
    """The output tables, the slowest over the scan modes, and each mode's own where the modes differ by more
    than the accuracy bound anywhere on the clock-to-output arc."""
    modes = sorted({key[3] for key in edges}, key=lambda mode: -1 if mode is None else mode)
    by_mode = {mode: _edge_tables({key[:3]: value for key, value in edges.items() if key[3] == mode}, cell, delay)
               for mode in modes}
    if len(modes) == 1:
        return {"edges": by_mode[modes[0]]}
    combined = slowest_tables(list(by_mode.values()))
    largest = mode_difference(list(by_mode.values()))
    scan = cell.scan_modes
    split = largest["ratio"] > 1
    results = {"edges": combined,
               "edge_modes": {"split": split, **largest,
                              "modes": [{"when": scan[mode]["when"], "sdf_cond": scan[mode]["sdf_cond"]}
                                        for mode in modes]}}
    if split:
        results["edges_by_mode"] = {output: {scan[mode]["when"]: by_mode[mode][output] for mode in modes}
                                    for output in cell.outputs}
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


def _edge_tables(edges, cell, delay):
    """7x7 tables of each output, the slowest side state where several apply."""
    rows, columns = len(delay["index_1"]), len(delay["index_2"])
    events = edge_events(cell)
    tables = {}
    for output in cell.outputs:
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
