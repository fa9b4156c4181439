import json
import subprocess
import sys

import pytest

from vetch import pending
from vetch.results import measured_digest
from vetch.kit_gate import REPORT_DIGEST
from vetch.spec import ROOT

CELL = "sky130_fd_sc_hd__dfxtp_4"
DELAY_KEY = f"kit:baseline/pushout/{CELL}/tt/CLK->Q"
SETUP_KEY = f"kit:baseline/pushout/{CELL}/tt/D:setup_rising"


def group(name, kind, value, passes):
    bound = 25 if kind == "delay" else 30
    figure = "median_pct" if kind == "delay" else "median_ps"
    return {"group": name, "kind": kind, "figure": figure, "value": value, "bound": bound, "pass": passes, "points": 18,
            "kit_points": 18}


def report(*groups):
    return {"cell": CELL, "corner": "tt", "kit_liberty": "sky130_fd_sc_hd__tt_025C_1v80", "config": {"name": "baseline"},
            "criterion": {"name": "pushout"}, "groups": list(groups)}


MISSED = report(group("CLK->Q", "delay", 30.66, False), group("D:setup_rising", "constraint", 12.0, True))


def write(path, text):
    path.write_text(text)
    return path


def saved(report):
    """A report as the kit gate writes it, with its own digest."""
    return json.dumps(dict(report, **{REPORT_DIGEST: measured_digest(report, REPORT_DIGEST)}))


# PENDING LIST

def test_rows_comments_and_blank_lines(tmp_path):
    path = write(tmp_path / "pending", "# unmet\n\nbrief:compare   comparison mode not built yet\n  brief:recognize netlist recognition\n")
    assert pending.read_pending(path) == {
        "brief:compare": "comparison mode not built yet",
        "brief:recognize": "netlist recognition",
    }


def test_row_without_reason(tmp_path):
    path = write(tmp_path / "pending", "brief:compare   comparison mode not built yet\nbrief:recognize\n")
    with pytest.raises(pending.PendingError, match=":2: row brief:recognize has no reason"):
        pending.read_pending(path)


def test_row_twice(tmp_path):
    path = write(tmp_path / "pending", "brief:compare a\nbrief:compare b\n")
    with pytest.raises(pending.PendingError, match="stands twice"):
        pending.read_pending(path)


def test_missing_list(tmp_path):
    with pytest.raises(pending.PendingError, match="no such pending list"):
        pending.read_pending(tmp_path / "pending")


# KIT ROWS

def test_missed_group_without_row():
    problems = pending.check_kit({}, [MISSED])
    assert problems == [f"{DELAY_KEY}: misses (median 30.7%, bound 25%) and has no row"]


def test_missed_group_with_row():
    rows = {DELAY_KEY: "median 30.7% against the kit's tables, plain netlist"}
    assert pending.check_kit(rows, [MISSED]) == []


def test_missed_group_with_an_old_figure():
    rows = {DELAY_KEY: "median 29.4% against the kit's tables"}
    assert pending.check_kit(rows, [MISSED]) == [f"{DELAY_KEY}: misses with median 30.7%, which its row does not give"]


def test_row_for_a_passing_group():
    rows = {DELAY_KEY: "median 30.7% against the kit's tables", SETUP_KEY: "median 12.0 ps"}
    assert pending.check_kit(rows, [MISSED]) == [f"{SETUP_KEY}: passes (median 12.0 ps, bound 30 ps) and must leave the list"]


def test_row_for_a_group_the_report_lacks():
    rows = {DELAY_KEY: "median 30.7%", f"kit:baseline/pushout/{CELL}/tt/D:hold_rising": "median 40.0 ps"}
    assert pending.check_kit(rows, [MISSED]) == [f"kit:baseline/pushout/{CELL}/tt/D:hold_rising: the report has no such group"]


def test_constraint_miss_just_over_the_bound():
    missed = report(group("D:hold_rising", "constraint", 30.01, False))
    key = f"kit:baseline/pushout/{CELL}/tt/D:hold_rising"
    assert pending.check_kit({}, [missed]) == [f"{key}: misses (median 30.0 ps, bound 30 ps) and has no row"]
    assert pending.check_kit({key: "median 30.0 ps against the kit's tables"}, [missed]) == []


def test_two_reports_for_one_cell_and_corner():
    with pytest.raises(pending.PendingError, match="two reports"):
        pending.check_kit({}, [MISSED, MISSED])


def test_suggested_rows_satisfy_the_check():
    rows = pending.kit_rows_needed([MISSED])
    assert rows == {DELAY_KEY: "median 30.7% against the kit's tables, over the bound of 25%; the cell is left out of the written library"}
    assert pending.check_kit(rows, [MISSED]) == []


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "vetch.pending", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def test_command_check_kit(tmp_path):
    report_path = write(tmp_path / f"{CELL}.kit.json", saved(MISSED))
    empty = write(tmp_path / "empty", "# nothing pending\n")
    failed = run("check-kit", "--pending", empty, report_path)
    assert failed.returncode == 1
    assert f"{DELAY_KEY}: misses" in failed.stdout

    suggested = run("suggest", report_path)
    assert suggested.returncode == 0
    listed = write(tmp_path / "listed", "brief:compare  comparison mode not built yet\n" + suggested.stdout)
    passed = run("check-kit", "--pending", listed, report_path)
    assert passed.returncode == 0, passed.stdout
    assert "2 groups in 1 reports, 0 problems" in passed.stdout


