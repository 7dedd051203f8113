import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from recoverfit.errors import KitError, RecoverfitError
from recoverfit.netlist import to_ngspice

KITS = {
    "ihp-sg13g2": {
        "cdl": "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "corner_lib": "libs.tech/ngspice/models/cornerMOSlv.lib",
        "liberty": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "osdi": "libs.tech/ngspice/osdi",
    },
}

# supplies and temperatures that a corner may take: the kit's own Liberty corners reach from -40 C to 125 C and
# up to 1.65 V (sg13g2_stdcell_fast_1p65V_m40C), and the sweep goes down to 0.35 V, where the flip-flops still
# capture
MODEL_RANGES = {
    "ihp-sg13g2": {"vdd": (0.35, 1.65), "temp": (-40.0, 125.0),
                   "source": "the kit's Liberty corners (-40 C to 125 C, up to 1.65 V) and the sweep's lowest supply"},
}

SUPPLY_PINS = ("VDD", "VSS")

THRESHOLDS = [
    f"{kind}_threshold_pct_{edge}"
    for kind in ("input", "output", "slew_lower", "slew_upper")
    for edge in ("rise", "fall")
]

UNITS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"]

HEADER_TEMPLATES = {
    "delay_template": "TIMING_DELAY_7x7ds1",
    "constraint_template": "CONSTRAINT_4x4",
    "pulse_template": "mpw_CONSTRAINT_4x4",
}


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    cdl: Path
    spiceinit: Path
    corner_lib: Path
    liberty: Path
    lef: Path
    osdi: list[Path]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    pininfo: dict[str, str]
    lines: list[str]


def load_kit(name, pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}, known kits: {', '.join(sorted(KITS))}")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set and no PDK root was given")
    pdk_root = Path(pdk_root)
    if not pdk_root.is_dir():
        raise KitError(f"PDK root {pdk_root} does not exist")

    root = pdk_root / name
    paths = {key: root / relative for key, relative in KITS[name].items()}
    for key, path in paths.items():
        if key != "osdi" and not path.is_file():
            raise KitError(f"kit file {path} does not exist")
    osdi = sorted(paths.pop("osdi").glob("*.osdi"))
    if not osdi:
        raise KitError(f"no OSDI files in {root / KITS[name]['osdi']}")
    return Kit(name=name, root=root, osdi=osdi, **paths)


def _logical_lines(text, source):
    lines = []
    last = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if last is None:
                raise KitError(f"{source} line {number}: continuation without a line to continue")
            lines[last][1] += " " + line[1:].strip()
            continue
        if not line.startswith("*"):
            last = len(lines)
        lines.append([number, line])
    return lines


