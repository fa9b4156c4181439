import copy
import json
import re
from itertools import product
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from vetch import characterise as characterise_module
from vetch import worker
from vetch.budget import Budget
from vetch.characterise import characterise
from vetch.plan import drive_probes
from vetch.spec import SpecError, bench, cell_description
from vetch.testbench import POINTS, Drive, layout_class, parameter_name
from vetch.testbench.flip_flop import FlipFlopLayout
from vetch.testbench.sides import SideStateError, state_label, worst_of

from conftest import THRESHOLDS
from trial_waves import pwl, ramps
from test_refinement import CELL, FakeRunner

NS = 1e-9
SPEC = bench()
VDD = float(SPEC["corners"]["tt"]["vdd"])
FAST = 0.01 * NS / 0.6   # ramp of an initialising edge, init_slew_ns over the 20-80% band

# Settling time of 0.4 ns at no load, rising 1 ns a pF
DRIVE = {"Q": [[0.0, 0.4e-9], [1e-12, 1.4e-9]], "Q_N": [[0.0, 0.4e-9], [1e-12, 1.4e-9]]}


def described(cell):
    return cell_description(f"sky130_fd_sc_hd__{cell}")


# FUNCTIONS OF EACH CELL, AS PYTHON

NEXT = {
    "sdfxbp_1": lambda v: (v["D"] and not v["SCE"]) or (v["SCD"] and v["SCE"]),
    "edfxtp_1": lambda v: (v["D"] and v["DE"]) or (v["IQ"] and not v["DE"]),
    "dfrtp_1": lambda v: v["D"] and v["RESET_B"],
    "dfxtp_4": lambda v: v["D"],
    "dlxtn_1": lambda v: v["D"],
    "dlclkp_2": lambda v: v["GATE"],
}
CLEAR = {"dfrtp_1": lambda v: not v["RESET_B"]}
WHEN = {
    None: lambda v: True,
    "!SCE": lambda v: not v["SCE"],
    "SCE": lambda v: v["SCE"],
    "D&!SCD": lambda v: v["D"] and not v["SCD"],
    "!D&SCD": lambda v: not v["D"] and v["SCD"],
    "DE": lambda v: v["DE"],
    "RESET_B": lambda v: v["RESET_B"],
}
OUTPUT_HIGH = {"Q": lambda stored: stored, "Q_N": lambda stored: not stored}
CELLS = list(NEXT)
NEW_CELLS = ["sdfxbp_1", "edfxtp_1", "dfrtp_1"]


def switching_states(description, next_state, moved):
    """Levels of the inputs other than the clock and `moved` at which `moved` changes the next state, with the
    stored IQ where that holds at one stored value only."""
    others = [pin for pin in description["inputs"] if pin not in (description["clock"], moved)]
    states = []
    for levels in product((False, True), repeat=len(others)):
        side = dict(zip(others, levels))
        stored = [value for value in (False, True)
                  if next_state(dict(side, **{moved: False}, IQ=value))
                  != next_state(dict(side, **{moved: True}, IQ=value))]
        if len(stored) == 2:
            states.append(side)
        elif len(stored) == 1:
            states.append(dict(side, IQ=stored[0]))
    return states


def clearing_states(description, clear, related):
    """Levels of the other inputs at which `related` asserts the clear, with a stored 1."""
    others = [pin for pin in description["inputs"] if pin != related]
    states = []
    for levels in product((False, True), repeat=len(others)):
        side = dict(zip(others, levels))
        if clear(dict(side, **{related: False})) != clear(dict(side, **{related: True})):
            states.append(dict(side, IQ=True))
    return states


# WORST-STATE PICK

@pytest.mark.parametrize("measured, values, labels", [
    ([("A", {"cell_rise": 1.0}), ("B", {"cell_rise": 2.0})], {"cell_rise": 2.0}, {"cell_rise": "B"}),
    ([("A", {"cell_rise": 2.0}), ("B", {"cell_rise": 1.0})], {"cell_rise": 2.0}, {"cell_rise": "A"}),
    ([("A", {"value": -0.2}), ("B", {"value": -0.1})], {"value": -0.1}, {"value": "B"}),
    ([("A", {"value": -0.1}), ("B", {"value": -0.2})], {"value": -0.1}, {"value": "A"}),
])
def test_worst_state_is_the_largest_value_in_either_order(measured, values, labels):
    assert worst_of(measured) == (values, labels)


