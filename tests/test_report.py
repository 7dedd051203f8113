from recoverfit.report import criteria_report, run_cost_table

PS = 1e-12


def entry(row, pass_fail_runs, margin_runs, **more):
    return {"row": row, "column": 0, "pass_fail": 40 * PS, "margin": 70 * PS, "bound_pass_fail": ["Q"],
            "bound_margin": ["Q"], "runs_pass_fail": pass_fail_runs, "runs_margin": margin_runs, **more}


def results(seed=None):
    def table(kind, entries):
        return {"kind": kind, "timing_type": f"{kind}_rising", "pin": "RESET_B", "related_pin": "CLK", "edge": "rise",
                "criterion": {"name": "glitch"}, "index_1": [0.0186, 0.5], "index_2": [0.0186], "entries": entries}

    recovery = table("recovery", [entry(0, 9, 7), entry(1, 5, 3, pruned=["from capture"])])
    removal = table("removal", [entry(0, 6, 0), entry(1, 4, 0, fell_back=["from capture"])])
    pulse = {"pin": "CLK", "sense": "high", "index_1": [0.0186],
             "entries": [{"row": 0, "width": 90 * PS, "slew_limited": False, "bound_by": ["stored 0"],
                          "sides": {"stored 0": {"width": 90 * PS, "slew_limited": False, "runs": 4},
                                    "stored 1": {"width": 80 * PS, "slew_limited": False, "runs": 5}}}]}
    found = {"cell": "sg13g2_dfrbp_1", "corner": {"name": "ss_1p08", "process": "ss", "vdd": 1.08, "temp": 125},
             "run_id": "ss_1p08-x", "measured_by": {"ss_1p08-x": {"runs": 200, "cpu_seconds": 170.0}},
             "tau": 281.5e-12, "criteria": {"pushout_pct": 10, "glitch_pct": 10},
             "constraints": [recovery, removal], "pulses": [pulse],
             "stats": {"runs": 200, "processes": 180, "cached": 0, "unreadable": 0, "cpu_seconds": 170.0,
                       "workers": 2}}
    if seed:
        found["seed"] = seed
    return found


SEED = {"corner": "tt", "run_id": "tt-y", "tau": 180.9e-12, "runs_per_entry": {"recovery": 30.0, "all": 20.0},
        "stats": {"runs": 400, "cpu_seconds": 320.0}}


def test_runs_per_entry_by_hand():
    # recovery (16 + 8) / 2, removal (6 + 4) / 2, all 34 / 4, a pulse entry 4 + 5; 170 / 200 CPU seconds a run
    lines = run_cost_table(results())
    assert lines[2:7] == ["| recovery | 12.0 |", "| removal | 5.0 |", "| all | 8.5 |", "| min pulse width | 9.0 |",
                          "| CPU seconds per run | 0.85 |"]


def test_seed_figures_beside_their_own():
    lines = run_cost_table(results(SEED))
    assert lines[0] == "| kind | runs per entry | seed tt-y |"
    assert lines[2] == "| recovery | 12.0 | 30.0 |" and lines[3] == "| removal | 5.0 | |"
    assert lines[-2] == "| CPU seconds per run | 0.85 | 0.80 |"


def test_pruned_and_fallen_back_side_states_counted():
    report = criteria_report(results(SEED))
    assert "Seeded from run tt-y at tt: 1 side states of an entry were pruned" in report
    assert "and 1 failed that run and were searched in full" in report
    assert "200 ngspice runs in 180 processes" in report


def test_checked_histories_counted():
    found = results()
    hold = {**found["constraints"][1], "kind": "hold", "index_1": [0.0186, 0.5, 1.0],
            "entries": [entry(0, 6, 0, checked=["opened other"]), entry(1, 9, 4, check_failed=["opened other"]),
                        entry(2, 8, 4, checked=["opened other"])]}
    report = criteria_report({**found, "constraints": [hold]})
    assert ("The other history (opened other) was run once for each criterion at the larger values of the first, "
            "and searched in full where it failed there, at 1 of 3 entries.") in report
