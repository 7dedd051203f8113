import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from .buildfiles import listed
from .errors import RecoverfitError
from .liberty import unit_seconds
from .search import accuracy_bound, floor_for

TABLES = ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall", "rise_transition", "fall_transition")
SHARE = 10
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf|infinity)", re.IGNORECASE)


def kind_of(timing_type):
    """The kind whose accuracy bound an entry of this timing type takes."""
    for kind in ("recovery", "removal", "non_seq_setup", "non_seq_hold", "setup", "hold", "min_pulse_width"):
        if timing_type.startswith(kind):
            return kind
    return "delay"


def numbers(table, name):
    """The rows of one array attribute of a table as numbers, or None where the table lacks it."""
    strings = table[name]
    if strings is None:
        return None
    rows = []
    for position, text in enumerate(strings if isinstance(strings, list) else [strings]):
        if isinstance(text, (int, float)):
            rows.append([float(text)])
            continue
        fields = [field.strip() for field in str(getattr(text, "value", text)).split(",")]
        bad = [field for field in fields if not NUMBER.fullmatch(field)]
        if bad:
            raise RecoverfitError(f"{name} row {position} holds {bad[0]!r}, which is not a number")
        rows.append([float(field) for field in fields])
    return rows


def read_table(table, templates):
    """A table's indices and values, checked against each other; an index that the table does not give is its
    template's."""
    template = templates.get(str(table.args[0]).strip('"')) if table.args else None
    indices = []
    for name in ("index_1", "index_2"):
        index = numbers(table, name)
        if index is None and template is not None:
            index = numbers(template, name)
        if index is None:
            break
        if len(index) != 1:
            raise RecoverfitError(f"{name} has {len(index)} rows where one was expected")
        indices.append(index[0])
    values = numbers(table, "values")
    if not values:
        raise RecoverfitError("it has no values")
    if len(indices) == 2 and len(values) != len(indices[0]):
        raise RecoverfitError(f"it has {len(values)} rows of values where index_1 has {len(indices[0])} points")
    if len(indices) == 1 and len(values) != 1:
        raise RecoverfitError(f"it has {len(values)} rows of values where a table of one index has one")
    columns = len(indices[-1]) if indices else len(values[0])
    for position, row in enumerate(values):
        if len(row) != columns:
            raise RecoverfitError(f"values row {position} has {len(row)} entries where "
                                  f"{f'index_{len(indices)} has' if indices else 'row 0 has'} {columns}")
    return indices, values


