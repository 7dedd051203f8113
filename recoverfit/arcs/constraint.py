import math
from dataclasses import dataclass

from ..cell import CAPTURE, OPERATING_POINT, OTHER_HISTORY
from ..errors import RunError, SearchError, StimulusError
from ..search import Outcome, Search, accuracy_bound, floor_for, stop_width

SETTLE_TAU = 20
LEAD_TAU = 5
COLD_TAU = 8
PREPARE_TAU = 10

# Liberty's sign: recovery and setup are t(related) - t(constrained), removal and hold the reverse,
# so larger values pass for every kind
RELATED_LATER = ("recovery", "setup", "non_seq_setup")
CONSTRAINED_LATER = ("removal", "hold", "non_seq_hold")
KINDS = RELATED_LATER + CONSTRAINED_LATER

RELEASES = ("recovery", "removal", "non_seq_setup", "non_seq_hold")

# the move of a margin limit by which an entry's conditioning is judged, as a 1% change of its relaxed delay moves
# a pushout limit
LIMIT_STEP = 0.01

# the run-cost measures, all on unless the configuration's [cost] table says otherwise: predicted first brackets,
# the secant step on the pushout measure, trials to one ngspice process, side states pruned at a seeded corner
COST = {"predict": True, "secant": True, "trials": 3, "prune": True}


@dataclass(frozen=True)
class Prediction:
    """The first bracket of a search: its centre and half width, and the predicted distance from the pass-fail
    boundary up to the margin boundary (None where nothing predicts it)."""

    centre: float
    margin: float
    difference: float = None

    @classmethod
    def around(cls, value, floor, tau):
        """A bracket around a known value before any prediction has been measured: the accuracy bound at it or a
        quarter tau, whichever is wider."""
        return cls(value, max(accuracy_bound(value, floor), tau / 4))


@dataclass(frozen=True)
class Entry:
    """One table entry; `side` is the level that the scan enable's edge selects, for its own tables, and
    `start` the history before the constrained edge: a starting state of a release, or one of HISTORIES for a
    setup or hold entry."""

    kind: str
    constrained_slew: float
    related_slew: float
    edge: str = "rise"
    side: int = None
    start: str = CAPTURE


@dataclass
class Plan:
    waveforms: list
    constrained: float
    related: float
    start_state: int
    passed_state: int
    reference: float
    reference_ramp: float


def boundary_shift(passing, failing, at_passing, at_failing, limit):
    """The slope of a measure between the passing and the failing end of a bracket (its rise towards the failing
    end per unit of the value) and the move of the boundary for a move of the limit by LIMIT_STEP of itself,
    estimated from that slope. Where the failing end has no measure (the output did not switch there) the boundary
    lies at the edge of switching, and the estimate is zero with no slope."""
    if at_failing is None or at_passing is None:
        return None, 0.0
    slope = (at_failing - at_passing) / (passing - failing)
    if slope <= 0:
        raise SearchError(f"the measure does not rise towards the failing end: {at_passing:.4e} at {passing:.4e} s "
                          f"and {at_failing:.4e} at {failing:.4e} s")
    return slope, LIMIT_STEP * limit / slope


def history_text(entry):
    """The history of an entry in the names of its decks and searches: a release's starting state, and the other
    history of a setup or hold entry (the first is unnamed there)."""
    if entry.kind in RELEASES:
        return f" from {entry.start}"
    return f" from the {OTHER_HISTORY}" if entry.start == OTHER_HISTORY else ""


def needs_solving(estimate, value, floor):
    """An estimated move within half the accuracy bound of the value is checked by a search with the limit moved."""
    return estimate >= accuracy_bound(value, floor) / 2


def ill_conditioned(shift, value, floor):
    """A margin that moves by more than its accuracy bound for a 1% move of its limit."""
    return shift > accuracy_bound(value, floor)


