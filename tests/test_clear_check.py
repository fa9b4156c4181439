import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from vetch import characterise as characterise_module
from vetch import worker
from vetch.characterise import characterise
from vetch.measure import MeasureError
from vetch.plan import plan_cell
from vetch.runner import Runner
from vetch.settings import prepare
from vetch.spec import ROOT, SpecError, bench, cell_description
from vetch.testbench import Drive, parameter_name
from vetch.testbench import flip_flop
from vetch.testbench.flip_flop import FlipFlopLayout
from vetch.worker import TrialError

from conftest import THRESHOLDS
from trial_waves import ramps
from test_refinement import FakeRunner

NS = 1e-9
CELL = "sky130_fd_sc_hd__dfrtp_1"
SPEC = bench()
VDD = float(SPEC["corners"]["tt"]["vdd"])
BAND = SPEC["criteria"]["settle_fraction"]
RIGHT = "RESET_B low clears the state"
WRONG_TEXT = {'clear = "!RESET_B"': 'clear = "RESET_B"', 'when = "RESET_B"': 'when = "!RESET_B"'}
WRONG_MESSAGE = (r"\[ff\] clear 'RESET_B': Q did not go low while RESET_B was high, so the clear is not asserted at "
                 r"that level \(Q reaches ")


def wrong_sense(folder):
    """dfrtp_1 with its clear written in the wrong sense, in `folder`."""
    text = (ROOT / "spec" / "cells" / "dfrtp_1.toml").read_text()
    for old, new in WRONG_TEXT.items():
        assert text.count(old) == 1
        text = text.replace(old, new)
    folder.mkdir(exist_ok=True)
    (folder / "dfrtp_1.toml").write_text(text)
    return folder


def layout_of(description):
    return FlipFlopLayout(description, dict(SPEC["corners"]["tt"], name="tt"), SPEC, THRESHOLDS,
                          Drive({"Q": [[0.0, 0.4e-9], [1e-12, 1.4e-9]]}))


# THE MEASUREMENT, ON SYNTHETIC WAVEFORMS

def held_wave(level, begin=1.0 * NS, end=2.0 * NS, rail=0.0, before=None):
    """Q at `rail`, at `level` through the middle of a 1 ns hold from `begin`, and at `before` ahead of the hold."""
    time = numpy.linspace(0.0, 3.0 * NS, 301)
    wave = numpy.full_like(time, rail)
    wave[(time > begin + 0.3 * NS) & (time < end - 0.3 * NS)] = level
    if before is not None:
        wave[time < begin - 0.1 * NS] = before
    return {"time": time, "v(q)": wave}


def held(high, begin=1.0 * NS, end=2.0 * NS, reason=""):
    return flip_flop.Held("Q", high, begin, end, reason)


def held_misses(waves, holds):
    return worker.held_misses(waves, holds, VDD, BAND)


@pytest.mark.parametrize("high, rail, away, missed", [
    (False, 0.0, BAND * VDD * 0.999, False),
    (False, 0.0, BAND * VDD * 1.001, True),
    (False, 0.0, -BAND * VDD * 1.001, True),
    (True, VDD, -BAND * VDD * 0.999, False),
    (True, VDD, -BAND * VDD * 1.001, True),
    (True, VDD, BAND * VDD * 1.001, True),
])
def test_hold_just_inside_and_just_past_its_band(high, rail, away, missed):
    misses = held_misses(held_wave(rail + away, rail=rail), [held(high)])
    assert misses == ([(held(high), pytest.approx(rail + away, abs=1e-12))] if missed else [])


def test_level_outside_the_hold_is_not_judged():
    assert held_misses(held_wave(0.0, before=VDD), [held(False)]) == []


