import argparse
import json
import math
import os
import shlex
import sys
import tempfile
from pathlib import Path

from .arcs.bench import Corner
from .buildfiles import kit_problems, listed, plan_problems, refusal, results_problems, seed_problems
from .cell import Cell
from .check import CONSTRAINT_KINDS, KINDS, check_entry
from .config import cells_path, load_config
from .errors import RecoverfitError
from .kit import corner_section, kit_stage, load_kit, read_json, write_atomic
from .lock import build_lock
from .plan import constraint_grids, table_name
from .pool import Stopped, check_address, stop_on_signals
from .spice import require_ngspice
from .storage import require_space

SIMULATING = ("characterise", "grid", "pulse-grid", "constraint-grid", "all", "check-entry")
CHECKED_CELL = "sg13g2_dfrbp_1"
RESULTS_KEYS = ("cell", "corner", "run_id", "measured_by", "tau", "criteria", "constraints", "pulses", "edges",
                "edges_index", "capacitance", "stats")
# the defaults of --config and --build, which a suggested command leaves out
CONFIG = "configs/sg13g2.toml"
BUILD = "build"


def make_corner(kit, config, name):
    if name not in config["corners"]:
        raise RecoverfitError(f"corner {name} is not in the configuration ({', '.join(config['corners'])})")
    values = config["corners"][name]
    return Corner(name, values["process"], corner_section(kit, values["process"]), float(values["vdd"]),
                  float(values["temp"]))


def stage_command(build, arguments, *words):
    """A recoverfit command line to suggest, without its leading "recoverfit", with the --config and --build that
    were given."""
    options = []
    config = getattr(arguments, "config", None)
    if config is not None and Path(config).resolve() != Path(CONFIG).resolve():
        options += ["--config", str(config)]
    if Path(build).resolve() != Path(BUILD).resolve():
        options += ["--build", str(build)]
    return shlex.join([*options, *words])


def read_kitdata(build, arguments=None):
    path = Path(build) / "kit.json"
    stage = stage_command(build, arguments, "kit")
    kitdata = read_json(path, stage, ("kit", "header", "cells"))
    problems = kit_problems(kitdata)
    if problems:
        raise RecoverfitError(refusal(path, problems, stage))
    return kitdata


def results_path(build, corner, cell):
    return Path(build) / "results" / corner / f"{cell}.json"


def read_results(build, corner, cell, config, arguments=None, cells=None):
    """The results of one cell at one corner, refused where they hold another cell or were made at another corner,
    or under another definition of it than the configuration's."""
    path = results_path(build, corner, cell)
    stage = stage_command(build, arguments, "characterise", "--corner", corner, "--cell", cell)
    results = read_json(path, stage, RESULTS_KEYS)
    if corner not in config["corners"]:
        raise RecoverfitError(f"{path}: the corner {corner} of its folder is not among the corners of the "
                              f"configuration ({', '.join(config['corners'])})")
    problems = []
    if results["cell"] != cell:
        problems.append(f"cell is {results['cell']!r}, not {cell!r} of its name")
    made = results["corner"]
    if not isinstance(made, dict):
        problems.append(f"corner is {made!r}, not a corner")
    else:
        if made.get("name") != corner:
            problems.append(f"corner.name is {made.get('name')!r}, not {corner!r} of its folder")
        expected = config["corners"][corner]
        for key in ("process", "vdd", "temp"):
            value, wanted = made.get(key), expected[key]
            same = (value == wanted if key == "process" else
                    isinstance(value, (int, float)) and not isinstance(value, bool) and float(value) == float(wanted))
            if not same:
                problems.append(f"corner.{key} is {value!r}, not {wanted!r} of corners.{corner} in the configuration")
    if problems:
        raise RecoverfitError(f"{path}: {'; '.join(problems)}: run 'recoverfit {stage}' again")
    check_results(path, results, stage, getattr(arguments, "command", None) in ("report", "all"))
    if cells is not None:
        problems = plan_problems(results, Cell.from_config(cell, cells[cell]))
        if problems:
            raise RecoverfitError(refusal(path, problems, stage))
    return results


