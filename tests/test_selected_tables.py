import json

import pytest

from conftest import DRIVE
from liberty_cases import stamped
from test_refinement import FakeRunner as SyntheticRunner
from test_verify_points import (CELL, PUSHOUT, SEARCH, FakeRunner, StubBench, fake_pool, results,  # noqa: F401
                                write_results)
from vetch import characterise as characterise_module
from vetch import direct, points
from vetch.characterise import characterise
from vetch.points import PointsGateError
from vetch.results import IncompleteResults, check_complete
from vetch.spec import SpecError, cell_description

PASS_FAIL = {"name": "pass_fail", "settle_fraction": 0.1, "glitch_fraction": 0.1, "window_factor": 3.0}
SETUP_RISE = "D:setup_rising rise_constraint"


# A RUN OF ONE TABLE

@pytest.fixture
def one_table(folders, monkeypatch):
    monkeypatch.setattr(characterise_module, "Runner", SyntheticRunner)

    def run(only):
        out = folders / "out.json"
        characterise(CELL, "baseline", "pass_fail", workers=1, spec_path=folders / "bench.toml", out=out,
                     config_folder=folders / "configs", cells_folder=folders / "cells", only=only)
        return json.loads(out.read_text())
    return run


def test_run_of_one_table_holds_it_alone_and_plans_it_alone(one_table):
    found = one_table([SETUP_RISE])
    assert found["only"] == [SETUP_RISE] and found["tables"] == ["constraint"]
    assert [(arc["group"], sorted(arc["tables"])) for arc in found["arcs"]] == [("D:setup_rising", ["rise_constraint"])]
    assert sorted(found["budget"]) == ["D:setup_rising rise_constraint", "drive probes"]
    assert [(entry["group"], entry["table"]) for entry in found["convergence"]["tables"]] == [("D:setup_rising",
                                                                                              "rise_constraint")]
    assert found["criterion"] == PASS_FAIL
    assert "only D:setup_rising rise_constraint" in found["inputs"]["tables"]

    with pytest.raises(IncompleteResults, match="a partial run of the tables D:setup_rising rise_constraint alone"):
        check_complete(found, cell_description(CELL), "run")


def test_unknown_table_is_refused_before_any_trial(folders):
    out = folders / "out.json"
    with pytest.raises(SpecError, match=r"no table 'D:setup_rising min_constraint'; the cell's tables are CLK->Q, "):
        characterise(CELL, "baseline", "pass_fail", workers=1, spec_path=folders / "bench.toml", out=out,
                     config_folder=folders / "configs", cells_folder=folders / "cells",
                     only=["D:setup_rising min_constraint"])
    assert not out.exists()


# THE UNSEEN-POINT GATE ON A RUN OF ONE TABLE

def one_table_results(only=(SETUP_RISE,)):
    found = {key: value for key, value in results().items() if key != "measured_sha256"}
    setup = next(arc for arc in found["arcs"] if arc["group"] == "D:setup_rising")
    found["arcs"] = [dict(setup, tables={"rise_constraint": setup["tables"]["rise_constraint"]})]
    found.update(tables=["constraint"], only=list(only), criterion=dict(PASS_FAIL))
    return stamped(found)


def test_gate_judges_the_named_table_under_pass_fail(fake_pool):
    report = points.run_gate(write_results(fake_pool, one_table_results()), workers=2)
    assert [(entry["group"], entry["table"], entry["pass"]) for entry in report["tables"]] == [
        ("D:setup_rising", "rise_constraint", True)]
    assert {arguments[8]["name"] for _, arguments in FakeRunner.calls} == {"pass_fail"}


def test_gate_refuses_a_run_that_names_a_table_it_does_not_hold(fake_pool):
    found = one_table_results(only=(SETUP_RISE, "D:hold_rising rise_constraint"))
    with pytest.raises(PointsGateError, match="names D:hold_rising rise_constraint, which it does not hold"):
        points.run_gate(write_results(fake_pool, found), workers=2)


def test_gate_refuses_a_run_that_names_no_table(fake_pool):
    found = one_table_results(only=())
    with pytest.raises(PointsGateError, match=r"'only' = \[\] names no tables"):
        points.run_gate(write_results(fake_pool, found), workers=2)


# THE GATE'S OWN PASS_FAIL TEST

def test_gate_search_under_pass_fail_stops_where_q_no_longer_rises():
    # The stub's Q rises for any lead of zero or more and settles well inside the 0.9 ns window, so pass_fail
    # finds the lead of zero where pushout finds 0.085 ns
    found = direct.direct_constraint.__wrapped__(StubBench(), "D", "setup", True, 0.1e-9, 0.1e-9, 0.05e-9, 0.02e-9,
                                                 "stub point", PASS_FAIL, SEARCH, DRIVE)
    assert 0.0 <= found["value"] <= 0.5e-12
    pushout = direct.direct_constraint.__wrapped__(StubBench(), "D", "setup", True, 0.1e-9, 0.1e-9, 0.05e-9, 0.02e-9,
                                                   "stub point", PUSHOUT, SEARCH, DRIVE)
    assert pushout["value"] > 80e-12
