import os
import shutil
import subprocess

import pytest

from vetch.spec import ROOT

CELL = "sky130_fd_sc_hd__dfxtp_4"
TARGET = f"build/extracted/{CELL}.spice"
PARTIAL = f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\nX0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
FULL = PARTIAL + "C0 Q VGND 0.1f\n.ends\n"

# Stands in for Magic: writes the given netlist under NETLIST, the name extract_c.tcl writes to,
# and exits with STATUS.
FAKE_MAGIC = """#!/bin/sh
echo run >> "$FOLDER/magic.runs"
echo "Extracting {cell} into {cell}.ext:"
cat "$FOLDER/netlist" > "$NETLIST"
exit $STATUS
"""


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "vetch").mkdir()
    (tmp_path / "tools").mkdir()
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "vetch" / "extract_c.tcl", tmp_path / "vetch")
    magic = tmp_path / "tools" / "magic"
    magic.write_text(FAKE_MAGIC.format(cell=CELL))
    magic.chmod(0o755)
    return tmp_path


def make(bench, netlist, status):
    (bench / "netlist").write_text(netlist)
    environment = dict(os.environ, PATH=f"{bench / 'tools'}{os.pathsep}{os.environ['PATH']}",
                       FOLDER=str(bench), STATUS=str(status))
    return subprocess.run(["make", "-C", str(bench), TARGET], env=environment, capture_output=True, text=True,
                          timeout=60)


def left(bench):
    return sorted(path.name for path in (bench / "build" / "extracted").iterdir())


def runs(bench):
    return len((bench / "magic.runs").read_text().split())


def test_magic_dying_after_a_partial_write_leaves_nothing_and_runs_again(bench):
    first = make(bench, PARTIAL, 1)
    assert first.returncode != 0
    assert "Extracting" in first.stdout
    assert left(bench) == []

    second = make(bench, PARTIAL, 1)
    assert second.returncode != 0
    assert "up to date" not in second.stdout + second.stderr
    assert runs(bench) == 2
    assert left(bench) == []


def test_netlist_without_ends_fails_even_when_magic_exits_cleanly(bench):
    run = make(bench, PARTIAL, 0)
    assert run.returncode != 0
    assert "Extracting" in run.stdout
    assert left(bench) == []


def test_complete_netlist_becomes_the_target(bench):
    run = make(bench, FULL, 0)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (bench / TARGET).read_text() == FULL
    assert left(bench) == [f"{CELL}.spice"]
    assert (bench / "build" / f"extracted.{CELL}.log").exists()

    again = make(bench, FULL, 0)
    assert again.returncode == 0
    assert runs(bench) == 1


def test_magic_dying_silently_is_named_with_its_status_and_the_incomplete_netlist(bench):
    (bench / "tools" / "magic").write_text(f'#!/bin/sh\nprintf ".subckt {CELL} CLK D\\n" > "$NETLIST"\nexit 3\n')
    run = make(bench, PARTIAL, 3)
    assert run.returncode != 0
    assert f"magic exited with status 3, and {TARGET}.partial is incomplete" in run.stderr
    assert left(bench) == []
