from .errors import RecoverfitError

EDGE_WORDS = {"rise": "rising", "fall": "falling"}


def criterion_text(criterion, criteria):
    if criterion["name"] == "pushout":
        return (f"Margin criterion: every output's delay from the {criterion['from']} edge at most "
                f"{criteria['pushout_pct']:g}% over its own delay at a relaxed offset.")
    if criterion["name"] == "glitch":
        return (f"Margin criterion: no output leaves the level it held by more than {criteria['glitch_pct']:g}% of "
                f"VDD.")
    return ("Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin "
            "columns repeat it.")


def criteria_report(results):
    """Pass-fail and margin values of every constraint side by side, and the pulse widths of every side state."""
    criteria = results["criteria"]
    corner = results["corner"]
    lines = [
        f"# Constraints of {results['cell']} at {corner['name']}",
        "",
        f"Run {results['run_id']}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
        f"tau {results['tau'] * 1e12:.1f} ps. Pass-fail is every output ending at the level that a pass stores. "
        f"The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with "
        f"the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the "
        f"ngspice runs of each search. Every output drives the smallest load of the delay template.",
        "",
    ]
    for table in results["constraints"]:
        when = f" when {table['when']}" if table.get("when") else ""
        lines += [
            f"## {table['kind'].replace('_', ' ').capitalize()} of {table['pin']} {EDGE_WORDS[table['edge']]} to "
            f"{table['related_pin']}{when}",
            "",
        ]
        lines += [criterion_text(table["criterion"], criteria), ""]
        names = list(table["entries"][0].get("sides", {}))
        if names:
            lines += [f"Each entry is the larger of its side states ({', '.join(names)}), and the bound names the one "
                      f"that set it.", ""]
        checked = [entry for entry in table["entries"] if entry.get("checked") or entry.get("check_failed")]
        if checked:
            failed = sum(bool(entry.get("check_failed")) for entry in checked)
            others = dict.fromkeys(name for entry in checked
                                   for name in entry.get("checked", []) + entry.get("check_failed", []))
            lines += [f"The other history ({', '.join(others)}) was run once for each criterion at the larger values "
                      f"of the first, and searched in full where it failed there, at {failed} of "
                      f"{len(table['entries'])} entries.", ""]
        conditioned = any("conditioning" in entry for entry in table["entries"])
        lines += [
            f"| {table['pin']} slew (ns) | {table['related_pin']} slew (ns) | pass-fail | bound by | margin | "
            f"bound by | difference | runs pass-fail | runs margin |"
            + (" slope at the margin | shift for 1% (ps) |" if conditioned else ""),
            "|---|---|---|---|---|---|---|---|---|" + ("---|---|" if conditioned else ""),
        ]
        for entry in sorted(table["entries"], key=lambda entry: (entry["row"], entry["column"])):
            pass_fail = entry["pass_fail"] * 1e12
            margin = entry["margin"] * 1e12
            lines.append(
                f"| {table['index_1'][entry['row']]:g} | {table['index_2'][entry['column']]:g} | {pass_fail:.1f} | "
                f"{', '.join(entry['bound_pass_fail'])} | {margin:.1f} | {', '.join(entry['bound_margin'])} | "
                f"{margin - pass_fail:.1f} | {entry['runs_pass_fail']} | {entry['runs_margin']} |"
                + (conditioning_cells(entry.get("conditioning")) if conditioned else ""))
        lines.append("")
        if conditioned:
            count = sum(ill_conditioned(entry) for entry in table["entries"])
            lines += [f"{count} of {len(table['entries'])} entries are ill-conditioned: the margin moves by more "
                      f"than its accuracy bound for a 1% move of its limit.", ""]

    for table in results.get("pulses", []):
        sides = list(table["entries"][0]["sides"])
        lines += [
            f"## Minimum pulse width of {table['pin']} {table['sense']}",
            "",
            "The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, "
            "which still changes the stored state.",
            "",
            f"| {table['pin']} slew (ns) | " + " | ".join(f"{side} (ps)" for side in sides)
            + " | written (ps) | bound by | runs |",
            "|---|" + "---|" * len(sides) + "---|---|---|",
        ]
        for entry in sorted(table["entries"], key=lambda entry: entry["row"]):
            widths = [f"{entry['sides'][side]['width'] * 1e12:.1f}"
                      + (" slew-limited" if entry["sides"][side]["slew_limited"] else "") for side in sides]
            runs = sum(entry["sides"][side]["runs"] for side in sides)
            lines.append(f"| {table['index_1'][entry['row']]:g} | " + " | ".join(widths)
                         + f" | {entry['width'] * 1e12:.1f} | {', '.join(entry['bound_by'])} | {runs} |")
        lines.append("")

    lines += conditioning_summary(results)

    modes = results.get("edge_modes")
    if modes:
        lines += ["## Clock-to-output in the scan modes", "",
                  f"The two scan modes differ by at most {modes['difference'] * 1e12:.1f} ps ({modes['where']}), "
                  f"{modes['ratio']:.2f} times the accuracy bound there, so the library "
                  + ("writes a rising_edge group for each mode." if modes["split"] else
                     "writes one rising_edge group with the slower of the two at every entry."), ""]
    lines.append("| table | entries | runs pass-fail, mean | runs margin, mean |")
    lines.append("|---|---|---|---|")
    for table in results["constraints"]:
        entries = table["entries"]
        pass_fail = sum(entry["runs_pass_fail"] for entry in entries) / len(entries)
        margin = sum(entry["runs_margin"] for entry in entries) / len(entries)
        when = f" when {table['when']}" if table.get("when") else ""
        lines.append(f"| {table['kind']} {table['edge']} {table['pin']}{when} | {len(entries)} | {pass_fail:.1f} | "
                     f"{margin:.1f} |")
    for table in results.get("pulses", []):
        searches = [side for entry in table["entries"] for side in entry["sides"].values()]
        mean = sum(side["runs"] for side in searches) / len(searches)
        lines.append(f"| pulse {table['sense']} {table['pin']} | {len(searches)} | {mean:.1f} | |")
    lines.append("")
    pruned = sum(len(entry.get("pruned", [])) for table in results["constraints"] for entry in table["entries"])
    fell_back = sum(len(entry.get("fell_back", [])) for table in results["constraints"] for entry in table["entries"])
    if "seed" in results:
        lines += [f"Seeded from run {results['seed']['run_id']} at {results['seed']['corner']}: {pruned} side states "
                  f"of an entry were pruned to one run of each criterion, and {fell_back} failed that run and were "
                  f"searched in full.", ""]
    lines += run_cost_table(results)
    stats = results["stats"]
    lines.append(
        f"The run made {stats['runs']} ngspice runs in {stats.get('processes', stats['runs'])} processes "
        f"({stats['cached']} more came from the cache, and {stats.get('unreadable', 0)} cache entries could not be "
        f"read and were rerun) in {stats['cpu_seconds'] / 60:.1f} CPU minutes on {stats['workers']} workers. "
        + measured_text(results))
    return "\n".join(lines) + "\n"


