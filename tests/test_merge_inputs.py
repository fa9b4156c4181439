import re
import shutil
import subprocess

import liberty.parser
import pytest

from liberty_cases import case, command, stamped, written
from vetch import kit
from vetch.liberty.merge import SHARED, MergeError, merge
from vetch.liberty.reader import read_header
from vetch.liberty.header import cell_group_digest
from vetch.results import DIGEST

KIT = "sky130_fd_sc_hd__tt_025C_1v80"


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_path("tt"))


def pairs(first, second):
    return [[(str(path), path.read_text()) for path in pair] for pair in ((first, second), (second, first))]


def refused_alone_and_beside(path, other, message):
    """merge refuses `path` on its own and next to `other` in both orders, naming `path` with the message."""
    for libraries in ([(str(path), path.read_text())], *pairs(path, other)):
        with pytest.raises(MergeError, match=f"^{re.escape(str(path))}: {message}"):
            merge(libraries)


def refused_by_command(inputs, out, message):
    """A merge command that fails with the message and leaves nothing at its output, where a library stood."""
    out.write_text("library (earlier) {\n}\n")
    run = command("merge", "-o", out, *inputs)
    assert run.returncode != 0
    assert message in run.stderr, run.stderr
    assert not out.exists()
    assert list(out.parent.glob(out.name + "*")) == []


# INPUTS SHARED BY THE CELLS

@pytest.mark.parametrize("field, value", [
    ("models", "4f4824fcb3fcd1475c545ff5d3db1f1ecaf914bd73614d325fa325e137072c78"),
    ("ngspice", "ngspice-44"),
    ("kit_liberty", "8e78e14442062dba34d414fca6490b2f6b96038d4510d1438ca44fee31487135"),
    ("lef", "3a3ea4e9d0973402702764d897659e52fe3d413eb48c306cd811de40a75264fa"),
    ("decks", "2990f75ec0ff78c0af2ff06c97b6d38ff93126c70881d1dc21ec75254be0a970"),
    ("source", "144c9752e981a309fd18e7dced938578247d7148a5eb76b61a4835699dd32366"),
    ("spec", "5190b61826ccb65b534dfe9b20551c11e9e4915b5a975b863de7725b1293bd52"),
    ("tables", "constraint,delay,capacitance"),
])
def test_differing_shared_input_is_refused(header, tmp_path, field, value):
    reference = written("dfrtp_1", header, tmp_path)
    other = written("dfxtp_4", header, tmp_path, **{field: value})
    old = case("dfrtp_1")["inputs"][field]
    assert old != value

    # The cells sort dfrtp_1 first, so dfxtp_4 is the one named as differing in both orders
    for libraries in pairs(reference, other):
        with pytest.raises(MergeError) as refusal:
            merge(libraries)
        assert str(refusal.value) == f"{other}: {field} {value} differs from {field} {old} in {reference}"
    for inputs in ((reference, other), (other, reference)):
        refused_by_command(inputs, tmp_path / "merged.lib", f"{field} {value} differs from {field} {old}")


@pytest.mark.parametrize("field", SHARED + ("cell", "netlist", "fingerprint", DIGEST, "cell_group_sha256",
                                            "header_sha256"))
def test_entry_without_an_input_is_refused(header, tmp_path, field):
    reference = written("dfrtp_1", header, tmp_path)
    other = written("dfxtp_4", header, tmp_path)
    text = other.read_text()
    other.write_text(re.sub(rf", {field} [^,\"]*", "", text, count=1))
    assert other.read_text() != text
    for libraries in pairs(reference, other):
        with pytest.raises(MergeError, match=f"^{re.escape(str(other))}: comment records no {field} "
                                             f"for sky130_fd_sc_hd__dfxtp_4$"):
            merge(libraries)
    refused_by_command((other, reference), tmp_path / "merged.lib", f"comment records no {field}")


def test_input_that_one_entry_alone_records_is_refused(header, tmp_path):
    reference = written("dfrtp_1", header, tmp_path)
    other = written("dfxtp_4", header, tmp_path, magic="8.3.470")
    with pytest.raises(MergeError, match=f"^{re.escape(str(other))}: comment records magic for sky130_fd_sc_hd__dfxtp_4, "
                                         f"which {re.escape(str(reference))} does not"):
        merge([(str(other), other.read_text()), (str(reference), reference.read_text())])
    reference = written("dfrtp_1", header, tmp_path, magic="8.3.470")
    other = written("dfxtp_4", header, tmp_path)
    with pytest.raises(MergeError, match=f"^{re.escape(str(other))}: comment records no magic for "
                                         f"sky130_fd_sc_hd__dfxtp_4, as {re.escape(str(reference))} does"):
        merge([(str(other), other.read_text()), (str(reference), reference.read_text())])


