import json
import math

import numpy
import pytest

from vetch import worker
from vetch.spec import ROOT
from vetch.stimulus import StimulusError
from vetch.testbench import POINTS, Drive, Trial, parameter_name
from vetch.worker import TrialError

from conftest import DRIVE
from test_ngspice import run_python

SLEW = 0.01e-9
VDD = 1.8


# SYNTHETIC FLIP-FLOP

def pwl(parameters, pin):
    points = [(0.0, parameters[parameter_name(pin, "v", 0)])]
    for index in range(1, POINTS):
        points.append((parameters[parameter_name(pin, "t", index)], parameters[parameter_name(pin, "v", index)]))
    return numpy.array([time for time, _ in points]), numpy.array([level for _, level in points])


def flop_waves(trial, tau, start=VDD, delay=0.1e-9, step=2e-12):
    """Q moves toward the level of D with time constant `tau`, `delay` after each rising clock crossing."""
    time = numpy.arange(0.0, trial.stop + step, step)
    clock = numpy.interp(time, *pwl(trial.parameters, "CLK"))
    data = numpy.interp(time, *pwl(trial.parameters, "D"))
    rises = time[1:][(clock[:-1] < VDD / 2) & (clock[1:] >= VDD / 2)]
    output = numpy.empty_like(time)
    level, target, moved = start, start, 0.0
    for index, moment in enumerate(time):
        for edge in rises:
            if moved < edge + delay <= moment:
                level = output[index - 1] if index else start
                target = VDD if numpy.interp(edge, time, data) > VDD / 2 else 0.0
                moved = edge + delay
        output[index] = target + (level - target) * math.exp(-(moment - moved) / tau) if moved else start
    return {"time": time, "v(clk)": clock, "v(d)": data, "v(q)": output}


def serve(bench_worker, monkeypatch, **model):
    monkeypatch.setattr(bench_worker, "run", lambda trial, tstep=None: flop_waves(trial, **model))


# DRIVE MODEL

def test_settling_time_interpolates_between_the_probed_loads():
    drive = Drive({"Q": [[1e-15, 0.3e-9], [101e-15, 2.3e-9]]})
    assert drive.settle({"Q": 51e-15}) == pytest.approx(1.3e-9, rel=1e-12)
    assert drive.settle({"Q": 1e-15}) == pytest.approx(0.3e-9, rel=1e-12)
    assert drive.settle({"Q": 101e-15}) == pytest.approx(2.3e-9, rel=1e-12)


def test_settling_time_extrapolates_above_and_holds_below():
    drive = Drive({"Q": [[101e-15, 2.3e-9], [1e-15, 0.3e-9]]})
    assert drive.settle({"Q": 201e-15}) == pytest.approx(4.3e-9, rel=1e-12)
    assert drive.settle({"Q": 0.1e-15}) == pytest.approx(0.3e-9, rel=1e-12)


@pytest.mark.parametrize("order", [("Q", "Q_N"), ("Q_N", "Q")])
def test_settling_time_takes_the_slowest_output_in_either_order(order):
    drive = Drive({"Q": [[1e-15, 0.3e-9], [101e-15, 2.3e-9]], "Q_N": [[1e-15, 0.5e-9], [101e-15, 1.5e-9]]})
    loads = {name: 1e-15 for name in order}
    assert drive.settle(loads) == pytest.approx(0.5e-9, rel=1e-12)
    loads = {name: 101e-15 for name in order}
    assert drive.settle(loads) == pytest.approx(2.3e-9, rel=1e-12)


@pytest.mark.parametrize("first, second", [(0.4e-9, 0.6e-9), (0.6e-9, 0.4e-9)])
def test_two_arcs_probed_at_one_load_keep_the_slower(first, second):
    drive = Drive({"Q": [[1e-15, first], [101e-15, 2.0e-9], [1e-15, second], [101e-15, 2.2e-9]]})
    assert drive.settle({"Q": 1e-15}) == pytest.approx(0.6e-9, rel=1e-12)
    assert drive.settle({"Q": 101e-15}) == pytest.approx(2.2e-9, rel=1e-12)


def test_settling_time_of_an_unprobed_output_fails():
    with pytest.raises(StimulusError, match="Q_N: no drive probed"):
        Drive(DRIVE).settle({"Q": 1e-15, "Q_N": 1e-15})


@pytest.mark.parametrize("points", [[], [[1e-15, 0.0]], [[1e-15, 0.3e-9], [2e-15, -1e-9]]])
def test_drive_without_a_positive_settling_time_fails(points):
    with pytest.raises(StimulusError, match="Q: drive needs positive settling times"):
        Drive({"Q": points})


