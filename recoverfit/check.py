import math
from pathlib import Path

from liberty.parser import parse_liberty

from .arcs.bench import Bench
from .arcs.pulse import Pulse, PulseBench
from .characterise import constraint_bench, search_entry, worst_side
from .compare import read_table
from .errors import RecoverfitError
from .grid import bilinear, linear
from .kit import load_kit
from .liberty import unit_seconds
from .plan import constraint_grids, constraint_tables, pulse_tables, side_name, table_name, table_timing
from .search import accuracy_bound, floor_for
from .spice import Runner

CONSTRAINT_KINDS = ("recovery", "removal", "setup", "hold", "non_seq_setup", "non_seq_hold")
KINDS = (*CONSTRAINT_KINDS, "min_pulse_width")


def written_entry(library_text, cell, pin, related_pin, timing_type, group, row, column=None, when=None):
    """One entry of a written constraint table, in seconds; `column` is None for a one-axis table, and `when`
    picks the group of one scan mode."""
    return written_table(library_text, cell, pin, related_pin, timing_type, group, row, column, when)[0]


def written_table(library_text, cell, pin, related_pin, timing_type, group, row=0, column=None, when=None):
    """One entry of a written constraint table and the table itself, all in seconds: (entry, index_1, values);
    index_1 and values are of a one-axis table only."""
    indices, values, where = found_table(library_text, cell, pin, related_pin, timing_type, group, when)
    place = 0 if column is None else column
    if column is None and len(values) != 1:
        raise RecoverfitError(f"the {where} has {len(values)} rows where one was expected")
    if not (0 <= row < len(values[0]) if column is None else
            0 <= row < len(values) and 0 <= place < len(values[row])):
        raise RecoverfitError(f"no entry {row}{'' if column is None else f', {column}'} in the {where}")
    if column is not None:
        return values[row][place], None, None
    if len(indices) != 1:
        raise RecoverfitError(f"the {where} has {len(indices)} indices where one was expected")
    return values[0][row], indices[0], values[0]


def written_grid(library_text, cell, pin, related_pin, timing_type, group, when=None):
    """A written constraint table of two axes, all in seconds: (index_1, index_2, values by row)."""
    indices, values, where = found_table(library_text, cell, pin, related_pin, timing_type, group, when)
    if len(indices) != 2:
        raise RecoverfitError(f"the {where} has {len(indices)} indices where two were expected")
    return indices[0], indices[1], values


def found_table(library_text, cell, pin, related_pin, timing_type, group, when=None):
    """A written constraint table in seconds, as (indices, values by row, where), every value a finite number."""
    try:
        library = parse_liberty(library_text)
    except Exception as error:
        raise RecoverfitError(f"cannot parse the written library: {error}") from error
    time_unit = unit_seconds(library["time_unit"])
    templates = {str(template.args[0]).strip('"'): template for template in library.get_groups("lu_table_template")}
    where = f"{timing_type} {group} of {cell} {pin} to {related_pin}" + (f" when {when}" if when else "")
    for cell_group in library.get_groups("cell"):
        if str(cell_group.args[0]).strip('"') != cell:
            continue
        for pin_group in cell_group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                written_when = str(timing["when"]).strip('"') if timing["when"] is not None else None
                if str(timing["timing_type"]) != timing_type or related != related_pin or written_when != when:
                    continue
                tables = timing.get_groups(group)
                if not tables:
                    break
                try:
                    indices, values = read_table(tables[0], templates)
                except RecoverfitError as error:
                    raise RecoverfitError(f"the {where} cannot be read: {error}") from None
                for i, line in enumerate(values):
                    for j, value in enumerate(line):
                        if not math.isfinite(value):
                            raise RecoverfitError(f"the {where} holds {value} at entry {i}, {j}")
                return ([[point * time_unit for point in index] for index in indices],
                        [[float(value) * time_unit for value in line] for line in values], where)
    raise RecoverfitError(f"no {where} in the library")


def disagrees(written, measured, kind):
    """A written entry further from the direct run than the accuracy bound of its kind."""
    return abs(written - measured) > accuracy_bound(measured, floor_for(kind))


