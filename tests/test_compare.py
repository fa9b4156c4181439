import copy
import csv
import json
import shutil
import subprocess
import sys
import tomllib

import pytest

from vetch import compare as compare_module
from vetch.compare import CompareError, compare, largest_delta, main
from vetch.results import DIGEST, measured_digest
from vetch.spec import ROOT, SpecError

CASES = ROOT / "tests" / "cases" / "compare"
FLOP = "sky130_fd_sc_hd__dfxtp_4"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
CELLS = (FLOP, LATCH)
A, B = "base", "other"
NS, PS, PF, FF = 1e-9, 1e-12, 1e-12, 1e-15
GRID = {"constraint": {"index_1": [0.05 * NS, 0.5 * NS], "index_2": [0.05 * NS, 0.5 * NS]},
        "delay": {"index_1": [0.05 * NS, 0.5 * NS], "index_2": [0.005 * PF, 0.05 * PF]}}
CRITERION = {"name": "pushout", "percent": 10.0, "settle_fraction": 0.1, "glitch_fraction": 0.1}
THRESHOLDS = tomllib.loads((CASES / "spec" / "bench.toml").read_text())["drift"]["thresholds"]

# One entry of each class in the flip-flop's result: arc, table, threshold key and unit
PLACES = {
    "setup": ("D:setup_rising", "rise_constraint", "setup_ps", PS),
    "hold": ("D:hold_rising", "fall_constraint", "hold_ps", PS),
    "delay": ("CLK->Q", "cell_rise", "delay_ps", PS),
    "slew": ("CLK->Q", "fall_transition", "slew_ps", PS),
    "capacitance": ("capacitance:CLK(D=0)", "rise", "capacitance_ff", FF),
}


# RESULT FILES

def fingerprint(cell, config, comparison_only):
    return f"{config}/{cell}/{'comparison' if comparison_only else 'full'}"


def fresh(cell, config, criterion, comparison_only):
    return fingerprint(cell, config, comparison_only)


def table(kind, base, step):
    """A comparison table whose four values all differ."""
    grid = GRID[kind]
    return {"index_1": list(grid["index_1"]), "index_2": list(grid["index_2"]),
            "values": [[base + step * (2 * row + column + 1) for column in range(2)] for row in range(2)]}


def result(cell, config, mode="full"):
    """A result trimmed from the structure of a real dfxtp_4 run: one delay arc, setup and hold, four
    capacitance states."""
    clock = "GATE_N" if cell == LATCH else "CLK"
    delay = {"cell_rise": table("delay", 330 * PS, 40 * PS), "cell_fall": table("delay", 350 * PS, 45 * PS),
             "rise_transition": table("delay", 36 * PS, 25 * PS), "fall_transition": table("delay", 34 * PS, 12 * PS)}
    arcs = [{"pin": "Q", "related_pin": clock, "timing_type": "falling_edge" if cell == LATCH else "rising_edge",
             "timing_sense": "non_unate", "when": None, "group": f"{clock}->Q", "comparison": delay}]
    for check, base in (("setup", 80 * PS), ("hold", -40 * PS)):
        arcs.append({"pin": "D", "related_pin": clock, "timing_type": f"{check}_rising", "when": None,
                     "group": f"D:{check}_rising", "comparison": {"rise_constraint": table("constraint", base, 7 * PS),
                                                                  "fall_constraint": table("constraint", base, 9 * PS)}})
    states = [{"pin": pin, "side": {other: level}, "rise": (2.03 + 0.01 * level) * FF, "fall": (1.69 + level * 0.02) * FF}
              for pin, other in ((clock, "D"), ("D", clock)) for level in (False, True)]
    return {"cell": cell, "corner": "tt", "config": {"name": config, "corner": "tt", "flavour": "plain", "method": "gear",
                                                     "reltol": 0.001, "tstep_ns": 0.005,
                                                     "models": "sky130A/libs.tech/combined/sky130.lib.spice"},
            "criterion": dict(CRITERION), "mode": mode, "fingerprint": fingerprint(cell, config, mode == "comparison"),
            "comparison_grid": copy.deepcopy(GRID), "arcs": arcs, "capacitance_states": states}


