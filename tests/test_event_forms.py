import copy
import functools
import json
from types import SimpleNamespace
from typing import NamedTuple

import numpy
import pytest

from vetch import direct, worker
from vetch.criteria import criterion, trial_passes
from vetch.settings import prepare
from vetch.spec import SpecError, bench
from vetch.testbench import POINTS, Drive, layout_class, parameter_name
from vetch.testbench.clock_gate import ClockGateLayout, enabling_states
from vetch.testbench.latch import LatchLayout
from vetch.worker import TrialError

from conftest import FakeSession
from test_ngspice import run_python

LATCH, GATE = "sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__dlclkp_2"
DATA = {LATCH: "D", GATE: "GATE"}

# Settling times at the smallest and largest probe load, rounded from baseline tt drive probes of each cell
DRIVES = {LATCH: {"Q": [[0.5e-15, 0.26e-9], [0.2e-12, 6.9e-9]]},
          GATE: {"GCLK": [[0.5e-15, 0.17e-9], [0.2e-12, 3.5e-9]]}}

CRITERIA = [criterion("pass_fail", bench()), criterion("pushout", bench())]
GLITCH = bench()["criteria"]["glitch_fraction"]
SLEW, OFFSET, WINDOW = 0.1e-9, 0.2e-9, 0.8e-9


class Form(NamedTuple):
    name: str
    cell: str
    kind: str
    data_rising: bool
    rest: bool
    output_rising: bool   # the rail held, for a rest event
    pin: str
    pin_rising: bool


FORMS = [
    Form("dlxtn_1 setup D rise", LATCH, "setup", True, False, True, "D", True),
    Form("dlxtn_1 setup D fall", LATCH, "setup", False, False, False, "D", False),
    Form("dlxtn_1 hold D rise", LATCH, "hold", True, True, False, "D", True),
    Form("dlxtn_1 hold D fall", LATCH, "hold", False, True, True, "D", False),
    Form("dlclkp_2 setup GATE rise", GATE, "setup", True, False, True, "CLK", True),
    Form("dlclkp_2 hold GATE fall", GATE, "hold", False, False, True, "CLK", True),
    Form("dlclkp_2 setup GATE fall", GATE, "setup", False, True, False, "CLK", True),
    Form("dlclkp_2 hold GATE rise", GATE, "hold", True, True, False, "CLK", True),
]
REST_FORMS = [form for form in FORMS if form.rest]


# BENCH PIECES

@functools.cache
def prepared(cell):
    return prepare(cell, "baseline", "pushout")


def layout_of(cell, description=None):
    run = prepared(cell)
    description = description or run["description"]
    return layout_class(description)(description, run["corner"], run["spec"], run["job"]["thresholds"],
                                     Drive(DRIVES[cell]))


def form_trial(form, offset=OFFSET, window=WINDOW, clock_slew=SLEW, data_slew=SLEW):
    return layout_of(form.cell).constraint(DATA[form.cell], form.kind, form.data_rising, clock_slew, data_slew,
                                           offset, window)