def comparisons(cell, kinds, pin=None, grids=None):
    """What to compare: (kind, pin, related pin, timing type, table group, what searches it); `grids` gives each
    constraint table its grid."""
    found = []
    for table in constraint_tables(cell, grids):
        if table["kind"] in kinds and (pin is None or table["pin"] == pin):
            related_pin, timing_type = table_timing(table, cell)
            found.append((table["kind"], table["pin"], related_pin, timing_type, f"{table['edge']}_constraint", table))
    if "min_pulse_width" in kinds:
        for table in pulse_tables(cell):
            if table["pin"] == (pin or cell.clock):
                group = "rise_constraint" if table["sense"] == "high" else "fall_constraint"
                found.append(("min_pulse_width", table["pin"], table["pin"], "min_pulse_width", group, table))
    return found


def pulse_lookup(index, values, slew, where):
    """The written pulse width at a slew between the points of its table, as a timing tool interpolates it."""
    if not (isinstance(slew, (int, float)) and math.isfinite(slew)):
        raise RecoverfitError(f"the slew {slew!r} is not a number")
    if not index[0] <= slew <= index[-1]:
        raise RecoverfitError(f"the slew {slew * 1e9:g} ns is outside the index of the {where}, "
                              f"{index[0] * 1e9:g} to {index[-1] * 1e9:g} ns")
    return linear(index, values, slew)


def tables_text(cell):
    """The kinds of constraint and pulse width table of a cell, each with the pins that carry it."""
    pins = {}
    for table in constraint_tables(cell):
        pins.setdefault(table["kind"], []).append(table["pin"])
    for table in pulse_tables(cell):
        pins.setdefault("min_pulse_width", []).append(table["pin"])
    return ", ".join(f"{kind} ({', '.join(dict.fromkeys(names))})" for kind, names in pins.items())


def constraint_lookup(index_1, index_2, values, slews, where):
    """The written constraint at two slews between the points of its table, as a timing tool interpolates it."""
    for slew, index, name in zip(slews, (index_1, index_2), ("constrained", "related")):
        if not (isinstance(slew, (int, float)) and math.isfinite(slew)):
            raise RecoverfitError(f"the {name} slew {slew!r} is not a number")
        if not index[0] <= slew <= index[-1]:
            raise RecoverfitError(f"the {name} slew {slew * 1e9:g} ns is outside the index of the {where}, "
                                  f"{index[0] * 1e9:g} to {index[-1] * 1e9:g} ns")
    return bilinear(index_1, index_2, values, *slews)


