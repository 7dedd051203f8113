from dataclasses import dataclass

from ..search import Outcome, Search, accuracy_bound, floor_for
from .constraint import LEAD_TAU, PREPARE_TAU, SETTLE_TAU, Sequential

COLD_TAU = 1


@dataclass(frozen=True)
class Pulse:
    """A pulse on `pin` to the level `sense` ("high" or "low"), from a stored `state`; an asynchronous pin's
    pulse is taken with the clock held at `clock_level`."""

    pin: str
    sense: str
    slew: float
    state: int
    clock_level: int = 0


class PulseBench(Sequential):
    """Minimum pulse width by the flat top of a full-swing trapezoid, searched from zero upwards."""

    def edges(self, pulse):
        first, second = ("rise", "fall") if pulse.sense == "high" else ("fall", "rise")
        return self.bench.ramp(pulse.slew, first), self.bench.ramp(pulse.slew, second)

    def least(self, pulse):
        """The 50% width of a pulse with no flat top."""
        first, second = self.edges(pulse)
        return (first + second) / 2

    def forced(self, pulse):
        return 1 if pulse.pin == self.cell.preset else 0

    def passed_state(self, pulse):
        if pulse.pin == self.clock:
            return 1 - pulse.state
        return self.forced(pulse)

    def build(self, pulse, width):
        vdd = self.bench.vdd
        to = self.bench.edge
        fast = self.fast_slew()
        idle, active = self.cell.gate_levels
        first_ramp, second_ramp = self.edges(pulse)
        capture = LEAD_TAU * self.tau + self.fast_ramp()
        clock_low = capture + PREPARE_TAU * self.tau
        prepare = clock_low + PREPARE_TAU * self.tau
        start = prepare + PREPARE_TAU * self.tau + self.fast_ramp()
        rise = start + self.tau + first_ramp / 2
        data_pin = self.cell.data

        # store the side state with the clock or gate, then move the data to the other level
        clock = self.bench.waveform(self.clock, idle)
        to(clock, capture, vdd * active, fast)
        data = self.bench.waveform(data_pin, pulse.state)
        target = 1 if pulse.sense == "high" else 0
        if pulse.pin == self.clock:
            # a pulse to the active level starts from idle, one to the idle level from active
            if target == active:
                to(clock, clock_low, vdd * idle, fast)
            to(data, prepare, vdd * (1 - pulse.state), fast)
            pulsed = clock
        else:
            if pulse.clock_level == idle:
                to(clock, clock_low, vdd * idle, fast)
            pulsed = self.bench.waveform(pulse.pin, 1)
        rest = pulsed.level
        to(pulsed, rise, vdd * target, pulse.slew)
        to(pulsed, rise + width, rest, pulse.slew)

        tstop = self.bench.stop(rise + width + second_ramp / 2 + SETTLE_TAU * self.tau)
        waveforms = self.held(list({waveform.name: waveform for waveform in (clock, data, pulsed)}.values()))
        probes = self.bench.probes(nodes=self.nodes(self.clock, pulse.pin), marks={"start": start})
        clock_text = f" {self.clock} {'high' if pulse.clock_level else 'low'}" if pulse.pin != self.clock else ""
        name = (f"pulse {pulse.sense} {pulse.pin} {pulse.slew * 1e9:g}ns from {pulse.state}{clock_text} "
                f"at {width * 1e12:.3f}ps")
        return self.bench.run(name, waveforms, self.loads(), tstop, probes)

    def outcome(self, pulse, width):
        key = (pulse, width)
        if key not in self.records:
            run = self.build(pulse, width)
            record = self.runner.run(run)
            self.check_start(run, record, pulse.state, "pulse")
            self.records[key] = record
        failed = self.wrong(self.records[key]["final"], self.passed_state(pulse))
        return Outcome(width, not failed, {"failed": failed})

    def search(self, pulse, guess=None):
        """The least 50% width at which the stored state changes; a pulse with no flat top is slew-limited."""
        floor = floor_for("min_pulse_width")
        least = self.least(pulse)
        name = f"{self.bench.cell} pulse {pulse.sense} {pulse.pin} {pulse.slew * 1e9:g}ns from {pulse.state}"
        search = Search(lambda width: self.outcome(pulse, width), floor, name)
        if search.trial(least).passed:
            return {"width": least, "slew_limited": True, "bracket": [least, None], "runs": 1}
        start = guess if guess is not None and guess > least else least + COLD_TAU * self.tau
        failing, passing = search.upward(least, start, max(accuracy_bound(start, floor), self.tau / 4))
        result = search.bisect(failing, passing)
        return {"width": result.value, "slew_limited": False, "bracket": [result.passing, result.failing],
                "runs": len(search.trials)}
