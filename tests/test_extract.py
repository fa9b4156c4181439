import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from vetch import kit
from vetch.spec import ROOT

CELL = "sky130_fd_sc_hd__dfxtp_4"
NUMBER = re.compile(r"^([-+\d.eE]+)(u?)$")


def extract(folder):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "vetch" / "extract_c.tcl")],
                         cwd=folder, env=dict(os.environ, CELL=CELL), capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return (folder / "build" / "extracted" / f"{CELL}.spice").read_text()


def value(text):
    match = NUMBER.match(text)
    assert match, text
    return round(float(match[1]) * (1e-6 if match[2] else 1.0), 9)


def devices(block):
    found = Counter()
    for line in block.split("\n"):
        if not line.startswith("X"):
            continue
        words = line.split()
        drain, gate, source, bulk, model = words[1:6]
        sizes = dict(word.split("=") for word in words[6:])
        found[(model, gate, bulk, *sorted((drain, source)), value(sizes["w"]), value(sizes["l"]))] += 1
    return found


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return [extract(tmp_path_factory.mktemp(f"run{number}")) for number in range(2)]


@pytest.mark.flow
def test_extraction_is_the_same_on_every_run(extracted):
    assert extracted[0] == extracted[1]


@pytest.mark.flow
def test_extracted_cell_keeps_the_kit_ports_and_transistors(tmp_path, extracted):
    path = tmp_path / "cell.spice"
    path.write_text(extracted[0])
    block, plain = kit.subckt(CELL, netlist=path), kit.subckt(CELL)
    assert kit.subckt_ports(block) == kit.subckt_ports(plain)
    assert sum(devices(plain).values()) == 30
    assert devices(block) == devices(plain)
    capacitors = [line for line in block.split("\n") if line.startswith("C")]
    assert len(capacitors) > 50
    assert not [line for line in block.split("\n") if line.startswith("R")]
