import math
import re
import tomllib
from pathlib import Path

from .errors import RecoverfitError
from .kit import KITS, MODEL_RANGES

PROJECT_KEYS = ("kit", "cells", "characterised", "sample", "corners", "criteria", "grid", "simulation", "cost")
COST_KEYS = ("predict", "secant", "trials", "prune")
CORNER_KEYS = ("process", "vdd", "temp")
CRITERIA_KEYS = ("pushout_pct", "glitch_pct")
GRID_KEYS = ("delay_index_1", "added_loads", "pulse_index_1", "constraint_index")
SIMULATION_KEYS = ("options",)
CELL_KEYS = ("kind", "clock", "edge", "data", "clear", "preset", "inputs", "outputs", "scan", "storage", "functions")
SCAN_KEYS = ("enable", "data")
KINDS = ("flip-flop", "latch")
EDGES = ("rising", "falling", "high", "low")
GROUPS = ("ff", "latch")

MISSING = object()


class ConfigError(RecoverfitError):
    pass


def shown(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, dict):
        return "a table"
    return repr(value)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_positive(value):
    return is_number(value) and value > 0


def is_text(value):
    return isinstance(value, str) and value.strip() != ""


def is_names(value):
    return isinstance(value, list) and len(value) > 0 and all(is_text(item) for item in value)


def is_index(value):
    return (isinstance(value, list) and len(value) >= 2 and all(is_positive(item) for item in value)
            and all(low < high for low, high in zip(value, value[1:])))


def is_added(value):
    return (isinstance(value, list) and len(value) >= 1 and all(is_positive(item) for item in value)
            and all(low < high for low, high in zip(value, value[1:])))


class Problems(list):
    def unknown(self, table, known, prefix=""):
        for key in table:
            if key not in known:
                self.append(f"{prefix}{key} is not a known key ({', '.join(known)})")

    def value(self, table, key, name, test, requirement, required=True):
        """The value of a key, or None after noting why it cannot be used."""
        value = table.get(key, MISSING)
        if value is MISSING:
            if required:
                self.append(f"{name} is missing")
            return None
        if not test(value):
            self.append(f"{name} must be {requirement}, not {shown(value)}")
            return None
        return value

    def table(self, parent, key, name, required=True):
        return self.value(parent, key, name, lambda value: isinstance(value, dict), "a table", required)


