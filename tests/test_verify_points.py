import argparse
import json
import subprocess
import sys

import numpy
import pytest

from batch import run as batch_run
from liberty_cases import case, command, kit_report, points_report, record_description, stamped
from test_ngspice import run_python
from vetch import direct, pending, points, verify
from vetch.budget import BudgetError, bound_of, error_bounds
from vetch.grid import bilinear, unseen_points
from vetch.results import DIGEST, measured_digest
from vetch.spec import ROOT, bench
from vetch.testbench import Trial
from vetch.testbench.layout import Layout
from vetch.kit_gate import REPORT_DIGEST
from vetch.worker import TrialError

CELL = "sky130_fd_sc_hd__dfxtp_4"
PS = 1e-12
THRESHOLDS = {
    "input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
    "slew_lower_rise": 20.0, "slew_lower_fall": 20.0, "slew_upper_rise": 80.0, "slew_upper_fall": 80.0,
    "slew_derate": 1.0,
}
VDD = 1.8
BOUNDS = error_bounds(bench(), "spec/bench.toml")
CONSTRAINT_BOUND = bound_of(BOUNDS, "constraint")
DELAY_BOUND = bound_of(BOUNDS, "delay")

SLEWS = [0.01e-9, 0.5e-9, 1.5e-9]
REFINED_SLEWS = [0.01e-9, 0.255e-9, 0.5e-9, 1.5e-9]
LOADS = [0.5e-15, 5e-15, 50e-15]
DRIVE = {"Q": [[0.5e-15, 0.28e-9], [0.54658e-12, 4.8e-9]]}

# Planes that bilinear interpolation meets exactly: base, slope along index_1, slope along index_2
DELAY_PLANES = {"cell_rise": (300 * PS, 0.2, 2000.0), "cell_fall": (320 * PS, 0.15, 1800.0),
                "rise_transition": (30 * PS, 0.05, 4000.0), "fall_transition": (25 * PS, 0.04, 3000.0)}
CONSTRAINT_PLANES = {("D:setup_rising", "rise_constraint"): (70 * PS, 0.1, 0.12),
                     ("D:setup_rising", "fall_constraint"): (110 * PS, 0.2, 0.3),
                     ("D:hold_rising", "rise_constraint"): (-30 * PS, -0.05, -0.1),
                     ("D:hold_rising", "fall_constraint"): (-35 * PS, -0.1, -0.2)}


def table(index_1, index_2, values):
    return {"index_1": list(index_1), "index_2": list(index_2), "values": [list(row) for row in values]}


def plane_value(plane, x, y):
    base, along_1, along_2 = plane
    return base + along_1 * x + along_2 * y


def plane_table(plane, index_1, index_2):
    return table(index_1, index_2, [[plane_value(plane, x, y) for y in index_2] for x in index_1])


# SYNTHETIC RESULTS

def results():
    """Stamped results of dfxtp_4 whose tables are planes, the setup rise table and the cell_rise table on a
    refined index of their own."""
    delay = {name: plane_table(plane, REFINED_SLEWS if name == "cell_rise" else SLEWS, LOADS)
             for name, plane in DELAY_PLANES.items()}
    arcs = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "when": None, "group": "CLK->Q", "tables": delay}]
    for timing_type in ("setup_rising", "hold_rising"):
        group = f"D:{timing_type}"
        tables = {}
        for name in ("rise_constraint", "fall_constraint"):
            index_1 = REFINED_SLEWS if (group, name) == ("D:setup_rising", "rise_constraint") else SLEWS
            tables[name] = plane_table(CONSTRAINT_PLANES[(group, name)], index_1, SLEWS)
        arcs.append({"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "when": None, "group": group,
                     "tables": tables})
    loads = {"capacitance": 1.9e-15, "rise_capacitance": 1.8e-15, "fall_capacitance": 1.9e-15}
    found = {"cell": CELL, "corner": "tt", "kit_liberty": "sky130_fd_sc_hd__tt_025C_1v80",
             "config": {"name": "baseline", "corner": "tt"}, "flavour": "plain",
             "criterion": {"name": "pushout", "percent": 10.0, "settle_fraction": 0.1, "glitch_fraction": 0.1},
             "tables": ["capacitance", "constraint", "delay"], "drive": {"settle": DRIVE},
             "pins": {"CLK": dict(loads), "D": dict(loads)}, "arcs": arcs}
    return stamped(record_description(found))


def write_results(folder, found):
    path = folder / f"{CELL}.json"
    path.write_text(json.dumps(found))
    return path


# COMPARISON

INDEX = [0.0, 3e-10]


def single(error, direct, bound):
    """Verdict of a one-cell flat table that stands `error` above the direct value at its unseen point."""
    found = plane_table((direct + error, 0.0, 0.0), INDEX, INDEX)
    (x, y), = unseen_points(INDEX, INDEX)
    return points.compare_table(found, {(x, y): direct}, bound, "test")


@pytest.mark.parametrize("error, passes", [(4.99, True), (5.01, False), (-4.99, True), (-5.01, False)])
def test_constraint_bound(error, passes):
    verdict = single(error * PS, 80 * PS, lambda value: CONSTRAINT_BOUND("rise_constraint", value))
    assert verdict["pass"] is passes
    assert verdict["worst"]["bound"] == pytest.approx(5 * PS)
    assert verdict["worst"]["error"] == pytest.approx(error * PS)


