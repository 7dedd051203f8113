from ..errors import RunError

SETTLE_TAU = 20
LEAD_TAU = 5
LOAD_SCALE = 0.045e-12


def worst(values):
    """The slowest of several side states: the largest delay or transition."""
    if not values:
        raise ValueError("no side state to pick from")
    return max(values)


class ClockedBench:
    """Clock-to-output and asynchronous-to-output edges of a flip-flop with a clear pin, in the scan mode `mode`
    where the cell has scan."""

    def __init__(self, bench, runner, cell, mode=None):
        self.bench = bench
        self.runner = runner
        self.cell = cell
        self.clock = cell.clock
        self.data = mode["data"] if mode else cell.data
        self.clear = cell.clear
        self.outputs = [output.lower() for output in cell.outputs]
        self.inverted = {output.lower(): inverted for output, inverted in cell.output_senses.items()}
        self.preset = cell.preset
        self.held = cell.held_levels({self.clock, self.data, self.clear, self.preset})
        self.held.update(mode["levels"] if mode else {})
        self.mode = f" when {mode['when']}" if mode else ""

    def spacing(self, slew, load):
        tau = self.bench.tau
        return self.longest_ramp(slew) + SETTLE_TAU * tau + 3 * tau * (1 + load / LOAD_SCALE)

    def longest_ramp(self, slew):
        return max(self.bench.ramp(slew, "rise"), self.bench.ramp(slew, "fall"))

    def timeline(self, slew, load, count):
        """The longest ramp, the spacing of the edges and the 50% times of `count` edges."""
        ramp = self.longest_ramp(slew)
        step = self.spacing(slew, load)
        return ramp, step, [LEAD_TAU * self.bench.tau + ramp + step * k for k in range(count)]

    def build(self, slew, load, output):
        """One run with every edge this output needs, loaded on `output` alone."""
        vdd = self.bench.vdd
        data_slew = self.bench.header["delay_template"]["index_1"][0] * 1e-9
        ramp, step, edge = self.timeline(slew, load, 18 if self.preset else 13)

        clear = self.bench.waveform(self.clear, 0)
        clock = self.bench.waveform(self.clock, 0)
        data = self.bench.waveform(self.data, 1)
        to = self.bench.edge

        to(clear, edge[0], vdd, slew)
        to(clock, edge[1], vdd, slew)
        to(data, edge[1] + step / 2, 0, data_slew)
        to(clock, edge[2], 0, slew)
        to(clock, edge[3], vdd, slew)
        to(data, edge[3] + step / 2, vdd, data_slew)
        to(clock, edge[4], 0, slew)
        to(clock, edge[5], vdd, slew)
        to(clear, edge[6], 0, slew)
        to(clear, edge[7], vdd, slew)
        to(clock, edge[8], 0, slew)
        to(clock, edge[9], vdd, slew)
        to(clock, edge[10], 0, slew)
        to(clear, edge[11], 0, slew)

        # each event with the direction of the stored state it gives
        events = {
            "clock_rise_q_rise": (edge[1], "rise"),
            "clock_rise_q_fall": (edge[3], "fall"),
            "clear_clock_high": (edge[6], "fall"),
            "clear_clock_low": (edge[11], "fall"),
        }
        waveforms = [clear, clock, data]
        nodes = [*self.outputs, self.clock.lower(), self.clear.lower()]
        if self.preset:
            # the preset with the clock low, then with the clock high after storing a 0
            preset = self.bench.waveform(self.preset, 1)
            to(clear, edge[12], vdd, slew)
            to(preset, edge[13], 0, slew)
            to(preset, edge[14], vdd, slew)
            to(data, edge[14] + step / 2, 0, data_slew)
            to(clock, edge[15], vdd, slew)
            to(preset, edge[16], 0, slew)
            events.update({"preset_clock_low": (edge[13], "rise"), "preset_clock_high": (edge[16], "rise")})
            waveforms.append(preset)
            nodes.append(self.preset.lower())
        tstop = self.bench.stop(edge[-1])

        waveforms += [self.bench.waveform(pin, level) for pin, level in self.held.items()]
        probes = self.bench.probes(nodes=nodes)
        name = f"edges {output.upper()} {slew * 1e9:g}ns {load * 1e12:g}pF{self.mode}"
        run = self.bench.run(name, waveforms, {output: load}, tstop, probes)
        return run, events, edge, ramp

    def transition(self, run, record, output, start, stop, direction):
        """Output threshold time and library transition of the output's first edge in a window."""
        crossings = record["crossings"][output]
        header = self.bench.header
        levels = {
            "mid": header[f"output_threshold_pct_{direction}"],
            "low": header[f"slew_lower_threshold_pct_{direction}"],
            "high": header[f"slew_upper_threshold_pct_{direction}"],
        }
        found = {}
        for key, level in levels.items():
            times = [t for t in crossings[f"{direction}{level:g}"] if start <= t <= stop]
            if not times:
                raise RunError(f"deck {run.name}: no {level:g}% {direction} of {output.upper()} "
                               f"between {start:.4e} and {stop:.4e} s")
            found[key] = times[0]
        # rising: lower threshold first, falling: upper threshold first
        first, last = (found["low"], found["high"]) if direction == "rise" else (found["high"], found["low"])
        return found["mid"], self.bench.transition(first, last)

    def measure(self, slew, load, output):
        run, events, edge, ramp = self.build(slew, load, output)
        record = self.runner.run(run)
        output = output.lower()
        flip = {"rise": "fall", "fall": "rise"}
        results = {}
        for event, (t50, state) in events.items():
            index = edge.index(t50)
            window = (t50 - ramp / 2, edge[index + 1] - ramp / 2)
            direction = flip[state] if self.inverted[output] else state
            crossing, transition = self.transition(run, record, output, *window, direction)
            results[event] = {"delay": crossing - t50, "transition": transition, "direction": direction}
        return results


