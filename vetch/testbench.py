import hashlib
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .stimulus import Waveform, ramp_length

DECKS = Path(__file__).resolve().parent / "decks"
POINTS = 13  # PWL points a source: the start level and six edges


@dataclass
class Trial:
    parameters: dict
    stop: float
    events: list  # (output, rising, reference time, window end)
    what: str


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


def template_digest():
    digest = hashlib.sha256()
    for path in sorted(DECKS.glob("*.sp")):
        digest.update(path.read_bytes())
    return digest.hexdigest()


class FlipFlopLayout:
    """Edge placement for a rising-edge flip-flop whose clock pin and one data pin are moved."""

    def __init__(self, description, corner, spec, thresholds):
        self.description = description
        self.vdd = float(corner["vdd"])
        self.clock = description["clock"]
        stimulus = spec["stimulus"]
        self.fast = self.length(stimulus["init_slew_ns"] * 1e-9, thresholds)
        self.settle = stimulus["settle_ns"] * 1e-9
        self.relaxed = stimulus["relaxed_ns"] * 1e-9
        self.gap = 0.2e-9   # least clock low time before a measured rising edge
        self.margin = 0.05e-9
        self.thresholds = thresholds
        self.constraint_load = stimulus["constraint_load_pf"] * 1e-12
        self.delay_window = stimulus["delay_window_ns"] * 1e-9
        self.capacitance_slew = stimulus["capacitance_slew_ns"] * 1e-9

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
        for pin in self.description["outputs"]:
            values[load_name(pin)] = loads.get(pin, self.constraint_load)
        return values

    def initialise(self, waves, what):
        """Clock the old state in with fast edges and bring the clock low again."""
        clock = waves[self.clock]
        rise = 0.05e-9 + self.fast / 2
        clock.edge(rise, self.fast, what)
        fall = rise + self.settle
        clock.edge(fall, self.fast, what)
        return fall + self.fast / 2

    def window(self, slew, load):
        return self.delay_window + self.length(slew) + 8e-9 * (load / 1e-12)

    # DELAY TRIAL: Q RISES THEN FALLS
    def delay(self, data, slew, load, side=None):
        what = f"delay {self.clock}->{self.description['outputs'][0]} at slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        waves = self.waveforms(side or {})
        clock, pin = waves[self.clock], waves[data]
        span = self.length(slew)
        window = self.window(slew, load)
        low_from = self.initialise(waves, what)
        events = []
        for rising in (True, False):
            arrive = low_from + self.margin + self.fast / 2
            pin.edge(arrive, self.fast, what)
            edge = max(arrive + self.fast / 2 + self.relaxed + span / 2, low_from + self.gap + span / 2)
            clock.edge(edge, span, what)
            for output in self.description["outputs"]:
                sense = rising if output != "Q_N" else not rising
                events.append((output, sense, edge, edge + window))
            fall = edge + max(window, span / 2 + self.fast / 2 + self.margin)
            clock.edge(fall, self.fast, what)
            low_from = fall + self.fast / 2
        stop = events[-1][3]
        loads = {output: load for output in self.description["outputs"]}
        return Trial(self.parameters(waves, stop, loads), stop, events, what)

    # CONSTRAINT TRIAL
    def constraint(self, data, kind, data_rising, clock_slew, data_slew, offset, window):
        """Setup: the data edge leads the clock by `offset`. Hold: the data returns `offset` after it."""
        what = (f"{data} {kind} {'rise' if data_rising else 'fall'} at clock {clock_slew * 1e9:.4g} ns, "
                f"data {data_slew * 1e9:.4g} ns, offset {offset * 1e9:.4f} ns")
        captured_high = data_rising if kind == "setup" else not data_rising
        waves = self.waveforms({data: not captured_high})
        clock, pin = waves[self.clock], waves[data]
        clock_span, data_span = self.length(clock_slew), self.length(data_slew)
        low_from = self.initialise(waves, what)
        if kind == "setup":
            edge = max(low_from + self.gap + clock_span / 2,
                       low_from + self.margin + data_span / 2 + offset)
            pin.edge(edge - offset, data_span, what)
        else:
            arrive = low_from + self.margin + self.fast / 2
            pin.edge(arrive, self.fast, what)
            edge = max(low_from + self.gap + clock_span / 2,
                       arrive + self.fast / 2 + self.relaxed + clock_span / 2,
                       arrive + self.fast / 2 + self.margin + data_span / 2 - offset)
            pin.edge(edge + offset, data_span, what)
        clock.edge(edge, clock_span, what)
        stop = edge + window
        events = []
        for output in self.description["outputs"]:
            sense = captured_high if output != "Q_N" else not captured_high
            events.append((output, sense, edge, stop))
        return Trial(self.parameters(waves, stop, {}), stop, events, what)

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
