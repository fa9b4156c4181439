import json

import pytest

from vetch.worker import TrialError

from test_ngspice import run_python

# The D setup rise trial of the plain dfxtp_4 that `python -m vetch.noise measure` stopped on at tt. The offset
# is a bisection point of the spec's first bracket [-0.4, 0.8] ns (-0.4 + 1.2 * 23/64 ns), printed as 0.0313 ns.
CLOCK_SLEW, DATA_SLEW = 0.5e-9, 0.05e-9
OFFSET = 0.03125e-9
FINER_TSTEP = 2.5e-12

# Where that run placed the trial: the D ramp starts 404 1/6 steps of 2.5 ps into the run
DATA_START = 1.010416666667e-09
FINER_TRAN = "tran 2.500000e-12 1.980966584375e-09 0 2.500000e-12"

# One worker built as characterise() builds it, with its own drive probes. The window comes from the relaxed
# reference at 2.5 ps, as the finer re-measurement sets it, and the one trial then runs at both tsteps.
TRIALS = """
import json, sys
from vetch import worker
from vetch.settings import prepare, probe_settings, search_settings

folder, clock_slew, data_slew, offset, finer = sys.argv[1], *map(float, sys.argv[2:])
run = prepare("sky130_fd_sc_hd__dfxtp_4", "baseline", "pushout")
worker.setup(dict(run["job"], run_folder=folder, cache_folder=folder + "/cache"))
if worker.FAILURE:
    raise SystemExit(worker.FAILURE)
bench = worker.WORKER
layout = bench.layout

probe = probe_settings(run["spec"])
drive = {"Q": [[load, worker.drive_probe("D", "Q", 0.01e-9, load, probe)["settle"]] for load in (0.5e-15, 0.54658e-12)]}
bench.use(drive)

reference = layout.reference("D", "setup", True, clock_slew, data_slew)
delays = worker._event_delays(bench, reference, bench.run(reference, finer), layout.length(clock_slew))
window = search_settings(run["spec"])["window_factor"] * max(delays.values())
trial = layout.constraint("D", "setup", True, clock_slew, data_slew, offset, window)

found = {"what": trial.what, "data_start": trial.parameters["d_t1"], "stop": trial.stop, "vectors": bench.vectors}
for name, tstep in (("configured", None), ("finer", finer)):
    outcome = {"tran": bench.tran(trial.stop, tstep)}
    try:
        waves = bench.run(trial, tstep)
        outcome["lengths"] = {vector: len(values) for vector, values in waves.items()}
        outcome["end"] = float(waves["time"][-1])
    except worker.TrialError as error:
        outcome["error"] = str(error)
    found[name] = outcome
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def trials(tmp_path_factory):
    folder = tmp_path_factory.mktemp("breakpoint")
    found = json.loads(run_python(TRIALS, folder / "run", CLOCK_SLEW, DATA_SLEW, OFFSET, FINER_TSTEP,
                                  timeout=120).strip().splitlines()[-1])
    assert found["data_start"] == pytest.approx(DATA_START, rel=1e-12)
    assert found["finer"]["tran"] == FINER_TRAN
    return found


def waveforms(found, name):
    """The run's vector lengths and end time, or the worker's TrialError raised again here."""
    outcome = found[name]
    if "error" in outcome:
        raise TrialError(outcome["error"])
    assert sorted(outcome["lengths"]) == sorted(found["vectors"])
    assert len(set(outcome["lengths"].values())) == 1 and outcome["lengths"]["time"] > 100
    assert outcome["end"] == pytest.approx(found["stop"], rel=1e-9)
    return outcome


@pytest.mark.flow
def test_trial_runs_at_the_configured_tstep(trials):
    assert trials["configured"]["tran"].startswith("tran 5.000000e-12 ")
    waveforms(trials, "configured")


@pytest.mark.flow
@pytest.mark.xfail(strict=True, raises=TrialError,
                   reason="brief:ngspice:timestep_breakpoint: ngspice stops with Timestep too small at the D ramp's "
                          "start")
def test_trial_runs_at_half_the_tstep(trials):
    error = trials["finer"].get("error", "")
    assert not error or "doAnalyses: TRAN:  Timestep too small; time = 1.01042e-09" in error, error
    waveforms(trials, "finer")
