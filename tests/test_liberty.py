import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from recoverfit.errors import RecoverfitError
from recoverfit.kit import kit_stage, load_kit
from recoverfit.liberty import (corner_tag, delay_template, delay_templates, pulse_template, unit_farads,
                                unit_seconds, write_library)

CELL = "sg13g2_dfrbp_1"
PS = 1e-12
CORNER = {"name": "tt_1p20V_25C", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temp": 25.0}
CRITERIA = {"pushout_pct": 10.0, "glitch_pct": 25.0}


@pytest.fixture(scope="module")
def cells_config():
    with open(Path(__file__).parents[1] / "configs" / "cells.toml", "rb") as stream:
        return tomllib.load(stream)


@pytest.fixture(scope="module")
def kitdata(cells_config, tmp_path_factory):
    cells = [CELL, "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dllrq_1"]
    return kit_stage(load_kit("ihp-sg13g2"), cells_config, cells, tmp_path_factory.mktemp("kit") / "build")


BASES = {("recovery", "rise"): 300, ("removal", "rise"): 40, ("setup", "rise"): 60, ("setup", "fall"): 80,
         ("hold", "rise"): -20, ("hold", "fall"): -30}
PULSES = {("CLK", "high"): 110, ("CLK", "low"): 130, ("RESET_B", "low"): 95}


def margin(kind, row, column, edge="rise"):
    return BASES[(kind, edge)] * PS + row * 100 * PS + column * 10 * PS


def width(pin, sense, row):
    return (PULSES[(pin, sense)] + 400 * row) * PS


def edge_table(base, rows=7, columns=7):
    return {"delay": [[base + (10 * i + j) * PS for j in range(columns)] for i in range(rows)],
            "transition": [[base / 2 + (10 * i + j) * PS for j in range(columns)] for i in range(rows)]}


def make_results(header, corner=CORNER, cell=CELL, outputs=("Q", "Q_N")):
    constraint = header["constraint_template"]
    delay = header["delay_template"]
    constraints = []
    for (kind, edge) in BASES:
        pin = "RESET_B" if kind in ("recovery", "removal") else "D"
        # entries out of row order, so placement must follow their row and column
        entries = [{"row": row, "column": column, "margin": margin(kind, row, column, edge),
                    "pass_fail": margin(kind, row, column, edge) - 30 * PS}
                   for column in range(4) for row in reversed(range(4))]
        constraints.append({"kind": kind, "timing_type": f"{kind}_rising", "pin": pin, "related_pin": "CLK",
                            "edge": edge, "index_1": constraint["index_1"], "index_2": constraint["index_2"],
                            "entries": entries})
    pulses = [{"pin": pin, "sense": sense, "index_1": header["pulse_template"]["index_1"],
               "entries": [{"row": row, "width": width(pin, sense, row), "slew_limited": False,
                            "bound_by": ["stored 0"], "sides": {}} for row in reversed(range(4))]}
              for (pin, sense) in PULSES]
    return {
        "cell": cell,
        "run_id": f"{corner['name']}-test",
        "measured_by": {f"{corner['name']}-test": {"runs": 40, "cpu_seconds": 32.0}},
        "corner": dict(corner),
        "criteria": CRITERIA,
        "constraints": constraints,
        "pulses": pulses,
        "edges": {output: edges for output, edges in {
            "Q": {"rising_edge": {"rise": edge_table(200 * PS), "fall": edge_table(210 * PS)},
                  "clear": {"fall": edge_table(150 * PS)}},
            "Q_N": {"rising_edge": {"rise": edge_table(230 * PS), "fall": edge_table(220 * PS)},
                    "clear": {"rise": edge_table(180 * PS)}},
        }.items() if output in outputs},
        "edges_index": {"index_1": delay["index_1"], "index_2": delay["index_2"]},
        "capacitance": {pin: {"rise": 2e-15, "fall": 3e-15, "slew": 0.0966e-9} for pin in ("CLK", "D", "RESET_B")},
    }


@pytest.fixture(scope="module")
def library(kitdata, cells_config):
    text, _ = write_library(kitdata, [make_results(kitdata["header"])], cells_config, "recoverfit_tt")
    return parse_liberty(text)


def plain(value):
    return str(value).strip('"')


def pin(library, name):
    (cell,) = library.get_groups("cell")
    return next(group for group in cell.get_groups("pin") if plain(group.args[0]) == name)


def timing(group, timing_type):
    (found,) = [entry for entry in group.get_groups("timing") if plain(entry["timing_type"]) == timing_type]
    return found


# units

@pytest.mark.parametrize("text, seconds", [("1ns", 1e-9), ('"1ps"', 1e-12), ("10ps", 1e-11), (" 1 us ", 1e-6)])
def test_unit_seconds(text, seconds):
    assert unit_seconds(text) == pytest.approx(seconds, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["ns", "1xs", "1 nsec", "", "1NS", None])
def test_unit_seconds_garbage(text):
    with pytest.raises(RecoverfitError, match="time unit"):
        unit_seconds(text)


@pytest.mark.parametrize("pair, farads", [((1, "pf"), 1e-12), ((1.0, "PF"), 1e-12), (("1", "nf"), 1e-9)])
def test_unit_farads(pair, farads):
    assert unit_farads(pair) == pytest.approx(farads, rel=1e-9, abs=0)


def test_unit_farads_femto():
    assert unit_farads((1, "ff")) == pytest.approx(1e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("pair", [(1, "xf"), (1, "kf"), (1, "pico")])
def test_unit_farads_garbage(pair):
    with pytest.raises(RecoverfitError, match="capacitive load unit"):
        unit_farads(pair)


@pytest.mark.parametrize("corner, tag", [
    ({"process": "tt", "vdd": 1.2, "temp": 25.0}, "tt_1p20V_25C"),
    ({"process": "ff", "vdd": 1.32, "temp": -40.0}, "ff_1p32V_m40C"),
    ({"process": "ss", "vdd": 1.08, "temp": 125.0}, "ss_1p08V_125C"),
])
def test_corner_tag(corner, tag):
    assert corner_tag(corner) == tag


# delay template

def test_delay_template_of_kit(kitdata):
    header = kitdata["header"]
    grid = {key: list(header["delay_template"][key]) for key in ("index_1", "index_2")}
    assert delay_template(header, grid) is header["delay_template"]


def test_delay_template_with_added_points(kitdata):
    header = kitdata["header"]
    kit = header["delay_template"]
    index_1 = sorted(kit["index_1"] + [0.9])
    template = delay_template(header, {"index_1": index_1, "index_2": kit["index_2"]})
    assert template["name"] == "recoverfit_delay_8x7"
    assert template["variables"] == kit["variables"]
    assert (template["index_1"], template["index_2"]) == (index_1, kit["index_2"])


def test_delay_template_with_moved_points(kitdata):
    kit = kitdata["header"]["delay_template"]
    index_2 = kit["index_2"][:-1] + [0.35]
    assert delay_template(kitdata["header"], {"index_1": kit["index_1"], "index_2": index_2})["name"] == \
        "recoverfit_delay_7x7"


# pulse width template

ADDED = [0.0186, 0.04, 0.07, 0.1, 0.51636, 1.263, 2.5074]


def with_constraint_grids(results, config):
    """Each constraint table of the results on the grid that the configuration gives it, where it gives one."""
    grids = config.get("grid", {}).get("constraint_index", {}).get(results["cell"], {})
    for table in results["constraints"]:
        name = f"{table['kind']} {table['edge']} {table['pin']}"
        if name in grids:
            table["index_1"], table["index_2"] = grids[name]
            table["entries"] = [{"row": row, "column": column,
                                 "margin": margin(table["kind"], row, column, table["edge"]),
                                 "pass_fail": margin(table["kind"], row, column, table["edge"]) - 30 * PS}
                                for column in range(len(grids[name][1])) for row in range(len(grids[name][0]))]
    return results


def with_pulse_index(results, index):
    for table in results["pulses"]:
        base = width(table["pin"], table["sense"], 0)
        table["index_1"] = index
        table["entries"] = [{"row": row, "width": base + row * 37 * PS, "slew_limited": False,
                             "bound_by": ["stored 0"], "sides": {}} for row in range(len(index))]
    return results


def test_pulse_template_of_kit(kitdata):
    header = kitdata["header"]
    assert pulse_template(header, list(header["pulse_template"]["index_1"])) is header["pulse_template"]


def test_pulse_template_with_added_points_read_back(kitdata, cells_config):
    from recoverfit.check import written_table
    header = kitdata["header"]
    results = with_pulse_index(make_results(header), ADDED)
    text, fragments = write_library(kitdata, [results], cells_config, "lib")
    for written in (text, fragments[CELL]):
        library = parse_liberty(written)
        (template,) = [group for group in library.get_groups("lu_table_template")
                       if plain(group.args[0]) == "recoverfit_mpw_7"]
        assert plain(template["variable_1"]) == "constrained_pin_transition"
        assert template.get_array("index_1")[0].tolist() == ADDED
        for pin_name, sense, group in (("CLK", "high", "rise_constraint"), ("CLK", "low", "fall_constraint"),
                                       ("RESET_B", "low", "fall_constraint")):
            table = timing(pin(library, pin_name), "min_pulse_width").get_group(group)
            assert plain(table.args[0]) == "recoverfit_mpw_7"
            _, index, values = written_table(written, CELL, pin_name, pin_name, "min_pulse_width", group)
            assert index == pytest.approx([point * 1e-9 for point in ADDED], rel=1e-9, abs=0)
            assert values == pytest.approx([width(pin_name, sense, 0) + row * 37 * PS for row in range(7)],
                                           rel=1e-5, abs=0)
    # the kit's own template stays, for nothing else refers to a pulse template
    assert "lu_table_template (mpw_CONSTRAINT_4x4)" in text


def test_pulse_template_of_kit_written_once(kitdata, cells_config):
    text, _ = write_library(kitdata, [make_results(kitdata["header"])], cells_config, "lib")
    assert "recoverfit_mpw" not in text and text.count("lu_table_template (mpw_CONSTRAINT_4x4)") == 1


def test_cells_of_two_pulse_grids_refused(kitdata, cells_config):
    header = kitdata["header"]
    first = with_pulse_index(make_results(header), ADDED)
    second = with_pulse_index(make_results(header, cell="sg13g2_dfrbpq_1", outputs=("Q",)), ADDED[:3] + ADDED[4:])
    with pytest.raises(RecoverfitError, match="the cells were characterised on 2 pulse width grids"):
        write_library(kitdata, [first, second], cells_config, "lib")


def test_second_grid_of_one_size_numbered(kitdata):
    header = kitdata["header"]
    slews = header["delay_template"]["index_1"]
    narrow = {"index_1": slews, "index_2": [0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]}
    wide = {"index_1": slews, "index_2": [0.001, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.48, 0.6]}
    kit = {"index_1": slews, "index_2": header["delay_template"]["index_2"]}
    templates = delay_templates(header, [narrow, kit, wide, narrow])
    assert [template["name"] for template in templates] == ["recoverfit_delay_7x9", "TIMING_DELAY_7x7ds1",
                                                           "recoverfit_delay_7x9_2", "recoverfit_delay_7x9"]
    assert templates[2]["index_2"] == wide["index_2"] and templates[3] is templates[0]
    reversed_order = delay_templates(header, [wide, narrow])
    assert [(template["name"], template["index_2"][-1]) for template in reversed_order] == [
        ("recoverfit_delay_7x9", 0.6), ("recoverfit_delay_7x9_2", 0.3)]


# cells on their own grids

NARROW = [0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
WIDE = [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]


def on_grid(results, index_1, index_2):
    """Results moved to another grid, every entry still distinct."""
    for arcs in results["edges"].values():
        for directions in arcs.values():
            for direction, table in directions.items():
                directions[direction] = edge_table(table["delay"][0][0], len(index_1), len(index_2))
    results["edges_index"] = {"index_1": index_1, "index_2": index_2}
    return results


@pytest.fixture(scope="module")
def two_grids(kitdata, cells_config):
    slews = kitdata["header"]["delay_template"]["index_1"]
    results = [on_grid(make_results(kitdata["header"]), slews, NARROW),
               on_grid(make_results(kitdata["header"], cell="sg13g2_dfrbp_2"), slews, WIDE)]
    return write_library(kitdata, results, cells_config, "recoverfit_tt")


def delay_groups(cell):
    for output in cell.get_groups("pin"):
        if plain(output["direction"]) != "output":
            continue
        for entry in output.get_groups("timing"):
            for table in entry.groups:
                yield output, table


@pytest.mark.parametrize("name, loads, template", [("sg13g2_dfrbp_1", NARROW, "recoverfit_delay_7x9"),
                                                   ("sg13g2_dfrbp_2", WIDE, "recoverfit_delay_7x7")])
def test_each_cell_on_its_own_grid(two_grids, kitdata, name, loads, template):
    text, fragments = two_grids
    slews = kitdata["header"]["delay_template"]["index_1"]
    for source in (text, fragments[name]):
        library = parse_liberty(source)
        (cell,) = [group for group in library.get_groups("cell") if str(group.args[0]) == name]
        tables = list(delay_groups(cell))
        assert len(tables) == 2 * 4 + 2 * 2
        for output, table in tables:
            assert plain(table.args[0]) == template
            assert table.get_array("index_1")[0].tolist() == slews
            assert table.get_array("index_2")[0].tolist() == loads
            assert table.get_array("values").shape == (7, len(loads))
            assert output["max_capacitance"] == pytest.approx(loads[-1], rel=1e-9, abs=0)
            assert output["max_transition"] == pytest.approx(slews[-1], rel=1e-9, abs=0)
        (defined,) = [group for group in library.get_groups("lu_table_template") if str(group.args[0]) == template]
        assert defined.get_array("index_2")[0].tolist() == loads


def test_grid_templates_of_the_library(two_grids):
    text, fragments = two_grids
    names = [str(group.args[0]) for group in parse_liberty(text).get_groups("lu_table_template")]
    assert names == ["TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4", "recoverfit_delay_7x9",
                     "recoverfit_delay_7x7"]
    alone = [str(group.args[0]) for group in parse_liberty(fragments["sg13g2_dfrbp_2"]).get_groups("lu_table_template")]
    assert alone == names[:3] + ["recoverfit_delay_7x7"]


def test_other_slew_index_refused(kitdata, cells_config):
    slews = kitdata["header"]["delay_template"]["index_1"]
    results = [make_results(kitdata["header"]),
               on_grid(make_results(kitdata["header"], cell="sg13g2_dfrbp_2"), slews[:-1] + [3.0], WIDE)]
    with pytest.raises(RecoverfitError, match="^sg13g2_dfrbp_2 was characterised on another slew index$"):
        write_library(kitdata, results, cells_config, "recoverfit_tt")


def test_transition_limits_follow_the_slew_index(kitdata, cells_config):
    slews = kitdata["header"]["delay_template"]["index_1"][:-1] + [3.0]
    text, _ = write_library(kitdata, [on_grid(make_results(kitdata["header"]), slews, NARROW)], cells_config,
                            "recoverfit_tt")
    library = parse_liberty(text)
    assert library["default_max_transition"] == pytest.approx(3.0, rel=1e-9, abs=0)
    for name in ("Q", "Q_N", "CLK", "D", "RESET_B"):
        assert pin(library, name)["max_transition"] == pytest.approx(3.0, rel=1e-9, abs=0), name


# written library

@pytest.mark.parametrize("kind, pin_name, edge", [("recovery", "RESET_B", "rise"), ("removal", "RESET_B", "rise"),
                                                    ("setup", "D", "rise"), ("setup", "D", "fall"),
                                                    ("hold", "D", "rise"), ("hold", "D", "fall")])
def test_constraint_tables_carry_margin(library, kitdata, kind, pin_name, edge):
    entry = timing(pin(library, pin_name), f"{kind}_rising")
    table = entry.get_group(f"{edge}_constraint")
    expected = np.array([[margin(kind, row, column, edge) / 1e-9 for column in range(4)] for row in range(4)])
    assert plain(entry["related_pin"]) == "CLK"
    assert table.get_array("values") == pytest.approx(expected, rel=1e-5)
    assert table.get_array("values") != pytest.approx(expected - 0.03, rel=1e-5)
    assert table.get_array("index_1")[0].tolist() == kitdata["header"]["constraint_template"]["index_1"]
    assert kitdata["header"]["constraint_template"]["variables"][0] == "constrained_pin_transition"


def test_setup_and_hold_one_group_each(library):
    groups = [plain(entry["timing_type"]) for entry in pin(library, "D").get_groups("timing")]
    assert sorted(groups) == ["hold_rising", "setup_rising"]


@pytest.mark.parametrize("pin_name, sense, group", [("CLK", "high", "rise_constraint"), ("CLK", "low", "fall_constraint"),
                                                    ("RESET_B", "low", "fall_constraint")])
def test_pulse_width_tables(library, kitdata, pin_name, sense, group):
    entry = timing(pin(library, pin_name), "min_pulse_width")
    assert plain(entry["related_pin"]) == pin_name
    table = entry.get_group(group)
    assert plain(table.args[0]) == kitdata["header"]["pulse_template"]["name"]
    expected = [width(pin_name, sense, row) / 1e-9 for row in range(4)]
    assert table.get_array("values")[0].tolist() == pytest.approx(expected, rel=1e-5, abs=0)
    assert table.get_array("index_1")[0].tolist() == kitdata["header"]["pulse_template"]["index_1"]


def test_reset_pulse_has_no_high_width(library):
    assert not timing(pin(library, "RESET_B"), "min_pulse_width").get_groups("rise_constraint")


def test_incomplete_table_refused(kitdata, cells_config):
    results = make_results(kitdata["header"])
    results["constraints"][2]["entries"].pop()
    with pytest.raises(RecoverfitError, match="setup_rising table of D rise lacks entries"):
        write_library(kitdata, [results], cells_config, "recoverfit_tt")


def test_each_cell_alone_is_a_whole_library(kitdata, cells_config):
    results = [make_results(kitdata["header"]), make_results(kitdata["header"], cell="sg13g2_dfrbpq_1", outputs=("Q",))]
    text, fragments = write_library(kitdata, results, cells_config, "recoverfit_tt")
    assert sorted(fragments) == ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_1"]
    for cell, fragment in fragments.items():
        alone = parse_liberty(fragment)
        assert str(alone.args[0]) == f"recoverfit_sg13g2_tt_1p20V_25C_{cell}"
        assert [str(group.args[0]) for group in alone.get_groups("cell")] == [cell]
        assert [str(group.args[0]) for group in alone.get_groups("lu_table_template")] == \
            [str(group.args[0]) for group in parse_liberty(text).get_groups("lu_table_template")]
        assert fragment.split("library (", 1)[1].split("cell (", 1)[0] == \
            text.split("library (", 1)[1].split("cell (", 1)[0].replace("recoverfit_tt", f"recoverfit_sg13g2_tt_1p20V_25C_{cell}", 1)
        body = fragment[fragment.index(f"  cell ({cell})"):fragment.rindex("}")]
        assert body in text
        assert fragment.startswith("/* generated by recoverfit (recoverfit liberty) from 40 of its own ngspice runs "
                                   "(40 in run tt_1p20V_25C-test); regenerate rather than edit */")


@pytest.mark.parametrize("output, timing_type, sense, direction, base", [
    ("Q", "clear", "positive_unate", "fall", 150),
    ("Q_N", "preset", "negative_unate", "rise", 180),
])
def test_clear_arc_by_direction(library, output, timing_type, sense, direction, base):
    entry = timing(pin(library, output), timing_type)
    assert plain(entry["related_pin"]) == "RESET_B"
    assert plain(entry["timing_sense"]) == sense
    values = entry.get_group(f"cell_{direction}").get_array("values")
    assert (values[0, 0], values[1, 0], values[0, 1]) == pytest.approx((base / 1000, (base + 10) / 1000,
                                                                        (base + 1) / 1000))


def test_user_attributes(library):
    assert [define.attribute_name for define in library.defines] == ["recoverfit_pushout_pct",
                                                                    "recoverfit_glitch_pct"]
    assert library["recoverfit_pushout_pct"] == 10
    assert library["recoverfit_glitch_pct"] == 25


def test_voltage_map(library):
    assert [[plain(name), value] for name, value in library.get_attributes("voltage_map")] == [["VDD", 1.2],
                                                                                               ["VSS", 0]]
    assert plain(library["default_operating_conditions"]) == "tt_1p20V_25C"


def test_two_corners_refused(kitdata, cells_config):
    low = {**CORNER, "name": "tt_1p08V_25C", "vdd": 1.08}
    results = [make_results(kitdata["header"]), make_results(kitdata["header"], low)]
    with pytest.raises(RecoverfitError, match="several corners"):
        write_library(kitdata, results, cells_config, "recoverfit_tt")


def test_no_results_refused(kitdata, cells_config):
    with pytest.raises(RecoverfitError, match="no results"):
        write_library(kitdata, [], cells_config, "recoverfit_tt")


def test_header_written_back_unchanged(library, kitdata):
    shipped = parse_liberty(_shipped_header(load_kit("ihp-sg13g2").liberty))
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
                 "slew_derate_from_library", *[f"{kind}_threshold_pct_{edge}" for kind in
                                               ("input", "output", "slew_lower", "slew_upper")
                                               for edge in ("rise", "fall")]):
        assert str(library[name]) == str(shipped[name]), name
    assert library["capacitive_load_unit"] == shipped["capacitive_load_unit"]
    written = {str(group.args[0]): str(group) for group in library.get_groups("lu_table_template")}
    for group in shipped.get_groups("lu_table_template"):
        if str(group.args[0]) in ("TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"):
            assert written[str(group.args[0])] == str(group)


def _shipped_header(path):
    text = path.read_text()
    return text[:text.index("  cell (")] + "}"


def test_flip_flop_without_q_n(kitdata, cells_config):
    # the kit CDL gives the cell one output
    ports = kitdata["cells"]["sg13g2_dfrbpq_1"]["ports"]
    pininfo = kitdata["cells"]["sg13g2_dfrbpq_1"]["pininfo"]
    assert "Q_N" not in ports and [pin for pin, direction in pininfo.items() if direction == "O"] == ["Q"]
    results = make_results(kitdata["header"], cell="sg13g2_dfrbpq_1", outputs=("Q",))
    text, _ = write_library(kitdata, [results], cells_config, "recoverfit_tt")
    (cell,) = parse_liberty(text).get_groups("cell")
    assert [plain(group.args[0]) for group in cell.get_groups("pin")] == ["CLK", "D", "RESET_B", "Q"]


def scan_results(header, split):
    constraint = header["constraint_template"]
    delay = header["delay_template"]

    def table(kind, pin, edge, when=None, related="CLK", base=50):
        entries = [{"row": row, "column": column, "margin": (base + row + column) * PS, "pass_fail": base * PS}
                   for row in range(4) for column in range(4)]
        record = {"kind": kind, "timing_type": f"{kind}_rising", "pin": pin, "related_pin": related, "edge": edge,
                  "index_1": constraint["index_1"], "index_2": constraint["index_2"], "entries": entries}
        if when:
            record.update(when=when, sdf_cond=f"SCE == 1'b{int(when == 'SCE')}")
        return record

    edges = {"rising_edge": {"rise": edge_table(280 * PS), "fall": edge_table(290 * PS)},
             "clear": {"fall": edge_table(150 * PS)}, "preset": {"rise": edge_table(160 * PS)}}
    inverted = {"rising_edge": {"rise": edge_table(300 * PS), "fall": edge_table(310 * PS)},
                "clear": {"rise": edge_table(170 * PS)}, "preset": {"fall": edge_table(140 * PS)}}
    results = {
        "cell": "sg13g2_sdfbbp_1", "run_id": "tt-scan", "corner": dict(CORNER), "criteria": CRITERIA, "pulses": [],
        "measured_by": {"tt-scan": {"runs": 60, "cpu_seconds": 48.0}},
        "constraints": [table("recovery", "RESET_B", "rise", "!SCE", base=100), table("recovery", "RESET_B", "rise", "SCE", base=120),
                        table("setup", "D", "rise", "!SCE"), table("setup", "SCD", "rise", "SCE"),
                        table("setup", "SCE", "rise"), table("non_seq_setup", "SET_B", "rise", related="RESET_B")],
        "edges": {"Q": edges, "Q_N": inverted},
        "edges_index": {"index_1": delay["index_1"], "index_2": delay["index_2"]},
        "capacitance": {pin: {"rise": 2e-15, "fall": 3e-15, "slew": 0.0966e-9}
                        for pin in ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B")},
        "edge_modes": {"split": split, "ratio": 2.0 if split else 0.5, "difference": 20 * PS, "where": "",
                       "modes": [{"when": "!SCE", "sdf_cond": "SCE == 1'b0"}, {"when": "SCE", "sdf_cond": "SCE == 1'b1"}]},
    }
    if split:
        scan_edges = {"rising_edge": {"rise": edge_table(330 * PS), "fall": edge_table(340 * PS)}}
        results["edges_by_mode"] = {output: {"!SCE": {"rising_edge": tables["rising_edge"]}, "SCE": scan_edges}
                                    for output, tables in results["edges"].items()}
    return results


@pytest.fixture(scope="module")
def scan_kitdata(cells_config, tmp_path_factory):
    return kit_stage(load_kit("ihp-sg13g2"), cells_config, ["sg13g2_sdfbbp_1"], tmp_path_factory.mktemp("scan") / "build")


def scan_cell(kitdata, cells_config, split):
    text, _ = write_library(kitdata, [scan_results(kitdata["header"], split)], cells_config, "recoverfit_tt")
    (cell,) = parse_liberty(text).get_groups("cell")
    return cell


def test_scan_constraints_carry_their_mode(scan_kitdata, cells_config):
    cell = scan_cell(scan_kitdata, cells_config, False)
    groups = {(plain(group.args[0]), plain(entry["timing_type"]), plain(entry["when"]) if entry["when"] else None,
               plain(entry["sdf_cond"]) if entry["sdf_cond"] else None,
               float(entry.get_group("rise_constraint").get_array("values")[0][0]))
              for group in cell.get_groups("pin") for entry in group.get_groups("timing")
              if plain(entry["timing_type"]) in ("recovery_rising", "setup_rising", "non_seq_setup_rising")}
    assert groups == {("RESET_B", "recovery_rising", "!SCE", "SCE == 1'b0", 0.1),
                      ("RESET_B", "recovery_rising", "SCE", "SCE == 1'b1", 0.12),
                      ("D", "setup_rising", "!SCE", "SCE == 1'b0", 0.05), ("SCD", "setup_rising", "SCE", "SCE == 1'b1", 0.05),
                      ("SCE", "setup_rising", None, None, 0.05), ("SET_B", "non_seq_setup_rising", None, None, 0.05)}
    set_b = next(group for group in cell.get_groups("pin") if plain(group.args[0]) == "SET_B")
    assert plain(timing(set_b, "non_seq_setup_rising")["related_pin"]) == "RESET_B"


@pytest.mark.parametrize("split, groups", [(False, [(None, 0.28)]), (True, [("!SCE", 0.28), ("SCE", 0.33)])])
def test_clock_to_output_by_mode(scan_kitdata, cells_config, split, groups):
    cell = scan_cell(scan_kitdata, cells_config, split)
    q = next(group for group in cell.get_groups("pin") if plain(group.args[0]) == "Q")
    found = [(plain(entry["when"]) if entry["when"] else None,
              round(float(entry.get_group("cell_rise").get_array("values")[0][0]), 6))
             for entry in q.get_groups("timing") if plain(entry["timing_type"]) == "rising_edge"]
    assert found == groups


@pytest.mark.parametrize("output, related, timing_type, sense, table", [
    ("Q", "RESET_B", "clear", "positive_unate", "cell_fall"), ("Q", "SET_B", "preset", "negative_unate", "cell_rise"),
    ("Q_N", "RESET_B", "preset", "negative_unate", "cell_rise"), ("Q_N", "SET_B", "clear", "positive_unate", "cell_fall"),
])
def test_preset_and_clear_arcs(scan_kitdata, cells_config, output, related, timing_type, sense, table):
    cell = scan_cell(scan_kitdata, cells_config, False)
    pin_group = next(group for group in cell.get_groups("pin") if plain(group.args[0]) == output)
    entry, = [entry for entry in pin_group.get_groups("timing") if plain(entry["related_pin"]) == related]
    assert (plain(entry["timing_type"]), plain(entry["timing_sense"])) == (timing_type, sense)
    assert entry.get_groups(table)


def test_latch_arcs(kitdata, cells_config):
    delay = kitdata["header"]["delay_template"]
    results = {**make_results(kitdata["header"], cell="sg13g2_dllrq_1", outputs=()),
               "constraints": [], "pulses": [],
               "capacitance": {pin: {"rise": 2e-15, "fall": 3e-15, "slew": 0.0966e-9} for pin in ("D", "GATE_N", "RESET_B")},
               "edges": {"Q": {"falling_edge": {"rise": edge_table(120 * PS), "fall": edge_table(125 * PS)},
                               "combinational": {"rise": edge_table(140 * PS), "fall": edge_table(135 * PS)},
                               "clear": {"fall": edge_table(90 * PS)},
                               "release": {"rise": edge_table(70 * PS)}}},
               "edges_index": {"index_1": delay["index_1"], "index_2": delay["index_2"]}}
    text, _ = write_library(kitdata, [results], cells_config, "recoverfit_tt")
    (cell,) = parse_liberty(text).get_groups("cell")
    q = next(group for group in cell.get_groups("pin") if plain(group.args[0]) == "Q")
    arcs = [(plain(entry["related_pin"]), plain(entry["timing_type"]), plain(entry["timing_sense"]),
             [table.group_name for table in entry.groups])
            for entry in q.get_groups("timing")]
    assert arcs == [
        ("GATE_N", "falling_edge", "non_unate", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
        ("D", "combinational", "positive_unate", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
        ("RESET_B", "clear", "positive_unate", ["cell_fall", "fall_transition"]),
        ("RESET_B", "preset", "positive_unate", ["cell_rise", "rise_transition"]),
    ]
    latch, = cell.get_groups("latch")
    assert plain(latch["enable"]) == "!GATE_N" and plain(latch["data_in"]) == "D" and plain(latch["clear"]) == "!RESET_B"


@pytest.mark.parametrize("when, value", [("!SCE", 100), ("SCE", 120)])
def test_written_entry_of_one_mode(scan_kitdata, cells_config, when, value):
    from recoverfit.check import written_entry
    text, _ = write_library(scan_kitdata, [scan_results(scan_kitdata["header"], False)], cells_config, "lib")
    assert written_entry(text, "sg13g2_sdfbbp_1", "RESET_B", "CLK", "recovery_rising", "rise_constraint", 1, 2,
                         when) == pytest.approx((value + 3) * PS, rel=1e-9, abs=0)


def test_written_entry_without_the_mode_refused(scan_kitdata, cells_config):
    from recoverfit.check import written_entry
    text, _ = write_library(scan_kitdata, [scan_results(scan_kitdata["header"], False)], cells_config, "lib")
    with pytest.raises(RecoverfitError, match="no recovery_rising rise_constraint of sg13g2_sdfbbp_1 RESET_B to CLK in the library"):
        written_entry(text, "sg13g2_sdfbbp_1", "RESET_B", "CLK", "recovery_rising", "rise_constraint", 0, 0)


def test_scan_cell_for_test_tools(scan_kitdata, cells_config):
    text, _ = write_library(scan_kitdata, [scan_results(scan_kitdata["header"], False)], cells_config, "lib")
    (cell,) = parse_liberty(text).get_groups("cell")
    (test_cell,) = cell.get_groups("test_cell")
    (ff,) = test_cell.get_groups("ff")
    (functional,) = cell.get_groups("ff")
    assert plain(ff["next_state"]) == "D" and plain(functional["next_state"]) == "(SCE*SCD)+(!SCE*D)"
    for attribute in ("clocked_on", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        assert plain(ff[attribute]) == plain(functional[attribute]), attribute
    kinds = {str(group.args[0]): plain(group["signal_type"]) if group["signal_type"] is not None else None
             for group in test_cell.get_groups("pin")}
    assert kinds == {"CLK": None, "D": None, "RESET_B": None, "SCD": "test_scan_in", "SCE": "test_scan_enable",
                     "SET_B": None, "Q": "test_scan_out", "Q_N": "test_scan_out_inverted"}


def test_no_test_cell_without_scan(library):
    (cell,) = library.get_groups("cell")
    assert cell.get_groups("test_cell") == []