@pytest.fixture
def bench_worker(tmp_path, monkeypatch):
    """A Worker of the cell built as the pool builds it, with a fake session and its own run and cache folders."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(worker, "Session", FakeSession)

    def build(cell):
        job = dict(prepared(cell)["job"], run_folder=str(tmp_path / "run"), cache_folder=str(tmp_path / "cache"))
        return worker.Worker(job)
    return build


def gate_bench(judge, waves):
    """What direct.trial_timing reads of the gate's bench, taken from the worker `judge`, with every trial
    running to `waves`."""
    return SimpleNamespace(run=lambda trial: waves, vdd=judge.vdd, glitch_band=judge.glitch_band,
                           settle_band=judge.settle_band, thresholds=judge.thresholds,
                           description=judge.description, failure=judge.failure)


def pwl(parameters, pin):
    return [(0.0, parameters[parameter_name(pin, "v", 0)])] + [
        (parameters[parameter_name(pin, "t", index)], parameters[parameter_name(pin, "v", index)])
        for index in range(1, POINTS)]


def glitch_waves(trial, description, vdd, moment, fraction, width=20e-12):
    """The inputs as the trial drives them, and the output at the rail of its event but for a triangular glitch
    of `fraction` of VDD toward the other rail, peaking at `moment` and lasting `width`."""
    event = trial.events[0]
    grid = numpy.arange(0.0, trial.stop + 0.5e-9, 1e-12)
    time = numpy.union1d(grid, [moment - width / 2, moment, moment + width / 2])
    waves = {"time": time}
    for pin in description["inputs"]:
        times, levels = zip(*pwl(trial.parameters, pin))
        waves[f"v({pin.lower()})"] = numpy.interp(time, times, levels)
    bump = fraction * vdd * numpy.clip(1 - numpy.abs(time - moment) / (width / 2), 0.0, None)
    waves[f"v({event.output.lower()})"] = vdd - bump if event.rising else bump
    return waves


def worker_verdicts(judge, trial, waves):
    """Verdict of the trial under each criterion, the way the worker's search judges it."""
    delays = worker._event_delays(judge, trial, waves, judge.layout.length(SLEW))
    return [trial_passes(chosen, delays, {event.output: 0.25e-9 for event in trial.events}) for chosen in CRITERIA]


# EVENT OF EACH FORM

@pytest.mark.parametrize("form", FORMS, ids=[form.name for form in FORMS])
def test_each_constraint_form_has_its_event(form):
    trial = form_trial(form)
    assert len(trial.events) == 1
    event = trial.events[0]
    assert event.output == layout_of(form.cell).outputs[0]
    assert (event.rest, event.rising, event.pin, event.pin_rising) == (form.rest, form.output_rising, form.pin,
                                                                     form.pin_rising)


# GLITCH BOUND ON A REST EVENT

@pytest.mark.parametrize("fraction, passes", [pytest.param(GLITCH - 0.01, True, id="9% of VDD"),
                                              pytest.param(GLITCH + 0.01, False, id="11% of VDD")])
@pytest.mark.parametrize("form", REST_FORMS, ids=[form.name for form in REST_FORMS])
def test_glitch_inside_the_bound_passes_and_past_it_fails(bench_worker, form, fraction, passes):
    judge = bench_worker(form.cell)
    trial = form_trial(form)
    event = trial.events[0]
    waves = glitch_waves(trial, judge.description, judge.vdd, (event.settled + event.end) / 2, fraction)
    assert worker_verdicts(judge, trial, waves) == [passes, passes]

    # The gate's search passes a trial with no moved output under either criterion unless trial_timing returns None
    assert direct.trial_timing(gate_bench(judge, waves), trial, judge.layout.length(SLEW)) == ({} if passes else None)


@pytest.mark.parametrize("placement", ["before the start", "after the end"])
@pytest.mark.parametrize("form", REST_FORMS, ids=[form.name for form in REST_FORMS])
def test_glitch_outside_the_window_is_not_caught(bench_worker, form, placement):
    judge = bench_worker(form.cell)
    trial = form_trial(form)
    event = trial.events[0]
    moment = event.settled - 11e-12 if placement == "before the start" else event.end + 11e-12
    waves = glitch_waves(trial, judge.description, judge.vdd, moment, GLITCH + 0.002)
    assert judge.rests(waves, event)
    assert worker_verdicts(judge, trial, waves) == [True, True]
    assert direct.trial_timing(gate_bench(judge, waves), trial, judge.layout.length(SLEW)) == {}


