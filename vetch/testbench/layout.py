from ..spec import SpecError
from ..stimulus import StimulusError, Waveform, ramp_length
from .deck import POINTS, Trial, load_name, parameter_name


class Layout:
    """Edge placement shared by every cell kind: ramps, held levels, output loads, the lead and window that
    follow the measured drive, and the capacitance trial. A kind's layout places its own delay and constraint
    edges."""

    kind = None
    timing_types = frozenset()

    def __init__(self, description, corner, spec, thresholds, drive=None):
        self.description = description
        self.vdd = float(corner["vdd"])
        self.clock = description["clock"]
        self.outputs = list(description["outputs"])
        stimulus = spec["stimulus"]
        self.fast = self.length(stimulus["init_slew_ns"] * 1e-9, thresholds)
        self.settle = corner.get("settle_ns", stimulus["settle_ns"]) * 1e-9
        self.relaxed = stimulus["relaxed_ns"] * 1e-9
        self.margin = 0.05e-9
        self.thresholds = thresholds
        self.constraint_load = stimulus["constraint_load_pf"] * 1e-12
        self.lead_factor = stimulus["lead_factor"]
        self.window_factor = stimulus["delay_window_factor"]
        self.capacitance_slew = stimulus["capacitance_slew_ns"] * 1e-9
        self.drive = drive

    @classmethod
    def check_arcs(cls, description):
        """Every timing_type of the description must have a stimulus in this layout."""
        used = {arc["timing_type"] for arc in description.get("delay", [])}
        used |= {name for arc in description.get("constraint", []) for name in arc["types"]}
        unsupported = used - cls.timing_types
        if unsupported:
            raise SpecError(f"{description['path']}: the {cls.kind} testbench has no stimulus for "
                            f"{sorted(unsupported)}; it runs {sorted(cls.timing_types)}")

    # SIDE STATES
    @classmethod
    def arc_states(cls, description, section, arc, where=None):
        """Levels of the other inputs at which the arc is simulated. A layout that places its side levels itself
        runs one state."""
        return [{}]

    def states_of(self, section, pin, related=None, when=None):
        """Side states of the described arc of `pin` (a delay's output, a constraint's pin) from `related`."""
        related = related or self.clock
        for arc in self.description.get(section, []):
            if (arc["pin"], arc["related_pin"], arc.get("when")) == (pin, related, when):
                return self.arc_states(self.description, section, arc)
        raise StimulusError(f"{self.description['name']}: no {section} arc of {pin} from {related} when {when}")

    def length(self, slew, thresholds=None):
        thresholds = thresholds or self.thresholds
        return ramp_length(slew, thresholds["slew_lower_rise"], thresholds["slew_upper_rise"], thresholds["slew_derate"])

    def waveforms(self, levels):
        return {pin: Waveform(pin, self.vdd if levels.get(pin) else 0.0, self.vdd) for pin in self.description["inputs"]}

    def parameters(self, waves, stop, loads):
        values = {}
        for pin, wave in waves.items():
            points = wave.padded(POINTS, stop)
            values[parameter_name(pin, "v", 0)] = points[0][1]
            for index, (time, level) in enumerate(points[1:], start=1):
                values[parameter_name(pin, "t", index)] = time
                values[parameter_name(pin, "v", index)] = level
        for pin in self.outputs:
            values[load_name(pin)] = loads.get(pin, self.constraint_load)
        return values

    # TIMES FROM THE MEASURED DRIVE
    def loads(self, output=None, load=None):
        """Every output at the constraint load, and `output` at `load`."""
        loads = {pin: self.constraint_load for pin in self.outputs}
        if output is not None:
            loads[output] = load
        return loads

    def settling(self, loads):
        if self.drive is None:
            raise StimulusError("no drive measured: the trial's lead and window cannot be placed")
        return self.drive.settle(loads)

    def lead(self, loads):
        """Time from an edge that moves an output to the start of the next measured clock ramp."""
        return self.lead_factor * self.settling(loads)

    def window(self, slew, loads):
        return self.length(slew) + self.window_factor * self.settling(loads)

    def delay_setting(self, slew, load, output, lead, window):
        """The loads of a delay trial, with its lead and window: those a drive probe gives, or else those of the
        measured drive."""
        loads = self.loads(output, load)
        if lead is None or window is None:
            lead = self.lead(loads)
            window = self.window(slew, loads)
            return loads, lead, window, self.window_setting(slew, loads, window)
        return loads, lead, window, f"probe lead {lead * 1e9:.4f} ns and window {window * 1e9:.4f} ns"

    def window_setting(self, slew, loads, window):
        heaviest = max(loads, key=loads.get)
        return (f"delay window {window * 1e9:.4f} ns at {heaviest} {loads[heaviest] * 1e12:.5g} pF is the clock ramp "
                f"{self.length(slew) * 1e9:.4f} ns plus [stimulus] delay_window_factor = {self.window_factor:g} "
                f"times the settling time {self.settling(loads) * 1e9:.4f} ns")

    def relaxed_window(self, clock_slew):
        return self.window(clock_slew, self.loads())

    def no_side(self, side, what):
        if side:
            raise StimulusError(f"{what}: the {self.kind} testbench places its side levels itself, not {side}")

    # CHECK AGAINST ONE EDGE
    def check_edges(self, waves, data, kind, offset, clock_slew, data_slew, what, start=None):
        """The data edge `offset` before (setup) or after (hold) the edge of the clock pin, both as early as their
        ramps allow from a settled start, and neither ramp before `start`. Returns the two ramp centres and
        lengths."""
        start = self.margin if start is None else start
        clock_span, data_span = self.length(clock_slew), self.length(data_slew)
        lag = -offset if kind == "setup" else offset
        edge = max(start + clock_span / 2, start + data_span / 2 - lag)
        moved = edge + lag
        waves[data].edge(moved, data_span, what)
        waves[self.clock].edge(edge, clock_span, what)
        return edge, moved, clock_span, data_span

    # RELAXED REFERENCE
    def reference(self, data, kind, data_rising, clock_slew, data_slew, side=None):
        """The trial with the data relaxed whose delays are the pushout reference and set the constraint window."""
        window = self.relaxed_window(clock_slew)
        offset = self.relaxed_offset(kind, clock_slew, data_slew, window)
        trial = self.constraint(data, kind, data_rising, clock_slew, data_slew, offset, window, side)
        trial.setting = self.window_setting(clock_slew, self.loads(), window)
        return trial

    # CAPACITANCE TRIAL
    def capacitance_waveforms(self, pin, side):
        return self.waveforms(side)

    def capacitance(self, pin, side):
        """Two swings of `pin` from its starting level, each with a charge window named by the way the pin moves.
        A pin that starts high (the enable of a latch that is open while it is high) falls first."""
        what = f"capacitance of {pin} with " + ", ".join(f"{name}={int(level)}" for name, level in side.items())
        waves = self.capacitance_waveforms(pin, side)
        starts_high = waves[pin].level > 0
        span = self.length(self.capacitance_slew)
        first = 0.1e-9 + span / 2
        end_first = waves[pin].edge(first, span, what)
        second = end_first + self.settle + span / 2
        end_second = waves[pin].edge(second, span, what)
        stop = end_second + self.settle
        swings = [(first - span / 2, end_first + self.settle * 0.75),
                  (second - span / 2, end_second + self.settle * 0.75)]
        rise, fall = reversed(swings) if starts_high else swings
        return Trial(self.parameters(waves, stop, {}), stop, {"rise": rise, "fall": fall}, what)
