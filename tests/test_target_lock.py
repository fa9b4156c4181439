import argparse
import os
import shlex
import signal
import subprocess
import sys

import pytest

from target_runs import CELL, TargetRun, project_copy
from vetch.__main__ import worker_count
from vetch.characterise import characterise
from vetch.runner import CharacterisationError, TargetLock, check_workers


# WORKER COUNT
@pytest.mark.parametrize("workers", [0, -1, True, 1.5, "2", None])
def test_a_worker_count_that_is_not_a_positive_whole_number_is_refused(workers):
    with pytest.raises(CharacterisationError, match=r"worker count .* \(--workers\) is not a positive whole number"):
        check_workers(workers)


def test_one_worker_is_enough():
    check_workers(1)
    assert worker_count("1") == 1


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ""])
def test_the_command_refuses_a_worker_count_that_is_not_a_positive_whole_number(text):
    with pytest.raises(argparse.ArgumentTypeError, match="is not a positive whole number of workers"):
        worker_count(text)


def test_a_run_on_no_workers_takes_no_lock_and_writes_nothing(tmp_path):
    with pytest.raises(CharacterisationError, match=r"worker count 0 \(--workers\)"):
        characterise(CELL, "baseline", "pushout", workers=0, out=tmp_path / "dfxtp_4.json")
    assert list(tmp_path.iterdir()) == []


def test_a_command_on_no_workers_leaves_the_earlier_run_folder(tmp_path):
    project = project_copy(tmp_path)
    earlier = project / "build" / "run" / "baseline" / "pushout" / "dfxtp_4" / "worker-0"
    earlier.mkdir(parents=True)
    (earlier / "failed-1.sp").write_text("failed trial of an earlier run\n.end\n")
    out = tmp_path / "dfxtp_4.json"
    run = subprocess.run([sys.executable, "-m", "vetch", "run", "--cell", CELL, "--config", "baseline", "--criterion",
                          "pushout", "--workers", "0", "--out", str(out)], cwd=project, capture_output=True, text=True)
    assert run.returncode != 0
    assert "argument --workers: '0' is not a positive whole number of workers" in run.stderr
    assert (earlier / "failed-1.sp").read_text() == "failed trial of an earlier run\n.end\n"
    assert sorted(path.name for path in (project / "build").iterdir()) == ["run"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["project"]


def test_a_result_named_like_its_lock_file_is_refused(tmp_path):
    with pytest.raises(CharacterisationError, match=r"dfxtp_4.lock: the result \(--out\) cannot take the name"):
        characterise(CELL, "baseline", "pushout", workers=1, out=tmp_path / "dfxtp_4.lock")
    assert list(tmp_path.iterdir()) == []


# LOCK FILE
def test_a_second_holder_is_refused_with_the_first_ones_process_and_command(tmp_path):
    path = tmp_path / "results" / "dfxtp_4.lock"
    with TargetLock(path):
        assert path.read_text() == f"pid {os.getpid()}\ncommand {shlex.join(sys.orig_argv)}\n"
        with pytest.raises(CharacterisationError) as refused:
            TargetLock(path).__enter__()
        assert str(refused.value) == (f"{path}: the target is being run by process {os.getpid()} "
                                      f"({shlex.join(sys.orig_argv)}); a second run would clear its run folder")
        assert path.read_text().startswith(f"pid {os.getpid()}\n")
    assert path.read_text() == ""
    with TargetLock(path):
        pass


@pytest.mark.parametrize("record", ["", "pid 12\n", "garbled\ncommand python3\n"])
def test_a_holder_whose_record_is_missing_or_garbled_still_locks_the_target(tmp_path, record):
    path = tmp_path / "dfxtp_4.lock"
    with TargetLock(path) as held:
        held.handle.truncate(0)
        held.handle.write(record)
        held.handle.flush()
        with pytest.raises(CharacterisationError, match="locked by another run, which has not written its process id"):
            TargetLock(path).__enter__()


def test_a_garbled_lock_file_without_a_holder_is_taken(tmp_path):
    path = tmp_path / "dfxtp_4.lock"
    path.write_text("pid 99999999\nnot a command\n")
    with TargetLock(path):
        assert path.read_text().startswith(f"pid {os.getpid()}\ncommand ")


# TWO RUNS OF ONE TARGET
@pytest.mark.flow
def test_a_second_run_fails_at_once_and_a_killed_run_leaves_its_lock_to_the_next(tmp_path):
    project = project_copy(tmp_path)
    out = tmp_path / "dfxtp_4.json"
    lock = out.with_suffix(".lock")
    run_folder = project / "build" / "run" / "baseline" / "pushout" / "dfxtp_4"
    first = TargetRun(project, out, "first")
    try:
        first.first_progress()
        assert lock.read_text().startswith(f"pid {first.pid}\ncommand ")
        command = lock.read_text().splitlines()[1][len("command "):]
        assert command.endswith(f"-m vetch run --cell {CELL} --config baseline --criterion pushout --workers 2 "
                                f"--tables constraint --out {out}")

        # SECOND RUN, REFUSED
        second = TargetRun(project, out, "second")
        second.polls_to_end(polls=100)
        assert second.process.returncode == 1
        assert second.stderr.read_text() == (f"vetch: {lock}: the target is being run by process {first.pid} "
                                             f"({command}); a second run would clear its run folder\n")
        assert first.process.poll() is None
        assert sorted(path.name for path in run_folder.iterdir()) == ["worker-0", "worker-1"]
        assert not second.stdout.read_text()

        # FIRST RUN KILLED, ITS WORKERS END WITH IT
        os.kill(first.pid, signal.SIGKILL)
        first.polls_to_end(polls=100)
    finally:
        first.end()

    third = TargetRun(project, out, "third")
    try:
        third.first_progress()
        assert lock.read_text().startswith(f"pid {third.pid}\ncommand ")
        os.kill(third.pid, signal.SIGTERM)
        third.polls_to_end(polls=100)
    finally:
        third.end()
    assert third.process.returncode == 128 + signal.SIGTERM
    assert not out.exists()
    assert not list(tmp_path.glob("*.tmp"))
