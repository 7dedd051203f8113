import json

from .config import is_index, is_number, is_positive, is_text
from .kit import HEADER_TEMPLATES, KITS, THRESHOLDS
from .liberty import HEADER_ATTRIBUTES

TEMPLATE_AXES = {"delay_template": 2, "constraint_template": 2, "pulse_template": 1}


def shown(value):
    """A value as the JSON file spells it, or what it is where that would not fit a line."""
    if isinstance(value, dict):
        return "an object"
    text = json.dumps(value)
    if isinstance(value, list) and len(text) > 60:
        return f"a list of {len(value)} items"
    return text


def place(where, key):
    if isinstance(key, int):
        return f"{where}[{key}]"
    if not key.isidentifier():
        return f"{where}[{json.dumps(key)}]"
    return f"{where}.{key}" if where else key


def is_count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def is_names(value):
    return isinstance(value, list) and all(is_text(item) for item in value)


def of_type(kind):
    return lambda value: isinstance(value, kind)


class Parts:
    """The problems of one file's values, each naming its key."""

    def __init__(self):
        self.problems = []

    def value(self, parent, key, where, test, requirement, required=True):
        """The value of a key, or None after noting why it cannot be used."""
        name = place(where, key)
        if not isinstance(parent, dict) or key not in parent:
            if required:
                self.problems.append(f"{name} is missing")
            return None
        value = parent[key]
        if not test(value):
            self.problems.append(f"{name} must be {requirement}, not {shown(value)}")
            return None
        return value

    def number(self, parent, key, where, required=True):
        return self.value(parent, key, where, is_number, "a number", required)

    def positive(self, parent, key, where, required=True):
        return self.value(parent, key, where, is_positive, "a positive number", required)

    def count(self, parent, key, where, required=True):
        return self.value(parent, key, where, is_count, "a whole number of 0 or more", required)

    def name(self, parent, key, where, required=True):
        return self.value(parent, key, where, is_text, "a name", required)

    def names(self, parent, key, where, required=True):
        return self.value(parent, key, where, is_names, "a list of names", required)

    def index(self, parent, key, where, required=True):
        return self.value(parent, key, where, is_index, "a list of at least two positive numbers in increasing order",
                          required)

    def mapping(self, parent, key, where, required=True):
        return self.value(parent, key, where, lambda value: isinstance(value, dict), "an object", required)

    def sequence(self, parent, key, where, required=True):
        return self.value(parent, key, where, lambda value: isinstance(value, list), "a list", required)

    def objects(self, parent, key, where, required=True):
        """The objects of a list, by their place in the file."""
        items = self.sequence(parent, key, where, required) or []
        found = []
        for number, item in enumerate(items):
            if isinstance(item, dict):
                found.append((place(place(where, key), number), item))
            else:
                self.problems.append(f"{place(place(where, key), number)} must be an object, not {shown(item)}")
        return found

    def members(self, parent, key, where, required=True):
        """The objects of an object, by name and place in the file."""
        return self.each(self.mapping(parent, key, where, required) or {}, place(where, key))

    def each(self, items, where):
        found = []
        for name, item in items.items():
            if isinstance(item, dict):
                found.append((name, place(where, name), item))
            else:
                self.problems.append(f"{place(where, name)} must be an object, not {shown(item)}")
        return found

    def table(self, parent, key, where, rows, columns, test, requirement):
        """A table of numbers, ROWS by COLUMNS."""
        values = self.sequence(parent, key, where)
        if values is None:
            return
        name = place(where, key)
        if len(values) != rows or not all(isinstance(row, list) and len(row) == columns for row in values):
            self.problems.append(f"{name} must be {rows} rows of {columns} values, the size of edges_index")
            return
        for i, row in enumerate(values):
            for j, value in enumerate(row):
                if not test(value):
                    self.problems.append(f"{name}[{i}][{j}] must be {requirement}, not {shown(value)}")

    def places(self, entries, where, sizes, keys):
        """Every place of a table held by exactly one entry."""
        held = {}
        for entry_where, entry in entries:
            found = tuple(self.value(entry, key, entry_where, lambda value, size=size: is_count(value) and value < size,
                                     f"a whole number below {size}") for key, size in zip(keys, sizes))
            if None not in found:
                held.setdefault(found, []).append(entry_where)
        wanted = [()]
        for size in sizes:
            wanted = [found + (number,) for found in wanted for number in range(size)]
        label = " and ".join(keys)
        for found in wanted:
            if found not in held:
                self.problems.append(f"{where} has no entry at {label} {', '.join(map(str, found))}")
            elif len(held[found]) > 1:
                self.problems.append(f"{where} has {len(held[found])} entries at {label} "
                                     f"{', '.join(map(str, found))}")