class Sequential:
    """Deck pieces shared by the benches of one storage cell, judged on every output."""

    def __init__(self, bench, runner, cell, criteria, cost=None):
        self.bench = bench
        self.runner = runner
        self.cell = cell
        self.criteria = criteria
        self.cost = {**COST, **(cost or {})}
        self.clock = cell.clock
        self.outputs = cell.output_senses
        self.records = {}

    @property
    def tau(self):
        return self.bench.tau

    @property
    def latch(self):
        return self.cell.latch

    @property
    def related_edge(self):
        return self.cell.related_edge

    def level(self, output, state):
        return (state ^ self.outputs[output]) * self.bench.vdd

    def fast_slew(self):
        return self.bench.header["constraint_template"]["index_1"][0] * 1e-9

    def fast_ramp(self):
        return max(self.bench.ramp(self.fast_slew(), "rise"), self.bench.ramp(self.fast_slew(), "fall"))

    def nodes(self, *pins):
        return [output.lower() for output in self.outputs] + [pin.lower() for pin in pins]

    def loads(self):
        """The smallest load of the delay template on every output, because an output always drives one."""
        load = self.bench.header["delay_template"]["index_2"][0] * 1e-12
        return {output: load for output in self.outputs}

    def held(self, waveforms, levels=None):
        """The waveforms and every other input held at its quiet level, or at the level that `levels` gives it."""
        driven = {waveform.name for waveform in waveforms}
        quiet = self.cell.held_levels(driven)
        quiet.update({pin: level for pin, level in (levels or {}).items() if pin not in driven})
        return waveforms + [self.bench.waveform(pin, level) for pin, level in quiet.items()]

    def wrong(self, levels, state):
        """Outputs further than 10% of VDD from their level for a stored `state`."""
        return [output for output in self.outputs
                if abs(levels[output.lower()] - self.level(output, state)) > 0.1 * self.bench.vdd]

    def check_start(self, run, record, state, before):
        levels = record["marks"]["start"]
        wrong = self.wrong(levels, state)
        if wrong:
            shown = ", ".join(f"{output} at {levels[output.lower()]:.3f} V where the stored {state} gives "
                              f"{self.level(output, state):.3f} V" for output in wrong)
            raise StimulusError(f"deck {run.name}: starting state wrong before the {before}, {shown}")