def test_worst_state_is_picked_entry_by_entry():
    measured = [("A", {"cell_rise": 1.0, "cell_fall": 5.0}), ("B", {"cell_rise": 3.0, "cell_fall": 2.0}),
                ("C", {"cell_rise": 2.0, "cell_fall": 4.0})]
    assert worst_of(measured) == ({"cell_rise": 3.0, "cell_fall": 5.0}, {"cell_rise": "B", "cell_fall": "A"})


def test_tied_states_keep_the_first_listed():
    assert worst_of([("A", {"value": 1.0}), ("B", {"value": 1.0})]) == ({"value": 1.0}, {"value": "A"})
    assert worst_of([("B", {"value": 1.0}), ("A", {"value": 1.0})]) == ({"value": 1.0}, {"value": "B"})
    assert worst_of([("A", {"value": 0.5}), ("B", {"value": 1.0}), ("C", {"value": 1.0})]) == (
        {"value": 1.0}, {"value": "B"})


def test_states_that_measured_different_tables_are_refused():
    with pytest.raises(SideStateError, match="side states measured different tables"):
        worst_of([("A", {"cell_rise": 1.0}), ("B", {"cell_fall": 1.0})])
    with pytest.raises(SideStateError, match="side states measured different tables"):
        worst_of([("A", {"cell_rise": 1.0, "cell_fall": 1.0}), ("B", {"cell_rise": 2.0})])


def test_no_measured_state_is_refused():
    with pytest.raises(SideStateError, match="no side state was measured"):
        worst_of([])


@pytest.mark.parametrize("values, chosen", [((1.0, 2.0), "B"), ((2.0, 1.0), "A"), ((2.0, 2.0), "A")])
def test_worker_keeps_the_search_of_the_worst_state_and_counts_every_search(values, chosen):
    labels = ["A", "B"]
    points = [{"value": value, "reference": {"Q": f"reference {label}"}, "window": f"window {label}",
               "search": {"seeded": False, "trials": trials}}
              for value, label, trials in zip(values, labels, (5, 7))]
    assert worker._worst_state(points, labels) == {
        "value": max(values), "reference": {"Q": f"reference {chosen}"}, "window": f"window {chosen}",
        "state": chosen, "searches": [{"seeded": False, "trials": 5}, {"seeded": False, "trials": 7}]}


def test_worker_refuses_a_point_with_no_state():
    with pytest.raises(SideStateError, match="no side state was measured"):
        worker._worst_state([], [])


def test_state_label_lists_the_inputs_in_order_and_the_stored_state_last():
    inputs = ["CLK", "D", "DE"]
    assert state_label({"IQ": True, "DE": False, "D": True}, inputs) == "D&!DE&IQ"
    assert state_label({}, inputs) == "1"


# SIDE STATES AGAINST THE FUNCTION

ARCS = [(cell, section, number) for cell in CELLS for section in ("delay", "constraint")
        for number in range(len(described(cell).get(section, [])))]


@pytest.mark.parametrize("cell, section, number", ARCS,
                         ids=[f"{cell} {section} {number + 1}" for cell, section, number in ARCS])
def test_arc_states_are_the_states_in_which_the_arc_switches(cell, section, number):
    description = described(cell)
    arc = description[section][number]
    if section == "delay" and arc["timing_type"] == "clear":
        expected = clearing_states(description, CLEAR[cell], arc["related_pin"])
    else:
        moved = arc["pin"] if section == "constraint" else arc["data"]
        expected = switching_states(description, NEXT[cell], moved)
    allows = WHEN[arc.get("when")]
    expected = [state for state in expected if allows(state)]

    found = layout_class(description).arc_states(description, section, arc)
    assert found == expected
    assert found and all(allows(state) for state in found)


# ARCS REFUSED

def changed(cell, section, number, **change):
    description = copy.deepcopy(described(cell))
    description[section][number].update(change)
    return description