# Below 40 ps the 2 ps floor holds, above it 5% of the direct value
@pytest.mark.parametrize("direct, error, passes", [
    (30, 1.99, True), (30, 2.01, False), (30, -2.01, False),
    (40, 1.99, True), (40, 2.01, False), (40, -2.01, False),
    (60, 2.99, True), (60, -2.99, True), (60, 3.01, False), (60, -3.01, False),
])
def test_delay_bound_about_the_crossover(direct, error, passes):
    verdict = single(error * PS, direct * PS, lambda value: DELAY_BOUND("cell_rise", value))
    assert verdict["pass"] is passes
    assert verdict["worst"]["bound"] == pytest.approx(max(2, direct * 0.05) * PS)


def test_delay_bound_is_a_percentage_of_the_direct_value():
    # Interpolated 100 ps against a direct 95 ps: 5% of 95 ps is 4.75 ps, so an error of 4.9 ps misses
    verdict = single(4.9 * PS, 95.1 * PS, lambda value: DELAY_BOUND("cell_fall", value))
    assert verdict["worst"]["interpolated"] == pytest.approx(100 * PS)
    assert verdict["worst"]["bound"] == pytest.approx(0.05 * 95.1 * PS)
    assert verdict["pass"] is False


def two_point_table(first, second, bound, direct=(100 * PS, 100 * PS)):
    """Three cells along index_2, flat over the first two columns and over the last two. The unseen points of the
    outer cells stand `first` and `second` above their direct values, the middle one on its value."""
    index_2 = [0.0, 3e-10, 6e-10, 9e-10]
    a, middle, b = unseen_points(INDEX, index_2)
    low, high = direct[0] + first, direct[1] + second
    found = table(INDEX, index_2, [[low, low, high, high]] * 2)
    values = {a: direct[0], middle: bilinear(INDEX, index_2, found["values"], *middle), b: direct[1]}
    return points.compare_table(found, values, bound, "test"), a, b


@pytest.mark.parametrize("first, second", [(4 * PS, -6 * PS), (-6 * PS, 4 * PS)])
def test_worst_constraint_point_in_both_orders(first, second):
    verdict, a, b = two_point_table(first, second, lambda value: CONSTRAINT_BOUND("fall_constraint", value))
    worst = a if abs(first) > abs(second) else b
    assert (verdict["worst"]["index_1"], verdict["worst"]["index_2"]) == worst
    assert verdict["worst"]["error"] == pytest.approx(-6 * PS)
    assert verdict["misses"] == 1 and verdict["pass"] is False


@pytest.mark.parametrize("order", [0, 1])
def test_worst_delay_point_is_the_largest_share_of_its_bound(order):
    # 2.5 ps on 30 ps (bound 2 ps) is worse than 3.5 ps on 100 ps (bound 5 ps)
    errors, directs = [2.5 * PS, 3.5 * PS], [30 * PS, 100 * PS]
    if order:
        errors, directs = errors[::-1], directs[::-1]
    verdict, a, b = two_point_table(*errors, lambda value: DELAY_BOUND("cell_rise", value), tuple(directs))
    worst = verdict["worst"]
    assert worst["error"] == pytest.approx(2.5 * PS)
    assert worst["direct"] == pytest.approx(30 * PS)
    assert (worst["index_1"], worst["index_2"]) == (b if order else a)


def test_table_whose_corners_all_differ():
    index_1, index_2 = [0.0, 3e-10], [0.0, 3e-10, 9e-10]
    found = table(index_1, index_2, [[10 * PS, 20 * PS, 50 * PS], [40 * PS, 80 * PS, 30 * PS]])
    assert unseen_points(index_1, index_2) == [(pytest.approx(1e-10), pytest.approx(1e-10)),
                                               (pytest.approx(1e-10), pytest.approx(5e-10))]

    # Weights 2/3 and 1/3 on both axes: (4 x 10 + 2 x 40 + 2 x 20 + 80) / 9 and (4 x 20 + 2 x 80 + 2 x 50 + 30) / 9
    first, second = 240 / 9, 370 / 9
    direct = dict(zip(unseen_points(index_1, index_2), [20 * PS, 40 * PS]))
    verdict = points.compare_table(found, direct, lambda value: CONSTRAINT_BOUND("rise_constraint", value), "test")
    interpolated, errors = zip(*[(test["interpolated"], test["error"]) for test in verdict["tests"]])
    assert interpolated == (pytest.approx(first * PS), pytest.approx(second * PS))
    assert errors == (pytest.approx((first - 20) * PS), pytest.approx((second - 40) * PS))
    assert [test["pass"] for test in verdict["tests"]] == [False, True]
    assert verdict["worst"]["error"] == pytest.approx((first - 20) * PS)


def test_worst_text():
    entry = {"kind": "constraint", "worst": {"error": 6.23 * PS, "bound": 5 * PS, "index_1": 0.17333e-9,
                                             "index_2": 0.8333e-9}}
    assert points.worst_text(entry) == "worst 6.2 ps at clock slew 0.173 ns, data slew 0.833 ns, bound 5 ps"
    entry = {"kind": "delay", "worst": {"error": -3.04 * PS, "bound": 2.51 * PS, "index_1": 0.934e-9,
                                        "index_2": 0.0287e-12}}
    assert points.worst_text(entry) == "worst -3.0 ps at slew 0.934 ns, load 0.0287 pF, bound 2.51 ps"


# MEASUREMENT ON SYNTHETIC WAVEFORMS

# Samples every 0.07 ns, so that no threshold falls on a sample
TIME = numpy.arange(0, 8e-9, 0.07e-9)


def ramps(*corners):
    """A piecewise-linear wave on TIME through (time, level) corners, flat before the first and after the last."""
    times, levels = zip(*corners)
    return numpy.interp(TIME, times, levels)


