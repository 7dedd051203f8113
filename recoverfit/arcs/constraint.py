from dataclasses import dataclass

from ..errors import RunError, StimulusError
from ..search import Outcome, Search, accuracy_bound, floor_for

SETTLE_TAU = 20
LEAD_TAU = 5
COLD_TAU = 8
PREPARE_TAU = 10


@dataclass
class Entry:
    kind: str
    constrained_slew: float
    related_slew: float


def output_senses(config):
    """Each output of a cell and whether it carries the inverted state."""
    inverted = config["storage"]["variables"][1]
    return {output: config["functions"][output] == inverted for output in config["outputs"]}


class AsyncBench:
    """Release of an asynchronous pin against the clock edge of a flip-flop, judged on every output."""

    def __init__(self, bench, runner, pin, clock, data, outputs, forced, criteria):
        self.bench = bench
        self.runner = runner
        self.pin = pin
        self.clock = clock
        self.data = data
        self.outputs = dict(outputs)
        self.forced = forced
        self.criteria = criteria
        self.records = {}

    @property
    def tau(self):
        return self.bench.tau

    def level(self, output, state):
        return (state ^ self.outputs[output]) * self.bench.vdd

    def cold_margin(self, entry):
        return (COLD_TAU * self.tau + self.bench.ramp(entry.constrained_slew, "rise")
                + self.bench.ramp(entry.related_slew, "rise"))

    def times(self, entry, value):
        """50% times of the release and the clock edge for a constraint value in Liberty's sign."""
        release_ramp = self.bench.ramp(entry.constrained_slew, "rise")
        clock_ramp = self.bench.ramp(entry.related_slew, "rise")
        base = (LEAD_TAU + 3 * PREPARE_TAU) * self.tau + self.fast_ramp() + max(release_ramp, clock_ramp)
        # recovery: clock minus release; removal: release minus clock
        offset = value if entry.kind == "recovery" else -value
        release = base + max(0.0, -offset)
        clock = release + offset
        return release, clock, release_ramp, clock_ramp

    def fast_slew(self):
        return self.bench.header["constraint_template"]["index_1"][0] * 1e-9

    def fast_ramp(self):
        return max(self.bench.ramp(self.fast_slew(), "rise"), self.bench.ramp(self.fast_slew(), "fall"))

    def build(self, entry, value):
        vdd = self.bench.vdd
        release, clock, release_ramp, clock_ramp = self.times(entry, value)
        fast = self.fast_slew()
        capture = LEAD_TAU * self.tau + self.fast_ramp()
        clock_low = capture + PREPARE_TAU * self.tau
        assertion = clock_low + PREPARE_TAU * self.tau
        asserted_level = 0.0

        # capture the opposite of the forced level, assert the pin, then release it against the clock
        data = self.bench.waveform(self.data, 1 - self.forced)
        clk = self.bench.waveform(self.clock, 0)
        self.bench.edge(clk, capture, vdd, fast)
        self.bench.edge(clk, clock_low, 0, fast)
        self.bench.edge(clk, clock, vdd, entry.related_slew)
        pin = self.bench.waveform(self.pin, 1)
        self.bench.edge(pin, assertion, asserted_level, fast)
        self.bench.edge(pin, release, vdd, entry.constrained_slew)

        start = min(release - release_ramp / 2, clock - clock_ramp / 2) - self.tau
        end = max(release + release_ramp / 2, clock + clock_ramp / 2)
        tstop = self.bench.stop(end + SETTLE_TAU * self.tau)
        nodes = [output.lower() for output in self.outputs] + [self.clock, self.pin]
        probes = self.bench.probes(nodes=nodes, marks={"start": start}, windows={"after": [start, tstop]})
        name = (f"{entry.kind} {self.pin}-{self.clock} {entry.constrained_slew * 1e9:g}/"
                f"{entry.related_slew * 1e9:g}ns at {value * 1e12:.3f}ps")
        return self.bench.run(name, [pin, clk, data], {}, tstop, probes), release, clock

    def record(self, entry, value):
        key = (entry.kind, entry.constrained_slew, entry.related_slew, value)
        if key not in self.records:
            run, release, clock = self.build(entry, value)
            record = self.runner.run(run)
            self.check_start(run, record)
            self.records[key] = (run, record, release, clock)
        return self.records[key]

    def check_start(self, run, record):
        wrong = []
        for output in self.outputs:
            level = record["marks"]["start"][output.lower()]
            expected = self.level(output, self.forced)
            if abs(level - expected) > 0.1 * self.bench.vdd:
                wrong.append(f"{output} at {level:.3f} V where the reset level is {expected:.3f} V")
        if wrong:
            raise StimulusError(f"deck {run.name}: starting state wrong before the release, {', '.join(wrong)}")

    def clock_to_output(self, record, output, clock, clock_ramp):
        edge = "rise" if self.level(output, 1 - self.forced) > 0 else "fall"
        threshold = self.bench.header[f"output_threshold_pct_{edge}"]
        times = [t for t in record["crossings"][output.lower()][f"{edge}{threshold:g}"] if t >= clock - clock_ramp / 2]
        return times[0] - clock if times else None

    def outcome(self, entry, value, criterion, relaxed=None):
        """Passes only when every output meets the criterion; `failed` names those that do not."""
        run, record, release, clock = self.record(entry, value)
        vdd = self.bench.vdd
        clock_ramp = self.bench.ramp(entry.related_slew, "rise")
        detail = {"final": {}, "failed": []}
        for output in self.outputs:
            final = record["final"][output.lower()]
            detail["final"][output] = final
            if entry.kind == "recovery":
                passed = abs(final - self.level(output, 1 - self.forced)) <= 0.1 * vdd
                if criterion == "margin" and passed:
                    delay = self.clock_to_output(record, output, clock, clock_ramp)
                    detail.setdefault("delay", {})[output] = delay
                    limit = relaxed[output] * (1 + self.criteria["pushout_pct"] / 100)
                    passed = delay is not None and delay <= limit
            else:
                reset_level = self.level(output, self.forced)
                passed = abs(final - reset_level) <= 0.1 * vdd
                if criterion == "margin" and passed:
                    low, high = record["windows"]["after"][output.lower()]
                    excursion = high - reset_level if reset_level == 0 else reset_level - low
                    detail.setdefault("excursion", {})[output] = excursion
                    passed = excursion <= self.criteria["glitch_pct"] / 100 * vdd
            if not passed:
                detail["failed"].append(output)
        return Outcome(value, not detail["failed"], detail)

    def relaxed_delay(self, entry):
        """Clock-to-output of every output at an offset far on the passing side."""
        relaxed_entry = Entry("recovery", entry.constrained_slew, entry.related_slew)
        value = self.cold_margin(entry)
        run, record, release, clock = self.record(relaxed_entry, value)
        clock_ramp = self.bench.ramp(entry.related_slew, "rise")
        delays = {}
        for output in self.outputs:
            delay = self.clock_to_output(record, output, clock, clock_ramp)
            captured = self.level(output, 1 - self.forced)
            if delay is None or abs(record["final"][output.lower()] - captured) > 0.1 * self.bench.vdd:
                raise RunError(f"deck {run.name}: {output} does not capture at the relaxed offset "
                               f"{value * 1e12:.1f} ps")
            delays[output] = delay
        return delays

    def search(self, entry, guess=None):
        """Pass-fail and margin boundaries of one entry, sharing their runs."""
        floor = floor_for(entry.kind)
        relaxed = self.relaxed_delay(entry) if entry.kind == "recovery" else None
        name = f"{self.bench.cell} {entry.kind} {entry.constrained_slew * 1e9:g}/{entry.related_slew * 1e9:g}ns"

        pass_fail = Search(lambda value: self.outcome(entry, value, "pass_fail"), floor, f"{name} pass-fail")
        if guess is None:
            result = pass_fail.run(0.0, self.cold_margin(entry))
        else:
            result = pass_fail.run(guess, max(accuracy_bound(guess, floor), self.tau / 4))

        margin = Search(lambda value: self.outcome(entry, value, "margin", relaxed), floor, f"{name} margin")
        step = max(accuracy_bound(result.value, floor), self.tau / 4)
        failing, passing = margin.upward(result.failing, result.passing, step)
        margin_result = margin.bisect(failing, passing)

        pass_fail_values = {trial.value for trial in result.trials}
        margin_only = {trial.value for trial in margin_result.trials} - pass_fail_values
        # the outputs that fail at the failing end of a bracket are those whose own boundary lies inside it
        entry_record = {
            "pass_fail": result.value,
            "margin": margin_result.value,
            "bracket_pass_fail": [result.passing, result.failing],
            "bracket_margin": [margin_result.passing, margin_result.failing],
            "bound_pass_fail": pass_fail.trial(result.failing).detail["failed"],
            "bound_margin": margin.trial(margin_result.failing).detail["failed"],
            "runs_pass_fail": len(pass_fail_values),
            "runs_margin": len(margin_only) + (1 if relaxed is not None else 0),
        }
        if relaxed is not None:
            entry_record["relaxed_delay"] = relaxed
            entry_record["margin_delay"] = margin.trial(margin_result.value).detail.get("delay")
        else:
            entry_record["margin_excursion"] = margin.trial(margin_result.value).detail.get("excursion")
        return entry_record