@pytest.mark.parametrize("cell, section, number, when, moved, switched", [
    ("dfrtp_1", "constraint", 0, "!RESET_B", "D", "the state"),
    ("edfxtp_1", "constraint", 0, "!DE", "D", "the state"),
    ("sdfxbp_1", "constraint", 2, "D&SCD", "SCE", "the state"),
    ("sdfxbp_1", "constraint", 1, "!SCE", "SCD", "the state"),
    ("dfrtp_1", "delay", 0, "!RESET_B", "D", "Q"),
])
def test_when_that_leaves_nothing_switching_is_refused(cell, section, number, when, moved, switched):
    with pytest.raises(SpecError, match=rf"\[\[{section}\]\] {number + 1}: no side state allowed by when "
                                        rf"'{re.escape(when)}' lets {moved} switch {switched}$"):
        FlipFlopLayout.check_arcs(changed(cell, section, number, when=when))


# The moved pin, the clock, an output and a state variable are none of them side pins
@pytest.mark.parametrize("cell, section, number, when, named", [
    ("sdfxbp_1", "constraint", 0, "D&!SCE", "D"),
    ("sdfxbp_1", "constraint", 0, "CLK&!SCE", "CLK"),
    ("edfxtp_1", "constraint", 1, "DE", "DE"),
    ("edfxtp_1", "constraint", 1, "CLK", "CLK"),
    ("dfrtp_1", "delay", 0, "D&RESET_B", "D"),
    ("dfrtp_1", "delay", 0, "CLK", "CLK"),
    ("dfrtp_1", "delay", 1, "RESET_B", "RESET_B"),
    ("sdfxbp_1", "constraint", 0, "Q&!SCE", "Q"),
    ("edfxtp_1", "constraint", 1, "IQ", "IQ"),
    ("edfxtp_1", "delay", 0, "DE&Q", "Q"),
])
def test_when_naming_a_pin_the_side_states_do_not_set_is_refused(cell, section, number, when, named):
    with pytest.raises(SpecError, match=rf"\[\[{section}\]\] {number + 1}: when '{re.escape(when)}' names "
                                        rf"\['{named}'\], which the arc's side states do not set"):
        FlipFlopLayout.check_arcs(changed(cell, section, number, when=when))


@pytest.mark.parametrize("cell, old, new, named", [
    ("sdfxbp_1", "!SCE", "Q&!SCE", "Q"),
    ("edfxtp_1", "DE", "IQ", "IQ"),
    ("dfrtp_1", "RESET_B", "RESET_B&IQ_N", "IQ_N"),
])
def test_description_with_a_when_naming_a_pin_that_is_not_an_input_is_refused(tmp_path, cell, old, new, named):
    text = Path(described(cell)["path"]).read_text()
    assert text.count(f'when = "{old}"') == 1
    (tmp_path / f"{cell}.toml").write_text(text.replace(f'when = "{old}"', f'when = "{new}"'))
    with pytest.raises(SpecError, match=rf"\[\[constraint\]\] 1: when '{re.escape(new)}' names \['{named}'\], "
                                        rf"which are not inputs"):
        cell_description(f"sky130_fd_sc_hd__{cell}", tmp_path)


def test_delay_arc_whose_data_moves_the_state_at_one_stored_value_is_refused():
    description = changed("edfxtp_1", "delay", 0, data="DE")
    assert FlipFlopLayout.arc_states(description, "delay", description["delay"][0]) == [
        {"D": False, "IQ": True}, {"D": True, "IQ": False}]
    with pytest.raises(SpecError, match=r"\[\[delay\]\] 1: DE moves the state at one stored value only"):
        FlipFlopLayout.check_arcs(description)


@pytest.mark.parametrize("cell", NEW_CELLS + ["dfxtp_4"])
def test_arcs_of_the_descriptions_are_accepted(cell):
    FlipFlopLayout.check_arcs(described(cell))


# TRIAL PLACEMENT

CLOCK_SLEW, DATA_SLEW = 0.06 * NS, 0.12 * NS   # ramps of 0.1 ns and 0.2 ns
OFFSET, WINDOW = 0.3 * NS, 1.0 * NS


