import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .stimulus import StimulusError, Waveform, ramp_length

DECKS = Path(__file__).resolve().parent / "decks"
POINTS = 13  # PWL points a source: the start level and six edges


class DeckError(ValueError):
    pass


@dataclass
class Trial:
    parameters: dict
    stop: float
    events: list  # (output, rising, reference time, window end)
    what: str
    setting: str = ""  # how the window was placed, for error messages


def parameter_name(pin, kind, index):
    return f"{pin.lower()}_{kind}{index}"


def load_name(pin):
    return f"cload_{pin.lower()}"


def source_name(pin):
    return f"v_{pin.lower()}"


def vector_list(description):
    names = ["time"]
    names += [f"v({pin.lower()})" for pin in description["inputs"] + description["outputs"]]
    names += [f"{source_name(pin)}#branch" for pin in description["inputs"]]
    return names


def deck_text(description, corner, config, models, cell_file="cell.sp"):
    supplies = []
    for pin, kind in description["supplies"].items():
        level = "$vdd" if kind in ("primary_power", "nwell") else "0"
        supplies.append(f"v_{pin.lower()} {pin.lower()} 0 {level}")
    parameters, sources = [], []
    for pin in description["inputs"]:
        names = [parameter_name(pin, "v", 0)]
        points = [f"0 {{{names[0]}}}"]
        for index in range(1, POINTS):
            time_name, level_name = parameter_name(pin, "t", index), parameter_name(pin, "v", index)
            names += [time_name, level_name]
            points.append(f"{{{time_name}}} {{{level_name}}}")
        defaults = [f"{name}={(index + 1) // 2}n" if name.startswith(f"{pin.lower()}_t") else f"{name}=0"
                    for index, name in enumerate(names)]
        parameters.append(".param " + " ".join(defaults))
        sources.append(f"{source_name(pin)} {pin.lower()} 0 pwl({' '.join(points)})")
    loads = []
    for pin in description["outputs"]:
        parameters.append(f".param {load_name(pin)}=1f")
        loads.append(f"c_{pin.lower()} {pin.lower()} 0 {{{load_name(pin)}}}")
    template = Template((DECKS / "cell.sp").read_text())
    text = template.substitute(
        cell=description["name"], corner=corner["name"], models=models, models_section=corner["models"],
        cell_file=cell_file, temperature=corner["temperature"], method=config["method"], reltol=config["reltol"],
        parameters="\n".join(parameters), supplies="\n".join(supplies).replace("$vdd", str(corner["vdd"])),
        sources="\n".join(sources), ports=" ".join(pin.lower() for pin in description["ports"]), loads="\n".join(loads))
    return text


def declared_parameters(testbench):
    names = []
    for line in testbench.splitlines()[1:]:
        if line.lower().startswith(".param"):
            names += re.findall(r"(\w+)\s*=", line[len(".param"):])
    return names


def finite(value):
    try:
        return math.isfinite(float(value))
    except (TypeError, ValueError):
        return False


