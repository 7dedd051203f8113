"""The committed tt library read between the points of the constraint index, as a timing tool reads it, against a
direct search there with the project's own bench (recoverfit check-entry --slews)."""
import shutil
import tomllib
from pathlib import Path

import pytest

from recoverfit.cell import Cell
from recoverfit.characterise import Context, task_tau
from recoverfit.check import check_entry
from recoverfit.kit import kit_stage
from recoverfit.spice import Runner
from tests.conftest import CONFIGS

LIBRARY = Path(__file__).parents[1] / "liberty" / "recoverfit_sg13g2_tt.lib"

# (cell, kind, constrained pin, constrained slew, related slew in ns): points inside the first interval of the kit's
# related axis, between the points that each table's own grid adds there
CASES = [("sg13g2_dfrbp_1", "removal", "RESET_B", 0.0186, 0.2),
         ("sg13g2_dlhrq_1", "hold", "D", 0.0186, 0.2)]


@pytest.mark.spice
@pytest.mark.parametrize("name, kind, pin, constrained, related", CASES)
def test_constraint_between_points(testbed, tmp_path, capsys, name, kind, pin, constrained, related):
    project = tomllib.loads((CONFIGS / "sg13g2.toml").read_text())
    cells = tomllib.loads((CONFIGS / "cells.toml").read_text())
    kitdata = kit_stage(testbed.kit, cells, [name], tmp_path)
    cell = Cell.from_config(name, cells[name])
    # tau as the characterisation measures it, since it places the edges of the bench
    shutil.copytree(tmp_path / "netlist", tmp_path / "tau" / "netlist")
    context = Context(kitdata["kit"], kitdata["header"], cell, tuple(kitdata["cells"][name]["ports"]), testbed.corner,
                      project["simulation"]["options"], project["criteria"])
    tau = task_tau(testbed.kit, Runner(testbed.kit, tmp_path / "tau" / "runs" / "w00"), context)
    failures = check_entry(kitdata, cell, testbed.corner, project, LIBRARY, 0, 0, tmp_path, (kind,), pin,
                           read_results=lambda: {"tau": tau}, slews=(constrained, related))
    printed = capsys.readouterr().out
    assert "(interpolated)" in printed
    assert not failures, "\n".join(failures)