def test_crossings_of_a_linear_ramp():
    wave = ramps((1e-9, 0.0), (2e-9, VDD))
    assert direct.crossings(TIME, wave, 0.5 * VDD, True, 0.0, 8e-9) == pytest.approx([1.5e-9], abs=1e-15)
    assert direct.crossings(TIME, wave, 0.2 * VDD, True, 0.0, 8e-9) == pytest.approx([1.2e-9], abs=1e-15)
    assert len(direct.crossings(TIME, wave, 0.5 * VDD, False, 0.0, 8e-9)) == 0
    assert len(direct.crossings(TIME, wave, 0.5 * VDD, True, 1.5e-9, 8e-9)) == 0


def test_output_timing_of_a_rising_and_a_falling_ramp():
    rising = ramps((1.3e-9, 0.0), (1.8e-9, VDD))
    falling = ramps((1.3e-9, VDD), (2.1e-9, 0.0))

    # 50% at 1.55 ns and 20% to 80% over 0.3 ns; 50% at 1.7 ns and 80% to 20% over 0.48 ns
    delay, slew = direct.output_timing(TIME, rising, True, 1.1e-9, 1.0e-9, 4e-9, VDD, THRESHOLDS)
    assert delay == pytest.approx(0.45e-9, abs=1e-15)
    assert slew == pytest.approx(0.3e-9, abs=1e-15)
    delay, slew = direct.output_timing(TIME, falling, False, 1.1e-9, 1.0e-9, 4e-9, VDD, THRESHOLDS)
    assert delay == pytest.approx(0.6e-9, abs=1e-15)
    assert slew == pytest.approx(0.48e-9, abs=1e-15)

    # Slew thresholds of 10% and 90% derated by 0.8 to a 20% to 80% slew
    derated = dict(THRESHOLDS, slew_lower_rise=10.0, slew_upper_rise=90.0, slew_derate=0.8)
    _, slew = direct.output_timing(TIME, rising, True, 1.1e-9, 1.0e-9, 4e-9, VDD, derated)
    assert slew == pytest.approx(0.4e-9 / 0.8, abs=1e-15)

    with pytest.raises(direct.EventError, match="no falling crossing"):
        direct.output_timing(TIME, rising, False, 1.1e-9, 1.0e-9, 4e-9, VDD, THRESHOLDS)


def test_output_timing_takes_the_final_swing():
    # A glitch to 70% of VDD and back before the output rises for good from 2.0 ns to 2.5 ns
    wave = ramps((1.3e-9, 0.0), (1.5e-9, 0.7 * VDD), (1.7e-9, 0.0), (2.0e-9, 0.0), (2.5e-9, VDD))
    delay, slew = direct.output_timing(TIME, wave, True, 1.1e-9, 1.0e-9, 4e-9, VDD, THRESHOLDS)
    assert delay == pytest.approx(2.25e-9 - 1.1e-9, abs=1e-15)
    assert slew == pytest.approx(0.3e-9, abs=1e-15)


def events_waves():
    """Clock ramps of 0.2 ns centred on 1.1 ns and 5.1 ns; Q rises after the first and falls after the second."""
    clock = ramps((1.0e-9, 0.0), (1.2e-9, VDD), (3.0e-9, VDD), (3.02e-9, 0.0), (5.0e-9, 0.0), (5.2e-9, VDD))
    q = ramps((1.3e-9, 0.0), (1.8e-9, VDD), (5.4e-9, VDD), (5.9e-9, 0.0))
    return {"time": TIME, "v(clk)": clock, "v(q)": q}


def test_event_timing_of_both_edges():
    waves = events_waves()
    rise = direct.event_timing(waves, "CLK", ("Q", True, 1.1e-9, 3.0e-9), 0.2e-9, VDD, THRESHOLDS, 0.1)
    fall = direct.event_timing(waves, "CLK", ("Q", False, 5.1e-9, 7.9e-9), 0.2e-9, VDD, THRESHOLDS, 0.1)
    assert rise == (pytest.approx(0.45e-9, abs=1e-15), pytest.approx(0.3e-9, abs=1e-15))
    assert fall == (pytest.approx(0.55e-9, abs=1e-15), pytest.approx(0.3e-9, abs=1e-15))

    # An event of the wrong sense ends on the wrong rail
    assert direct.event_timing(waves, "CLK", ("Q", False, 1.1e-9, 3.0e-9), 0.2e-9, VDD, THRESHOLDS, 0.1) is None


def test_event_that_does_not_settle():
    waves = events_waves()
    waves["v(q)"] = ramps((1.3e-9, 0.0), (1.8e-9, 0.85 * VDD))
    assert direct.event_timing(waves, "CLK", ("Q", True, 1.1e-9, 3.0e-9), 0.2e-9, VDD, THRESHOLDS, 0.1) is None
    assert direct.event_timing(waves, "CLK", ("Q", True, 1.1e-9, 3.0e-9), 0.2e-9, VDD, THRESHOLDS, 0.2) is not None


def test_event_without_its_clock_edge():
    waves = events_waves()
    with pytest.raises(direct.EventError, match="the input does not rise"):
        direct.event_timing(waves, "CLK", ("Q", True, 2.0e-9, 3.0e-9), 0.2e-9, VDD, THRESHOLDS, 0.1)


def test_settled_at_the_window_end():
    wave = ramps((1.0e-9, 0.0), (2.0e-9, VDD))
    assert direct.settled(TIME, wave, True, 3e-9, VDD, 0.1)
    assert not direct.settled(TIME, wave, True, 1.8e-9, VDD, 0.1)
    assert direct.settled(TIME, wave, True, 1.91e-9, VDD, 0.1)
    assert not direct.settled(TIME, wave, False, 3e-9, VDD, 0.1)


