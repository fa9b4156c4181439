import json
import os
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from vetch import search, worker
from vetch.ngspice import SimulationError
from vetch.testbench import DeckError, Trial, declared_parameters, trial_deck
from vetch.worker import SESSION_SETTINGS, TrialError

from conftest import DRIVE
from test_ngspice import run_python

PUSHOUT = {"name": "pushout", "percent": 10.0, "settle_fraction": 0.1, "glitch_fraction": 0.1}

SLEW, LOAD = 0.05e-9, 0.005e-12
MEASURES = ["meas tran qend find v(q) at=1e-9"]


def rerun_command(message):
    match = re.search(r"; rerun deck (\S+): cd (\S+) && ngspice -b (\S+)$", message)
    assert match, message
    path, folder, name = match.groups()
    assert Path(path) == Path(folder) / name
    return Path(folder), name


def control_block(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


# DECK BUILDER

@pytest.fixture
def delay_trial(fake_worker):
    trial = fake_worker.layout.delay("D", SLEW, LOAD)
    return trial, fake_worker.tran(trial.stop)


def test_deck_keeps_the_title_line_first(fake_worker, delay_trial):
    trial, tran = delay_trial
    deck = trial_deck(fake_worker.deck, trial.parameters, tran, fake_worker.vectors)
    assert deck.splitlines()[0] == fake_worker.deck.splitlines()[0]
    assert deck.splitlines()[0].startswith("* vetch-bench testbench: sky130_fd_sc_hd__dfxtp_4")


def test_deck_sets_every_parameter_once_to_the_trial_value(fake_worker, delay_trial):
    trial, tran = delay_trial
    deck = trial_deck(fake_worker.deck, trial.parameters, tran, fake_worker.vectors)
    cards = [line for line in deck.splitlines() if line.lower().startswith(".param")]
    assert len(cards) == len(trial.parameters)
    for name, value in trial.parameters.items():
        found = [card for card in cards if card.startswith(f".param {name}=")]
        assert found == [f".param {name}={value:.12e}"], name
    assert not [card for card in cards if card.count("=") != 1]


def test_deck_keeps_the_netlist_and_ends_in_a_control_block(fake_worker, delay_trial):
    trial, tran = delay_trial
    deck = trial_deck(fake_worker.deck, trial.parameters, tran, fake_worker.vectors, MEASURES, "failed-3")
    testbench = [line for line in fake_worker.deck.splitlines() if not line.startswith(".param")]
    lines = deck.splitlines()
    netlist = [line for line in lines[:lines.index("* TRIAL RUN")] if not line.startswith(".param")]
    assert netlist == testbench[:-1] + [""]
    assert '.include "cell.sp"' in netlist

    saved = "v(clk) v(d) v(q) v_clk#branch v_d#branch"
    assert f".save {saved}" in lines
    assert control_block(deck) == [tran, *MEASURES, f"write failed-3.raw {saved}"]
    assert lines[-2:] == [".endc", ".end"]
    assert [line.lower() for line in lines].count(".end") == 1


def test_deck_without_parameters_is_refused(fake_worker, delay_trial):
    _, tran = delay_trial
    with pytest.raises(DeckError, match="^no trial parameters$"):
        trial_deck(fake_worker.deck, {}, tran, fake_worker.vectors)


def test_deck_missing_a_parameter_is_refused(fake_worker, delay_trial):
    trial, tran = delay_trial
    del trial.parameters["d_t3"]
    with pytest.raises(DeckError, match="^no trial value for d_t3$"):
        trial_deck(fake_worker.deck, trial.parameters, tran, fake_worker.vectors)


def test_deck_with_an_undeclared_parameter_is_refused(fake_worker, delay_trial):
    trial, tran = delay_trial
    trial.parameters["d_t13"] = 1e-9
    with pytest.raises(DeckError, match="^not declared in the testbench: d_t13$"):
        trial_deck(fake_worker.deck, trial.parameters, tran, fake_worker.vectors)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1n", None])
def test_deck_with_a_garbled_value_is_refused(fake_worker, delay_trial, value):
    trial, tran = delay_trial
    trial.parameters["cload_q"] = value
    with pytest.raises(DeckError, match="^value is not a finite number: cload_q$"):
        trial_deck(fake_worker.deck, trial.parameters, tran, fake_worker.vectors)


def test_deck_without_saved_vectors_or_end_is_refused(fake_worker, delay_trial):
    trial, tran = delay_trial
    with pytest.raises(DeckError, match="^no vectors to save$"):
        trial_deck(fake_worker.deck, trial.parameters, tran, ["time"])
    with pytest.raises(DeckError, match=r"^testbench does not end in \.end$"):
        trial_deck(fake_worker.deck.replace(".end", ""), trial.parameters, tran, fake_worker.vectors)


def test_declared_parameters_skip_the_title_line():
    testbench = "* .param title=1\n.param a=1 b={a*2}\n.PARAM c = 3n\nr1 a 0 1k\n.end\n"
    assert declared_parameters(testbench) == ["a", "b", "c"]


# FAILURE DECKS OF A WORKER

def test_passing_trial_writes_no_deck(fake_worker, delay_trial):
    trial, _ = delay_trial
    fake_worker.run(trial)
    fake_worker.run(trial)
    assert (fake_worker.simulated, fake_worker.cached) == (1, 1)
    assert not list(fake_worker.folder.glob("failed-*"))
    assert not (fake_worker.folder / ".spiceinit").exists()


def test_session_error_writes_numbered_decks_and_the_settings(fake_worker, delay_trial):
    trial, tran = delay_trial
    fake_worker.session.refuse = ("tran", SimulationError(f"'{tran}': doAnalyses: TRAN:  Timestep too small"))
    for count in (1, 2):
        with pytest.raises(TrialError) as caught:
            fake_worker.run(trial)
        message = str(caught.value)
        assert message.startswith(f"{trial.what}: '{tran}': doAnalyses: TRAN:  Timestep too small; rerun deck ")
        folder, name = rerun_command(message)
        assert (folder, name) == (fake_worker.folder, f"failed-{count}.sp")
        assert (folder / name).read_text() == trial_deck(fake_worker.deck, trial.parameters, tran,
                                                         fake_worker.vectors, name=f"failed-{count}")
    assert (fake_worker.folder / ".spiceinit").read_text().splitlines() == list(SESSION_SETTINGS)


def test_cached_trial_failing_its_measurement_writes_a_deck(fake_worker, delay_trial, monkeypatch):
    trial, tran = delay_trial
    reference = trial.events[0][2]

    # The clock rises at the measured edge and Q stays low
    def vector(name):
        time = numpy.linspace(0.0, fake_worker.session.stop, 2001)
        if name == "time":
            return time
        if name == "v(clk)":
            return numpy.interp(time, [0.0, reference - 0.1e-9, reference + 0.1e-9, time[-1]], [0.0, 0.0, 1.8, 1.8])
        return numpy.zeros_like(time)

    monkeypatch.setattr(fake_worker.session, "vector", vector)
    fake_worker.run(trial)
    waves = fake_worker.run(trial)
    assert fake_worker.cached == 1
    span = fake_worker.layout.length(SLEW)
    with pytest.raises(TrialError, match=r"^delay CLK->Q .*: Q does not rise and settle within the window; .*"
                                         r"; rerun deck \S+/failed-1\.sp: cd \S+ && ngspice -b failed-1\.sp$"):
        fake_worker.delay_event(waves, trial, trial.events[0], span)
    assert control_block((fake_worker.folder / "failed-1.sp").read_text())[0] == tran


def test_trial_without_parameters_fails_without_a_deck(fake_worker):
    trial = Trial({}, 4e-9, [("Q", True, 1.05e-9, 4e-9)], "delay trial", "window setting")
    time = numpy.linspace(0.0, 4e-9, 401)
    waves = {"time": time, "v(clk)": numpy.interp(time, [0, 1e-9, 1.1e-9, 4e-9], [0, 0, 1.8, 1.8]),
             "v(q)": numpy.full_like(time, 0.9)}
    with pytest.raises(TrialError, match=r"^delay trial: Q is at 0\.9000 V .*; no rerun deck: no trial parameters$"):
        fake_worker.check_start(waves, trial, 0.1e-9)
    assert not list(fake_worker.folder.glob("failed-*"))
    assert not (fake_worker.folder / ".spiceinit").exists()


def test_search_failure_names_the_last_trial_searched(fake_worker, monkeypatch):
    searched = []

    def failing_search(predicate, guess, span, resolution, max_widen, max_steps, what):
        for offset in (guess + span, guess + 3 * span):
            searched.append(offset)
            predicate(offset)
        raise search.SearchError(f"{what}: no passing end up to {searched[-1] * 1e9:.4f} ns after 1 widenings")

    monkeypatch.setattr(search, "search", failing_search)
    monkeypatch.setattr(worker, "_event_delays", lambda bench, trial, waves, span: {"Q": 0.3e-9})
    settings = {"window_factor": 4.0, "first_guess_s": 0.1e-9, "first_span_s": 0.05e-9, "seeded_span_s": 0.02e-9,
                "resolution_s": 1e-12, "max_widen": 1, "max_steps": 20}
    with pytest.raises(TrialError) as caught:
        worker.constraint_row.__wrapped__(fake_worker, "D", "setup", True, 0.01e-9, [0.5e-9], PUSHOUT, settings, DRIVE)
    message = str(caught.value)
    assert message.startswith("D setup rise_constraint at clock slew 0.01 ns, data slew 0.5 ns: no passing end up "
                              "to 0.2500 ns after 1 widenings; rerun deck ")

    last = fake_worker.layout.constraint("D", "setup", True, 0.01e-9, 0.5e-9, searched[-1], 4.0 * 0.3e-9)
    folder, name = rerun_command(message)
    assert name == "failed-1.sp"
    assert (folder / name).read_text() == trial_deck(fake_worker.deck, last.parameters, fake_worker.tran(last.stop),
                                                     fake_worker.vectors, name="failed-1")


# RERUNS THROUGH NGSPICE -B

# One worker built as characterise() builds it. A negative load makes tran fail and PWL times out of order make
# reset fail; a window that ends while Q falls fails the delay measurement, first simulated, then from the cache.
FAILURES = """
import json, sys
from vetch import worker
from vetch.settings import prepare

folder, slew, load = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
job = dict(prepare("sky130_fd_sc_hd__dfxtp_4", "baseline", "pushout")["job"], run_folder=folder, cache_folder=folder + "/cache")
bench = worker.Worker(job)
bench.use({"Q": [[0.5e-15, 0.28e-9], [0.54658e-12, 4.8e-9]]})
layout = bench.layout
found = {"folder": str(bench.folder), "errors": {}}

def failure(name, attempt):
    try:
        attempt()
    except worker.TrialError as error:
        found["errors"][name] = str(error)

negative = layout.delay("D", slew, load)
negative.parameters["cload_q"] = -1e-12
failure("tran", lambda: bench.run(negative))

disordered = layout.delay("D", slew, load)
disordered.parameters["d_t3"] = disordered.parameters["d_t2"] - 0.1e-9
failure("reset", lambda: bench.run(disordered))

short = layout.delay("D", slew, 0.1e-12, lead=3e-9, window=0.3e-9)
span = layout.length(slew)
for name in ("simulated", "cached"):
    waves = bench.run(short)
    failure(name, lambda: bench.delay_event(waves, short, short.events[-1], span))
found["trials"] = {"simulated": bench.simulated, "cached": bench.cached}
found["session"] = {"time": waves["time"].tolist(), "v(q)": waves["v(q)"].tolist(), "stop": short.stop}
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def failed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("failed")
    return json.loads(run_python(FAILURES, folder / "run", SLEW, LOAD).strip().splitlines()[-1])


def rerun(folder, name):
    return subprocess.run(["ngspice", "-b", name], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          capture_output=True, text=True)


def read_raw(path):
    """Vectors of a binary ngspice raw file with real data."""
    data = path.read_bytes()
    header, values = data.split(b"Binary:\n", 1)
    lines = header.decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    names = [line.split("\t")[2] for line in lines[lines.index("Variables:") + 1:][:count]]
    table = numpy.frombuffer(values, dtype="<f8").reshape(-1, count)
    return {name: table[:, index] for index, name in enumerate(names)}


@pytest.mark.flow
@pytest.mark.parametrize("command, name", [("tran", "failed-1.sp"), ("reset", "failed-2.sp")])
def test_session_error_reruns_with_the_same_error(failed, command, name):
    message = failed["errors"][command]
    folder, deck = rerun_command(message)
    assert (str(folder), deck) == (failed["folder"], name)
    assert (folder / ".spiceinit").read_text().splitlines() == list(SESSION_SETTINGS)

    # The session's stderr lines stand between the command and the deck part, joined by " | "
    match = re.search(rf": '({command}[^']*)': (.*); rerun deck ", message)
    assert match, message
    session_lines = match[2].split(" | ")
    if command == "tran":
        assert session_lines[0].startswith("doAnalyses: TRAN:  Timestep too small; time = "), message
        assert control_block((folder / deck).read_text())[0] == match[1]
    else:
        assert session_lines == ["Warning : voltage source v_d has non-increasing PWL time points."], message

    # A failed tran ends the batch run with an error; the PWL warning lets it run on
    result = rerun(folder, deck)
    assert (result.returncode != 0) == (command == "tran"), result.stdout + result.stderr
    batch_lines = [line.strip() for line in result.stderr.splitlines()]
    for line in session_lines:
        assert line in batch_lines, (line, result.stderr)


@pytest.mark.flow
def test_failed_measurement_reruns_the_same_waveform(failed):
    assert failed["trials"] == {"simulated": 1, "cached": 1}
    first, second = failed["errors"]["simulated"], failed["errors"]["cached"]
    for message, name in ((first, "failed-3.sp"), (second, "failed-4.sp")):
        assert re.match(r"^delay CLK->Q at slew 0\.05 ns, load 0\.1 pF: Q does not fall and settle within the "
                        r"window; probe lead 3\.0000 ns and window 0\.3000 ns; rerun deck ", message), message
        assert rerun_command(message) == (Path(failed["folder"]), name)
    folder = Path(failed["folder"])
    assert (folder / "failed-3.sp").read_text() == (folder / "failed-4.sp").read_text().replace("failed-4", "failed-3")

    result = rerun(folder, "failed-3.sp")
    assert result.returncode == 0, result.stdout + result.stderr
    batch = read_raw(folder / "failed-3.raw")
    session = {name: numpy.array(values) for name, values in failed["session"].items() if name != "stop"}
    assert batch["time"][-1] == pytest.approx(failed["session"]["stop"], rel=1e-9)
    assert batch["time"][-1] == pytest.approx(session["time"][-1], rel=1e-12)

    # Output voltage at the stop time, then over the whole run
    assert 0.05 < session["v(q)"][-1] < 1.75
    assert abs(batch["v(q)"][-1] - session["v(q)"][-1]) <= 1e-6
    assert numpy.max(numpy.abs(numpy.interp(session["time"], batch["time"], batch["v(q)"]) - session["v(q)"])) <= 1e-6
