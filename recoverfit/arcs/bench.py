from dataclasses import dataclass

from ..spice import Probes, Run, deck_template
from ..stimulus import Waveform, full_ramp


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    section: str
    vdd: float
    temp: float


class Bench:
    """Deck builder for one cell at one corner."""

    def __init__(self, kit, header, cell, ports, corner, options, tau=None):
        self.kit = kit
        self.header = header
        self.cell = cell
        self.ports = ports
        self.corner = corner
        self.options = options
        self.tau = tau
        self.vdd = corner.vdd

    # thresholds
    def level(self, name, edge):
        return self.vdd * self.header[f"{name}_threshold_pct_{edge}"] / 100

    def ramp(self, slew, edge):
        """Full ramp of an input edge whose library slew is `slew`, by the thresholds of its direction."""
        return full_ramp(slew, self.header[f"slew_lower_threshold_pct_{edge}"],
                         self.header[f"slew_upper_threshold_pct_{edge}"],
                         self.header["slew_derate_from_library"])

    def edge(self, waveform, t50, target, slew):
        direction = "rise" if target > waveform.level else "fall"
        return waveform.ramp(t50, target, self.ramp(slew, direction))

    def transition(self, first, last):
        """Library transition of an edge from its slew-threshold crossings."""
        return (last - first) / self.header["slew_derate_from_library"]

    def levels(self):
        names = [f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
                 for edge in ("rise", "fall")]
        return sorted({self.header[name] for name in names})

    def waveform(self, pin, level):
        return Waveform(pin, self.vdd if level else 0.0)

    def probes(self, nodes=None, currents=(), marks=None, windows=None):
        return Probes(vdd=self.vdd, nodes=[n.lower() for n in (nodes or self.ports)], currents=list(currents),
                      marks=dict(marks or {}), windows=dict(windows or {}), levels=self.levels())

    def dut(self):
        nodes = " ".join(port.lower() for port in self.ports)
        return f"xdut {nodes} {self.cell}"

    def deck(self, title, waveforms, loads, tstop, tmax=None, dut=None, extra_saves=()):
        sources = "\n".join(waveform.spice() for waveform in waveforms)
        load_lines = "\n".join(f"cload_{node.lower()} {node.lower()} 0 {value:.6g}" for node, value in loads.items())
        signals = [port.lower() for port in self.ports if port not in ("VDD", "VSS")]
        saves = " ".join([f"v({node})" for node in signals] + list(extra_saves))
        if tmax is None:
            tmax = tstop / 200
        return deck_template("transient").substitute(
            title=title,
            corner_lib=self.kit.corner_lib,
            corner_section=self.corner.section,
            netlist=f"../../netlist/{self.cell}.sp",
            temp=f"{self.corner.temp:g}",
            options=self.options,
            vdd=f"{self.vdd:g}",
            sources=sources,
            dut=dut if dut is not None else self.dut(),
            loads=load_lines,
            saves=saves,
            tstep=f"{tmax / 10:.4e}",
            tstop=f"{tstop:.6e}",
            tmax=f"{tmax:.4e}",
        )

    @staticmethod
    def stop(tstop):
        """tstop as the deck prints it, so windows never end past the trace."""
        return float(f"{tstop:.6e}")

    def run(self, name, waveforms, loads, tstop, probes, tmax=None, dut=None):
        tstop = self.stop(tstop)
        extra = [f"i({source})" for source in probes.currents]
        deck = self.deck(name, waveforms, loads, tstop, tmax=tmax, dut=dut, extra_saves=extra)
        return Run(name=f"{self.cell} {self.corner.name} {name}", deck=deck, probes=probes, tstop=tstop)
