import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from vetch.spec import ROOT

CELL = "sky130_fd_sc_hd__dfxtp_4"
POLL_S = 0.1


def project_copy(tmp_path):
    """The package and spec in a folder of their own. ROOT follows the package, so a run there has its own
    build/cache, run folder and lock, and simulates every trial instead of reading the shared cache."""
    project = tmp_path / "project"
    for folder in ("vetch", "spec"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return project


class TargetRun:
    """`python -m vetch run` of the dfxtp_4 baseline constraint tables, in its own session and process group."""

    def __init__(self, project, out, name, workers="2"):
        self.project, self.out = Path(project), Path(out)
        self.stdout = self.out.parent / f"{name}.stdout"
        self.stderr = self.out.parent / f"{name}.stderr"
        command = [sys.executable, "-m", "vetch", "run", "--cell", CELL, "--config", "baseline", "--criterion",
                   "pushout", "--workers", workers, "--tables", "constraint", "--out", str(self.out)]
        with open(self.stdout, "w") as stdout, open(self.stderr, "w") as stderr:
            self.process = subprocess.Popen(command, cwd=self.project, stdout=stdout, stderr=stderr,
                                            env=dict(os.environ, OMP_NUM_THREADS="1"), start_new_session=True)
        self.children = set()

    @property
    def pid(self):
        return self.process.pid

    def first_progress(self, polls=1200):
        """The run's first progress line, and the processes it has started by then."""
        for _ in range(polls):
            lines = [line for line in self.stdout.read_text().splitlines() if " done; " in line]
            if lines:
                self.children = children_of(self.pid)
                return lines[0]
            assert self.process.poll() is None, f"run ended with {self.process.returncode}: {self.stderr.read_text()}"
            time.sleep(POLL_S)
        raise AssertionError(f"no progress line after {polls} polls")

    def polls_to_end(self, polls=100):
        """Polls until the run and every process it had started are gone; fails after `polls`."""
        for poll in range(polls):
            if self.process.poll() is not None and not any(alive(pid) for pid in self.children):
                return poll
            time.sleep(POLL_S)
        left = sorted(pid for pid in self.children if alive(pid))
        raise AssertionError(f"after {polls} polls the run is {'gone' if self.process.poll() is not None else 'alive'} "
                             f"and its processes {left} are alive")

    def end(self):
        """Kills the run and what it started, when a test fails half way."""
        for pid in [self.pid, *self.children]:
            if alive(pid):
                os.kill(pid, signal.SIGKILL)
        self.process.wait()


def children_of(parent):
    found = set()
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except (FileNotFoundError, ProcessLookupError):
                continue
            if int(fields[1]) == parent:
                found.add(int(entry.name))
    return found


def alive(pid):
    """True while the process exists and is not a zombie."""
    try:
        return (Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except (FileNotFoundError, ProcessLookupError):
        return False


def temporaries(folder):
    return sorted(Path(folder).rglob("*.tmp"))
