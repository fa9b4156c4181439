import json
import math
import re
import shutil
from itertools import product

import numpy
import pytest

from conftest import THRESHOLDS, FakeSession
from trial_waves import extracted
from vetch import worker
from vetch.characterise import characterise
from vetch.results import check_complete
from vetch.spec import ROOT, bench, cell_description, configuration
from vetch.testbench import layout_class, parameter_name

CELL = "sky130_fd_sc_hd__dlxtp_1"
CASES = ROOT / "tests" / "cases" / "cells"
SPEC_CELLS = sorted(path.stem for path in (ROOT / "spec" / "cells").glob("*.toml"))
VDD = 1.8


def layout_of(description, corner="tt"):
    spec = bench()
    return layout_class(description)(description, dict(spec["corners"][corner], name=corner), spec, THRESHOLDS)


def pin_points(parameters, pin):
    """Times and levels of a pin's PWL source, from a trial's parameters."""
    times, levels = [0.0], [parameters[parameter_name(pin, "v", 0)]]
    index = 1
    while parameter_name(pin, "t", index) in parameters:
        times.append(parameters[parameter_name(pin, "t", index)])
        levels.append(parameters[parameter_name(pin, "v", index)])
        index += 1
    return times, levels


def pin_level(parameters, pin, moment):
    return float(numpy.interp(moment, *pin_points(parameters, pin)))


def swings(trial, pin):
    """The pin's level at the start and end of each charge window."""
    return {name: (pin_level(trial.parameters, pin, start), pin_level(trial.parameters, pin, end))
            for name, (start, end) in trial.events.items()}


def side_states(description, pin):
    others = [other for other in description["inputs"] if other != pin]
    return [dict(zip(others, levels)) for levels in product((False, True), repeat=len(others))]


# WINDOWS FOLLOW THE PIN

def test_enable_of_a_high_enable_latch_falls_first_and_is_named_so():
    layout = layout_of(cell_description(CELL, CASES))
    for side in ({"D": False}, {"D": True}):
        trial = layout.capacitance("GATE", side)
        assert pin_level(trial.parameters, "GATE", 0.0) == VDD
        assert swings(trial, "GATE") == {"rise": (0.0, VDD), "fall": (VDD, 0.0)}
        assert trial.events["fall"][1] < trial.events["rise"][0]


def test_enable_of_a_low_enable_latch_rises_first():
    layout = layout_of(cell_description("sky130_fd_sc_hd__dlxtn_1"))
    trial = layout.capacitance("GATE_N", {"D": False})
    assert pin_level(trial.parameters, "GATE_N", 0.0) == 0.0
    assert swings(trial, "GATE_N") == {"rise": (0.0, VDD), "fall": (VDD, 0.0)}
    assert trial.events["rise"][1] < trial.events["fall"][0]


@pytest.mark.parametrize("cell, enable, closed", [("sky130_fd_sc_hd__dlxtn_1", "GATE_N", True),
                                                   (CELL, "GATE", False)])
def test_data_capacitance_with_the_latch_closed_is_simulated_closed(cell, enable, closed):
    layout = layout_of(cell_description(cell, CASES if cell == CELL else None))
    for level in (False, True):
        trial = layout.capacitance("D", {enable: level})
        assert pin_level(trial.parameters, enable, 0.0) == (VDD if level else 0.0)
        assert pin_level(trial.parameters, enable, trial.stop) == (VDD if level else 0.0)
    held = layout.capacitance("D", {enable: closed})
    assert layout.waveforms({})[enable].level != pin_level(held.parameters, enable, 0.0)


@pytest.mark.parametrize("cell", SPEC_CELLS + ["dlxtp_1", "dfxtp_1"])
def test_every_rise_window_holds_the_rising_ramp(cell):
    folder = CASES if (CASES / f"{cell}.toml").exists() else None
    description = cell_description(f"sky130_fd_sc_hd__{cell}", folder)
    layout = layout_of(description)
    for pin in description["inputs"]:
        for side in side_states(description, pin):
            assert swings(layout.capacitance(pin, side), pin) == {"rise": (0.0, VDD), "fall": (VDD, 0.0)}, (pin, side)