def ill_conditioned(entry):
    return bool(entry.get("conditioning", {}).get("ill_conditioned"))


def conditioning_cells(conditioning):
    """The slope of the margin's measure at its boundary and the boundary's move for a 1% move of the limit, the
    estimate from the slope and, where the entry was solved again, the solved move; "ill" marks a move beyond the
    accuracy bound."""
    if not conditioning:
        return " | |"
    slope = conditioning["slope"]
    if slope is None:
        text = "no edge at the failing end"
    elif conditioning["measure"] == "delay":
        text = f"{slope:.3g} ps/ps"
    else:
        text = f"{slope * 1e3 * 1e-12:.3g} mV/ps"
    shift = f"{conditioning['estimate'] * 1e12:.1f}"
    if "solved" in conditioning:
        shift += f", solved {conditioning['solved'] * 1e12:.1f}"
    if conditioning["ill_conditioned"]:
        shift += ", ill-conditioned"
    return f" {text} | {shift} |"


def conditioning_summary(results):
    """Ill-conditioned entries of each table with a margin criterion."""
    tables = [table for table in results["constraints"]
              if any("conditioning" in entry for entry in table["entries"])]
    if not tables:
        return []
    lines = ["## Conditioning of the margin entries", "",
             "An entry is ill-conditioned where its margin moves by more than its accuracy bound for a 1% move of "
             "the criterion's limit, which is a 1% change of the relaxed delay for a pushout. The move is estimated "
             "from the slope of the measure across the final bracket, and an entry whose estimate comes within half "
             "its bound is searched again with the limit moved, which gives the move directly.", "",
             "| table | entries | searched again | ill-conditioned | largest move (ps) at |", "|---|---|---|---|---|"]
    for table in tables:
        entries = table["entries"]
        again = sum("solved" in entry.get("conditioning", {}) for entry in entries)
        ill = sum(ill_conditioned(entry) for entry in entries)
        worst = max(entries, key=lambda entry: conditioning_shift(entry))
        when = f" when {table['when']}" if table.get("when") else ""
        lines.append(f"| {table['kind']} {table['edge']} {table['pin']}{when} | {len(entries)} | {again} | {ill} | "
                     f"{conditioning_shift(worst) * 1e12:.1f} at ({worst['row']}, {worst['column']}) |")
    return lines + [""]


