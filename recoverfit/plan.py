from .cell import CAPTURE, HISTORIES
from .errors import RecoverfitError


def constraint_tables(cell, grids=None):
    """Recovery and removal of each asynchronous pin, from both starting states, and setup and hold of the data
    pin, from both histories, in each scan mode; setup and hold of the scan enable, the worst over the level it
    selects and both histories; the release of the preset pin against that of the clear pin. With `grids` (from
    constraint_grids), each table carries its own under "index"."""
    modes = list(enumerate(cell.scan_modes))

    def where(number, mode):
        return {} if mode is None else {"mode": number, "when": mode["when"], "sdf_cond": mode["sdf_cond"]}

    tables = []
    for number, mode in modes:
        for pin, forced in cell.asynchronous.items():
            tables += [{"kind": kind, "pin": pin, "edge": "rise", "forced": forced,
                        "starts": list(cell.release_starts), **where(number, mode)}
                       for kind in ("recovery", "removal")]
    for number, mode in modes:
        pin = mode["data"] if mode else cell.data
        tables += [{"kind": kind, "pin": pin, "edge": edge, "histories": cell.data_histories(pin, edge, mode),
                    **where(number, mode)}
                   for kind in ("setup", "hold") for edge in ("rise", "fall")]
    if cell.scan:
        tables += [{"kind": kind, "pin": cell.scan_enable, "edge": edge, "sides": list(cell.selected_levels),
                    "histories": cell.data_histories(cell.scan_enable, edge)}
                   for kind in ("setup", "hold") for edge in ("rise", "fall")]
    if cell.clear and cell.preset:
        tables += [{"kind": kind, "pin": cell.preset, "edge": "rise", "related": cell.clear,
                    "starts": list(cell.release_starts)}
                   for kind in ("non_seq_setup", "non_seq_hold")]
    if grids is not None:
        tables = [{**table, "index": grids[table_name(table)]} for table in tables]
    return tables


def constraint_grids(config, header, cell):
    """The grid of each constraint table of a cell by its name, {"index_1": ..., "index_2": ...} in ns: index_1 the
    constrained pin's slews, index_2 the related pin's. A cell under [grid.constraint_index] gives every table its
    own, which keeps the kit's points; any other cell takes the kit's constraint template."""
    kit = header["constraint_template"]
    names = [table_name(table) for table in constraint_tables(cell)]
    given = config.get("grid", {}).get("constraint_index", {}).get(cell.name)
    if given is None:
        return {name: {"index_1": list(kit["index_1"]), "index_2": list(kit["index_2"])} for name in names}
    key = f"grid.constraint_index.{cell.name}"
    unknown = [name for name in given if name not in names]
    missing = [name for name in names if name not in given]
    if unknown or missing:
        raise RecoverfitError(f"{key} " + "; ".join(
            ([f"names no table of the cell: {', '.join(unknown)}"] if unknown else [])
            + ([f"lacks {', '.join(missing)}"] if missing else [])) + f" (its tables are {', '.join(names)})")
    grids = {}
    for name in names:
        index_1, index_2 = given[name]
        for axis, index in (("index_1", index_1), ("index_2", index_2)):
            lost = [point for point in kit[axis] if point not in index]
            if lost:
                raise RecoverfitError(f'{key}."{name}" drops the kit\'s points {", ".join(f"{v:g}" for v in lost)} '
                                      f"ns of {axis}")
        grids[name] = {"index_1": list(index_1), "index_2": list(index_2)}
    return grids


def pulse_tables(cell):
    """Pulses of a flip-flop's clock high and low, or of a latch's gate open, from either stored state, and of
    each asynchronous pin low after storing the state that the pin does not force, with the clock low and high
    or the gate closed."""
    clock = cell.clock
    active = cell.gate_levels[1]
    senses = ["high" if active else "low"] if cell.latch else ["high", "low"]
    tables = [{"pin": clock, "sense": sense, "sides": [{"pin": clock, "sense": sense, "state": state}
                                                        for state in (0, 1)]}
              for sense in senses]
    for pin, forced in cell.asynchronous.items():
        tables.append({"pin": pin, "sense": "low", "sides": [
            {"pin": pin, "sense": "low", "state": 1 - forced, "clock": clock, "clock_level": level}
            for level in cell.pulse_clock_levels]})
    return tables


def capacitance_states(cell):
    """Levels of the other inputs while a pin is driven, chosen so that no output switches: the clock or gate
    toggles with the data at the stored 0, the data with the clock or gate idle, the clear and preset pins with
    both; every other input is held at its quiet level."""
    idle = cell.gate_levels[0]
    clock, data = cell.clock, cell.data
    states = {clock: {data: 0}, cell.clear: {clock: idle, data: 0}}
    if cell.preset:
        states[cell.preset] = {clock: idle, data: 0}
    for pin in cell.data_pins:
        states[pin] = {clock: idle}
    return states


def entry_variants(table):
    """The side states of a table's entries, as (side, start): the level that the scan enable's edge selects,
    and the starting state of a release or the history of a setup or hold entry."""
    starts = table.get("starts") or (HISTORIES if "histories" in table else [CAPTURE])
    return [(side, start) for side in table.get("sides", [None]) for start in starts]


def variant_name(table, side, start):
    parts = [f"selecting {side}"] if side is not None else []
    if "starts" in table:
        parts.append(f"from {start}")
    elif "histories" in table:
        parts.append(table["histories"][HISTORIES.index(start)])
    return ", ".join(parts)


def table_name(table):
    when = f" when {table['when']}" if table.get("when") else ""
    return f"{table['kind']} {table['edge']} {table['pin']}{when}"


def pulse_name(table):
    return f"pulse {table['sense']} {table['pin']}"


def side_name(side):
    if "clock_level" in side:
        return f"{side['clock']} {'high' if side['clock_level'] else 'low'}"
    return f"stored {side['state']}"


def table_timing(table, cell):
    """The related pin and timing type of a constraint table."""
    # a release of the preset pin is related to the rising release of the clear pin
    word = "rising" if table.get("related") else cell.timing_word
    return table.get("related", cell.clock), f"{table['kind']}_{word}"


def criterion_record(table, cell):
    """The margin criterion of a table, and for a pushout the pin whose edge the output delay is taken from: the
    clock, or the constrained pin where an open latch follows it."""
    criterion = cell.margin_criterion(table["kind"])
    if criterion != "pushout":
        return {"name": criterion}
    follows = cell.latch and table["kind"] in ("recovery", "setup")
    return {"name": criterion, "from": table["pin"] if follows else cell.clock}