def layout_of(cell):
    description = described(cell)
    return FlipFlopLayout(description, dict(SPEC["corners"]["tt"], name="tt"), SPEC, THRESHOLDS,
                          Drive({output: DRIVE[output] for output in description["outputs"]}))




def levels_at(parameters, description, moment):
    found = {}
    for pin in description["inputs"]:
        times, levels = zip(*pwl(parameters, pin))
        found[pin] = bool(numpy.interp(moment, times, levels) > VDD / 2)
    return found


def middle(ramp):
    return (ramp[0] + ramp[1]) / 2


def stored_by_the_clock(cell, trial, description, before):
    """The state the rising clock edges ahead of `before` leave, each checked to clock in the value of the first."""
    rises = [ramp for ramp in ramps(trial.parameters, description["clock"]) if ramp[2] and ramp[1] < before]
    first = levels_at(trial.parameters, description, middle(rises[0]))
    stored = {NEXT[cell](dict(first, IQ=value)) for value in (False, True)}
    assert len(stored) == 1, f"the initialising levels {first} do not set the state"
    stored = stored.pop()
    for ramp in rises[1:]:
        assert NEXT[cell](dict(levels_at(trial.parameters, description, middle(ramp)), IQ=stored)) == stored
    return stored


def check_side_pins(trial, side, settled):
    """Every side pin at its level in `side` from `settled` to past the end of the trial."""
    for pin, level in side.items():
        if pin == "IQ":
            continue
        points = pwl(trial.parameters, pin)
        assert points[-1][0] >= trial.stop
        assert all((value > VDD / 2) == level for moment, value in points if moment >= settled), (pin, points)
        moves = ramps(trial.parameters, pin)
        assert not moves or moves[-1][1] <= settled, (pin, moves)


REST = {("edfxtp_1", "DE", "setup", False), ("edfxtp_1", "DE", "hold", True)}
FORMS = [(cell, number, state, kind, rising)
         for cell in NEW_CELLS for number, arc in enumerate(described(cell)["constraint"])
         for state in FlipFlopLayout.arc_states(described(cell), "constraint", arc)
         for kind in ("setup", "hold") for rising in (True, False)]


def form_id(cell, number, state, kind, rising):
    pin = described(cell)["constraint"][number]["pin"]
    return f"{cell} {pin} {state_label(state, described(cell)['inputs'])} {kind} {'rise' if rising else 'fall'}"


@pytest.mark.parametrize("cell, number, state, kind, rising", FORMS, ids=[form_id(*form) for form in FORMS])
def test_constraint_trial_in_each_side_state(cell, number, state, kind, rising):
    layout = layout_of(cell)
    description = layout.description
    data = description["constraint"][number]["pin"]
    trial = layout.constraint(data, kind, rising, CLOCK_SLEW, DATA_SLEW, OFFSET, WINDOW, state)

    # Measured edges at their 50% points
    clock, moved = ramps(trial.parameters, "CLK")[-1], ramps(trial.parameters, data)[-1]
    assert clock[2] and moved[2] == rising
    assert middle(clock) - middle(moved) == pytest.approx(OFFSET if kind == "setup" else -OFFSET, abs=1e-15)

    # The stored state and the state the measured edge captures
    stored = stored_by_the_clock(cell, trial, description, clock[0])
    if "IQ" in state:
        assert stored == state["IQ"]
    captured = NEXT[cell](dict(levels_at(trial.parameters, description, middle(clock)), IQ=stored))
    rest = captured == stored
    assert rest == ((cell, data, kind, rising) in REST)

    # One event an output, timed from the measured clock edge
    assert [event.output for event in trial.events] == description["outputs"]
    for event in trial.events:
        assert (event.rest, event.rising) == (rest, OUTPUT_HIGH[event.output](captured))
        assert (event.pin, event.pin_rising) == ("CLK", True)
        assert event.reference == pytest.approx(middle(clock), abs=1e-15)
    if "Q_N" in description["outputs"]:
        q, q_n = trial.events
        assert q_n.rising != q.rising and q_n.rest == q.rest

    check_side_pins(trial, layout.inputs_of(state), min(clock[0], moved[0]))


