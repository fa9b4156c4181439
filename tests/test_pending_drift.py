import json
import subprocess
import sys

import pytest

from test_compare import A, B, CELLS, FF, FLOP, LATCH, PS, both, failure, place, run as compare_run, root, shift, shift_all  # noqa: F401 (root is a fixture)
from vetch import pending
from vetch.results import DIGEST
from vetch.spec import ROOT

PAIR = f"drift:{A}__{B}"
QUIET = (FLOP, "D:setup_rising", "rise_constraint")
QUIET_KEY = f"{PAIR}/{FLOP}/D:setup_rising/rise_constraint"
QUIET_FIGURE = "delta +0.80 ps at clock slew 0.05 ns, data slew 0.05 ns, threshold 3 ps"


def report_path(root, change, changed=CELLS):
    both(root, change, changed=changed)
    return compare_run(root)["out"] / "drift.json"


def all_but_quiet(record):
    """Every arc of the cell drifts, but the flip-flop's D setup rise moves 0.8 ps against its 3 ps."""
    skip = {QUIET[1:]} if record["cell"] == FLOP else set()
    shift_all(record, 10 * PS, 0.1 * FF, skip)
    if record["cell"] == FLOP:
        shift(record, *QUIET[1:], 0.8 * PS)


def all_drift(record):
    shift_all(record, 10 * PS, 0.1 * FF)


def check(rows, path, **expectation):
    return pending.check_drift(rows, pending.read_drift_report(path), **expectation)


# EVERY ARC DRIFTS

def test_every_arc_drifted(root):
    path = report_path(root, all_drift)
    assert check({}, path, every_arc=True) == []


def test_arc_under_its_threshold_without_a_row(root):
    path = report_path(root, all_but_quiet)
    assert check({}, path, every_arc=True) == [
        f"{QUIET_KEY}: breaks the case ({QUIET_FIGURE}, does not flag) and has no row"]


def test_arc_under_its_threshold_with_its_row(root):
    path = report_path(root, all_but_quiet)
    rows = {QUIET_KEY: f"{QUIET_FIGURE}; does not flag"}
    assert check(rows, path, every_arc=True) == []


def test_row_with_an_old_figure(root):
    path = report_path(root, all_but_quiet)
    rows = {QUIET_KEY: "delta +0.70 ps at clock slew 0.05 ns, data slew 0.05 ns, threshold 3 ps"}
    assert check(rows, path, every_arc=True) == [
        f"{QUIET_KEY}: breaks the case with {QUIET_FIGURE}, which its row does not give"]


def test_row_whose_arc_now_flags(root):
    path = report_path(root, all_drift)
    rows = {QUIET_KEY: f"{QUIET_FIGURE}; does not flag"}
    assert check(rows, path, every_arc=True) == [
        f"{QUIET_KEY}: meets the case (delta +10.00 ps at clock slew 0.05 ns, data slew 0.05 ns, threshold 3 ps, "
        f"drifted) and must leave the list"]


def test_row_for_an_arc_the_report_lacks(root):
    path = report_path(root, all_drift)
    key = f"{PAIR}/{FLOP}/D:recovery_rising/rise_constraint"
    assert check({key: "missing"}, path, every_arc=True) == [f"{key}: the report has no such arc"]


def test_row_of_a_cell_outside_the_report_is_not_judged(root):
    path = report_path(root, all_drift)
    key = f"{PAIR}/sky130_fd_sc_hd__nokit/D:setup_rising/rise_constraint"
    assert check({key: "delta +0.80 ps; does not flag"}, path, every_arc=True) == []


def test_arcs_reported_missing_by_a_failed_run_do_not_meet_every_arc(root):
    """A side whose runs all failed reports every arc drifted; the case needs the deltas measured."""
    both(root)
    for cell in CELLS:
        (root / "build" / "results" / B / "pushout" / f"{cell}.json").unlink()
        place(root, failure(cell, B, "drive probe of Q: not within 0.2% of its rails"), failed=True)
    path = compare_run(root)["out"] / "drift.json"
    problems = check({}, path, every_arc=True)
    assert len(problems) == 32 and all("missing, drifted) and has no row" in problem for problem in problems)


def test_a_named_cell_whose_run_failed_does_not_meet_its_case(root):
    both(root)
    (root / "build" / "results" / B / "pushout" / f"{FLOP}.json").unlink()
    place(root, failure(FLOP, B, "operating point fails"), failed=True)
    path = compare_run(root)["out"] / "drift.json"
    assert f"{PAIR}/{FLOP}: breaks the case (0 arcs drifted by a measured delta) and has no row" in \
        check({}, path, only_cells=[FLOP])


# ONLY SOME CELLS DRIFT

def test_only_the_named_cell_drifts(root):
    path = report_path(root, lambda record: shift(record, "CLK->Q", "cell_rise", 5 * PS), changed=(FLOP,))
    assert check({}, path, only_cells=[FLOP]) == []


