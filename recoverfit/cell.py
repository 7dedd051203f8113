from dataclasses import dataclass, field

from .errors import StimulusError

# starting states of a release: asserted from time zero with no clock pulse before it, or asserted after a
# capture of the other state
OPERATING_POINT = "operating point"
CAPTURE = "capture"
STARTS = (OPERATING_POINT, CAPTURE)

# histories of a setup or hold entry: the store pulse as the bench gives it (CAPTURE), and the other history, in
# which the latch that the related edge closes held the other level before it opened (a latch), a flip-flop's
# master opened on the other level, or a scan flip-flop took its store through the other data pin
OTHER_HISTORY = "other history"
HISTORIES = (CAPTURE, OTHER_HISTORY)


@dataclass(frozen=True)
class Cell:
    """One storage cell of configs/cells.toml: the roles of its pins and what follows from them. `data` is the
    functional data pin, `data_pins` every pin of the configuration's data list."""

    name: str
    kind: str
    clock: str
    edge: str
    data: str
    data_pins: tuple
    clear: str
    preset: str
    scan_enable: str
    scan_data: str
    inputs: tuple
    outputs: tuple
    storage: dict
    functions: dict
    config: dict = field(repr=False)

    @classmethod
    def from_config(cls, name, config):
        scan = config.get("scan") or {}
        return cls(name=name, kind=config["kind"], clock=config["clock"], edge=config["edge"], data=config["data"][0],
                   data_pins=tuple(config["data"]), clear=config.get("clear"), preset=config.get("preset"),
                   scan_enable=scan.get("enable"), scan_data=scan.get("data"), inputs=tuple(config["inputs"]),
                   outputs=tuple(config["outputs"]), storage=config["storage"], functions=config["functions"],
                   config=config)

    @property
    def latch(self):
        return self.kind == "latch"

    @property
    def scan(self):
        return self.scan_enable is not None

    @property
    def storage_variables(self):
        return tuple(self.storage["variables"])

    @property
    def output_senses(self):
        """Each output and whether it carries the inverted state."""
        inverted = self.storage_variables[1]
        return {output: self.functions[output] == inverted for output in self.outputs}

    @property
    def gate_levels(self):
        """Idle and active level of the clock or gate: a flip-flop's clock idles low and stores on its rise, a
        latch's gate idles closed and is transparent at its active level."""
        active = 0 if self.edge in ("falling", "low") else 1
        return 1 - active, active

    @property
    def related_edge(self):
        """Direction of the edge that the constraints are related to: a flip-flop's storing edge, a latch's
        closing edge."""
        idle, active = self.gate_levels
        towards = idle if self.latch else active
        return "rise" if towards == 1 else "fall"

    @property
    def timing_word(self):
        return "rising" if self.related_edge == "rise" else "falling"

    @property
    def asynchronous(self):
        """The clear and preset pins that the cell has, each with the state it forces."""
        return {pin: forced for pin, forced in ((self.clear, 0), (self.preset, 1)) if pin}

    @property
    def scan_modes(self):
        """The scan modes, each with its when condition, sdf_cond, the level of the scan enable and the data pin
        that it selects; a cell without scan has the one mode None."""
        if not self.scan:
            return [None]
        enable, functional = self.scan_enable, self.data
        return [{"when": f"!{enable}", "sdf_cond": f"{enable} == 1'b0", "levels": {enable: 0}, "data": functional,
                 "other": self.scan_data},
                {"when": enable, "sdf_cond": f"{enable} == 1'b1", "levels": {enable: 1}, "data": self.scan_data,
                 "other": functional}]

    # side states
    @property
    def release_starts(self):
        return STARTS

    def data_histories(self, pin, edge, mode=None):
        """The names of the two histories of a setup or hold table of `pin` (its edge `edge`, in scan mode
        `mode`), in the order of HISTORIES."""
        if self.latch:
            return ["old level stored", "new level stored"]
        if not self.scan:
            return ["master opened on the stored level", "master opened on the other level"]
        if pin == self.scan_enable:
            before, after = (self.data, self.scan_data) if edge == "rise" else (self.scan_data, self.data)
            return [f"stored through {before}", f"stored through {after}"]
        return [f"stored through {mode['data']}", f"stored through {mode['other']}"]

    @property
    def selected_levels(self):
        """The levels of the data pin that an edge of the scan enable selects."""
        return (0, 1) if self.scan else ()

    @property
    def pulse_clock_levels(self):
        """The clock levels of an asynchronous pulse: a latch's gate closed, a flip-flop's clock low and high."""
        return (self.gate_levels[0],) if self.latch else (0, 1)

    def held_levels(self, driven):
        """Quiet levels of the inputs a bench does not drive: asynchronous pins inactive, the clock or gate idle,
        data low."""
        levels = {}
        for pin in self.inputs:
            if pin in driven:
                continue
            if pin in (self.clear, self.preset):
                levels[pin] = 1
            elif pin == self.clock:
                levels[pin] = self.gate_levels[0]
            else:
                levels[pin] = 0
        return levels

    def margin_criterion(self, kind):
        """The margin criterion of a kind: the glitch limit where the passing output holds its level (removal, and
        hold of a latch, whose output already follows the old data), pass-fail alone for the release of both
        asynchronous pins, else the pushout limit."""
        if kind.startswith("non_seq"):
            return "pass_fail"
        if kind == "removal" or (self.latch and kind == "hold"):
            return "glitch"
        return "pushout"

    def both_asserted(self):
        """The stored state with clear and preset both asserted, as the storage group's clear_preset_var1 and
        clear_preset_var2 give it."""
        levels = (self.storage.get("clear_preset_var1"), self.storage.get("clear_preset_var2"))
        if levels == ("H", "L"):
            return 1
        if levels == ("L", "H"):
            return 0
        raise StimulusError(f"clear_preset_var1 and clear_preset_var2 of {', '.join(map(str, levels))} are not one "
                            f"stored state")