@pytest.mark.parametrize("first, second", [(0.5, 0.9), (0.9, 0.5)])
def test_miss_reports_the_level_furthest_from_the_rail_in_either_order(first, second):
    waves = held_wave(0.0)
    time = waves["time"]
    waves["v(q)"][(time > 1.2 * NS) & (time < 1.4 * NS)] = first
    waves["v(q)"][(time > 1.6 * NS) & (time < 1.8 * NS)] = second
    assert held_misses(waves, [held(False)]) == [(held(False), 0.9)]


def test_every_hold_is_judged_and_misses_are_kept_in_order():
    waves = held_wave(VDD)   # high from 1.3 ns to 1.7 ns and low elsewhere
    high, low = held(True, 1.35 * NS, 1.65 * NS), held(False, 2.2 * NS, 2.8 * NS)
    assert held_misses(waves, [low, high]) == []
    assert held_misses(waves, [held(True), low, held(False), high]) == [(held(True), 0.0), (held(False), VDD)]


@pytest.mark.parametrize("drop, message", [("v(q)", r"no vector v\(q\) to judge Q"),
                                           ("time", "no vector time to judge Q")])
def test_missing_vector_fails(drop, message):
    waves = held_wave(0.0)
    del waves[drop]
    with pytest.raises(MeasureError, match=message):
        held_misses(waves, [held(False)])


@pytest.mark.parametrize("begin, end", [(2.5 * NS, 3.5 * NS), (2.0 * NS, 1.0 * NS), (-0.5 * NS, 1.0 * NS)])
def test_hold_outside_the_run_fails(begin, end):
    with pytest.raises(MeasureError, match="is not inside the run"):
        held_misses(held_wave(0.0), [held(False, begin, end)])


def test_garbled_vector_fails():
    waves = held_wave(0.0)
    waves["v(q)"] = waves["v(q)"][:-1]
    with pytest.raises(MeasureError, match=r"v\(q\) holds 300 samples against 301 of time"):
        held_misses(waves, [held(False)])


# THE TRIAL



def test_clear_check_asserts_the_clear_through_a_clock_edge_and_releases_it_before_another():
    trial = layout_of(cell_description(CELL)).clear_check()
    parameters = trial.parameters
    assert parameters[parameter_name("D", "v", 0)] == VDD and ramps(parameters, "D") == []
    assert parameters[parameter_name("RESET_B", "v", 0)] == 0.0
    clock, release = ramps(parameters, "CLK"), ramps(parameters, "RESET_B")
    assert [ramp[2] for ramp in clock] == [True, False, True, False] and [ramp[2] for ramp in release] == [True]

    cleared, clocked = trial.events
    assert (cleared.output, cleared.high, clocked.output, clocked.high) == ("Q", False, "Q", True)
    assert clock[1][1] < cleared.begin < cleared.end < release[0][0]
    assert release[0][1] + SPEC["stimulus"]["relaxed_ns"] * NS <= clock[2][0]
    assert clock[3][1] < clocked.begin < clocked.end == trial.stop
    assert cleared.reason == "Q did not go low while RESET_B was low, so the clear is not asserted at that level"
    assert clocked.reason == ("Q did not go high on the clock edge after RESET_B went high, so the clear is not "
                              "released at that level")


def test_clear_of_the_wrong_sense_is_asserted_at_the_other_level(tmp_path):
    description = cell_description(CELL, wrong_sense(tmp_path / "cells"))
    assert flip_flop.clear_levels(description, "case") == ({"D": True, "RESET_B": True}, {"D": True, "RESET_B": False})
    cleared, clocked = layout_of(description).clear_check().events
    assert cleared.reason == "Q did not go low while RESET_B was high, so the clear is not asserted at that level"
    assert clocked.reason.startswith("Q did not go high on the clock edge after RESET_B went low")