@pytest.mark.parametrize("form", REST_FORMS, ids=[form.name for form in REST_FORMS])
def test_glitch_at_the_window_end_is_caught(bench_worker, form):
    judge = bench_worker(form.cell)
    trial = form_trial(form)
    event = trial.events[0]
    waves = glitch_waves(trial, judge.description, judge.vdd, event.end, GLITCH + 0.002)
    assert not judge.rests(waves, event)
    assert worker_verdicts(judge, trial, waves) == [False, False]
    assert direct.trial_timing(gate_bench(judge, waves), trial, judge.layout.length(SLEW)) is None


@pytest.mark.parametrize("form", REST_FORMS, ids=[form.name for form in REST_FORMS])
def test_glitch_at_the_window_start_is_caught(bench_worker, form):
    judge = bench_worker(form.cell)
    trial = form_trial(form)
    event = trial.events[0]
    waves = glitch_waves(trial, judge.description, judge.vdd, event.settled, GLITCH + 0.002)
    assert not judge.rests(waves, event)
    assert direct.trial_timing(gate_bench(judge, waves), trial, judge.layout.length(SLEW)) is None

    # Off the old rail when the measured edges begin, the worker refuses the trial itself
    with pytest.raises(TrialError, match="when the measured edges begin"):
        worker_verdicts(judge, trial, waves)


# LATCH DATA AFTER THE CLOSING EDGE, IN NGSPICE