def check_results(path, results, stage, report=False):
    """The tables that the stages read, and with `report` what the criteria report reads as well, refused in one
    line that names the first keys at fault."""
    problems = results_problems(results, report)
    if problems:
        raise RecoverfitError(refusal(path, problems, stage))


def require_writable(build, *names):
    for folder in [Path(build) / name for name in names]:
        try:
            folder.mkdir(parents=True, exist_ok=True)
            with tempfile.TemporaryFile(dir=folder):
                pass
        except OSError as error:
            raise RecoverfitError(f"cannot write in {folder}: {error.strerror or error}") from None


def library_name(corner, sample=False, partial=False):
    return f"recoverfit_sg13g2_{corner}" + ("_partial" if partial else "_sample" if sample else "")


def library_path(build, corner, sample=False, partial=False):
    """The library of every characterised cell, or the sample's own or that of the cells chosen with --cell, each
    in a folder of its own."""
    folder = Path(build) / "liberty" / corner
    if partial:
        folder = folder / "partial"
    elif sample:
        folder = folder / "sample"
    return folder / f"{library_name(corner, sample, partial)}.lib"


def chosen_library(arguments):
    """The name and path of the library that liberty writes: --cell wins over --sample."""
    partial = bool(arguments.cell)
    sample = arguments.sample and not partial
    return (library_name(arguments.corner, sample, partial),
            library_path(arguments.build, arguments.corner, sample, partial))


def command_kit(arguments, config, cells):
    kit = load_kit(arguments.kit or config["kit"])
    record = kit_stage(kit, cells, config["cells"], arguments.build, cells_path(arguments.config))
    print(f"kit {kit.name}: {len(record['cells'])} cells confirmed")
    for name in record["absent"]:
        print(f"kit {kit.name}: {name} is absent from the CDL")

    # all stops only at the cells that it goes on to characterise
    chosen = ((arguments.cell or config["sample" if arguments.sample else "characterised"])
              if arguments.command == "all" else config["cells"])
    wrong = []
    for name, reason in record["problems"].items():
        if name in chosen:
            wrong.append(f"{kit.cdl}: {name} does not match {cells_path(arguments.config)}: {reason}")
        else:
            print(f"kit {kit.name}: {name} does not match: {reason}")
    if wrong:
        # one line a cell, each with the prefix that main gives the first
        raise RecoverfitError("\nrecoverfit: ".join(wrong))


def configured(names, config, source=CONFIG):
    unknown = [name for name in names if name not in config["cells"]]
    if unknown:
        raise RecoverfitError(f"{source}: cells has no {', '.join(unknown)} (the cells are "
                              f"{', '.join(config['cells'])}, described in {cells_path(source)})")


def require_netlists(arguments, names):
    """The netlist of each chosen cell that the kit stage writes, which every deck includes."""
    folder = Path(arguments.build) / "netlist"
    missing = [folder] if not folder.is_dir() else [folder / f"{name}.sp" for name in names
                                                    if not (folder / f"{name}.sp").is_file()]
    if missing:
        raise RecoverfitError(f"{', '.join(map(str, missing))} {'is' if len(missing) == 1 else 'are'} missing: run "
                              f"'recoverfit {stage_command(arguments.build, arguments, 'kit')}' again")


def single_cells(names):
    repeated = sorted({name for name in names or [] if names.count(name) > 1})
    if repeated:
        raise RecoverfitError(f"--cell {', '.join(repeated)} is given more than once")


def selected_cells(arguments, config, kitdata):
    single_cells(arguments.cell)
    names = arguments.cell or config["sample" if arguments.sample else "characterised"]
    configured(names, config, arguments.config)
    missing = [name for name in names if name not in kitdata["cells"]]
    if missing:
        raise RecoverfitError(f"cells not confirmed in the kit: {', '.join(missing)}")
    return names


