import bisect

from .characterise import Context, task_edges, task_pulses, worst_side, _edge_tables
from .errors import RecoverfitError
from .plan import pulse_name, pulse_tables, side_name
from .pool import Pool
from .search import accuracy_bound, floor_for


def bilinear(index_1, index_2, table, x, y):
    """Liberty's table lookup: linear in each axis, extrapolated linearly past the ends."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("a table needs two points in each axis")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def interpolation_errors(tables, mid_tables, index_1, index_2, floor):
    """Error of the table lookup at the centre of every grid cell, against a run there."""
    rows = []
    mid_1, mid_2 = midpoints(index_1), midpoints(index_2)
    for key, table in tables.items():
        for i, x in enumerate(mid_1):
            for j, y in enumerate(mid_2):
                measured = mid_tables[key][i][j]
                predicted = bilinear(index_1, index_2, table, x, y)
                error = predicted - measured
                rows.append({"table": key, "slew": x, "load": y, "measured": measured, "table_value": predicted,
                             "error": error, "bound": accuracy_bound(measured, floor)})
    return rows


def flatten(edge_tables):
    flat = {}
    for output, arcs in edge_tables.items():
        for timing_type, directions in arcs.items():
            for direction, values in directions.items():
                for quantity in ("delay", "transition"):
                    flat[f"{output} {timing_type} {direction} {quantity}"] = values[quantity]
    return flat


def grid_study(kitdata, cell, corner, options, criteria, build, workers, results, floor=2e-12):
    """Run the centre of every delay grid cell and compare it with the table lookup."""
    header = kitdata["header"]
    index_1 = results["edges_index"]["index_1"]
    index_2 = results["edges_index"]["index_2"]
    context = Context(kitdata["kit"], header, cell, tuple(kitdata["cells"][cell.name]["ports"]), corner, options,
                      criteria, tau=results["tau"])
    pool = Pool(build, kitdata["kit"], None, workers)
    mid_1, mid_2 = midpoints(index_1), midpoints(index_2)
    try:
        futures = {(i, j, output): pool.submit(task_edges, context, x * 1e-9, y * 1e-12, output)
                   for i, x in enumerate(mid_1) for j, y in enumerate(mid_2) for output in cell.outputs}
        measured = {key: pool.result(future) for key, future in futures.items()}
    finally:
        pool.close()
    mid_tables = flatten(_edge_tables(measured, cell, {"index_1": mid_1, "index_2": mid_2}))
    tables = flatten(results["edges"])
    rows = interpolation_errors(tables, mid_tables, index_1, index_2, floor)
    return rows, pool.stats


def grid_report(results, rows, stats):
    misses = [row for row in rows if abs(row["error"]) > row["bound"]]
    worst = {}
    for row in rows:
        ratio = abs(row["error"]) / row["bound"]
        if row["table"] not in worst or ratio > worst[row["table"]][0]:
            worst[row["table"]] = (ratio, row)
    lines = [
        f"# Delay grid of {results['cell']} at {results['corner']['name']}",
        "",
        f"The table lookup was compared with ngspice at the centre of every cell of the delay grid, "
        f"using the tables of run {results['run_id']}. The bound is 5% or 2 ps, whichever is larger. "
        f"The study made {stats.runs} ngspice runs, and {len(misses)} of {len(rows)} points were beyond the bound.",
        "",
        f"Slew index (ns): {', '.join(f'{v:g}' for v in results['edges_index']['index_1'])}. "
        f"Load index (pF): {', '.join(f'{v:g}' for v in results['edges_index']['index_2'])}.",
        "",
        "| table | worst point (ns, pF) | ngspice (ps) | lookup (ps) | error | in bounds |",
        "|---|---|---|---|---|---|",
    ]
    for table, (ratio, row) in sorted(worst.items()):
        lines.append(f"| {table} | {row['slew']:.4g}, {row['load']:.4g} | {row['measured'] * 1e12:.2f} | "
                     f"{row['table_value'] * 1e12:.2f} | {100 * row['error'] / row['measured']:+.1f}% | {ratio:.2f} |")
    return "\n".join(lines) + "\n"


def linear(index, values, x):
    """Liberty's lookup in a table of one axis: linear between points, extrapolated linearly past the ends."""
    if len(index) < 2 or len(values) != len(index):
        raise ValueError(f"a table needs two points or more and one value a point, not {len(index)} and "
                         f"{len(values)}")
    i = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    u = (x - index[i]) / (index[i + 1] - index[i])
    return (1 - u) * values[i] + u * values[i + 1]


