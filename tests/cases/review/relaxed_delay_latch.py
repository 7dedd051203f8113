# the relaxed release-to-Q delay of sg13g2_dllrq_1, recovery of RESET_B at entry (0, 0) from the operating point:
# the bench's deck and a deck written here from the CDL, each changed in one thing at a time under the old and the
# present simulator options, the nodes that differ before the release, and the bench's own searches of the entry;
# run from the repository after 'make kit': PYTHONPATH=. .venv/bin/python tests/cases/review/relaxed_delay_latch.py
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from recoverfit import waveform
from recoverfit.arcs.bench import Bench, Corner
from recoverfit.arcs.constraint import CAPTURE, OPERATING_POINT, ConstraintBench, Entry
from recoverfit.cell import Cell
from recoverfit.characterise import Context, task_tau
from recoverfit.kit import load_kit
from recoverfit.raw import read_raw
from recoverfit.spice import Runner
from recoverfit.stimulus import Waveform

CELL = "sg13g2_dllrq_1"
SLEW = 0.0186e-9
PS = 1e-12
OLD = "method=gear reltol=1e-4 trtol=1"
project = tomllib.loads(Path("configs/sg13g2.toml").read_text())
PRESENT = project["simulation"]["options"]
CRITERIA = project["criteria"]

# the deck written from the CDL: latch open and RESET_B low from time zero, released at 2 ns
RELEASE = 2e-9
TSTOP = 6e-9
FINE_STEP = 1 * PS
OPEN_TIMES = [0.3e-9, 1e-9, 10e-9, 100e-9]
# the margin that the deck from the CDL found
BOUNDARY = -20.5 * PS

kit = load_kit("ihp-sg13g2")
kitdata = json.loads(Path("build/kit.json").read_text())
ports = kitdata["cells"][CELL]["ports"]
cell = Cell.from_config(CELL, tomllib.loads(Path("configs/cells.toml").read_text())[CELL])
corner = Corner("tt", "tt", "mos_tt", 1.2, 25)
entry = Entry("recovery", SLEW, SLEW, "rise", None, OPERATING_POINT)
folder = Path("build/runs/relaxed")
runs = 0

netlist = Path(f"build/netlist/{CELL}.sp").read_text().splitlines()
RAMP = Bench(kit, kitdata["header"], CELL, ports, corner, OLD).ramp(SLEW, "rise")
inner = sorted({net.lower() for line in netlist if line.startswith("XM") for net in line.split()[1:5]}
               - {port.lower() for port in ports})


class OpenGate(ConstraintBench):
    """The bench with GATE_N low from time zero, so that the latch is open through the whole reset."""

    def plan(self, entry, value):
        plan = super().plan(entry, value)
        gate = self.bench.waveform(self.clock, 0)
        self.bench.edge(gate, plan.related, self.bench.vdd, entry.related_slew)
        plan.waveforms = [gate if item.name == self.clock else item for item in plan.waveforms]
        return plan


def simulate(deck, name):
    global runs
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-r", f"{name}.raw", f"{name}.sp"], cwd=folder, capture_output=True,
                          text=True, env={**os.environ, "PDK": kit.name, "PDK_ROOT": str(kit.root.parent)})
    runs += 1
    if done.returncode:
        raise SystemExit(f"{name}: ngspice exited {done.returncode}\n{done.stdout[-2000:]}")
    plot = [plot for plot in read_raw(folder / f"{name}.raw") if plot.plotname.lower().startswith("transient")][-1]
    time = plot.vector("time")
    release = waveform.crossings(time, plot.vector("v(reset_b)").real, 0.6, "rise")[-1]
    rises = [t for t in waveform.crossings(time, plot.vector("v(q)").real, 0.6, "rise") if t > release]
    if not rises:
        raise SystemExit(f"{name}: Q does not rise after the release")
    before = release - RAMP
    levels = {node: float(np.interp(before, time, plot.vector(f"v(xdut.{node})").real)) for node in inner}
    return {"delay": rises[0] - release, "release": release, "levels": levels, "points": time.size}


