import json
from pathlib import Path

from liberty.parser import parse_liberty

from .arcs.bench import Bench
from .arcs.constraint import AsyncBench, Entry, output_senses
from .errors import RecoverfitError
from .kit import load_kit
from .liberty import unit_seconds
from .search import accuracy_bound, floor_for
from .spice import Runner

KINDS = ("recovery", "removal")


def written_entry(library_text, cell, pin, related_pin, kind, row, column):
    """One entry of a written constraint table, in seconds."""
    try:
        library = parse_liberty(library_text)
    except Exception as error:
        raise RecoverfitError(f"cannot parse the written library: {error}") from error
    time_unit = unit_seconds(library["time_unit"])
    for cell_group in library.get_groups("cell"):
        if str(cell_group.args[0]).strip('"') != cell:
            continue
        for pin_group in cell_group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                if str(timing["timing_type"]) == f"{kind}_rising" and related == related_pin:
                    table = timing.get_group("rise_constraint")
                    values = table.get_array("values")
                    if not (0 <= row < len(values) and 0 <= column < len(values[row])):
                        raise RecoverfitError(f"no entry {row}, {column} in the {kind}_rising table of {cell} {pin} "
                                              f"to {related_pin}, which has {len(values)} rows")
                    return float(values[row][column]) * time_unit
    raise RecoverfitError(f"no {kind}_rising table of {cell} {pin} to {related_pin} in the library")


def disagrees(written, measured, kind):
    """A written entry further from the direct run than the accuracy bound of its kind."""
    return abs(written - measured) > accuracy_bound(measured, floor_for(kind))


def check_entry(kitdata, cell, config, corner, project, library, row, column, build, kinds=KINDS):
    """Search one entry afresh, with no cache, and compare each timing type with its written table."""
    library = Path(library)
    if not library.is_file():
        raise RecoverfitError(f"{library} is missing")
    text = library.read_text()
    kit = load_kit(kitdata["kit"])
    header = kitdata["header"]
    results = Path(build) / "results" / corner.name / f"{cell}.json"
    tau = _tau(results)
    bench = Bench(kit, header, cell, kitdata["cells"][cell]["ports"], corner,
                  project["simulation"]["options"], tau=tau)
    runner = Runner(kit, Path(build) / "runs" / "check")
    asynchronous = AsyncBench(bench, runner, config["clear"], config["clock"], config["data"][0],
                              output_senses(config), 0, project["criteria"])
    index = header["constraint_template"]
    if not (0 <= row < len(index["index_1"]) and 0 <= column < len(index["index_2"])):
        raise RecoverfitError(f"entry {row}, {column} is outside the {len(index['index_1'])} by "
                              f"{len(index['index_2'])} constraint template")
    # the written tables are read before any run, so a missing table costs no search
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown or not kinds:
        raise RecoverfitError(f"check-entry compares {', '.join(KINDS)}, not {', '.join(unknown) or 'nothing'}")
    tables = {kind: written_entry(text, cell, config["clear"], config["clock"], kind, row, column) for kind in kinds}
    failures = []
    for kind, written in tables.items():
        entry = Entry(kind, index["index_1"][row] * 1e-9, index["index_2"][column] * 1e-9)
        result = asynchronous.search(entry)
        measured = result["margin"]
        line = (f"{kind}_rising {config['clear']}-{config['clock']} at {entry.constrained_slew * 1e9:g}/"
                f"{entry.related_slew * 1e9:g} ns: table {written * 1e12:.1f} ps, direct run {measured * 1e12:.1f} ps "
                f"bound by {' and '.join(result['bound_margin'])}, "
                f"accuracy bound {accuracy_bound(measured, floor_for(kind)) * 1e12:.1f} ps")
        print(line)
        if disagrees(written, measured, kind):
            failures.append(f"direct run disagrees with the table: {line}")
    print(f"check-entry: {runner.stats.runs} ngspice runs")
    return failures


def _tau(results):
    if not results.is_file():
        raise RecoverfitError(f"{results} is missing: the direct run takes tau from the characterisation")
    return json.loads(results.read_text())["tau"]
