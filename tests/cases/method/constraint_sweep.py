# every constraint table of every characterised cell at tt on a fine sweep of each slew axis, the other axis at
# its smallest point, and the points of each axis of each table chosen from them; run from the
# repository after 'make kit', with nothing else on the build folder:
# PYTHONPATH=. .venv/bin/python tests/cases/method/constraint_sweep.py [WORKERS]
# The sweep is written to build/sweep/constraint_sweep.json, and the report again from it with --report.
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

from recoverfit.cell import Cell
from recoverfit.characterise import TAU_GUESS, Context, constraint_wavefront, task_tau
from recoverfit.cli import make_corner
from recoverfit.grid import linear
from recoverfit.kit import load_kit, write_atomic
from recoverfit.lock import build_lock
from recoverfit.plan import constraint_tables, table_name
from recoverfit.pool import Pool
from recoverfit.search import accuracy_bound, floor_for

CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1"]
SLEWS = [0.0186, 0.04, 0.07, 0.11, 0.16, 0.23, 0.33, 0.42, 0.51636, 0.8, 1.263, 1.85, 2.5074]
KIT_POINTS = (0.0186, 0.51636, 1.263, 2.5074)
# an interval is accepted where the margin at every swept slew inside it lies within this share of its bound from
# the line between its ends, because each margin is itself searched only to a tenth of its bound, and the other
# axis and the slews between the swept ones add to the error of the lookup
SHARE = 0.7
AXES = ("index_1", "index_2")
NAMES = {"index_1": "constrained pin", "index_2": "related pin"}
OUT = Path("build/sweep/constraint_sweep.json")


def sweep(workers):
    run_id = f"constraint-sweep-{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}"
    project = tomllib.loads(Path("configs/sg13g2.toml").read_text())
    cells = tomllib.loads(Path("configs/cells.toml").read_text())
    kitdata = json.loads(Path("build/kit.json").read_text())
    kit = load_kit(kitdata["kit"])
    corner = make_corner(kit, project, "tt")
    found = {}
    with build_lock("build", "constraint_sweep.py"):
        pool = Pool("build", kit.name, None, workers, run_id=run_id)
        try:
            contexts = {}
            for name in CELLS:
                cell = Cell.from_config(name, cells[name])
                contexts[name] = Context(kit.name, kitdata["header"], cell, tuple(kitdata["cells"][name]["ports"]),
                                         corner, project["simulation"]["options"], project["criteria"])
            taus = {name: pool.submit(task_tau, context, TAU_GUESS) for name, context in contexts.items()}
            taus = {name: pool.result(future) for name, future in taus.items()}

            def one(name, axis):
                # the swept axis, and the other at its smallest point
                index = {"index_1": [SLEWS[0]], "index_2": [SLEWS[0]], axis: SLEWS}
                context = replace(contexts[name], tau=taus[name])
                tables = [{**table, "index": index} for table in constraint_tables(context.cell)]
                result = constraint_wavefront(pool, context, tables, {})
                return {table: [result[table][(i, 0) if axis == "index_1" else (0, i)]["margin"]
                                for i in range(len(SLEWS))] for table in result}

            with ThreadPoolExecutor(len(CELLS) * len(AXES)) as threads:
                futures = {(name, axis): threads.submit(one, name, axis) for name in CELLS for axis in AXES}
                for (name, axis), future in futures.items():
                    for table, margins in future.result().items():
                        found.setdefault(name, {}).setdefault(table, {})[axis] = margins
        finally:
            pool.close()
    data = {"run_id": run_id, "runs": pool.stats.runs, "cached": pool.stats.cached, "slews": SLEWS,
            "taus": taus, "margins": found}
    write_atomic(OUT, json.dumps(data, indent=1) + "\n")
    return data


def worst_ratio(margins, floor, low, high):
    """The largest distance of a swept margin between two swept slews from the line between them, in units of
    its bound."""
    ends = [SLEWS[low], SLEWS[high]], [margins[low], margins[high]]
    return max((abs(linear(*ends, SLEWS[i]) - margins[i]) / accuracy_bound(margins[i], floor)
                for i in range(low + 1, high)), default=0.0)


def choose(margins, floor):
    """Points from the smallest slew, each the furthest swept slew that keeps the interval within the share;
    the kit's points kept."""
    chosen = [0]
    while chosen[-1] < len(SLEWS) - 1:
        low = chosen[-1]
        chosen.append(max([low + 1] + [high for high in range(low + 2, len(SLEWS))
                                       if worst_ratio(margins, floor, low, high) <= SHARE]))
    return sorted({SLEWS[i] for i in chosen} | set(KIT_POINTS))


def report(data):
    lines = ["# Constraints on a slew sweep", "",
             f"Generated by tests/cases/method/constraint_sweep.py, run {data['run_id']}, {data['runs']} ngspice runs "
             f"and {data['cached']} records from the cache, at tt (1.2 V, 25 C). Every constraint table of each cell "
             f"was searched at every swept slew of one axis with the other axis at {SLEWS[0]:g} ns. The margin "
             f"criterion, which the Liberty tables carry, is given in ps. Only these two lines through each table "
             f"were swept; recoverfit constraint-grid searches the centres of the grid that they give.", ""]
    chosen = {}
    for axis in AXES:
        lines += [f"## Sweep of the {NAMES[axis]} slew", ""]
        for name, tables in data["margins"].items():
            lines += [f"### {name}", "", "| table | " + " | ".join(f"{slew:g}" for slew in SLEWS) + " |",
                      "|---|" + "---|" * len(SLEWS)]
            for table, axes in tables.items():
                lines.append(f"| {table} | " + " | ".join(f"{value * 1e12:.1f}" for value in axes[axis]) + " |")
            lines.append("")
    lines += ["## Points of each table", "",
              f"The points of each axis of a table are chosen from its own sweep of that axis: from the smallest "
              f"slew, each point is the largest swept slew after the one before at which the margin at every swept "
              f"slew between them lies within {SHARE:g} of its bound (5% or 5 ps for recovery and removal, 5% or "
              f"2 ps for the others, whichever is larger) from the straight line between them. The kit's points are "
              f"kept.", "", "| cell | table | constrained pin (ns) | related pin (ns) | entries |", "|---|---|---|---|---|"]
    total = 0
    for name, tables in data["margins"].items():
        for table, axes in tables.items():
            floor = floor_for(table.split()[0])
            points = [choose(axes[axis], floor) for axis in AXES]
            chosen.setdefault(name, {})[table] = points
            total += len(points[0]) * len(points[1])
            lines.append(f"| {name} | {table} | {', '.join(f'{v:g}' for v in points[0])} | "
                         f"{', '.join(f'{v:g}' for v in points[1])} | {len(points[0]) * len(points[1])} |")
    lines += ["", f"{total} entries over every table, against {16 * sum(len(tables) for tables in chosen.values())} "
                  f"on the kit's four points.", "", "As configs/sg13g2.toml takes them:", "", "```"]
    for name, tables in chosen.items():
        lines.append(f"[grid.constraint_index.{name}]")
        for table, points in tables.items():
            lines.append(f'"{table}" = [{", ".join(f"{v:g}" for v in points[0])}], '
                         f'[{", ".join(f"{v:g}" for v in points[1])}]]'.replace('" = [', '" = [[', 1))
    lines += ["```", ""]
    text = "\n".join(lines)
    write_atomic(Path("reports/constraint_sweep.md"), text)
    print(text, end="")
    return chosen


if __name__ == "__main__":
    if sys.argv[1:] == ["--report"]:
        report(json.loads(OUT.read_text()))
    else:
        report(sweep(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