def check_entry(kitdata, cell, corner, project, library, row, column, build, kinds=KINDS, pin=None, slew=None, *,
                read_results, slews=None):
    """Search one entry afresh, with no cache, and compare it with each written table that holds it; with `slew`
    (in ns), search the pulse widths there and compare them with the written tables interpolated linearly; with
    `slews` (constrained and related, in ns), search the constraints there and compare them with the written
    tables interpolated bilinearly. `read_results` reads and checks the cell's results, whose tau places the
    edges of the testbench."""
    library = Path(library)
    if not library.is_file():
        raise RecoverfitError(f"{library} is missing")
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown or not kinds:
        raise RecoverfitError(f"check-entry compares {', '.join(KINDS)}, not {', '.join(unknown) or 'nothing'}")
    if slew is not None and set(kinds) != {"min_pulse_width"}:
        raise RecoverfitError(f"a slew between the grid points is compared for min_pulse_width only, not "
                              f"{', '.join(kind for kind in kinds if kind != 'min_pulse_width')}")
    if slews is not None and "min_pulse_width" in kinds:
        raise RecoverfitError("two slews between the grid points are compared for the constraint tables only, not "
                              "min_pulse_width (give --slew for a pulse width)")
    header = kitdata["header"]
    wanted = comparisons(cell, kinds, pin, constraint_grids(project, header, cell))
    if not wanted:
        raise RecoverfitError(f"{cell.name} has no {' or '.join(kinds)} table" + (f" on {pin}" if pin else "")
                              + f"; its tables are {tables_text(cell)}")
    for kind, *_, table in wanted:
        index = table.get("index")
        if slews is None and kind != "min_pulse_width" and not (
                0 <= row < len(index["index_1"]) and 0 <= column < len(index["index_2"])):
            raise RecoverfitError(f"entry {row}, {column} is outside the {len(index['index_1'])} by "
                                  f"{len(index['index_2'])} grid of the {table_name(table)} table")
    if column != 0 and any(kind == "min_pulse_width" for kind, *_ in wanted):
        raise RecoverfitError(f"min_pulse_width tables have one axis, so --column must be 0, not {column} (give "
                              f"--kind without min_pulse_width to compare column {column})")

    # the written tables are read before any run, so a missing table or a slew outside it costs no search
    text = library.read_text()
    written, pulse_at = [], []
    for kind, pin_name, related, timing_type, group, table in wanted:
        try:
            if kind != "min_pulse_width" and slews is not None:
                where = f"{timing_type} {group} of {cell.name} {pin_name} to {related}"
                written.append(constraint_lookup(*written_grid(text, cell.name, pin_name, related, timing_type,
                                                               group, table.get("when")),
                                                 [value * 1e-9 for value in slews], where))
                continue
            if kind != "min_pulse_width":
                written.append(written_entry(text, cell.name, pin_name, related, timing_type, group, row, column,
                                             table.get("when")))
                continue
            _, pulse_index, widths = written_table(text, cell.name, pin_name, related, timing_type, group)
        except RecoverfitError as error:
            raise RecoverfitError(f"{library}: {error}") from None
        if slew is not None:
            where = f"{timing_type} {group} of {cell.name} {pin_name}"
            written.append(pulse_lookup(pulse_index, widths, slew * 1e-9, where))
            pulse_at.append(slew * 1e-9)
        elif 0 <= row < len(pulse_index):
            written.append(widths[row])
            pulse_at.append(pulse_index[row])
        else:
            raise RecoverfitError(f"entry {row} is outside the {len(pulse_index)}-point pulse width template")

    kit = load_kit(kitdata["kit"])
    tau = read_results()["tau"]
    bench = Bench(kit, header, cell.name, kitdata["cells"][cell.name]["ports"], corner,
                  project["simulation"]["options"], tau=tau)
    runner = Runner(kit, Path(build) / "runs" / "check")
    failures = []
    pulse_slews = iter(pulse_at)
    for (kind, pin_name, related, timing_type, group, table), value in zip(wanted, written):
        if kind == "min_pulse_width":
            pulses = PulseBench(bench, runner, cell, project["criteria"])
            at = next(pulse_slews)
            sides = {side_name(side): pulses.search(Pulse(side["pin"], side["sense"], at, side["state"],
                                                          side.get("clock_level", 0)))
                     for side in table["sides"]}
            names, result = worst_side(sides)
            measured, bound_by = result["width"], " and ".join(names)
            where = f"{at * 1e9:g} ns" + (" (interpolated)" if slew is not None else "")
        else:
            constraints = constraint_bench(bench, runner, cell, project["criteria"], table)
            if slews is None:
                index = table["index"]
                result, _ = search_entry(constraints, table, index, row, column)
                where = f"{index['index_1'][row]:g}/{index['index_2'][column]:g} ns"
            else:
                result, _ = search_entry(constraints, table, {"index_1": [slews[0]], "index_2": [slews[1]]}, 0, 0)
                where = f"{slews[0]:g}/{slews[1]:g} ns (interpolated)"
            measured, bound_by = result["margin"], " and ".join(result["bound_margin"])
            where += f" when {table['when']}" if table.get("when") else ""
        line = (f"{timing_type} {group} {pin_name}-{related} at {where}: table {value * 1e12:.1f} ps, "
                f"direct run {measured * 1e12:.1f} ps bound by {bound_by}, "
                f"accuracy bound {accuracy_bound(measured, floor_for(kind)) * 1e12:.1f} ps")
        print(line)
        if disagrees(value, measured, kind):
            failures.append(f"direct run disagrees with the table: {line}")
    print(f"check-entry: {runner.stats.runs} ngspice runs")
    return failures
