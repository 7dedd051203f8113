import re

from .arcs.constraint import output_senses
from .errors import RecoverfitError

HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def unit_seconds(text):
    match = re.fullmatch(r'"?\s*(\d*\.?\d+)\s*([fpnum]?)s\s*"?', str(text).strip())
    if not match:
        raise RecoverfitError(f"cannot read the time unit {text!r}")
    return float(match[1]) * SCALE[match[2]]


def unit_farads(pair):
    value, unit = pair
    match = re.fullmatch(r"([fpnum]?)f", str(unit).strip().lower())
    if not match:
        raise RecoverfitError(f"cannot read the capacitive load unit {pair!r}")
    return float(value) * SCALE[match[1]]


def number(value):
    return f"{value:.6g}"


def corner_tag(corner):
    vdd = f"{corner['vdd']:.2f}".replace(".", "p")
    temp = f"{corner['temp']:g}".replace("-", "m")
    return f"{corner['process']}_{vdd}V_{temp}C"


class Writer:
    def __init__(self, header):
        self.header = header
        self.time = unit_seconds(header["time_unit"])
        self.capacitance = unit_farads(header["capacitive_load_unit"])
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def block(self, text):
        for line in text.splitlines():
            self.line(line)

    def table(self, group, template, indices, rows):
        self.open(f"{group} ({template['name']})")
        for number_, index in enumerate(indices, 1):
            self.line(f'index_{number_} ("{", ".join(number(v) for v in index)}");')
        formatted = [", ".join(number(value) for value in row) for row in rows]
        self.line("values ( \\")
        for position, row in enumerate(formatted):
            self.line(f'  "{row}"' + (", \\" if position < len(formatted) - 1 else " \\"))
        self.line(");")
        self.close()

    def times(self, table):
        return [[value / self.time for value in row] for row in table]


def header_value(header, name):
    for attribute, text in header["attributes"]:
        if attribute == name:
            return text
    raise RecoverfitError(f"kit header has no {name}")


def write_library(kitdata, results_list, cells_config, name, comment):
    """The library text, and each cell group alone with the same comment, keyed by cell."""
    header = kitdata["header"]
    if not results_list:
        raise RecoverfitError("no results to write")
    corner = results_list[0]["corner"]
    if any(results["corner"] != corner for results in results_list):
        raise RecoverfitError("results of several corners cannot share one library")
    criteria = results_list[0]["criteria"]
    writer = Writer(header)
    writer.line(f"/* {comment} */")
    writer.open(f"library ({name})")
    for attribute in HEADER_ATTRIBUTES:
        text = header_value(header, attribute)
        if text.startswith("("):
            writer.line(f"{attribute} {text};")
        else:
            writer.attribute(attribute, text)
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", number(corner["temp"]))
    writer.attribute("nom_voltage", number(corner["vdd"]))
    writer.line("define (recoverfit_pushout_pct, library, float);")
    writer.line("define (recoverfit_glitch_pct, library, float);")
    writer.attribute("recoverfit_pushout_pct", number(criteria["pushout_pct"]))
    writer.attribute("recoverfit_glitch_pct", number(criteria["glitch_pct"]))
    writer.line(f"voltage_map (VDD, {number(corner['vdd'])});")
    writer.line("voltage_map (VSS, 0);")
    conditions = corner_tag(corner)
    writer.open(f"operating_conditions ({conditions})")
    writer.attribute("process", "1")
    writer.attribute("temperature", number(corner["temp"]))
    writer.attribute("voltage", number(corner["vdd"]))
    writer.close()
    writer.attribute("default_operating_conditions", conditions)
    for key in ("delay_template", "constraint_template", "pulse_template"):
        template = next(t for t in header["templates"] if t["name"] == header[key]["name"])
        writer.block(template["text"])
    delay = delay_template(header, results_list[0]["edges_index"])
    if delay["name"] != header["delay_template"]["name"]:
        writer.open(f"lu_table_template ({delay['name']})")
        for number_, variable in enumerate(delay["variables"], 1):
            writer.attribute(f"variable_{number_}", variable)
        for number_ in (1, 2):
            writer.line(f'index_{number_} ("{", ".join(number(v) for v in delay[f"index_{number_}"])}");')
        writer.close()
    fragments = {}
    for results in results_list:
        if results["edges_index"] != results_list[0]["edges_index"]:
            raise RecoverfitError(f"{results['cell']} was characterised on another delay grid")
        alone = Writer(header)
        alone.line(f"/* {comment} */")
        write_cell(alone, kitdata, results, cells_config[results["cell"]], delay)
        fragments[results["cell"]] = "\n".join(alone.lines) + "\n"
        for line in alone.lines[1:]:
            writer.line(line)
    writer.close()
    return "\n".join(writer.lines) + "\n", fragments


def delay_template(header, grid):
    """The kit's delay template, or one of the same variables on a grid with added points."""
    kit = header["delay_template"]
    if grid["index_1"] == kit["index_1"] and grid["index_2"] == kit["index_2"]:
        return kit
    name = f"recoverfit_delay_{len(grid['index_1'])}x{len(grid['index_2'])}"
    return {"name": name, "variables": kit["variables"], **grid}