def listed(items, shown=3, separator="; "):
    """The first few items and the count of the rest, to keep a message to one line."""
    text = separator.join(items[:shown])
    return text + (f" and {len(items) - shown} more" if len(items) > shown else "")


def refusal(path, problems, stage):
    return f"{path}: {listed(problems)}: run 'recoverfit {stage}' again"


# kit.json

def kit_problems(kitdata):
    """What the stages read from the kit stage's record: the header's thresholds, units, attributes and templates,
    and each confirmed cell's ports, area, load index and netlist."""
    parts = Parts()
    parts.value(kitdata, "kit", "", lambda value: value in KITS, f"a known kit ({', '.join(sorted(KITS))})")

    header = parts.mapping(kitdata, "header", "")
    if header is not None:
        for key in THRESHOLDS:
            parts.value(header, key, "header", lambda value: is_number(value) and 0 <= value <= 100,
                        "a percentage from 0 to 100")
        parts.positive(header, "slew_derate_from_library", "header")
        parts.name(header, "time_unit", "header")
        parts.value(header, "capacitive_load_unit", "header",
                    lambda value: isinstance(value, list) and len(value) == 2 and is_positive(value[0])
                    and is_text(value[1]), "a number and a unit")
        pairs = parts.sequence(header, "attributes", "header") or []
        for number, pair in enumerate(pairs):
            if not (isinstance(pair, list) and len(pair) == 2 and is_text(pair[0]) and isinstance(pair[1], str)):
                parts.problems.append(f"header.attributes[{number}] must be a name and a text, not {shown(pair)}")
        if isinstance(header.get("attributes"), list):
            given = {pair[0] for pair in pairs if isinstance(pair, list) and pair and isinstance(pair[0], str)}
            for name in HEADER_ATTRIBUTES:
                if name not in given:
                    parts.problems.append(f"header.attributes has no {name}")
        written = {}
        for where, template in parts.objects(header, "templates", "header"):
            name = parts.name(template, "name", where)
            parts.value(template, "text", where, of_type(str), "a text")
            written[name] = template
        for key in HEADER_TEMPLATES:
            template = parts.mapping(header, key, "header")
            if template is None:
                continue
            where = place("header", key)
            name = parts.name(template, "name", where)
            if name is not None and name not in written:
                parts.problems.append(f"{where}.name {name} is not among header.templates")
            parts.names(template, "variables", where)
            for axis in range(1, TEMPLATE_AXES[key] + 1):
                parts.index(template, f"index_{axis}", where)

    for name, where, cell in parts.members(kitdata, "cells", ""):
        parts.names(cell, "ports", where)
        parts.positive(cell, "area", where)
        parts.index(cell, "load_index", where)
        parts.name(cell, "netlist", where)
    return parts.problems


# results of a characterisation