@pytest.mark.parametrize("clear, message", [
    ("!RESET_B&!CLK", r"\[ff\] clear '!RESET_B&!CLK': names the clock CLK, which the check pulses"),
    ("D|!D", r"\[ff\] clear 'D\|!D': no levels of D, RESET_B assert the clear"),
])
def test_clear_that_the_check_cannot_apply_is_refused_before_the_first_trial(clear, message):
    description = cell_description(CELL)
    description = dict(description, ff=dict(description["ff"], clear=clear))
    with pytest.raises(SpecError, match=message):
        FlipFlopLayout.check_arcs(description)


# THE JOB, ON SYNTHETIC WAVEFORMS

def bench_worker(description, level_of):
    """A worker whose run gives Q at `level_of(hold)` through each hold of the trial."""
    layout = layout_of(description)

    def run(trial):
        time = numpy.linspace(0.0, trial.stop, 2001)
        wave = numpy.zeros_like(time)
        for hold in trial.events:
            wave[(time >= hold.begin - 0.05 * NS) & (time <= hold.end)] = level_of(hold)
        return {"time": time, "v(q)": wave}

    return SimpleNamespace(layout=layout, vdd=VDD, settle_band=BAND, run=run,
                           failure=lambda trial, message: TrialError(message))


def test_job_passes_a_clear_that_q_follows():
    found = worker.clear_check.__wrapped__(bench_worker(cell_description(CELL), lambda hold: VDD * hold.high))
    assert found == {"clear": "!RESET_B", "asserted": {"D": True, "RESET_B": False},
                     "released": {"D": True, "RESET_B": True}}


@pytest.mark.parametrize("stuck, message", [
    (VDD, r"Q did not go low while RESET_B was low, so the clear is not asserted at that level \(Q reaches 1\.8000 V"),
    (0.0, r"Q did not go high on the clock edge after RESET_B went high, so the clear is not released at that level "
          r"\(Q reaches 0\.0000 V"),
])
def test_job_names_the_clear_and_its_sense_where_q_does_not_follow(stuck, message):
    with pytest.raises(TrialError, match=r"dfrtp_1.toml \[ff\] clear '!RESET_B': " + message):
        worker.clear_check.__wrapped__(bench_worker(cell_description(CELL), lambda hold: stuck))


def test_job_fails_on_a_missing_vector():
    bench = bench_worker(cell_description(CELL), lambda hold: VDD * hold.high)
    run = bench.run
    bench.run = lambda trial: {"time": run(trial)["time"]}
    with pytest.raises(TrialError, match=r"\[ff\] clear '!RESET_B': no vector v\(q\) to judge Q"):
        worker.clear_check.__wrapped__(bench)


# PLAN AND RESULT

@pytest.mark.parametrize("cell, checks", [(CELL, 1), ("sky130_fd_sc_hd__dfxtp_4", 0),
                                          ("sky130_fd_sc_hd__dlxtn_1", 0)])
def test_plan_holds_one_clear_check_a_cell_with_a_clear(cell, checks):
    plan = plan_cell(prepare(cell, "baseline", "pushout"), None)
    assert plan.checks == [(worker.clear_check, ())] * checks
    assert plan.check_names == ["clear check of '!RESET_B'"] * checks
    assert plan.budget.summary().get("clear check") == ({"trials": 0, "limit": 16, "searches": 1} if checks else None)


class CheckingRunner(FakeRunner):
    """The synthetic tables, with the clear check, recording the order of the jobs."""

    order = []

    def clear_check(self):
        return {"clear": "!RESET_B", "asserted": {"D": True, "RESET_B": False},
                "released": {"D": True, "RESET_B": True}}

    def map(self, calls, finished=None):
        self.order += [function.__name__ for function, _ in calls]
        return super().map(calls, finished)