# Where moving the data pin alone clocks the old state in, no other pin moves (the hold data arrives early, as
# on dfxtp_4). On sdfxbp_1 the hold of D in state SCD&!SCE could also store the state through SCE.
SINGLE_MOVE = [form for form in FORMS if form[0] in ("sdfxbp_1", "dfrtp_1")
               or described(form[0])["constraint"][form[1]]["pin"] == "D"]


@pytest.mark.parametrize("cell, number, state, kind, rising", SINGLE_MOVE, ids=[form_id(*form) for form in SINGLE_MOVE])
def test_only_the_data_pin_moves_where_it_alone_sets_the_old_state(cell, number, state, kind, rising):
    layout = layout_of(cell)
    data = layout.description["constraint"][number]["pin"]
    trial = layout.constraint(data, kind, rising, CLOCK_SLEW, DATA_SLEW, OFFSET, WINDOW, state)
    for pin in layout.description["inputs"]:
        if pin not in (data, layout.clock):
            assert ramps(trial.parameters, pin) == [], pin


# A side pin that moves after the initialising pulse settles for the relaxed time before either measured ramp
# begins, even under a 1.5 ns data ramp. Found by the design review of the side states (D moving 1 ns ahead of
# the clock moved the edfxtp_1 DE setup by 5.5 ps).
@pytest.mark.parametrize("state", FlipFlopLayout.arc_states(described("edfxtp_1"), "constraint",
                                                            described("edfxtp_1")["constraint"][1]),
                         ids=lambda state: state_label(state, ["CLK", "D", "DE"]))
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offset", [-0.3 * NS, 0.3 * NS])
def test_side_pin_settles_for_the_relaxed_time_before_a_slow_data_ramp(state, kind, rising, offset):
    layout = layout_of("edfxtp_1")
    trial = layout.constraint("DE", kind, rising, 0.01 * NS, 1.5 * NS, offset, WINDOW, state)
    clock, moved = ramps(trial.parameters, "CLK")[-1], ramps(trial.parameters, "DE")[-1]
    side_moves = ramps(trial.parameters, "D")
    assert side_moves
    relaxed = SPEC["stimulus"]["relaxed_ns"] * NS
    assert min(clock[0], moved[0]) - side_moves[-1][1] >= relaxed - 1e-15


@pytest.mark.parametrize("state", FlipFlopLayout.arc_states(described("edfxtp_1"), "constraint",
                                                            described("edfxtp_1")["constraint"][1]),
                         ids=lambda state: state_label(state, ["CLK", "D", "DE"]))
@pytest.mark.parametrize("kind, rising", [("setup", False), ("hold", True)])
def test_reference_of_a_rest_form_is_the_opposite_data_edge_in_the_same_state(state, kind, rising):
    layout = layout_of("edfxtp_1")
    reference = layout.reference("DE", kind, rising, CLOCK_SLEW, DATA_SLEW, state)
    assert ramps(reference.parameters, "DE")[-1][2] == (not rising)
    assert [event.rest for event in reference.events] == [False]
    assert stored_by_the_clock("edfxtp_1", reference, layout.description,
                               ramps(reference.parameters, "CLK")[-1][0]) == state["IQ"]
    check_side_pins(reference, {"D": state["D"]}, ramps(reference.parameters, "DE")[-1][0])


CLOCKED = [(cell, number, state) for cell in NEW_CELLS for number, arc in enumerate(described(cell)["delay"])
           if arc["timing_type"] == "rising_edge"
           for state in FlipFlopLayout.arc_states(described(cell), "delay", arc)]


@pytest.mark.parametrize("cell, number, state", CLOCKED, ids=[
    f"{cell} {described(cell)['delay'][number]['pin']} {state_label(state, described(cell)['inputs'])}"
    for cell, number, state in CLOCKED])
