import copy
import hashlib
import importlib.util
import json
import shutil
import subprocess

import pytest

from liberty_cases import CASES, case, command, described, gate_options, stamped, written
from test_liberty_readers import CELLS, complaints, header  # noqa: F401 (header is a fixture)
from test_liberty_readers import test_opensta_reads_written_cell as opensta_reads
from test_liberty_readers import test_yosys_reads_written_cell as yosys_reads
from test_liberty_writer import parsed, pin_group, plain
from vetch import spec
from vetch.liberty.reader import group_end
from vetch.liberty.formatting import WriterError
from vetch.liberty.header import library_name
from vetch.liberty.writer import write_cell

KIT = "sky130_fd_sc_hd__tt_025C_1v80"
NEW_CELLS = ["sdfxbp_1", "edfxtp_1"]
SCAN_TYPES = {"SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out", "Q_N": "test_scan_out_inverted"}


def checks_of(pin):
    return sorted((plain(timing["timing_type"]), plain(timing.get("when"))) for timing in pin.get_groups("timing"))


def group_text(text, opening):
    start = text.index(opening)
    return text[start:group_end(text, start, opening)]


def yosys(path):
    assert shutil.which("yosys"), "Yosys is not installed"
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def sta_script(tmp_path, lines):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    script = tmp_path / "scan.tcl"
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    return run.returncode, run.stdout + run.stderr


def scan_types_lines(library, cell):
    """Tcl that prints each port of the cell's test cell with its scan signal type."""
    return [f"set test [[get_lib_cell {library}/{cell}] test_cell]",
            'if {$test == "NULL"} { puts "no test cell" }',
            "set ports [$test liberty_port_iterator]",
            "while {[$ports has_next]} {",
            "  set port [$ports next]",
            '  puts "port [get_name $port] [$port scan_signal_type]"',
            "}",
            "$ports finish"]


# SCAN FLIP-FLOP

def test_scan_flip_flop_groups(header):
    results, description = described("sdfxbp_1")
    text = write_cell(results, description, header)
    library, cell = parsed(text)
    [ff] = cell.get_groups("ff")
    assert plain(ff["next_state"]) == "(D&!SCE) | (SCD&SCE)"
    assert {name: plain(pin_group(cell, name)["function"]) for name in ("Q", "Q_N")} == {"Q": "IQ", "Q_N": "IQ_N"}

    # nextstate_type on the data pins of the cell, not on the clock
    types = {name: plain(pin_group(cell, name).get("nextstate_type")) for name in ("CLK", "D", "SCD", "SCE")}
    assert types == {"CLK": None, "D": "data", "SCD": "scan_in", "SCE": "scan_enable"}
    for line in ('nextstate_type : "data";', 'nextstate_type : "scan_in";', 'nextstate_type : "scan_enable";'):
        assert text.count(line) == 1

    [test] = cell.get_groups("test_cell")
    [test_ff] = test.get_groups("ff")
    assert [plain(arg) for arg in test_ff.args] == ["IQ", "IQ_N"]
    assert (plain(test_ff["clocked_on"]), plain(test_ff["next_state"])) == ("CLK", "D")
    assert test_ff.get("clear") is None and test_ff.get("preset") is None
    pins = {plain(pin.args[0]): pin for pin in test.get_groups("pin")}
    assert list(pins) == ["CLK", "D", "SCD", "SCE", "Q", "Q_N"]
    for name, pin in pins.items():
        assert plain(pin["direction"]) == ("output" if name.startswith("Q") else "input")
        assert plain(pin.get("signal_type")) == SCAN_TYPES.get(name)
        assert plain(pin.get("function")) == {"Q": "IQ", "Q_N": "IQ_N"}.get(name)
        assert not pin.groups
        assert {attribute.name for attribute in pin.attributes} <= {"direction", "function", "signal_type"}
    assert not test.get_groups("pg_pin")

    held = group_text(text, "test_cell () {")
    assert 'ff ("IQ","IQ_N") {' in held and 'next_state : "D";' in held
    for name, signal in SCAN_TYPES.items():
        assert f'signal_type : "{signal}";' in group_text(held, f'pin ("{name}") {{')
    for word in ("capacitance", "timing", "related_power_pin", "related_ground_pin", "nextstate_type"):
        assert word not in held