def failure(cell, config, error, mode="full"):
    return {"cell": cell, "config": {"name": config}, "criterion": {"name": "pushout"}, "mode": mode,
            "fingerprint": fingerprint(cell, config, mode == "comparison"), "error": error}


def place(root, record, failed=False):
    """A record written with its digest where the run of its target would write it."""
    folder = root / "build" / "results" / record["config"]["name"] / record["criterion"]["name"]
    if record.get("mode") == "comparison":
        folder = folder / "drift"
    path = folder / f"{record['cell']}{'.failed' if failed else ''}.json"
    body = json.loads(json.dumps(record))
    body[DIGEST] = measured_digest(body)
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(body, indent=1))
    return path


def entry(record, arc, table_name):
    """The values of one table, or the capacitance state, of a result."""
    if arc.startswith("capacitance:"):
        for state in record["capacitance_states"]:
            side = ",".join(f"{pin}={int(level)}" for pin, level in state["side"].items())
            if arc == f"capacitance:{state['pin']}({side})":
                return state
        raise KeyError(arc)
    return next(item for item in record["arcs"] if item["group"] == arc)["comparison"][table_name]["values"]


def shift(record, arc, table_name, delta, point=(0, 0)):
    found = entry(record, arc, table_name)
    if arc.startswith("capacitance:"):
        found[table_name] += delta
    else:
        found[point[0]][point[1]] += delta


def shift_all(record, time, capacitance, skip=()):
    for arc in record["arcs"]:
        for name, found in arc["comparison"].items():
            if (arc["group"], name) not in skip:
                found["values"] = [[value + time for value in row] for row in found["values"]]
    for state in record["capacitance_states"]:
        for edge in ("rise", "fall"):
            state[edge] += capacitance


