from ..spec import SpecError
from .deck import Event, Trial
from .layout import Layout


class FlipFlopLayout(Layout):
    """Edge placement for a rising-edge flip-flop whose clock pin and one data pin are moved."""

    kind = "flip_flop"
    timing_types = frozenset({"rising_edge", "setup_rising", "hold_rising"})

    def __init__(self, description, corner, spec, thresholds, drive=None):
        super().__init__(description, corner, spec, thresholds, drive)
        self.gap = 0.2e-9   # least clock low time before a measured rising edge

    @classmethod
    def check_arcs(cls, description):
        """The testbench clocks the cell's clock and moves one data pin against it, holding the other inputs low."""
        super().check_arcs(description)
        clock = description["clock"]
        for section, moved in (("delay", "data"), ("constraint", "pin")):
            for number, arc in enumerate(description.get(section, []), start=1):
                where = f"{description['path']} [[{section}]] {number}"
                if arc["related_pin"] != clock:
                    raise SpecError(f"{where}: related_pin {arc['related_pin']!r} is not the clock {clock}, the only "
                                    f"pin the testbench clocks")
                if arc.get("when") is not None:
                    raise SpecError(f"{where}: when {arc['when']!r} cannot be applied, because the testbench holds "
                                    f"every input other than {clock} and {arc[moved]} low")

    def initialise(self, waves, what, lead):
        """Clock the old state in with fast edges and bring the clock low again.

        Returns the time the clock is low again and the earliest start of the measured clock ramp.
        """
        clock = waves[self.clock]
        rise = 0.05e-9 + self.fast / 2
        clock.edge(rise, self.fast, what)
        fall = rise + self.settle
        clock.edge(fall, self.fast, what)
        return fall + self.fast / 2, rise + lead

    # DELAY TRIAL: THE OUTPUT RISES THEN FALLS
    def delay(self, data, slew, load, output=None, side=None, lead=None, window=None, related=None):
        """`output` carries the load (the first output by default), the others the constraint load. Every delay arc
        is timed from the clock, so `related` is not read.

        A drive probe gives `lead` and `window` itself. Otherwise both follow the measured drive.
        """
        output = output or self.outputs[0]
        what = f"delay {self.clock}->{output} at slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        loads, lead, window, setting = self.delay_setting(slew, load, output, lead, window)
        waves = self.waveforms(side or {})
        clock, pin = waves[self.clock], waves[data]
        span = self.length(slew)
        low_from, ready = self.initialise(waves, what, lead)
        events = []
        for rising in (True, False):
            arrive = low_from + self.margin + self.fast / 2
            pin.edge(arrive, self.fast, what)
            edge = max(arrive + self.fast / 2 + self.relaxed + span / 2, low_from + self.gap + span / 2,
                       ready + span / 2)
            clock.edge(edge, span, what)
            for name in self.outputs:
                sense = rising if name != "Q_N" else not rising
                events.append(Event(name, sense, edge, edge + window, self.clock, True, span, edge - span / 2))
            fall = edge + max(window, span / 2 + self.fast / 2 + self.margin)
            clock.edge(fall, self.fast, what)
            low_from = fall + self.fast / 2
            ready = edge + lead
        stop = events[-1][3]
        return Trial(self.parameters(waves, stop, loads), stop, events, what, setting)

    # CONSTRAINT TRIAL
    def constraint(self, data, kind, data_rising, clock_slew, data_slew, offset, window):
        """Setup: the data edge leads the clock by `offset`. Hold: the data returns `offset` after it."""
        what = (f"{data} {kind} {'rise' if data_rising else 'fall'} at clock {clock_slew * 1e9:.4g} ns, "
                f"data {data_slew * 1e9:.4g} ns, offset {offset * 1e9:.4f} ns")
        captured_high = data_rising if kind == "setup" else not data_rising
        waves = self.waveforms({data: not captured_high})
        clock, pin = waves[self.clock], waves[data]
        clock_span, data_span = self.length(clock_slew), self.length(data_slew)
        low_from, ready = self.initialise(waves, what, self.lead(self.loads()))
        if kind == "setup":
            edge = max(low_from + self.gap + clock_span / 2, ready + clock_span / 2,
                       low_from + self.margin + data_span / 2 + offset)
            pin.edge(edge - offset, data_span, what)
        else:
            arrive = low_from + self.margin + self.fast / 2
            pin.edge(arrive, self.fast, what)
            edge = max(low_from + self.gap + clock_span / 2, ready + clock_span / 2,
                       arrive + self.fast / 2 + self.relaxed + clock_span / 2,
                       arrive + self.fast / 2 + self.margin + data_span / 2 - offset)
            pin.edge(edge + offset, data_span, what)
        clock.edge(edge, clock_span, what)
        stop = edge + window
        events = []
        for output in self.outputs:
            sense = captured_high if output != "Q_N" else not captured_high
            events.append(Event(output, sense, edge, stop, self.clock, True, clock_span, edge - clock_span / 2))
        setting = f"constraint window {window * 1e9:.4f} ns"
        return Trial(self.parameters(waves, stop, {}), stop, events, what, setting)

    def relaxed_offset(self, kind, clock_slew, data_slew, window):
        if kind == "setup":
            return self.relaxed + self.length(clock_slew) / 2 + self.length(data_slew) / 2
        return window + self.length(data_slew)