def test_delay_trial_in_each_side_state(cell, number, state):
    layout = layout_of(cell)
    description = layout.description
    arc = description["delay"][number]
    trial = layout.delay(arc["data"], CLOCK_SLEW, 0.01e-12, arc["pin"], side=state)

    # The side pins never move, and each measured clock edge captures the state of its events
    for pin, level in state.items():
        assert ramps(trial.parameters, pin) == [] and (trial.parameters[parameter_name(pin, "v", 0)] > 0) == level
    measured = [ramp for ramp in ramps(trial.parameters, "CLK")[2:] if ramp[2]]
    assert len(measured) == 2
    stored = stored_by_the_clock(cell, trial, description, measured[0][0])
    for ramp, captured in zip(measured, (True, False)):
        levels = levels_at(trial.parameters, description, middle(ramp))
        assert NEXT[cell](dict(levels, IQ=stored)) == captured
        stored = captured
        events = [event for event in trial.events if event.reference == pytest.approx(middle(ramp), abs=1e-15)]
        assert [(event.output, event.rising, event.rest) for event in events] == [
            (output, OUTPUT_HIGH[output](captured), False) for output in description["outputs"]]


CLEARS = FlipFlopLayout.arc_states(described("dfrtp_1"), "delay", described("dfrtp_1")["delay"][1])


@pytest.mark.parametrize("state", CLEARS, ids=[state_label(state, ["CLK", "D", "RESET_B"]) for state in CLEARS])
def test_clear_trial_clears_a_stored_one_in_each_side_state(state):
    layout = layout_of("dfrtp_1")
    description = layout.description
    trial = layout.delay("RESET_B", CLOCK_SLEW, 0.01e-12, "Q", side=state, related="RESET_B")

    clear = ramps(trial.parameters, "RESET_B")[-1]
    assert not clear[2]
    assert stored_by_the_clock("dfrtp_1", trial, description, clear[0]) is True
    assert levels_at(trial.parameters, description, clear[0])["RESET_B"] is True
    check_side_pins(trial, layout.inputs_of(state), clear[0])

    [event] = trial.events
    assert (event.output, event.rising, event.rest, event.pin, event.pin_rising) == ("Q", False, False, "RESET_B",
                                                                                     False)
    assert event.reference == pytest.approx(middle(clear), abs=1e-15)
    assert event.span == pytest.approx(clear[1] - clear[0], abs=1e-15)


# DRIVE PROBE OF AN ARC WITH A WHEN

def test_drive_probe_of_a_delay_arc_with_a_when_runs_in_a_state_it_allows(monkeypatch):
    description = changed("sdfxbp_1", "delay", 0, when="!SCD")
    FlipFlopLayout.check_arcs(description)
    layout = FlipFlopLayout(description, dict(SPEC["corners"]["tt"], name="tt"), SPEC, THRESHOLDS)
    trials = []
    bench_worker = SimpleNamespace(layout=layout, simulated=0, cached=0, version="ngspice-fake",
                                   run=lambda trial: trials.append(trial) or {},
                                   settling_time=lambda waves, event, span, band: 0.3 * NS)
    monkeypatch.setattr(worker, "WORKER", bench_worker)
    monkeypatch.setattr(worker, "FAILURE", None)

    grid = {"index_1": [0.01 * NS, 1.5 * NS], "index_2": [0.0005e-12, 0.2e-12]}
    plan = SimpleNamespace(delay_grids=[(arc, grid) for arc in description["delay"]], probes=[], probe_labels=[],
                           probe_names=[], budget=Budget(16))
    drive_probes(plan, description, {"doublings": 0, "start_s": 1 * NS, "band": 0.002})
    found = [function(*arguments) for function, arguments in plan.probes]
    assert [outcome["settle"] for outcome in found] == [0.3 * NS] * 4

    # The two probes of Q hold SCD low, as its when asks
    for trial in trials[:2]:
        assert trial.parameters[parameter_name("SCD", "v", 0)] == 0.0 and ramps(trial.parameters, "SCD") == []


# DFXTP_4 PLACEMENT