def write_cell(writer, kitdata, results, config, delay):
    header = kitdata["header"]
    cell = results["cell"]
    writer.open(f"cell ({cell})")
    writer.attribute("area", number(kitdata["cells"][cell]["area"]))
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        writer.open(f"pg_pin ({pin})")
        writer.attribute("pg_type", kind)
        writer.attribute("voltage_name", pin)
        writer.close()

    storage = dict(config["storage"])
    group = storage.pop("group")
    variables = storage.pop("variables")
    writer.open(f"{group} ({', '.join(variables)})")
    for attribute in sorted(storage):
        writer.attribute(attribute, f'"{storage[attribute]}"')
    writer.close()

    for pin in config["inputs"]:
        writer.open(f"pin ({pin})")
        writer.attribute("direction", "input")
        writer.attribute("related_power_pin", "VDD")
        writer.attribute("related_ground_pin", "VSS")
        if pin == config["clock"]:
            writer.attribute("clock", "true")
        writer.attribute("max_transition", number(delay["index_1"][-1]))
        measured = results["capacitance"][pin]
        rise, fall = measured["rise"] / writer.capacitance, measured["fall"] / writer.capacitance
        writer.attribute("capacitance", number((rise + fall) / 2))
        writer.attribute("rise_capacitance", number(rise))
        writer.attribute("fall_capacitance", number(fall))
        write_constraints(writer, header, results, pin)
        writer.close()

    for output in config["outputs"]:
        writer.open(f"pin ({output})")
        writer.attribute("direction", "output")
        writer.attribute("related_power_pin", "VDD")
        writer.attribute("related_ground_pin", "VSS")
        writer.attribute("function", f'"{config["functions"][output]}"')
        writer.attribute("max_capacitance", number(delay["index_2"][-1]))
        modes = results.get("edge_modes", {})
        for timing_type, directions in results["edges"][output].items():
            # clock-to-output per scan mode where the modes differ by more than the accuracy bound
            if modes.get("split") and timing_type in ("rising_edge", "falling_edge"):
                for mode in modes["modes"]:
                    write_edges(writer, config, output, timing_type, results["edges_by_mode"][output][mode["when"]]
                                [timing_type], delay, mode)
            else:
                write_edges(writer, config, output, timing_type, directions, delay)
        writer.close()
    writer.close()


def write_edges(writer, config, output, timing_type, directions, delay, mode=None):
    writer.open("timing ()")
    if timing_type in ("clear", "preset"):
        (direction,) = directions
        writer.attribute("related_pin", f'"{config[timing_type]}"')
        # Liberty names the arc by what the output does: an asynchronous pin that drives an output high is its
        # preset, one that drives it low its clear
        writer.attribute("timing_type", "clear" if direction == "fall" else "preset")
        writer.attribute("timing_sense", "positive_unate" if direction == "fall" else "negative_unate")
    elif timing_type == "release":
        # the clear pin's release lets an open latch take its data; the kit's sg13g2_dllrq_1 names this arc preset
        # with a positive sense, and so is it written here
        writer.attribute("related_pin", f'"{config["clear"]}"')
        writer.attribute("timing_type", "preset")
        writer.attribute("timing_sense", "positive_unate")
    elif timing_type == "combinational":
        writer.attribute("related_pin", f'"{config["data"][0]}"')
        writer.attribute("timing_type", "combinational")
        writer.attribute("timing_sense", "negative_unate" if output_senses(config)[output] else "positive_unate")
    else:
        writer.attribute("related_pin", f'"{config["clock"]}"')
        writer.attribute("timing_type", timing_type)
        writer.attribute("timing_sense", "non_unate")
    if mode:
        writer.attribute("when", f'"{mode["when"]}"')
        writer.attribute("sdf_cond", f'"{mode["sdf_cond"]}"')
    indices = [delay["index_1"], delay["index_2"]]
    for direction in ("rise", "fall"):
        if direction in directions:
            table = directions[direction]
            writer.table(f"cell_{direction}", delay, indices, writer.times(table["delay"]))
            writer.table(f"{direction}_transition", delay, indices, writer.times(table["transition"]))
    writer.close()


def constraint_groups(results, pin):
    """The timing groups of one input pin: each constraint table under its related pin, timing type and scan
    mode, and the pin's own minimum pulse widths."""
    groups = {}
    for table in results["constraints"]:
        if table["pin"] == pin:
            key = (table["related_pin"], table["timing_type"], table.get("when"), table.get("sdf_cond"))
            groups.setdefault(key, []).append(table)
    for table in results.get("pulses", []):
        if table["pin"] == pin:
            groups.setdefault((pin, "min_pulse_width", None, None), []).append(table)
    return groups


def write_constraints(writer, header, results, pin):
    for (related_pin, timing_type, when, sdf_cond), tables in constraint_groups(results, pin).items():
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{related_pin}"')
        writer.attribute("timing_type", timing_type)
        if when:
            writer.attribute("when", f'"{when}"')
            writer.attribute("sdf_cond", f'"{sdf_cond}"')
        if timing_type == "min_pulse_width":
            # a high pulse is the rise constraint and a low pulse the fall constraint
            for table in sorted(tables, key=lambda table: table["sense"] != "high"):
                group = "rise_constraint" if table["sense"] == "high" else "fall_constraint"
                widths = [[entry["width"] for entry in sorted(table["entries"], key=lambda entry: entry["row"])]]
                writer.table(group, header["pulse_template"], [table["index_1"]], writer.times(widths))
        else:
            for table in sorted(tables, key=lambda table: table["edge"] != "rise"):
                rows = [[None] * len(table["index_2"]) for _ in table["index_1"]]
                for entry in table["entries"]:
                    rows[entry["row"]][entry["column"]] = entry["margin"]
                if any(value is None for row in rows for value in row):
                    raise RecoverfitError(f"{results['cell']}: the {timing_type} table of {pin} "
                                          f"{table['edge']} lacks entries")
                writer.table(f"{table['edge']}_constraint", header["constraint_template"],
                             [table["index_1"], table["index_2"]], writer.times(rows))
        writer.close()
