import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from recoverfit.arcs.bench import Bench, Corner
from recoverfit.arcs.constraint import AsyncBench, Entry, output_senses
from recoverfit.kit import kit_stage, load_kit
from recoverfit.spice import Runner

CONFIGS = Path(__file__).parents[1] / "configs"
CELL = "sg13g2_dfrbp_1"

# clock-to-Q of sg13g2_dfrbp_1 as the project measured it at tt, 1.2 V
TAU = 180.9e-12


@pytest.fixture(scope="session")
def testbed(tmp_path_factory):
    project = tomllib.loads((CONFIGS / "sg13g2.toml").read_text())
    cells = tomllib.loads((CONFIGS / "cells.toml").read_text())
    build = tmp_path_factory.mktemp("build")
    kit = load_kit(project["kit"])
    kitdata = kit_stage(kit, cells, [CELL], build)
    corner = Corner("tt", "tt", "mos_tt", 1.2, 25)
    cell = cells[CELL]
    index = kitdata["header"]["constraint_template"]

    def bench(tau=TAU):
        return Bench(kit, kitdata["header"], CELL, kitdata["cells"][CELL]["ports"], corner,
                     project["simulation"]["options"], tau=tau)

    def folder(base):
        # decks include ../../netlist/CELL.sp from BASE/runs/w00
        shutil.copytree(build / "netlist", base / "netlist")
        return base / "runs" / "w00"

    def asynchronous(runner):
        return AsyncBench(bench(), runner, cell["clear"], cell["clock"], cell["data"][0], output_senses(cell), 0,
                          project["criteria"])

    def entry(kind, row, column):
        return Entry(kind, index["index_1"][row] * 1e-9, index["index_2"][column] * 1e-9)

    return SimpleNamespace(kit=kit, kitdata=kitdata, corner=corner, cell=cell, criteria=project["criteria"],
                           bench=bench, folder=folder, asynchronous=asynchronous, entry=entry)


@pytest.fixture
def folder(testbed, tmp_path):
    return testbed.folder(tmp_path)


@pytest.fixture(scope="session")
def recovery_search(testbed, tmp_path_factory):
    """Both criteria of recovery at the smallest slews, shared by the sign test and the hand checks."""
    runner = Runner(testbed.kit, testbed.folder(tmp_path_factory.mktemp("search")))
    corner_entry = testbed.entry("recovery", 0, 0)
    return corner_entry, testbed.asynchronous(runner).search(corner_entry)