def project_problems(config, corner=None):
    problems = Problems()
    problems.unknown(config, PROJECT_KEYS)
    problems.value(config, "kit", "kit", lambda value: isinstance(value, str) and value in KITS,
                   f"a known kit ({', '.join(sorted(KITS))})")

    cells = problems.value(config, "cells", "cells", is_names, "a list of cell names")
    characterised = problems.value(config, "characterised", "characterised", is_names, "a list of cell names")
    sample = problems.value(config, "sample", "sample", is_names, "a list of cell names")
    for key, names in (("cells", cells), ("characterised", characterised), ("sample", sample)):
        repeated = sorted({name for name in names or [] if names.count(name) > 1})
        if repeated:
            problems.append(f"{key} repeats {', '.join(repeated)}")
    if cells and characterised:
        outside = [name for name in characterised if name not in cells]
        if outside:
            problems.append(f"characterised names {', '.join(outside)}, which cells does not list")
    if characterised and sample:
        outside = [name for name in sample if name not in characterised]
        if outside:
            problems.append(f"sample names {', '.join(outside)}, which characterised does not list")

    corners = problems.table(config, "corners", "corners")
    if corners is not None:
        if not corners:
            problems.append("corners holds no corner")
        for name, values in corners.items():
            prefix = f"corners.{name}"
            if not isinstance(values, dict):
                problems.append(f"{prefix} must be a table, not {shown(values)}")
                continue
            problems.unknown(values, CORNER_KEYS, f"{prefix}.")
            problems.value(values, "process", f"{prefix}.process", is_text, "a process name")
            ranges = MODEL_RANGES.get(config.get("kit"))
            for key, unit, test, requirement in (("vdd", "V", is_positive, "a positive number"),
                                                 ("temp", "C", is_number, "a number")):
                value = problems.value(values, key, f"{prefix}.{key}", test, requirement)
                if value is not None and ranges and not ranges[key][0] <= value <= ranges[key][1]:
                    low, high = ranges[key]
                    problems.append(f"{prefix}.{key} must lie within {low:g} to {high:g} {unit}, the range of "
                                    f"{ranges['source']}, not {shown(value)}")
        if corner is not None and corner not in corners:
            problems.append(f"--corner {corner} is not among the corners ({', '.join(corners) or 'none'})")

    criteria = problems.table(config, "criteria", "criteria")
    if criteria is not None:
        problems.unknown(criteria, CRITERIA_KEYS, "criteria.")
        problems.value(criteria, "pushout_pct", "criteria.pushout_pct", is_positive, "a number above 0")
        problems.value(criteria, "glitch_pct", "criteria.glitch_pct", lambda value: is_positive(value) and value < 100,
                       "a number above 0 and below 100")

    grid = problems.table(config, "grid", "grid", required=False)
    if grid is not None:
        problems.unknown(grid, GRID_KEYS, "grid.")
        for key in ("delay_index_1", "pulse_index_1"):
            problems.value(grid, key, f"grid.{key}", is_index,
                           "a list of at least two positive slews in ns in increasing order", required=False)
        indices = problems.table(grid, "constraint_index", "grid.constraint_index", required=False)
        for name, tables in (indices or {}).items():
            if cells and name not in cells:
                problems.append(f"grid.constraint_index.{name} is not among the cells")
            if not isinstance(tables, dict):
                problems.append(f"grid.constraint_index.{name} must be a table of the cell's constraint tables, "
                                f"not {shown(tables)}")
                continue
            for table in tables:
                problems.value(tables, table, f'grid.constraint_index.{name}."{table}"',
                               lambda value: isinstance(value, list) and len(value) == 2 and all(map(is_index, value)),
                               "two lists of at least two positive slews in ns in increasing order, the constrained "
                               "pin's and the related pin's")
        added = problems.table(grid, "added_loads", "grid.added_loads", required=False)
        for name, loads in (added or {}).items():
            if cells and name not in cells:
                problems.append(f"grid.added_loads.{name} is not among the cells")
            problems.value(added, name, f"grid.added_loads.{name}", is_added,
                           "a list of positive loads in pF in increasing order")

    simulation = problems.table(config, "simulation", "simulation")
    if simulation is not None:
        problems.unknown(simulation, SIMULATION_KEYS, "simulation.")
        problems.value(simulation, "options", "simulation.options", lambda value: isinstance(value, str), "a string")

    cost = problems.table(config, "cost", "cost", required=False)
    if cost is not None:
        problems.unknown(cost, COST_KEYS, "cost.")
        for key in ("predict", "secant", "prune"):
            problems.value(cost, key, f"cost.{key}", lambda value: isinstance(value, bool), "true or false",
                           required=False)
        problems.value(cost, "trials", "cost.trials",
                       lambda value: isinstance(value, int) and not isinstance(value, bool) and 1 <= value <= 8,
                       "a whole number of trials to one ngspice process from 1 to 8", required=False)
    return problems


