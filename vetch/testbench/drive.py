from ..stimulus import StimulusError


class Drive:
    """Settling time of each output against its load, from probe trials at the smallest and largest load.

    The settling time runs from the input edge of the probed arc to the output's last entry into a narrow band
    about its new rail. Between the probed loads it is interpolated, above them extrapolated, and below the smallest load
    the smallest load's time is kept.
    """

    def __init__(self, points):
        self.points = {}
        for output, pairs in points.items():
            pairs = [(float(load), float(settle)) for load, settle in pairs]
            if not pairs or any(settle <= 0 for _, settle in pairs):
                raise StimulusError(f"{output}: drive needs positive settling times at one probed load or more")

            # Two arcs that drive one output are probed at the same loads, and the slower of them is kept
            slowest = {}
            for load, settle in pairs:
                slowest[load] = max(settle, slowest.get(load, settle))
            self.points[output] = sorted(slowest.items())

    def settle(self, loads):
        times = []
        for output, load in loads.items():
            if output not in self.points:
                raise StimulusError(f"{output}: no drive probed")
            (load_a, time_a), (load_b, time_b) = self.points[output][0], self.points[output][-1]
            slope = max(time_b - time_a, 0.0) / (load_b - load_a) if load_b > load_a else 0.0
            times.append(time_a + slope * max(load - load_a, 0.0))
        return max(times)
