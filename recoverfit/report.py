def criteria_report(results):
    """Pass-fail and margin values of recovery and removal, side by side."""
    criteria = results["criteria"]
    corner = results["corner"]
    lines = [
        f"# Recovery and removal of {results['cell']} at {corner['name']}",
        "",
        f"Run {results['run_id']}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
        f"tau {results['tau'] * 1e12:.1f} ps. Pass-fail is every output ending at the captured data (recovery) "
        f"or at the reset level (removal). The margin criterion, which the Liberty tables carry, allows each "
        f"output a clock-to-output pushout of {criteria['pushout_pct']:g}% over its own relaxed delay (recovery) "
        f"and a glitch of {criteria['glitch_pct']:g}% of VDD (removal). Values are in ps, with the outputs that "
        f"fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of "
        f"each search.",
        "",
    ]
    for kind, table in results["constraints"].items():
        lines += [
            f"## {kind.capitalize()} of {table['pin']} to {table['related_pin']}",
            "",
            f"| {table['pin']} slew (ns) | {table['related_pin']} slew (ns) | pass-fail | bound by | margin | "
            f"bound by | difference | runs pass-fail | runs margin |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for entry in table["entries"]:
            pass_fail = entry["pass_fail"] * 1e12
            margin = entry["margin"] * 1e12
            lines.append(
                f"| {table['index_1'][entry['row']]:g} | {table['index_2'][entry['column']]:g} | {pass_fail:.1f} | "
                f"{', '.join(entry['bound_pass_fail'])} | {margin:.1f} | {', '.join(entry['bound_margin'])} | "
                f"{margin - pass_fail:.1f} | {entry['runs_pass_fail']} | {entry['runs_margin']} |")
        lines.append("")
    lines.append("| timing type | entries | runs pass-fail, mean | runs margin, mean |")
    lines.append("|---|---|---|---|")
    for kind, table in results["constraints"].items():
        entries = table["entries"]
        pass_fail = sum(entry["runs_pass_fail"] for entry in entries) / len(entries)
        margin = sum(entry["runs_margin"] for entry in entries) / len(entries)
        lines.append(f"| {kind} | {len(entries)} | {pass_fail:.1f} | {margin:.1f} |")
    lines.append("")
    stats = results["stats"]
    lines.append(
        f"The run made {stats['runs']} ngspice runs ({stats['cached']} more came from the cache, and "
        f"{stats.get('unreadable', 0)} cache entries could not be read and were rerun) in "
        f"{stats['cpu_seconds'] / 60:.1f} CPU minutes on {stats['workers']} workers.")
    return "\n".join(lines) + "\n"