def pulse_errors(tables, mid_tables, index, floor):
    """Error of the linear lookup at the midpoint of every interval of the pulse width index, against a search
    there."""
    rows = []
    for key, values in tables.items():
        for i, x in enumerate(midpoints(index)):
            measured = mid_tables[key][i]
            predicted = linear(index, values, x)
            rows.append({"table": key, "slew": x, "measured": measured, "table_value": predicted,
                         "error": predicted - measured, "bound": accuracy_bound(measured, floor)})
    return rows


def pulse_index_of(results):
    """The one slew index of every pulse width table of a results file."""
    indices = {tuple(table["index_1"]) for table in results["pulses"]}
    if len(indices) != 1:
        raise RecoverfitError(f"{results['cell']} has {len(indices)} pulse width indices where one was expected")
    return list(indices.pop())


def pulse_grid_study(kitdata, cell, corner, options, criteria, build, workers, results):
    """Search every side state of every pulse at the midpoints of the pulse width index and compare the widest
    with the linear lookup of the written widths."""
    index = pulse_index_of(results)
    mids = midpoints(index)
    header = {**kitdata["header"], "pulse_template": {**kitdata["header"]["pulse_template"], "index_1": mids}}
    context = Context(kitdata["kit"], header, cell, tuple(kitdata["cells"][cell.name]["ports"]), corner, options,
                      criteria, tau=results["tau"])
    pool = Pool(build, kitdata["kit"], None, workers)
    try:
        futures = {(pulse_name(table), side_name(side)): pool.submit(task_pulses, context, side)
                   for table in pulse_tables(cell) for side in table["sides"]}
        found = {key: pool.result(future) for key, future in futures.items()}
    finally:
        pool.close()
    mid_tables = {}
    for (name, side), widths in found.items():
        mid_tables.setdefault(name, {})[side] = widths
    mid_tables = {name: [worst_side({side: widths[i] for side, widths in sides.items()})[1]["width"]
                         for i in range(len(mids))]
                  for name, sides in mid_tables.items()}
    tables = {pulse_name(table): [entry["width"] for entry in sorted(table["entries"], key=lambda entry: entry["row"])]
              for table in results["pulses"]}
    if set(tables) != set(mid_tables):
        raise RecoverfitError(f"{results['cell']} has the pulse tables {', '.join(sorted(tables))}, and the cell "
                         f"{', '.join(sorted(mid_tables))}")
    return pulse_errors(tables, mid_tables, index, floor_for("min_pulse_width")), pool.stats


def pulse_grid_report(results, rows, stats):
    index = pulse_index_of(results)
    misses = [row for row in rows if abs(row["error"]) > row["bound"]]
    lines = [
        f"# Pulse width grid of {results['cell']} at {results['corner']['name']}",
        "",
        f"Generated by recoverfit pulse-grid. Every side state of each pulse was searched at the midpoint of every "
        f"interval of the slew index, and the widest was compared with the linear lookup of the tables of run "
        f"{results['run_id']}. The bound is 5% or 2 ps, whichever is larger. The study made {stats.runs} ngspice "
        f"runs, and {len(misses)} of {len(rows)} points were beyond the bound.",
        "",
        f"Slew index (ns): {', '.join(f'{v:g}' for v in index)}.",
        "",
        "| table | slew (ns) | ngspice (ps) | lookup (ps) | error | in bounds |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['table']} | {row['slew']:.5g} | {row['measured'] * 1e12:.2f} | "
                     f"{row['table_value'] * 1e12:.2f} | {100 * row['error'] / row['measured']:+.1f}% | "
                     f"{abs(row['error']) / row['bound']:.2f} |")
    return "\n".join(lines) + "\n"
