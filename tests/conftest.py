import re
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from recoverfit.arcs.bench import Bench, Corner
from recoverfit.arcs.constraint import ConstraintBench, Entry
from recoverfit.arcs.pulse import PulseBench
from recoverfit.cell import Cell
from recoverfit.characterise import search_entry
from recoverfit.kit import kit_stage, load_kit
from recoverfit.plan import constraint_tables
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
    cell = Cell.from_config(CELL, cells[CELL])
    index = kitdata["header"]["constraint_template"]

    def bench(tau=TAU):
        return Bench(kit, kitdata["header"], CELL, kitdata["cells"][CELL]["ports"], corner,
                     project["simulation"]["options"], tau=tau)

    def folder(base):
        # decks include ../../netlist/CELL.sp from BASE/runs/w00
        shutil.copytree(build / "netlist", base / "netlist")
        return base / "runs" / "w00"

    def asynchronous(runner):
        return ConstraintBench(bench(), runner, cell, project["criteria"], cell.clear, 0)

    def data(runner):
        return ConstraintBench(bench(), runner, cell, project["criteria"], cell.data)

    def pulses(runner):
        return PulseBench(bench(), runner, cell, project["criteria"])

    def entry(kind, row, column, edge="rise"):
        return Entry(kind, index["index_1"][row] * 1e-9, index["index_2"][column] * 1e-9, edge)

    return SimpleNamespace(kit=kit, kitdata=kitdata, corner=corner, cell=cell, criteria=project["criteria"],
                           options=project["simulation"]["options"],
                           bench=bench, folder=folder, asynchronous=asynchronous, data=data, pulses=pulses,
                           entry=entry)


@pytest.fixture
def folder(testbed, tmp_path):
    return testbed.folder(tmp_path)


@pytest.fixture(scope="session")
def recovery_search(testbed, tmp_path_factory):
    """Both criteria of recovery at the smallest slews, shared by the sign test and the hand checks."""
    runner = Runner(testbed.kit, testbed.folder(tmp_path_factory.mktemp("search")))
    corner_entry = testbed.entry("recovery", 0, 0)
    return corner_entry, testbed.asynchronous(runner).search(corner_entry)


@pytest.fixture(scope="session")
def recovery_starts(testbed, tmp_path_factory):
    """Recovery of RESET_B at the smallest slews searched in full from both starting states, with a runner whose
    cache holds every run of those searches."""
    base = tmp_path_factory.mktemp("starts")
    runner = Runner(testbed.kit, testbed.folder(base), base / "cache")
    table, = [table for table in constraint_tables(testbed.cell)
              if table["kind"] == "recovery" and table["pin"] == testbed.cell.clear]
    index = testbed.kitdata["header"]["constraint_template"]
    worst, found = search_entry(testbed.asynchronous(runner), table, index, 0, 0)
    return SimpleNamespace(runner=runner, table=table, index=index, worst=worst, found=found)


class Logged:
    """A runner that keeps the name of every deck asked of it, from the cache or not."""

    def __init__(self, runner):
        self.runner = runner
        self.names = []

    def run(self, run):
        self.names.append(run.name)
        return self.runner.run(run)

    def run_many(self, runs, most=3):
        self.names += [run.name for run in runs]
        return self.runner.run_many(runs, most)


def kit_entry(kit, pin, timing_type, group, row, column, cell=CELL):
    """One entry of a shipped constraint table, read from that cell's text alone (its sign is all a test uses)."""
    text = kit.liberty.read_text()
    start = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", text, re.MULTILINE)
    end = re.compile(r"^\s*cell\s*\(", re.MULTILINE).search(text, start.end())
    library = parse_liberty("library (kit) {\n" + text[start.start():end.start()] + "}\n")
    found, = library.get_groups("cell")
    pin_group, = [group for group in found.get_groups("pin") if str(group.args[0]).strip('"') == pin]
    timing, = [entry for entry in pin_group.get_groups("timing") if str(entry["timing_type"]) == timing_type]
    return float(timing.get_group(group).get_array("values")[row][column])


def levels(waveform):
    """The levels a waveform passes through, without repeats."""
    found = []
    for _, level in waveform.points:
        if not found or found[-1] != level:
            found.append(level)
    return found
