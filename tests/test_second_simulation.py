import json

import pytest

from batch import run as batch_run
from test_ngspice import run_python

# One worker built as characterise() builds it; it measures in-process and prints the trials for a batch rerun
MEASURE = """
import json, sys
from vetch import worker
from vetch.settings import prepare, search_settings

folder = sys.argv[1]
run = prepare("sky130_fd_sc_hd__dfxtp_4", "baseline", "pushout")
worker.setup(dict(run["job"], run_folder=folder, cache_folder=folder + "/cache"))
bench = worker.WORKER
drive = {"Q": [[0.5e-15, 0.28e-9], [0.54658e-12, 4.8e-9]]}
bench.use(drive)
layout = bench.layout
found = {"folder": str(bench.folder), "vdd": bench.vdd}

capacitance = worker.capacitance("D", {"CLK": False})
trial = layout.capacitance("D", {"CLK": False})
found["capacitance"] = {"rise": capacitance["rise"], "fall": capacitance["fall"], "parameters": trial.parameters,
                        "tran": bench.tran(trial.stop), "windows": trial.events}

clock_slew, data_slew = 0.01e-9, 0.5e-9
row = worker.constraint_row("D", "setup", True, clock_slew, [data_slew], run["criterion"], search_settings(run["spec"]), drive)
setup, window = row["values"][0], row["windows"][0]
relaxed_window = layout.relaxed_window(clock_slew)
trials = {
    "reference": layout.constraint("D", "setup", True, clock_slew, data_slew,
                                   layout.relaxed_offset("setup", clock_slew, data_slew, relaxed_window), relaxed_window),
    "at": layout.constraint("D", "setup", True, clock_slew, data_slew, setup, window),
    "short": layout.constraint("D", "setup", True, clock_slew, data_slew, setup - 1.5e-12, window),
}
found["setup"] = {"value": setup, "reference": row["references"][0]["Q"], "trials": {
    name: {"parameters": trial.parameters, "tran": bench.tran(trial.stop), "edge": trial.events[0][2],
           "span": layout.length(clock_slew), "stop": trial.stop} for name, trial in trials.items()}}
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    return json.loads(run_python(MEASURE, folder / "run").strip().splitlines()[-1])


@pytest.mark.flow
def test_capacitance_matches_a_batch_integral(measured, tmp_path):
    found = measured["capacitance"]
    (rise_start, rise_end), (fall_start, fall_end) = found["windows"]["rise"], found["windows"]["fall"]
    measures = [f"meas tran qrise integ i(v_d) from={rise_start:.12e} to={rise_end:.12e}",
                f"meas tran qfall integ i(v_d) from={fall_start:.12e} to={fall_end:.12e}"]
    batch = batch_run(tmp_path / "batch", measured["folder"], found["parameters"], found["tran"], measures, ["qrise", "qfall"])
    rise, fall = -batch["qrise"] / measured["vdd"], batch["qfall"] / measured["vdd"]
    assert 0.5e-15 < rise < 3e-15
    assert rise == pytest.approx(found["rise"], rel=0.005)
    assert fall == pytest.approx(found["fall"], rel=0.005)


def clock_to_q(found, trial, folder, vdd):
    level = vdd / 2
    after = trial["edge"] - trial["span"] / 2 - 1e-12
    measure = (f"meas tran tcq trig v(clk) val={level} td={after:.12e} rise=1 "
               f"targ v(q) val={level} td={after:.12e} rise=1")
    final = f"meas tran qend find v(q) at={trial['stop'] * (1 - 1e-6):.12e}"
    values = batch_run(folder, found["folder"], trial["parameters"], trial["tran"], [measure, final], ["tcq", "qend"])
    if values["tcq"] is None or values["qend"] < 0.9 * vdd:
        return None
    return values["tcq"]


@pytest.mark.flow
def test_setup_passes_at_its_value_and_fails_just_short_in_a_batch_run(measured, tmp_path):
    found, vdd = measured["setup"], measured["vdd"]
    reference = clock_to_q(measured, found["trials"]["reference"], tmp_path / "reference", vdd)
    assert reference == pytest.approx(found["reference"], abs=0.1e-12)
    at = clock_to_q(measured, found["trials"]["at"], tmp_path / "at", vdd)
    short = clock_to_q(measured, found["trials"]["short"], tmp_path / "short", vdd)
    assert at is not None and at <= 1.10 * reference
    assert short is None or short > 1.10 * reference
    assert 0.02e-9 < found["value"] < 0.4e-9