def test_command_check_kit_on_an_edited_report(tmp_path):
    edited = json.loads(saved(MISSED))
    edited["groups"][0]["pass"] = True
    report_path = write(tmp_path / f"{CELL}.kit.json", json.dumps(edited))
    failed = run("check-kit", "--pending", write(tmp_path / "empty", ""), report_path)
    assert failed.returncode == 1
    assert f"{report_path}: {REPORT_DIGEST} " in failed.stderr and "changed after the kit gate wrote it" in failed.stderr

    unstamped = write(tmp_path / "unstamped.kit.json", json.dumps(MISSED))
    failed = run("check-kit", "--pending", write(tmp_path / "empty", ""), unstamped)
    assert failed.returncode == 1
    assert f"{unstamped}: records no {REPORT_DIGEST}" in failed.stderr


def test_command_check_kit_on_a_garbled_report(tmp_path):
    report_path = write(tmp_path / "cell.kit.json", '{"cell": "x", "groups": [')
    empty = write(tmp_path / "empty", "")
    failed = run("check-kit", "--pending", empty, report_path)
    assert failed.returncode == 1
    assert "not a kit report" in failed.stderr


def test_command_check_kit_on_a_report_without_groups(tmp_path):
    report_path = write(tmp_path / "cell.kit.json", saved(report()))
    failed = run("check-kit", "--pending", write(tmp_path / "empty", ""), report_path)
    assert failed.returncode == 1
    assert "no groups" in failed.stderr


def test_command_check_kit_names_rows_it_did_not_judge(tmp_path):
    report_path = write(tmp_path / f"{CELL}.kit.json", saved(report(group("CLK->Q", "delay", 20.0, True))))
    other = "kit:baseline/pushout/sky130_fd_sc_hd__dlxtn_1/tt/D->Q"
    listed = write(tmp_path / "listed", f"{other}  median 33.0% against the kit's tables\n")
    passed = run("check-kit", "--pending", listed, report_path)
    assert passed.returncode == 0
    assert f"{other}: not judged" in passed.stdout


def test_command_print(tmp_path):
    listed = write(tmp_path / "listed", "brief:compare  comparison mode not built yet\nbrief:recognize  not built yet\n")
    printed = run("print", "--pending", listed)
    assert printed.returncode == 0
    assert printed.stdout.splitlines()[1:] == [
        "brief:compare    comparison mode not built yet",
        "brief:recognize  not built yet",
    ]


def test_command_print_with_a_row_without_reason(tmp_path):
    printed = run("print", "--pending", write(tmp_path / "listed", "brief:compare\n"))
    assert printed.returncode == 1
    assert "has no reason" in printed.stderr


def test_two_configurations_of_one_cell_are_judged_apart():
    extracted = dict(report(group("CLK->Q", "delay", 2.3, True), group("D:setup_rising", "constraint", 12.0, True)),
                     config={"name": "extracted_c"})
    rows = {DELAY_KEY: "median 30.7% against the kit's tables"}
    assert pending.check_kit(rows, [MISSED, extracted]) == []
    rows[f"kit:extracted_c/pushout/{CELL}/tt/CLK->Q"] = "median 2.3%"
    assert pending.check_kit(rows, [MISSED, extracted]) == [
        f"kit:extracted_c/pushout/{CELL}/tt/CLK->Q: passes (median 2.3%, bound 25%) and must leave the list"]


def test_report_without_configuration_fails():
    unnamed = {key: value for key, value in MISSED.items() if key != "config"}
    with pytest.raises(pending.PendingError, match="names no configuration"):
        pending.check_kit({}, [unnamed])


def test_two_criteria_of_one_configuration_are_judged_apart():
    hold = "D:hold_rising"
    pass_fail = dict(report(group(hold, "constraint", 34.4, False)), criterion={"name": "pass_fail"})
    pushout = report(group(hold, "constraint", 20.0, True))
    rows = {f"kit:baseline/pass_fail/{CELL}/tt/{hold}": "median 34.4 ps against the kit's tables"}
    assert pending.check_kit(rows, [pushout, pass_fail]) == []
    assert pending.check_kit(rows, [pass_fail, pushout]) == []
    assert pending.check_kit({}, [pushout, pass_fail]) == [
        f"kit:baseline/pass_fail/{CELL}/tt/{hold}: misses (median 34.4 ps, bound 30 ps) and has no row"]


def test_report_without_criterion_fails():
    unnamed = {key: value for key, value in MISSED.items() if key != "criterion"}
    with pytest.raises(pending.PendingError, match="names no configuration or no criterion"):
        pending.check_kit({}, [unnamed])
