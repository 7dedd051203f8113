from dataclasses import dataclass, field

from .errors import StimulusError

TOUCH = 1e-18
# a printed interval may be off by this share of its length at most
PRINTED_SHARE = 0.01


def full_ramp(slew, lower_pct=20.0, upper_pct=80.0, derate=1.0):
    """Full 0-100% duration of a straight ramp whose lower-upper slew is `slew`."""
    return slew * derate / ((upper_pct - lower_pct) / 100.0)


@dataclass
class Waveform:
    """Piecewise-linear voltage of one pin, built edge by edge."""

    name: str
    level: float
    points: list = field(default_factory=list)

    def __post_init__(self):
        self.points = [(0.0, self.level)]

    def ramp(self, t50, target, duration):
        # straight ramp centred on its 50% crossing
        if duration <= 0:
            raise StimulusError(f"{self.name}: edge at {t50:.4e} s has a ramp of {duration:.4e} s")
        start = t50 - duration / 2
        end = t50 + duration / 2
        last_time = self.points[-1][0]
        # edges that meet end to end may differ by a rounding
        if start < last_time - TOUCH:
            raise StimulusError(
                f"{self.name}: edge at {t50:.4e} s starts at {start:.4e} s, "
                f"before the previous point at {last_time:.4e} s")
        if start > last_time + TOUCH:
            self.points.append((start, self.level))
        self.points.append((end, target))
        self.level = target
        return self

    def pulse(self, t50_first, width, target, duration):
        """Trapezoid whose 50% width is `width`, returning to the present level."""
        rest = self.level
        self.ramp(t50_first, target, duration)
        self.ramp(t50_first + width, rest, duration)
        return self

    def spice(self):
        pairs = " ".join(f"{t} {v:.6g}" for t, v in zip(printed_times([t for t, _ in self.points]), self.levels()))
        return f"v{self.name.lower()} {self.name.lower()} 0 pwl({pairs})"

    def levels(self):
        return [level for _, level in self.points]

    def last_time(self):
        return self.points[-1][0]


def printed_times(times):
    """Times in the fewest digits, seven at least, that keep every interval within a hundredth of its length,
    because a fast edge late in a long run would otherwise vanish in the rounding."""
    for digits in range(6, 17):
        printed = [f"{t:.{digits}e}" for t in times]
        values = [float(text) for text in printed]
        if all(abs((b - a) - (d - c)) <= PRINTED_SHARE * (d - c)
               for a, b, c, d in zip(values, values[1:], times, times[1:])):
            return printed
    return [repr(float(t)) for t in times]