def test_scan_constraints_carry_their_when(header):
    results, description = described("sdfxbp_1")
    text = write_cell(results, description, header)
    _, cell = parsed(text)
    both = ["hold_rising", "setup_rising"]
    assert checks_of(pin_group(cell, "D")) == [(check, "!SCE") for check in both]
    assert checks_of(pin_group(cell, "SCD")) == [(check, "SCE") for check in both]
    assert checks_of(pin_group(cell, "SCE")) == sorted((check, when) for check in both for when in ("D&!SCD", "!D&SCD"))
    assert [plain(timing["timing_type"]) for timing in pin_group(cell, "Q_N").get_groups("timing")] == ["rising_edge"]
    for when in ("!SCE", "SCE", "D&!SCD", "!D&SCD"):
        assert text.count(f'when : "{when}";') == 2


def test_scan_case_groups():
    groups = {arc["group"] for arc in case("sdfxbp_1")["arcs"]}
    assert {"D:setup_rising(!SCE)", "SCD:hold_rising(SCE)", "SCE:setup_rising(D&!SCD)", "SCE:setup_rising(!D&SCD)",
            "SCE:hold_rising(!D&SCD)", "CLK->Q", "CLK->Q_N"} <= groups
    assert len(groups) == 10


# ENABLE AND CLEAR FLIP-FLOPS

def test_enable_flip_flop(header):
    results, description = described("edfxtp_1")
    text = write_cell(results, description, header)
    _, cell = parsed(text)
    assert plain(cell.get_groups("ff")[0]["next_state"]) == "(D&DE) | (IQ&!DE)"
    assert checks_of(pin_group(cell, "D")) == [("hold_rising", "DE"), ("setup_rising", "DE")]
    assert checks_of(pin_group(cell, "DE")) == [("hold_rising", None), ("setup_rising", None)]
    assert text.count('when : "DE";') == 2
    assert "test_cell" not in text and "nextstate_type" not in text and "signal_type" not in text


def test_clear_group_holds_the_falling_tables_alone(header):
    results, description = described("dfrtp_1")
    assert [arc["timing_type"] for arc in description["delay"]] == ["rising_edge", "clear"]
    text = write_cell(results, description, header)
    start = text.rindex("timing () {", 0, text.index('timing_type : "clear";'))
    clear = text[start:group_end(text, start, "clear group")]
    assert 'related_pin : "RESET_B";' in clear and 'timing_sense : "positive_unate";' in clear
    tables = [line.split("(")[0].strip() for line in clear.splitlines() if line.strip().endswith("{")]
    assert tables == ["timing", "cell_fall", "fall_transition"]
    assert "test_cell" not in text


