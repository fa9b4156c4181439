import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vetch import kit, spec
from vetch.liberty.reader import read_header
from vetch.liberty.writer import write_cell
from vetch.results import DIGEST, measured_digest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# Curved tables in ps, every corner different, indexed [clock slew][data slew]
TABLES = {
    ("setup_rising", "rise_constraint"): [[111, 91, 71], [161, 150, 121], [211, 187, 160]],
    ("setup_rising", "fall_constraint"): [[132, 112, 92], [182, 170, 142], [232, 205, 180]],
    ("hold_rising", "rise_constraint"): [[-56, -49, -42], [-26, -15, -12], [4, 11, 25]],
    ("hold_rising", "fall_constraint"): [[-35, -28, -21], [-5, 6, 9], [25, 30, 45]],
}
INDEX = [0.01, 0.5, 1.5]


def bilinear(values, clock, data):
    row = min(max(i for i, x in enumerate(INDEX) if x <= clock), len(INDEX) - 2)
    column = min(max(j for j, x in enumerate(INDEX) if x <= data), len(INDEX) - 2)
    t = (clock - INDEX[row]) / (INDEX[row + 1] - INDEX[row])
    u = (data - INDEX[column]) / (INDEX[column + 1] - INDEX[column])
    low = values[row][column] + u * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + u * (values[row + 1][column + 1] - values[row + 1][column])
    return low + t * (high - low)


def library(tmp_path):
    results = json.loads((CASES / "liberty" / "dfxtp_4.json").read_text())
    for arc in results["arcs"]:
        for name, table in arc["tables"].items():
            if (arc["timing_type"], name) in TABLES:
                table["values"] = [[value * 1e-12 for value in row] for row in TABLES[arc["timing_type"], name]]
    results[DIGEST] = measured_digest(results)
    path = tmp_path / "dfxtp_4.lib"
    path.write_text(write_cell(results, spec.cell_description(results["cell"]), read_header(kit.liberty_path("tt"))))
    return path


def parse_checks(output):
    """Setup and hold in ps from the constraint_at.tcl report, keyed by check and data edge."""
    checks = {}
    sections = re.split(r"^check (setup|hold) (rise|fall)$", output, flags=re.M)
    if len(sections) != 13:
        raise ValueError(f"expected four check sections, found {(len(sections) - 1) // 3}")
    for check, edge, text in zip(sections[1::3], sections[2::3], sections[3::3]):
        found = re.findall(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library {check} time$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{check} {edge}: {len(found)} library {check} time lines")
        value = float(found[0]) * 1000
        checks[check, edge] = -value if check == "setup" else value
    return checks


def lookup(path, clock, data):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    environment = dict(os.environ, LIBERTY=str(path), NETLIST=str(CASES / "sta" / "one_flop.v"), TOP="one_flop",
                       CLOCK_PIN="CLK", DATA_PIN="D", CLOCK_SLEW=str(clock), DATA_SLEW=str(data))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "constraint_at.tcl")],
                         env=environment, capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()], output
    return parse_checks(output)


def test_hand_bilinear_at_one_point():
    # clock 0.7 ns sits 0.2 into the last interval, data 0.3 ns sits 0.29/0.49 into the first
    assert bilinear(TABLES["setup_rising", "rise_constraint"], 0.7, 0.3) == pytest.approx(162.951, abs=0.001)


@pytest.mark.flow
@pytest.mark.parametrize("clock, data", [(0.7, 0.3), (0.3, 1.2), (1.2, 0.9)])
def test_opensta_looks_up_the_written_constraints(tmp_path, clock, data):
    checks = lookup(library(tmp_path), clock, data)
    for check in ("setup", "hold"):
        for edge in ("rise", "fall"):
            expected = bilinear(TABLES[f"{check}_rising", f"{edge}_constraint"], clock, data)
            assert checks[check, edge] == pytest.approx(expected, abs=0.01), (check, edge)


def test_missing_check_line_fails():
    output = "\n".join(f"check {check} {edge}\n  -0.100000   9.900000   library {check} time"
                       for check in ("setup", "hold") for edge in ("rise", "fall"))
    assert parse_checks(output)["setup", "rise"] == pytest.approx(100.0)
    with pytest.raises(ValueError, match="hold fall: 0 library hold time"):
        parse_checks(output.rsplit("\n", 1)[0])
    with pytest.raises(ValueError, match="four check sections"):
        parse_checks(output.split("check hold fall")[0])