# CONSTRAINT JOB ON SYNTHETIC TRIALS

class StubLayout:
    """Constraint trials with the clock ramp centred on 1 ns and the data offset kept in the parameters."""

    def length(self, slew):
        return slew / 0.6

    def relaxed_window(self, clock_slew):
        return 3e-9

    def relaxed_offset(self, kind, clock_slew, data_slew, window):
        return 1e-9

    def loads(self):
        return {"Q": 5e-15}

    def window_setting(self, slew, loads, window):
        return "stub window"

    def constraint(self, data, kind, data_rising, clock_slew, data_slew, offset, window, side=None):
        return Trial({"offset": offset}, 1e-9 + window, [("Q", True, 1e-9, 1e-9 + window)], f"stub at {offset:.4e}")

    def states_of(self, section, pin, related=None, when=None):
        return [{}]

    reference = Layout.reference


class StubBench:
    """Q rises 0.3 ns after the clock for a data lead of 0.1 ns or more, later for a shorter lead, and not at
    all for a negative one, so that the 10% pushout falls at a lead of 0.085 ns."""

    description = {"clock": "CLK", "inputs": ["CLK", "D"]}
    vdd = VDD
    thresholds = THRESHOLDS
    settle_band = 0.1

    def __init__(self, delay=None):
        self.layout = StubLayout()
        self.delay = delay or (lambda offset: 0.3e-9 + 2 * max(0.1e-9 - offset, 0.0) if offset >= 0 else None)

    def use(self, drive):
        pass

    def run(self, trial):
        time = numpy.arange(0, trial.stop + 5e-12, 5e-12)
        span = self.layout.length(0.1e-9)
        clock = numpy.interp(time, [1e-9 - span / 2, 1e-9 + span / 2], [0.0, VDD])
        delay = self.delay(trial.parameters["offset"])
        q = numpy.zeros_like(time)
        if delay is not None:
            q = numpy.interp(time, [1e-9 + delay - 0.05e-9, 1e-9 + delay + 0.05e-9], [0.0, VDD])
        return {"time": time, "v(clk)": clock, "v(q)": q}

    def failure(self, trial, message):
        return TrialError(message)


SEARCH = {"resolution_s": 0.5e-12, "max_widen": 8, "max_steps": 24, "window_factor": 3.0}
PUSHOUT = {"name": "pushout", "percent": 10.0, "settle_fraction": 0.1, "glitch_fraction": 0.1}


def stub_search(bench, guess=0.07e-9, span=0.02e-9):
    return direct.direct_constraint.__wrapped__(bench, "D", "setup", True, 0.1e-9, 0.1e-9, guess, span,
                                                "D:setup_rising rise_constraint stub point", PUSHOUT, SEARCH, DRIVE)


@pytest.mark.parametrize("guess, span", [(0.07e-9, 0.02e-9), (0.3e-9, 0.002e-9), (-0.2e-9, 0.002e-9)])
def test_constraint_job_finds_the_pushout_boundary(guess, span):
    found = stub_search(StubBench(), guess, span)
    assert found["reference"] == {"Q": pytest.approx(0.3e-9, abs=1e-15)}
    assert found["window"] == pytest.approx(0.9e-9, abs=1e-15)
    assert 0.085e-9 - 1e-18 <= found["value"] <= 0.0855e-9 + 1e-18


def test_constraint_job_without_a_passing_end():
    bench = StubBench(lambda offset: 0.3e-9 if offset == 1e-9 else 0.5e-9)
    with pytest.raises(TrialError, match="D:setup_rising rise_constraint stub point: no passing end"):
        stub_search(bench)


def test_constraint_job_whose_reference_does_not_complete():
    with pytest.raises(TrialError, match="relaxed reference does not complete"):
        stub_search(StubBench(lambda offset: None))


# GATE RUN WITH A FAKE POOL

class FakeRunner:
    """Stands in for the pool: direct values from the planes, a constraint shifted by `shift`, and `trials` trials
    a job."""

    shift = {}
    trials = 1
    calls = []

    def __init__(self, job, workers, restarts):
        self.job = job

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, calls, finished=None):
        FakeRunner.calls = calls
        outcomes = []
        for index, (function, arguments) in enumerate(calls):
            if function is direct.direct_delay:
                _, _, slew, load, _, _, _ = arguments
                outcome = {"values": {name: plane_value(plane, slew, load) for name, plane in DELAY_PLANES.items()}}
            else:
                assert function is direct.direct_constraint
                (kind, data_rising, clock_slew, data_slew), what = arguments[1:5], arguments[7]
                key = (f"D:{kind}_rising", "rise_constraint" if data_rising else "fall_constraint")
                assert what.startswith(f"{key[0]} {key[1]} unseen point at clock slew")
                value = plane_value(CONSTRAINT_PLANES[key], clock_slew, data_slew)
                outcome = {"value": value - self.shift.get(key, 0.0)}
            outcome.update(trials={"simulated": self.trials, "cached": 0}, ngspice="ngspice-fake")
            outcomes.append(outcome)
            if finished:
                finished(index, outcome)
        return outcomes


@pytest.fixture
def fake_pool(tmp_path, monkeypatch):
    real = points.prepare

    def prepare(*arguments, **options):
        run = real(*arguments, **options)
        run["job"] = dict(run["job"], run_folder=str(tmp_path / "run"), cache_folder=str(tmp_path / "cache"))
        return run

    monkeypatch.setattr(points, "prepare", prepare)
    monkeypatch.setattr(points, "Runner", FakeRunner)
    monkeypatch.setattr(FakeRunner, "shift", {})
    monkeypatch.setattr(FakeRunner, "trials", 1)
    monkeypatch.setattr(FakeRunner, "calls", [])
    return tmp_path