def results_problems(results, report=False):
    """What the stages read from a cell's results: the tables of the liberty, grid and pulse-grid stages, and
    with `report` the criteria, runs and side states of the criteria report as well. Each value that is there is
    checked, whether or not it is required."""
    parts = Parts()
    parts.name(results, "cell", "")
    parts.name(results, "run_id", "")
    parts.positive(results, "tau", "")
    corner = parts.mapping(results, "corner", "")
    if corner is not None:
        parts.name(corner, "name", "corner")
        parts.name(corner, "process", "corner")
        parts.positive(corner, "vdd", "corner")
        parts.number(corner, "temp", "corner")
    criteria = parts.mapping(results, "criteria", "")
    if criteria is not None:
        parts.positive(criteria, "pushout_pct", "criteria")
        parts.positive(criteria, "glitch_pct", "criteria")

    for where, record in parts.objects(results, "constraints", ""):
        for key in ("kind", "timing_type", "pin", "related_pin"):
            parts.name(record, key, where)
        parts.value(record, "edge", where, lambda value: value in ("rise", "fall"), "rise or fall")
        for key in ("when", "sdf_cond"):
            parts.name(record, key, where, required=False)
        criterion = parts.mapping(record, "criterion", where, required=report)
        if criterion is not None:
            name = parts.name(criterion, "name", place(where, "criterion"))
            parts.name(criterion, "from", place(where, "criterion"), required=name == "pushout")
        rows = parts.index(record, "index_1", where)
        columns = parts.index(record, "index_2", where)
        entries = parts.objects(record, "entries", where)
        for entry_where, entry in entries:
            constraint_entry(parts, entry, entry_where, report)
        if rows is not None and columns is not None:
            parts.places(entries, place(where, "entries"), (len(rows), len(columns)), ("row", "column"))

    for where, record in parts.objects(results, "pulses", ""):
        parts.name(record, "pin", where)
        parts.value(record, "sense", where, lambda value: value in ("high", "low"), "high or low")
        rows = parts.index(record, "index_1", where)
        entries = parts.objects(record, "entries", where)
        first = None
        for entry_where, entry in entries:
            parts.positive(entry, "width", entry_where)
            parts.names(entry, "bound_by", entry_where, required=report)
            sides = parts.members(entry, "sides", entry_where, required=report)
            for _, side_where, side in sides:
                parts.positive(side, "width", side_where)
                parts.count(side, "runs", side_where, required=report)
                parts.value(side, "slew_limited", side_where, of_type(bool), "true or false", required=report)
            # every entry has the side states of the first
            if isinstance(entry.get("sides"), dict):
                first = first or (entry_where, list(entry["sides"]))
                for name in first[1]:
                    if name not in entry["sides"]:
                        parts.problems.append(f"{place(place(entry_where, 'sides'), name)} is missing")
                for name in entry["sides"]:
                    if name not in first[1]:
                        parts.problems.append(f"{place(place(entry_where, 'sides'), name)} is not a side state of "
                                              f"{first[0]}")
        if rows is not None:
            parts.places(entries, place(where, "entries"), (len(rows),), ("row",))

    index = parts.mapping(results, "edges_index", "")
    if index is not None:
        rows = parts.index(index, "index_1", "edges_index")
        columns = parts.index(index, "index_2", "edges_index")
        size = (len(rows), len(columns)) if rows is not None and columns is not None else None
        for _, where, arcs in parts.members(results, "edges", ""):
            edge_tables(parts, arcs, where, size)
        for _, where, modes in parts.members(results, "edges_by_mode", "", required=False):
            for _, mode_where, arcs in parts.each(modes, where):
                edge_tables(parts, arcs, mode_where, size)
    modes = parts.mapping(results, "edge_modes", "", required=False)
    if modes is not None:
        parts.value(modes, "split", "edge_modes", of_type(bool), "true or false")
        for key in ("ratio", "difference"):
            parts.value(modes, key, "edge_modes", lambda value: is_number(value) and value >= 0,
                        "a number of 0 or more")
        for where, mode in parts.objects(modes, "modes", "edge_modes"):
            parts.name(mode, "when", where)
            parts.name(mode, "sdf_cond", where)

    for _, where, measured in parts.members(results, "capacitance", ""):
        parts.positive(measured, "rise", where)
        parts.positive(measured, "fall", where)

    # the runs that measured the records, which the Liberty names
    measured = parts.members(results, "measured_by", "", required=False)
    if "measured_by" in results and not measured and not parts.problems:
        parts.problems.append("measured_by names no run")
    for _, where, part in measured:
        parts.count(part, "runs", where)
        parts.value(part, "cpu_seconds", where, lambda value: is_number(value) and value >= 0, "a number of 0 or more")

    stats = parts.mapping(results, "stats", "", required=report)
    if stats is not None:
        for key in ("runs", "cached", "workers"):
            parts.count(stats, key, "stats", required=report)
        parts.value(stats, "cpu_seconds", "stats", lambda value: is_number(value) and value >= 0,
                    "a number of 0 or more", required=report)

    # what a seeded run copied from its seed, for the report's run cost
    seed = parts.mapping(results, "seed", "", required=False)
    if seed is not None:
        parts.name(seed, "run_id", "seed")
        parts.name(seed, "corner", "seed")
        for key, value in (parts.mapping(seed, "runs_per_entry", "seed") or {}).items():
            if not (is_number(value) and value >= 0):
                parts.problems.append(f"{place('seed.runs_per_entry', key)} must be a number of 0 or more, not "
                                      f"{shown(value)}")
        stats = parts.mapping(seed, "stats", "seed")
        if stats is not None:
            parts.count(stats, "runs", "seed.stats")
            parts.value(stats, "cpu_seconds", "seed.stats", lambda value: is_number(value) and value >= 0,
                        "a number of 0 or more")
    return parts.problems