@pytest.fixture
def root(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    return tmp_path


def both(root, change=None, cells=CELLS, changed=(FLOP,)):
    """Both sides of every cell, with `change(record)` applied to B's result of each changed cell before it is
    written."""
    for cell in cells:
        place(root, result(cell, A))
        other = result(cell, B)
        if change and cell in changed:
            change(other)
        place(root, other)


def run(root, **options):
    return compare(A, B, root=root, fingerprint_of=fresh, **options)


def row_of(report, arc, table_name, cell=FLOP):
    [row] = [row for row in report["rows"] if (row["cell"], row["arc"], row["table"]) == (cell, arc, table_name)]
    return row


def out_folder(root):
    return root / "build" / "compare" / f"{A}__{B}"


# LARGEST DELTA

FIRST = [[10, 20], [30, 40]]
INDEX = ([1, 2], [5, 6])


def moved(deltas):
    return [[value + delta for value, delta in zip(row, change)] for row, change in zip(FIRST, deltas)]


@pytest.mark.parametrize("deltas, expected", [
    ([[1, 0], [0, 3]], (3, 2, 6)),      # largest last in grid order
    ([[3, 0], [0, 1]], (3, 1, 5)),      # largest first
    ([[1, 0], [-4, 3]], (-4, 2, 5)),    # negative largest
    ([[0, 2], [-2, 0]], (2, 1, 6)),     # equal magnitudes: the first in grid order
    ([[0, -2], [2, 0]], (-2, 1, 6)),
    ([[0, 0], [2, -2]], (2, 2, 5)),     # equal magnitudes along index_2
])
def test_largest_delta(deltas, expected):
    assert largest_delta(FIRST, moved(deltas), *INDEX) == expected


def test_largest_delta_in_the_report(root):
    def change(record):
        shift(record, "D:setup_rising", "rise_constraint", 1 * PS, (0, 1))
        shift(record, "D:setup_rising", "rise_constraint", -5 * PS, (1, 0))
        shift(record, "D:setup_rising", "rise_constraint", 5 * PS, (1, 1))
    both(root, change, cells=(FLOP,))
    report = run(root, cells=[FLOP])
    row = row_of(report, "D:setup_rising", "rise_constraint")
    assert row["delta"] == pytest.approx(-5 * PS, abs=1e-18)
    assert (row["index_1"], row["index_2"]) == (0.5 * NS, 0.05 * NS)
    assert row["flag"] == "drifted"
    assert report["drifted"] == 1


# THRESHOLDS

@pytest.mark.parametrize("name", PLACES)
@pytest.mark.parametrize("factor, flag", [(0.99, "ok"), (1.01, "drifted")])
def test_threshold_edges(root, name, factor, flag):
    arc, table_name, key, unit = PLACES[name]
    both(root, lambda record: shift(record, arc, table_name, -factor * THRESHOLDS[key] * unit, (1, 1)))
    report = run(root)
    row = row_of(report, arc, table_name)
    assert row["class"] == name
    assert row["threshold"] == pytest.approx(THRESHOLDS[key] * unit)
    assert row["delta"] == pytest.approx(-factor * THRESHOLDS[key] * unit, rel=1e-6)
    assert row["flag"] == flag
    assert report["drifted"] == (flag == "drifted")


def test_missing_threshold_is_refused(root):
    spec = root / "spec" / "bench.toml"
    spec.write_text(spec.read_text().replace("capacitance_ff = 0.02\n", ""))
    both(root)
    with pytest.raises(CompareError, match=r"\[drift.thresholds\] capacitance_ff = None is not a positive number"):
        run(root)
    assert not out_folder(root).exists()


# MISSING ARCS

@pytest.mark.parametrize("lacking, holding", [(A, B), (B, A)])
def test_arc_on_one_side_only(root, lacking, holding):
    for cell in CELLS:
        for config in (A, B):
            record = result(cell, config)
            if config == lacking and cell == FLOP:
                record["arcs"] = [arc for arc in record["arcs"] if arc["group"] != "D:hold_rising"]
                record["capacitance_states"] = record["capacitance_states"][:-1]
            place(root, record)
    report = run(root)
    missing = [row for row in report["rows"] if row["flag"] == "drifted"]
    assert [(row["arc"], row["table"]) for row in missing] == [
        ("D:hold_rising", "rise_constraint"), ("D:hold_rising", "fall_constraint"),
        ("capacitance:D(CLK=1)", "rise"), ("capacitance:D(CLK=1)", "fall")]
    assert all(row["delta"] is None and row["note"] == f"only under {holding}" for row in missing)
    assert report["counts"]["hold"] == {"arcs": 4, "drifted": 2, "missing": 2}


# REFUSED RECORDS

def garbled(path):
    path.write_text('{"cell": "sky130_fd_sc_hd__dfxtp_4", "arcs": [')


def truncated(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def edited(path):
    record = json.loads(path.read_text())
    record["arcs"][1]["comparison"]["rise_constraint"]["values"][0][0] += 10 * PS
    path.write_text(json.dumps(record, indent=1))


@pytest.mark.parametrize("spoil, message", [(garbled, "not a result"), (truncated, "not a result"),
                                            (edited, "is not the digest of the file's values")])
def test_spoiled_result_is_refused(root, spoil, message):
    both(root)
    spoil(root / "build" / "results" / B / "pushout" / f"{FLOP}.json")
    with pytest.raises(SpecError, match=message):
        run(root)
    assert not out_folder(root).exists()


def test_spoiled_failure_record_is_refused(root):
    both(root, cells=(LATCH,))
    place(root, result(FLOP, A))
    path = place(root, failure(FLOP, B, "convergence fails"), failed=True)
    edited_record = json.loads(path.read_text())
    edited_record["error"] = "nothing failed"
    path.write_text(json.dumps(edited_record))
    with pytest.raises(SpecError, match="is not the digest"):
        run(root)


def test_result_filed_under_another_configuration_is_refused(root):
    both(root)
    record = result(FLOP, A)
    path = place(root, record)
    shutil.copy(path, root / "build" / "results" / B / "pushout" / f"{FLOP}.json")
    with pytest.raises(CompareError, match=f"a result of {FLOP} under {A}, criterion pushout, filed as {FLOP} under {B}"):
        run(root)


# REFUSED SETS

def other_grid(record):
    record["comparison_grid"]["delay"]["index_2"] = [0.005 * PF, 0.06 * PF]
    for arc in record["arcs"]:
        for found in arc["comparison"].values():
            if found["index_2"] == GRID["delay"]["index_2"]:
                found["index_2"] = [0.005 * PF, 0.06 * PF]


def other_criterion(record):
    record["criterion"]["percent"] = 20.0


@pytest.mark.parametrize("change, message", [
    (other_grid, f"the comparison grids of {A} and {B} differ: delay index_2 is"),
    (other_criterion, f'the criteria differ: {A} ran .*"percent": 10.0.*, {B} ran .*"percent": 20.0'),
])
def test_sets_that_differ_are_refused(root, change, message):
    both(root, change, changed=CELLS)
    with pytest.raises(CompareError, match=message):
        run(root)
    assert not out_folder(root).exists()


def test_set_without_a_cell_is_refused(root):
    both(root, cells=(FLOP,))
    place(root, result(LATCH, A))
    with pytest.raises(CompareError, match=f"{B}: no fresh record of {LATCH}: nothing under .*make drift CONFIG={B} "
                                           f"CRITERION=pushout"):
        run(root)
    assert not out_folder(root).exists()


def test_side_that_disagrees_with_itself_is_refused(root):
    both(root, cells=(FLOP,))
    place(root, result(LATCH, A))
    latch = result(LATCH, B)
    other_criterion(latch)
    place(root, latch)
    with pytest.raises(CompareError, match=f"{B}: its results disagree on criterion"):
        run(root)


def test_table_off_its_own_grid_is_refused(root):
    def change(record):
        record["arcs"][0]["comparison"]["cell_rise"]["index_1"] = [0.05 * NS, 0.6 * NS]
    both(root, change)
    with pytest.raises(CompareError, match="is not the result's own comparison grid"):
        run(root)


# STALE RECORDS

def test_stale_record_is_refused_with_both_fingerprints(root):
    both(root)
    record = result(FLOP, A)
    record["fingerprint"] = "0123abcd"
    place(root, record)
    present = fingerprint(FLOP, A, False)
    with pytest.raises(CompareError, match=f"{A}: no fresh record of {FLOP}: .*{FLOP}.json is stale "
                                           f"\\(fingerprint 0123abcd, present {present}\\)"):
        run(root)
    assert not out_folder(root).exists()


def test_comparison_only_record_comes_first(root):
    both(root)
    drift = result(FLOP, B, mode="comparison")
    shift(drift, "CLK->Q", "cell_rise", 10 * PS)
    place(root, drift)

    # Like with like: while A holds a full run alone, the full runs are compared
    assert run(root)["drifted"] == 0
    place(root, result(FLOP, A, mode="comparison"))
    report = run(root)
    assert row_of(report, "CLK->Q", "cell_rise")["flag"] == "drifted"
    written = json.loads((report["out"] / "drift.json").read_text())
    assert written["fingerprints"]["b"][FLOP] == {"record": f"build/results/{B}/pushout/drift/{FLOP}.json",
                                                  "kind": "comparison-only run",
                                                  "fingerprint": fingerprint(FLOP, B, True)}

    # A stale comparison-only record gives way to the fresh full runs
    drift["fingerprint"] = "stale"
    place(root, drift)
    assert run(root)["drifted"] == 0


def test_fresh_failure_record_beside_a_stale_result(root):
    both(root)
    stale = result(FLOP, B)
    stale["fingerprint"] = "before"
    place(root, stale)
    place(root, failure(FLOP, B, "bracket not confirmed"), failed=True)
    report = run(root)
    assert all(row["flag"] == "drifted" for row in report["rows"] if row["cell"] == FLOP)


# HISTOGRAMS

def test_histogram_counts_equal_the_csv_rows(root):
    def change(record):
        shift_all(record, 1 * PS, 0.01 * FF)
        shift(record, "D:hold_rising", "rise_constraint", 30 * PS, (1, 0))
        if record["cell"] == FLOP:
            shift(record, "CLK->Q", "cell_fall", -12 * PS, (0, 1))
        record["arcs"] = [arc for arc in record["arcs"] if arc["group"] != "D:setup_rising"]
    both(root, change, changed=CELLS)
    report = run(root)
    with open(report["out"] / "drift.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == len(report["rows"])
    for name in PLACES:
        with_delta = [row for row in rows if row["class"] == name and row["delta"] != ""]
        drawn = report["histograms"][name]
        assert sum(drawn["bars"]) == len(with_delta), name
        assert drawn["path"].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert report["counts"]["setup"] == {"arcs": 4, "drifted": 4, "missing": 4}
    assert sum(report["histograms"]["setup"]["bars"]) == 0


# FAILED RUNS

def test_cell_that_failed_on_one_side(root, monkeypatch, capsys):
    error = "convergence at tstep 0.0025 ns fails at 2 sample points"
    place(root, result(FLOP, A))
    place(root, failure(FLOP, B, error), failed=True)
    place(root, result(LATCH, A))
    latch = result(LATCH, B)
    shift(latch, "GATE_N->Q", "cell_rise", 0.5 * PS)
    place(root, latch)

    report = run(root)
    flop = [row for row in report["rows"] if row["cell"] == FLOP]
    assert len(flop) == 16
    assert all(row["flag"] == "drifted" and row["delta"] is None and row["note"] == f"{B} run failed: {error}"
               for row in flop)
    latch_rows = [row for row in report["rows"] if row["cell"] == LATCH]
    assert len(latch_rows) == 16 and all(row["flag"] == "ok" for row in latch_rows)
    assert row_of(report, "GATE_N->Q", "cell_rise", LATCH)["delta"] == pytest.approx(0.5 * PS, rel=1e-6)

    patched(monkeypatch, root)
    assert main([A, B]) == 1
    printed = capsys.readouterr().out
    assert f"{FLOP} CLK->Q cell_rise: missing, {B} run failed: {error}" in printed


def test_cell_that_failed_on_both_sides(root):
    both(root, cells=(LATCH,))
    place(root, failure(FLOP, A, "window too short"), failed=True)
    place(root, failure(FLOP, B, "session died"), failed=True)
    report = run(root)
    [row] = [row for row in report["rows"] if row["cell"] == FLOP]
    assert row["flag"] == "drifted"
    assert row["note"] == f"{A} run failed: window too short; {B} run failed: session died"


# REPORT FILES

def test_report_files(root):
    both(root, lambda record: shift(record, "CLK->Q", "cell_fall", 2.5 * PS, (1, 1)))
    report = run(root)
    written = json.loads((report["out"] / "drift.json").read_text())
    assert written[DIGEST] == measured_digest(written)
    assert written["rows"] == report["rows"]
    assert written["thresholds"]["delay"] == pytest.approx(THRESHOLDS["delay_ps"] * PS)
    text = (report["out"] / "drift.md").read_text()
    assert text.startswith(f"# Drift of {B} against {A}\n")
    settings = "tt, plain, gear, reltol 0.001, tstep 5 ps, sky130A/libs.tech/combined/sky130.lib.spice"
    assert (f"| {FLOP} | full run | {settings} | `{fingerprint(FLOP, A, False)}` | full run | {settings} | "
            f"`{fingerprint(FLOP, B, False)}` |") in text
    assert (f"| {FLOP} | CLK->Q | cell_fall | delay | +2.50 ps | slew 0.5 ns, load 0.05 pF | 2 ps | drifted |  |"
            in text)
    assert sum(line.startswith(f"| {FLOP} | ") for line in text.splitlines()) == 1 + 16


# COMMAND LINE

def patched(monkeypatch, root):
    monkeypatch.setattr(compare_module, "ROOT", root)
    monkeypatch.setattr(compare_module, "default_fingerprint", lambda: fresh)


def test_command_line_statuses(root, monkeypatch, capsys):
    patched(monkeypatch, root)
    both(root)
    assert main([A, B]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"0 of 32 arcs drifted; report in {out_folder(root)}"

    both(root, lambda record: shift(record, "D:hold_rising", "fall_constraint", -4.5 * PS, (0, 1)))
    assert main([A, B, "--out", str(root / "elsewhere")]) == 1
    printed = capsys.readouterr().out
    assert (f"{FLOP} D:hold_rising fall_constraint: delta -4.50 ps at clock slew 0.05 ns, data slew 0.5 ns, "
            f"threshold 4 ps") in printed
    assert "hold: 1 of 4 drifted, 0 of them missing" in printed
    assert (root / "elsewhere" / "drift.md").is_file()

    assert main([A, "absent", "--cells", "dfxtp_4"]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"vetch compare: absent: no fresh record of {FLOP}: nothing under")


def test_command_line_spoiled_result(root, monkeypatch, capsys):
    patched(monkeypatch, root)
    both(root)
    truncated(root / "build" / "results" / A / "pushout" / f"{LATCH}.json")
    assert main([A, B]) == 2
    assert capsys.readouterr().err.startswith("vetch compare: ")
    assert not out_folder(root).exists()


def test_module_command_without_results(tmp_path):
    done = subprocess.run([sys.executable, "-m", "vetch.compare", "absent_a", "absent_b", "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2, done.stderr
    assert done.stderr.startswith("vetch compare: absent_a: no fresh record of ")
    assert not (tmp_path / "out").exists()


# A FAILURE BESIDE A RESULT, AND A RUN THAT FAILED ITS CONVERGENCE CHECK

def test_a_fresh_failure_of_the_full_run_outranks_a_passing_comparison_only_run(root):
    """A cell whose full run no longer converges under B has drifted, though its comparison-only run passed."""
    both(root)
    for cell in CELLS:
        place(root, result(cell, B, mode="comparison"))
    place(root, failure(FLOP, B, "convergence at tstep 2.5 ps fails at 1 sample point"), failed=True)
    report = run(root)
    rows = [row for row in report["rows"] if row["cell"] == FLOP]
    assert rows and all(row["flag"] == "drifted" and row["delta"] is None for row in rows)
    assert all("convergence at tstep 2.5 ps fails" in row["note"] for row in rows)
    assert all(row["flag"] == "ok" for row in report["rows"] if row["cell"] == LATCH)


def test_a_run_that_failed_its_convergence_check_keeps_its_deltas_and_drifts(root):
    both(root)
    measured = result(FLOP, B)
    shift(measured, "D:setup_rising", "rise_constraint", 0.4 * PS, (1, 1))
    record = failure(FLOP, B, "convergence at tstep 2.5 ps fails at 1 sample point")
    record.update({key: measured[key] for key in ("comparison_grid", "arcs", "capacitance_states")})
    place(root, record, failed=True)
    rows = {(row["arc"], row["table"]): row for row in run(root)["rows"] if row["cell"] == FLOP}
    setup = rows[("D:setup_rising", "rise_constraint")]
    assert setup["delta"] == pytest.approx(0.4 * PS) and (setup["index_1"], setup["index_2"]) == (0.5 * NS, 0.5 * NS)
    assert all(row["flag"] == "drifted" and "convergence at tstep 2.5 ps fails" in row["note"]
               for row in rows.values())


def test_a_side_without_the_other_kind_of_run_gives_its_own(root):
    """A comparison-only run under A against a full run under B: each side's own record is read."""
    place(root, result(FLOP, A, mode="comparison"))
    place(root, result(LATCH, A, mode="comparison"))
    other = result(FLOP, B)
    shift(other, "CLK->Q", "cell_rise", 10 * PS)
    place(root, other)
    place(root, result(LATCH, B))
    assert row_of(run(root), "CLK->Q", "cell_rise")["flag"] == "drifted"


def test_a_failed_full_run_on_one_side_alone_is_not_compared_with_nothing(root):
    """A full run failed under A, and B holds comparison-only runs alone: the comparison-only runs are compared."""
    for cell in CELLS:
        place(root, result(cell, A, mode="comparison"))
        place(root, result(cell, B, mode="comparison"))
    place(root, failure(FLOP, A, "convergence at tstep 2.5 ps fails at 3 sample points"), failed=True)
    assert run(root)["drifted"] == 0
