from itertools import product
from typing import NamedTuple

from ..logic import LogicError, evaluate, names, sensitised
from ..spec import SpecError
from ..stimulus import StimulusError
from .deck import Event, Trial
from .layout import Layout
from .sides import SideStateError, allowed


# STATES FROM THE FUNCTION

def active_rising(description):
    """True when [ff] clocked_on captures on the rise of the clock and False on its fall. clocked_on names the
    clock alone, as itself or negated ("!CLK_N", "CLK_N'")."""
    clock, clocked_on = description["clock"], description["ff"]["clocked_on"]
    try:
        if names(clocked_on) != {clock}:
            raise LogicError(f"clocked_on {clocked_on!r} must name the clock {clock} alone")
        high, low = (evaluate(clocked_on, {clock: level}) for level in (True, False))
    except LogicError as error:
        raise SpecError(f"{description['path']} [ff]: {error}") from None
    if high == low:
        raise SpecError(f"{description['path']} [ff]: clocked_on {clocked_on!r} is {int(high)} at either level of "
                        f"{clock}, so it names no clock edge")
    return high


def clocked_function(description):
    """The state after an active clock edge, with an asserted clear taking it low."""
    ff = description["ff"]
    if ff.get("preset") is not None:
        raise SpecError(f"{description['path']} [ff]: the flip-flop testbench has no preset stimulus")
    expression = f"({ff['next_state']})"
    if ff.get("clear") is not None:
        expression += f"&!({ff['clear']})"
    return expression


def clocked_states(description, moved, when, where):
    """Levels of the inputs other than the clock and `moved` at which the next state depends on `moved`, each as
    a dict, kept where `when` holds. Where the dependence holds at one stored value only, the state sets the stored
    value too, under the name of the ff's first state variable."""
    stored = description["ff"]["state"][0]
    expression = clocked_function(description)
    others = [pin for pin in description["inputs"] if pin not in (description["clock"], moved)]
    reads_state = stored in names(expression)
    found = sensitised(expression, moved, others + [stored] if reads_state else others)
    merged = {}
    for state in found:
        levels = {pin: state[pin] for pin in others}
        merged.setdefault(tuple(levels.values()), (levels, []))[1].append(state.get(stored))
    states = []
    for levels, values in merged.values():
        if allowed(when, levels, where):
            states.append(dict(levels, **{stored: values[0]}) if reads_state and len(values) == 1 else levels)
    return states


def clear_states(description, arc, where):
    """Every level of the other inputs at which the clear follows the related pin, with the state stored high."""
    ff, related = description["ff"], arc["related_pin"]
    others = [pin for pin in description["inputs"] if pin != related]
    states = []
    for levels in product((False, True), repeat=len(others)):
        levels = dict(zip(others, levels))
        asserted = {evaluate(ff["clear"], dict(levels, **{related: level})) for level in (False, True)}
        if asserted == {False, True} and allowed(arc.get("when"), levels, where):
            states.append(dict(levels, **{ff["state"][0]: True}))
    return states


# CLEAR CHECK

def clear_levels(description, where):
    """Levels of the inputs other than the clock that assert the clear, and levels that release it by moving
    the clear's own pins alone, after which an active edge clocks in a 1. Without the clear the asserted levels
    clock in a 1 too, so that a clear of the wrong sense lets the first edge store it."""
    ff, clock = description["ff"], description["clock"]
    first, second = ff["state"]
    data_pins = [pin for pin in description["inputs"] if pin != clock]

    def stores_one(function, levels):
        return all(evaluate(function, dict(levels, **{first: value, second: not value})) for value in (False, True))

    try:
        named = names(ff["clear"])
        if clock in named:
            raise LogicError(f"names the clock {clock}, which the check pulses")
        pins = [pin for pin in data_pins if pin in named]
        best = None
        for levels in product((False, True), repeat=len(data_pins)):
            released = dict(zip(data_pins, levels))
            if evaluate(ff["clear"], released) or not stores_one(clocked_function(description), released):
                continue
            for moved in product((False, True), repeat=len(pins)):
                asserted = dict(released, **dict(zip(pins, moved)))
                if evaluate(ff["clear"], asserted) and stores_one(ff["next_state"], asserted):
                    score = sum(asserted[pin] != released[pin] for pin in pins)
                    if best is None or score < best[0]:
                        best = (score, asserted, released)
    except LogicError as error:
        raise SpecError(f"{where}: {error}") from None
    if best is None:
        raise SpecError(f"{where}: no levels of {', '.join(data_pins)} assert the clear where the clock would store a "
                        f"1 without it, and release it by its own pins")
    return best[1], best[2]


