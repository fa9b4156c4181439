import json
import os
import subprocess
import sys

import pytest

from vetch.ngspice import STDERR_ALLOWED, Session, SessionDead, SimulationError
from vetch.spec import ROOT
from vetch.worker import TrialError

from batch import run as batch_run

DECKS = ROOT / "tests" / "cases" / "decks"
SLEW, LOAD = 0.0531329e-9, 0.0051507e-12


def run_python(code, *arguments, timeout=300):
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-c", code, *map(str, arguments)], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=timeout)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


# STDERR RULES WITHOUT THE LIBRARY

class Library:
    """Answers ngSpice_Command with a status, sending its lines through the session's callback."""

    def __init__(self, session, lines, status=0, exits=False):
        self.session, self.lines, self.status, self.exits = session, lines, status, exits

    def ngSpice_Command(self, text):
        for line in self.lines:
            self.session._on_char(line.encode(), 0, None)
        if self.exits:
            self.session._on_exit(1, False, False, 0, None)
        return self.status


def session_with(lines, status=0, exits=False):
    session = object.__new__(Session)
    session.stdout, session.stderr, session.dead = [], [], False
    session.library = Library(session, lines, status, exits)
    return session


def test_healthy_stderr_passes():
    session = session_with(["stderr Note: Starting dynamic gmin stepping", "stderr ",
                            "stderr Warning: singular matrix:  check node a", "stdout No. of Data Rows : 1038"])
    session.checked("tran 1p 3n")
    assert session.stdout == ["No. of Data Rows : 1038"]


def test_timestep_too_small_on_stderr_fails():
    session = session_with(['stderr doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-24',
                            "stderr tran simulation(s) aborted"])
    with pytest.raises(SimulationError, match=r"^'tran 1p 3n': doAnalyses: TRAN:  Timestep too small.* \| tran simulation"):
        session.checked("tran 1p 3n")


def test_refused_command_fails():
    with pytest.raises(SimulationError, match=r"ngspice refused 'alterparam d_t1=1n' \(status 1\)"):
        session_with([], status=1).checked("alterparam d_t1=1n")


def test_exit_during_a_command_kills_the_session():
    session = session_with([], exits=True)
    with pytest.raises(SessionDead, match="exited during 'tran 1p 3n'"):
        session.checked("tran 1p 3n")
    with pytest.raises(SessionDead, match="has exited"):
        session.checked("destroy all")


def test_allow_list_does_not_pass_errors():
    for line in ("Error: no such vector v(q)", "doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted"):
        assert not any(rule.match(line) for rule in STDERR_ALLOWED), line


def test_session_needs_one_thread(monkeypatch):
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    with pytest.raises(SimulationError, match="OMP_NUM_THREADS must be 1"):
        Session()


# SHORT RUNS

@pytest.mark.parametrize("reach", [0.5, 1 - 2e-9])
def test_run_ending_before_the_stop_time_fails(fake_worker, reach):
    fake_worker.session.reach = reach
    trial = fake_worker.layout.delay("D", SLEW, LOAD)
    with pytest.raises(TrialError, match=r"^delay CLK->Q .*: run ended at [\d.]+ ns, before [\d.]+ ns"):
        fake_worker.run(trial)
    assert fake_worker.simulated == 0
    assert not list(fake_worker.store.folder.rglob("*.json"))


def test_run_reaching_the_stop_time_within_rounding_passes(fake_worker):
    fake_worker.session.reach = 1 - 0.5e-9
    fake_worker.run(fake_worker.layout.delay("D", SLEW, LOAD))
    assert fake_worker.simulated == 1


# LIBNGSPICE

TIMESTEP = """
import sys
from pathlib import Path
from vetch.ngspice import Session, SimulationError
session = Session()
session.load(Path(sys.argv[1]).read_text())
session.checked("tran 1p 0.9n")
print(f"healthy run to {session.vector('time')[-1]:.4e}")
session.checked("destroy all")
try:
    session.checked("tran 1p 3n")
except SimulationError as error:
    print("failed:", error)
else:
    print("passed")
"""


@pytest.mark.flow
def test_timestep_too_small_fails_the_trial():
    output = run_python(TIMESTEP, DECKS / "timestep_too_small.sp", timeout=60)
    assert "healthy run to 9.0000e-10" in output, output
    assert "failed: 'tran 1p 3n': doAnalyses: TRAN:  Timestep too small; time = 1e-09" in output, output


@pytest.mark.flow
def test_second_session_in_one_process_is_refused():
    code = "from vetch.ngspice import Session, SimulationError\nSession()\ntry:\n    Session()\n" \
           "except SimulationError as error:\n    print(error)\n"
    assert run_python(code, timeout=60).strip() == "one libngspice session a process"


# Built as characterise() builds its job, with a cache of its own so that the trial is simulated
CLOCK_TO_Q = """
import json, sys
from vetch import worker
from vetch.settings import prepare

folder, slew, load = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
job = dict(prepare("sky130_fd_sc_hd__dfxtp_4", "baseline", "pushout")["job"], run_folder=folder, cache_folder=folder + "/cache")
bench_worker = worker.Worker(job)
bench_worker.use({"Q": [[0.5e-15, 0.28e-9], [0.54658e-12, 4.8e-9]]})
trial = bench_worker.layout.delay("D", slew, load)
waves = bench_worker.run(trial)
output, rising, reference, end = trial.events[0][:4]
span = bench_worker.layout.length(slew)
cell_rise, _ = bench_worker.edge_timing(waves, bench_worker.event_of(trial.events[0], span), trial.what)
print(json.dumps({"cell_rise": cell_rise, "simulated": bench_worker.simulated, "folder": str(bench_worker.folder),
                  "parameters": trial.parameters, "tran": bench_worker.tran(trial.stop), "output": output,
                  "rising": rising, "after": reference - span / 2 - 1e-12, "vdd": bench_worker.vdd,
                  "threshold": bench_worker.thresholds["input_rise"]}))
"""


@pytest.mark.flow
def test_clock_to_q_matches_a_batch_run(tmp_path):
    found = json.loads(run_python(CLOCK_TO_Q, tmp_path / "run", SLEW, LOAD).strip().splitlines()[-1])
    assert found["simulated"] == 1
    assert found["output"] == "Q" and found["rising"]

    level = found["vdd"] * found["threshold"] / 100
    after = found["after"]
    measure = (f"meas tran cell_rise trig v(clk) val={level} td={after:.12e} rise=1 "
               f"targ v({found['output'].lower()}) val={level} td={after:.12e} rise=1")
    batch = batch_run(tmp_path / "batch", found["folder"], found["parameters"], found["tran"], [measure], ["cell_rise"])
    batch = batch["cell_rise"]
    assert batch is not None
    assert 0.1e-9 < batch < 0.5e-9
    assert abs(found["cell_rise"] - batch) <= 0.1e-12, (found["cell_rise"], batch)
