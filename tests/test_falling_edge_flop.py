import importlib.util
import json
import re
import shutil
import time
from pathlib import Path

import numpy
import pytest

from vetch.characterise import characterise
from vetch.results import check_complete
from vetch.spec import ROOT, SpecError, bench, cell_description
from vetch.testbench import Drive, flip_flop, parameter_name
from vetch.testbench.flip_flop import FlipFlopLayout

from conftest import THRESHOLDS
from trial_waves import extracted, pwl, ramps

NS = 1e-9
CELL = "sky130_fd_sc_hd__dfrtn_1"
CASES = Path(__file__).resolve().parent / "cases"
SPEC = bench()
VDD = float(SPEC["corners"]["tt"]["vdd"])
CLOCK_SLEW, DATA_SLEW = 0.06 * NS, 0.12 * NS   # ramps of 0.1 ns and 0.2 ns
OFFSET, WINDOW = 0.3 * NS, 1.0 * NS

# Settling time of 0.4 ns at no load, rising 1 ns a pF
DRIVE = {"Q": [[0.0, 0.4e-9], [1e-12, 1.4e-9]]}


def described(path=CASES / "cells" / "dfrtn_1.toml"):
    return cell_description(CELL, Path(path).parent)


def layout_of(description=None):
    return FlipFlopLayout(description or described(), dict(SPEC["corners"]["tt"], name="tt"), SPEC, THRESHOLDS,
                          Drive(DRIVE))


def next_state(levels, stored):
    """dfrtn_1 at a falling CLK_N: D, or 0 while RESET_B is low."""
    return levels["D"] and levels["RESET_B"] if stored is not None else None


# WAVEFORMS OF A TRIAL



def middle(ramp):
    return (ramp[0] + ramp[1]) / 2


def levels_at(parameters, moment, pins=("CLK_N", "D", "RESET_B")):
    found = {}
    for pin in pins:
        times, levels = zip(*pwl(parameters, pin))
        found[pin] = bool(numpy.interp(moment, times, levels) > VDD / 2)
    return found


def stored_after(parameters, before, stored=None):
    """The state the falling CLK_N edges and the clear leave before `before`, from `stored`."""
    moments = sorted({middle(ramp) for pin in ("CLK_N", "RESET_B") for ramp in ramps(parameters, pin)}
                     | {0.0})
    for moment in moments:
        if moment >= before:
            break
        levels = levels_at(parameters, moment + 1e-15)
        falling = any(not ramp[2] and middle(ramp) == moment for ramp in ramps(parameters, "CLK_N"))
        if not levels["RESET_B"]:
            stored = False
        elif falling:
            stored = levels["D"]
    return stored


# FALLING FLIP-FLOP TRIALS

def test_clocked_on_gives_the_active_edge():
    description = described()
    assert flip_flop.active_rising(description) is False
    assert flip_flop.active_rising(dict(description, ff=dict(description["ff"], clocked_on="CLK_N'"))) is False
    assert flip_flop.active_rising(dict(description, ff=dict(description["ff"], clocked_on="CLK_N"))) is True


@pytest.mark.parametrize("clocked_on, message", [
    ("CLK_N&D", r"clocked_on 'CLK_N&D' must name the clock CLK_N alone"),
    ("CLK", r"clocked_on 'CLK' must name the clock CLK_N alone"),
    ("CLK_N|!CLK_N", r"clocked_on 'CLK_N\|!CLK_N' is 1 at either level of CLK_N, so it names no clock edge"),
    ("CLK_N&(", r"\[ff\]: 'CLK_N&\(': expected a pin name"),
])
def test_clocked_on_that_names_no_edge_of_the_clock_is_refused(clocked_on, message):
    description = described()
    with pytest.raises(SpecError, match=message):
        flip_flop.active_rising(dict(description, ff=dict(description["ff"], clocked_on=clocked_on)))


