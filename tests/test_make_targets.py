import shutil
import subprocess

import pytest

from vetch.spec import ROOT

CELL = "sky130_fd_sc_hd__dfxtp_4"


def planned(target):
    """The commands that make would run for a target from scratch, without running them."""
    run = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.mark.parametrize("config, extracted", [("baseline", False), ("extracted_c", True)])
def test_a_cell_target_names_its_configuration_in_its_path_alone(config, extracted):
    commands = planned(f"build/liberty/{config}/pushout/{CELL}.lib")
    assert f"-m vetch run --cell {CELL} --config {config} --criterion pushout" in commands
    assert f"--results build/results/{config}/pushout/{CELL}.json --corner tt" in commands
    assert (f"NETLIST=build/extracted/{CELL}.spice.partial" in commands) == extracted
    assert f"characterise {CELL} under {config}" in commands


def test_a_configuration_without_a_file_has_no_target():
    run = subprocess.run(["make", "-n", f"build/liberty/nokit/pushout/{CELL}.lib"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "No rule to make target" in run.stderr


def test_a_cell_target_depends_on_its_own_description_and_configuration_only(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    for path in ("vetch/__init__.py", "spec/bench.toml", "spec/cells/dfxtp_4.toml", "spec/cells/dfxtp_1.toml",
                 "spec/configs/other.toml"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    (tmp_path / "spec/configs/baseline.toml").write_text('corner = "tt"\nflavour = "plain"\n')
    target = f"build/results/baseline/pushout/{CELL}.json"
    run = subprocess.run(["make", "-p", "-n", target], cwd=tmp_path, capture_output=True, text=True)
    rule = next(line for line in run.stdout.splitlines() if line.startswith(f"{target}:"))
    prerequisites = rule.split(":", 1)[1].split("|")[0].split()
    assert "spec/cells/dfxtp_4.toml" in prerequisites and "spec/configs/baseline.toml" in prerequisites
    assert "spec/cells/dfxtp_1.toml" not in prerequisites and "spec/configs/other.toml" not in prerequisites
    assert {"vetch/__init__.py", "spec/bench.toml"} <= set(prerequisites)


# COMPARISON MODE

def test_make_drift_runs_every_described_cell_comparison_only_and_keeps_fresh_results():
    run = subprocess.run(["make", "-n", "drift", "CONFIG=long_master"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    # Under make test a line of make's own may come first
    line = next(line for line in run.stdout.splitlines() if " -k " in line)
    targets = [word for word in line.split() if word.startswith("build/")]
    cells = sorted(f"sky130_fd_sc_hd__{path.stem}" for path in (ROOT / "spec" / "cells").glob("*.toml"))
    assert targets == [f"build/results/long_master/pushout/drift/{cell}.json" for cell in cells]
    commands = planned(f"build/results/long_master/pushout/drift/{CELL}.json")
    assert (f"-m vetch run --cell {CELL} --config long_master --criterion pushout --comparison-only --reuse"
            in commands)


def test_a_configuration_takes_its_corner_and_flavour_from_its_base(tmp_path):
    """long_master sets neither; a C-only base would make the target depend on the extraction."""
    commands = planned(f"build/results/long_master/pushout/drift/{CELL}.json")
    assert "NETLIST=build/extracted" not in commands
    shutil.copy(ROOT / "Makefile", tmp_path)
    (tmp_path / "spec" / "configs").mkdir(parents=True)
    (tmp_path / "spec" / "cells").mkdir()
    (tmp_path / "spec/configs/extracted_c.toml").write_text('corner = "tt"\nflavour = "extracted_c"\n')
    (tmp_path / "spec/configs/child.toml").write_text('based_on = "extracted_c"\n')
    for path in ("requirements.txt", "vetch/extract_c.tcl"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    run = subprocess.run(["make", "-n", f"build/results/child/pushout/drift/{CELL}.json"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert f"NETLIST=build/extracted/{CELL}.spice.partial" in run.stdout, run.stderr