def conditioning_shift(entry):
    """The solved move of an entry's margin where it was searched again, else the estimate; zero without one."""
    conditioning = entry.get("conditioning")
    if not conditioning:
        return 0.0
    return conditioning.get("solved", conditioning["estimate"])


def run_cost_table(results):
    """Mean runs of a constraint entry by kind (both criteria, summed over side states) and of a pulse search,
    and CPU seconds per run, beside the seed's where the run was seeded."""
    from .characterise import runs_per_entry
    seed = results.get("seed")
    own = runs_per_entry(results)
    head = "| kind | runs per entry |" + (f" seed {seed['run_id']} |" if seed else "")
    lines = [head, "|---|---|" + ("---|" if seed else "")]
    for kind, value in own.items():
        lines.append(f"| {kind.replace('_', ' ')} | {value:.1f} |"
                     + (f" {seed['runs_per_entry'][kind]:.1f} |" if seed and kind in seed["runs_per_entry"] else
                        (" |" if seed else "")))
    # the runs that measured the records, which a run from the cache did not make itself
    per_run = [stats["cpu_seconds"] / stats["runs"] if stats["runs"] else 0.0
               for stats in [results["stats"].get("measured", results["stats"])]
               + ([seed["stats"].get("measured", seed["stats"])] if seed else [])]
    lines.append("| CPU seconds per run | " + " | ".join(f"{value:.2f}" for value in per_run) + " |")
    return lines + [""]


def measured_text(results):
    """The runs that measured the records of the results, in all and each by its id."""
    measured_by = results["measured_by"]
    if not measured_by:
        raise RecoverfitError(f"the results of {results['cell']} name no run that measured them")
    runs = sum(part["runs"] for part in measured_by.values())
    minutes = sum(part["cpu_seconds"] for part in measured_by.values()) / 60
    if len(measured_by) == 1:
        run_id, = measured_by
        return f"The results use the records of run {run_id}, {runs} ngspice runs in {minutes:.1f} CPU minutes."
    parts = [f"{part['runs']} in {part['cpu_seconds'] / 60:.1f} CPU minutes of run {run_id}"
             for run_id, part in sorted(measured_by.items())]
    return (f"The results use the records of {runs} ngspice runs in {minutes:.1f} CPU minutes: "
            f"{', '.join(parts[:-1])} and {parts[-1]}.")