def cell_problems(config, cells):
    problems = Problems()
    names = config.get("cells")
    if not is_names(names):
        return problems
    for name in dict.fromkeys(names):
        before = len(problems)
        section = cells.get(name, MISSING)
        if section is MISSING:
            problems.append(f"{name} has no section")
            continue
        if not isinstance(section, dict):
            problems.append(f"{name} must be a table, not {shown(section)}")
            continue
        problems.unknown(section, CELL_KEYS, f"{name}.")
        problems.value(section, "kind", f"{name}.kind", lambda value: value in KINDS, f"one of {', '.join(KINDS)}")
        problems.value(section, "edge", f"{name}.edge", lambda value: value in EDGES, f"one of {', '.join(EDGES)}")

        inputs = problems.value(section, "inputs", f"{name}.inputs", is_names, "a list of pin names")
        outputs = problems.value(section, "outputs", f"{name}.outputs", is_names, "a list of pin names")
        for key in ("clock", "clear", "preset"):
            pin = problems.value(section, key, f"{name}.{key}", is_text, "a pin name", required=key != "preset")
            if pin and inputs and pin not in inputs:
                problems.append(f"{name}.{key} {pin} is not among the inputs")
        data = problems.value(section, "data", f"{name}.data", is_names, "a list of pin names")
        for pin in data if data and inputs else []:
            if pin not in inputs:
                problems.append(f"{name}.data {pin} is not among the inputs")

        scan = problems.table(section, "scan", f"{name}.scan", required=False)
        if scan is not None:
            problems.unknown(scan, SCAN_KEYS, f"{name}.scan.")
            for key in SCAN_KEYS:
                pin = problems.value(scan, key, f"{name}.scan.{key}", is_text, "a pin name")
                if pin and data and pin not in data:
                    problems.append(f"{name}.scan.{key} {pin} is not among the data pins")
            if section.get("kind") == "latch":
                problems.append(f"{name}.scan is for flip-flops only")

        storage = problems.table(section, "storage", f"{name}.storage")
        if storage is not None:
            problems.value(storage, "group", f"{name}.storage.group", lambda value: value in GROUPS,
                           f"one of {', '.join(GROUPS)}")
            problems.value(storage, "variables", f"{name}.storage.variables",
                           lambda value: is_names(value) and len(value) == 2, "a list of two variable names")
            for key, value in storage.items():
                if key not in ("group", "variables") and not is_text(value):
                    problems.append(f"{name}.storage.{key} must be a string, not {shown(value)}")
            # the release of both asynchronous pins starts from the state they give together
            if section.get("clear") and section.get("preset"):
                both = (storage.get("clear_preset_var1"), storage.get("clear_preset_var2"))
                if both not in (("H", "L"), ("L", "H")):
                    problems.append(f"{name}.storage.clear_preset_var1 and clear_preset_var2 must be H and L or L and "
                                    f"H, one stored state, not {', '.join(map(shown, both))}")

        # the roles are judged first, so that one missing pin is not reported again by every expression naming it
        if storage is not None and len(problems) == before:
            problems.extend(storage_problems(name, section, storage))

        functions = problems.table(section, "functions", f"{name}.functions")
        if functions is not None and outputs:
            if sorted(functions) != sorted(outputs):
                problems.append(f"{name}.functions must have the outputs as keys ({', '.join(outputs)}), "
                                f"not {', '.join(functions) or 'none'}")
            for key, value in functions.items():
                if not is_text(value):
                    problems.append(f"{name}.functions.{key} must be a string, not {shown(value)}")
    return problems


VARIABLE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def storage_problems(name, section, storage):
    """Every variable of the storage group's expressions must be a pin with the role that the expression needs,
    because the benches drive pins by role."""
    scan = section.get("scan") if isinstance(section.get("scan"), dict) else {}
    data = section.get("data") if is_names(section.get("data")) else []
    stored = {pin for pin in data[:1] + [scan.get("enable"), scan.get("data")] if pin}
    roles = {
        "clocked_on": ({section.get("clock")}, "the clock"),
        "enable": ({section.get("clock")}, "the gate"),
        "next_state": (stored, "the data pin or a scan pin"),
        "data_in": (stored, "the data pin"),
        "clear": ({section.get("clear")}, "the clear pin"),
        "preset": ({section.get("preset")}, "the preset pin"),
    }
    problems = []
    for key, (allowed, role) in roles.items():
        text = storage.get(key)
        if not isinstance(text, str):
            continue
        outside = [variable for variable in dict.fromkeys(VARIABLE.findall(text)) if variable not in allowed]
        if outside:
            problems.append(f"{name}.storage.{key} names {', '.join(outside)}, which {'is' if len(outside) == 1 else 'are'} "
                            f"not {role} of the cell")
    for pin in data[1:]:
        if pin not in stored:
            problems.append(f"{name}.data {pin} has no role: only the first data pin and the pins of scan are driven")
    return problems


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ConfigError(f"{path}: cannot read: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: not valid TOML: {error}") from None


def cells_path(path):
    return Path(path).parent / "cells.toml"


def load_config(path, corner=None):
    """Both configuration files, checked whole; every problem of either is listed in one error."""
    config = read_toml(path)
    cells = read_toml(cells_path(path))
    found = [(path, project_problems(config, corner)), (cells_path(path), cell_problems(config, cells))]
    text = "; ".join(f"{name}: {'; '.join(problems)}" for name, problems in found if problems)
    if text:
        raise ConfigError(text)
    return config, cells