def parse_cdl(text, source="CDL"):
    subckts = {}
    current = None
    for number, line in _logical_lines(text, source):
        words = line.split()
        keyword = words[0].upper()
        where = f"{source} line {number}"

        if keyword == ".SUBCKT":
            if current is not None:
                raise KitError(f"{where}: .SUBCKT inside {current.name}, which has no .ENDS")
            if len(words) < 2:
                raise KitError(f"{where}: .SUBCKT without a name")
            if words[1] in subckts:
                raise KitError(f"{where}: duplicate subcircuit {words[1]}")
            current = Subckt(words[1], words[2:], {}, [])
        elif keyword == ".ENDS":
            if current is None:
                raise KitError(f"{where}: .ENDS outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif keyword == "*.PININFO":
            if current is None:
                raise KitError(f"{where}: PININFO outside a subcircuit")
            for entry in words[1:]:
                pin, colon, direction = entry.rpartition(":")
                if not colon or not pin or direction not in ("I", "O", "B"):
                    raise KitError(f"{where}: bad PININFO entry {entry!r} in {current.name}")
                current.pininfo[pin] = direction
        elif line.startswith("*"):
            continue
        elif current is not None:
            current.lines.append(line)

    if current is not None:
        raise KitError(f"{source}: subcircuit {current.name} has no .ENDS")
    return subckts


def confirm_cells(subckts, cells_config):
    confirmed, absent, problems = {}, [], {}
    for name, cell in cells_config.items():
        subckt = subckts.get(name)
        if subckt is None:
            absent.append(name)
            continue

        expected = {pin: "I" for pin in cell["inputs"]}
        expected.update({pin: "O" for pin in cell["outputs"]})
        expected.update({pin: "B" for pin in SUPPLY_PINS})
        missing = sorted(set(expected) - set(subckt.ports))
        extra = sorted(set(subckt.ports) - set(expected))
        if missing or extra or len(subckt.ports) != len(set(subckt.ports)):
            reasons = []
            if missing:
                reasons.append("missing " + " ".join(missing))
            if extra:
                reasons.append("extra " + " ".join(extra))
            problems[name] = "ports differ: " + (", ".join(reasons) or "repeated port")
            continue

        wrong = [
            f"{pin}:{subckt.pininfo.get(pin, '-')} (expected {direction})"
            for pin, direction in expected.items()
            if subckt.pininfo.get(pin) != direction
        ]
        if wrong:
            problems[name] = "PININFO differs: " + ", ".join(wrong)
            continue
        confirmed[name] = subckt
    return confirmed, absent, problems


def _sections(kit):
    text = kit.corner_lib.read_text()
    return re.findall(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", text, re.IGNORECASE | re.MULTILINE)


def corners(kit):
    return [name for name in _sections(kit) if not name.endswith(("_mismatch", "_stat"))]


def corner_section(kit, process):
    # mismatch and stat sections are accepted too (tt_mismatch), for Monte Carlo
    known = _sections(kit)
    section = f"mos_{process}"
    if section not in known:
        raise KitError(f"unknown process {process!r} in {kit.corner_lib}, sections: {', '.join(known)}")
    return section


def _header_text(path):
    lines = []
    with open(path) as stream:
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines) + "}\n"


def _value_text(value):
    if isinstance(value, list):
        return "(" + ", ".join(str(item) for item in value) + ")"
    return str(value)


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return value if isinstance(value, (int, float, str)) else str(value)


def _grid(text):
    return [float(number) for number in str(_plain(text)).split(",")]


def _template(group):
    variables = []
    indices = []
    for number in (1, 2, 3):
        variable = group.get(f"variable_{number}")
        if variable is not None:
            variables.append(str(variable))
        index = group.get(f"index_{number}")
        if index is not None:
            indices.append(_grid(index[0]))
    return {
        "kind": group.group_name,
        "name": str(group.args[0]),
        "variables": variables,
        "indices": indices,
        "text": str(group),
    }


def read_header(kit):
    try:
        library = parse_liberty(_header_text(kit.liberty))
    except Exception as error:
        raise KitError(f"cannot parse the Liberty header of {kit.liberty}: {error}") from error

    attributes = [[attribute.name, _value_text(attribute.value)] for attribute in library.attributes]
    templates = [
        _template(group)
        for group in library.groups
        if group.group_name in ("lu_table_template", "power_lut_template")
    ]
    header = {"library": str(library.args[0]), "attributes": attributes, "templates": templates}

    values = {attribute.name: attribute.value for attribute in library.attributes}
    required = THRESHOLDS + UNITS + [
        "slew_derate_from_library", "capacitive_load_unit", "nom_voltage", "nom_temperature", "nom_process",
    ]
    missing = [name for name in required if name not in values]
    if missing:
        raise KitError(f"Liberty header of {kit.liberty} lacks {', '.join(missing)}")
    for name in THRESHOLDS + ["slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process"]:
        header[name] = float(_plain(values[name]))
    # every stimulus edge is placed by its 50% crossing
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall"):
        if header[name] != 50:
            raise KitError(f"Liberty header of {kit.liberty}: {name} is {header[name]:g}, and only 50 is supported")
    for name in UNITS:
        header[name] = str(_plain(values[name]))
    value, unit = values["capacitive_load_unit"]
    header["capacitive_load_unit"] = [float(value), str(unit)]

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"Liberty header of {kit.liberty} must hold one operating_conditions group")
    header["operating_conditions"] = {
        "name": str(conditions[0].args[0]),
        **{attribute.name: _plain(attribute.value) for attribute in conditions[0].attributes},
        "text": str(conditions[0]),
    }

    by_name = {template["name"]: template for template in templates}
    for key, name in HEADER_TEMPLATES.items():
        template = by_name.get(name)
        if template is None:
            raise KitError(f"Liberty header of {kit.liberty} has no template {name}")
        header[key] = {"name": name, "variables": template["variables"]}
        for number, index in enumerate(template["indices"], 1):
            header[key][f"index_{number}"] = index
    return header


def _cell_text(kit, cell):
    text = kit.liberty.read_text()
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if start is None:
        raise KitError(f"cell {cell} is not in {kit.liberty}")
    end = re.compile(r"^\s*cell\s*\(", re.MULTILINE).search(text, start.end())
    return text[start.end():end.start() if end else len(text)]


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _cell_group(path, cell):
    text = Path(path).read_text()
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if start is None:
        raise KitError(f"cell {cell} is not in {path}")
    depth = 1
    for brace in re.finditer(r"[{}]", text[start.end():]):
        depth += 1 if brace[0] == "{" else -1
        if depth == 0:
            return text[start.start():start.end() + brace.end()]
    raise KitError(f"{path}: the group of cell {cell} is not closed")