def test_gate_on_planes_passes_every_table(fake_pool):
    found = results()
    report = points.run_gate(write_results(fake_pool, found), workers=2)
    entries = {(entry["group"], entry["table"]): entry for entry in report["tables"]}
    assert len(entries) == 8
    assert all(entry["pass"] for entry in entries.values())
    assert all(abs(entry["worst"]["error"]) < 1e-20 for entry in entries.values())

    # Each table on its own final index; the delay trials cover every delay table's points once
    assert entries[("CLK->Q", "cell_rise")]["points"] == 3 * 2
    assert entries[("CLK->Q", "cell_fall")]["points"] == 2 * 2
    assert entries[("D:setup_rising", "rise_constraint")]["points"] == 3 * 2
    assert entries[("D:hold_rising", "fall_constraint")]["points"] == 2 * 2
    delay_calls = [function for function, _ in FakeRunner.calls if function is direct.direct_delay]
    assert len(delay_calls) == 3 * 2 + 2
    assert report["budget"]["CLK->Q"] == {"trials": 8, "limit": 16 * 8, "searches": 8}
    assert report["budget"]["D:setup_rising rise_constraint"] == {"trials": 6, "limit": 16 * 6, "searches": 6}
    assert report["results_sha256"] == found[DIGEST]
    assert points.points_failures(report, found) == set()


def test_gate_seeds_each_search_from_its_table(fake_pool):
    points.run_gate(write_results(fake_pool, results()), workers=2)
    for function, arguments in FakeRunner.calls:
        if function is direct.direct_constraint:
            kind, data_rising, clock_slew, data_slew, guess, span = arguments[1:7]
            key = (f"D:{kind}_rising", "rise_constraint" if data_rising else "fall_constraint")
            assert guess == pytest.approx(plane_value(CONSTRAINT_PLANES[key], clock_slew, data_slew), abs=1e-18)
            assert span == pytest.approx(0.002e-9)  # a plane needs no more than the least span


def test_gate_finds_a_planted_constraint_error(fake_pool):
    FakeRunner.shift = {("D:hold_rising", "rise_constraint"): 5.2 * PS, ("D:setup_rising", "fall_constraint"): 4.8 * PS}
    found = results()
    report = points.run_gate(write_results(fake_pool, found), workers=2)
    entries = {(entry["group"], entry["table"]): entry for entry in report["tables"]}
    missed = entries[("D:hold_rising", "rise_constraint")]
    assert missed["pass"] is False and missed["misses"] == 4
    assert missed["worst"]["error"] == pytest.approx(5.2 * PS)
    assert entries[("D:setup_rising", "fall_constraint")]["pass"] is True
    assert points.points_failures(report, found) == {"D:hold_rising"}


def test_gate_over_its_trial_limit_names_the_table(fake_pool):
    FakeRunner.trials = 17
    with pytest.raises(BudgetError, match=r"^D:setup_rising rise_constraint: 102 trials, over its limit of 96"):
        points.run_gate(write_results(fake_pool, results()), workers=2)


@pytest.mark.parametrize("key, change, message", [
    ("criterion", {"percent": 20.0}, "is not the spec's"),
    ("config", {"tstep_ns": 0.0025}, "configuration settings tstep_ns that differ from"),
    ("config", {"corner": "ss"}, "configuration settings corner that differ from"),
])
def test_gate_refuses_results_of_other_settings(fake_pool, key, change, message):
    found = results()
    found[key] = dict(found[key], **change)
    with pytest.raises(points.PointsGateError, match=message):
        points.run_gate(write_results(fake_pool, stamped(found)), workers=2)
    assert FakeRunner.calls == []


def test_gate_refuses_a_description_changed_since_the_run(fake_pool):
    cells = fake_pool / "cells"
    cells.mkdir()
    text = (ROOT / "spec" / "cells" / "dfxtp_4.toml").read_text()
    (cells / "dfxtp_4.toml").write_text(text.replace('Q = "IQ"', 'Q = "(IQ)"'))
    with pytest.raises(points.PointsGateError, match=r"cells/dfxtp_4.toml has changed since the run, which read "
                                                     r"spec/cells/dfxtp_4.toml; run the target again"):
        points.run_gate(write_results(fake_pool, results()), workers=2, cells=cells)
    assert FakeRunner.calls == []


def test_gate_refuses_results_without_their_description(fake_pool):
    found = results()
    del found["description"]
    with pytest.raises(points.PointsGateError, match="records no cell description"):
        points.run_gate(write_results(fake_pool, stamped(found)), workers=2)
    assert FakeRunner.calls == []


class FailingRunner(FakeRunner):
    def map(self, calls, finished=None):
        raise TrialError("D setup rise at clock 0.1733 ns: no passing end; rerun deck failed-1.sp")


@pytest.mark.parametrize("runner, trials, message", [
    (FakeRunner, 17, "D:setup_rising rise_constraint: 102 trials, over its limit of 96"),
    (FailingRunner, 1, "no passing end; rerun deck failed-1.sp"),
])
def test_gate_that_fails_mid_run_leaves_no_report(fake_pool, monkeypatch, capsys, runner, trials, message):
    monkeypatch.setattr(verify, "stop_on_signals", lambda: None)
    monkeypatch.setattr(points, "Runner", runner)
    monkeypatch.setattr(FakeRunner, "trials", trials)
    out = fake_pool / "verify" / f"{CELL}.points.json"
    out.parent.mkdir()
    out.write_text("{}\n")
    arguments = argparse.Namespace(results=str(write_results(fake_pool, results())), out=str(out), workers=2,
                                   spec=None, cells=None)
    assert verify.points_main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not out.exists() and not out.with_suffix(".md").exists()


