# minimum pulse widths of sg13g2_dfrbp_1 on a fine slew sweep at tt and ss_1p08, and the points of the pulse width
# index chosen from them; run from the repository after 'make kit', with nothing else on the build folder:
# PYTHONPATH=. .venv/bin/python tests/cases/method/pulse_sweep.py [WORKERS]
import bisect
import json
import sys
import tomllib
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

from recoverfit.cell import Cell
from recoverfit.characterise import TAU_GUESS, Context, task_pulses, task_tau, worst_side
from recoverfit.cli import make_corner
from recoverfit.grid import linear
from recoverfit.kit import load_kit, write_atomic
from recoverfit.lock import build_lock
from recoverfit.plan import pulse_name, pulse_tables, side_name
from recoverfit.pool import Pool
from recoverfit.search import accuracy_bound, floor_for

CELL = "sg13g2_dfrbp_1"
CORNERS = ("tt", "ss_1p08")
SLEWS = [0.0186] + [round(0.025 + 0.005 * step, 4) for step in range(46)] + [0.3, 0.4, 0.51636]
# an interval is accepted where every swept width inside it lies within this share of its bound, because each of
# the two ends and the width between them is itself searched only to a tenth of the bound
SHARE = 0.7
KIT_POINTS = (0.0186, 0.51636, 1.263, 2.5074)
STEP = 0.0005
# a slew of the index over its full ramp, for the 20% to 80% slew thresholds of the kit's header
RAMP_SHARE = 0.6

workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
run_id = f"pulse-sweep-{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}"
project = tomllib.loads(Path("configs/sg13g2.toml").read_text())
cell = Cell.from_config(CELL, tomllib.loads(Path("configs/cells.toml").read_text())[CELL])
kitdata = json.loads(Path("build/kit.json").read_text())
kit = load_kit(kitdata["kit"])
header = {**kitdata["header"], "pulse_template": {**kitdata["header"]["pulse_template"], "index_1": SLEWS}}
floor = floor_for("min_pulse_width")

# sweep
widths, limited, taus = {}, {}, {}
with build_lock("build", "pulse_sweep.py"):
    pool = Pool("build", kit.name, None, workers)
    try:
        for name in CORNERS:
            corner = make_corner(kit, project, name)
            context = Context(kit.name, header, cell, tuple(kitdata["cells"][CELL]["ports"]), corner,
                              project["simulation"]["options"], project["criteria"])
            taus[name] = pool.result(pool.submit(task_tau, context, TAU_GUESS))
            context = replace(context, tau=taus[name])
            futures = {(pulse_name(table), side_name(side)): pool.submit(task_pulses, context, side)
                       for table in pulse_tables(cell) for side in table["sides"]}
            sides = {}
            for (table, side), future in futures.items():
                sides.setdefault(table, {})[side] = pool.result(future)
            for table, found in sides.items():
                widest = [worst_side({side: results[i] for side, results in found.items()})[1]
                          for i in range(len(SLEWS))]
                widths[(name, table)] = [result["width"] for result in widest]
                limited[(name, table)] = [result["slew_limited"] for result in widest]
    finally:
        pool.close()
    runs, cached = pool.stats.runs, pool.stats.cached
for key, flags in limited.items():
    if not flags[-4]:
        raise SystemExit(f"{key} is not slew-limited at {SLEWS[-4]} ns; sweep further")


def modelled(key, x):
    """A width between swept slews: linear between two of one kind, and where a pulse becomes slew-limited the
    larger of the full ramp and the line through the last two widths with a flat top, so that the kink is placed
    where the two meet and not at a swept slew."""
    values, flags = widths[key], limited[key]
    i = min(max(bisect.bisect_right(SLEWS, x) - 1, 0), len(SLEWS) - 2)
    if flags[i] == flags[i + 1] or i == 0:
        return linear(SLEWS[i:i + 2], values[i:i + 2], x)
    return max(linear(SLEWS[i - 1:i + 1], values[i - 1:i + 1], x), x * 1e-9 / RAMP_SHARE)


def worst_ratio(low, high):
    """The largest lookup error between two swept slews, over every table and corner and on a step of STEP ns, in
    units of the bound."""
    worst = 0.0
    points = [SLEWS[low] + STEP * step for step in range(1, round((SLEWS[high] - SLEWS[low]) / STEP))]
    for key, values in widths.items():
        ends = [SLEWS[low], SLEWS[high]], [values[low], values[high]]
        for x in points:
            width = modelled(key, x)
            worst = max(worst, abs(linear(*ends, x) - width) / accuracy_bound(width, floor))
    return worst


# points from the smallest slew, each the furthest swept slew that keeps every interval within the share
chosen = [0]
while chosen[-1] < len(SLEWS) - 1:
    low = chosen[-1]
    reach = max([low + 1] + [high for high in range(low + 2, len(SLEWS)) if worst_ratio(low, high) <= SHARE])
    chosen.append(reach)
index = sorted({SLEWS[i] for i in chosen} | set(KIT_POINTS))

# report
tables = [key for key in widths]
lines = [f"# Pulse widths of {CELL} on a slew sweep", "",
         f"Generated by tests/cases/method/pulse_sweep.py, run {run_id}, {runs} ngspice runs and {cached} records from "
         f"the cache. Every side state of each "
         f"pulse was searched at every slew, and the widest is given in ps, marked * where it is slew-limited (the "
         f"full ramp, slew / 0.6). tau is {', '.join(f'{taus[name] * 1e12:.1f} ps at {name}' for name in CORNERS)}.",
         "",
         "| slew (ns) | " + " | ".join(f"{table} at {name}" for name, table in tables) + " |",
         "|---|" + "---|" * len(tables)]
for i, slew in enumerate(SLEWS):
    lines.append(f"| {slew:g} | " + " | ".join(f"{widths[key][i] * 1e12:.1f}{'*' if limited[key][i] else ''}"
                                              for key in tables) + " |")
lines += ["", f"Each point of the index below was chosen as the largest swept slew after the one before at which "
              f"the linear lookup of every table at both corners stays within {SHARE:g} of the bound (5% or 2 ps, "
              f"whichever is larger) on a step of {STEP:g} ns between them. A width between two swept slews is "
              f"taken as linear there, and where the pulse becomes slew-limited between them as the larger of the "
              f"full ramp and the line through the last two widths with a flat top. The kit's points are kept.", "",
          f"Index (ns): {', '.join(f'{v:g}' for v in index)}.", "",
          "| interval (ns) | worst swept error, in bounds |", "|---|---|"]
for low, high in zip(chosen, chosen[1:]):
    lines.append(f"| {SLEWS[low]:g} to {SLEWS[high]:g} | {worst_ratio(low, high):.2f} |")
text = "\n".join(lines) + "\n"
write_atomic(Path(f"reports/pulse_sweep_{CELL}.md"), text)
print(text, end="")
