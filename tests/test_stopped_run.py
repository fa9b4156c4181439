import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy
import pytest

from target_runs import TargetRun, alive, project_copy, temporaries
from vetch import cache
from vetch.cache import Store, remove_orphans, remove_temporaries, temporary_ending
from vetch.runner import Runner


# STOPPED RUN OF THE COMMAND
@pytest.mark.flow
@pytest.mark.parametrize("number, group", [(signal.SIGTERM, False), (signal.SIGINT, True)])
def test_a_stopped_run_kills_its_workers_and_leaves_no_temporary_file(tmp_path, number, group):
    project = project_copy(tmp_path)
    out = tmp_path / "dfxtp_4.json"
    run = TargetRun(project, out, "stopped")
    try:
        run.first_progress()
        assert len(run.children) >= 2  # two workers and the resource tracker

        # SIGINT goes to the whole group, as from a terminal
        if group:
            os.killpg(run.pid, number)
        else:
            os.kill(run.pid, number)
        run.polls_to_end(polls=100)
    finally:
        run.end()

    assert run.process.returncode == 128 + number
    name = signal.Signals(number).name
    assert run.stderr.read_text().splitlines() == [f"vetch: run stopped by {name}; workers ended and temporary "
                                                   f"files removed"]
    assert not temporaries(project / "build" / "cache")
    assert list((project / "build" / "cache").rglob("*.json"))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["dfxtp_4.lock", "project", "stopped.stderr",
                                                                 "stopped.stdout"]
    assert out.with_suffix(".lock").read_text() == ""


# KILLED WORKERS OF A FAILED MAP
def start(job, slots):
    pass


def writes_and_waits(folder, polls):
    """Leaves an entry half written under this worker's temporary name, and waits much longer than the test."""
    shard = Path(folder) / "ab"
    shard.mkdir(parents=True, exist_ok=True)
    (shard / f"ab12{temporary_ending()}").write_text('{"key": ')
    (Path(folder) / f"pid-{os.getpid()}").write_text("")
    for _ in range(polls):
        time.sleep(0.1)
    return {"trials": {"simulated": 0, "cached": 0}}


def after_the_entry(folder, polls):
    for _ in range(polls):
        if list(Path(folder).glob("ab/*.tmp")):
            return {"trials": {"simulated": 0, "cached": 0}}
        time.sleep(0.1)
    raise AssertionError(f"no half-written entry after {polls} polls")


class Interrupted(BaseException):
    pass


def interrupt(index, result):
    raise Interrupted


def test_a_failed_map_kills_a_busy_worker_and_removes_its_half_written_entry(tmp_path):
    folder = tmp_path / "cache"
    runner = Runner({"cache_folder": str(folder)}, 2, 0, initializer=start)
    calls = [(writes_and_waits, (str(folder), 3000)), (after_the_entry, (str(folder), 300))]
    with pytest.raises(Interrupted):
        runner.map(calls, interrupt)
    busy = [int(path.name[4:]) for path in folder.glob("pid-*")]
    assert len(busy) == 1 and not alive(busy[0])
    assert not temporaries(folder)
    assert runner.executor is None


# TEMPORARY ENTRIES
def test_an_entry_whose_write_breaks_off_leaves_no_temporary_file(tmp_path, monkeypatch):
    store = Store(tmp_path)
    written = Path.write_text

    def broken(path, text):
        written(path, text[:10])
        raise KeyboardInterrupt

    monkeypatch.setattr(Path, "write_text", broken)
    with pytest.raises(KeyboardInterrupt):
        store.put("ab" * 32, {"time": numpy.arange(3.0)})
    monkeypatch.undo()
    assert not temporaries(tmp_path)
    assert not store.path("ab" * 32).exists()


def test_only_the_given_processes_of_this_host_lose_their_temporary_entries(tmp_path, monkeypatch):
    shard = tmp_path / "ab"
    shard.mkdir()
    names = [f"ab1{temporary_ending(111)}", f"ab2{temporary_ending(222)}", "ab3.json", f"ab4.{cache.HOST}.1111.tmp"]
    for name in names:
        (shard / name).write_text("{}")
    monkeypatch.setattr(cache, "HOST", "otherhost")
    (shard / f"ab5{temporary_ending(111)}").write_text("{}")
    monkeypatch.undo()

    removed = remove_temporaries(tmp_path, [111])
    assert [path.name for path in removed] == [names[0]]
    assert sorted(path.name for path in shard.iterdir()) == sorted(names[1:] + [f"ab5.otherhost.111.tmp"])
    assert remove_temporaries(tmp_path, []) == []
    assert remove_temporaries(tmp_path / "missing", [111]) == []


def test_a_run_removes_the_entries_that_dead_processes_of_this_host_left(tmp_path):
    # A process that has ended gives a pid that is free, and this test's own pid is alive
    ended = subprocess.Popen([sys.executable, "-c", "pass"])
    ended.wait()
    shard = tmp_path / "cd"
    shard.mkdir()
    dead = shard / f"cd1{temporary_ending(ended.pid)}"
    alive = shard / f"cd2{temporary_ending(os.getpid())}"
    other = shard / f"cd3.otherhost.{ended.pid}.tmp"
    entry = shard / "cd4.json"
    for path in (dead, alive, other, entry):
        path.write_text("{}")

    assert remove_orphans(tmp_path) == [dead]
    assert sorted(path.name for path in shard.iterdir()) == sorted(path.name for path in (alive, other, entry))
    assert remove_orphans(tmp_path / "missing") == []