def measured(deck, name):
    """The delay by ngspice's own .meas, which batch mode prints only without a raw file."""
    global runs
    meas = ".meas tran release_to_q trig v(reset_b) val=0.6 rise=1 targ v(q) val=0.6 rise=1"
    (folder / f"{name}.sp").write_text(deck.replace("\n.control", f"\n{meas}\n\n.control"))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": kit.name, "PDK_ROOT": str(kit.root.parent)})
    runs += 1
    found = re.search(r"^release_to_q\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    if done.returncode or not found:
        raise SystemExit(f"{name}: no measurement, ngspice exited {done.returncode}\n{done.stdout[-2000:]}")
    return float(found.group(1))


# edits of a deck

def saving_inner(deck):
    return re.sub(r"^\.save (.*)$", lambda line: ".save " + line.group(1) + " "
                  + " ".join(f"v(xdut.{node})" for node in inner), deck, flags=re.MULTILINE)


def with_step(deck, step):
    tstop = re.search(r"^\.tran \S+ (\S+)", deck, re.MULTILINE).group(1)
    return re.sub(r"^\.tran .*$", f".tran {step / 10:.4e} {tstop} 0 {step:.4e}", deck, flags=re.MULTILINE)


def with_source(deck, item):
    return re.sub(rf"^v{item.name.lower()} .*$", item.spice(), deck, flags=re.MULTILINE)


def unloaded(deck):
    return "\n".join(line for line in deck.splitlines() if not line.startswith("cload_")) + "\n"


def shifted(deck, delta):
    """Every PWL time after zero moved earlier by `delta`, tstop and the largest step kept."""
    def move(line):
        numbers = [float(word) for word in line.group(2).split()]
        times = [t - delta if t > 0 else t for t in numbers[0::2]]
        pairs = " ".join(f"{t:.7e} {v:.6g}" for t, v in zip(times, numbers[1::2]))
        return f"{line.group(1)}pwl({pairs})"
    return re.sub(r"^(v\S+ \S+ 0 )pwl\((.*)\)$", move, deck, flags=re.MULTILINE)


# the deck written from the CDL

def independent(options, opened=None, data_rise=None, load=True, release=RELEASE, tstop=TSTOP, step=None,
                initial=None, close=None):
    reset = Waveform("RESET_B", 0.0).ramp(release, 1.2, RAMP)
    gate = Waveform("GATE_N", 0.0) if opened is None else Waveform("GATE_N", 1.2).ramp(opened, 0.0, RAMP)
    gate.ramp(release + close, 1.2, RAMP)
    data = Waveform("D", 1.2) if data_rise is None else Waveform("D", 0.0).ramp(data_rise, 1.2, RAMP)
    step = step or TSTOP / 200
    lines = [f"* {CELL} relaxed release of RESET_B to Q, written from the CDL",
             f".lib {kit.corner_lib} mos_tt",
             f".include ../../netlist/{CELL}.sp", ".temp 25", f".options {options}", "",
             "vvdd vdd 0 1.2", "vvss vss 0 0", reset.spice(), gate.spice(), data.spice(), "",
             f"xdut {' '.join(port.lower() for port in ports)} {CELL}", "cload_q q 0 0.001p" if load else "",
             *[f".ic v(xdut.{node})={level:.4f}" for node, level in (initial or {}).items()],
             "", ".save v(q) v(d) v(gate_n) v(reset_b)", f".tran {step / 10:.4e} {tstop:.6e} 0 {step:.4e}", "",
             ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


folder.mkdir(parents=True, exist_ok=True)
tau_runner = Runner(kit, folder)
for label, options in (("old", OLD), ("present", PRESENT)):
    context = Context(kit.name, kitdata["header"], cell, tuple(ports), corner, options, CRITERIA)
    tau = task_tau(kit, tau_runner, context)
    bench = Bench(kit, kitdata["header"], CELL, ports, corner, options, tau=tau)
    recovery = ConstraintBench(bench, None, cell, CRITERIA, "RESET_B", 0)
    value = recovery.cold_margin(entry)
    run, plan = recovery.build(entry, value)
    deck = saving_inner(run.deck)
    opened_before = plan.constrained - min(t for t, level in next(
        item for item in plan.waveforms if item.name == "GATE_N").points if level == 0.0)
    print(f"{label} options ({options}): tau {tau / PS:.1f} ps, relaxed offset {value / PS:.1f} ps, release at "
          f"{plan.constrained * 1e9:.3f} ns, GATE_N open from {opened_before / PS:.1f} ps before it, tstop "
          f"{run.tstop * 1e9:.3f} ns")

    # the bench's deck, one thing changed at a time
    open_gate = Waveform("GATE_N", 0.0)
    bench.edge(open_gate, plan.related, 1.2, SLEW)
    early_data = Waveform("D", 0.0).ramp(5 * tau, 1.2, RAMP)
    bench_cases = {
        "as built": deck,
        "largest step 1 ps": with_step(deck, FINE_STEP),
        "GATE_N low from time zero": with_source(deck, open_gate),
        "D low from time zero, rising at 5 tau": with_source(deck, early_data),
        "Q unloaded": unloaded(deck),
        "release moved to 2 ns": shifted(deck, plan.constrained - RELEASE),
    }
    # the deck from the CDL, one thing changed at a time towards the bench
    independent_cases = {
        "as built": independent(options, close=value),
        "largest step 1 ps": independent(options, close=value, step=FINE_STEP),
        "GATE_N opened as the bench opens it": independent(options, close=value, opened=RELEASE - opened_before),
        "D rising as the bench opens GATE_N": independent(options, close=value, data_rise=RELEASE - opened_before),
        "Q unloaded": independent(options, close=value, load=False),
        "release moved to the bench's time": independent(options, close=value, release=plan.constrained,
                                                         tstop=TSTOP + plan.constrained - RELEASE,
                                                         step=TSTOP / 200),
    }
    results = {}
    for side, cases in (("bench", bench_cases), ("independent", independent_cases)):
        for case, text in cases.items():
            name = f"{label}_{side}_{re.sub(r'[^a-z0-9]+', '_', case.lower())}"
            results[(side, case)] = simulate(saving_inner(text) if side == "independent" else text, name)

    # the project's own measurement of the same deck
    recovery.runner = Runner(kit, folder)
    own = recovery.relaxed_delay(entry)["Q"]
    runs += recovery.runner.stats.runs

    # the nodes that differ before the release, each alone at the bench's level in the deck from the CDL
    built = results[("bench", "as built")]["levels"]
    open_levels = results[("independent", "as built")]["levels"]
    differing = [node for node in inner if abs(built[node] - open_levels[node]) > 0.002]
    early = 0.2e-9
    alone = {node: simulate(saving_inner(independent(options, close=value, release=early, tstop=early + 4e-9,
                                                     initial={node: built[node]})), f"{label}_ic_{node}")
             for node in differing}
    alone["all"] = simulate(saving_inner(independent(options, close=value, release=early, tstop=early + 4e-9,
                                                     initial={node: built[node] for node in differing})),
                            f"{label}_ic_all")
    plain = simulate(saving_inner(independent(options, close=value, release=early, tstop=early + 4e-9)),
                     f"{label}_ic_none")
    sweep = {opened: simulate(saving_inner(independent(options, close=value, opened=early, release=early + opened,
                                                       tstop=early + opened + 4e-9)), f"{label}_open_{opened:.0e}")
             for opened in OPEN_TIMES}

    # the same nodes in a trial near the boundary, where GATE_N closes before the release
    trial_run, _ = recovery.build(entry, BOUNDARY)
    trial = {"bench deck": simulate(saving_inner(trial_run.deck), f"{label}_trial_bench"),
             "CDL deck": simulate(saving_inner(independent(options, close=BOUNDARY, release=early, tstop=early + 4e-9)),
                                  f"{label}_trial_independent")}
    for node in differing:
        trial[f"CDL deck, {node} at the bench's level"] = simulate(saving_inner(independent(
            options, close=BOUNDARY, release=early, tstop=early + 4e-9, initial={node: built[node]})),
            f"{label}_trial_ic_{node}")

    print(f"  the bench's own relaxed delay (ConstraintBench.relaxed_delay): {own / PS:.3f} ps")
    print(f"  {'change':42s} {'bench deck':>11s} {'change':>7s} | {'change':40s} {'CDL deck':>9s} {'change':>7s}")
    for (case, _), (other, _) in zip(bench_cases.items(), independent_cases.items()):
        mine, theirs = results[("bench", case)], results[("independent", other)]
        base_mine, base_theirs = results[("bench", "as built")], results[("independent", "as built")]
        print(f"  {case:42s} {mine['delay'] / PS:8.3f} ps {(mine['delay'] - base_mine['delay']) / PS:+7.3f} | "
              f"{other:40s} {theirs['delay'] / PS:6.3f} ps {(theirs['delay'] - base_theirs['delay']) / PS:+7.3f}")
    print(f"  by ngspice .meas at 0.6 V: bench deck {measured(deck, f'{label}_bench_meas') / PS:.3f} ps, CDL deck "
          f"{measured(independent(options, close=value), f'{label}_independent_meas') / PS:.3f} ps; the bench's "
          f"release crossing {results[('bench', 'as built')]['release'] * 1e9:.6f} ns against "
          f"{plan.constrained * 1e9:.6f} ns planned")
    print(f"  time points: bench deck {results[('bench', 'as built')]['points']}, CDL deck "
          f"{results[('independent', 'as built')]['points']}")
    print("  levels just before the release, bench deck and CDL deck: "
          + ", ".join(f"{node} {built[node]:.3f} V and {open_levels[node]:.3f} V" for node in differing))
    print(f"  CDL deck released at 0.2 ns: {plain['delay'] / PS:.3f} ps; started (.ic) at the bench's level: "
          + ", ".join(f"{node} {result['delay'] / PS:.3f} ps" for node, result in alone.items()))
    print("  CDL deck with GATE_N opened before the release: "
          + ", ".join(f"{opened * 1e9:g} ns {result['delay'] / PS:.3f} ps (net116 {result['levels']['net116']:.3f} V)"
                      for opened, result in sweep.items()))
    print(f"  Q delay at {BOUNDARY / PS:.1f} ps: " + ", ".join(f"{name} {result['delay'] / PS:.3f} ps"
                                                        for name, result in trial.items()))
runs += tau_runner.stats.runs

# the bench's searches of the entry with the present options
search_runner = Runner(kit, folder)
print(f"searches with the present options ({PRESENT}), tau {tau / PS:.1f} ps, cold, every run-cost measure on")
for name, kind, start in (("from the operating point", ConstraintBench, OPERATING_POINT),
                          ("after a capture", ConstraintBench, CAPTURE),
                          ("from the operating point, GATE_N low from time zero", OpenGate, OPERATING_POINT)):
    before = search_runner.stats.runs
    searched = kind(bench, search_runner, cell, CRITERIA, "RESET_B", 0)
    result = searched.search(Entry("recovery", SLEW, SLEW, "rise", None, start))
    print(f"  {name}: relaxed delay {result['relaxed_delay']['Q'] / PS:.2f} ps, limit "
          f"{result['relaxed_delay']['Q'] * (1 + CRITERIA['pushout_pct'] / 100) / PS:.2f} ps, pass-fail "
          f"{result['pass_fail'] / PS:.2f} ps, margin {result['margin'] / PS:.2f} ps "
          f"(Q {result['margin_delay']['Q'] / PS:.2f} ps there), {result['runs_pass_fail']} + {result['runs_margin']} "
          f"runs counted, "
          f"{search_runner.stats.runs - before} simulated")
runs += search_runner.stats.runs
print(f"ngspice runs in all: {runs}")
