# minimum pulse widths of every characterised cell at tt and of sg13g2_dfrbp_1 at ss_1p08 on a fine slew sweep,
# and the points of the pulse width index chosen from them; run from the repository after 'make kit', with nothing
# else on the build folder: PYTHONPATH=. .venv/bin/python tests/cases/method/pulse_sweep.py [WORKERS]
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

SWEPT = [(cell, "tt") for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1",
                                    "sg13g2_dlhrq_1", "sg13g2_dllrq_1")] + [("sg13g2_dfrbp_1", "ss_1p08")]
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
cells = tomllib.loads(Path("configs/cells.toml").read_text())
kitdata = json.loads(Path("build/kit.json").read_text())
kit = load_kit(kitdata["kit"])
header = {**kitdata["header"], "pulse_template": {**kitdata["header"]["pulse_template"], "index_1": SLEWS}}
floor = floor_for("min_pulse_width")

# sweep
widths, limited, taus = {}, {}, {}
with build_lock("build", "pulse_sweep.py"):
    pool = Pool("build", kit.name, None, workers)
    try:
        contexts = {}
        for cell_name, name in SWEPT:
            cell = Cell.from_config(cell_name, cells[cell_name])
            contexts[(cell_name, name)] = Context(kit.name, header, cell, tuple(kitdata["cells"][cell_name]["ports"]),
                                                  make_corner(kit, project, name), project["simulation"]["options"],
                                                  project["criteria"])
        found = {pair: pool.submit(task_tau, context, TAU_GUESS) for pair, context in contexts.items()}
        futures = {}
        for pair, context in contexts.items():
            taus[pair] = pool.result(found[pair])
            context = replace(context, tau=taus[pair])
            for table in pulse_tables(context.cell):
                for side in table["sides"]:
                    futures[(*pair, pulse_name(table), side_name(side))] = pool.submit(task_pulses, context, side)
        sides = {}
        for (cell_name, name, table, side), future in futures.items():
            sides.setdefault((cell_name, name, table), {})[side] = pool.result(future)
        for key, results in sides.items():
            widest = [worst_side({side: values[i] for side, values in results.items()})[1]
                      for i in range(len(SLEWS))]
            widths[key] = [result["width"] for result in widest]
            limited[key] = [result["slew_limited"] for result in widest]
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
lines = ["# Pulse widths on a slew sweep", "",
         f"Generated by tests/cases/method/pulse_sweep.py, run {run_id}, {runs} ngspice runs and {cached} records from "
         f"the cache. Every side state of each pulse was searched at every slew, and the widest is given in ps, "
         f"marked * where it is slew-limited (the full ramp, slew / 0.6). Each table ends at the first slew from "
         f"which every width of its cell is slew-limited, and every width at the swept slews above it was too.", ""]
for pair, tau in taus.items():
    keys = [key for key in widths if key[:2] == pair]
    last = max(flags.index(True) if all(flags[flags.index(True):]) else len(SLEWS) - 1
               for flags in (limited[key] for key in keys))
    lines += [f"## {pair[0]} at {pair[1]}", "", f"tau is {tau * 1e12:.1f} ps.", "",
              "| slew (ns) | " + " | ".join(key[2] for key in keys) + " |", "|---|" + "---|" * len(keys)]
    for i, slew in enumerate(SLEWS[:last + 1]):
        lines.append(f"| {slew:g} | " + " | ".join(f"{widths[key][i] * 1e12:.1f}{'*' if limited[key][i] else ''}"
                                                  for key in keys) + " |")
    lines.append("")
lines += [f"Each point of the index below was chosen as the largest swept slew after the one before at which "
              f"the linear lookup of every table above stays within {SHARE:g} of the bound (5% or 2 ps, "
              f"whichever is larger) on a step of {STEP:g} ns between them. A width between two swept slews is "
              f"taken as linear there, and where the pulse becomes slew-limited between them as the larger of the "
              f"full ramp and the line through the last two widths with a flat top. The kit's points are kept.", "",
          f"Index (ns): {', '.join(f'{v:g}' for v in index)}.", "",
          "| interval (ns) | worst swept error, in bounds |", "|---|---|"]
for low, high in zip(chosen, chosen[1:]):
    lines.append(f"| {SLEWS[low]:g} to {SLEWS[high]:g} | {worst_ratio(low, high):.2f} |")
text = "\n".join(lines) + "\n"
write_atomic(Path("reports/pulse_sweep.md"), text)
print(text, end="")
