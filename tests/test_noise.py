import hashlib
import json
import math
import os
import subprocess
import sys

import pytest

from vetch import noise, worker
from vetch.cache import files_digest
from vetch.characterise import characterise
from vetch.convergence import convergence_settings
from vetch.drift import comparison_grid
from vetch.results import DIGEST, measured_digest
from vetch.settings import prepare, search_settings
from vetch.spec import ROOT, bench
from vetch.worker import TrialError

CELL = "sky130_fd_sc_hd__dfxtp_4"
PICO, FEMTO = 1e-12, 1e-15
DRIVE = {"Q": [[0.5e-15, 0.28e-9], [0.54658e-12, 4.8e-9]]}

# Largest noise of each class in the reports below, and a threshold comfortably above twice each
NOISE = {"setup": -1.2 * PICO, "hold": 0.9 * PICO, "delay": 0.4 * PICO, "slew": -0.7 * PICO,
         "capacitance": 0.004 * FEMTO}
WIDE = {"setup_ps": 10.0, "hold_ps": 10.0, "delay_ps": 10.0, "slew_ps": 10.0, "capacitance_ff": 1.0}


# REPORTS AND SPECS

def entry(name, differences, table="rise_constraint", cell=CELL, arc="D:setup_rising"):
    point = (None, None) if name == "capacitance" else (0.05e-9, 0.5e-9)
    return {"class": name, "cell": cell, "arc": arc, "table": table, "index_1": point[0], "index_2": point[1],
            "value": 0.0, "remeasured": dict(differences), "differences": dict(differences)}


def report(entries, cell=CELL, classes=noise.CLASSES):
    body = {"report": noise.REPORT, "cell": cell, "cell_classes": list(classes), "entries": entries}
    return dict(body, **{DIGEST: measured_digest(body)})


def every_class(scale=1.0):
    """One report with a smaller figure and the largest of every class, the largest on the finer re-measurement."""
    return [entry(name, {"shifted": value * scale / 3, "finer": value * scale}) for name, value in NOISE.items()]


def saved(folder, name, content):
    path = folder / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def spec_with(folder, **thresholds):
    values = dict(WIDE, **thresholds)
    return saved(folder, "bench.toml", "[drift.thresholds]\n" + "".join(f"{key} = {value!r}\n"
                                                                         for key, value in values.items()))


