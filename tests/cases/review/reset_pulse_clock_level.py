# shortest run of the second review's case 1: the RESET_B pulse that clears sg13g2_dfrbp_1
# after a capture of 1, with CLK low and with CLK high, at tt, 1.2 V and the smallest slew;
# run from the repository after 'make kit': PYTHONPATH=. .venv/bin/python tests/cases/review/reset_pulse_clock_level.py
import json
from pathlib import Path

from recoverfit.arcs.bench import Bench, Corner
from recoverfit.kit import load_kit
from recoverfit.search import Outcome, Search
from recoverfit.spice import Runner

TAU = 180.9e-12
SLEW = 0.0186e-9

kit = load_kit("ihp-sg13g2")
kitdata = json.loads(Path("build/kit.json").read_text())
corner = Corner("tt", "tt", "mos_tt", 1.2, 25)
bench = Bench(kit, kitdata["header"], "sg13g2_dfrbp_1", kitdata["cells"]["sg13g2_dfrbp_1"]["ports"], corner,
              "method=gear reltol=1e-4 trtol=1", tau=TAU)
runner = Runner(kit, "build/runs/review")


def cleared(width, clock_high):
    ramp = bench.ramp(SLEW, "rise")
    capture = 5 * TAU + ramp
    clock = bench.waveform("CLK", 0).ramp(capture, 1.2, ramp)
    if not clock_high:
        clock.ramp(capture + 10 * TAU, 0, ramp)
    data = bench.waveform("D", 1).ramp(capture + 5 * TAU, 0, ramp)
    pulse_start = capture + 20 * TAU
    reset = bench.waveform("RESET_B", 1).pulse(pulse_start, ramp + width, 0.0, ramp)
    tstop = bench.stop(pulse_start + width + 2 * ramp + 30 * TAU)
    probes = bench.probes(nodes=["Q", "CLK", "RESET_B"], marks={"start": pulse_start - ramp})
    record = runner.run(bench.run(f"reset pulse {width * 1e12:.2f}ps clock high {clock_high}",
                                  [clock, data, reset], {}, tstop, probes))
    if record["marks"]["start"]["q"] < 1.08:
        raise SystemExit(f"starting state wrong: Q at {record['marks']['start']['q']:.3f} V")
    return Outcome(width, record["final"]["q"] < 0.12)


for clock_high in (False, True):
    search = Search(lambda width: cleared(width, clock_high), 2e-12, "reset pulse")
    result = search.bisect(0.0, 20 * TAU)
    print(f"CLK {'high' if clock_high else 'low'}: 50% width {(result.value + bench.ramp(SLEW, 'rise')) * 1e12:.1f} ps "
          f"after {len(search.trials)} runs")
