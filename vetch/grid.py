import bisect
import math


class GridError(ValueError):
    pass


# INTERPOLATION

def check_index(index, where="index"):
    if len(index) < 2 or any(not math.isfinite(value) for value in index):
        raise GridError(f"{where}: {index} needs two finite points at least")
    if any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise GridError(f"{where}: {index} does not rise")


def interval(index, point, where="index"):
    """Lower index of the interval that holds `point`, and the point's weight towards its upper end.

    A point on an inner index value is placed in the interval above it. Index values read back from seconds
    carry rounding noise, so a point a hair past either end is taken as the end itself.
    """
    check_index(index, where)
    slack = 1e-9 * (index[-1] - index[0])
    if not index[0] - slack <= point <= index[-1] + slack:
        raise GridError(f"{where}: {point!r} lies outside the table, {index[0]!r} to {index[-1]!r}")
    point = min(max(point, index[0]), index[-1])
    lower = min(bisect.bisect_right(index, point), len(index) - 1) - 1
    return lower, (point - index[lower]) / (index[lower + 1] - index[lower])


def check_values(index_1, index_2, values, where="table"):
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise GridError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")


def bilinear(index_1, index_2, values, x, y, where="table"):
    check_values(index_1, index_2, values, where)
    i, u = interval(index_1, x, f"{where} index_1")
    j, v = interval(index_2, y, f"{where} index_2")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def stencil(index, point):
    """Three neighbouring index positions around a point for a quadratic, or two on a two-point axis."""
    lower, _ = interval(index, point)
    if len(index) == 2:
        return [0, 1]
    below, above = lower - 1, lower + 2
    if below < 0:
        return [lower, lower + 1, above]
    if above >= len(index):
        return [below, lower, lower + 1]
    nearer = below if point - index[below] <= index[above] - point else above
    return sorted([lower, lower + 1, nearer])


def lagrange(xs, ys, x):
    total = 0.0
    for k, (xk, yk) in enumerate(zip(xs, ys)):
        weight = 1.0
        for m, xm in enumerate(xs):
            if m != k:
                weight *= (x - xm) / (xk - xm)
        total += weight * yk
    return total


def estimate(index_1, index_2, values, x, y):
    """Biquadratic estimate of a table at a point, from the 3x3 index points nearest it, and the bilinear value.

    Their difference is the size of the error that bilinear interpolation is expected to make there, which
    sizes the bracket of a search seeded by the estimate.
    """
    rows, columns = stencil(index_1, x), stencil(index_2, y)
    along = [lagrange([index_2[j] for j in columns], [values[i][j] for j in columns], y) for i in rows]
    return lagrange([index_1[i] for i in rows], along, x), bilinear(index_1, index_2, values, x, y)


def seed(index_1, index_2, values, x, y, least, most):
    """A search's guess at a point and the half width of its bracket: the estimate's distance from the bilinear
    value, halved, kept between `least` and `most`."""
    guess, linear = estimate(index_1, index_2, values, x, y)
    return guess, min(max(abs(guess - linear) / 2, least), most)


# POINTS OF AN INDEX

def midpoints(index):
    return [(lower + upper) / 2 for lower, upper in zip(index, index[1:])]


def unseen_points(index_1, index_2):
    """One point a cell of the index, one third of the way into it along both axes.

    Midpoint refinement only adds dyadic fractions of a starting interval, which a third never is, so no
    refinement search lands on one of these.
    """
    check_index(index_1, "index_1")
    check_index(index_2, "index_2")
    return [(a + (b - a) / 3, c + (d - c) / 3) for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])]


def refined_size(size, rounds):
    """Points of an axis of `size` points after `rounds` rounds in which every interval is halved."""
    return 2 ** rounds * (size - 1) + 1


# REFINEMENT

class Refinement:
    """One table set (or one constraint table) refined at the midpoints of its intervals.

    Every point of a round is measured once for all the set's tables. A point is the midpoint of an interval
    on every index line of the other axis, or the centre of a cell. Where a measured value differs from bilinear
    interpolation of the current index by more than its bound, the midpoint joins its axis, and the table is
    complete at once, because every point of the halved grid has been measured.
    """

    def __init__(self, name, index_1, index_2, measured, bound):
        check_index(index_1, f"{name} index_1")
        check_index(index_2, f"{name} index_2")
        self.name = name
        self.index_1, self.index_2 = list(index_1), list(index_2)
        self.start = (list(index_1), list(index_2))
        self.bound = bound  # (table name, measured value) -> largest error allowed
        self.measured = {}
        self.tests = []
        self.rounds = 0
        self.pending = []
        for (x, y), found in measured.items():
            self.measured[(x, y)] = dict(found)
        missing = [(x, y) for x in self.index_1 for y in self.index_2 if (x, y) not in self.measured]
        if missing:
            raise GridError(f"{name}: starting index not measured at {missing[0]}")
        self.names = sorted(next(iter(self.measured.values())))

    def table(self, name):
        return {"index_1": list(self.index_1), "index_2": list(self.index_2),
                "values": [[self.measured[(x, y)][name] for y in self.index_2] for x in self.index_1]}

    def round_points(self):
        """Points of the next round: every point of the halved grid that is not measured yet, and the points
        already measured that this round judges."""
        rows, columns = midpoints(self.index_1), midpoints(self.index_2)
        points = [(x, y) for x in rows for y in self.index_2]
        points += [(x, y) for x in self.index_1 for y in columns]
        points += [(x, y) for x in rows for y in columns]
        self.pending = points
        return [point for point in points if point not in self.measured]

    def add(self, point, found):
        if set(found) != set(self.names):
            raise GridError(f"{self.name}: a point measures {sorted(found)}, the set holds {self.names}")
        self.measured[point] = dict(found)

    def close_round(self):
        """Judge the round's points against the current index; True when a midpoint joined."""
        if not self.pending:
            raise GridError(f"{self.name}: no round is open")
        missing = [point for point in self.pending if point not in self.measured]
        if missing:
            raise GridError(f"{self.name}: round {self.rounds + 1} has no value at {missing[0]}")
        tables = {name: self.table(name)["values"] for name in self.names}
        rows, columns = set(midpoints(self.index_1)), set(midpoints(self.index_2))
        self.rounds += 1
        join_1, join_2, centres = set(), set(), []
        for x, y in self.pending:
            for name in self.names:
                found = self.measured[(x, y)][name]
                interpolated = bilinear(self.index_1, self.index_2, tables[name], x, y, f"{self.name} {name}")
                error, bound = interpolated - found, self.bound(name, found)
                missed = abs(error) > bound
                if missed and x in rows and y in columns:
                    centres.append((x, y))
                elif missed:
                    (join_1 if x in rows else join_2).add(x if x in rows else y)
                self.tests.append({"round": self.rounds, "table": name, "index_1": x, "index_2": y,
                                   "measured": found, "interpolated": interpolated, "error": error,
                                   "bound": bound, "missed": missed})

        # A centre that misses where no edge did joins both axes, since its error cannot be told apart
        for x, y in centres:
            if x not in join_1 and y not in join_2:
                join_1.add(x)
                join_2.add(y)
        self.pending = []
        self.index_1 = sorted(set(self.index_1) | join_1)
        self.index_2 = sorted(set(self.index_2) | join_2)
        return bool(join_1 or join_2)

    def record(self):
        """What the refinement did, for the result file."""
        return {"rounds": self.rounds,
                "joined_index_1": [value for value in self.index_1 if value not in self.start[0]],
                "joined_index_2": [value for value in self.index_2 if value not in self.start[1]],
                "tests": self.tests}
