import dataclasses
import itertools
import json
import re
import tomllib
from pathlib import Path

import pytest

from recoverfit.errors import KitError
from recoverfit.kit import (
    confirm_cells, corner_section, corners, kit_stage, lef_area, load_kit, parse_cdl, read_header, read_load_index,
    read_storage_text,
)

CASES = Path(__file__).parent / "cases" / "kit"
CELLS = [
    "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1", "sg13g2_dlhrq_1",
]
SLEWS = [0.0186, 0.51636, 1.263, 2.5074]


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def subckts(kit):
    return parse_cdl(kit.cdl.read_text())


@pytest.fixture(scope="module")
def config():
    with open(Path(__file__).parents[1] / "configs" / "cells.toml", "rb") as stream:
        return tomllib.load(stream)


def normal(text):
    return str(text).replace(" ", "").replace('"', "")


# kit lookup

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit.*ihp-sg13g2"):
        load_kit("nokit")


def test_missing_pdk_root(tmp_path):
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "missing"))):
        load_kit("ihp-sg13g2", tmp_path / "missing")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit("ihp-sg13g2")


def test_missing_kit_file(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match="sg13g2_stdcell.cdl"):
        load_kit("ihp-sg13g2", tmp_path)


def test_kit_paths(kit):
    assert kit.spiceinit.name == ".spiceinit"
    assert "psp103.osdi" in [path.name for path in kit.osdi]


# cdl

def test_six_cells(subckts, config):
    for name in CELLS:
        subckt = subckts[name]
        expected = {pin: "I" for pin in config[name]["inputs"]}
        expected.update({pin: "O" for pin in config[name]["outputs"]})
        expected.update(VDD="B", VSS="B")
        assert subckt.pininfo == expected
        assert set(subckt.ports) == set(expected)
    assert subckts["sg13g2_dfrbp_1"].ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


@pytest.mark.parametrize("case", ["unterminated", "pininfo_colon", "duplicate"])
def test_garbled_cdl(case):
    with pytest.raises(KitError):
        parse_cdl((CASES / f"{case}.cdl").read_text())


def test_continued_lines():
    subckt = parse_cdl((CASES / "continued.cdl").read_text())["inv_a"]
    assert subckt.ports == ["Y", "A", "VDD", "VSS"]
    assert subckt.lines[0] == "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"


def test_confirm(subckts, config):
    confirmed, absent, problems = confirm_cells(subckts, {name: config[name] for name in CELLS})
    assert list(confirmed) == CELLS and absent == [] and problems == {}


def test_absent_cell(subckts, config):
    reduced = {name: subckt for name, subckt in subckts.items() if name != "sg13g2_dllrq_1"}
    confirmed, absent, problems = confirm_cells(reduced, config)
    assert absent == ["sg13g2_dllrq_1"]
    assert "sg13g2_dllrq_1" not in confirmed and not problems


def test_port_mismatch(subckts, config):
    changed = dict(subckts)
    original = subckts["sg13g2_dfrbp_1"]
    ports = [port for port in original.ports if port != "Q_N"]
    changed["sg13g2_dfrbp_1"] = dataclasses.replace(original, ports=ports)
    confirmed, absent, problems = confirm_cells(changed, config)
    assert "Q_N" in problems["sg13g2_dfrbp_1"]
    assert "sg13g2_dfrbp_1" not in confirmed and not absent


# corners, header, area

def test_corners(kit):
    assert corners(kit) == ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]
    assert corner_section(kit, "tt") == "mos_tt"
    with pytest.raises(KitError, match="noprocess"):
        corner_section(kit, "noprocess")


def test_header(kit):
    header = read_header(kit)
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50
        assert header[f"output_threshold_pct_{edge}"] == 50
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80
    assert header["slew_derate_from_library"] == 1
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == [1, "pf"]
    assert header["constraint_template"]["index_1"] == SLEWS
    assert header["constraint_template"]["index_2"] == SLEWS
    assert header["pulse_template"]["index_1"] == SLEWS
    assert header["pulse_template"]["variables"] == ["constrained_pin_transition"]
    assert len(header["delay_template"]["index_1"]) == 7
    assert header["delay_template"]["index_2"][0] == 0.001 and header["delay_template"]["index_2"][-1] == 0.3

    attributes = dict(header["attributes"])
    assert attributes["capacitive_load_unit"] == "(1, pf)"
    assert attributes["time_unit"] == '"1ns"'
    assert "default_max_transition" in attributes
    assert not any("wire_load" in template["kind"] for template in header["templates"])


def test_header_missing_threshold(kit, tmp_path):
    with open(kit.liberty) as stream:
        lines = itertools.takewhile(lambda line: not re.match(r"\s*cell\s*\(", line), stream)
        text = "".join(line for line in lines if "slew_upper_threshold_pct_fall" not in line)
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    with pytest.raises(KitError, match="slew_upper_threshold_pct_fall"):
        read_header(dataclasses.replace(kit, liberty=broken))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("threshold, accepted", [(50, True), (49.9, False), (50.1, False)])