class ConstraintBench(Sequential):
    """A constrained edge against the storing clock edge of a flip-flop or the closing gate edge of a latch:
    recovery and removal of an asynchronous pin (forced is the state it sets), setup and hold of a data pin
    (forced is None)."""

    # tau before the first edge under test: a lead, the store pulse and the preparation of the pins
    lead = LEAD_TAU + 3 * PREPARE_TAU

    def __init__(self, bench, runner, cell, criteria, pin, forced=None, mode=None, cost=None):
        super().__init__(bench, runner, cell, criteria, cost)
        self.pin = pin
        self.forced = forced
        self.mode = mode
        self.data = mode["data"] if mode else cell.data
        self.enable = cell.scan_enable

    @property
    def related_pin(self):
        return self.clock

    def scan_pins(self, edge):
        """The data pins that the scan enable selects before and after an edge in direction `edge`."""
        functional, scan = self.cell.data, self.cell.scan_data
        return (functional, scan) if edge == "rise" else (scan, functional)

    def criterion(self, entry):
        return self.cell.margin_criterion(entry.kind)

    def cold_margin(self, entry):
        return (COLD_TAU * self.tau + self.bench.ramp(entry.constrained_slew, entry.edge)
                + self.bench.ramp(entry.related_slew, self.related_edge))

    def times(self, entry, value):
        """50% times of the constrained and the related edge for a value in Liberty's sign."""
        constrained_ramp = self.bench.ramp(entry.constrained_slew, entry.edge)
        related_ramp = self.bench.ramp(entry.related_slew, self.related_edge)
        base = self.lead * self.tau + self.fast_ramp() + max(constrained_ramp, related_ramp)
        offset = value if entry.kind in RELATED_LATER else -value
        constrained = base + max(0.0, -offset)
        return constrained, constrained + offset, constrained_ramp, related_ramp

    def plan(self, entry, value):
        vdd = self.bench.vdd
        to = self.bench.edge
        fast = self.fast_slew()
        idle, active = self.cell.gate_levels
        constrained, related, constrained_ramp, related_ramp = self.times(entry, value)
        capture = LEAD_TAU * self.tau + self.fast_ramp()
        clock_low = capture + PREPARE_TAU * self.tau
        prepare = clock_low + PREPARE_TAU * self.tau

        # a fast pulse of the clock or gate stores the data first, unless a release starts from the operating point
        from_operating_point = self.forced is not None and entry.start == OPERATING_POINT
        clock = self.bench.waveform(self.clock, idle)
        if not from_operating_point:
            to(clock, capture, vdd * active, fast)
            to(clock, clock_low, vdd * idle, fast)
        if self.latch:
            to(clock, prepare + PREPARE_TAU * self.tau / 2, vdd * active, fast)
            to(clock, related, vdd * idle, entry.related_slew)
        else:
            to(clock, related, vdd * active, entry.related_slew)

        levels = dict(self.mode["levels"]) if self.mode else {}
        if self.forced is not None:
            # store the opposite of the forced state, assert the pin, then release it against the related edge;
            # the data pin of the other mode is held at the forced level, so that taking it would fail
            data = self.bench.waveform(self.data, 1 - self.forced)
            if from_operating_point:
                pin = self.bench.waveform(self.pin, 0)
            else:
                pin = self.bench.waveform(self.pin, 1)
                to(pin, prepare, 0, fast)
            to(pin, constrained, vdd, entry.constrained_slew)
            start = self.forced
            passed = 1 - self.forced if entry.kind == "recovery" else self.forced
            waveforms = [pin, clock, data]
            if self.mode:
                levels[self.mode["other"]] = self.forced
        else:
            # the scan enable's edge changes which data pin is taken, and `side` is the level of the one it selects
            selecting = self.pin == self.enable
            new = entry.side if selecting else int(entry.edge == "rise")
            taken, other = self.scan_pins(entry.edge) if selecting else (self.pin, self.mode and self.mode["other"])
            # a flip-flop's hold stores the new level first, so that taking the old one at the edge switches the
            # outputs; an open latch already shows the old level
            first = new if entry.kind == "hold" and not self.latch else 1 - new
            passed = new if entry.kind == "setup" else 1 - new
            # the other data pin, once prepared, holds the level that the enable's edge selects, or in a scan mode
            # the opposite of the level that a pass stores
            other_level = new if selecting else 1 - passed
            enable_before = 1 - int(entry.edge == "rise") if selecting else None
            waveforms = []
            if entry.start != OTHER_HISTORY:
                # the store taken through the pin under test, which then waits at its level before the edge
                data = self.bench.waveform(taken, first)
                if first == new:
                    to(data, prepare, vdd * (1 - new), fast)
                if other:
                    levels[other] = other_level
                if selecting:
                    enable = self.bench.waveform(self.pin, enable_before)
                    waveforms.append(enable)
            elif self.cell.scan:
                # the store taken through the other data pin, the enable selecting it until the preparation; the
                # pin under test waits at its level before the edge throughout
                data = self.bench.waveform(taken, 1 - new)
                stored = self.bench.waveform(other, first)
                if first != other_level:
                    to(stored, prepare, vdd * other_level, fast)
                selects_taken = enable_before if selecting else self.mode["levels"][self.enable]
                enable = self.bench.waveform(self.enable, 1 - selects_taken)
                to(enable, prepare, vdd * selects_taken, fast)
                waveforms += [enable, stored]
            elif self.latch:
                # the new level stored first and the old one back on the pin before the gate opens, so that the
                # latch held the other level before it opened
                data = self.bench.waveform(taken, 1 - first)
                to(data, prepare, vdd * first, fast)
            else:
                # the pin at the other level while the clock is high after the store pulse, so that the master
                # opens on it
                data = self.bench.waveform(taken, first)
                to(data, capture + PREPARE_TAU * self.tau / 2, vdd * (1 - first), fast)
                if 1 - first == new:
                    to(data, prepare, vdd * (1 - new), fast)
            if selecting:
                to(enable, constrained, vdd * int(entry.edge == "rise"), entry.constrained_slew)
                waveforms += [data, clock]
            else:
                to(data, constrained, vdd * new, entry.constrained_slew)
                waveforms = [data, clock, *waveforms]
            start = first
        # the output of an open latch follows the constrained edge itself, not the closing edge
        if self.latch:
            return Plan(self.held(waveforms, levels), constrained, related, start, passed, constrained,
                        constrained_ramp)
        return Plan(self.held(waveforms, levels), constrained, related, start, passed, related, related_ramp)

    def build(self, entry, value):
        plan = self.plan(entry, value)
        constrained_ramp = self.bench.ramp(entry.constrained_slew, entry.edge)
        related_ramp = self.bench.ramp(entry.related_slew, self.related_edge)
        start = min(plan.constrained - constrained_ramp / 2, plan.related - related_ramp / 2) - self.tau
        end = max(plan.constrained + constrained_ramp / 2, plan.related + related_ramp / 2)
        tstop = self.bench.stop(end + SETTLE_TAU * self.tau)
        probes = self.bench.probes(nodes=self.nodes(self.related_pin, self.pin), marks={"start": start},
                                   windows={"after": [start, tstop]})
        mode = f" when {self.mode['when']}" if self.mode else ""
        side = f" selecting {entry.side}" if entry.side is not None else ""
        start = history_text(entry)
        name = (f"{entry.kind} {entry.edge} {self.pin}-{self.related_pin}{mode}{side}{start} "
                f"{entry.constrained_slew * 1e9:g}/{entry.related_slew * 1e9:g}ns at {value * 1e12:.3f}ps")
        return self.bench.run(name, plan.waveforms, self.loads(), tstop, probes), plan

    def record(self, entry, value):
        key = (entry, value)
        if key not in self.records:
            run, plan = self.build(entry, value)
            record = self.runner.run(run)
            self.check_start(run, record, plan.start_state, self.before)
            self.records[key] = (run, plan, record)
        return self.records[key]

    @property
    def before(self):
        return "release" if self.forced is not None else "data edge"

    def prefetch(self, pairs):
        """Runs the (entry, value) pairs not yet run, as many trials to one ngspice process as the cost allows."""
        wanted = list(dict.fromkeys(pair for pair in pairs if pair not in self.records))
        if self.cost["trials"] < 2 or len(wanted) < 2:
            return
        built = [self.build(entry, value) for entry, value in wanted]
        records = self.runner.run_many([run for run, _ in built], self.cost["trials"])
        for pair, (run, plan), record in zip(wanted, built, records):
            self.check_start(run, record, plan.start_state, self.before)
            self.records[pair] = (run, plan, record)

    def output_delay(self, record, output, plan):
        edge = "rise" if self.level(output, plan.passed_state) > 0 else "fall"
        threshold = self.bench.header[f"output_threshold_pct_{edge}"]
        earliest = plan.reference - plan.reference_ramp / 2
        times = [t for t in record["crossings"][output.lower()][f"{edge}{threshold:g}"] if t >= earliest]
        return times[0] - plan.reference if times else None

    def outcome(self, entry, value, criterion, relaxed=None, scale=1.0):
        """Passes only when every output meets the criterion, its limit multiplied by `scale`; `failed` names
        those that do not."""
        run, plan, record = self.record(entry, value)
        vdd = self.bench.vdd
        detail = {"final": {}, "failed": []}
        # the pushout measure: the largest logarithm of an output delay over its limit, where every output switches
        measures = []
        for output in self.outputs:
            final = record["final"][output.lower()]
            detail["final"][output] = final
            passed = abs(final - self.level(output, plan.passed_state)) <= 0.1 * vdd
            if criterion == "margin" and passed and self.criterion(entry) == "glitch":
                start_level = self.level(output, plan.start_state)
                low, high = record["windows"]["after"][output.lower()]
                excursion = high - start_level if start_level == 0 else start_level - low
                detail.setdefault("excursion", {})[output] = excursion
                passed = excursion <= scale * self.criteria["glitch_pct"] / 100 * vdd
            elif criterion == "margin" and passed:
                delay = self.output_delay(record, output, plan)
                detail.setdefault("delay", {})[output] = delay
                limit = scale * relaxed[output] * (1 + self.criteria["pushout_pct"] / 100)
                passed = delay is not None and delay <= limit
                # the logarithm keeps the measure of a slow edge near the metastable boundary from swamping the
                # secant step, and has the same root
                measures.append(None if delay is None or delay <= 0 else math.log(delay / limit))
            elif criterion == "margin" and self.criterion(entry) == "pushout":
                measures.append(None)
            if not passed:
                detail["failed"].append(output)
        measure = max(measures) if measures and None not in measures else None
        return Outcome(value, not detail["failed"], detail, measure)

    def conditioning(self, entry, search, result, relaxed):
        """How far the margin boundary moves for a 1% move of the limit, estimated from the final bracket: for
        each output that fails at its failing end, the slope of its measure between the two ends (its delay, or
        its excursion from the level it held) and the limit's move over that slope; the largest of them."""
        passing, failing = search.trial(result.passing), search.trial(result.failing)
        glitch = self.criterion(entry) == "glitch"
        quantity = "excursion" if glitch else "delay"
        found = {"measure": quantity, "output": None, "slope": None, "estimate": 0.0}
        for output in failing.detail["failed"]:
            if glitch:
                limit = self.criteria["glitch_pct"] / 100 * self.bench.vdd
            else:
                limit = relaxed[output] * (1 + self.criteria["pushout_pct"] / 100)
            slope, estimate = boundary_shift(result.passing, result.failing,
                                             passing.detail.get(quantity, {}).get(output),
                                             failing.detail.get(quantity, {}).get(output), limit)
            if found["output"] is None or estimate > found["estimate"]:
                found.update(output=output, slope=slope, estimate=estimate)
        return found

    def relaxed_delay(self, entry):
        """Delay of every output at a value far on the passing side."""
        value = self.cold_margin(entry)
        run, plan, record = self.record(entry, value)
        delays = {}
        for output in self.outputs:
            delay = self.output_delay(record, output, plan)
            if delay is None or output in self.wrong(record["final"], plan.passed_state):
                raise RunError(f"deck {run.name}: {output} does not switch at the relaxed offset "
                               f"{value * 1e12:.1f} ps")
            delays[output] = delay
        return delays

    def name(self, entry):
        start = history_text(entry)
        return (f"{self.bench.cell} {entry.kind} {entry.edge} {self.pin}{start} "
                f"{entry.constrained_slew * 1e9:g}/{entry.related_slew * 1e9:g}ns")

    def pass_fail(self, entry, prediction=None, also=()):
        """The pass-fail search of one entry: a cold bracket around zero, or a trial at the prediction and one a
        predicted error beyond it. The first trials (both ends of a cold bracket) run in one ngspice process with
        the runs of `also`."""
        floor = floor_for(entry.kind)
        first = [prediction.centre] if prediction else [-self.cold_margin(entry), self.cold_margin(entry)]
        self.prefetch([(entry, value) for value in [*first, *also]])
        search = Search(lambda value: self.outcome(entry, value, "pass_fail"), floor, f"{self.name(entry)} pass-fail")
        if prediction is None:
            return search, search.run(0.0, self.cold_margin(entry))
        failing, passing = search.probe(prediction.centre, prediction.margin, widest=self.cold_margin(entry))
        return search, search.bisect(failing, passing)

    def search(self, entry, prediction=None):
        """Pass-fail and margin boundaries of one entry, sharing their runs."""
        floor = floor_for(entry.kind)
        pushout = self.criterion(entry) != "glitch"
        name = self.name(entry)
        pass_fail, result = self.pass_fail(entry, prediction, [self.cold_margin(entry)] if pushout else [])
        relaxed = self.relaxed_delay(entry) if pushout else None

        margin_search = Search(lambda value: self.outcome(entry, value, "margin", relaxed), floor, f"{name} margin")
        if margin_search.trial(result.value).passed:
            failing, passing = result.failing, result.value
        elif prediction is not None and prediction.difference is not None and prediction.difference > 0:
            # from a trial at the predicted margin, a fifth of the predicted distance from pass-fail a step, never
            # below the pass-fail result, whose failing end fails the margin criterion too
            centre = result.value + prediction.difference
            step = max(prediction.difference / 5, 2 * stop_width(centre, floor))
            failing, passing = margin_search.probe(centre, step, widest=self.cold_margin(entry), least=result.value)
        else:
            step = max(accuracy_bound(result.value, floor), self.tau / 4)
            failing, passing = margin_search.upward(result.failing, result.passing, step)
        if pushout and self.cost["secant"]:
            margin_result = margin_search.secant(failing, passing)
        else:
            margin_result = margin_search.bisect(failing, passing)

        conditioning = self.conditioning(entry, margin_search, margin_result, relaxed)
        moved_trials = []
        if needs_solving(conditioning["estimate"], margin_result.value, floor):
            # the slope of the last bracket can miss a curved measure, so the boundary is found again with the
            # limit moved, which gives the shift directly
            moved = Search(lambda value: self.outcome(entry, value, "margin", relaxed, 1 + LIMIT_STEP), floor,
                           f"{name} margin, limit moved {100 * LIMIT_STEP:g}%")
            if pushout and self.cost["secant"]:
                moved_result = moved.secant(result.failing, margin_result.value)
            else:
                moved_result = moved.bisect(result.failing, margin_result.value)
            conditioning["solved"] = margin_result.value - moved_result.value
            moved_trials = moved_result.trials
        shift = conditioning.get("solved", conditioning["estimate"])
        conditioning["ill_conditioned"] = ill_conditioned(shift, margin_result.value, floor)

        pass_fail_values = {trial.value for trial in result.trials}
        margin_only = {trial.value for trial in [*margin_result.trials, *moved_trials]} - pass_fail_values
        # the outputs that fail at the failing end of a bracket are those whose own boundary lies inside it
        entry_record = {
            "pass_fail": result.value,
            "margin": margin_result.value,
            "bracket_pass_fail": [result.passing, result.failing],
            "bracket_margin": [margin_result.passing, margin_result.failing],
            "bound_pass_fail": pass_fail.trial(result.failing).detail["failed"],
            "bound_margin": margin_search.trial(margin_result.failing).detail["failed"],
            "runs_pass_fail": len(pass_fail_values),
            "runs_margin": len(margin_only) + (1 if relaxed is not None else 0),
            "conditioning": conditioning,
        }
        if relaxed is not None:
            entry_record["relaxed_delay"] = relaxed
            entry_record["margin_delay"] = margin_search.trial(margin_result.value).detail.get("delay")
        else:
            entry_record["margin_excursion"] = margin_search.trial(margin_result.value).detail.get("excursion")
        return entry_record

    def passes_at(self, entry, values):
        """One run of each criterion at the values that another side state set (pass-fail and margin), all in one
        ngspice process with the relaxed run; whether both pass, and the runs taken."""
        pushout = self.criterion(entry) != "glitch"
        self.prefetch([(entry, values["pass_fail"]), (entry, values["margin"])]
                      + ([(entry, self.cold_margin(entry))] if pushout else []))
        relaxed = self.relaxed_delay(entry) if pushout else None
        passed = (self.outcome(entry, values["pass_fail"], "pass_fail").passed
                  and self.outcome(entry, values["margin"], "margin", relaxed).passed)
        runs = len({values["pass_fail"], values["margin"]}) + (1 if pushout else 0)
        return passed, runs