def run_check(*arguments):
    return subprocess.run([sys.executable, "-m", "vetch.noise", "check", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# LARGEST NOISE OF A CLASS

@pytest.mark.parametrize("order", [1, -1])
def test_largest_noise_is_the_negative_one_in_either_order(order):
    entries = [entry("setup", {"shifted": 0.3 * PICO, "finer": -0.8 * PICO}),
               entry("setup", {"shifted": 0.5 * PICO}),
               entry("hold", {"finer": 2.0 * PICO})][::order]
    figure = noise.class_figures(entries)["setup"]
    assert figure["difference"] == -0.8 * PICO
    assert figure["remeasure"] == "finer"
    assert entries[figure["entry"]]["differences"]["finer"] == -0.8 * PICO


@pytest.mark.parametrize("order", [1, -1])
def test_check_takes_the_largest_over_reports_in_either_order(tmp_path, order):
    small = saved(tmp_path, "small.json", report(every_class(0.5)))
    large = saved(tmp_path, "large.json", report(every_class()))
    done = run_check("--spec", spec_with(tmp_path, setup_ps=2.39), *[small, large][::order])
    assert done.returncode == 1
    assert f"setup: [drift.thresholds] setup_ps = 2.39 ps is below twice the largest noise, 2.4 ps, at {large} " \
           f"entry 0" in done.stderr
    assert "setup: largest noise -1.2 ps" in done.stdout


# THRESHOLDS JUST UNDER AND OVER TWICE THE NOISE

@pytest.mark.parametrize("name", noise.CLASSES)
@pytest.mark.parametrize("offset, passes", [(-0.001, False), (0.0, True), (0.001, True)])
def test_threshold_against_twice_the_noise(tmp_path, name, offset, passes):
    key, scale, unit = noise.THRESHOLD_KEYS[name]
    twice = round(2 * abs(NOISE[name]) / scale, 9)
    path = saved(tmp_path, "noise.json", report(every_class()))
    done = run_check("--spec", spec_with(tmp_path, **{key: twice + offset}), path)
    assert done.returncode == (0 if passes else 1), done.stdout + done.stderr
    assert len(done.stdout.splitlines()) == len(noise.CLASSES)
    assert f"{name}: largest noise {NOISE[name] / scale:+.4g} {unit}" in done.stdout
    assert (f"{name}: [drift.thresholds] {key}" in done.stderr) is not passes
    assert done.stderr.count("below twice") == (0 if passes else 1)


# REPORTS THAT CANNOT BE READ

def test_missing_report_fails(tmp_path):
    done = run_check("--spec", spec_with(tmp_path), tmp_path / "absent.json")
    assert done.returncode == 1
    assert f"{tmp_path / 'absent.json'}: no such noise report" in done.stderr


def test_garbled_report_fails(tmp_path):
    text = json.dumps(report(every_class()))
    path = saved(tmp_path, "noise.json", text[:len(text) // 2])
    done = run_check("--spec", spec_with(tmp_path), path)
    assert done.returncode == 1
    assert f"{path}: not a noise report" in done.stderr


def test_altered_report_is_refused(tmp_path):
    altered = report(every_class())
    altered["entries"][0]["differences"]["finer"] = 0.1 * PICO
    path = saved(tmp_path, "noise.json", altered)
    done = run_check("--spec", spec_with(tmp_path), path)
    assert done.returncode == 1
    assert "so they were changed after the noise measurement wrote it" in done.stderr


def test_spec_without_thresholds_fails(tmp_path):
    path = saved(tmp_path, "noise.json", report(every_class()))
    spec = saved(tmp_path, "bench.toml", "[drift]\nrange_corner = \"tt\"\n")
    done = run_check("--spec", spec, path)
    assert done.returncode == 1
    assert "no [drift.thresholds] section" in done.stderr


# CLASSES WITHOUT ENTRIES

def test_class_without_entries_fails_when_the_cell_has_it(tmp_path):
    entries = [item for item in every_class() if item["class"] != "capacitance"]
    done = run_check("--spec", spec_with(tmp_path), saved(tmp_path, "noise.json", report(entries)))
    assert done.returncode == 1
    assert f"capacitance: not judged; no report holds an entry of this class, though {CELL} has arcs of it" \
           in done.stderr


def test_class_that_no_cell_has_is_named_and_passes(tmp_path):
    entries = [item for item in every_class() if item["class"] != "hold"]
    classes = [name for name in noise.CLASSES if name != "hold"]
    done = run_check("--spec", spec_with(tmp_path), saved(tmp_path, "noise.json", report(entries, classes=classes)))
    assert done.returncode == 0, done.stderr
    assert f"hold: not judged; no cell of the reports ({CELL}) has an arc of this class" in done.stdout


# THE SHIFTED BRACKET

def test_shift_falls_between_the_bisection_points_of_the_spec():
    search = search_settings(bench())
    width = 2 * search["first_span_s"]
    step = width / 2 ** math.ceil(math.log2(width / search["resolution_s"]))
    assert 0.25 <= (noise.SHIFT_NS * 1e-9 / step) % 1 <= 0.75


def test_shift_on_the_bisection_points_is_refused():
    shift = noise.SHIFT_NS * 1e-9
    with pytest.raises(noise.NoiseError, match="would repeat the run's offsets"):
        noise.check_shift({"first_span_s": 4 * shift, "resolution_s": shift})


# MEASUREMENT WITHOUT A SIMULATOR

def synthetic_result():
    """A digested baseline result of dfxtp_4 holding CLK->Q, one setup table and one capacitance state, each on
    the comparison grid with values of 100 ps or 2 fF."""
    run = prepare(CELL, "baseline", "pushout")
    grid = comparison_grid(run["spec"], "spec")
    description = run["description"]

    def table(kind, value):
        return {"index_1": grid[kind]["index_1"], "index_2": grid[kind]["index_2"],
                "values": [[value] * len(grid[kind]["index_2"]) for _ in grid[kind]["index_1"]]}

    results = {
        "cell": CELL, "corner": "tt", "config": {key: run["config"][key] for key in ("name", "tstep_ns", "method")},
        "criterion": run["criterion"], "fingerprint": "f" * 64, "mode": "comparison",
        "drive": {"settle": DRIVE},
        "description": {"path": description["path"], "text": description["text"]},
        "inputs": {"cell": hashlib.sha256(description["text"].encode()).hexdigest(),
                   "netlist": hashlib.sha256(run["netlist"].encode()).hexdigest(),
                   "models": files_digest([run["models"]]), "ngspice": "ngspice-fake"},
        "comparison_grid": {kind: grid[kind] for kind in ("delay", "constraint")},
        "arcs": [
            {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "when": None, "group": "CLK->Q",
             "comparison": {name: table("delay", 100 * PICO) for name in
                            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}},
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": None, "group": "D:setup_rising",
             "comparison": {"rise_constraint": table("constraint", 100 * PICO)}},
        ],
        "capacitance_states": [{"pin": "CLK", "side": {"D": False}, "rise": 2 * FEMTO, "fall": 2 * FEMTO}],
    }
    return dict(results, **{DIGEST: measured_digest(results)}), run


class FakeRunner:
    """Stands in for the worker pool: every re-measured value is the result's plus a step a call, or the call
    named in `failing` fails."""

    calls, failing = [], None

    def __init__(self, job, workers, restarts):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def map(self, calls):
        FakeRunner.calls = calls
        outcomes = []
        for number, (function, arguments) in enumerate(calls):
            step = (number + 1) * 0.01 * PICO
            if function is FakeRunner.failing:
                raise TrialError("D setup rise_constraint at clock slew 0.05 ns, data slew 0.05 ns: no passing end")
            if function is worker.delay_point:
                found = {"outputs": {"Q": {name: 100 * PICO + step for name in
                                           ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}}
            elif function is worker.constraint_point:
                found = {"value": 100 * PICO - step}
            else:
                found = {"rise": 2 * FEMTO + step * 1e-3, "fall": 2 * FEMTO}
            outcomes.append(dict(found, trials={"simulated": 1, "cached": 0}, ngspice="ngspice-fake"))
        return outcomes


def test_measure_searches_from_the_shifted_and_the_finer_bracket(tmp_path, monkeypatch):
    results, run = synthetic_result()
    monkeypatch.setattr(noise, "Runner", FakeRunner)
    path = saved(tmp_path, "result.json", results)
    found = noise.measure(path, 2)

    search = search_settings(run["spec"])
    tstep = run["config"]["tstep_ns"] * 1e-9
    finer = tstep * convergence_settings(run["spec"], "spec")["tstep_factor"]
    calls = [(function.__name__, arguments) for function, arguments in FakeRunner.calls]
    assert [name for name, _ in calls] == ["constraint_point"] * 8 + ["delay_point"] * 4 + ["capacitance"]
    shifted, unshifted = calls[0][1], calls[1][1]
    assert shifted[5:7] == (search["first_guess_s"] + noise.SHIFT_NS * 1e-9, search["first_span_s"])
    assert shifted[10] is None
    assert unshifted[5:7] == (None, None) and unshifted[10] == finer
    assert all(arguments[5] == finer for name, arguments in calls if name == "delay_point")
    assert calls[-1][1] == ("CLK", {"D": False}, finer)

    assert found["cell"] == CELL and found["fingerprint"] == "f" * 64 and found["trials"]["simulated"] == 13
    assert found[DIGEST] == measured_digest(found)
    setup = next(entry for entry in found["entries"] if entry["class"] == "setup")
    assert setup["differences"] == pytest.approx({"shifted": -0.01 * PICO, "finer": -0.02 * PICO}, abs=1e-18)
    figures = found["classes"]
    assert figures["setup"]["difference"] == pytest.approx(-0.08 * PICO, abs=1e-18)
    assert figures["delay"]["difference"] == pytest.approx(0.12 * PICO, abs=1e-18)
    assert figures["capacitance"]["table"] == "rise" and figures["hold"] is None


def test_point_that_fails_to_simulate_fails_the_command(tmp_path, monkeypatch, capsys):
    results, _ = synthetic_result()
    monkeypatch.setattr(noise, "Runner", FakeRunner)
    monkeypatch.setattr(FakeRunner, "failing", worker.constraint_point)
    out = tmp_path / "noise.json"
    status = noise.main(["measure", "--results", str(saved(tmp_path, "result.json", results)), "--out", str(out)])
    assert status == 1
    assert "D setup rise_constraint at clock slew 0.05 ns, data slew 0.05 ns" in capsys.readouterr().err
    assert not out.exists()


# A TABLE-ONLY RUN, SIMULATED

@pytest.mark.flow
def test_noise_of_a_table_only_run(tmp_path):
    netlist = f"build/extracted/{CELL}.spice"
    if not (ROOT / netlist).is_file():
        subprocess.run(["make", netlist], cwd=ROOT, check=True, capture_output=True, timeout=300)
    characterise(CELL, "extracted_c", "pushout", 2, out=tmp_path / "r.json", only=["CLK->Q"])
    results = json.loads((tmp_path / "r.json").read_text())
    out = tmp_path / "noise.json"
    measure = subprocess.run([sys.executable, "-m", "vetch.noise", "measure", "--results", tmp_path / "r.json",
                              "--out", out, "--workers", "2"], cwd=ROOT, capture_output=True, text=True, timeout=300,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert measure.returncode == 0, measure.stderr

    found = json.loads(out.read_text())
    assert found["fingerprint"] == results["fingerprint"] and found["results_sha256"] == results[DIGEST]
    assert {entry["class"] for entry in found["entries"]} == {"delay", "slew"}
    differences = [value for entry in found["entries"] for value in entry["differences"].values()]
    assert len(differences) == 16 and all(math.isfinite(value) for value in differences)
    assert all(abs(entry["differences"]["finer"]) < 1 * PICO for entry in found["entries"]
               if entry["table"] == "cell_rise")

    # One entry recomputed from the result's table and the report's re-measured value
    entry = next(item for item in found["entries"] if item["table"] == "fall_transition")
    table = results["arcs"][0]["comparison"]["fall_transition"]
    value = table["values"][table["index_1"].index(entry["index_1"])][table["index_2"].index(entry["index_2"])]
    assert entry["value"] == value
    assert entry["differences"]["finer"] == entry["remeasured"]["finer"] - value

    done = run_check("--spec", spec_with(tmp_path), out)
    assert done.returncode == 1
    for name in ("setup", "hold", "capacitance"):
        assert f"{name}: not judged; no report holds an entry of this class, though {CELL} has arcs of it" \
               in done.stderr
    assert "delay: largest noise" in done.stdout and "slew: largest noise" in done.stdout