def read_seeds(arguments, config, kitdata, cells_chosen, cells=None):
    """The finished results of the seed corner for each chosen cell, refused before the first run where one is
    missing, garbled or of another cell or grid."""
    from .characterise import runs_per_entry, seed_tables
    seed = getattr(arguments, "seed_corner", None)
    if not seed:
        return {}
    if seed == arguments.corner:
        raise RecoverfitError(f"--seed-corner {seed} is the corner being characterised")
    if seed not in config["corners"]:
        raise RecoverfitError(f"--seed-corner {seed} is not among the corners of {arguments.config} "
                              f"({', '.join(config['corners'])})")
    pulse_index = pulse_grid(config) or kitdata["header"]["pulse_template"]["index_1"]
    seeds = {}
    for cell in cells_chosen:
        path = results_path(arguments.build, seed, cell)
        results = read_results(arguments.build, seed, cell, config, arguments, cells)
        problems = []
        grids = planned_grids(arguments, config, kitdata, cells, cell)
        for record in results["constraints"] if isinstance(results["constraints"], list) else []:
            if not isinstance(record, dict):
                continue
            index = grids.get(table_name(record) if all(key in record for key in ("kind", "edge", "pin")) else None)
            if index is None or [record.get("index_1"), record.get("index_2")] != [index["index_1"], index["index_2"]]:
                problems.append(f"its {record.get('kind')} table of {record.get('pin')} has another grid")
                break
        for record in results["pulses"] if isinstance(results["pulses"], list) else []:
            if isinstance(record, dict) and record.get("index_1") != pulse_index:
                problems.append(f"its {record.get('sense')} pulse width table of {record.get('pin')} has another "
                                f"grid")
                break
        if not problems:
            problems = seed_problems(results)
        if not problems:
            try:
                seed_tables(results)
                runs_per_entry(results)
            except (KeyError, TypeError, AttributeError, IndexError, ZeroDivisionError) as error:
                problems.append(f"its tables are not results of a characterisation ({type(error).__name__} "
                                f"{error})")
        if problems:
            raise RecoverfitError(f"{path}: cannot seed {cell}: {listed(problems)}")
        seeds[cell] = results
    return seeds


def per_entry_text(means):
    return ", ".join(f"{kind} {value:.1f}" for kind, value in means.items())


def command_characterise(arguments, config, cells):
    from .arcs.constraint import COST
    from .characterise import characterise, runs_per_entry
    kitdata = read_kitdata(arguments.build, arguments)
    kit = load_kit(kitdata["kit"])
    corner = make_corner(kit, config, arguments.corner)
    cells_chosen = selected_cells(arguments, config, kitdata)
    require_netlists(arguments, cells_chosen)
    grids = {cell: planned_grids(arguments, config, kitdata, cells, cell) for cell in cells_chosen}
    seeds = read_seeds(arguments, config, kitdata, cells_chosen, cells)
    require_writable(arguments.build, "runs", "cache", f"results/{corner.name}")
    trials = {**COST, **(config.get("cost") or {})}["trials"]
    require_space(arguments.build, arguments.workers, len(cells_chosen), trials)
    for cell in cells_chosen:
        results = characterise(kitdata, Cell.from_config(cell, cells[cell]), corner, config["simulation"]["options"],
                               config["criteria"], arguments.build, arguments.workers,
                               grid=delay_grid(config, kitdata, cell, stage_command(arguments.build, arguments, "kit")),
                               pulse_grid=pulse_grid(config),
                               constraint_grids=grids[cell],
                               seed=seeds.get(cell), cost=config.get("cost"),
                               scheduler=getattr(arguments, "scheduler", None))
        stats = results["stats"]
        simulated = stats["runs"]
        per_run = stats["cpu_seconds"] / simulated if simulated else 0.0
        print(f"{cell} {corner.name}: {simulated} ngspice runs in {stats['processes']} processes, "
              f"{stats['cached']} from the cache, {per_run:.2f} CPU seconds per run, "
              f"{stats['cpu_seconds'] / 3600:.2f} CPU hours, {stats['minutes']:.1f} minutes on {stats['workers']} "
              f"workers, {unreadable_text(stats['unreadable'])}")
        measured = stats["measured"]
        parts = ", ".join(f"{run_id} ({part['runs']})" for run_id, part in results["measured_by"].items())
        print(f"{cell} {corner.name}: {results['run_id']} uses the records of {measured['runs']} ngspice runs, "
              f"{measured['cpu_seconds'] / 3600:.2f} CPU hours, measured by {parts}")
        print(f"{cell} {corner.name}: runs per entry: {per_entry_text(runs_per_entry(results))}")
        if "seed" in results:
            seed = results["seed"]
            seed_runs = seed["stats"]["runs"]
            seed_per_run = seed["stats"]["cpu_seconds"] / seed_runs if seed_runs else 0.0
            print(f"{cell} {corner.name}: seed {seed['run_id']}: runs per entry: "
                  f"{per_entry_text(seed['runs_per_entry'])}, {seed_per_run:.2f} CPU seconds per run")


