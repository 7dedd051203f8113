# every constraint table of every characterised cell at tt on a fine sweep of each slew axis, the other axis at
# its smallest point, and the points of each axis of each table chosen from them; run from the
# repository after 'make kit', with nothing else on the build folder:
# PYTHONPATH=. .venv/bin/python tests/cases/method/constraint_sweep.py [WORKERS]
# The sweep is written to build/sweep/constraint_sweep.json, and the report again from it with --report, or from
# the margins of the committed report where that file is not at hand.
import json
import re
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
# intervals of an axis in which recoverfit constraint-grid found the lookup beyond the bound on the points that the
# sweep alone chose (runs tt-20261222T155926Z to tt-20261222T162846Z), and on the points then added (1.263 to
# 1.85 ns of recovery of SET_B, run tt-20261222T183228Z); each takes every swept slew inside it, or its centre
# where no swept slew lies inside
MISSED = {("sg13g2_dllrq_1", "recovery rise RESET_B"): {"index_1": [(0.0186, 0.42)]},
          ("sg13g2_sdfbbp_1", "recovery rise SET_B when !SCE"): {"index_1": [(0.51636, 0.8), (0.8, 1.263),
                                                                             (1.263, 2.5074), (1.263, 1.85)]},
          ("sg13g2_sdfbbp_1", "recovery rise SET_B when SCE"): {"index_1": [(0.51636, 0.8), (0.8, 1.263),
                                                                            (1.263, 2.5074), (1.263, 1.85)]},
          ("sg13g2_sdfbbp_1", "hold rise SCE"): {"index_1": [(0.0186, 0.23)]}}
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


def inside(low, high):
    """The swept slews inside an interval, or its centre where none is swept inside."""
    return [slew for slew in SLEWS if low < slew < high] or [round((low + high) / 2, 5)]


def least_bounds(margins, other, floor):
    """The bound at each swept slew of one axis where the table is smallest along the other axis. The margin there
    is estimated as the sum of the two sweeps less their shared point (0.0186 ns on both axes); the estimate sets
    only the bound, and recoverfit constraint-grid searches the grid that results."""
    return [min(accuracy_bound(value + across - margins[0], floor) for across in other) for value in margins]


def worst_ratio(margins, bounds, low, high):
    """The largest distance of a swept margin between two swept slews from the line between them, in units of
    its bound."""
    ends = [SLEWS[low], SLEWS[high]], [margins[low], margins[high]]
    return max((abs(linear(*ends, SLEWS[i]) - margins[i]) / bounds[i] for i in range(low + 1, high)), default=0.0)


def choose(margins, bounds):
    """Points from the smallest slew, each the furthest swept slew that keeps the interval within the share;
    the kit's points kept."""
    chosen = [0]
    while chosen[-1] < len(SLEWS) - 1:
        low = chosen[-1]
        chosen.append(max([low + 1] + [high for high in range(low + 2, len(SLEWS))
                                       if worst_ratio(margins, bounds, low, high) <= SHARE]))
    return sorted({SLEWS[i] for i in chosen} | set(KIT_POINTS))


def read_report(path=Path("reports/constraint_sweep.md")):
    """The sweep as its report gives it (margins to 0.1 ps), where the sweep's JSON is not at hand."""
    text = path.read_text()
    header = re.search(r"run (\S+), (\d+) ngspice runs and (\d+) records from the cache", text)
    if header is None:
        raise SystemExit(f"{path}: no run line")
    data = {"run_id": header[1], "runs": int(header[2]), "cached": int(header[3]), "slews": SLEWS, "margins": {}}
    axis = name = None
    for line in text.splitlines():
        if line.startswith("## "):
            axis = next((key for key, words in NAMES.items() if line == f"## Sweep of the {words} slew"), None)
        elif line.startswith("### "):
            name = line[4:]
        elif axis and line.startswith("| ") and not line.startswith("| table"):
            cells = [part.strip() for part in line.strip("|").split("|")]
            if len(cells) != len(SLEWS) + 1:
                raise SystemExit(f"{path}: {len(cells) - 1} margins where {len(SLEWS)} are swept: {line}")
            data["margins"].setdefault(name, {}).setdefault(cells[0], {})[axis] = \
                [float(value) * 1e-12 for value in cells[1:]]
    for name, tables in data["margins"].items():
        for table, axes in tables.items():
            if set(axes) != set(AXES):
                raise SystemExit(f"{path}: {name} {table} lacks a sweep")
    return data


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
    added = "; ".join(f"{name} {table}, {NAMES[axis]} {low:g} to {high:g} ns"
                      for (name, table), axes in MISSED.items() for axis, intervals in axes.items()
                      for low, high in intervals)
    lines += ["## Points of each table", "",
              f"The points of each axis of a table are chosen from its own sweep of that axis: from the smallest "
              f"slew, each point is the largest swept slew after the one before at which the margin at every swept "
              f"slew between them lies within {SHARE:g} of its bound (5% or 5 ps for recovery and removal, 5% or "
              f"2 ps for the others, whichever is larger) from the straight line between them. The bound at a swept "
              f"slew is the least that the table reaches along the other axis, where the margin is estimated as the "
              f"sum of the two sweeps less their shared point. The kit's points are kept. Where recoverfit "
              f"constraint-grid found the lookup beyond the bound on these points alone, the interval takes every "
              f"swept slew inside it, or its centre where none is swept inside: " + added + ".", "",
              "| cell | table | constrained pin (ns) | related pin (ns) | entries |", "|---|---|---|---|---|"]
    total = 0
    for name, tables in data["margins"].items():
        for table, axes in tables.items():
            floor = floor_for(table.split()[0])
            points = [choose(axes[axis], least_bounds(axes[axis], axes[other], floor))
                      for axis, other in zip(AXES, reversed(AXES))]
            for axis, intervals in MISSED.get((name, table), {}).items():
                i = AXES.index(axis)
                points[i] = sorted(set(points[i]) | {slew for low, high in intervals
                                                     for slew in inside(low, high)})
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
        report(json.loads(OUT.read_text()) if OUT.exists() else read_report())
    else:
        report(sweep(int(sys.argv[1]) if len(sys.argv) > 1 else 2))
