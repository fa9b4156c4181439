import shutil

import numpy
import pytest

from vetch import characterise as characterise_module
from vetch import worker
from vetch.spec import ROOT, bench, cell_description, configuration

CELL = "sky130_fd_sc_hd__dfxtp_4"
THRESHOLDS = {
    "input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
    "slew_lower_rise": 20.0, "slew_lower_fall": 20.0, "slew_upper_rise": 80.0, "slew_upper_fall": 80.0,
    "slew_derate": 1.0,
}

# Settling times of a dfxtp_4 Q at its smallest and largest kit load at tt, rounded
DRIVE = {"Q": [[0.5e-15, 0.28e-9], [0.54658e-12, 4.8e-9]]}


class FakeSession:
    """Stands in for libngspice. A run reaches `reach` of its stop time; `refuse` fails one command."""

    version = "ngspice-fake"

    def __init__(self):
        self.commands = []
        self.reach = 1.0
        self.refuse = None
        self.stop = None

    def load(self, deck_text):
        self.deck_text = deck_text

    def checked(self, text):
        self.commands.append(text)
        if self.refuse and text.startswith(self.refuse[0]):
            raise self.refuse[1]
        if text.startswith("tran "):
            self.stop = float(text.split()[2])

    def vector(self, name):
        time = numpy.linspace(0.0, self.stop * self.reach, 101)
        return time if name == "time" else numpy.sin(time * 1e9 + len(name))


@pytest.fixture
def fake_worker(tmp_path, monkeypatch):
    """A Worker built as the pool builds it, with a fake session and its own cache."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(worker, "Session", FakeSession)
    models = tmp_path / "models.lib"
    models.write_text("* models\n")
    spec = bench()
    job = {
        "run_folder": str(tmp_path / "run"), "cache_folder": str(tmp_path / "cache"),
        "netlist": f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.ends\n",
        "description": cell_description(CELL), "corner": dict(spec["corners"]["tt"], name="tt"),
        "config": configuration("baseline", bench_spec=spec), "models": str(models), "spec": spec,
        "thresholds": THRESHOLDS,
    }
    bench_worker = worker.Worker(job)
    bench_worker.use(DRIVE)
    return bench_worker


class NoSimulation:
    """Stands in for the worker pool: a bad setting or input must be refused before the first trial."""

    def __init__(self, *arguments, **options):
        raise AssertionError("the run reached its first simulation")


@pytest.fixture
def folders(tmp_path, monkeypatch):
    """A copy of the spec, the baseline config and the dfxtp_4 cell in tmp_path, where no run reaches a simulation."""
    monkeypatch.setattr(characterise_module, "Runner", NoSimulation)
    configs, cells = tmp_path / "configs", tmp_path / "cells"
    configs.mkdir()
    cells.mkdir()
    shutil.copy(ROOT / "spec" / "configs" / "baseline.toml", configs)
    shutil.copy(ROOT / "spec" / "cells" / "dfxtp_4.toml", cells)
    shutil.copy(ROOT / "spec" / "bench.toml", tmp_path / "bench.toml")
    return tmp_path
