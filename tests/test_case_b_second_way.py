import json

import pytest

from vetch import worker
from vetch.direct import direct_constraint
from vetch.plan import cell_grids
from vetch.runner import Runner
from vetch.settings import prepare, probe_settings, search_settings
from vetch.spec import ROOT

CELL = "sky130_fd_sc_hd__dfxtp_4"
REPORT = ROOT / "doc" / "drift" / "baseline__long_master" / "drift.json"
SIDES = {"a": "baseline", "b": "long_master"}
ARC, TABLE = "D:setup_rising", "fall_constraint"
CRITERION = "pushout"

# Every search here and in the report stops within [search] resolution_ns = 0.5 ps above its boundary, so the two
# deltas can differ by 1 ps from the searches alone, and 0.5 ps more is left for the two measurement codes
TOLERANCE = 1.5e-12


def report_row():
    """The report and its row of the arc, with the sides named as this test measures them."""
    assert REPORT.is_file(), f"{REPORT}: no comparison report of baseline against long_master"
    report = json.loads(REPORT.read_text())
    assert (report.get("a"), report.get("b")) == (SIDES["a"], SIDES["b"]), \
        f"{REPORT}: compares a = {report.get('a')} with b = {report.get('b')}"
    rows = [row for row in report.get("rows", [])
            if (row.get("cell"), row.get("arc"), row.get("table")) == (CELL, ARC, TABLE)]
    assert len(rows) == 1, f"{REPORT}: {len(rows)} rows of {CELL} {ARC} {TABLE}"
    row = rows[0]
    for key in ("delta", "index_1", "index_2"):
        assert isinstance(row[key], float), f"{REPORT}: {ARC} {TABLE} {key} = {row[key]!r}"
    return report, row


def probe_calls(run):
    """Drive probes of every output at the least and greatest load of its kit delay grid, as a run places them."""
    delay_grids, _ = cell_grids(run["library"].timing_groups(CELL), run["description"])
    settings = probe_settings(run["spec"])
    calls = []
    for arc, grid in delay_grids:
        for load in sorted({grid["index_2"][0], grid["index_2"][-1]}):
            calls.append(((worker.drive_probe, (arc["data"], arc["pin"], grid["index_1"][0], load, settings,
                                                arc["related_pin"], arc.get("when"))), (arc["pin"], load)))
    return calls


def direct_setup(config, clock_slew, data_slew, folder):
    """The fall setup of D at one point in one configuration, measured by the unseen-point gate's code in a worker
    of its own, from a drive that the worker probes first and from the spec's first bracket."""
    run = prepare(CELL, config, CRITERION)
    job = dict(run["job"], run_folder=str(folder / config), cache_folder=str(folder / "cache"))
    settings = search_settings(run["spec"])
    calls = probe_calls(run)
    what = (f"{CELL} {ARC} {TABLE} under {config} at clock slew {clock_slew * 1e9:.4g} ns, "
            f"data slew {data_slew * 1e9:.4g} ns")

    with Runner(job, 1, run["spec"]["limits"]["session_restarts"]) as runner:
        probes = runner.map([call for call, _ in calls])
        drive = {}
        for (_, (output, load)), outcome in zip(calls, probes):
            drive.setdefault(output, []).append([load, outcome["settle"]])
        [point] = runner.map([(direct_constraint, ("D", "setup", False, clock_slew, data_slew,
                                                   settings["first_guess_s"], settings["first_span_s"], what,
                                                   run["criterion"], settings, drive))])
    return run, point


@pytest.mark.flow
def test_setup_fall_delta_matches_direct_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    report, row = report_row()

    # index_1 is the clock slew and index_2 the data slew
    clock_slew, data_slew = row["index_1"], row["index_2"]
    runs = {side: direct_setup(config, clock_slew, data_slew, tmp_path) for side, config in SIDES.items()}
    for side, (run, _) in runs.items():
        assert report["criterion"] == run["criterion"], f"{REPORT}: criterion of side {side}"

    delta = runs["b"][1]["value"] - runs["a"][1]["value"]
    assert delta * row["delta"] > 0, f"direct delta {delta * 1e12:.2f} ps, report {row['delta'] * 1e12:.2f} ps"
    assert delta == pytest.approx(row["delta"], abs=TOLERANCE)
