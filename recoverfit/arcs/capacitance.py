SETTLE_TAU = 10
LEAD_TAU = 5


class CapacitanceBench:
    """Rise and fall capacitance of an input pin by charge over swing."""

    def __init__(self, bench, runner, cell, states):
        self.bench = bench
        self.runner = runner
        self.cell = cell
        self.states = states
        self.reset = cell.clear

    def build(self, pin, slew, dut=None):
        vdd = self.bench.vdd
        tau = self.bench.tau
        ramp = max(self.bench.ramp(slew, "rise"), self.bench.ramp(slew, "fall"))
        step = ramp + SETTLE_TAU * tau
        start = LEAD_TAU * tau + ramp
        waveforms = [self.bench.waveform(other, level) for other, level in self.states[pin].items()]
        # the reset pin is asserted at the start to set the state, then released
        if self.reset and self.reset != pin:
            waveforms.append(self.bench.edge(self.bench.waveform(self.reset, 0), start, vdd, slew))
            start += step
        held = self.cell.held_levels({pin, self.reset, *self.states[pin]})
        waveforms += [self.bench.waveform(other, level) for other, level in held.items()]
        driven = self.bench.waveform(pin, 0)
        waveforms.append(driven)
        rise, fall = start + step, start + 2 * step
        self.bench.edge(driven, rise, vdd, slew)
        self.bench.edge(driven, fall, 0, slew)
        tstop = self.bench.stop(fall + step)
        windows = {
            "rise": (rise - ramp / 2, rise - ramp / 2 + step * 0.95),
            "fall": (fall - ramp / 2, fall - ramp / 2 + step * 0.95),
        }
        probes = self.bench.probes(nodes=[pin.lower()], currents=[f"v{pin.lower()}"], windows=windows)
        return self.bench.run(f"capacitance {pin} {slew * 1e9:g}ns", waveforms, {}, tstop, probes, dut=dut)

    def measure(self, pin, slew, dut=None):
        record = self.runner.run(self.build(pin, slew, dut=dut))
        vdd = self.bench.vdd
        source = f"v{pin.lower()}"
        # a source's current is positive into its plus node, so charging the pin reads negative
        return {
            "rise": -record["windows"]["rise"][f"charge:{source}"] / vdd,
            "fall": record["windows"]["fall"][f"charge:{source}"] / vdd,
        }
