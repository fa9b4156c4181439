import json
import re

import pytest

from vetch import characterise as characterise_module
from vetch.characterise import characterise, failure_path, result_path
from vetch.convergence import ConvergenceError
from vetch.plan import plan_cell
from vetch.results import IncompleteResults, check_complete, check_measured
from vetch.settings import prepare
from vetch.spec import ROOT, SpecError, cell_description

CELL = "sky130_fd_sc_hd__dfxtp_4"


def planned(folders, comparison_only=True, only=None):
    run = prepare(CELL, "baseline", "pushout", spec_path=folders / "bench.toml", config_folder=folders / "configs",
                  cells_folder=folders / "cells")
    return plan_cell(run, None, only, comparison_only)


def set_sample(folders, text):
    path = folders / "bench.toml"
    spec = path.read_text()
    spec, count = re.subn(r"(?m)^sample = \[\[0.0, 0.0\], \[0.0, 1.0\], \[1.0, 0.0\], \[1.0, 1.0\]\]$",
                          f"sample = {text}", spec)
    assert count == 1
    path.write_text(spec)


# PLAN

def test_a_comparison_only_run_measures_the_comparison_grid_alone(folders):
    plan, full = planned(folders), planned(folders, comparison_only=False)
    kinds = {label[0] for label in plan.labels}
    assert kinds == {"comparison delay", "comparison constraint", "capacitance"}
    assert [call for call, label in zip(full.calls, full.labels) if label[0].startswith("comparison")] == \
        [call for call, label in zip(plan.calls, plan.labels) if label[0].startswith("comparison")]
    assert plan.probes == full.probes


def test_a_comparison_only_table_plans_its_grid_and_its_sample_on_that_grid(folders):
    summary = planned(folders).budget.summary()
    # four comparison points; four sample points, searched at both tsteps for a constraint
    assert summary["D:setup_rising rise_constraint"]["searches"] == 4 + 4 * 2
    assert summary["CLK->Q"]["searches"] == 4 + 4
    assert summary["capacitance"]["searches"] == 4


def test_a_sample_position_between_comparison_points_is_refused(folders):
    set_sample(folders, "[[0.5, 0.5]]")
    with pytest.raises(SpecError, match=r"comparison grid: \[convergence\] sample position 0.5 falls between points "
                                        r"of the 2-point index_1"):
        planned(folders)


@pytest.mark.parametrize("text", ["[[0.0, 1.5]]", "[]", "[0.0, 1.0]", '[["0", "1"]]'])
def test_a_garbled_comparison_sample_is_refused(folders, text):
    set_sample(folders, text)
    with pytest.raises(SpecError, match=r"\[drift\] sample = .* is not a list of \[index_1, index_2\] positions"):
        planned(folders)


def test_a_comparison_only_run_of_named_tables_is_refused(folders):
    with pytest.raises(SpecError, match="a comparison-only run holds every table, so it names none"):
        planned(folders, only=["CLK->Q"])


def test_a_comparison_only_result_goes_under_drift_beside_the_full_run():
    full = result_path(CELL, "baseline", "pushout")
    assert result_path(CELL, "baseline", "pushout", comparison_only=True) == full.parent / "drift" / full.name
    assert failure_path(full) == full.parent / f"{CELL}.failed.json"


# NO LIBERTY FROM A COMPARISON-ONLY RESULT

def test_the_writer_and_the_gates_refuse_a_comparison_only_result():
    description = cell_description(CELL)
    with pytest.raises(IncompleteResults, match="a comparison-only run, which holds the comparison grid alone"):
        check_complete({"mode": "comparison", "tables": ["capacitance", "constraint", "delay"]}, description, "r.json")


# FAILURE RECORD

def failing(message):
    def measure(run, plan, workers):
        raise ConvergenceError(message)
    return measure


def test_a_run_that_fails_writes_its_error_and_fingerprint_beside_its_result(folders, monkeypatch):
    monkeypatch.setattr(characterise_module, "measure", failing("dfxtp_4 under baseline: convergence fails"))
    monkeypatch.setattr(characterise_module, "ngspice_version", lambda: "ngspice-test")
    out = folders / "results" / "drift" / f"{CELL}.json"
    with pytest.raises(ConvergenceError):
        characterise(CELL, "baseline", "pushout", 1, spec_path=folders / "bench.toml", out=out,
                     config_folder=folders / "configs", cells_folder=folders / "cells", comparison_only=True)
    record = check_measured(json.loads(failure_path(out).read_text()), failure_path(out))
    assert record["error"] == "dfxtp_4 under baseline: convergence fails"
    assert (record["cell"], record["mode"], record["config"]["name"]) == (CELL, "comparison", "baseline")
    present = characterise_module.present_fingerprint(CELL, "baseline", "pushout", True, folders / "bench.toml",
                                                      folders / "configs", folders / "cells", "ngspice-test")
    assert record["fingerprint"] == present
    assert not out.exists()


def test_a_run_that_succeeds_removes_the_failure_record(folders, monkeypatch):
    out = folders / "results" / f"{CELL}.json"
    out.parent.mkdir()
    failure_path(out).write_text("{}")
    monkeypatch.setattr(characterise_module, "measure", lambda run, plan, workers: {"cell": CELL})
    characterise(CELL, "baseline", "pushout", 1, spec_path=folders / "bench.toml", out=out,
                 config_folder=folders / "configs", cells_folder=folders / "cells")
    assert out.exists() and not failure_path(out).exists()


def test_a_run_refused_before_its_plan_writes_no_failure_record(folders):
    (folders / "cells" / "dfxtp_4.toml").write_text("garbled = [")
    out = folders / "results" / f"{CELL}.json"
    with pytest.raises(SpecError):
        characterise(CELL, "baseline", "pushout", 1, spec_path=folders / "bench.toml", out=out,
                     config_folder=folders / "configs", cells_folder=folders / "cells")
    assert not failure_path(out).exists()

