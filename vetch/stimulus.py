from dataclasses import dataclass, field


class StimulusError(ValueError):
    pass


def ramp_length(slew, low_pct=20.0, high_pct=80.0, derate=1.0):
    """Rail-to-rail length of a straight ramp whose low-to-high threshold time is the slew."""
    if not slew > 0:
        raise StimulusError(f"slew {slew!r} s is not positive")
    if not 0 <= low_pct < high_pct <= 100:
        raise StimulusError(f"slew thresholds in the wrong order or out of range (lower {low_pct:g}%, upper {high_pct:g}%)")
    return slew * derate / ((high_pct - low_pct) / 100.0)


@dataclass
class Waveform:
    """Piecewise-linear drive of one pin, built edge by edge from its start level."""

    pin: str
    start: float
    vdd: float
    points: list = field(default_factory=list)

    def __post_init__(self):
        self.points = [(0.0, self.start)]

    @property
    def level(self):
        return self.points[-1][1]

    def edge(self, middle, length, what):
        """A full swing centred on `middle` (the 50% time), lasting `length`."""
        target = self.vdd if self.level == 0.0 else 0.0
        begin, end = middle - length / 2, middle + length / 2
        last = self.points[-1][0]
        if begin <= last or length <= 0:
            raise StimulusError(f"{what}: {self.pin} edge at {middle * 1e9:.4f} ns overlaps the point at {last * 1e9:.4f} ns")
        self.points += [(begin, self.level), (end, target)]
        return end

    def padded(self, count, after):
        """Exactly `count` points, holding the last level past the run's end."""
        if len(self.points) > count:
            raise StimulusError(f"{self.pin}: {len(self.points)} points, the testbench has {count}")
        points = list(self.points)
        step = 1e-12
        while len(points) < count:
            points.append((max(after, points[-1][0]) + step, points[-1][1]))
        check_increasing(points, self.pin)
        return points


def check_increasing(points, what):
    for (time_a, _), (time_b, _) in zip(points, points[1:]):
        if not time_b > time_a:
            raise StimulusError(f"{what}: PWL time {time_b!r} does not follow {time_a!r}")
