import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from recoverfit.kit import kit_stage, load_kit
from recoverfit.liberty import write_library
from tests.test_liberty import CELL, PS, make_results

NETLIST = """module flop (clk, d, rst_n, q);
  input clk, d, rst_n;
  output q;
  sg13g2_dfrbp_1 bit0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());
endmodule
"""

SCRIPT = """read_liberty {library}
read_verilog {netlist}
link_design flop
create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_load 1.5 [get_ports q]
report_check_types -max_slew -violators
puts "report end"
"""


def steep_results(header):
    """Output slews of 0.02 ns plus 4 ns a pF, so 6.02 ns at 1.5 pF, far past the largest slew of the index."""
    results = make_results(header)
    loads = results["edges_index"]["index_2"]
    for arcs in results["edges"].values():
        for directions in arcs.values():
            for table in directions.values():
                table["transition"] = [[(20 + i + 4000 * load) * PS for load in loads] for i in range(7)]
    return results


def max_slew_report(tmp_path, text):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    (tmp_path / "flop.lib").write_text(text)
    (tmp_path / "flop.v").write_text(NETLIST)
    (tmp_path / "slew.tcl").write_text(SCRIPT.format(library=tmp_path / "flop.lib", netlist=tmp_path / "flop.v"))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tmp_path / "slew.tcl")], capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0 and "report end" in run.stdout, run.stdout + run.stderr
    return run.stdout


def test_max_slew_of_a_loaded_output(tmp_path):
    cells = tomllib.loads((Path(__file__).parents[1] / "configs" / "cells.toml").read_text())
    kitdata = kit_stage(load_kit("ihp-sg13g2"), cells, [CELL], tmp_path / "build")
    text, _ = write_library(kitdata, [steep_results(kitdata["header"])], cells, "flop")

    report = max_slew_report(tmp_path, text)
    violations = re.findall(r"^(\S+)\s+([\d.]+)\s+([\d.]+)\s+(-[\d.]+) \(VIOLATED\)$", report, re.MULTILINE)
    assert [(pin, float(limit)) for pin, limit, _, _ in violations] == [("bit0/Q", 2.51)], report
    assert float(violations[0][2]) == pytest.approx(6.02, abs=0.01)

    # the same library without the two limits of the outputs
    bare = re.sub(r"max_transition : [\d.]+;\n(\s*max_capacitance)", r"\1", text)
    bare = re.sub(r"\n\s*default_max_transition : [\d.]+;", "", bare)
    assert bare.count("max_transition") == text.count("max_transition") - 3
    report = max_slew_report(tmp_path, bare)
    assert "report end" in report and "VIOLATED" not in report, report
