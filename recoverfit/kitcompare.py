import csv
import statistics
from pathlib import Path

from .errors import RecoverfitError

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# arc classes of the comparison, by timing type and table group
CLASSES = {
    "recovery": lambda timing_type, table: timing_type.startswith("recovery"),
    "removal": lambda timing_type, table: timing_type.startswith("removal"),
    "setup": lambda timing_type, table: timing_type.startswith("setup"),
    "hold": lambda timing_type, table: timing_type.startswith("hold"),
    "non-sequential": lambda timing_type, table: timing_type.startswith("non_seq"),
    "pulse width": lambda timing_type, table: timing_type == "min_pulse_width",
    "delay": lambda timing_type, table: table.startswith("cell_"),
    "slew": lambda timing_type, table: table.endswith("_transition"),
}


def read_reference(path):
    """Rows of signoff's comparison with the kit's tables (models/reference.CORNER.csv)."""
    path = Path(path)
    if not path.is_file():
        raise RecoverfitError(f"{path} is missing: run signoff on the library first")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise RecoverfitError(f"{path}: the columns are {', '.join(reader.fieldnames or ['none'])}, "
                                  f"not {', '.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                rows.append({**row, "own_ps": float(row["own_ps"]), "kit_ps": float(row["kit_ps"])})
            except (TypeError, ValueError):
                raise RecoverfitError(f"{path} line {number}: own_ps and kit_ps must be numbers") from None
    if not rows:
        raise RecoverfitError(f"{path} holds no entry")
    return rows


def arc_class(row):
    found = [name for name, test in CLASSES.items() if test(row["timing_type"], row["table"])]
    if len(found) != 1:
        raise RecoverfitError(f"entry {row['cell']} {row['arc']} {row['timing_type']} {row['table']} "
                              f"falls in {len(found)} arc classes")
    return found[0]


def relative_error(own, kit):
    """signoff's measure: the distance from the kit's entry over the kit's entry."""
    return abs(own - kit) / max(abs(kit), 1e-3)


def class_medians(rows):
    """Median relative error and entry count of each arc class, with the entry furthest from the kit's."""
    grouped = {}
    for row in rows:
        grouped.setdefault(arc_class(row), []).append(row)
    found = {}
    for name in CLASSES:
        members = grouped.get(name)
        if not members:
            continue
        errors = [relative_error(row["own_ps"], row["kit_ps"]) for row in members]
        furthest = max(range(len(members)), key=lambda k: errors[k])
        found[name] = {"median": statistics.median(errors), "entries": len(members), "furthest": members[furthest],
                       "furthest_error": errors[furthest]}
    return found


def kit_report(rows, source, library):
    medians = class_medians(rows)
    lines = [
        "# Comparison with the kit's tables",
        "",
        f"Entries of {library} against the kit's tables at the same corner, as signoff paired them in {source}. "
        f"The error of an entry is its distance from the kit's entry over the kit's entry. signoff holds the "
        f"median of the delays and slews, and that of the constraints together, to the specification's 25% for "
        f"plain netlists. This report splits the same entries by arc class.",
        "",
        "| arc class | entries | median error | furthest entry | its error |",
        "|---|---|---|---|---|",
    ]
    for name, found in medians.items():
        row = found["furthest"]
        lines.append(f"| {name} | {found['entries']} | {100 * found['median']:.1f}% | {row['cell']} {row['arc']} "
                     f"{row['table']} at {row['index']}: {row['own_ps']:.1f} ps against {row['kit_ps']:.1f} ps | "
                     f"{100 * found['furthest_error']:.0f}% |")
    cells = list(dict.fromkeys(row["cell"] for row in rows))
    lines += ["", "Median error of each cell and arc class:", "",
              "| cell | " + " | ".join(medians) + " |", "|---|" + "---|" * len(medians)]
    for cell in cells:
        own = class_medians([row for row in rows if row["cell"] == cell])
        lines.append(f"| {cell} | " + " | ".join(f"{100 * own[name]['median']:.1f}%" if name in own else "none"
                                                  for name in medians) + " |")
    return "\n".join(lines) + "\n"