def test_libraries_equal_in_every_shared_input_merge(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dfrtp_1", header, tmp_path)
    shared = {field: case("dfxtp_4")["inputs"][field] for field in SHARED}
    assert shared == {field: case("dfrtp_1")["inputs"][field] for field in SHARED}
    assert case("dfxtp_4")["inputs"]["netlist"] != case("dfrtp_1")["inputs"]["netlist"]
    texts = [merge(libraries) for libraries in pairs(first, second)]
    assert texts[0] == texts[1]
    out = tmp_path / "merged.lib"
    run = command("merge", "-o", out, second, first)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == texts[0]


# CELL GROUPS EDITED AFTER WRITING

def test_recorded_cell_group_digest_is_that_of_the_cell_text(header, tmp_path):
    path = written("dfxtp_4", header, tmp_path)
    text = path.read_text()
    start = text.index("    cell (")
    cell = text[start:text.rindex("}\n")]
    assert f"cell_group_sha256 {cell_group_digest(cell)}" in text
    assert f"{DIGEST} {stamped(case('dfxtp_4'))[DIGEST]}" in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace('values("0.3123', 'values("0.4123', 1),
    lambda text: text.replace('timing_type : "setup_rising";', 'timing_type : "hold_rising";', 1),
    lambda text: text.replace("        area : ", "        area : 1", 1),
    lambda text: text.replace("    }\n}\n", "    }  \n}\n", 1),
])
def test_edited_cell_group_is_refused(header, tmp_path, edit):
    path = written("dfxtp_4", header, tmp_path)
    other = written("dfrtp_1", header, tmp_path)
    text = path.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    refused_alone_and_beside(path, other, "cell sky130_fd_sc_hd__dfxtp_4 was changed after it was written")
    refused_by_command((other, path), tmp_path / "merged.lib", f"{path}: cell sky130_fd_sc_hd__dfxtp_4 was changed")


def test_edited_cell_group_of_a_merged_library_is_refused(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dfrtp_1", header, tmp_path)
    merged = merge([(str(first), first.read_text()), (str(second), second.read_text())])
    assert merge([("merged", merged)]) == merged
    edited = merged.replace('values("0.3123', 'values("0.4123', 1)
    with pytest.raises(MergeError, match="^merged: cell sky130_fd_sc_hd__dfxtp_4 was changed after it was written"):
        merge([("merged", edited)])


# LIBRARY HEADER EDITED AFTER WRITING

@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ("nom_voltage : 1.8;", "nom_voltage : 1.6;"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"),
])
def test_edited_header_is_refused(header, tmp_path, old, new):
    path = written("dfxtp_4", header, tmp_path)
    other = written("dfrtp_1", header, tmp_path)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    refused_alone_and_beside(path, other, "the library header was changed after sky130_fd_sc_hd__dfxtp_4 was written")


def test_edited_header_of_a_merged_library_is_refused(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dfrtp_1", header, tmp_path)
    merged = merge([(str(first), first.read_text()), (str(second), second.read_text())])
    edited = merged.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1)
    assert edited != merged
    with pytest.raises(MergeError, match="^merged: the library header was changed after sky130_fd_sc_hd__d"):
        merge([("merged", edited)])


def test_comment_entry_without_its_cell_is_refused(header, tmp_path):
    path = written("dfxtp_4", header, tmp_path)
    text = path.read_text().replace('comment : "sky130_fd_sc_hd__dfxtp_4, ', 'comment : "sky130_fd_sc_hd__dfxtp_1, ', 1)
    with pytest.raises(MergeError, match="cell sky130_fd_sc_hd__dfxtp_4 has no entry in the library comment"):
        merge([("edited", text)])


# LIBRARY NAMES

def library_name_of(text):
    return liberty.parser.parse_liberty(text).args[0].value


def test_each_written_library_is_named_after_its_cell(header, tmp_path):
    assert library_name_of(written("dfxtp_4", header, tmp_path).read_text()) == f"vetch_{KIT}__dfxtp_4"
    assert library_name_of(written("dfrtp_1", header, tmp_path).read_text()) == f"vetch_{KIT}__dfrtp_1"


def test_merge_writes_the_merged_name(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dfrtp_1", header, tmp_path)
    out = tmp_path / "vetch_tt.lib"
    run = command("merge", "-o", out, first, second)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert library_name_of(text) == f"vetch_{KIT}"
    assert text.count(f"vetch_{KIT}") == 1


@pytest.mark.parametrize("name", [f"vetch_{KIT}__dfrtp_1", f"vetch_{KIT}", f"{KIT}__dfxtp_4", "vetch___dfxtp_4"])
def test_library_named_after_another_cell_is_refused(header, tmp_path, name):
    path = written("dfxtp_4", header, tmp_path)
    other = written("dfrtp_1", header, tmp_path)
    path.write_text(path.read_text().replace(f'library ("vetch_{KIT}__dfxtp_4")', f'library ("{name}")', 1))
    refused_alone_and_beside(path, other, f"library {name} is not named after its cell sky130_fd_sc_hd__dfxtp_4")
    refused_by_command((path, other), tmp_path / "merged.lib", f"library {name} is not named after its cell")


def test_libraries_named_for_two_kit_libraries_are_refused(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dfrtp_1", header, tmp_path)
    second.write_text(second.read_text().replace(f"vetch_{KIT}__", "vetch_nokit__", 1))
    for libraries in pairs(first, second):
        with pytest.raises(MergeError, match=f"named for kit library {KIT}, .* for nokit|named for kit library nokit, "
                                             f".* for {KIT}"):
            merge(libraries)


def test_library_of_unknown_origin_is_refused(header, tmp_path):
    path = written("dfxtp_4", header, tmp_path)
    text = path.read_text()
    with pytest.raises(MergeError, match="does not begin with the line that vetch.liberty write or merge puts first"):
        merge([("bare", text[text.index("\n") + 1:])])


def sta(script, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    path = tmp_path / "read.tcl"
    path.write_text(script)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def test_opensta_reads_two_written_libraries_together(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dfrtp_1", header, tmp_path)
    output = sta(f"read_liberty {first}\nread_liberty {second}\nputs [llength [get_lib_cells */*]]\n", tmp_path)
    assert [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()] == []
    assert output.split() == ["2"]

    # The same two under one name draw the warning, so the check above can see it
    second.write_text(second.read_text().replace(f"vetch_{KIT}__dfrtp_1", f"vetch_{KIT}__dfxtp_4", 1))
    output = sta(f"read_liberty {first}\nread_liberty {second}\n", tmp_path)
    assert "already exists" in output