def unreadable_text(count):
    return f"{count} cache {'entry' if count == 1 else 'entries'} unreadable and rerun"


def delay_grid(config, kitdata, cell, kit_stage_command="kit"):
    """The cell's own load index from the kit with the configuration's added loads, and the configured slews."""
    grid = config.get("grid", {})
    own = kitdata["cells"][cell].get("load_index")
    if not own:
        raise RecoverfitError(f"kit.json has no load index of {cell}: run 'recoverfit {kit_stage_command}' again")
    added = grid.get("added_loads", {}).get(cell, [])
    repeated = sorted(set(own) & set(added))
    if repeated:
        raise RecoverfitError(f"grid.added_loads.{cell} repeats {', '.join(f'{load:g}' for load in repeated)} pF of "
                              f"the cell's own load index")
    index = {"index_2": sorted(own + added)}
    if "delay_index_1" in grid:
        index["index_1"] = grid["delay_index_1"]
    return index


def planned_grids(arguments, config, kitdata, cells, cell):
    """The grid of each constraint table of a cell, refused before any run in one line naming the key."""
    try:
        return constraint_grids(config, kitdata["header"], Cell.from_config(cell, cells[cell]))
    except RecoverfitError as error:
        raise RecoverfitError(f"{arguments.config}: {error}") from None


def pulse_grid(config):
    return config.get("grid", {}).get("pulse_index_1")


def grid_studies(arguments, config, cells, stage, study, report):
    """A study of the lookup between grid points, for each chosen cell, from its results of one corner."""
    kitdata = read_kitdata(arguments.build, arguments)
    kit = load_kit(kitdata["kit"])
    corner = make_corner(kit, config, arguments.corner)
    cells_chosen = selected_cells(arguments, config, kitdata)
    require_netlists(arguments, cells_chosen)
    results_list = [read_results(arguments.build, arguments.corner, cell, config, arguments, cells)
                    for cell in cells_chosen]
    require_writable(arguments.build, "runs", "cache", "reports")
    for cell, results in zip(cells_chosen, results_list):
        rows, stats = study(kitdata, Cell.from_config(cell, cells[cell]), corner, config["simulation"]["options"],
                            config["criteria"], arguments.build, arguments.workers, results)
        target = Path(arguments.build) / "reports" / f"{stage.replace('-', '_')}_{cell}_{arguments.corner}.md"
        write_atomic(target, report(results, rows, stats))
        misses = sum(abs(row["error"]) > row["bound"] for row in rows)
        print(f"{stage} {cell} {arguments.corner}: {len(rows)} points between the grid, {misses} beyond the bound, "
              f"{stats.runs} ngspice runs, {unreadable_text(stats.unreadable)}: {target}")


def command_grid(arguments, config, cells):
    from .grid import grid_report, grid_study
    grid_studies(arguments, config, cells, "grid", grid_study, grid_report)


def command_pulse_grid(arguments, config, cells):
    from .grid import pulse_grid_report, pulse_grid_study
    grid_studies(arguments, config, cells, "pulse-grid", pulse_grid_study, pulse_grid_report)


def command_constraint_grid(arguments, config, cells):
    from .grid import constraint_grid_report, constraint_grid_study
    grid_studies(arguments, config, cells, "constraint-grid", constraint_grid_study, constraint_grid_report)