def read_tables(path):
    """Every timing table of a library by (cell, pin, related pin, timing type, when, group): its indices as
    written and its values in seconds."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise RecoverfitError(f"cannot read {path}: {error.strerror or error}") from None
    except Exception as error:
        raise RecoverfitError(f"{path}: cannot parse the library: {error}") from None
    if library["time_unit"] is None:
        raise RecoverfitError(f"{path}: the library has no time_unit")
    unit = unit_seconds(library["time_unit"])
    templates = {str(template.args[0]).strip('"'): template for template in library.get_groups("lu_table_template")}
    tables = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = str(timing["timing_type"] or "combinational")
                when = str(timing["when"]).strip('"') if timing["when"] is not None else ""
                for group in TABLES:
                    for table in timing.get_groups(group):
                        key = (str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'),
                               str(timing["related_pin"]).strip('"'), timing_type, when, group)
                        if key in tables:
                            raise RecoverfitError(f"{path}: {' '.join(filter(None, key))} is written twice")
                        try:
                            indices, values = read_table(table, templates)
                        except RecoverfitError as error:
                            raise RecoverfitError(f"{path}: cell {key[0]}, pin {key[1]}, timing group {key[3]} of "
                                                  f"{key[2]}{f' when {when}' if when else ''}, table {group}: "
                                                  f"{error}") from None
                        tables[key] = {"indices": indices, "values": [[value * unit for value in row]
                                                                      for row in values]}
    if not tables:
        raise RecoverfitError(f"{path}: the library holds no timing table")
    return tables


def compare_tables(old, new):
    """Each entry's difference between two libraries in tenths of its accuracy bound (at the old value), and the
    tables that only one of them holds or that lie on another grid in each, as (key, how they differ). An entry
    that is not a finite number in either library is infinitely many tenths away."""
    unmatched = [(key, "only in the old library") for key in sorted(set(old) - set(new))]
    unmatched += [(key, "only in the new library") for key in sorted(set(new) - set(old))]
    entries = []
    for key in sorted(set(old) & set(new)):
        kind = kind_of(key[3])
        before, after = old[key]["values"], new[key]["values"]
        sizes = [f"{len(table)} by {len(table[0])}" for table in (before, after)]
        if sizes[0] != sizes[1]:
            unmatched.append((key, f"{sizes[0]} in the old library and {sizes[1]} in the new"))
            continue
        if old[key]["indices"] != new[key]["indices"]:
            unmatched.append((key, "on another index in each library"))
            continue
        for i, row in enumerate(before):
            for j, value in enumerate(row):
                finite = math.isfinite(value) and math.isfinite(after[i][j])
                bound = accuracy_bound(value, floor_for(kind)) if finite else math.nan
                entries.append({"key": key, "kind": kind, "place": (i, j), "old": value, "new": after[i][j],
                                "finite": finite,
                                "tenths": abs(after[i][j] - value) / bound * SHARE if finite else math.inf})
    return entries, unmatched


def compare_report(old_path, new_path, title, old_name=None, new_name=None):
    """A short report of how far a new library lies from an old one, entry by entry, per kind; the names say
    which run made each library, where given."""
    entries, unmatched = compare_tables(read_tables(old_path), read_tables(new_path))
    if unmatched:
        raise RecoverfitError(f"{old_path} and {new_path} differ in their tables: "
                              + listed([f"{' '.join(filter(None, key))} {how}" for key, how in unmatched],
                                       separator=", "))
    lines = [f"# {title}", "",
             f"Generated by recoverfit compare. Every timing entry of {new_name or new_path} against "
             f"{old_name or old_path}, as the difference in tenths of the entry's "
             f"accuracy bound at the old value (the larger of 5% and 5 ps for recovery and removal, 2 ps otherwise). "
             f"One tenth is the stop width of a search.", "",
             "| kind | entries | beyond a tenth | largest (tenths) | where |", "|---|---|---|---|---|"]
    for kind in sorted({entry["kind"] for entry in entries}):
        chosen = [entry for entry in entries if entry["kind"] == kind]
        worst = max(chosen, key=lambda entry: entry["tenths"])
        where = (f"{' '.join(filter(None, worst['key']))} ({worst['place'][0]}, {worst['place'][1]}): "
                 f"{worst['old'] * 1e12:.1f} ps to {worst['new'] * 1e12:.1f} ps")
        beyond = sum(entry["tenths"] > 1 for entry in chosen)
        lines.append(f"| {kind} | {len(chosen)} | {beyond} | {worst['tenths']:.2f} | {where} |")
    beyond = [entry for entry in entries if entry["tenths"] > 1]
    lines += ["", f"{len(beyond)} of {len(entries)} entries lie more than a tenth of their bound from the old "
                  f"library."]
    broken = [entry for entry in entries if not entry["finite"]]
    if broken:
        places = [f"{' '.join(filter(None, entry['key']))} ({entry['place'][0]}, {entry['place'][1]}): "
                  f"{entry['old'] * 1e12:.1f} ps to {entry['new'] * 1e12:.1f} ps" for entry in broken]
        lines += ["", f"{len(broken)} of them {'is' if len(broken) == 1 else 'are'} not a finite number in the old "
                      f"or the new library, and counted beyond every limit: {listed(places, 5, ', ')}."]
    return "\n".join(lines) + "\n", entries