def constraint_entry(parts, entry, where, report):
    parts.number(entry, "pass_fail", where)
    parts.number(entry, "margin", where)
    for criterion in ("pass_fail", "margin"):
        parts.names(entry, f"bound_{criterion}", where, required=report)
        parts.count(entry, f"runs_{criterion}", where, required=report)
    for _, side_where, side in parts.members(entry, "sides", where, required=False):
        if "pruned" in side:
            parts.positive(side, "lead", side_where)
            continue
        if "checked" in side:
            for criterion in ("pass_fail", "margin"):
                parts.number(parts.mapping(side, "passed_at", side_where) or {}, criterion,
                             place(side_where, "passed_at"))
            continue
        parts.number(side, "pass_fail", side_where)
        parts.number(side, "margin", side_where)

    # a slope of null is an output that did not switch at the failing end
    conditioning = parts.mapping(entry, "conditioning", where, required=False)
    if conditioning is not None:
        inside = place(where, "conditioning")
        parts.name(conditioning, "measure", inside)
        parts.value(conditioning, "slope", inside, lambda value: value is None or is_positive(value),
                    "a positive number or null")
        parts.value(conditioning, "estimate", inside, lambda value: is_number(value) and value >= 0,
                    "a number of 0 or more")
        parts.number(conditioning, "solved", inside, required=False)
        parts.value(conditioning, "ill_conditioned", inside, of_type(bool), "true or false")


def edge_tables(parts, arcs, where, size):
    """The delay and transition tables of one output, by timing type and direction."""
    for _, arc_where, directions in parts.each(arcs, where):
        for _, direction_where, table in parts.each(directions, arc_where):
            if size is None:
                continue
            parts.table(table, "delay", direction_where, *size, is_number, "a number")
            parts.table(table, "transition", direction_where, *size, is_positive, "a positive number")


# a seed corner's results

def seed_problems(results):
    """What a seeded characterisation reads from its seed beyond the tables: each side state's values, the pulse
    widths of every side, and the runs and stats that it copies into its own results."""
    parts = Parts()
    for where, record in parts.objects(results, "constraints", ""):
        for entry_where, entry in parts.objects(record, "entries", where):
            for criterion in ("pass_fail", "margin"):
                parts.count(entry, f"runs_{criterion}", entry_where)
    for where, record in parts.objects(results, "pulses", ""):
        for entry_where, entry in parts.objects(record, "entries", where):
            for _, side_where, side in parts.members(entry, "sides", entry_where):
                parts.count(side, "runs", side_where)
    stats = parts.mapping(results, "stats", "")
    if stats is not None:
        parts.count(stats, "runs", "stats")
        parts.value(stats, "cpu_seconds", "stats", lambda value: is_number(value) and value >= 0,
                    "a number of 0 or more")
        for key, value in stats.items():
            if key in ("runs", "cpu_seconds") or isinstance(value, bool) or not isinstance(value, (int, float)):
                continue
            if not (is_number(value) and value >= 0):
                parts.problems.append(f"{place('stats', key)} must be a number of 0 or more, not {shown(value)}")
    return parts.problems


def plan_problems(results, cell):
    """The tables, pins and scan modes of the cell's configuration that the results lack or hold beyond it, so that
    no arc of the cell goes missing from a written library."""
    from .plan import constraint_tables, pulse_name, pulse_tables, table_name
    problems = []

    def compare(key, wanted, found):
        problems.extend(f"{key} has no {name}" for name in wanted if name not in found)
        problems.extend(f"{key} holds {name}, which {cell.name} does not have" for name in found if name not in wanted)

    compare("constraints", [table_name(table) for table in constraint_tables(cell)],
            [table_name(record) for record in results["constraints"]])
    compare("pulses", [pulse_name(table) for table in pulse_tables(cell)],
            [pulse_name(record) for record in results["pulses"]])
    compare("capacitance", list(cell.inputs), list(results["capacitance"]))
    compare("edges", list(cell.outputs), list(results["edges"]))
    modes = results.get("edge_modes", {})
    if modes.get("split"):
        for output in cell.outputs:
            compare(f"edges_by_mode.{output}", [mode["when"] for mode in modes["modes"]],
                    list(results.get("edges_by_mode", {}).get(output, {})))
    return problems
