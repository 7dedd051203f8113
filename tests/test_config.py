import subprocess
from pathlib import Path

import pytest

from recoverfit.cli import delay_grid, main
from recoverfit.config import ConfigError, load_config
from recoverfit.errors import KitError, RecoverfitError
from recoverfit.kit import kit_stage, load_kit, read_load_index

CONFIGS = Path(__file__).parents[1] / "configs"
ADDED = "sg13g2_dfrbp_1 = [0.0066, 0.0122]"
GRID = "[grid.added_loads]\n"
GRID_TABLE = "[grid]\n"
DFRBP_FUNCTIONS = 'functions = { Q = "IQ", Q_N = "IQN" }'
CHARACTERISED = next(line for line in (CONFIGS / "sg13g2.toml").read_text().splitlines()
                     if line.startswith("characterised = "))
SAMPLE = 'sample = ["sg13g2_dfrbp_1"]'


def configure(tmp_path, project=(), cells=()):
    """Copies of both configuration files, each (old, new) replaced once."""
    folder = tmp_path / "configs"
    folder.mkdir(exist_ok=True)
    for name, edits in (("sg13g2.toml", project), ("cells.toml", cells)):
        text = (CONFIGS / name).read_text()
        for old, new in edits:
            assert old in text, old
            text = text.replace(old, new, 1)
        (folder / name).write_text(text)
    return folder / "sg13g2.toml"


def refusal(path, corner=None):
    with pytest.raises(ConfigError) as caught:
        load_config(path, corner)
    return str(caught.value)


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **keywords):
        raise AssertionError(f"a process started: {args}")

    monkeypatch.setattr(subprocess, "Popen", refuse)


# shipped files

def test_shipped_configuration_passes():
    config, cells = load_config(CONFIGS / "sg13g2.toml", "tt")
    assert config["kit"] == "ihp-sg13g2"
    assert set(config["characterised"]) <= set(cells)


# limits of each value