def test_drift_in_another_cell(root):
    def change(record):
        if record["cell"] == FLOP:
            shift(record, "CLK->Q", "cell_rise", 5 * PS)
        else:
            shift(record, "D:hold_rising", "fall_constraint", -4.5 * PS, (1, 1))
    path = report_path(root, change)
    key = f"{PAIR}/{LATCH}/D:hold_rising/fall_constraint"
    figure = "delta -4.50 ps at clock slew 0.5 ns, data slew 0.5 ns, threshold 4 ps"
    assert check({}, path, only_cells=[FLOP]) == [f"{key}: breaks the case ({figure}, drifted) and has no row"]
    assert check({key: f"{figure}; a second flip-flop"}, path, only_cells=[FLOP]) == []


def test_named_cell_without_drift(root):
    path = report_path(root, None)
    assert check({}, path, only_cells=[FLOP]) == [f"{PAIR}/{FLOP}: breaks the case (0 arcs drifted by a measured delta) and has no row"]


def test_row_of_the_named_cell_must_leave(root):
    path = report_path(root, lambda record: shift(record, "CLK->Q", "cell_rise", 5 * PS), changed=(FLOP,))
    key = f"{PAIR}/{FLOP}/CLK->Q/cell_rise"
    problems = check({key: "delta +5.00 ps"}, path, only_cells=[FLOP])
    assert problems == [f"{key}: meets the case (delta +5.00 ps at slew 0.05 ns, load 0.005 pF, threshold 2 ps, "
                        f"drifted) and must leave the list"]


def test_named_cell_absent_from_the_report(root):
    path = report_path(root, all_drift)
    with pytest.raises(pending.PendingError, match="holds no sky130_fd_sc_hd__dfrtp_1"):
        check({}, path, only_cells=["sky130_fd_sc_hd__dfrtp_1"])


# REPORT FILE

def test_altered_report_is_refused(root):
    path = report_path(root, all_but_quiet)
    report = json.loads(path.read_text())
    report["rows"][4]["flag"] = "drifted"
    path.write_text(json.dumps(report))
    with pytest.raises(pending.PendingError, match=f"{DIGEST} .* is not the digest .*changed after vetch compare"):
        pending.read_drift_report(path)


def test_garbled_report_is_refused(tmp_path):
    path = tmp_path / "drift.json"
    path.write_text('{"a": "base", "rows": [')
    with pytest.raises(pending.PendingError, match="not a drift report"):
        pending.read_drift_report(path)


# COMMAND LINE

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "vetch.pending", "check-drift", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_check_drift(root, tmp_path):
    path = report_path(root, all_but_quiet)
    listed = tmp_path / "pending"
    listed.write_text("brief:recognize  not built yet\ndrift:base__nokit/x/y/z  missing\n")
    failed = command("--pending", listed, "--every-arc", "--cell", FLOP, "--cell", LATCH, path)
    assert failed.returncode == 1
    assert f"{QUIET_KEY}: breaks the case" in failed.stdout
    assert "drift:base__nokit/x/y/z: not judged, no report for its pair" in failed.stdout

    listed.write_text(f"{QUIET_KEY}  {QUIET_FIGURE}; does not flag\n")
    passed = command("--pending", listed, "--every-arc", "--cell", FLOP, "--cell", LATCH, path)
    assert passed.returncode == 0, passed.stdout
    assert passed.stdout.splitlines()[-1] == f"32 arcs in {path}, 0 problems"

    quiet = command("--pending", listed, "--only-cell", FLOP, "--only-cell", LATCH, "--cell", FLOP, "--cell", LATCH,
                    path)
    assert quiet.returncode == 1
    assert f"{QUIET_KEY}: meets the case" in quiet.stdout


def test_command_check_drift_refuses_a_report_of_other_cells(root, tmp_path):
    """A report of some cells cannot stand for the case of every cell."""
    path = report_path(root, all_drift)
    listed = tmp_path / "pending"
    listed.write_text("")
    failed = command("--pending", listed, "--every-arc", "--cell", FLOP, path)
    assert failed.returncode == 1
    assert f"holds {FLOP}, {LATCH}, and the case needs {FLOP}" in failed.stderr
    every = command("--pending", listed, "--every-arc", path)
    assert every.returncode == 1
    assert "(every cell of spec/cells; --cell names fewer)" in every.stderr


def test_command_check_drift_on_an_altered_report(root, tmp_path):
    path = report_path(root, all_drift)
    report = json.loads(path.read_text())
    report["rows"][0]["delta"] = 0.0
    path.write_text(json.dumps(report))
    listed = tmp_path / "pending"
    listed.write_text("")
    failed = command("--pending", listed, "--every-arc", "--cell", FLOP, "--cell", LATCH, path)
    assert failed.returncode == 1
    assert failed.stderr.startswith("vetch pending: ") and "changed after vetch compare wrote it" in failed.stderr


def test_command_check_drift_needs_an_expectation(root, tmp_path):
    path = report_path(root, all_drift)
    failed = command("--pending", tmp_path / "pending", path)
    assert failed.returncode == 2
    assert "one of the arguments --every-arc --only-cell is required" in failed.stderr