def test_layout_without_a_drive_places_no_trial(fake_worker):
    fake_worker.layout.drive = None
    with pytest.raises(StimulusError, match="no drive measured"):
        fake_worker.layout.delay("D", SLEW, 0.1e-12)


# EDGE PLACEMENT FROM THE DRIVE

@pytest.mark.parametrize("load", [0.5e-15, 0.1e-12, 0.54658e-12])
def test_measured_edge_waits_for_the_initialising_swing(fake_worker, load):
    layout = fake_worker.layout
    trial = layout.delay("D", SLEW, load)
    lead = layout.lead_factor * Drive(DRIVE).settle({"Q": load})
    times, _ = pwl(trial.parameters, "CLK")
    initialising = (times[1] + times[2]) / 2
    first_ramp_start = times[5]
    assert first_ramp_start - initialising >= lead - 1e-18
    second_ramp_start = times[9]
    assert second_ramp_start - trial.events[0][2] >= lead - 1e-18
    assert trial.events[0][3] - trial.events[0][2] == pytest.approx(
        layout.length(SLEW) + layout.window_factor * Drive(DRIVE).settle({"Q": load}), rel=1e-12)


def test_window_and_lead_grow_with_the_load(fake_worker):
    layout = fake_worker.layout
    small, large = layout.delay("D", SLEW, 1e-15), layout.delay("D", SLEW, 0.5e-12)
    assert large.events[0][2] - small.events[0][2] > 5e-9
    assert large.stop > small.stop + 10e-9


# START CHECK

def event_waves(old, level_at_edge):
    time = numpy.linspace(0.0, 4e-9, 401)
    clock = numpy.interp(time, [0, 1e-9, 1.1e-9, 4e-9], [0, 0, VDD, VDD])
    output = numpy.where(time < 1.2e-9, level_at_edge, VDD - old)
    return {"time": time, "v(clk)": clock, "v(q)": output}


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("fraction, fails", [(0.15, True), (0.05, False), (0.1001, True), (0.0999, False)])
def test_output_away_from_its_old_rail_at_the_measured_edge(fake_worker, rising, fraction, fails):
    old = 0.0 if rising else VDD
    level = old + fraction * VDD if rising else old - fraction * VDD
    fake_worker.vdd = VDD
    trial = Trial({}, 4e-9, [("Q", rising, 1.05e-9, 4e-9)], "delay trial", "window setting")
    waves = event_waves(old, level)
    if fails:
        with pytest.raises(TrialError, match=rf"^delay trial: Q is at {level:.4f} V when the measured edges "
                                             rf"begin, {100 * fraction:.1f}% of VDD from its old rail \(bound 10%\)"):
            fake_worker.check_start(waves, trial, 0.1e-9)
    else:
        fake_worker.check_start(waves, trial, 0.1e-9)


# SETTLING TIME OF A PROBE

def exponential_waves(tau, stop, start=0.0):
    time = numpy.linspace(0.0, stop, int(round(stop / 1e-12)) + 1)
    clock = numpy.interp(time, [0, 1e-9, 1.01e-9, stop], [0, 0, VDD, VDD])
    output = numpy.where(time < 1.005e-9, start, VDD - (VDD - start) * numpy.exp(-(time - 1.005e-9) / tau))
    return {"time": time, "v(clk)": clock, "v(q)": output}


def test_settling_time_against_a_hand_calculation(fake_worker):
    fake_worker.vdd = VDD
    waves = exponential_waves(0.5e-9, 8e-9)
    found = fake_worker.settling_time(waves, ("Q", True, 1.005e-9, 8e-9), 0.01e-9, 0.002)
    assert found == pytest.approx(0.5e-9 * math.log(500), abs=2e-12)


def test_settling_time_of_an_output_still_moving_at_the_end(fake_worker):
    fake_worker.vdd = VDD
    waves = exponential_waves(0.5e-9, 3e-9)
    assert fake_worker.settling_time(waves, ("Q", True, 1.005e-9, 3e-9), 0.01e-9, 0.002) is None


def test_settling_time_of_an_output_that_did_not_start_at_its_rail(fake_worker):
    fake_worker.vdd = VDD
    waves = exponential_waves(0.5e-9, 8e-9, start=0.005)
    assert fake_worker.settling_time(waves, ("Q", True, 1.005e-9, 8e-9), 0.01e-9, 0.002) is None
    waves = exponential_waves(0.5e-9, 8e-9, start=0.003)
    assert fake_worker.settling_time(waves, ("Q", True, 1.005e-9, 8e-9), 0.01e-9, 0.002) is not None