@pytest.mark.parametrize("old, new, problem", [
    ("vdd = 1.2", 'vdd = "high"', "corners.tt.vdd must be a positive number, not 'high'"),
    ("vdd = 1.2", "vdd = 0", "corners.tt.vdd must be a positive number, not 0"),
    ("vdd = 1.2", "vdd = true", "corners.tt.vdd must be a positive number, not true"),
    ("vdd = 1.2", "vdd = inf", "corners.tt.vdd must be a positive number, not inf"),
    ("vdd = 1.2", "vdd = nan", "corners.tt.vdd must be a positive number, not nan"),
    ("temp = 25", 'temp = "hot"', "corners.tt.temp must be a number, not 'hot'"),
    ("temp = 25", "temp = false", "corners.tt.temp must be a number, not false"),
    ('process = "tt"', "process = 1", "corners.tt.process must be a process name, not 1"),
    ("pushout_pct = 10", 'pushout_pct = "ten"', "criteria.pushout_pct must be a number above 0, not 'ten'"),
    ("pushout_pct = 10", "pushout_pct = -10", "criteria.pushout_pct must be a number above 0, not -10"),
    ("pushout_pct = 10", "pushout_pct = 0", "criteria.pushout_pct must be a number above 0, not 0"),
    ("pushout_pct = 10", "pushout_pct = true", "criteria.pushout_pct must be a number above 0, not true"),
    ("glitch_pct = 10", "glitch_pct = 0", "criteria.glitch_pct must be a number above 0 and below 100, not 0"),
    ("glitch_pct = 10", "glitch_pct = 100", "criteria.glitch_pct must be a number above 0 and below 100, not 100"),
    ("glitch_pct = 10", 'glitch_pct = "10"', "criteria.glitch_pct must be a number above 0 and below 100, not '10'"),
    ('options = "method=gear reltol=1e-4 trtol=1 chgtol=1e-16"', "options = 1", "simulation.options must be a string, not 1"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit must be a known kit (ihp-sg13g2), not 'nokit'"),
])
def test_one_problem(tmp_path, old, new, problem):
    path = configure(tmp_path, [(old, new)])
    assert refusal(path) == f"{path}: {problem}"


@pytest.mark.parametrize("old, new", [
    ("vdd = 1.2", "vdd = 0.35"),
    ("vdd = 1.2", "vdd = 1.65"),
    ("temp = 25", "temp = -40"),
    ("temp = 25", "temp = 125"),
    ("temp = 25", "temp = 0"),
    ("pushout_pct = 10", "pushout_pct = 1e-6"),
    ("glitch_pct = 10", "glitch_pct = 1e-6"),
    ("glitch_pct = 10", "glitch_pct = 99.999"),
    ('options = "method=gear reltol=1e-4 trtol=1 chgtol=1e-16"', 'options = ""'),
    (ADDED, "sg13g2_dfrbp_1 = [1e-9]"),
    (GRID_TABLE, f"{GRID_TABLE}delay_index_1 = [1e-9, 2.5074]\n"),
])
def test_value_accepted(tmp_path, old, new):
    config, _ = load_config(configure(tmp_path, [(old, new)]))
    assert config


# delay grid

@pytest.mark.parametrize("loads", [
    "[-0.001, 0.0066]", "[0, 0.0066]", "[0.0122, 0.0066]", "[0.0066, 0.0066]", "[]", '["0.0066"]', "[true]",
    "0.0066",
], ids=["negative", "zero", "decreasing", "repeated", "empty", "string", "boolean", "not a list"])
def test_added_loads_refused(tmp_path, loads):
    path = configure(tmp_path, [(ADDED, f"sg13g2_dfrbp_1 = {loads}")])
    assert refusal(path) == (f"{path}: grid.added_loads.sg13g2_dfrbp_1 must be a list of positive loads in pF in "
                             f"increasing order, not {loads.replace('true', 'True').replace(chr(34), chr(39))}")


def test_added_loads_of_an_unknown_cell(tmp_path):
    path = configure(tmp_path, [(ADDED, f"{ADDED}\nsg13g2_dfrbp_9 = [0.01]")])
    assert refusal(path) == f"{path}: grid.added_loads.sg13g2_dfrbp_9 is not among the cells"


def test_one_grid_for_every_cell_refused(tmp_path):
    path = configure(tmp_path, [(GRID_TABLE, f"{GRID_TABLE}delay_index_2 = [0.001, 0.3]\n")])
    assert refusal(path) == (f"{path}: grid.delay_index_2 is not a known key (delay_index_1, added_loads, "
                             f"pulse_index_1, constraint_index)")


KIT_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def kitdata(**loads):
    return {"cells": {cell: {"load_index": index} for cell, index in loads.items()}}


@pytest.mark.parametrize("cell, loads", [
    *[(cell, [0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3])
      for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1", "sg13g2_dlhrq_1")],
    ("sg13g2_dfrbp_2", [0.001, 0.0122, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]),
])
def test_shipped_grid_of_each_cell(cell, loads):
    # the cells of the kit's 0.3 pF index keep the grid they were characterised on before each cell had its own
    config, _ = load_config(CONFIGS / "sg13g2.toml")
    own = read_load_index(load_kit(config["kit"]).liberty, cell)
    assert delay_grid(config, kitdata(**{cell: own}), cell) == {"index_2": loads}


def test_cell_without_added_loads():
    wide = [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
    config = {"grid": {"delay_index_1": [0.1, 1.0], "added_loads": {"sg13g2_dfrbp_1": [0.0066]}}}
    assert delay_grid(config, kitdata(sg13g2_dfrbp_2=wide), "sg13g2_dfrbp_2") == {"index_1": [0.1, 1.0],
                                                                                    "index_2": wide}


def test_added_loads_merged_in_order():
    config = {"grid": {"added_loads": {"sg13g2_dfrbp_2": [0.0005, 0.02, 0.7]}}}
    assert delay_grid(config, kitdata(sg13g2_dfrbp_2=[0.001, 0.05, 0.6]), "sg13g2_dfrbp_2") == {
        "index_2": [0.0005, 0.001, 0.02, 0.05, 0.6, 0.7]}


def test_added_load_on_the_kit_index_refused():
    config = {"grid": {"added_loads": {"sg13g2_dfrbp_1": [0.0066, 0.0234]}}}
    with pytest.raises(RecoverfitError, match=r"^grid.added_loads.sg13g2_dfrbp_1 repeats 0.0234 pF of the cell's own "
                                              r"load index$"):
        delay_grid(config, kitdata(sg13g2_dfrbp_1=KIT_LOADS), "sg13g2_dfrbp_1")


@pytest.mark.parametrize("record", [{}, {"load_index": []}], ids=["missing", "empty"])
def test_kit_record_without_load_index(record):
    with pytest.raises(RecoverfitError, match=r"^kit.json has no load index of sg13g2_dfrbp_1: run 'recoverfit kit' "
                                              r"again$"):
        delay_grid({}, {"cells": {"sg13g2_dfrbp_1": record}}, "sg13g2_dfrbp_1")


def test_negative_slew_refused(tmp_path):
    path = configure(tmp_path, [(GRID_TABLE, f"{GRID_TABLE}delay_index_1 = [-0.0186, 0.51636]\n")])
    assert refusal(path) == (f"{path}: grid.delay_index_1 must be a list of at least two positive slews in ns in "
                             f"increasing order, not [-0.0186, 0.51636]")


def test_pulse_index_refused(tmp_path):
    path = configure(tmp_path, [("pulse_index_1 = [", "pulse_index_1 = [0.1, 0.05, ")])
    assert refusal(path) == (f"{path}: grid.pulse_index_1 must be a list of at least two positive slews in ns in "
                             f"increasing order, not [0.1, 0.05, 0.0186, 0.05, 0.06, 0.075, 0.085, 0.105, 0.125, "
                             f"0.175, 0.51636, 1.263, 2.5074]")


# whole-file checks

def test_every_problem_in_one_line(tmp_path):
    path = configure(tmp_path, [("vdd = 1.2", 'vdd = "high"'), ("pushout_pct = 10", "pushout_pct = -10")])
    message = refusal(path)
    assert message == (f"{path}: corners.tt.vdd must be a positive number, not 'high'; "
                       f"criteria.pushout_pct must be a number above 0, not -10")
    assert "\n" not in message


def test_both_files_in_one_line(tmp_path):
    path = configure(tmp_path, [("glitch_pct = 10", "glitch_pct = 100")],
                     [(DFRBP_FUNCTIONS, 'functions = { Q = "IQ" }')])
    assert refusal(path) == (
        f"{path}: criteria.glitch_pct must be a number above 0 and below 100, not 100; "
        f"{path.parent / 'cells.toml'}: sg13g2_dfrbp_1.functions must have the outputs as keys (Q, Q_N), not Q")


@pytest.mark.parametrize("old, new, problem", [
    ('kit = "ihp-sg13g2"', 'kits = "ihp-sg13g2"',
     "kits is not a known key (kit, cells, characterised, sample, corners, criteria, grid, simulation, cost); kit is missing"),
    ("pushout_pct = 10", "pushout_pc = 10",
     "criteria.pushout_pc is not a known key (pushout_pct, glitch_pct); criteria.pushout_pct is missing"),
    ("[grid.added_loads]", "[grid.added_load]",
     "grid.added_load is not a known key (delay_index_1, added_loads, pulse_index_1, constraint_index)"),
    ("temp = 25", "temperature = 25",
     "corners.tt.temperature is not a known key (process, vdd, temp); corners.tt.temp is missing"),
    ("[criteria]", "[criterion]",
     "criterion is not a known key (kit, cells, characterised, sample, corners, criteria, grid, simulation, cost); "
     "criteria is missing"),
])
def test_unknown_key_refused(tmp_path, old, new, problem):
    path = configure(tmp_path, [(old, new)])
    assert refusal(path) == f"{path}: {problem}"


@pytest.mark.parametrize("old, new, problem", [
    (CHARACTERISED, 'characterised = ["nokit"]',
     "characterised names nokit, which cells does not list"),
    (CHARACTERISED, "characterised = []", "characterised must be a list of cell names, not []"),
    (CHARACTERISED, 'characterised = "sg13g2_dfrbp_1"',
     "characterised must be a list of cell names, not 'sg13g2_dfrbp_1'"),
    (CHARACTERISED, 'characterised = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_1"]',
     "characterised repeats sg13g2_dfrbp_1"),
    (SAMPLE, 'sample = ["nokit"]', "sample names nokit, which characterised does not list"),
    (SAMPLE, "sample = []", "sample must be a list of cell names, not []"),
    (SAMPLE, "", "sample is missing"),
    ('cells = ["sg13g2_dfrbp_1", ', 'cells = [1, ', "cells must be a list of cell names, not [1, "),
    ("[corners.tt]", "[corners]", "corners.process must be a table, not 'tt'"),
])
def test_cell_lists(tmp_path, old, new, problem):
    path = configure(tmp_path, [(old, new)])
    assert refusal(path).startswith(f"{path}: {problem}")


# cells.toml

@pytest.mark.parametrize("old, new, problem", [
    ('data = ["D"]\n', "", "sg13g2_dfrbp_1.data is missing"),
    ('clock = "CLK"', 'clock = "CLOCK"', "sg13g2_dfrbp_1.clock CLOCK is not among the inputs"),
    ('kind = "flip-flop"', 'kind = "flipflop"', "sg13g2_dfrbp_1.kind must be one of flip-flop, latch, not 'flipflop'"),
    ('edge = "rising"', 'edge = "rise"', "sg13g2_dfrbp_1.edge must be one of rising, falling, high, low, not 'rise'"),
    ('outputs = ["Q", "Q_N"]', 'outputs = "Q"', "sg13g2_dfrbp_1.outputs must be a list of pin names, not 'Q'"),
    ('variables = ["IQ", "IQN"], clocked_on', 'clocked_on',
     "sg13g2_dfrbp_1.storage.variables is missing"),
    ('storage = { group = "ff"', 'storage = { group = "flop"',
     "sg13g2_dfrbp_1.storage.group must be one of ff, latch, not 'flop'"),
    (DFRBP_FUNCTIONS, 'functions = { Q = "IQ", QN = "IQN" }',
     "sg13g2_dfrbp_1.functions must have the outputs as keys (Q, Q_N), not Q, QN"),
    (DFRBP_FUNCTIONS, 'functions = { Q = "IQ", Q_N = 1 }', "sg13g2_dfrbp_1.functions.Q_N must be a string, not 1"),
    ('clear = "RESET_B"\ninputs', 'reset = "RESET_B"\ninputs',
     "sg13g2_dfrbp_1.reset is not a known key (kind, clock, edge, data, clear, preset, inputs, outputs, scan, "
     "storage, functions); sg13g2_dfrbp_1.clear is missing"),
    ('clear_preset_var2 = "L"', 'clear_preset_var2 = "H"',
     "sg13g2_sdfbbp_1.storage.clear_preset_var1 and clear_preset_var2 must be H and L or L and H, one stored state, "
     "not 'H', 'H'"),
    (', clear_preset_var1 = "H", clear_preset_var2 = "L"', '',
     "sg13g2_sdfbbp_1.storage.clear_preset_var1 and clear_preset_var2 must be H and L or L and H, one stored state, "
     "not None, None"),
    ('scan = { enable = "SCE", data = "SCD" }', 'scan = { enable = "SCE", data = "SCO" }',
     "sg13g2_sdfbbp_1.scan.data SCO is not among the data pins"),
    ('scan = { enable = "SCE", data = "SCD" }', 'scan = { enable = "SCE" }', "sg13g2_sdfbbp_1.scan.data is missing"),
    ('scan = { enable = "SCE", data = "SCD" }', 'scan = { enable = "SCE", data = "SCD", mode = 1 }',
     "sg13g2_sdfbbp_1.scan.mode is not a known key (enable, data)"),
    ("[sg13g2_dfrbp_1]", "[sg13g2_dfrbp_l]", "sg13g2_dfrbp_1 has no section"),
])
def test_cell_section_refused(tmp_path, old, new, problem):
    path = configure(tmp_path, cells=[(old, new)])
    assert refusal(path) == f"{path.parent / 'cells.toml'}: {problem}"


def test_listed_cell_without_section(tmp_path):
    path = configure(tmp_path, [('cells = ["sg13g2_dfrbp_1", ', 'cells = ["nokit", "sg13g2_dfrbp_1", ')])
    assert refusal(path) == f"{path.parent / 'cells.toml'}: nokit has no section"


def test_kit_stage_names_cells_file(tmp_path):
    cells = load_config(CONFIGS / "sg13g2.toml")[1]
    with pytest.raises(KitError, match="^configs/cells.toml: cells without a configuration: nokit$"):
        kit_stage(load_kit("ihp-sg13g2"), cells, ["sg13g2_dfrbp_1", "nokit"], tmp_path, "configs/cells.toml")
    assert list(tmp_path.iterdir()) == []


# unreadable files

def test_garbled_toml(tmp_path):
    path = configure(tmp_path, [("vdd = 1.2", "vdd = = 1.2")])
    assert refusal(path).startswith(f"{path}: not valid TOML: ")


def test_missing_config(tmp_path):
    path = tmp_path / "configs" / "sg13g2.toml"
    assert refusal(path) == f"{path}: cannot read: No such file or directory"


def test_missing_cells_file(tmp_path):
    path = configure(tmp_path)
    (path.parent / "cells.toml").unlink()
    assert refusal(path) == f"{path.parent / 'cells.toml'}: cannot read: No such file or directory"


# command line

def test_corner_not_configured(tmp_path, capsys, no_ngspice):
    path = configure(tmp_path)
    assert refusal(path, "ff") == f"{path}: --corner ff is not among the corners (tt, ss_1p08)"
    code = main(["--config", str(path), "--build", str(tmp_path / "build"), "characterise", "--corner", "ff"])
    assert code == 2
    assert capsys.readouterr().err == f"recoverfit: {path}: --corner ff is not among the corners (tt, ss_1p08)\n"


@pytest.mark.parametrize("edits, cells", [
    ([("pushout_pct = 10", "pushout_pct = -10")], []),
    ([("vdd = 1.2", 'vdd = "high"')], []),
    ([(ADDED, "sg13g2_dfrbp_1 = [-0.001]")], []),
    ([('cells = ["sg13g2_dfrbp_1", ', 'cells = ["nokit", "sg13g2_dfrbp_1", ')], []),
    ([], [(DFRBP_FUNCTIONS, 'functions = { Q = "IQ" }')]),
], ids=["pushout", "vdd", "load", "nokit", "functions"])
def test_refused_before_kit_stage_and_runs(tmp_path, capsys, no_ngspice, edits, cells):
    path = configure(tmp_path, edits, cells)
    build = tmp_path / "build"
    code = main(["--config", str(path), "--build", str(build), "all", "--workers", "1"])
    error = capsys.readouterr().err
    assert code == 2
    assert error.startswith(f"recoverfit: {path.parent}/") and error.count("\n") == 1
    assert not build.exists()


def test_nokit_names_cells_file(tmp_path, capsys, no_ngspice):
    path = configure(tmp_path, [('cells = ["sg13g2_dfrbp_1", ', 'cells = ["nokit", "sg13g2_dfrbp_1", ')])
    assert main(["--config", str(path), "--build", str(tmp_path / "build"), "kit"]) == 2
    assert capsys.readouterr().err == f"recoverfit: {path.parent}/cells.toml: nokit has no section\n"


# supplies and temperatures within the kit's range

RANGE = "the range of the kit's Liberty corners (-40 C to 125 C, up to 1.65 V) and the sweep's lowest supply"


@pytest.mark.parametrize("old, new, problem", [
    ("vdd = 1.2", "vdd = 5", "corners.tt.vdd must lie within 0.35 to 1.65 V, {range}, not 5"),
    ("vdd = 1.2", "vdd = 1.66", "corners.tt.vdd must lie within 0.35 to 1.65 V, {range}, not 1.66"),
    ("vdd = 1.2", "vdd = 0.34", "corners.tt.vdd must lie within 0.35 to 1.65 V, {range}, not 0.34"),
    ("temp = 25", "temp = -300", "corners.tt.temp must lie within -40 to 125 C, {range}, not -300"),
    ("temp = 25", "temp = 125.1", "corners.tt.temp must lie within -40 to 125 C, {range}, not 125.1"),
    ("temp = 25", "temp = -40.1", "corners.tt.temp must lie within -40 to 125 C, {range}, not -40.1"),
])
def test_corner_outside_the_kit_range(tmp_path, no_ngspice, old, new, problem):
    path = configure(tmp_path, [(old, new)])
    assert refusal(path) == f"{path}: {problem.format(range=RANGE)}"


# every variable of the storage group is a pin with its role

SCAN = 'scan = { enable = "SCE", data = "SCD" }\n'


@pytest.mark.parametrize("old, new, problem", [
    (SCAN, "", "sg13g2_sdfbbp_1.storage.next_state names SCE, SCD, which are not the data pin or a scan pin of the "
               "cell; sg13g2_sdfbbp_1.data SCD has no role: only the first data pin and the pins of scan are driven; "
               "sg13g2_sdfbbp_1.data SCE has no role: only the first data pin and the pins of scan are driven"),
    ('next_state = "(SCE*SCD)+(!SCE*D)"', 'next_state = "(SCE*SCD)+(!SCE*DATA)"',
     "sg13g2_sdfbbp_1.storage.next_state names DATA, which is not the data pin or a scan pin of the cell"),
    ('clear = "!RESET_B", preset = "!SET_B"', 'clear = "!SET_B", preset = "!SET_B"',
     "sg13g2_sdfbbp_1.storage.clear names SET_B, which is not the clear pin of the cell"),
    ('clear = "!RESET_B", preset = "!SET_B"', 'clear = "!RESET_B", preset = "!RESET_B"',
     "sg13g2_sdfbbp_1.storage.preset names RESET_B, which is not the preset pin of the cell"),
    ('storage = { group = "ff", variables = ["IQ", "IQN"], clocked_on = "CLK", next_state = "(SCE',
     'storage = { group = "ff", variables = ["IQ", "IQN"], clocked_on = "SCE", next_state = "(SCE',
     "sg13g2_sdfbbp_1.storage.clocked_on names SCE, which is not the clock of the cell"),
])
def test_storage_variable_without_its_role(tmp_path, no_ngspice, old, new, problem):
    path = configure(tmp_path, cells=[(old, new)])
    assert refusal(path) == f"{path.parent / 'cells.toml'}: {problem}"


@pytest.mark.parametrize("old, new, problem", [
    ('enable = "GATE", data_in = "D"', 'enable = "D", data_in = "D"',
     "sg13g2_dlhrq_1.storage.enable names D, which is not the gate of the cell"),
    ('enable = "GATE", data_in = "D"', 'enable = "GATE", data_in = "GATE"',
     "sg13g2_dlhrq_1.storage.data_in names GATE, which is not the data pin of the cell"),
])
def test_latch_variable_without_its_role(tmp_path, no_ngspice, old, new, problem):
    path = configure(tmp_path, cells=[(old, new)])
    assert refusal(path) == f"{path.parent / 'cells.toml'}: {problem}"
