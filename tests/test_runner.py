import os
from pathlib import Path

import pytest

from vetch.runner import CharacterisationError, Progress, Runner


def start(job, slots):
    pass


def dies_once(marker, value):
    """Exits the worker process the first time, as a dead ngspice session does, and answers after that."""
    marker = Path(marker)
    if not marker.exists():
        marker.write_text("died")
        os._exit(3)
    return value * 2


def always_dies(value):
    os._exit(3)


def test_dead_worker_is_replaced_and_its_job_rerun(tmp_path):
    runner = Runner({}, 2, 1, initializer=start)
    calls = [(dies_once, (str(tmp_path / "marker"), value)) for value in range(4)]
    assert runner.map(calls) == [0, 2, 4, 6]


def test_restarts_are_limited_by_count():
    runner = Runner({}, 1, 2, initializer=start)
    with pytest.raises(CharacterisationError, match="died 3 times"):
        runner.map([(always_dies, (1,))])


def doubled(value):
    return {"value": value * 2, "trials": {"simulated": value, "cached": 1}}


def test_each_finished_call_is_reported_once(tmp_path):
    finished = []
    runner = Runner({}, 2, 1, initializer=start)
    results = runner.map([(doubled, (value,)) for value in range(5)], lambda index, result: finished.append(index))
    runner.close()
    assert [result["value"] for result in results] == [0, 2, 4, 6, 8]
    assert sorted(finished) == [0, 1, 2, 3, 4]


def test_progress_line_counts_jobs_and_trials(capsys):
    progress = Progress("dfxtp_4 baseline pushout", ["first row", "second row"], started=0.0)
    progress(1, doubled(3))
    progress(0, doubled(2))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("dfxtp_4 baseline pushout: second row done; 1 of 2, 4 trials, ")
    assert lines[1].startswith("dfxtp_4 baseline pushout: first row done; 2 of 2, 7 trials, ")
    assert lines[1].endswith(" s")


def test_progress_counts_on_across_the_probes_and_the_tables(capsys):
    progress = Progress("dfxtp_4 baseline pushout", ["probe", "first row", "second row"], started=0.0)
    progress(0, doubled(1))
    later = progress.after(1)
    later(1, doubled(3))
    later(0, doubled(2))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("dfxtp_4 baseline pushout: probe done; 1 of 3, 2 trials, ")
    assert lines[1].startswith("dfxtp_4 baseline pushout: second row done; 2 of 3, 6 trials, ")
    assert lines[2].startswith("dfxtp_4 baseline pushout: first row done; 3 of 3, 9 trials, ")