def command_liberty(arguments, config, cells):
    from .liberty import write_library
    kitdata = read_kitdata(arguments.build, arguments)
    results_list = [read_results(arguments.build, arguments.corner, cell, config, arguments, cells)
                    for cell in selected_cells(arguments, config, kitdata)]
    name, path = chosen_library(arguments)
    text, fragments = write_library(kitdata, results_list, cells, name)
    write_atomic(path, text)
    for cell, fragment in fragments.items():
        write_atomic(path.parent / "cells" / f"{cell}.lib", fragment)
    print(f"liberty {arguments.corner}: {path}, and each cell alone in {path.parent / 'cells'}")


def command_report(arguments, config, cells):
    from .report import criteria_report
    kitdata = read_kitdata(arguments.build, arguments)
    chosen = selected_cells(arguments, config, kitdata)
    results_list = [read_results(arguments.build, arguments.corner, cell, config, arguments, cells) for cell in chosen]
    for cell, results in zip(chosen, results_list):
        target = Path(arguments.build) / "reports" / f"criteria_{cell}_{arguments.corner}.md"
        write_atomic(target, criteria_report(results))
        print(f"report: {target}")


def command_check_entry(arguments, config, cells):
    single_cells(arguments.cell)
    cell = arguments.cell[0] if arguments.cell else CHECKED_CELL
    configured([cell], config, arguments.config)
    kitdata = read_kitdata(arguments.build, arguments)
    if cell not in kitdata["cells"]:
        raise RecoverfitError(f"cells not confirmed in the kit: {cell}")
    require_netlists(arguments, [cell])
    planned_grids(arguments, config, kitdata, cells, cell)
    kit = load_kit(kitdata["kit"])
    corner = make_corner(kit, config, arguments.corner)
    library = (Path(arguments.liberty) if arguments.liberty else
               library_path(arguments.build, arguments.corner, arguments.sample))
    kinds = arguments.kind or (("min_pulse_width",) if arguments.slew is not None else
                               CONSTRAINT_KINDS if arguments.slews is not None else KINDS)
    failures = check_entry(kitdata, Cell.from_config(cell, cells[cell]), corner, config, library, arguments.row,
                           arguments.column, arguments.build, kinds, arguments.pin, arguments.slew,
                           read_results=lambda: read_results(arguments.build, arguments.corner, cell, config,
                                                             arguments, cells), slews=arguments.slews)
    if failures:
        for line in failures:
            print(line)
        raise SystemExit(1)


def slew_value(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"the slew must be a positive number of ns, not {text!r}")
    return value


def command_kit_report(arguments, config, cells):
    from .kitcompare import kit_report, read_reference
    require_writable(arguments.build, "reports")
    rows = read_reference(arguments.reference)
    target = Path(arguments.build) / "reports" / f"kit_{arguments.corner}.md"
    write_atomic(target, kit_report(rows, arguments.reference, arguments.library))
    print(target.read_text(), end="")


def command_compare(arguments, config, cells):
    from .compare import compare_report
    require_writable(arguments.build, "reports")
    text, entries = compare_report(arguments.old, arguments.new, arguments.title, arguments.old_name,
                                   arguments.new_name)
    target = Path(arguments.build) / "reports" / f"compare_{arguments.corner}.md"
    write_atomic(target, text)
    print(text, end="")


def command_all(arguments, config, cells):
    single_cells(arguments.cell)
    liberty = chosen_library(arguments)[1].parent
    require_writable(arguments.build, str(liberty.relative_to(arguments.build)),
                     str((liberty / "cells").relative_to(arguments.build)), "reports", "netlist")
    command_kit(arguments, config, cells)
    command_characterise(arguments, config, cells)
    command_liberty(arguments, config, cells)
    command_report(arguments, config, cells)