# CHARGE OF A PLAIN CAPACITOR THROUGH THE WORKER

class CapacitorSession(FakeSession):
    """Every input is a capacitor of `farads` to ground, driven by its PWL source. The branch current flows
    into the source's positive node, as ngspice gives it, so it is negative while the source charges the pin."""

    farads = 2e-15

    def __init__(self):
        super().__init__()
        self.values = {}

    def checked(self, text):
        super().checked(text)
        if text.startswith("alterparam "):
            name, value = text[len("alterparam "):].split("=")
            self.values[name] = float(value)

    def vector(self, name):
        corners = [value for key, value in self.values.items() if re.fullmatch(r"\w+_t\d+", key) and value < self.stop]
        time = numpy.union1d(numpy.linspace(0.0, self.stop, 4001), corners)
        if name == "time":
            return time
        pin = re.fullmatch(r"v\((\w+)\)|v_(\w+)#branch", name)
        pin = pin[1] or pin[2]
        if parameter_name(pin, "v", 0) not in self.values:
            return numpy.zeros_like(time)  # an output
        level = numpy.interp(time, *pin_points(self.values, pin))
        return level if name.startswith("v(") else -self.farads * numpy.gradient(level, time)


@pytest.fixture
def latch_worker(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(worker, "Session", CapacitorSession)
    monkeypatch.setattr(CapacitorSession, "farads", 2e-15)
    models = tmp_path / "models.lib"
    models.write_text("* models\n")
    spec = bench()
    job = {
        "run_folder": str(tmp_path / "run"), "cache_folder": str(tmp_path / "cache"),
        "netlist": f".subckt {CELL} D GATE VGND VNB VPB VPWR Q\n.ends\n",
        "description": cell_description(CELL, CASES), "corner": dict(spec["corners"]["tt"], name="tt"),
        "config": configuration("baseline", bench_spec=spec), "models": str(models), "spec": spec,
        "thresholds": THRESHOLDS,
    }
    return worker.Worker(job)


@pytest.mark.parametrize("pin, side", [("GATE", {"D": False}), ("GATE", {"D": True}), ("D", {"GATE": False})])
def test_pin_that_starts_at_either_level_measures_its_capacitance(latch_worker, pin, side):
    found = worker.capacitance.__wrapped__(latch_worker, pin, side)
    assert found["rise"] == pytest.approx(2e-15, rel=1e-3)
    assert found["fall"] == pytest.approx(2e-15, rel=1e-3)


def test_least_positive_charge_passes(latch_worker, monkeypatch):
    monkeypatch.setattr(CapacitorSession, "farads", 1e-21)
    found = worker.capacitance.__wrapped__(latch_worker, "GATE", {"D": False})
    assert found["rise"] > 0 and found["fall"] > 0


def test_no_charge_fails(latch_worker, monkeypatch):
    monkeypatch.setattr(CapacitorSession, "farads", 0.0)
    with pytest.raises(worker.TrialError, match=r"charge has the wrong sign \(rise -?0 F, fall -?0 F\)"):
        worker.capacitance.__wrapped__(latch_worker, "GATE", {"D": False})


@pytest.mark.parametrize("swap, moves", [
    (("rise", "fall"), "GATE 1.8 V to 0 V in the rise window, GATE 0 V to 1.8 V in the fall window"),
    (("rise",), "GATE 1.8 V to 0 V in the rise window, GATE 1.8 V to 0 V in the fall window"),
    (("fall",), "GATE 0 V to 1.8 V in the rise window, GATE 0 V to 1.8 V in the fall window")])
def test_window_in_the_wrong_sense_fails_and_names_the_move(latch_worker, monkeypatch, swap, moves):
    measure = latch_worker.layout.capacitance

    def misnamed(pin, side):
        trial = measure(pin, side)
        opposite = {"rise": trial.events["fall"], "fall": trial.events["rise"]}
        trial.events = {name: opposite[name] if name in swap else window for name, window in trial.events.items()}
        return trial

    monkeypatch.setattr(latch_worker.layout, "capacitance", misnamed)
    with pytest.raises(worker.TrialError, match=rf"charge has the wrong sign \(rise .*\); {moves}; rerun deck "):
        worker.capacitance.__wrapped__(latch_worker, "GATE", {"D": False})


def test_garbled_current_fails(latch_worker, monkeypatch):
    monkeypatch.setattr(CapacitorSession, "farads", math.nan)
    with pytest.raises(worker.TrialError, match=r"charge has the wrong sign \(rise nan F, fall nan F\)"):
        worker.capacitance.__wrapped__(latch_worker, "GATE", {"D": False})


# WHOLE RUN OF THE HIGH-ENABLE LATCH



@pytest.mark.flow
def test_high_enable_latch_runs_to_a_result_with_every_arc(tmp_path):
    # The run shows that the latch layout runs this cell, not that it meets the accuracy gates, so its own copy
    # of the bench spec has no refinement rounds. Its own configuration is the C-only extraction at tstep 5 ps:
    # the plain netlist fails the convergence sample at that step (Q rise_transition at 0.5 fF), and a finer
    # tstep would make every trial slower
    spec_path = tmp_path / "bench.toml"
    text, count = re.subn(r"(?m)^rounds = \d+", "rounds = 0", (ROOT / "spec" / "bench.toml").read_text())
    assert count == 1
    spec_path.write_text(text)
    netlist = extracted(CELL, tmp_path)
    configs = tmp_path / "configs"
    configs.mkdir()
    config = (ROOT / "spec" / "configs" / "extracted_c.toml").read_text()
    config, count = re.subn(r'(?m)^netlists = "[^"]*"', f'netlists = "{netlist.parent}/{{cell}}.spice"', config)
    assert count == 1
    (configs / "high_enable_c.toml").write_text(config)

    out = tmp_path / "results" / f"{CELL}.json"
    try:
        characterise(CELL, "high_enable_c", "pushout", workers=2, spec_path=spec_path, out=out,
                     config_folder=configs, cells_folder=CASES)
    finally:
        shutil.rmtree(ROOT / "build" / "run" / "high_enable_c", ignore_errors=True)
    results = json.loads(out.read_text())
    description = cell_description(CELL, CASES)
    check_complete(results, description, out)

    # ARCS
    arcs = {(arc["pin"], arc["related_pin"], arc["timing_type"]): arc for arc in results["arcs"]}
    assert sorted(arcs) == [("D", "GATE", "hold_falling"), ("D", "GATE", "setup_falling"),
                            ("Q", "D", "combinational"), ("Q", "GATE", "rising_edge")]
    for timing_type in ("setup_falling", "hold_falling"):
        tables = arcs[("D", "GATE", timing_type)]["tables"]
        assert sorted(tables) == ["fall_constraint", "rise_constraint"]
        for table in tables.values():
            assert all(math.isfinite(value) for row in table["values"] for value in row)
    for key in (("Q", "D", "combinational"), ("Q", "GATE", "rising_edge")):
        assert sorted(arcs[key]["tables"]) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]

    # CAPACITANCE
    assert sorted(results["pins"]) == ["D", "GATE"]
    for pin, entry in results["pins"].items():
        assert entry["rise_capacitance"] > 0 and entry["fall_capacitance"] > 0, pin
    assert all(state["rise"] > 0 and state["fall"] > 0 for state in results["capacitance_states"])

    # CI budget
    assert results["trials"]["simulated"] + results["trials"]["cached"] <= 1400