def test_description_of_the_falling_flip_flop_is_accepted():
    FlipFlopLayout.check_arcs(described())


@pytest.mark.parametrize("slew, load", [(0.06 * NS, 0.01e-12), (1.5 * NS, 0.2e-12)])
def test_delay_trial_times_each_falling_clock_edge(slew, load):
    trial = layout_of().delay("D", slew, load, "Q", side={"RESET_B": True}, related="CLK_N")
    parameters = trial.parameters

    # The clock idles high, and the two measured ramps are its falls with the table's slew
    assert parameters[parameter_name("CLK_N", "v", 0)] == VDD
    clock = ramps(parameters, "CLK_N")
    measured = [ramp for ramp in clock if ramp[1] - ramp[0] == pytest.approx(slew / 0.6, abs=1e-15)]
    assert len(measured) == 2 and not any(ramp[2] for ramp in measured)
    assert [ramp[2] for ramp in clock] == [False, True] * 3
    assert ramps(parameters, "RESET_B") == []

    # Each measured fall clocks in its event's state, a 1 then a 0
    assert [(event.output, event.rising, event.rest) for event in trial.events] == [("Q", True, False),
                                                                                    ("Q", False, False)]
    stored = stored_after(parameters, measured[0][0])
    assert stored is False
    for ramp, event in zip(measured, trial.events):
        assert (event.pin, event.pin_rising) == ("CLK_N", False)
        assert event.reference == pytest.approx(middle(ramp), abs=1e-15)
        assert event.span == pytest.approx(ramp[1] - ramp[0], abs=1e-15)
        assert levels_at(parameters, middle(ramp))["D"] == event.rising
        assert stored_after(parameters, ramp[1] + 1e-15) == event.rising


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offset", [OFFSET, -0.1 * NS])
def test_constraint_trial_places_the_data_about_the_falling_clock_edge(kind, rising, offset):
    trial = layout_of().constraint("D", kind, rising, CLOCK_SLEW, DATA_SLEW, offset, WINDOW, {"RESET_B": True})
    parameters = trial.parameters
    assert parameters[parameter_name("CLK_N", "v", 0)] == VDD

    # Setup puts the data edge `offset` before the falling edge, hold puts the return `offset` after it
    clock, moved = ramps(parameters, "CLK_N")[-1], ramps(parameters, "D")[-1]
    assert not clock[2] and moved[2] == rising
    assert clock[1] - clock[0] == pytest.approx(CLOCK_SLEW / 0.6, abs=1e-15)
    assert moved[1] - moved[0] == pytest.approx(DATA_SLEW / 0.6, abs=1e-15)
    assert middle(moved) - middle(clock) == pytest.approx(-offset if kind == "setup" else offset, abs=1e-15)

    # The old state is the opposite of the value the edge must capture, so Q switches
    captured = rising if kind == "setup" else not rising
    assert stored_after(parameters, clock[0]) == (not captured)
    assert levels_at(parameters, clock[0])["RESET_B"]
    [event] = trial.events
    assert (event.output, event.rising, event.rest, event.pin, event.pin_rising) == ("Q", captured, False, "CLK_N",
                                                                                      False)
    assert event.reference == pytest.approx(middle(clock), abs=1e-15)
    assert trial.stop == pytest.approx(middle(clock) + WINDOW, abs=1e-15)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rising", [True, False])
def test_reference_of_the_falling_flip_flop_is_relaxed_about_the_falling_edge(kind, rising):
    trial = layout_of().reference("D", kind, rising, CLOCK_SLEW, DATA_SLEW, {"RESET_B": True})
    clock, moved = ramps(trial.parameters, "CLK_N")[-1], ramps(trial.parameters, "D")[-1]
    assert not clock[2]
    assert (middle(clock) > middle(moved)) == (kind == "setup")
    assert [(event.pin, event.pin_rising) for event in trial.events] == [("CLK_N", False)]