def test_header_input_threshold(kit, tmp_path, edge, threshold, accepted):
    name = f"input_threshold_pct_{edge}"
    with open(kit.liberty) as stream:
        lines = itertools.takewhile(lambda line: not re.match(r"\s*cell\s*\(", line), stream)
        text = "".join(re.sub(rf"({name}\s*:\s*)[\d.]+", rf"\g<1>{threshold}", line) for line in lines)
    header = tmp_path / "header.lib"
    header.write_text(text)
    if accepted:
        assert read_header(dataclasses.replace(kit, liberty=header))[name] == 50
    else:
        with pytest.raises(KitError, match=f"{name} is {threshold:g}, and only 50 is supported"):
            read_header(dataclasses.replace(kit, liberty=header))


def test_lef_area(kit):
    assert lef_area(kit, "sg13g2_dfrbp_1") == pytest.approx(52.6176, abs=1e-3)
    with pytest.raises(KitError, match="nocell"):
        lef_area(kit, "nocell")


# storage groups against the kit

@pytest.mark.parametrize("cell", CELLS)
def test_storage_matches_kit(kit, config, cell):
    shipped = read_storage_text(kit, cell)
    declared = dict(config[cell]["storage"])
    assert declared.pop("group") == shipped["storage"]["group"]
    assert declared.pop("variables") == shipped["storage"]["variables"]
    assert {name: normal(value) for name, value in declared.items()} == {
        name: normal(value) for name, value in shipped["storage"]["attributes"].items()
    }
    assert {pin: normal(value) for pin, value in config[cell]["functions"].items()} == {
        pin: normal(value) for pin, value in shipped["functions"].items()
    }


# load index of a cell

LOAD_INDEX = CASES / "load_index.lib"


def test_load_index_of_agreeing_tables():
    # the internal power of Q and the setup table of D have other indices, and are not read
    assert read_load_index(LOAD_INDEX, "flop_agreeing") == [0.002, 0.05, 0.4]


@pytest.mark.parametrize("cell, problem", [
    ("flop_disagreeing", "the output tables of flop_disagreeing disagree on the load index: 0.002, 0.05, 0.4 in Q "
                         "rising_edge to CLK cell_fall; 0.002, 0.05, 0.8 in Q rising_edge to CLK fall_transition"),
    ("flop_unindexed", "flop_unindexed Q rising_edge to CLK rise_transition has no index_2"),
    ("flop_garbled",
     "flop_garbled Q rising_edge to CLK cell_rise has an index_2 that is not increasing positive loads"),
    ("flop_untimed", "flop_untimed has no output timing table to read a load index from"),
])
def test_load_index_refused(cell, problem):
    with pytest.raises(KitError) as caught:
        read_load_index(LOAD_INDEX, cell)
    assert str(caught.value) == f"{LOAD_INDEX}: {problem}"


def test_load_index_not_a_number(tmp_path):
    broken = tmp_path / "broken.lib"
    text = LOAD_INDEX.read_text()
    broken.write_text(text.replace('index_2 ("0.002, 0.05, 0.4");', 'index_2 ("0.002, x, 0.4");', 1))
    with pytest.raises(KitError, match=r"flop_agreeing Q rising_edge to CLK cell_rise has an index_2 that is not a list "
                                       r"of numbers$"):
        read_load_index(broken, "flop_agreeing")


def test_load_index_of_a_garbled_cell(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(LOAD_INDEX.read_text().replace("      direction : output;", "      direction : : output;", 1))
    with pytest.raises(KitError, match=f"^{re.escape(str(broken))}: cannot parse cell flop_agreeing: "):
        read_load_index(broken, "flop_agreeing")


def test_load_index_of_an_absent_cell():
    with pytest.raises(KitError, match=f"^cell flop_absent is not in {re.escape(str(LOAD_INDEX))}$"):
        read_load_index(LOAD_INDEX, "flop_absent")


def test_load_index_of_an_unclosed_cell(tmp_path):
    broken = tmp_path / "broken.lib"
    text = LOAD_INDEX.read_text()
    broken.write_text(text[:text.index("    pin (D)")])
    with pytest.raises(KitError, match="the group of cell flop_agreeing is not closed"):
        read_load_index(broken, "flop_agreeing")


# stage

def test_kit_stage(kit, config, tmp_path):
    build = tmp_path / "build"
    record = kit_stage(kit, config, ["sg13g2_dfrbp_1", "sg13g2_dllrq_1"], build)
    assert json.loads((build / "kit.json").read_text()) == record
    cell = record["cells"]["sg13g2_dfrbp_1"]
    assert cell["netlist"] == "build/netlist/sg13g2_dfrbp_1.sp"
    assert (tmp_path / cell["netlist"]).read_text().startswith("*")
    assert cell["area"] == pytest.approx(52.6176, abs=1e-3)
    assert cell["load_index"] == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert record["absent"] == [] and record["problems"] == {}
    assert not list(build.rglob("*.tmp"))


def test_kit_stage_reads_each_cell_own_load_index(kit, config, tmp_path):
    record = kit_stage(kit, config, ["sg13g2_dfrbp_2"], tmp_path / "build")
    assert record["cells"]["sg13g2_dfrbp_2"]["load_index"] == [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
