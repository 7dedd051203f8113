"""The committed tt library against a direct search of setup and hold entries from the other history, with the
project's own constraint bench, options and search."""
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from recoverfit.arcs.constraint import Entry
from recoverfit.cell import OTHER_HISTORY, Cell
from recoverfit.characterise import Context, constraint_bench, task_tau
from recoverfit.check import written_entry
from recoverfit.kit import kit_stage
from recoverfit.plan import constraint_grids, constraint_tables, table_name, table_timing
from recoverfit.search import accuracy_bound, floor_for
from recoverfit.spice import Runner
from tests.conftest import CONFIGS

LIBRARY = Path(__file__).parents[1] / "liberty" / "recoverfit_sg13g2_tt.lib"
PS = 1e-12

# (cell, table, side, constrained slew, related slew in ns)
CASES = [("sg13g2_dlhrq_1", "hold fall D", None, 0.0186, 0.0186),
         ("sg13g2_dllrq_1", "hold rise D", None, 0.0186, 0.0186),
         ("sg13g2_dllrq_1", "hold rise D", None, 0.0186, 0.51636),
         ("sg13g2_sdfbbp_1", "hold rise SCE", 1, 0.0186, 0.0186),
         ("sg13g2_sdfbbp_1", "hold rise SCE", 0, 0.0186, 0.51636)]


@pytest.fixture(scope="module")
def cells(testbed, tmp_path_factory):
    """Each case's cell with its kit data and its tau as the characterisation measures it."""
    project = tomllib.loads((CONFIGS / "sg13g2.toml").read_text())
    config = tomllib.loads((CONFIGS / "cells.toml").read_text())
    found = {}

    def get(name):
        if name not in found:
            build = tmp_path_factory.mktemp(name)
            kitdata = kit_stage(testbed.kit, config, [name], build)
            cell = Cell.from_config(name, config[name])
            shutil.copytree(build / "netlist", build / "tau" / "netlist")
            context = Context(kitdata["kit"], kitdata["header"], cell, tuple(kitdata["cells"][name]["ports"]),
                              testbed.corner, project["simulation"]["options"], project["criteria"])
            tau = task_tau(testbed.kit, Runner(testbed.kit, build / "tau" / "runs" / "w00"), context)
            found[name] = (project, kitdata, cell, replace(context, tau=tau), build)
        return found[name]

    return get


@pytest.mark.spice
@pytest.mark.parametrize("name, wanted, side, constrained, related", CASES)
def test_other_history_within_the_table(testbed, cells, name, wanted, side, constrained, related):
    project, kitdata, cell, context, build = cells(name)
    grids = constraint_grids(project, kitdata["header"], cell)
    table, = [table for table in constraint_tables(cell, grids) if table_name(table) == wanted]
    row, column = table["index"]["index_1"].index(constrained), table["index"]["index_2"].index(related)
    related_pin, timing_type = table_timing(table, cell)
    written = written_entry(LIBRARY.read_text(), name, table["pin"], related_pin, timing_type,
                            f"{table['edge']}_constraint", row, column, table.get("when"))

    runner = Runner(testbed.kit, build / "runs" / f"w{row}{column}{side}")
    bench = constraint_bench(context.bench(testbed.kit), runner, cell, context.criteria, table)
    entry = Entry(table["kind"], constrained * 1e-9, related * 1e-9, table["edge"], side, OTHER_HISTORY)
    measured = bench.search(entry)["margin"]
    bound = accuracy_bound(measured, floor_for(table["kind"]))
    assert measured - written <= bound, (f"{wanted} of {name} at {constrained:g}/{related:g} ns: the other history "
                                         f"needs {measured / PS:.1f} ps, the table holds {written / PS:.1f} ps, "
                                         f"bound {bound / PS:.1f} ps")
