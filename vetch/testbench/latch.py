from ..logic import LogicError, evaluate, names
from ..spec import SpecError
from .deck import Event, Trial
from .layout import Layout


def open_level(description):
    """The level of the enable pin (the description's clock) at which the latch is transparent."""
    enable, clock = description["latch"]["enable"], description["clock"]
    try:
        if names(enable) != {clock}:
            raise LogicError(f"enable {enable!r} must name the clock {clock} alone")
        return evaluate(enable, {clock: True})
    except LogicError as error:
        raise SpecError(f"{description['path']} [latch]: {error}") from None


class LatchLayout(Layout):
    """Edge placement for a latch whose enable pin is the description's clock. The latch is open at the start of
    every trial, so the DC solution sets its state from the data, and a hold trial writes the captured value
    through it first."""

    kind = "latch"
    timing_types = frozenset({"combinational", "rising_edge", "falling_edge", "setup_rising", "hold_rising",
                              "setup_falling", "hold_falling"})

    def __init__(self, description, corner, spec, thresholds, drive=None):
        super().__init__(description, corner, spec, thresholds, drive)
        self.open_high = open_level(description)

    @classmethod
    def check_arcs(cls, description):
        """D to Q is timed from the data with the latch open, the enable to Q from the opening edge, and setup and
        hold against the closing edge. The other inputs are held low."""
        super().check_arcs(description)
        clock, opens_high = description["clock"], open_level(description)
        opening = "rising_edge" if opens_high else "falling_edge"
        closing = "falling" if opens_high else "rising"
        data_in = description["latch"]["data_in"]
        for section in ("delay", "constraint"):
            for number, arc in enumerate(description.get(section, []), start=1):
                where = f"{description['path']} [[{section}]] {number}"
                if arc.get("when") is not None:
                    raise SpecError(f"{where}: when {arc['when']!r} cannot be applied, because the latch testbench "
                                    f"holds every input other than {clock} and {data_in} low")
                if section == "constraint":
                    wrong = [name for name in arc["types"] if not name.endswith(closing)]
                    if arc["related_pin"] != clock or wrong:
                        raise SpecError(f"{where}: a latch check is made against the {closing} edge of {clock}, "
                                        f"not {arc['related_pin']} {wrong or arc['types']}")
                elif arc["timing_type"] == "combinational":
                    if arc["related_pin"] != arc["data"] or arc["data"] != data_in:
                        raise SpecError(f"{where}: a combinational latch arc runs from data_in {data_in} with the "
                                        f"latch open, not from {arc['related_pin']}")
                elif arc["timing_type"] != opening or arc["related_pin"] != clock:
                    raise SpecError(f"{where}: the enable arc of this latch is {opening} from {clock}, not "
                                    f"{arc['timing_type']} from {arc['related_pin']}")

    def waveforms(self, levels):
        return super().waveforms(dict(levels, **{self.clock: self.open_high}))

    def capacitance_waveforms(self, pin, side):
        """The enable's own trial starts open. Another pin takes the enable level of its side state, so a state with
        the latch closed is simulated closed, holding the value that the DC solution stores."""
        if pin == self.clock:
            return self.waveforms(side)
        return Layout.waveforms(self, side)

    # DELAY TRIAL: THE OUTPUT RISES THEN FALLS
    def delay(self, data, slew, load, output=None, side=None, lead=None, window=None, related=None):
        """From the data with the latch open when `related` is the data pin, otherwise from the opening edge of
        the enable with the new data stored while the latch is closed."""
        output = output or self.outputs[0]
        related = related or self.clock
        what = f"delay {related}->{output} at slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        loads, lead, window, setting = self.delay_setting(slew, load, output, lead, window)
        waves = self.waveforms(side or {})
        span = self.length(slew)
        if related == data:
            events = self.transparent_edges(waves[data], span, window, lead, what)
        else:
            events = self.opening_edges(waves[self.clock], waves[data], span, window, lead, what)
        stop = events[-1].end
        return Trial(self.parameters(waves, stop, loads), stop, events, what, setting)

    def transparent_edges(self, pin, span, window, lead, what):
        events, edge = [], self.margin + span / 2
        for rising in (True, False):
            pin.edge(edge, span, what)
            events.append(Event(self.outputs[0], rising, edge, edge + window, pin.pin, rising, span, edge - span / 2))
            edge += max(window, lead) + span
        return events

    def opening_edges(self, clock, pin, span, window, lead, what):
        """Close the latch with a fast edge, store the new data, then open it with the measured edge."""
        events, start = [], self.margin
        for rising in (True, False):
            close = start + self.fast / 2
            clock.edge(close, self.fast, what)
            arrive = close + self.fast / 2 + self.margin + self.fast / 2
            pin.edge(arrive, self.fast, what)
            edge = arrive + self.fast / 2 + self.relaxed + span / 2
            if events:
                edge = max(edge, events[-1].reference + lead + span / 2)
            clock.edge(edge, span, what)
            events.append(Event(self.outputs[0], rising, edge, edge + window, self.clock, self.open_high, span,
                                edge - span / 2))
            start = edge + max(window, span / 2 + self.margin)
        return events

    # CONSTRAINT TRIAL
    def constraint(self, data, kind, data_rising, clock_slew, data_slew, offset, window, side=None):
        """Setup: the data edge leads the closing edge by `offset`, and Q must take the new value. Hold: the data
        leaves the captured value `offset` after the closing edge, and Q must stay at rest."""
        what = (f"{data} {kind} {'rise' if data_rising else 'fall'} at {self.clock} slew {clock_slew * 1e9:.4g} ns, "
                f"data {data_slew * 1e9:.4g} ns, offset {offset * 1e9:.4f} ns")
        self.no_side(side, what)
        start = None
        if kind == "setup":
            waves = self.waveforms({data: not data_rising})
        else:
            # The captured value is written through the open latch, because the charge a write leaves in the
            # feedback stack makes the hold larger than a DC start does
            waves = self.waveforms({data: data_rising})
            start = waves[data].edge(self.margin + self.fast / 2, self.fast, what) + self.relaxed
        edge, moved, clock_span, data_span = self.check_edges(waves, data, kind, offset, clock_slew, data_slew, what,
                                                              start)
        settled = min(edge - clock_span / 2, moved - data_span / 2)
        end = max(moved + data_span / 2, edge + clock_span / 2) + window
        output = self.outputs[0]
        if kind == "setup":
            event = Event(output, data_rising, moved, end, data, data_rising, data_span, settled)
        else:
            event = Event(output, not data_rising, moved, end, data, data_rising, data_span, settled, rest=True)
        return Trial(self.parameters(waves, end, {}), end, [event], what, f"constraint window {window * 1e9:.4f} ns")

    def reference(self, data, kind, data_rising, clock_slew, data_slew, side=None):
        """The data passing through the open latch long before the closing edge. Its D to Q delay is the pushout
        reference of setup and sets the window of both checks."""
        window = self.window(data_slew, self.loads())
        offset = self.relaxed + self.lead(self.loads()) + self.length(clock_slew) / 2 + self.length(data_slew) / 2
        trial = self.constraint(data, "setup", data_rising, clock_slew, data_slew, offset, window, side)
        trial.setting = self.window_setting(data_slew, self.loads(), window)
        return trial