def read_load_index(path, cell):
    """The load index (index_2) of a cell's output timing tables in a Liberty file; no table value is read."""
    text = _cell_group(path, cell)
    try:
        (group,) = parse_liberty("library (kit) {\n" + text + "\n}\n").get_groups("cell")
    except Exception as error:
        raise KitError(f"{path}: cannot parse cell {cell}: {' '.join(str(error).split())}") from None

    found = {}
    for pin in group.get_groups("pin"):
        if str(_plain(pin.get("direction"))) != "output":
            continue
        for timing in pin.get_groups("timing"):
            arc = f"{_plain(pin.args[0])} {_plain(timing.get('timing_type'))} to {_plain(timing.get('related_pin'))}"
            for table in timing.groups:
                if table.group_name not in DELAY_TABLES:
                    continue
                where = f"{arc} {table.group_name}"
                index = table.get("index_2")
                if index is None:
                    raise KitError(f"{path}: {cell} {where} has no index_2")
                try:
                    points = _grid(index[0])
                except ValueError:
                    raise KitError(f"{path}: {cell} {where} has an index_2 that is not a list of numbers") from None
                if len(points) < 2 or points[0] <= 0 or any(low >= high for low, high in zip(points, points[1:])):
                    raise KitError(f"{path}: {cell} {where} has an index_2 that is not increasing positive loads")
                found.setdefault(tuple(points), where)

    if not found:
        raise KitError(f"{path}: {cell} has no output timing table to read a load index from")
    if len(found) > 1:
        listed = "; ".join(f"{', '.join(f'{value:g}' for value in points)} in {where}"
                           for points, where in found.items())
        raise KitError(f"{path}: the output tables of {cell} disagree on the load index: {listed}")
    return list(next(iter(found)))


def read_storage_text(kit, cell):
    # the kit indents by two spaces a level, so taking only lines one level inside the cell skips every
    # table and the ff of a test_cell
    storage = None
    functions = {}
    section = None
    for line in _cell_text(kit, cell).splitlines():
        if re.match(r"^    \S", line):
            section = None
            group = re.match(r"^    (ff|latch)\s*\(([^)]*)\)", line)
            pin = re.match(r"^    pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
            if group and storage is None:
                variables = [name.strip() for name in group[2].split(",")]
                storage = {"group": group[1], "variables": variables, "attributes": {}}
                section = storage
            elif pin:
                section = pin[1]
            continue

        attribute = re.match(r"^      (\w+)\s*:\s*(.*?)\s*;\s*$", line)
        if attribute is None or section is None:
            continue
        if section is storage:
            storage["attributes"][attribute[1]] = attribute[2]
        elif attribute[1] == "function":
            functions[section] = attribute[2]

    if storage is None:
        raise KitError(f"cell {cell} in {kit.liberty} has no ff or latch group")
    return {"storage": storage, "functions": functions}


def lef_area(kit, cell):
    text = kit.lef.read_text()
    name = re.escape(cell)
    macro = re.search(rf"^MACRO\s+{name}\s*$(.*?)^END\s+{name}\s*$", text, re.MULTILINE | re.DOTALL)
    if macro is None:
        raise KitError(f"macro {cell} is not in {kit.lef}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.MULTILINE)
    if size is None:
        raise KitError(f"macro {cell} in {kit.lef} has no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


def read_json(path, stage, keys):
    """A file that an earlier stage wrote, refused in one line that names it and the stage to run again."""
    path = Path(path)
    if not path.is_file():
        raise RecoverfitError(f"{path} is missing: run 'recoverfit {stage}' first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RecoverfitError(f"{path} cannot be read ({error}): run 'recoverfit {stage}' again") from None
    missing = [key for key in keys if not isinstance(data, dict) or key not in data]
    if missing:
        raise RecoverfitError(f"{path} lacks {', '.join(missing)}: run 'recoverfit {stage}' again")
    # json reads NaN and Infinity as numbers
    empty = [f"{key} is {json.dumps(data[key])}" for key in keys
             if data[key] is None or (isinstance(data[key], float) and not math.isfinite(data[key]))]
    if empty:
        raise RecoverfitError(f"{path}: {', '.join(empty)}: run 'recoverfit {stage}' again")
    return data


def write_atomic(path, text):
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
        os.replace(temporary, path)
    except OSError as error:
        raise RecoverfitError(f"cannot write {path}: {error.strerror or error}") from None
    finally:
        # on a read-only file system even the unlink of an absent file fails, and would hide the first error
        try:
            temporary.unlink(missing_ok=True)
        except OSError:
            pass


def kit_stage(kit, cells_config, cell_names, build_dir, cells_source="cells.toml"):
    build_dir = Path(build_dir).resolve()
    unknown = [name for name in cell_names if name not in cells_config]
    if unknown:
        raise KitError(f"{cells_source}: cells without a configuration: {', '.join(unknown)}")

    subckts = parse_cdl(kit.cdl.read_text(), source=str(kit.cdl))
    confirmed, absent, problems = confirm_cells(subckts, {name: cells_config[name] for name in cell_names})

    cells = {}
    for name, subckt in confirmed.items():
        netlist = build_dir / "netlist" / f"{name}.sp"
        write_atomic(netlist, to_ngspice(subckt))
        cells[name] = {
            "ports": subckt.ports,
            "pininfo": subckt.pininfo,
            "area": lef_area(kit, name),
            "load_index": read_load_index(kit.liberty, name),
            "netlist": netlist.relative_to(build_dir.parent).as_posix(),
        }

    record = {
        "kit": kit.name,
        "header": read_header(kit),
        "corners": corners(kit),
        "cells": cells,
        "absent": absent,
        "problems": problems,
    }
    write_atomic(build_dir / "kit.json", json.dumps(record, indent=1) + "\n")
    return record