LATE_DATA = """
import json, sys
import numpy
from vetch import worker
from vetch.criteria import criterion, trial_passes
from vetch.settings import prepare

run = prepare("sky130_fd_sc_hd__dlxtn_1", "baseline", "pushout")
worker.setup(dict(run["job"], run_folder=sys.argv[1], cache_folder=sys.argv[1] + "/cache"))
if worker.FAILURE:
    raise SystemExit(worker.FAILURE)
bench = worker.WORKER
bench.use(json.loads(sys.argv[2]))
layout = bench.layout
slew = 0.1e-9
span = layout.length(slew)
chosen = [criterion("pass_fail", run["spec"]), run["criterion"]]

found = {"vdd": bench.vdd, "trials": []}
for rising in (True, False):
    trial = layout.reference("D", "setup", rising, slew, slew)
    reference = worker._event_delays(bench, trial, bench.run(trial), span)
    window = run["spec"]["stimulus"]["window_factor"] * reference["Q"]
    for offset in (1e-9, -0.3e-9):
        trial = layout.constraint("D", "setup", rising, slew, slew, offset, window)
        waves = bench.run(trial)
        delays = worker._event_delays(bench, trial, waves, span)
        event = trial.events[0]
        inside = (waves["time"] >= event.settled) & (waves["time"] <= event.end)
        found["trials"].append({"rising": rising, "offset": offset, "delays": delays,
                                "passes": [trial_passes(each, delays, reference) for each in chosen],
                                "lowest": float(waves["v(q)"][inside].min()),
                                "highest": float(waves["v(q)"][inside].max()),
                                "last": float(numpy.interp(event.end, waves["time"], waves["v(q)"]))})
found["simulated"] = bench.simulated
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def late_data(tmp_path_factory):
    folder = tmp_path_factory.mktemp("late_data")
    return json.loads(run_python(LATE_DATA, folder / "run", json.dumps(DRIVES[LATCH])).strip().splitlines()[-1])


@pytest.mark.flow
def test_latch_setup_with_data_after_the_closing_edge_fails(late_data):
    vdd = late_data["vdd"]
    late = [trial for trial in late_data["trials"] if trial["offset"] < 0]
    assert len(late) == 2 and late_data["simulated"] == 6
    for trial in late:
        assert trial["delays"] is None
        assert trial["passes"] == [False, False]
        if trial["rising"]:
            assert trial["highest"] <= GLITCH * vdd
        else:
            assert trial["lowest"] >= (1 - GLITCH) * vdd


@pytest.mark.flow
def test_latch_setup_with_data_early_in_the_open_phase_passes(late_data):
    vdd = late_data["vdd"]
    early = [trial for trial in late_data["trials"] if trial["offset"] > 0]
    assert len(early) == 2
    for trial in early:
        assert set(trial["delays"]) == {"Q"} and trial["delays"]["Q"] > 0
        assert trial["passes"] == [True, True]
        assert abs(trial["last"] - (vdd if trial["rising"] else 0.0)) <= GLITCH * vdd


# CLOCK GATE DELAY TRIAL

def test_clock_gate_delay_trial_holds_the_enable_high_throughout():
    layout = layout_of(GATE)
    trial = layout.delay("GATE", SLEW, 0.01e-12)
    enable = pwl(trial.parameters, "GATE")
    assert [level for _, level in enable] == [layout.vdd] * POINTS
    assert enable[-1][0] >= trial.stop

    clock = pwl(trial.parameters, "CLK")
    assert [level for _, level in clock[:5]] == [0.0, 0.0, layout.vdd, layout.vdd, 0.0]
    rise, fall = (clock[1][0] + clock[2][0]) / 2, (clock[3][0] + clock[4][0]) / 2
    assert [(event.output, event.rising, event.pin, event.pin_rising) for event in trial.events] == [
        ("GCLK", True, "CLK", True), ("GCLK", False, "CLK", False)]
    assert [event.reference for event in trial.events] == pytest.approx([rise, fall], abs=1e-15)


def test_enabling_state_follows_the_function():
    description = copy.deepcopy(prepared(GATE)["description"])
    arc = description["delay"][0]
    assert enabling_states(description, arc) == [{"GATE": True}]

    description["functions"]["GCLK"] = "CLK&!M0"
    assert enabling_states(description, arc) == [{"GATE": False}]
    ClockGateLayout.check_arcs(description)
    trial = layout_of(GATE, description).delay("GATE", SLEW, 0.01e-12)
    assert {level for _, level in pwl(trial.parameters, "GATE")} == {0.0}


@pytest.mark.parametrize("function, count", [("CLK^M0", 2), ("CLK&M0&!M0", 0)])
def test_clock_gate_arc_without_exactly_one_side_state_is_refused(function, count):
    description = copy.deepcopy(prepared(GATE)["description"])
    description["functions"]["GCLK"] = function
    with pytest.raises(SpecError, match=f"{count} side states sensitise CLK->GCLK"):
        ClockGateLayout.check_arcs(description)


# PLACEMENT AT EXTREME SLEWS AND OFFSETS

SLEWS = (0.01e-9, 1.5e-9)
OFFSETS = (-1e-9, 0.0, 1e-9)

# Three times the shortest relaxed delay that baseline tt reference trials gave at these slews (0.162 ns D to Q,
# 0.105 ns CLK to GCLK), so the shortest window a search hands these layouts
SHORTEST = {LATCH: 0.48e-9, GATE: 0.31e-9}
LONG = 2.5e-9   # longer than the 1 ns offset plus half the slowest data ramp


def ramps(points):
    """Start and end of each swing of a PWL."""
    return [(start, end) for (start, low), (end, high) in zip(points, points[1:]) if low != high]


def placements(form, window):
    """Each trial of the form over the slews and offsets, with its measured clock and data ramps. The measured
    data ramp is the data pin's last, after any write of the captured value."""
    data = DATA[form.cell]
    for clock_slew in SLEWS:
        for data_slew in SLEWS:
            for offset in OFFSETS:
                trial = form_trial(form, offset, window, clock_slew, data_slew)
                clock, moved = pwl(trial.parameters, layout_of(form.cell).clock), pwl(trial.parameters, data)
                where = (f"clock slew {clock_slew * 1e9:g} ns, data slew {data_slew * 1e9:g} ns, "
                         f"offset {offset * 1e9:g} ns")
                yield where, trial, ramps(clock)[0], ramps(moved)[-1]