class Held(NamedTuple):
    """An output that must stay within the settle band of its rail (high when `high`) from `begin` to `end`, and
    what a miss means."""

    output: str
    high: bool
    begin: float
    end: float
    reason: str


def level_words(levels, verb="was"):
    return " and ".join(f"{pin} {verb} {'high' if level else 'low'}" for pin, level in levels.items())


class FlipFlopLayout(Layout):
    """Edge placement for an edge-triggered flip-flop. The clock idles at the level its active edge leaves (low
    for a rising flip-flop, high for a falling one). The old state is clocked in with fast edges at levels chosen
    from the next-state function, and the side pins then take their levels before the measured edges."""

    kind = "flip_flop"
    timing_types = frozenset({"rising_edge", "falling_edge", "clear", "setup_rising", "hold_rising", "setup_falling",
                              "hold_falling"})

    def __init__(self, description, corner, spec, thresholds, drive=None):
        super().__init__(description, corner, spec, thresholds, drive)
        self.gap = 0.2e-9   # least idle time of the clock before a measured active edge
        self.rising = active_rising(description)
        self.idle_high = not self.rising
        self.stored, self.stored_low = description["ff"]["state"]
        self.next = clocked_function(description)
        self.clear = description["ff"].get("clear")
        self.functions = description["functions"]
        self.data_pins = [pin for pin in description["inputs"] if pin != self.clock]

    @classmethod
    def arc_states(cls, description, section, arc, where=None):
        where = where or f"{description['path']} {section} arc {arc['pin']} from {arc['related_pin']}"
        try:
            if section == "delay" and arc["timing_type"] == "clear":
                return clear_states(description, arc, where)
            moved = arc["pin"] if section == "constraint" else arc["data"]
            return clocked_states(description, moved, arc.get("when"), where)
        except LogicError as error:
            raise SpecError(f"{where}: {error}") from None
        except SideStateError as error:
            raise SpecError(str(error)) from None

    @classmethod
    def check_arcs(cls, description):
        """Clocked arcs are timed from the active edge of the clock that [ff] clocked_on names, and a clear arc
        from the pin that asserts the clear. Every arc needs a side state in which it switches."""
        super().check_arcs(description)
        clock, ff = description["clock"], description["ff"]
        clocked_function(description)
        edge = "rising" if active_rising(description) else "falling"
        if ff.get("clear") is not None:
            clear_levels(description, f"{description['path']} [ff] clear {ff['clear']!r}")
        for output in description["outputs"]:
            strangers = names(description["functions"][output]) - set(ff["state"])
            if strangers:
                raise SpecError(f"{description['path']} [functions] {output}: names {sorted(strangers)}; the "
                                f"testbench reads outputs of the state alone")
        for section in ("delay", "constraint"):
            for number, arc in enumerate(description.get(section, []), start=1):
                where = f"{description['path']} [[{section}]] {number}"
                clearing = section == "delay" and arc["timing_type"] == "clear"
                if clearing:
                    if ff.get("clear") is None or arc["related_pin"] not in names(ff["clear"]):
                        raise SpecError(f"{where}: {arc['related_pin']} does not assert a clear of [ff]")
                    if arc["data"] != arc["related_pin"] or arc.get("timing_sense") != "positive_unate":
                        raise SpecError(f"{where}: a clear arc moves its related pin as data and is positive_unate")
                elif arc["related_pin"] != clock:
                    raise SpecError(f"{where}: related_pin {arc['related_pin']!r} is not the clock {clock}, the only "
                                    f"pin the testbench clocks")
                else:
                    types = [arc["timing_type"]] if section == "delay" else arc["types"]
                    wrong = [name for name in types if name not in (f"{edge}_edge", f"setup_{edge}", f"hold_{edge}")]
                    if wrong:
                        raise SpecError(f"{where} ({arc['pin']} from {clock}): {', '.join(wrong)} does not fit [ff] "
                                        f"clocked_on {ff['clocked_on']!r}, which captures on the {edge} edge of "
                                        f"{clock}")
                states = cls.arc_states(description, section, arc, where)
                if not states:
                    moved = arc["pin"] if section == "constraint" else arc["data"]
                    raise SpecError(f"{where}: no side state {'allowed by when ' + repr(arc['when']) + ' ' if arc.get('when') else ''}"
                                    f"lets {moved} switch {arc['pin'] if section == 'delay' else 'the state'}")
                if section == "delay" and not clearing and any(ff["state"][0] in state for state in states):
                    raise SpecError(f"{where}: {arc['data']} moves the state at one stored value only, and the delay "
                                    f"trial clocks both values in")

    # LEVELS
    def next_value(self, levels, stored=None):
        """The state an active clock edge takes at the input levels, for the stored value, or for both when it is
        None (then they must agree, else None)."""
        values = {evaluate(self.next, dict(levels, **{self.stored: value, self.stored_low: not value}))
                  for value in ((stored,) if stored is not None else (False, True))}
        return values.pop() if len(values) == 1 else None

    def output_high(self, output, state):
        return evaluate(self.functions[output], {self.stored: state, self.stored_low: not state})

    def initial_levels(self, start, stored, what, data=None):
        """Levels at which the initialising pulse clocks in `stored`, as few pins from `start` as can be, and
        among those, the moved data pin alone where it will do."""
        best = None
        for levels in product((False, True), repeat=len(self.data_pins)):
            levels = dict(zip(self.data_pins, levels))
            if self.next_value(levels) != stored:
                continue
            moved = [pin for pin in self.data_pins if levels[pin] != start[pin]]
            score = (len(moved), any(pin != data for pin in moved))
            if best is None or score < best[0]:
                best = (score, levels)
        if best is None:
            raise StimulusError(f"{what}: no input levels clock in a stored {int(stored)}")
        return best[1]

    def idle_waveforms(self, levels):
        """Every input at its level in `levels`, and the clock at its idle level."""
        return self.waveforms(dict(levels, **{self.clock: self.idle_high}))

    def initialise(self, waves, what, lead):
        """Clock the old state in with fast edges and bring the clock back to its idle level.

        Returns the time the clock is idle again and the earliest start of the measured clock ramp.
        """
        clock = waves[self.clock]
        active = 0.05e-9 + self.fast / 2
        clock.edge(active, self.fast, what)
        idle = active + self.settle
        clock.edge(idle, self.fast, what)
        return idle + self.fast / 2, active + lead

    def side_moves(self, waves, start, idle_from, what, data=None):
        """Fast edges that take every pin from its initialising level to its level in `start`. A clock held away
        from its idle level takes its active edge first, with the other pins still at their initialising levels,
        so that the edge clocks the old state in again, and they move after it. Returns the time they have all
        ended (None when no pin moves) and whether a pin other than `data` moved."""
        moved = [pin for pin in self.data_pins if bool(waves[pin].level) != start[pin]]
        held = start.get(self.clock, self.idle_high) != self.idle_high
        arrive = idle_from + self.margin + self.fast / 2
        if held:
            waves[self.clock].edge(arrive, self.fast, what)
            arrive += self.fast + self.margin
        elif not moved:
            return None, False
        for pin in moved:
            waves[pin].edge(arrive, self.fast, what)
        return arrive + self.fast / 2, held or any(pin != data for pin in moved)

    def inputs_of(self, side):
        return {pin: side[pin] for pin in self.description["inputs"] if pin in side}

    # DELAY TRIAL: THE OUTPUT RISES THEN FALLS
    def delay(self, data, slew, load, output=None, side=None, lead=None, window=None, related=None):
        """`output` carries the load (the first output by default), the others the constraint load. A clocked
        arc clocks a 1 and then a 0 in through `data`, and a clear arc asserts the clear of a stored 1.

        A drive probe gives `lead` and `window` itself. Otherwise both follow the measured drive.
        """
        output = output or self.outputs[0]
        related = related or self.clock
        what = f"delay {related}->{output} at slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        loads, lead, window, setting = self.delay_setting(slew, load, output, lead, window)
        if related != self.clock:
            return self.clear_delay(related, slew, loads, side or {}, lead, window, setting, what)
        levels = self.inputs_of(side or {})
        toward = {}
        for state in (True, False):
            found = [level for level in (False, True) if self.next_value(dict(levels, **{data: level})) == state]
            if len(found) != 1:
                raise StimulusError(f"{what}: {data} does not set the state at side levels {levels}")
            toward[state] = found[0]
        waves = self.idle_waveforms(dict(levels, **{data: toward[False]}))
        clock, pin = waves[self.clock], waves[data]
        span = self.length(slew)
        idle_from, ready = self.initialise(waves, what, lead)
        events = []
        for state in (True, False):
            arrive = idle_from + self.margin + self.fast / 2
            pin.edge(arrive, self.fast, what)
            edge = max(arrive + self.fast / 2 + self.relaxed + span / 2, idle_from + self.gap + span / 2,
                       ready + span / 2)
            clock.edge(edge, span, what)
            for name in self.outputs:
                events.append(Event(name, self.output_high(name, state), edge, edge + window, self.clock, self.rising,
                                    span, edge - span / 2))
            idle = edge + max(window, span / 2 + self.fast / 2 + self.margin)
            clock.edge(idle, self.fast, what)
            idle_from = idle + self.fast / 2
            ready = edge + lead
        stop = events[-1][3]
        return Trial(self.parameters(waves, stop, loads), stop, events, what, setting)

    def clear_delay(self, related, slew, loads, side, lead, window, setting, what):
        """A stored 1, the side pins at their levels, then the related pin asserts the clear with the measured
        ramp. Every output ends at its cleared level."""
        levels = self.inputs_of(side)
        inactive = [level for level in (False, True) if not evaluate(self.clear, dict(levels, **{related: level}))]
        if len(inactive) != 1:
            raise StimulusError(f"{what}: {related} does not assert the clear at side levels {levels}")
        start = dict(levels, **{related: inactive[0]})
        waves = self.idle_waveforms(self.initial_levels(start, True, what))
        span = self.length(slew)
        idle_from, ready = self.initialise(waves, what, lead)
        settled, _ = self.side_moves(waves, start, idle_from, what)
        edge = max(idle_from + self.margin + span / 2, ready + span / 2)
        if settled is not None:
            edge = max(edge, settled + self.relaxed + span / 2)
        waves[related].edge(edge, span, what)
        events = [Event(name, self.output_high(name, False), edge, edge + window, related, not inactive[0], span,
                        edge - span / 2) for name in self.outputs]
        stop = edge + window
        return Trial(self.parameters(waves, stop, loads), stop, events, what, setting)

    # CLEAR CHECK
    def clear_check(self):
        """The described clear asserted through an active clock edge that would store a 1 without it, then
        released before a second edge that stores the 1. Every output must sit at its cleared level over the
        second half of the relaxed time after the first pulse, and at its clocked level after the second."""
        what = f"{self.description['path']} [ff] clear {self.clear!r}"
        asserted, released = clear_levels(self.description, what)
        moved = {pin: released[pin] for pin in self.data_pins if asserted[pin] != released[pin]}
        waves = self.idle_waveforms(asserted)
        idle_from, _ = self.initialise(waves, what, 0.0)
        cleared_span = (idle_from + self.relaxed / 2, idle_from + self.relaxed)

        # Release, then a second pulse after the relaxed time
        release = cleared_span[1] + self.margin + self.fast / 2
        for pin in moved:
            waves[pin].edge(release, self.fast, what)
        clock = waves[self.clock]
        active = release + self.fast / 2 + self.relaxed + self.fast / 2
        clock.edge(active, self.fast, what)
        clock.edge(active + self.settle, self.fast, what)
        idle_from = active + self.settle + self.fast / 2
        clocked_span = (idle_from + self.relaxed / 2, idle_from + self.relaxed)

        levels = "that level" if len(moved) == 1 else "those levels"
        judged = ((False, cleared_span, f"while {level_words({pin: asserted[pin] for pin in moved})}, so the clear "
                                        f"is not asserted at {levels}"),
                  (True, clocked_span, f"on the clock edge after {level_words(moved, 'went')}, so the clear is not "
                                       f"released at {levels}"))
        holds = []
        for state, span, reason in judged:
            for output in self.outputs:
                high = self.output_high(output, state)
                holds.append(Held(output, high, *span, f"{output} did not go {'high' if high else 'low'} {reason}"))
        stop = clocked_span[1]
        setting = (f"each level is judged over the second half of [stimulus] relaxed_ns = {self.relaxed * 1e9:g} ns "
                   f"after its clock pulse")
        return Trial(self.parameters(waves, stop, {}), stop, holds, what, setting)

    # CONSTRAINT TRIAL
    def constraint(self, data, kind, data_rising, clock_slew, data_slew, offset, window, side=None):
        """Setup: the data edge leads the clock by `offset`. Hold: the data leaves its level `offset` after it.
        Where the state the edge must capture differs from the stored one the outputs must switch, and
        elsewhere they must stay at rest within the glitch bound."""
        what = (f"{data} {kind} {'rise' if data_rising else 'fall'} at clock {clock_slew * 1e9:.4g} ns, "
                f"data {data_slew * 1e9:.4g} ns, offset {offset * 1e9:.4f} ns")
        side = side or {}
        levels = self.inputs_of(side)
        start = dict(levels, **{data: not data_rising})
        captured = self.next_value(dict(levels, **{data: data_rising}) if kind == "setup" else start,
                                   side.get(self.stored))
        if captured is None:
            raise StimulusError(f"{what}: the captured state depends on the stored one at side levels {levels}")
        stored = side.get(self.stored, not captured)
        waves = self.idle_waveforms(self.initial_levels(start, stored, what, data))
        clock, pin = waves[self.clock], waves[data]
        clock_span, data_span = self.length(clock_slew), self.length(data_slew)
        idle_from, ready = self.initialise(waves, what, self.lead(self.loads()))
        settled, aside = self.side_moves(waves, start, idle_from, what, data)
        earliest = max(idle_from + self.gap + clock_span / 2, ready + clock_span / 2)
        if settled is not None:
            earliest = max(earliest, settled + self.relaxed + clock_span / 2)
            idle_from = settled

        # A side pin settles for the relaxed time before the measured data ramp begins, whatever its slew
        lead = self.relaxed if aside else self.margin
        if kind == "setup":
            edge = max(earliest, idle_from + lead + data_span / 2 + offset)
            moved = edge - offset
        else:
            edge = max(earliest, idle_from + lead + data_span / 2 - offset)
            moved = edge + offset
        pin.edge(moved, data_span, what)
        clock.edge(edge, clock_span, what)
        rest = captured == stored
        stop = edge + window
        if rest:
            stop = max(edge, moved + data_span / 2) + window
        begin = min(edge - clock_span / 2, moved - data_span / 2) if rest else edge - clock_span / 2
        events = [Event(output, self.output_high(output, captured), edge, stop, self.clock, self.rising, clock_span,
                        begin, rest=rest) for output in self.outputs]
        setting = f"constraint window {window * 1e9:.4f} ns"
        return Trial(self.parameters(waves, stop, {}), stop, events, what, setting)

    def relaxed_offset(self, kind, clock_slew, data_slew, window):
        if kind == "setup":
            return self.relaxed + self.length(clock_slew) / 2 + self.length(data_slew) / 2
        return window + self.length(data_slew)

    def reference(self, data, kind, data_rising, clock_slew, data_slew, side=None):
        """The relaxed trial whose outputs switch: the one asked for, or where that leaves the outputs at rest,
        the opposite data edge in the same side state. Its delays are the pushout reference and set the window."""
        window = self.relaxed_window(clock_slew)
        offset = self.relaxed_offset(kind, clock_slew, data_slew, window)
        trial = self.constraint(data, kind, data_rising, clock_slew, data_slew, offset, window, side)
        if all(event.rest for event in trial.events):
            trial = self.constraint(data, kind, not data_rising, clock_slew, data_slew, offset, window, side)
        trial.setting = self.window_setting(clock_slew, self.loads(), window)
        return trial