def main(argv=None):
    # one line at a time, also into a pipe
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(prog="recoverfit")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--build", default=BUILD)
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, function, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.set_defaults(function=function)
        return sub

    kit_parser = add("kit", command_kit, "confirm the cells, write netlists and kit.json")
    kit_parser.add_argument("--kit")
    for name, function, help_text in (
            ("characterise", command_characterise, "run ngspice on every arc of the cells"),
            ("liberty", command_liberty, "write the Liberty of one corner from its results"),
            ("report", command_report, "write the criteria report of one corner"),
            ("grid", command_grid, "run the centre of every delay grid cell against the table lookup"),
            ("pulse-grid", command_pulse_grid, "search the pulse widths between the points of their index against "
                                               "the table lookup"),
            ("constraint-grid", command_constraint_grid, "search the constraint tables at the centre of every cell "
                                                         "of their grid against the table lookup"),
            ("all", command_all, "kit, characterise, liberty and report")):
        sub = add(name, function, help_text)
        sub.add_argument("--corner", default="tt")
        sub.add_argument("--cell", action="append")
        sub.add_argument("--sample", action="store_true", help="the cells of the configuration's sample")
        sub.add_argument("--workers", type=int, default=os.cpu_count() or 1)
        if name in ("characterise", "all"):
            sub.add_argument("--seed-corner", help="a finished corner or supply of the same cells, whose results "
                                                   "predict the first brackets and prune side states")
            sub.add_argument("--scheduler", help="the address of a dask.distributed scheduler to run on")
        if name == "all":
            sub.add_argument("--kit")
    compare = add("kit-report", command_kit_report, "median error of each arc class against the kit's tables, "
                                                    "from signoff's pairing of the entries")
    compare.add_argument("--corner", default="tt")
    compare.add_argument("--reference", required=True, help="signoff's models/reference.CORNER.csv")
    compare.add_argument("--library", default="the library", help="the library's name for the report")
    compare_parser = add("compare", command_compare, "every timing entry of a new library against an old one, in "
                                                      "tenths of its accuracy bound")
    compare_parser.add_argument("--corner", default="tt")
    compare_parser.add_argument("--old", required=True, help="the library to compare with")
    compare_parser.add_argument("--new", required=True, help="the library to compare")
    compare_parser.add_argument("--title", default="Reproduction of the library")
    compare_parser.add_argument("--old-name", help="what made the old library, for the report")
    compare_parser.add_argument("--new-name", help="what made the new library, for the report")
    check = add("check-entry", command_check_entry, "search one constraint entry afresh against a written table")
    check.add_argument("--corner", default="tt")
    check.add_argument("--cell", action="append", help=f"the cell (default {CHECKED_CELL})")
    where = check.add_mutually_exclusive_group(required=True)
    where.add_argument("--row", type=int)
    where.add_argument("--slew", type=slew_value, help="a clock or pin slew in ns between the points of the pulse "
                                                        "width index, compared with the tables interpolated there")
    where.add_argument("--slews", type=slew_value, nargs=2, metavar=("CONSTRAINED", "RELATED"),
                       help="the constrained and related pin slews in ns between the points of the constraint index, "
                            "compared with the tables interpolated there")
    check.add_argument("--column", type=int, default=0)
    check.add_argument("--kind", action="append", choices=KINDS)
    check.add_argument("--pin", help="the constrained pin, or the pulsed one (default: every pin of the kind, "
                                     "the clock for pulse widths)")
    check.add_argument("--liberty")
    check.add_argument("--sample", action="store_true", help="compare with the sample's library")

    arguments = parser.parse_args(argv)
    restore = stop_on_signals()
    try:
        config, cells = load_config(arguments.config, getattr(arguments, "corner", None))
        workers = getattr(arguments, "workers", 1)
        if workers < 1:
            raise RecoverfitError(f"--workers must be at least 1, not {workers} (WORKERS when run through make)")
        if getattr(arguments, "scheduler", None) is not None:
            check_address(arguments.scheduler)
        if arguments.command not in SIMULATING:
            arguments.function(arguments, config, cells)
            return 0
        require_ngspice()
        with build_lock(arguments.build, f"recoverfit {' '.join(argv if argv is not None else sys.argv[1:])}"):
            arguments.function(arguments, config, cells)
    except RecoverfitError as error:
        print(f"recoverfit: {error}", file=sys.stderr)
        return 2
    except Stopped as stop:
        print(f"recoverfit: stopped by {stop} (the runs finished so far stay in {Path(arguments.build) / 'cache'})",
              file=sys.stderr)
        return 128 + stop.number
    finally:
        restore()
    return 0


if __name__ == "__main__":
    sys.exit(main())