def test_run_checks_the_clear_before_the_probes_and_counts_its_trial(folders, monkeypatch, capsys):
    monkeypatch.setattr(characterise_module, "Runner", CheckingRunner)
    monkeypatch.setattr(CheckingRunner, "order", [])
    shutil.copy(ROOT / "spec" / "cells" / "dfrtp_1.toml", folders / "cells")
    out = folders / "out.json"
    characterise(CELL, "baseline", "pushout", workers=1, spec_path=folders / "bench.toml", out=out,
                 config_folder=folders / "configs", cells_folder=folders / "cells")
    found = json.loads(out.read_text())

    assert CheckingRunner.order[:5] == ["clear_check"] + ["drive_probe"] * 4
    assert CheckingRunner.order.count("clear_check") == 1
    assert found["clear_check"] == {"clear": "!RESET_B", "asserted": {"D": True, "RESET_B": False},
                                    "released": {"D": True, "RESET_B": True}}
    assert found["budget"]["clear check"] == {"trials": 1, "limit": 16, "searches": 1}
    assert found["trials"]["simulated"] == sum(entry["trials"] for entry in found["budget"].values())
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"dfrtp_1 baseline pushout: clear check of '!RESET_B' done; 1 of ")
    assert "drive probe of Q" in lines[1]


def test_run_of_a_cell_without_a_clear_records_no_check(folders, monkeypatch):
    monkeypatch.setattr(characterise_module, "Runner", CheckingRunner)
    monkeypatch.setattr(CheckingRunner, "order", [])
    out = folders / "out.json"
    characterise("sky130_fd_sc_hd__dfxtp_4", "baseline", "pushout", workers=1, spec_path=folders / "bench.toml",
                 out=out, config_folder=folders / "configs", cells_folder=folders / "cells")
    found = json.loads(out.read_text())
    assert "clear_check" not in CheckingRunner.order
    assert found["clear_check"] is None and "clear check" not in found["budget"]


# FLOW RUNS OF THE PLAIN DFRTP_1

class Stopped(Exception):
    pass


class RecordingRunner(Runner):
    """The run's own pool, recording every map; with `stop`, the run stops at the first map after the check."""

    maps = []
    stop = False

    def map(self, calls, finished=None):
        names = [function.__name__ for function, _ in calls]
        if self.stop and "clear_check" not in names:
            raise Stopped()
        self.maps.append(names)
        found = super().map(calls, finished)
        self.maps[-1] = found
        return found


@pytest.fixture
def plain_run(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise_module, "Runner", RecordingRunner)
    monkeypatch.setattr(RecordingRunner, "maps", [])
    configs = tmp_path / "configs"
    configs.mkdir()
    shutil.copy(ROOT / "spec" / "configs" / "baseline.toml", configs / "clear_check.toml")

    def run(cells=None):
        try:
            characterise(CELL, "clear_check", "pushout", workers=1, out=tmp_path / "out.json", config_folder=configs,
                         cells_folder=cells)
        finally:
            shutil.rmtree(ROOT / "build" / "run" / "clear_check", ignore_errors=True)
    return run


@pytest.mark.flow
def test_clear_of_the_wrong_sense_fails_at_the_check_before_any_probe(plain_run, tmp_path):
    with pytest.raises(TrialError, match=WRONG_MESSAGE):
        plain_run(wrong_sense(tmp_path / "cells"))

    # The check was the first job, and its failure stopped the run there
    assert RecordingRunner.maps == [["clear_check"]]
    assert not (tmp_path / "out.json").exists()


@pytest.mark.flow
def test_clear_of_the_right_sense_passes_the_check(plain_run, monkeypatch):
    monkeypatch.setattr(RecordingRunner, "stop", True)
    assert Path(cell_description(CELL)["path"]).read_text().count(RIGHT) == 1
    with pytest.raises(Stopped):
        plain_run()
    [[outcome]] = RecordingRunner.maps
    assert {key: outcome[key] for key in ("clear", "asserted", "released")} == {
        "clear": "!RESET_B", "asserted": {"D": True, "RESET_B": False}, "released": {"D": True, "RESET_B": True}}
    assert outcome["trials"]["simulated"] + outcome["trials"]["cached"] == 1