def trial_deck(testbench, parameters, tran, vectors, measures=(), name="trial"):
    """A worker's testbench that runs one trial on its own through `ngspice -b` and writes its vectors to
    NAME.raw. Every parameter the testbench declares takes the trial's value, as alterparam gives it."""
    if not parameters:
        raise DeckError("no trial parameters")
    declared = declared_parameters(testbench)
    undeclared = [parameter for parameter in parameters if parameter not in declared]
    if undeclared:
        raise DeckError(f"not declared in the testbench: {', '.join(undeclared)}")
    missing = [parameter for parameter in declared if parameter not in parameters]
    if missing:
        raise DeckError(f"no trial value for {', '.join(missing)}")
    garbled = [parameter for parameter, value in parameters.items() if not finite(value)]
    if garbled:
        raise DeckError(f"value is not a finite number: {', '.join(garbled)}")
    saved = [vector for vector in vectors if vector != "time"]
    if not saved:
        raise DeckError("no vectors to save")
    lines = testbench.rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise DeckError("testbench does not end in .end")

    # Trial values in place of the defaults
    values = [f".param {parameter}={float(value):.12e}" for parameter, value in parameters.items()]
    deck = lines[:1]
    for line in lines[1:-1]:
        if line.lower().startswith(".param"):
            deck += values
            values = []
        else:
            deck.append(line)

    # Saved vectors and the run
    deck += ["", "* TRIAL RUN", ".save " + " ".join(saved), ".control", tran, *measures,
             f"write {name}.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(deck) + "\n"


def template_digest():
    digest = hashlib.sha256()
    for path in sorted(DECKS.glob("*.sp")):
        digest.update(path.read_bytes())
    return digest.hexdigest()


class Drive:
    """Settling time of each output against its load, from probe trials at the smallest and largest load.

    The settling time runs from the clock edge to the output's last entry into a narrow band about its new
    rail. Between the probed loads it is interpolated, above them extrapolated, and below the smallest load
    the smallest load's time is kept.
    """

    def __init__(self, points):
        self.points = {}
        for output, pairs in points.items():
            pairs = sorted((float(load), float(settle)) for load, settle in pairs)
            if not pairs or any(settle <= 0 for _, settle in pairs):
                raise StimulusError(f"{output}: drive needs positive settling times at one probed load or more")
            self.points[output] = pairs

    def settle(self, loads):
        times = []
        for output, load in loads.items():
            if output not in self.points:
                raise StimulusError(f"{output}: no drive probed")
            (load_a, time_a), (load_b, time_b) = self.points[output][0], self.points[output][-1]
            slope = max(time_b - time_a, 0.0) / (load_b - load_a) if load_b > load_a else 0.0
            times.append(time_a + slope * max(load - load_a, 0.0))
        return max(times)


class FlipFlopLayout:
    """Edge placement for a rising-edge flip-flop whose clock pin and one data pin are moved."""

    def __init__(self, description, corner, spec, thresholds, drive=None):
        self.description = description
        self.vdd = float(corner["vdd"])
        self.clock = description["clock"]
        self.outputs = list(description["outputs"])
        stimulus = spec["stimulus"]
        self.fast = self.length(stimulus["init_slew_ns"] * 1e-9, thresholds)
        self.settle = stimulus["settle_ns"] * 1e-9
        self.relaxed = stimulus["relaxed_ns"] * 1e-9
        self.gap = 0.2e-9   # least clock low time before a measured rising edge
        self.margin = 0.05e-9
        self.thresholds = thresholds
        self.constraint_load = stimulus["constraint_load_pf"] * 1e-12
        self.lead_factor = stimulus["lead_factor"]
        self.window_factor = stimulus["delay_window_factor"]
        self.capacitance_slew = stimulus["capacitance_slew_ns"] * 1e-9
        self.drive = drive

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

    def window_setting(self, slew, loads, window):
        heaviest = max(loads, key=loads.get)
        return (f"delay window {window * 1e9:.4f} ns at {heaviest} {loads[heaviest] * 1e12:.5g} pF is the clock ramp "
                f"{self.length(slew) * 1e9:.4f} ns plus [stimulus] delay_window_factor = {self.window_factor:g} "
                f"times the settling time {self.settling(loads) * 1e9:.4f} ns")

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
    def delay(self, data, slew, load, output=None, side=None, lead=None, window=None):
        """`output` carries the load (the first output by default), the others the constraint load.

        A drive probe gives `lead` and `window` itself. Otherwise both follow the measured drive.
        """
        output = output or self.outputs[0]
        what = f"delay {self.clock}->{output} at slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        loads = self.loads(output, load)
        if lead is None or window is None:
            lead = self.lead(loads)
            window = self.window(slew, loads)
            setting = self.window_setting(slew, loads, window)
        else:
            setting = f"probe lead {lead * 1e9:.4f} ns and window {window * 1e9:.4f} ns"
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
                events.append((name, sense, edge, edge + window))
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
            events.append((output, sense, edge, stop))
        setting = f"constraint window {window * 1e9:.4f} ns"
        return Trial(self.parameters(waves, stop, {}), stop, events, what, setting)

    def relaxed_window(self, clock_slew):
        return self.window(clock_slew, self.loads())

    def relaxed_offset(self, kind, clock_slew, data_slew, window):
        if kind == "setup":
            return self.relaxed + self.length(clock_slew) / 2 + self.length(data_slew) / 2
        return window + self.length(data_slew)

    # CAPACITANCE TRIAL
    def capacitance(self, pin, side):
        what = f"capacitance of {pin} with " + ", ".join(f"{name}={int(level)}" for name, level in side.items())
        waves = self.waveforms(side)
        span = self.length(self.capacitance_slew)
        rise = 0.1e-9 + span / 2
        end_rise = waves[pin].edge(rise, span, what)
        fall = end_rise + self.settle + span / 2
        end_fall = waves[pin].edge(fall, span, what)
        stop = end_fall + self.settle
        windows = {"rise": (rise - span / 2, end_rise + self.settle * 0.75),
                   "fall": (fall - span / 2, end_fall + self.settle * 0.75)}
        return Trial(self.parameters(waves, stop, {}), stop, windows, what)