# DELAY WINDOW

@pytest.mark.parametrize("margin, fails", [(-2e-12, True), (2e-12, False)])
def test_window_just_too_short_names_its_setting(fake_worker, monkeypatch, margin, fails):
    fake_worker.vdd = VDD
    tau, delay = 0.3e-9, 0.1e-9
    layout = fake_worker.layout
    span = layout.length(SLEW)

    # Q enters its 10% band ln(10) time constants after it starts to move
    enters = delay + tau * math.log(10)
    settle = (enters + margin - span) / layout.window_factor
    fake_worker.use({"Q": [[0.5e-15, settle], [0.5e-12, settle * 10]]})
    trial = layout.delay("D", SLEW, 0.5e-15)
    waves = flop_waves(trial, tau, start=0.0, delay=delay, step=0.5e-12)
    event = trial.events[0]
    assert event[3] - event[2] == pytest.approx(enters + margin, abs=1e-15)
    if fails:
        with pytest.raises(TrialError, match=r"Q does not rise and settle within the window; delay window .* is the "
                                             r"clock ramp .* plus \[stimulus\] delay_window_factor = 1.5 times the "
                                             r"settling time"):
            fake_worker.delay_event(waves, trial, event, span)
    else:
        delay_found, _ = fake_worker.delay_event(waves, trial, event, span)
        assert delay_found == pytest.approx(delay + tau * math.log(2), abs=3e-12)


# DRIVE PROBE

def test_probe_doubles_until_the_output_settles(fake_worker, monkeypatch):
    fake_worker.vdd = VDD
    serve(fake_worker, monkeypatch, tau=0.6e-9)
    probe = {"start_s": 0.5e-9, "doublings": 5, "band": 0.002}
    found = worker.drive_probe.__wrapped__(fake_worker, "D", "Q", SLEW, 0.1e-12, probe)

    # the band is reached ln(500) time constants after Q starts to move, 0.1 ns after the clock
    assert found["settle"] == pytest.approx(0.1e-9 + 0.6e-9 * math.log(500), abs=5e-12)
    assert found["probe_s"] == 4e-9


def test_probe_gives_up_after_its_count(fake_worker, monkeypatch):
    fake_worker.vdd = VDD
    serve(fake_worker, monkeypatch, tau=0.6e-9)
    probe = {"start_s": 0.5e-9, "doublings": 2, "band": 0.002}
    with pytest.raises(TrialError, match=r"drive probe of Q at 0\.1 pF: not within 0\.2% of its rails after 2 "
                                         r"doublings of the probe time, up to 2 ns \(\[stimulus\] probe_start_ns"):
        worker.drive_probe.__wrapped__(fake_worker, "D", "Q", SLEW, 0.1e-12, probe)


# LOWER DRIVE VARIANT

LOWER_DRIVE = """
import json, sys
from vetch import worker
from vetch.spec import ROOT
from vetch.settings import prepare, probe_settings

folder, cells = sys.argv[1], sys.argv[2]
run = prepare("sky130_fd_sc_hd__dfxtp_1", "baseline", "pushout", cells_folder=cells)
worker.setup(dict(run["job"], run_folder=folder, cache_folder=folder + "/cache"))
if worker.FAILURE is not None:
    sys.exit(f"worker did not start: {worker.FAILURE}")
settings = probe_settings(run["spec"])
drive = {"Q": [[load, worker.drive_probe("D", "Q", 0.01e-9, load, settings)["settle"]] for load in (0.5e-15, 0.54658e-12)]}
rows = [worker.delay_row("D", "Q", slew, [0.17e-12, 0.54658e-12], drive)["outputs"]["Q"] for slew in (0.01e-9, 1.5e-9)]
print(json.dumps({"drive": drive, "rows": rows}))
"""


@pytest.mark.flow
def test_lower_drive_flop_settles_at_three_times_its_load_range(tmp_path):
    # dfxtp_1 is described in tests/cases/cells and driven up to dfxtp_4's largest load, 3.1 times its own
    found = json.loads(run_python(LOWER_DRIVE, tmp_path / "run", ROOT / "tests" / "cases" / "cells").strip().splitlines()[-1])
    settle = dict(found["drive"]["Q"])
    assert settle[0.54658e-12] > 3 * Drive(DRIVE).settle({"Q": 0.54658e-12})
    for row in found["rows"]:
        assert 3e-9 < row["cell_rise"][1] < 6e-9
        assert row["cell_rise"][1] > 2 * row["cell_rise"][0]
        assert 1e-9 < row["cell_fall"][1] < 3e-9