def test_gate_writes_its_report_and_a_line_a_table(fake_pool, monkeypatch, capsys):
    monkeypatch.setattr(verify, "stop_on_signals", lambda: None)
    FakeRunner.shift = {("D:hold_rising", "fall_constraint"): -6 * PS}
    out = fake_pool / "verify" / f"{CELL}.points.json"
    arguments = argparse.Namespace(results=str(write_results(fake_pool, results())), out=str(out), workers=2,
                                   spec=None, cells=None)
    assert verify.points_main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 8
    assert lines[-1] == (f"{CELL} tt D:hold_rising fall_constraint: worst -6.0 ps at clock slew 0.173 ns, "
                         f"data slew 0.173 ns, bound 5 ps, 4 of 4 points over, MISS")
    report = json.loads(out.read_text())
    assert report[REPORT_DIGEST] == measured_digest(report, REPORT_DIGEST)
    assert "| D:hold_rising | fall_constraint | 4 | 4 | -6.0 ps |" in out.with_suffix(".md").read_text()


# COMMAND LINE

def gate(*arguments):
    return subprocess.run([sys.executable, "-m", "vetch.verify", "points", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def unstamped(found):
    return {key: value for key, value in found.items() if key != DIGEST}


def lacking_table():
    found = results()
    del found["arcs"][0]["tables"]["fall_transition"]
    return json.dumps(stamped(found))


def edited_value():
    found = results()
    found["arcs"][1]["tables"]["rise_constraint"]["values"][0][0] += 1 * PS
    return json.dumps(found)


def unknown_table():
    found = results()
    found["arcs"][1]["tables"]["min_pulse_width"] = found["arcs"][1]["tables"]["rise_constraint"]
    return json.dumps(stamped(found))


@pytest.mark.parametrize("text, message", [
    (None, "no such result file"),
    ('{"cell": "sky130_fd_sc_hd__dfxtp_4", "arcs": [', "not a result file"),
    (edited_value, "so they were changed after the run"),
    (lambda: json.dumps(unstamped(results())), f"records no {DIGEST}"),
    (lacking_table, "CLK->Q: no fall_transition table"),
    (unknown_table, "min_pulse_width is no constraint table"),
])
def test_command_that_cannot_run_leaves_no_report(tmp_path, text, message):
    path = tmp_path / f"{CELL}.json"
    if text is not None:
        path.write_text(text() if callable(text) else text)
    out = tmp_path / "verify" / f"{CELL}.points.json"
    out.parent.mkdir()
    out.write_text("{}\n")
    out.with_suffix(".md").write_text("stale\n")
    run = gate("--results", path, "--out", out, "--workers", 1)
    assert run.returncode == 1
    assert message in run.stderr
    assert run.stdout == ""
    assert not out.exists() and not out.with_suffix(".md").exists()


def test_command_refuses_a_worker_count(tmp_path):
    path = write_results(tmp_path, results())
    run = gate("--results", path, "--out", tmp_path / "out.points.json", "--workers", 0)
    assert run.returncode == 1
    assert "worker count 0" in run.stderr


# WRITER

def passing_kit(found, folder):
    path = folder / "kit.json"
    path.write_text(json.dumps(kit_report(found)))
    return path


def liberty_case(folder):
    found = stamped(case("dfxtp_4"))
    path = folder / "dfxtp_4.json"
    path.write_text(json.dumps(found))
    return found, path


def test_writer_leaves_out_a_cell_with_a_missed_table(tmp_path):
    found, results_path = liberty_case(tmp_path)
    report = tmp_path / "points.json"
    report.write_text(json.dumps(points_report(found, {("D:setup_rising", "fall_constraint")})))
    out = tmp_path / "dfxtp_4.lib"
    run = command("write", "--results", results_path, "--corner", "tt", "--out", out, "--points-report", report,
                  "--leave-out-report", passing_kit(found, tmp_path))
    assert run.returncode == 0, run.stderr
    assert (f"{out}: holds the library header and no cell, because sky130_fd_sc_hd__dfxtp_4 is left out: "
            f"D:setup_rising miss the unseen-point gate") in run.stdout
    text = out.read_text()
    assert "cell (" not in text and "nom_voltage" in text

    # A report with every table passing leaves the cell in
    report.write_text(json.dumps(points_report(found)))
    run = command("write", "--results", results_path, "--corner", "tt", "--out", out, "--points-report", report,
                  "--leave-out-report", passing_kit(found, tmp_path))
    assert run.returncode == 0, run.stderr
    assert "left out" not in run.stdout
    assert "cell (" in out.read_text()


def test_writer_names_both_gates(tmp_path):
    found, results_path = liberty_case(tmp_path)
    kit_path = tmp_path / "kit.json"
    kit_path.write_text(json.dumps(kit_report(found, {"CLK->Q"})))
    points_path = tmp_path / "points.json"
    points_path.write_text(json.dumps(points_report(found, {("D:hold_rising", "rise_constraint")})))
    run = command("write", "--results", results_path, "--corner", "tt", "--out", tmp_path / "out.lib",
                  "--leave-out-report", kit_path, "--points-report", points_path)
    assert run.returncode == 0, run.stderr
    assert "left out: CLK->Q miss the kit gate and D:hold_rising miss the unseen-point gate" in run.stdout


def other_results(report):
    report["results_sha256"] = "0" * 64


def dropped_table(report):
    report["tables"].pop()


def garbled_verdict(report):
    report["tables"][0]["pass"] = "yes"


def kit_shaped(report):
    report["gate"] = "kit"


@pytest.mark.parametrize("change, message", [
    (other_results, f"judged results with {DIGEST} 0000"),
    (dropped_table, "no verdict for CLK->Q fall_transition"),
    (garbled_verdict, "has no pass true or false"),
    (kit_shaped, "not a points report"),
])
def test_writer_refuses_a_report(tmp_path, change, message):
    found, results_path = liberty_case(tmp_path)
    report = tmp_path / "points.json"
    report.write_text(json.dumps(points_report(found, change=change)))
    out = tmp_path / "dfxtp_4.lib"
    out.write_text("library (earlier) {\n}\n")
    run = command("write", "--results", results_path, "--corner", "tt", "--out", out, "--points-report", report,
                  "--leave-out-report", passing_kit(found, tmp_path))
    assert run.returncode == 1
    assert message in run.stderr
    assert not out.exists()


def test_writer_refuses_an_edited_report(tmp_path):
    found, results_path = liberty_case(tmp_path)
    edited = points_report(found, {("CLK->Q", "cell_rise")})
    for entry in edited["tables"]:
        entry["pass"] = True
    report = tmp_path / "points.json"
    report.write_text(json.dumps(edited))
    out = tmp_path / "dfxtp_4.lib"
    run = command("write", "--results", results_path, "--corner", "tt", "--out", out, "--points-report", report,
                  "--leave-out-report", passing_kit(found, tmp_path))
    assert run.returncode == 1
    assert f"{report}: {REPORT_DIGEST} " in run.stderr and "changed after the points gate wrote it" in run.stderr
    assert not out.exists()


# PENDING ROWS

SETUP_FALL = f"points:baseline/pushout/{CELL}/tt/D:setup_rising/fall_constraint"
HOLD_RISE = f"points:baseline/pushout/{CELL}/tt/D:hold_rising/rise_constraint"
MISSED_TEXT = "worst 6.2 ps at clock slew 0.17 ns, data slew 0.17 ns, bound 5 ps"


def missed_report():
    return points_report(results(), {("D:setup_rising", "fall_constraint")})


def test_pending_miss_without_row():
    assert pending.check_points({}, [missed_report()]) == [f"{SETUP_FALL}: misses ({MISSED_TEXT}) and has no row"]


def test_pending_miss_with_its_row():
    rows = {SETUP_FALL: f"{MISSED_TEXT}; the cell is left out of the written library"}
    assert pending.check_points(rows, [missed_report()]) == []
    assert pending.points_rows_needed([missed_report()]) == rows


def test_pending_row_for_a_passing_table():
    rows = {SETUP_FALL: MISSED_TEXT, HOLD_RISE: "worst 5.5 ps at clock slew 0.17 ns, data slew 0.17 ns, bound 5 ps"}
    assert pending.check_points(rows, [missed_report()]) == [
        f"{HOLD_RISE}: passes (worst 1.0 ps at clock slew 0.17 ns, data slew 0.17 ns, bound 5 ps) "
        f"and must leave the list"]


def test_pending_row_with_another_figure():
    rows = {SETUP_FALL: "worst 6.3 ps at clock slew 0.17 ns, data slew 0.17 ns, bound 5 ps"}
    assert pending.check_points(rows, [missed_report()]) == [
        f"{SETUP_FALL}: misses with {MISSED_TEXT}, which its row does not give"]


def test_pending_row_for_a_table_the_report_lacks():
    absent = f"points:baseline/pushout/{CELL}/tt/D:setup_rising/min_pulse_width"
    rows = {SETUP_FALL: MISSED_TEXT, absent: MISSED_TEXT}
    assert pending.check_points(rows, [missed_report()]) == [f"{absent}: the report has no such table"]


def test_pending_two_reports_of_one_place_fail():
    with pytest.raises(pending.PendingError, match=f"two reports for {CELL} at tt under points:baseline/pushout/"):
        pending.check_points({}, [missed_report(), missed_report()])


def test_pending_rows_of_the_two_criteria_of_one_configuration_stand_apart():
    pass_fail = points_report(results(), {("D:setup_rising", "fall_constraint")},
                              change=lambda report: report.update(criterion={"name": "pass_fail"}))
    rows = {SETUP_FALL: f"{MISSED_TEXT}; the cell is left out of the written library"}
    assert pending.check_points(rows, [missed_report(), pass_fail]) == [
        f"points:baseline/pass_fail/{CELL}/tt/D:setup_rising/fall_constraint: misses ({MISSED_TEXT}) and has no row"]


def test_pending_report_without_criterion_fails():
    unnamed = points_report(results(), change=lambda report: report.pop("criterion"))
    with pytest.raises(pending.PendingError, match="names no configuration or no criterion"):
        pending.check_points({}, [unnamed])


def pending_command(*arguments):
    return subprocess.run([sys.executable, "-m", "vetch.pending", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_pending_command_check_points(tmp_path):
    report = tmp_path / f"{CELL}.points.json"
    report.write_text(json.dumps(missed_report()))
    empty = tmp_path / "empty"
    empty.write_text("# nothing pending\n")
    failed = pending_command("check-points", "--pending", empty, report)
    assert failed.returncode == 1
    assert f"{SETUP_FALL}: misses" in failed.stdout

    suggested = pending_command("suggest-points", report)
    assert suggested.returncode == 0
    listed = tmp_path / "listed"
    listed.write_text("brief:compare  comparison mode not built yet\n" + suggested.stdout)
    passed = pending_command("check-points", "--pending", listed, report)
    assert passed.returncode == 0, passed.stdout
    assert "8 tables in 1 reports, 0 problems" in passed.stdout


def test_pending_command_on_an_edited_report(tmp_path):
    edited = missed_report()
    edited["tables"][0]["pass"] = False
    report = tmp_path / f"{CELL}.points.json"
    report.write_text(json.dumps(edited))
    empty = tmp_path / "empty"
    empty.write_text("")
    failed = pending_command("check-points", "--pending", empty, report)
    assert failed.returncode == 1
    assert "changed after the points gate wrote it" in failed.stderr


# SECOND SIMULATION

# One worker built as the gate's pool builds it; it measures in-process and prints the delay trial for a batch rerun
MEASURE = """
import json, sys
from vetch import direct, worker
from vetch.settings import prepare, search_settings

folder, slew, load, clock_slew, data_slew = sys.argv[1], *map(float, sys.argv[2:])
run = prepare("sky130_fd_sc_hd__dfxtp_4", "baseline", "pushout")
worker.setup(dict(run["job"], run_folder=folder, cache_folder=folder + "/cache"))
bench = worker.WORKER
drive = {"Q": [[0.5e-15, 0.28e-9], [0.54658e-12, 4.8e-9]]}
bench.use(drive)
layout = bench.layout
found = {"folder": str(bench.folder), "vdd": bench.vdd, "thresholds": bench.thresholds}

delay = direct.direct_delay("D", "Q", slew, load, drive)
trial = layout.delay("D", slew, load, "Q")
found["delay"] = {"values": delay["values"], "trials": delay["trials"], "parameters": trial.parameters,
                  "tran": bench.tran(trial.stop), "events": trial.events, "span": layout.length(slew)}

settings = search_settings(run["spec"])
row = worker.constraint_row("D", "setup", True, clock_slew, [data_slew], run["criterion"], settings, drive)
setup = row["values"][0]
gate = direct.direct_constraint("D", "setup", True, clock_slew, data_slew, setup + 10e-12, 20e-12,
                                "D:setup_rising rise_constraint flow test point", run["criterion"], settings, drive)
found["setup"] = {"bench": setup, "bench_reference": row["references"][0]["Q"], "gate": gate["value"],
                  "reference": gate["reference"]["Q"], "trials": gate["trials"], "resolution": settings["resolution_s"]}
print(json.dumps(found))
"""

# Unseen points of the kit's dfxtp_4 index at tt: the fourth slew and load cell, and the first constraint cell
DELAY_POINT = unseen_points([0.122474e-9, 0.282311e-9], [0.0165315e-12, 0.053059e-12])[0]
SETUP_POINT = unseen_points([0.01e-9, 0.5e-9], [0.01e-9, 0.5e-9])[0]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("points")
    return json.loads(run_python(MEASURE, folder / "run", *DELAY_POINT, *SETUP_POINT).strip().splitlines()[-1])


@pytest.mark.flow
def test_direct_delay_matches_a_batch_measurement(measured, tmp_path):
    found, vdd, thresholds = measured["delay"], measured["vdd"], measured["thresholds"]
    assert found["trials"]["simulated"] + found["trials"]["cached"] == 1
    (_, _, rise_edge, *_), (_, _, fall_edge, *_) = found["events"]
    clock, middle = vdd * thresholds["input_rise"] / 100, vdd * thresholds["output_rise"] / 100
    lower, upper = vdd * thresholds["slew_lower_rise"] / 100, vdd * thresholds["slew_upper_rise"] / 100
    measures = []
    for name, edge, sense in (("rise", rise_edge, "rise"), ("fall", fall_edge, "fall")):
        after = f"td={edge - found['span'] / 2 - 1e-12:.12e}"
        first, second = (lower, upper) if sense == "rise" else (upper, lower)
        measures += [
            f"meas tran cell{name} trig v(clk) val={clock} {after} rise=1 targ v(q) val={middle} {after} {sense}=1",
            f"meas tran tran{name} trig v(q) val={first} {after} {sense}=1 targ v(q) val={second} {after} {sense}=1",
        ]
    names = ["cellrise", "cellfall", "tranrise", "tranfall"]
    batch = batch_run(tmp_path / "batch", measured["folder"], found["parameters"], found["tran"], measures, names)
    assert None not in batch.values(), batch
    values = found["values"]
    derate = thresholds["slew_derate"]
    assert 0.2e-9 < values["cell_rise"] < 0.8e-9 and 0.2e-9 < values["cell_fall"] < 0.8e-9
    assert values["cell_rise"] == pytest.approx(batch["cellrise"], abs=0.5e-12)
    assert values["cell_fall"] == pytest.approx(batch["cellfall"], abs=0.5e-12)
    assert values["rise_transition"] == pytest.approx(batch["tranrise"] / derate, abs=0.5e-12)
    assert values["fall_transition"] == pytest.approx(batch["tranfall"] / derate, abs=0.5e-12)


@pytest.mark.flow
def test_direct_constraint_search_agrees_with_the_bench(measured):
    found = measured["setup"]
    assert found["reference"] == pytest.approx(found["bench_reference"], abs=0.1e-12)
    assert abs(found["gate"] - found["bench"]) <= found["resolution"] * (1 + 1e-6)
    assert 0.02e-9 < found["gate"] < 0.4e-9
    assert found["trials"]["simulated"] + found["trials"]["cached"] <= 16