def placed(pins, stop, load):
    """Trial parameters of pins given as (start level, [(begin, end) of each ramp]), padded past `stop` a
    picosecond a point, with Q at `load`."""
    values = {"cload_q": load}
    for pin, (level, edges) in pins.items():
        points = [(0.0, level)]
        for begin, end in edges:
            points += [(begin, level), (end, VDD - level)]
            level = VDD - level
        while len(points) < POINTS:
            points.append((max(stop, points[-1][0]) + 1e-12, level))
        values[parameter_name(pin, "v", 0)] = points[0][1]
        for index, (moment, value) in enumerate(points[1:], start=1):
            values[parameter_name(pin, "t", index)] = moment
            values[parameter_name(pin, "v", index)] = value
    return values


def check_events(trial, expected):
    assert len(trial.events) == len(expected)
    for event, wanted in zip(trial.events, expected):
        assert tuple(event) == pytest.approx(wanted, abs=1e-16)


def check_parameters(trial, expected):
    assert set(trial.parameters) == set(expected)
    for name, value in expected.items():
        assert trial.parameters[name] == pytest.approx(value, abs=1e-16), name


# The initialising pulse rises from 0.05 ns and falls from 0.45 ns with FAST ramps, so the clock is low again at
# 0.45 ns + FAST. A constraint trial's lead is 1.5 times the settling time at 0.005 pF (0.405 ns).
INITIAL = [(0.05 * NS, 0.05 * NS + FAST), (0.45 * NS, 0.45 * NS + FAST)]


def test_dfxtp_4_setup_trial_is_placed_as_before():
    trial = layout_of("dfxtp_4").constraint("D", "setup", True, CLOCK_SLEW, DATA_SLEW, OFFSET, WINDOW)

    # The data ramp starts a 0.05 ns margin after the clock is low, so its centre is at 0.6 ns + FAST and the
    # clock edge follows 0.3 ns later
    edge = 0.9 * NS + FAST
    expected = placed({"CLK": (0.0, INITIAL + [(edge - 0.05 * NS, edge + 0.05 * NS)]),
                       "D": (0.0, [(0.5 * NS + FAST, 0.7 * NS + FAST)])}, edge + WINDOW, 0.005e-12)
    check_parameters(trial, expected)
    assert trial.stop == pytest.approx(edge + WINDOW, abs=1e-16)
    check_events(trial, [("Q", True, edge, edge + WINDOW, "CLK", True, 0.1 * NS, edge - 0.05 * NS, False)])


def test_dfxtp_4_hold_trial_is_placed_as_before():
    offset = 0.1 * NS
    trial = layout_of("dfxtp_4").constraint("D", "hold", True, CLOCK_SLEW, DATA_SLEW, offset, WINDOW)

    # D starts high, falls with a FAST ramp centred a margin after the clock is low (settled at 0.5 ns + 2 FAST),
    # and the clock edge waits the 1 ns relaxed time and half its ramp after that
    edge = 1.55 * NS + 2 * FAST
    expected = placed({"CLK": (0.0, INITIAL + [(edge - 0.05 * NS, edge + 0.05 * NS)]),
                       "D": (VDD, [(0.5 * NS + FAST, 0.5 * NS + 2 * FAST),
                                   (edge + offset - 0.1 * NS, edge + offset + 0.1 * NS)])}, edge + WINDOW, 0.005e-12)
    check_parameters(trial, expected)
    check_events(trial, [("Q", False, edge, edge + WINDOW, "CLK", True, 0.1 * NS, edge - 0.05 * NS, False)])


def test_dfxtp_4_delay_trial_is_placed_as_before():
    load = 0.1e-12
    trial = layout_of("dfxtp_4").delay("D", CLOCK_SLEW, load)

    # Settling at 0.1 pF is 0.5 ns, so the lead is 0.75 ns and the window 0.1 ns + 0.75 ns. Each D edge is a
    # FAST ramp a margin after the clock is low, and the clock edge follows it by the 1 ns relaxed time.
    window = 0.85 * NS
    rise, fall = 1.55 * NS + 2 * FAST, 3.5 * NS + 3.5 * FAST
    expected = placed({"CLK": (0.0, INITIAL + [(rise - 0.05 * NS, rise + 0.05 * NS),
                                               (rise + window - FAST / 2, rise + window + FAST / 2),
                                               (fall - 0.05 * NS, fall + 0.05 * NS),
                                               (fall + window - FAST / 2, fall + window + FAST / 2)]),
                       "D": (0.0, [(0.5 * NS + FAST, 0.5 * NS + 2 * FAST),
                                   (2.45 * NS + 2.5 * FAST, 2.45 * NS + 3.5 * FAST)])}, fall + window, load)
    check_parameters(trial, expected)
    assert trial.stop == pytest.approx(fall + window, abs=1e-16)
    check_events(trial, [("Q", True, rise, rise + window, "CLK", True, 0.1 * NS, rise - 0.05 * NS, False),
                         ("Q", False, fall, fall + window, "CLK", True, 0.1 * NS, fall - 0.05 * NS, False)])