CLEARS = FlipFlopLayout.arc_states(described(), "delay", described()["delay"][1])


@pytest.mark.parametrize("state", CLEARS, ids=[f"CLK_N={int(state['CLK_N'])} D={int(state['D'])}" for state in CLEARS])
def test_clear_trial_of_the_falling_flip_flop_clears_a_stored_one(state):
    trial = layout_of().delay("RESET_B", CLOCK_SLEW, 0.01e-12, "Q", side=state, related="RESET_B")
    parameters = trial.parameters
    assert parameters[parameter_name("CLK_N", "v", 0)] == VDD

    clear = ramps(parameters, "RESET_B")[-1]
    assert not clear[2]
    assert stored_after(parameters, clear[0]) is True
    assert levels_at(parameters, clear[0]) == {"CLK_N": state["CLK_N"], "D": state["D"], "RESET_B": True}

    # A clock held low takes its falling edge after the initialising pulse, and then stays low
    clock = ramps(parameters, "CLK_N")
    assert [ramp[2] for ramp in clock] == ([False, True] if state["CLK_N"] else [False, True, False])
    [event] = trial.events
    assert (event.output, event.rising, event.pin, event.pin_rising) == ("Q", False, "RESET_B", False)
    assert event.reference == pytest.approx(middle(clear), abs=1e-15)


def test_clear_check_of_the_falling_flip_flop_pulses_the_clock_low():
    trial = layout_of().clear_check()
    parameters = trial.parameters
    assert parameters[parameter_name("CLK_N", "v", 0)] == VDD
    assert [ramp[2] for ramp in ramps(parameters, "CLK_N")] == [False, True, False, True]
    falls = [ramp for ramp in ramps(parameters, "CLK_N") if not ramp[2]]
    release = ramps(parameters, "RESET_B")
    assert len(release) == 1 and release[0][2]
    assert falls[0][1] < trial.events[0].begin < trial.events[0].end < release[0][0] < falls[1][0]
    assert falls[1][1] < trial.events[1].begin < trial.events[1].end == trial.stop
    assert [(hold.output, hold.high) for hold in trial.events] == [("Q", False), ("Q", True)]


# POLARITY AGAINST CLOCKED_ON, BEFORE THE FIRST TRIAL

def written(tmp_path, name, text):
    (tmp_path / "cells" / f"{name}.toml").write_text(text)


@pytest.mark.parametrize("cell, old, new, arc, wrong, clocked_on, edge", [
    ("dfxtp_4", 'types = ["setup_rising", "hold_rising"]', 'types = ["setup_falling", "hold_rising"]',
     r"\[\[constraint\]\] 1 \(D from CLK\)", "setup_falling", "CLK", "rising"),
    ("dfxtp_4", 'timing_type = "rising_edge"', 'timing_type = "falling_edge"',
     r"\[\[delay\]\] 1 \(Q from CLK\)", "falling_edge", "CLK", "rising"),
    ("dfrtn_1", 'types = ["setup_falling", "hold_falling"]', 'types = ["setup_falling", "hold_rising"]',
     r"\[\[constraint\]\] 1 \(D from CLK_N\)", "hold_rising", "!CLK_N", "falling"),
    ("dfrtn_1", 'timing_type = "falling_edge"', 'timing_type = "rising_edge"',
     r"\[\[delay\]\] 1 \(Q from CLK_N\)", "rising_edge", "!CLK_N", "falling"),
])
def test_timing_type_that_does_not_fit_clocked_on_is_refused_before_the_first_trial(folders, cell, old, new, arc,
                                                                                    wrong, clocked_on, edge):
    source = ROOT / "spec" / "cells" / f"{cell}.toml" if cell == "dfxtp_4" else CASES / "cells" / f"{cell}.toml"
    text = source.read_text()
    assert text.count(old) == 1
    written(folders, cell, text.replace(old, new))
    out = folders / "out.json"
    with pytest.raises(SpecError, match=rf"{arc}: {wrong} does not fit \[ff\] clocked_on '{re.escape(clocked_on)}', "
                                        rf"which captures on the {edge} edge of CLK"):
        characterise(f"sky130_fd_sc_hd__{cell}", "baseline", "pushout", workers=1, spec_path=folders / "bench.toml",
                     out=out, config_folder=folders / "configs", cells_folder=folders / "cells")
    assert not out.exists()


