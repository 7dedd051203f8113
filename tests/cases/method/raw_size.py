# the size of the raw file of the edges bench of every characterised cell at the smallest and the largest slew and
# load of its delay grid, each output and scan mode, run without a cache in build/runs/raw-size;
# run from the repository after 'make kit': PYTHONPATH=. .venv/bin/python tests/cases/method/raw_size.py
import json
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

from recoverfit.cell import Cell
from recoverfit.characterise import Context, task_edges, task_tau
from recoverfit.cli import delay_grid, make_corner
from recoverfit.config import load_config
from recoverfit.kit import load_kit
from recoverfit.spice import Runner

run_id = f"raw-size-{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}"
config, cells = load_config("configs/sg13g2.toml", "tt")
kitdata = json.loads(Path("build/kit.json").read_text())
kit = load_kit(kitdata["kit"])
corner = make_corner(kit, config, "tt")
folder = Path("build/runs/raw-size")
runner = Runner(kit, folder)
largest = (0, None)
print(run_id)

for name in config["characterised"]:
    cell = Cell.from_config(name, cells[name])
    header = kitdata["header"]
    header = {**header, "delay_template": {**header["delay_template"], **delay_grid(config, kitdata, name)}}
    context = Context(kitdata["kit"], header, cell, tuple(kitdata["cells"][name]["ports"]), corner,
                      config["simulation"]["options"], config["criteria"])
    context = replace(context, tau=task_tau(kit, runner, context))
    slews, loads = header["delay_template"]["index_1"], header["delay_template"]["index_2"]
    modes = list(range(len(cell.scan_modes))) if cell.scan else [None]
    for slew, load in ((slews[0], loads[0]), (slews[-1], loads[-1])):
        for output in cell.outputs:
            for mode in modes:
                task_edges(kit, runner, context, slew * 1e-9, load * 1e-12, output, mode)
                size = (folder / "run.raw").stat().st_size
                what = f"{name} {output} {slew:g} ns {load:g} pF" + ("" if mode is None else f" mode {mode}")
                print(f"{what}: {size} bytes")
                largest = max(largest, (size, what))

print(f"largest: {largest[1]}, {largest[0]} bytes")
