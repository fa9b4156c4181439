import json
import os
import shlex
import subprocess

from target_runs import CELL
from vetch.spec import ROOT

RECORDER = ROOT / "tests" / "cases" / "run_prefix" / "record_command.py"


def test_a_target_runs_through_the_recipe_prefix(tmp_path):
    record = tmp_path / "command.json"
    target = f"build/results/baseline/pushout/{CELL}.json"
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PYTHON", "RUN", "WORKERS")}

    # The configuration is taken as new, so that only this target is remade, and build/.setup as old, so that
    # pip is not run
    made = subprocess.run(["make", "-o", "build/.setup", "-W", "spec/configs/baseline.toml",
                           f"RUN=python3 {shlex.quote(str(RECORDER))} {shlex.quote(str(record))}", "WORKERS=3", target],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    command = ["python3", "-m", "vetch", "run", "--cell", CELL, "--config", "baseline", "--criterion", "pushout",
               "--workers", "3", "--out", target]
    assert json.loads(record.read_text()) == command
    assert made.stdout.splitlines() == [
        f"characterise {CELL} under baseline (plain netlist, tt), criterion pushout, 3 workers",
        f"python3 {shlex.quote(str(RECORDER))} {shlex.quote(str(record))} {shlex.join(command)}",
    ]
