import os
from pathlib import Path

import pytest

from vetch.characterise import CharacterisationError, Runner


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