@pytest.mark.parametrize("form", FORMS, ids=[form.name for form in FORMS])
def test_trial_points_increase_and_settle_before_both_measured_ramps(form):
    late = []
    for where, trial, clock, data in placements(form, SHORTEST[form.cell]):
        for pin in layout_of(form.cell).description["inputs"]:
            times = [moment for moment, _ in pwl(trial.parameters, pin)]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), (where, pin, times)
        late += [where for event in trial.events if event.settled > min(clock[0], data[0])]
    assert late == []


@pytest.mark.parametrize("form, window", [
    *[pytest.param(form, SHORTEST[form.cell], id=f"{form.name} shortest window") for form in FORMS],
    *[pytest.param(form, LONG, id=f"{form.name} long window") for form in FORMS],
])
def test_window_ends_after_both_measured_ramps(form, window):
    early = []
    for where, trial, clock, data in placements(form, window):
        early += [where for event in trial.events if event.end <= max(clock[1], data[1])]
    assert early == []


# LATCH HOLD FROM A JUST-WRITTEN LATCH

@pytest.mark.parametrize("form", [form for form in FORMS if form.cell == LATCH], ids=lambda form: form.name)
def test_latch_hold_writes_the_captured_value_the_relaxed_time_ahead_and_setup_starts_from_dc(form):
    layout = layout_of(LATCH)
    captured = layout.vdd * (not form.data_rising)
    for where, trial, clock, data in placements(form, SHORTEST[LATCH]):
        swings = ramps(pwl(trial.parameters, "D"))
        start = pwl(trial.parameters, "D")[0][1]
        if form.kind == "setup":
            assert (len(swings), start) == (1, captured), where
            continue
        write, measured = swings
        assert (len(swings), start) == (2, layout.vdd - captured), where
        assert write[1] - write[0] == pytest.approx(layout.fast), where
        assert min(clock[0], measured[0]) - write[1] == pytest.approx(layout.relaxed), where
        assert trial.events[0].settled == pytest.approx(min(clock[0], measured[0])), where


# LATCH ARCS THE TESTBENCH REFUSES

def latch_description():
    return copy.deepcopy(prepared(LATCH)["description"])


def test_latch_arcs_of_the_description_are_accepted():
    LatchLayout.check_arcs(latch_description())


@pytest.mark.parametrize("types", [["setup_falling", "hold_rising"], ["setup_rising", "hold_falling"]])
def test_latch_check_against_the_opening_edge_is_refused(types):
    description = latch_description()
    description["constraint"][0]["types"] = types
    with pytest.raises(SpecError, match=r"\[\[constraint\]\] 1: a latch check is made against the rising edge "
                                        r"of GATE_N"):
        LatchLayout.check_arcs(description)


@pytest.mark.parametrize("section", ["delay", "constraint"])
def test_latch_arc_with_a_when_is_refused(section):
    description = latch_description()
    description[section][0]["when"] = "!GATE_N"
    with pytest.raises(SpecError, match=rf"\[\[{section}\]\] 1: when '!GATE_N' cannot be applied"):
        LatchLayout.check_arcs(description)


@pytest.mark.parametrize("related, data", [("GATE_N", "D"), ("GATE_N", "GATE_N")])
def test_latch_combinational_arc_not_from_the_data_pin_is_refused(related, data):
    description = latch_description()
    description["delay"][0].update(related_pin=related, data=data)
    with pytest.raises(SpecError, match=r"\[\[delay\]\] 1: a combinational latch arc runs from data_in D with the "
                                        r"latch open, not from GATE_N"):
        LatchLayout.check_arcs(description)


def test_latch_enable_arc_from_the_closing_edge_is_refused():
    description = latch_description()
    description["delay"][1]["timing_type"] = "rising_edge"
    with pytest.raises(SpecError, match=r"\[\[delay\]\] 2: the enable arc of this latch is falling_edge from GATE_N, "
                                        r"not rising_edge from GATE_N"):
        LatchLayout.check_arcs(description)
