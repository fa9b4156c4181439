import math
from collections import Counter

import pytest

from vetch.search import SearchError, bisect, bracket, extrapolate, search

RESOLUTION = 0.5e-12
MAX_STEPS = 24
MAX_WIDEN = 8
GUESS, SPAN = 0.2e-9, 0.6e-9  # the spec's first bracket, -0.4 to 0.8 ns
WHAT = "D setup_rising rise_constraint at clock slew 0.01 ns, data slew 0.01 ns"


class Boundary:
    """Passes for offsets at or above the boundary, counting calls at each offset."""

    def __init__(self, boundary):
        self.boundary = boundary
        self.calls = Counter()

    def __call__(self, offset):
        self.calls[offset] += 1
        return offset >= self.boundary


# BISECTION

@pytest.mark.parametrize("boundary", [
    0.123456e-9,              # off the halving grid
    0.8e-9 - 0.2e-12,         # last interval, just below the passing end
    -0.4e-9 + 0.1e-12,        # first interval, just above the failing end
    0.2e-9,                   # on the first midpoint
])
def test_bisect_lands_within_resolution_above_the_boundary(boundary):
    predicate = Boundary(boundary)
    found = bisect(predicate, 0.8e-9, -0.4e-9, RESOLUTION, MAX_STEPS)
    assert found >= boundary
    assert found - boundary <= RESOLUTION
    assert max(predicate.calls.values()) == 1


def test_bisect_in_the_last_interval_keeps_the_passing_end():
    predicate = Boundary(0.8e-9 - 0.2e-12)
    assert bisect(predicate, 0.8e-9, -0.4e-9, RESOLUTION, MAX_STEPS) == 0.8e-9


@pytest.mark.parametrize("resolution", [0.0, -1e-12])
def test_bisect_resolution_must_be_positive(resolution):
    with pytest.raises(SearchError, match="resolution must be positive"):
        bisect(Boundary(0.123456e-9), 0.8e-9, -0.4e-9, resolution, MAX_STEPS)


def test_bisect_step_limit():
    needed = math.ceil(math.log2(1.2e-9 / RESOLUTION))
    assert needed == 12
    found = bisect(Boundary(0.123456e-9), 0.8e-9, -0.4e-9, RESOLUTION, needed)
    assert 0 <= found - 0.123456e-9 <= RESOLUTION
    with pytest.raises(SearchError, match="after 11 halvings"):
        bisect(Boundary(0.123456e-9), 0.8e-9, -0.4e-9, RESOLUTION, needed - 1)


# BRACKETING

def test_bracket_confirmed_at_first_try():
    predicate = Boundary(0.123456e-9)
    passing, failing = bracket(predicate, GUESS, SPAN, MAX_WIDEN, WHAT)
    assert (passing, failing) == (GUESS + SPAN, GUESS - SPAN)
    assert predicate.calls == Counter({passing: 1, failing: 1})


def test_bracket_widens_up_without_repeating_an_offset():
    predicate = Boundary(20e-9)
    passing, failing = bracket(predicate, GUESS, SPAN, MAX_WIDEN, WHAT)
    assert passing == pytest.approx(38e-9, rel=1e-12)
    assert failing == pytest.approx(18.8e-9, rel=1e-12)
    assert failing < 20e-9 <= passing
    assert max(predicate.calls.values()) == 1
    assert sorted(predicate.calls) == pytest.approx([0.8e-9, 2.0e-9, 4.4e-9, 9.2e-9, 18.8e-9, 38e-9], rel=1e-12)


def test_bracket_widens_down():
    predicate = Boundary(-20e-9)
    passing, failing = bracket(predicate, GUESS, SPAN, MAX_WIDEN, WHAT)
    assert passing == pytest.approx(-18.4e-9, rel=1e-12)
    assert failing == pytest.approx(-37.6e-9, rel=1e-12)
    assert failing < -20e-9 <= passing
    assert max(predicate.calls.values()) == 1


def test_search_end_to_end_never_repeats_an_offset():
    for boundary in (20e-9, -20e-9, 0.123456e-9):
        predicate = Boundary(boundary)
        found = search(predicate, GUESS, SPAN, RESOLUTION, MAX_WIDEN, MAX_STEPS, WHAT)
        assert 0 <= found - boundary <= RESOLUTION
        assert max(predicate.calls.values()) == 1


# Eight widenings reach guess + 511 spans up (306.8 ns) and guess - 511 spans down (-306.4 ns)
@pytest.mark.parametrize("boundary", [306e-9, -306e-9])
def test_bracket_within_the_widening_limit(boundary):
    passing, failing = bracket(Boundary(boundary), GUESS, SPAN, MAX_WIDEN, WHAT)
    assert failing < boundary <= passing


@pytest.mark.parametrize("boundary, message", [
    (307e-9, "no passing end up to 306.8000 ns after 8 widenings"),
    (-307e-9, "no failing end down to -306.4000 ns after 8 widenings"),
])
def test_bracket_widening_limit_names_the_arc(boundary, message):
    with pytest.raises(SearchError) as caught:
        bracket(Boundary(boundary), GUESS, SPAN, MAX_WIDEN, WHAT)
    assert str(caught.value).startswith(WHAT + ": ")
    assert message in str(caught.value)


def test_bracket_span_must_be_positive():
    with pytest.raises(SearchError, match=f"{WHAT}: bracket span must be positive"):
        bracket(Boundary(0.0), GUESS, 0.0, MAX_WIDEN, WHAT)


# EXTRAPOLATION

def test_extrapolate_linear_from_two_points():
    slews = [0.01e-9, 0.5e-9, 1.5e-9]
    seed = extrapolate([0.10e-9, 0.20e-9, None], slews, 2, None)
    # 0.20 + (0.20 - 0.10) / (0.5 - 0.01) * (1.5 - 0.5) ns
    assert seed == pytest.approx(0.20e-9 + 0.10e-9 / 0.49 * 1.0, rel=1e-12)
    assert seed == pytest.approx(0.404082e-9, rel=1e-6)


def test_extrapolate_between_points():
    seed = extrapolate([0.10e-9, None, 0.30e-9], [0.0, 1.0, 4.0], 1, None)
    assert seed == pytest.approx(0.15e-9, rel=1e-12)


def test_extrapolate_one_point_gives_that_point():
    assert extrapolate([None, 0.25e-9, None], [0.01e-9, 0.5e-9, 1.5e-9], 2, -1.0) == 0.25e-9


def test_extrapolate_no_point_gives_the_default():
    assert extrapolate([None, None, None], [0.01e-9, 0.5e-9, 1.5e-9], 0, 0.2e-9) == 0.2e-9
    assert extrapolate([], [0.01e-9], 0, None) is None


def test_extrapolate_ignores_the_point_at_its_own_position():
    assert extrapolate([0.5e-9, 0.25e-9], [0.01e-9, 0.5e-9], 1, None) == 0.5e-9
