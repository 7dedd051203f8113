from pathlib import Path

from liberty.parser import parse_liberty

from .errors import RecoverfitError
from .liberty import unit_seconds
from .search import accuracy_bound, floor_for

TABLES = ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall", "rise_transition", "fall_transition")
SHARE = 10


def kind_of(timing_type):
    """The kind whose accuracy bound an entry of this timing type takes."""
    for kind in ("recovery", "removal", "non_seq_setup", "non_seq_hold", "setup", "hold", "min_pulse_width"):
        if timing_type.startswith(kind):
            return kind
    return "delay"


def read_tables(path):
    """Every timing table of a library by (cell, pin, related pin, timing type, when, group), in seconds."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise RecoverfitError(f"cannot read {path}: {error.strerror or error}") from None
    except Exception as error:
        raise RecoverfitError(f"{path}: cannot parse the library: {error}") from None
    if library["time_unit"] is None:
        raise RecoverfitError(f"{path}: the library has no time_unit")
    unit = unit_seconds(library["time_unit"])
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
                        tables[key] = [[float(value) * unit for value in row] for row in table.get_array("values")]
    if not tables:
        raise RecoverfitError(f"{path}: the library holds no timing table")
    return tables


def compare_tables(old, new):
    """Each entry's difference between two libraries in tenths of its accuracy bound (at the old value), and the
    tables that only one of them holds."""
    missing = sorted(set(old) ^ set(new))
    entries = []
    for key in sorted(set(old) & set(new)):
        kind = kind_of(key[3])
        before, after = old[key], new[key]
        if [len(row) for row in before] != [len(row) for row in after]:
            raise RecoverfitError(f"{' '.join(filter(None, key))}: the two tables differ in size")
        for i, row in enumerate(before):
            for j, value in enumerate(row):
                bound = accuracy_bound(value, floor_for(kind))
                entries.append({"key": key, "kind": kind, "place": (i, j), "old": value, "new": after[i][j],
                                "tenths": abs(after[i][j] - value) / bound * SHARE})
    return entries, missing


def compare_report(old_path, new_path, title):
    """A short report of how far a new library lies from an old one, entry by entry, per kind."""
    entries, missing = compare_tables(read_tables(old_path), read_tables(new_path))
    if missing:
        shown = ", ".join(" ".join(filter(None, key)) for key in missing[:3])
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise RecoverfitError(f"{old_path} and {new_path} differ in their tables: {shown}{more}")
    lines = [f"# {title}", "",
             f"Every timing entry of {new_path} against {old_path}, as the difference in tenths of the entry's "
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
    return "\n".join(lines) + "\n", entries