def test_test_cell_keeps_the_clear(header):
    results, description = described("dfrtp_1")
    description["test_cell"] = {"next_state": "D", "signal_type": {"Q": "test_scan_out"}}
    _, cell = parsed(write_cell(results, description, header))
    [test] = cell.get_groups("test_cell")
    [test_ff] = test.get_groups("ff")
    assert {attribute.name: plain(attribute.value) for attribute in test_ff.attributes} == {
        "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert [plain(pin.args[0]) for pin in test.get_groups("pin")] == ["CLK", "D", "RESET_B", "Q"]


# CASE FILES

def test_case_files_are_those_make_cases_writes():
    loader = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    assert set(NEW_CELLS) <= set(module.CASES)
    for name, made in module.CASES.items():
        assert json.loads((CASES / f"{name}.json").read_text()) == made, name


# READERS

@pytest.mark.parametrize("cell", NEW_CELLS)
def test_opensta_and_yosys_read_the_new_cells(cell, header, tmp_path):
    opensta_reads(cell, header, tmp_path)
    yosys_reads(cell, header, tmp_path)


def test_opensta_takes_the_test_cell(header, tmp_path):
    path = written("sdfxbp_1", header, tmp_path)
    cell = case("sdfxbp_1")["cell"]
    status, output = sta_script(tmp_path, [f"read_liberty {path}", *scan_types_lines(library_name(KIT, cell), cell)])
    assert status == 0 and complaints(output) == [], output
    ports = dict(line.split()[1:] for line in output.splitlines() if line.startswith("port "))
    assert ports == {"CLK": "none", "D": "none", "SCD": "input", "SCE": "enable", "Q": "output",
                     "Q_N": "output_inverted", "IQ": "none", "IQ_N": "none"}


def test_merged_library_with_the_new_cells(header, tmp_path):
    inputs = [written(cell, header, tmp_path) for cell in CELLS + NEW_CELLS]
    out = tmp_path / "vetch_tt.lib"
    run = command("merge", "-o", out, *inputs)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert text.count("test_cell () {") == 1

    cell = case("sdfxbp_1")["cell"]
    lines = [f"read_liberty {out}", 'puts "cells [llength [get_lib_cells */*]]"']
    status, output = sta_script(tmp_path, lines + scan_types_lines(library_name(KIT), cell))
    assert status == 0 and complaints(output) == [], output
    assert f"cells {len(inputs)}\n" in output
    assert "port SCE enable\n" in output and "port Q_N output_inverted\n" in output

    status, output = yosys(out)
    assert status == 0, output
    assert complaints(output) == []


# REFUSALS

def scan_change(change):
    results, description = described("sdfxbp_1")
    description = copy.deepcopy(description)
    change(description)
    return results, description


def signal_types(description):
    return description["test_cell"]["signal_type"]


@pytest.mark.parametrize("change, section, message", [
    (lambda description: signal_types(description).__setitem__("SCAN_IN", "test_scan_in"),
     "[test_cell] signal_type", "unknown keys ['SCAN_IN']"),
    (lambda description: signal_types(description).__setitem__("VPWR", "test_scan_in"),
     "[test_cell] signal_type", "unknown keys ['VPWR']"),
    (lambda description: signal_types(description).__setitem__("SCD", "test_scan_out"),
     "[test_cell]", "signal_type test_scan_out does not fit SCD, which is an input"),
    (lambda description: signal_types(description).__setitem__("Q", "test_scan_in"),
     "[test_cell]", "signal_type test_scan_in does not fit Q, which is an output"),
    (lambda description: signal_types(description).__setitem__("SCE", "test_scan_sideways"),
     "[test_cell]", "['test_scan_sideways'] are not signal_type values"),
    (lambda description: description["test_cell"].__setitem__("signal_type", "SCD"),
     "[test_cell]", "signal_type maps pins to their test signal types"),
    (lambda description: description["test_cell"].pop("next_state"), "[test_cell]", "missing 'next_state'"),
    (lambda description: description["test_cell"].__setitem__("next_state", ["D"]),
     "[test_cell]", "next_state ['D'] is not an expression"),
    (lambda description: description["test_cell"].__setitem__("next_state", "SI"),
     "[test_cell]", "next_state names ['SI'], which are not inputs"),
    (lambda description: description["test_cell"].__setitem__("scan_out", "Q"),
     "[test_cell]", "unknown keys ['scan_out']"),
    (lambda description: description["nextstate_type"].__setitem__("CLK", "data"),
     "[nextstate_type]", "unknown keys ['CLK']"),
    (lambda description: description["nextstate_type"].__setitem__("SCE", "scan"),
     "[nextstate_type]", "['scan'] are not nextstate_type values"),
])
def test_scan_description_the_writer_cannot_write(header, change, section, message):
    results, description = scan_change(change)
    with pytest.raises(WriterError) as refusal:
        write_cell(results, description, header)
    assert str(refusal.value) == f"{description['path']} {section}: {message}"


@pytest.mark.parametrize("section, body, message", [
    ("test_cell", {"next_state": "D", "signal_type": {"D": "test_scan_in"}},
     "a test_cell describes a flip-flop with its scan held off"),
    ("nextstate_type", {"D": "data"}, "maps inputs of a flip-flop to their nextstate_type"),
])
def test_scan_sections_on_a_latch_are_refused(header, section, body, message):
    results, description = described("dlxtp_1")
    description[section] = body
    with pytest.raises(WriterError) as refusal:
        write_cell(results, description, header)
    assert str(refusal.value) == f"{description['path']} [{section}]: {message}"


def test_clear_arc_with_a_rising_table_is_refused(header):
    results = case("dfrtp_1")
    [clear] = [arc for arc in results["arcs"] if arc["timing_type"] == "clear"]
    clear["tables"]["cell_rise"] = clear["tables"]["cell_fall"]
    description = spec.cell_description(results["cell"], CASES)
    with pytest.raises(WriterError, match=r"arc 3 \(RESET_B->Q\): tables \['cell_rise'\] do not belong to timing_type "
                                          r"clear"):
        write_cell(stamped(results), description, header)


def test_write_command_refuses_a_garbled_recorded_test_cell(tmp_path):
    found = case("sdfxbp_1")
    text = found["description"]["text"]
    assert 'SCD = "test_scan_in"' in text
    found["description"]["text"] = text.replace('SCD = "test_scan_in"', 'SCAN_IN = "test_scan_in"')
    found["inputs"]["cell"] = hashlib.sha256(found["description"]["text"].encode()).hexdigest()
    results = tmp_path / "sdfxbp_1.json"
    results.write_text(json.dumps(stamped(found)))
    out = tmp_path / "sdfxbp_1.lib"
    run = command("write", "--results", results, "--corner", "tt", "--out", out, *gate_options(found, tmp_path))
    assert run.returncode == 1
    assert "spec/cells/sdfxbp_1.toml as the run read it [test_cell] signal_type: unknown keys ['SCAN_IN']" in run.stderr
    assert not out.exists()
