import shutil
import subprocess

import pytest

from liberty_cases import case, stamped, written
from vetch import kit, spec
from vetch.liberty.reader import read_header
from vetch.liberty.header import library_name
from vetch.liberty.writer import write_cell

CELLS = ["dfxtp_4", "dfrtp_1", "dlxtp_1", "dlclkp_2", "dfxtn_1"]


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_path("tt"))


def opensta(path, tmp_path, cell=None):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    script = tmp_path / "read.tcl"
    lines = [f"read_liberty {path}"]
    if cell:
        lines.append(f"report_lib_cell {library_name('sky130_fd_sc_hd__tt_025C_1v80', cell)}/{cell}")
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def complaints(output):
    return [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]


@pytest.mark.parametrize("cell", CELLS)
def test_opensta_reads_written_cell(cell, header, tmp_path):
    path = written(cell, header, tmp_path)
    name = case(cell)["cell"]
    status, output = opensta(path, tmp_path, name)
    assert status == 0, output
    assert complaints(output) == []
    assert f"Cell {name}" in output
    assert "setup" in output and "hold" in output


def test_opensta_takes_the_clock_gate_for_one(header, tmp_path):
    # report_lib_cell does not show a clock gate, so an instance's is_clock_gate property is read instead
    gate, flop = written("dlclkp_2", header, tmp_path), written("dfxtn_1", header, tmp_path)
    netlist = tmp_path / "gated.v"
    netlist.write_text("module gated (CLK, EN, D, Q);\n  input CLK, EN, D;\n  output Q;\n  wire GCLK;\n"
                       "  sky130_fd_sc_hd__dlclkp_2 gate (.CLK(CLK), .GATE(EN), .GCLK(GCLK));\n"
                       "  sky130_fd_sc_hd__dfxtn_1 flop (.CLK(GCLK), .D(D), .Q(Q));\nendmodule\n")
    script = tmp_path / "gated.tcl"
    script.write_text(f"read_liberty {gate}\nread_liberty {flop}\nread_verilog {netlist}\nlink_design gated\n"
                      "puts \"gates [get_full_name [get_cells -filter is_clock_gate==1 *]]\"\n"
                      "puts \"flop [get_property [get_cells flop] is_clock_gate]\"\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert complaints(output) == []
    assert "gates gate\n" in output and "flop 0\n" in output


def test_opensta_check_is_not_blind(header, tmp_path):
    path = written("dfxtp_4", header, tmp_path)
    text = path.read_text()
    # Drop the last entry of the first setup row, so the row is shorter than index_2
    row_end = text.index('"', text.index('values("', text.index("rise_constraint")) + len('values("'))
    last_entry = text.rindex(", ", 0, row_end)
    path.write_text(text[:last_entry] + text[row_end:])
    status, output = opensta(path, tmp_path)
    assert complaints(output), output


@pytest.mark.parametrize("cell", CELLS)
def test_yosys_reads_written_cell(cell, header, tmp_path):
    assert shutil.which("yosys"), "Yosys is not installed"
    path = written(cell, header, tmp_path)
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert complaints(run.stdout + run.stderr) == []


def test_opensta_reads_falling_forms(header, tmp_path):
    results = case("dfxtp_4")
    for arc in results["arcs"]:
        arc["timing_type"] = arc["timing_type"].replace("rising", "falling")
    description = spec.cell_description(results["cell"])
    description["ff"]["clocked_on"] = "!CLK"
    description["delay"] = [dict(arc, timing_type="falling_edge") for arc in description["delay"]]
    description["constraint"] = [dict(arc, types=["setup_falling", "hold_falling"]) for arc in description["constraint"]]
    path = tmp_path / "falling.lib"
    path.write_text(write_cell(stamped(results), description, header))
    status, output = opensta(path, tmp_path, results["cell"])
    assert status == 0, output
    assert complaints(output) == []
    assert "v -> ^" in output


# COMMITTED HAND-OVER SET
HANDED_OVER = sorted((spec.ROOT / "liberty").glob("*/*.lib")) + sorted((spec.ROOT / "liberty").glob("vetch_*.lib"))


def test_hand_over_set_holds_the_latch():
    assert "sky130_fd_sc_hd__dlxtn_1.lib" in {path.name for path in HANDED_OVER}


@pytest.mark.parametrize("path", HANDED_OVER, ids=lambda path: str(path.relative_to(spec.ROOT)))
def test_committed_library_read_by_opensta_and_yosys(path, tmp_path):
    cells = [line.split('"')[1] for line in path.read_text().splitlines() if line.strip().startswith("cell (")]
    assert cells, f"{path} holds no cell"
    script = tmp_path / "read.tcl"
    library = path.read_text().split('library ("')[1].split('"')[0]
    script.write_text(f"read_liberty {path}\n" + "".join(f"report_lib_cell {library}/{cell}\n" for cell in cells))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and complaints(output) == [], output
    assert all(f"Cell {cell}" in output for cell in cells), output

    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and complaints(run.stdout + run.stderr) == [], run.stdout + run.stderr
