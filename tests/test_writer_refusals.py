import copy
import json

import pytest

from liberty_cases import case, command, gate_options, stamped
from vetch import kit, spec
from vetch.liberty.reader import read_header
from vetch.liberty.formatting import WriterError
from vetch.liberty.writer import write_cell

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC = "results of sky130_fd_sc_hd__dfxtp_4 arc 2 (CLK->Q)"


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_path("tt"))


def with_row(name, row, values):
    """The dfxtp_4 case with one row of a CLK->Q table replaced, stamped."""
    results = copy.deepcopy(case())
    results["arcs"][2]["tables"][name]["values"][row] = list(values)
    return stamped(results)


def written(results, header):
    return write_cell(results, spec.cell_description(results["cell"]), header)


# DELAYS ALONG THE LOAD AXIS

@pytest.mark.parametrize("name", DELAY_TABLES)
def test_delay_falling_one_step_with_load_is_refused(header, name):
    row = case()["arcs"][2]["tables"][name]["values"][3]
    values = row[:4] + [row[3] - 1e-15] + row[5:]
    message = (f"{ARC} {name}: {values[4] * 1e9:.7g} at index_1 0.122474 ns, index_2 0.053059 pF is less than "
               f"{row[3] * 1e9:.7g} at index_2 0.0165315 pF, so it falls as the load grows")
    with pytest.raises(WriterError) as refusal:
        written(with_row(name, 3, values), header)
    assert str(refusal.value) == message


@pytest.mark.parametrize("name", DELAY_TABLES)
def test_delay_equal_to_its_neighbour_and_a_flat_row_pass(header, name):
    row = case()["arcs"][2]["tables"][name]["values"][3]
    written(with_row(name, 3, row[:4] + [row[3]] + row[5:]), header)
    written(with_row(name, 3, [row[0]] * len(row)), header)


@pytest.mark.parametrize("name", DELAY_TABLES)
@pytest.mark.parametrize("value, text", [(0.0, "0"), (-0.0, "0"), (-1e-12, "-0.001")])
def test_delay_that_is_not_positive_is_refused(header, name, value, text):
    row = case()["arcs"][2]["tables"][name]["values"][0]
    with pytest.raises(WriterError) as refusal:
        written(with_row(name, 0, [value] + row[1:]), header)
    assert str(refusal.value) == f"{ARC} {name}: {text} at index_1 0.01 ns, index_2 0.0005 pF is not positive"


@pytest.mark.parametrize("name", DELAY_TABLES)
def test_smallest_positive_delay_passes(header, name):
    row = case()["arcs"][2]["tables"][name]["values"][0]
    written(with_row(name, 0, [1e-18] + row[1:]), header)


def test_constraint_falling_with_the_data_slew_passes(header):
    setup = case()["arcs"][0]["tables"]["rise_constraint"]["values"][0]
    assert setup[1] < setup[0]
    written(stamped(case()), header)


# A FAILED WRITE

def falling_result():
    row = case()["arcs"][2]["tables"]["cell_fall"]["values"][3]
    return with_row("cell_fall", 3, row[:4] + [row[3] - 1e-15] + row[5:])


@pytest.mark.parametrize("results, corner, message", [
    (lambda: stamped(case()), "ss", "results of corner tt, not ss"),
    (lambda: stamped(dict(case(), corner="ss")), "tt", "results of corner ss, not tt"),
    (falling_result, "tt", "cell_fall: 0.688399 at index_1 0.122474 ns, index_2 0.053059 pF is less than 0.6884"),
])
def test_failed_write_removes_the_earlier_library(tmp_path, results, corner, message):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(stamped(case())))
    out = tmp_path / "liberty" / "dfxtp_4.lib"
    run = command("write", "--results", good, "--corner", "tt", "--out", out, *gate_options(case(), tmp_path))
    assert run.returncode == 0, run.stderr
    assert out.is_file()

    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(results()))
    run = command("write", "--results", bad, "--corner", corner, "--out", out, *gate_options(results(), tmp_path))
    assert run.returncode == 1
    assert message in run.stderr
    assert list(out.parent.iterdir()) == []


def test_scratch_of_an_earlier_write_is_removed(tmp_path):
    out = tmp_path / "dfxtp_4.lib"
    scratch = tmp_path / "dfxtp_4.lib.partial"
    scratch.write_text("library (earlier) {\n")
    run = command("write", "--results", tmp_path / "nocell.json", "--corner", "tt", "--out", out)
    assert run.returncode == 1
    assert "nocell.json: no such file" in run.stderr
    assert list(tmp_path.iterdir()) == []