class NonSeqBench(ConstraintBench):
    """Release of the preset pin against the release of the clear pin, from both asserted, with the clock idle:
    the pin released last decides the stored state, and an entry passes when every output ends as that pin
    sets it (the clear state for non_seq_setup, the preset state for non_seq_hold)."""

    def __init__(self, bench, runner, cell, criteria, cost=None):
        super().__init__(bench, runner, cell, criteria, cell.preset, forced=1, cost=cost)
        self.clear = cell.clear

    @property
    def related_pin(self):
        return self.clear

    @property
    def related_edge(self):
        return "rise"

    def plan(self, entry, value):
        vdd = self.bench.vdd
        to = self.bench.edge
        fast = self.fast_slew()
        idle, active = self.cell.gate_levels
        constrained, related, constrained_ramp, related_ramp = self.times(entry, value)
        capture = LEAD_TAU * self.tau + self.fast_ramp()
        clock_low = capture + PREPARE_TAU * self.tau
        prepare = clock_low + PREPARE_TAU * self.tau
        both = self.cell.both_asserted()

        # both pins asserted from time zero, or after a clock pulse has stored the other state
        if entry.start == OPERATING_POINT:
            preset = self.bench.waveform(self.pin, 0)
            clear = self.bench.waveform(self.clear, 0)
            waveforms = [preset, clear]
        else:
            clock = self.bench.waveform(self.clock, idle)
            to(clock, capture, vdd * active, fast)
            to(clock, clock_low, vdd * idle, fast)
            data = self.bench.waveform(self.data, 1 - both)
            preset = self.bench.waveform(self.pin, 1)
            clear = self.bench.waveform(self.clear, 1)
            to(preset, prepare, 0, fast)
            to(clear, prepare, 0, fast)
            waveforms = [preset, clear, clock, data]
        to(preset, constrained, vdd, entry.constrained_slew)
        to(clear, related, vdd, entry.related_slew)
        passed = 0 if entry.kind == "non_seq_setup" else 1
        return Plan(self.held(waveforms), constrained, related, both, passed, related, related_ramp)

    def search(self, entry, prediction=None):
        pass_fail, result = self.pass_fail(entry, prediction)
        bound = pass_fail.trial(result.failing).detail["failed"]
        runs = len({trial.value for trial in result.trials})
        # pass-fail is the only criterion, so the margin columns repeat it
        return {"pass_fail": result.value, "margin": result.value,
                "bracket_pass_fail": [result.passing, result.failing], "bracket_margin": [result.passing, result.failing],
                "bound_pass_fail": bound, "bound_margin": bound, "runs_pass_fail": runs, "runs_margin": 0}

    def passes_at(self, entry, values):
        passed = self.outcome(entry, values["pass_fail"], "pass_fail").passed
        return passed, 1