# STATES IN THE RESULT FILE

def label_at(name, x, y):
    """A state label of its own for every table and point, so that a misplaced entry shows."""
    return f"{name} {x * 1e9:.6g}/{y * 1e12:.6g}"


class LabelRunner(FakeRunner):
    """The synthetic tables, each entry with the state label of its table and point."""

    def delay_row(self, data, output, slew, loads, drive, related=None, when=None):
        found = super().delay_row(data, output, slew, loads, drive, related, when)
        found["states"] = {output: {name: [label_at(name, slew, load) for load in loads]
                                    for name in found["outputs"][output]}}
        return found

    def delay_point(self, data, output, slew, load, drive, tstep=None, related=None, when=None):
        found = super().delay_point(data, output, slew, load, drive, tstep, related, when)
        found["states"] = {output: {name: label_at(name, slew, load) for name in found["outputs"][output]}}
        return found

    def constraint_row(self, data, kind, data_rising, clock_slew, data_slews, criterion, search, drive, when=None):
        found = super().constraint_row(data, kind, data_rising, clock_slew, data_slews, criterion, search, drive, when)
        found["states"] = [label_at(f"{kind} {data_rising}", clock_slew, data_slew) for data_slew in data_slews]
        return found

    def constraint_point(self, data, kind, data_rising, clock_slew, data_slew, guess, width, criterion, search, drive,
                         tstep=None, when=None):
        found = super().constraint_point(data, kind, data_rising, clock_slew, data_slew, guess, width, criterion,
                                         search, drive, tstep, when)
        found["state"] = label_at(f"{kind} {data_rising}", clock_slew, data_slew)
        return found


def check_states(states, table, name):
    assert len(states) == len(table["index_1"]) == len(table["values"])
    for x, row, values in zip(table["index_1"], states, table["values"]):
        assert len(row) == len(table["index_2"]) == len(values)
        assert row == [label_at(name, x, y) for y in table["index_2"]]


def test_result_file_holds_the_state_of_every_entry(folders, monkeypatch):
    monkeypatch.setattr(characterise_module, "Runner", LabelRunner)
    monkeypatch.setattr(FakeRunner, "extra", {})
    out = folders / "out.json"
    characterise(CELL, "baseline", "pushout", workers=1, spec_path=folders / "bench.toml", out=out,
                 config_folder=folders / "configs", cells_folder=folders / "cells")
    arcs = {arc["group"]: arc for arc in json.loads(out.read_text())["arcs"]}

    delay = arcs["CLK->Q"]
    assert set(delay["states"]) == set(delay["tables"]) == {"cell_rise", "cell_fall", "rise_transition",
                                                            "fall_transition"}
    for name, table in delay["tables"].items():
        check_states(delay["states"][name], table, name)
        check_states(delay["comparison"][name]["states"], delay["comparison"][name], name)

    # The setup rise table is refined past its starting index, so refinement points are checked too
    assert len(arcs["D:setup_rising"]["tables"]["rise_constraint"]["index_1"]) > 3
    for timing_type, kind in (("setup_rising", "setup"), ("hold_rising", "hold")):
        arc = arcs[f"D:{timing_type}"]
        assert set(arc["states"]) == set(arc["tables"]) == {"rise_constraint", "fall_constraint"}
        for name, table in arc["tables"].items():
            label = f"{kind} {name == 'rise_constraint'}"
            check_states(arc["states"][name], table, label)
            check_states(arc["comparison"][name]["states"], arc["comparison"][name], label)