# RISING FLIP-FLOPS AS BEFORE

def generator():
    path = CASES / "flip_flop_trials" / "make_trials.py"
    spec = importlib.util.spec_from_file_location("make_trials", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RECORDED = json.loads((CASES / "flip_flop_trials" / "rising.json").read_text())


@pytest.mark.parametrize("cell", generator().CELLS)
def test_rising_flip_flop_trials_are_those_of_the_recorded_layout(cell):
    assert RECORDED["layout"] == "0e3f4a4"
    recorded = [trial for trial in RECORDED["trials"] if trial["name"].split()[0] == cell]
    found = json.loads(json.dumps(generator().trials_of(cell)))
    assert [trial["name"] for trial in found] == [trial["name"] for trial in recorded]
    kinds = {trial["name"].split()[1] for trial in recorded}
    assert kinds == ({"delay", "constraint", "capacitance"})
    for new, old in zip(found, recorded):
        assert new == old, new["name"]


# A RUN OF THE FALLING FLIP-FLOP



@pytest.mark.flow
def test_falling_flip_flop_runs_to_its_result_file(tmp_path):
    # The run shows that the layout runs the cell, not that it meets the accuracy gates, so its bench copy has no
    # refinement round. It runs the C-only extracted netlist, because the plain one misses the convergence sample
    # at tstep 5 ps (D hold_falling fall_constraint at 0.01/1.5 ns by 1.6 ps), and halving tstep would double the
    # time of every trial.
    text = (ROOT / "spec" / "bench.toml").read_text()
    assert text.count("rounds = 4 ") == 1
    (tmp_path / "bench.toml").write_text(text.replace("rounds = 4 ", "rounds = 0 "))
    configs, cells = tmp_path / "configs", tmp_path / "cells"
    configs.mkdir()
    cells.mkdir()
    shutil.copy(CASES / "cells" / "dfrtn_1.toml", cells)
    config = (ROOT / "spec" / "configs" / "extracted_c.toml").read_text()
    assert config.count('netlists = "build/extracted/{cell}.spice"') == 1
    (configs / "falling_flop.toml").write_text(config.replace('"build/extracted/{cell}.spice"',
                                                              json.dumps(str(extracted(CELL, tmp_path)))))
    out = tmp_path / f"{CELL}.json"
    started = time.time()
    try:
        characterise(CELL, "falling_flop", "pushout", workers=2, spec_path=tmp_path / "bench.toml", out=out,
                     config_folder=configs, cells_folder=cells)
    finally:
        shutil.rmtree(ROOT / "build" / "run" / "falling_flop", ignore_errors=True)
    found = json.loads(out.read_text())
    print(f"{CELL}: {found['trials']} trials in {time.time() - started:.1f} s on 2 workers")

    check_complete(found, cell_description(CELL, cells), str(out))
    assert sorted((arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when")) for arc in found["arcs"]) == [
        ("D", "CLK_N", "hold_falling", "RESET_B"), ("D", "CLK_N", "setup_falling", "RESET_B"),
        ("Q", "CLK_N", "falling_edge", None), ("Q", "RESET_B", "clear", None)]
    assert found["clear_check"] == {"clear": "!RESET_B", "asserted": {"D": True, "RESET_B": False},
                                    "released": {"D": True, "RESET_B": True}}
    assert found["budget"]["clear check"] == {"trials": 1, "limit": 16, "searches": 1}
