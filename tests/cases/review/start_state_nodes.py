# the node that keeps its charge under reset: recovery of RESET_B on sg13g2_sdfbbp_1, mode !SCE, entry (0, 0),
# from the operating point and after a capture, with every internal node saved; then the operating-point deck
# again with chosen nodes started (.ic) at the level that the capture left on them;
# run from the repository after 'make kit': PYTHONPATH=. .venv/bin/python tests/cases/review/start_state_nodes.py
import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from recoverfit.arcs.bench import Bench, Corner
from recoverfit.arcs.constraint import CAPTURE, OPERATING_POINT, Entry
from recoverfit.cell import Cell
from recoverfit.characterise import constraint_bench
from recoverfit.plan import constraint_tables
from recoverfit.kit import load_kit
from recoverfit.raw import read_raw

CELL = "sg13g2_sdfbbp_1"
TAU = 281.7e-12
SLEW = 0.0186e-9
NODES = [("net7",), ("net15",), ("net13",), ("net7", "net13"), ("net7", "net15"), ("net13", "net15")]

kit = load_kit("ihp-sg13g2")
kitdata = json.loads(Path("build/kit.json").read_text())
config = Cell.from_config(CELL, tomllib.loads(Path("configs/cells.toml").read_text())[CELL])
corner = Corner("tt", "tt", "mos_tt", 1.2, 25)
bench = Bench(kit, kitdata["header"], CELL, kitdata["cells"][CELL]["ports"], corner, "method=gear reltol=1e-4 trtol=1",
              tau=TAU)
table, = [table for table in constraint_tables(config)
          if table["kind"] == "recovery" and table["pin"] == "RESET_B" and table["when"] == "!SCE"]
recovery = constraint_bench(bench, None, config, {"pushout_pct": 10, "glitch_pct": 10}, table)
folder = Path("build/runs/review")
folder.mkdir(parents=True, exist_ok=True)
shutil.copyfile(kit.spiceinit, folder / ".spiceinit")


def simulate(start, value, initial=None):
    run, plan = recovery.build(Entry("recovery", SLEW, SLEW, "rise", None, start), value)
    lines = [".save all" if line.startswith(".save") else line for line in run.deck.splitlines()]
    lines[-1:-1] = [f".ic v(xdut.{node})={level:.4f}" for node, level in (initial or {}).items()]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "-r", "run.raw", "deck.sp"], cwd=folder, capture_output=True, check=True,
                   env={**os.environ, "PDK": kit.name, "PDK_ROOT": str(kit.root.parent)})
    plot = [plot for plot in read_raw(folder / "run.raw") if plot.plotname.lower().startswith("transient")][-1]
    before = min(plan.constrained, plan.related) - bench.ramp(SLEW, "rise")
    time = plot.vector("time")
    levels = {name[len("v(xdut."):-1]: float(np.interp(before, time, values.real))
              for name, values in plot.vectors.items() if name.startswith("v(xdut.")}
    return levels, float(plot.vector("v(q)").real[-1])


for value in (39.5e-12, 41.0e-12):
    found = {start: simulate(start, value) for start in (OPERATING_POINT, CAPTURE)}
    print(f"recovery at {value * 1e12:.1f} ps: Q ends at {found[OPERATING_POINT][1]:.3f} V from the operating point "
          f"and at {found[CAPTURE][1]:.3f} V after a capture")
    captured = found[CAPTURE][0]
    for node, level in found[OPERATING_POINT][0].items():
        if abs(level - captured[node]) > 0.002:
            print(f"  {node} before the release: {level:.3f} V from the operating point, {captured[node]:.3f} V after "
                  f"a capture")
    for nodes in NODES:
        _, final = simulate(OPERATING_POINT, value, {node: captured[node] for node in nodes})
        print(f"  from the operating point with {' and '.join(nodes)} at the capture's level: Q ends at {final:.3f} V")