class LatchBench(ClockedBench):
    """Gate-to-output on the opening edge, data-to-output through the open latch and clear edges of a latch."""

    def __init__(self, bench, runner, cell):
        super().__init__(bench, runner, cell)
        self.active = cell.gate_levels[1]

    def build(self, slew, load, output):
        vdd = self.bench.vdd
        data_slew = self.bench.header["delay_template"]["index_1"][0] * 1e-9
        ramp, step, edge = self.timeline(slew, load, 14)
        opened, closed = vdd * self.active, vdd * (1 - self.active)

        clear = self.bench.waveform(self.clear, 0)
        gate = self.bench.waveform(self.clock, 1 - self.active)
        data = self.bench.waveform(self.data, 1)
        to = self.bench.edge

        to(clear, edge[0], vdd, slew)
        to(gate, edge[1], opened, slew)
        to(gate, edge[2], closed, slew)
        to(data, edge[2] + step / 2, 0, data_slew)
        to(gate, edge[3], opened, slew)
        to(data, edge[4], vdd, slew)
        to(data, edge[5], 0, slew)
        to(data, edge[6], vdd, slew)
        to(gate, edge[7], closed, slew)
        to(clear, edge[8], 0, slew)
        to(clear, edge[9], vdd, slew)
        to(gate, edge[10], opened, slew)
        to(clear, edge[11], 0, slew)
        to(clear, edge[12], vdd, slew)
        tstop = self.bench.stop(edge[13])

        events = {
            "gate_open_q_rise": (edge[1], "rise"),
            "gate_open_q_fall": (edge[3], "fall"),
            "data_q_rise": (edge[4], "rise"),
            "data_q_fall": (edge[5], "fall"),
            "clear_gate_closed": (edge[8], "fall"),
            "clear_gate_open": (edge[11], "fall"),
            "release_gate_open": (edge[12], "rise"),
        }
        probes = self.bench.probes(nodes=[*self.outputs, self.clock.lower(), self.clear.lower(), self.data.lower()])
        name = f"edges {output.upper()} {slew * 1e9:g}ns {load * 1e12:g}pF"
        run = self.bench.run(name, [clear, gate, data], {output: load}, tstop, probes)
        return run, events, edge, ramp


def edge_events(cell):
    """The events of each output timing group, by timing type; the slowest event of a group is written."""
    if cell.latch:
        opening = "rising_edge" if cell.edge == "high" else "falling_edge"
        return {opening: ("gate_open_q_rise", "gate_open_q_fall"), "combinational": ("data_q_rise", "data_q_fall"),
                "clear": ("clear_gate_closed", "clear_gate_open"), "release": ("release_gate_open",)}
    events = {"rising_edge": ("clock_rise_q_rise", "clock_rise_q_fall"), "clear": ("clear_clock_high", "clear_clock_low")}
    if cell.preset:
        events["preset"] = ("preset_clock_high", "preset_clock_low")
    return events
