import json
import re
import shutil
import subprocess

import liberty.parser
import pytest

from liberty_cases import case, command, gate_options, kit_report, stamped, written
from vetch import kit
from vetch.liberty.reader import read_header
from vetch.liberty.merge import MERGED, MergeError, merge
from vetch.kit_gate import REPORT_DIGEST


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_path("tt"))


def cells_of(text):
    library = liberty.parser.parse_liberty(text)
    return [cell.args[0] for cell in library.get_groups("cell")], library


# MERGE

def test_two_cells_merge(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dfrtp_1", header, tmp_path)
    text = merge([(str(first), first.read_text()), (str(second), second.read_text())])
    assert text.splitlines()[0] == MERGED
    cells, library = cells_of(text)
    assert cells == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_4"]
    assert library.args[0] == "vetch_sky130_fd_sc_hd__tt_025C_1v80"
    templates = [template.args[0] for template in library.get_groups("lu_table_template")]
    assert templates == ["del_1_7_7", "vetch_constraint_4x3", "vio_3_3_1"]
    comment = library["comment"].value
    assert comment.count("fingerprint") == 2
    assert comment.startswith("sky130_fd_sc_hd__dfrtp_1, ")
    assert merge([(str(second), second.read_text()), (str(first), first.read_text())]) == text
    assert merge([("merged", text)]) == text


def test_opensta_reads_merged_library(header, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    inputs = [written(cell, header, tmp_path) for cell in ("dfxtp_4", "dfrtp_1", "dlxtp_1")]
    out = tmp_path / "vetch_tt.lib"
    run = command("merge", "-o", out, *inputs)
    assert run.returncode == 0, run.stderr
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {out}\nputs [llength [get_lib_cells */*]]\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()] == []
    assert output.split() == ["3"]


def test_differing_headers_are_refused(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dfrtp_1", dict(header, nom_voltage=1.9), tmp_path)
    with pytest.raises(MergeError, match="nom_voltage : 1.9; against nom_voltage : 1.8;"):
        merge([(str(first), first.read_text()), (str(second), second.read_text())])
    out = tmp_path / "merged.lib"
    run = command("merge", "-o", out, first, second)
    assert run.returncode != 0
    assert "header differs" in run.stderr
    assert not out.exists()


def test_another_kit_library_is_refused(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dfrtp_1", read_header(kit.liberty_path("ss")), tmp_path)
    with pytest.raises(MergeError, match="header differs"):
        merge([(str(first), first.read_text()), (str(second), second.read_text())])


def test_duplicate_cell_is_refused(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    again = written("dfxtp_4", header, tmp_path, "again.lib")
    with pytest.raises(MergeError, match="cell sky130_fd_sc_hd__dfxtp_4 is also in"):
        merge([(str(first), first.read_text()), (str(again), again.read_text())])
    out = tmp_path / "merged.lib"
    run = command("merge", "-o", out, first, again)
    assert run.returncode != 0
    assert "is also in" in run.stderr
    assert not out.exists()


def test_differing_template_of_one_name_is_refused(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    second = written("dlxtp_1", header, tmp_path)
    text = second.read_text().replace('index_1("1, 2, 3");', 'index_1("1, 2, 4");', 1)
    with pytest.raises(MergeError, match="lu_table_template vio_3_3_1 differs"):
        merge([(str(first), first.read_text()), (str(second), text)])


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("    }\n}\n", "    }\n", 1)[:-2], "does not parse"),
    (lambda text: text[:text.index("    cell (")] + "}\n", "holds no cell"),
    (lambda text: text.replace('    comment : "', '    comment : "x";\n    comment : "', 1), "2 library comment"),
])
def test_garbled_input_is_refused(header, tmp_path, damage, message):
    first = written("dfxtp_4", header, tmp_path)
    with pytest.raises(MergeError, match=message):
        merge([("damaged", damage(first.read_text()))])


# CONFIGURATION

def recorded_as(path, field, value):
    text = path.read_text()
    match = re.search(rf", {field} ([^,;\"]*)", text)
    path.write_text(text[:match.start(1)] + value + text[match.end(1):])
    return match[1]


def both_orders(first, second):
    return [[(str(path), path.read_text()) for path in pair] for pair in ((first, second), (second, first))]


def test_differing_reltol_is_refused(header, tmp_path):
    reference = written("dfrtp_1", header, tmp_path)
    other = written("dfxtp_4", header, tmp_path)
    assert recorded_as(other, "reltol", "0.5") == "0.001"
    for libraries in both_orders(reference, other):
        with pytest.raises(MergeError) as refusal:
            merge(libraries)
        assert str(refusal.value) == f"{other}: reltol 0.5 differs from reltol 0.001 in {reference}"
    out = tmp_path / "merged.lib"
    for inputs in ((reference, other), (other, reference)):
        run = command("merge", "-o", out, *inputs)
        assert run.returncode != 0
        assert "reltol 0.5 differs from reltol 0.001" in run.stderr
        assert not out.exists()
        assert list(tmp_path.glob("merged.lib*")) == []


@pytest.mark.parametrize("field, value", [
    ("config", "extracted_c"),
    ("flavour", "extracted_c"),
    ("criterion", "pass_fail"),
    ("criterion", "pushout 25%"),
    ("method", "trap"),
    ("tstep", "0.001 ns"),
])
def test_differing_configuration_is_refused(header, tmp_path, field, value):
    reference = written("dfrtp_1", header, tmp_path)
    other = written("dfxtp_4", header, tmp_path)
    old = recorded_as(other, field, value)
    assert old != value
    for libraries in both_orders(reference, other):
        with pytest.raises(MergeError) as refusal:
            merge(libraries)
        assert str(refusal.value) == f"{other}: {field} {value} differs from {field} {old} in {reference}"


def test_same_numbers_written_otherwise_merge(header, tmp_path):
    reference = written("dfrtp_1", header, tmp_path)
    other = written("dfxtp_4", header, tmp_path)
    recorded_as(other, "reltol", "1e-3")
    recorded_as(other, "tstep", "5e-3 ns")
    recorded_as(other, "criterion", "pushout 10.0%")
    first, second = [merge(libraries) for libraries in both_orders(reference, other)]
    assert first == second
    assert "reltol 1e-3" in first and "reltol 0.001" in first


@pytest.mark.parametrize("damage, message", [
    (lambda text: re.sub(r", method [^,]*", "", text, count=1), "comment records no method"),
    (lambda text: re.sub(r", (tstep [^,]*)", r", \1, \1", text, count=1), "comment records tstep twice"),
    (lambda text: text.replace(", reltol 0.001,", ", reltol tight,", 1), "comment reltol 'tight' cannot be read"),
    (lambda text: re.sub(r", (tstep [^ ]*) ns", r", \1", text, count=1), "comment tstep '.*' cannot be read"),
    (lambda text: text.replace("criterion pushout 10%", "criterion pushout 10% window", 1), "comment criterion"),
    (lambda text: re.sub(r'comment : "[^"]*"', 'comment : "not a provenance"', text, count=1), "comment records no config"),
])
def test_unreadable_comment_is_refused(header, tmp_path, damage, message):
    reference = written("dfrtp_1", header, tmp_path)
    other = written("dfxtp_4", header, tmp_path)
    other.write_text(damage(other.read_text()))
    for libraries in both_orders(reference, other):
        with pytest.raises(MergeError, match=f"^{re.escape(str(other))}: {message}"):
            merge(libraries)


def test_missing_input_writes_nothing(header, tmp_path):
    first = written("dfxtp_4", header, tmp_path)
    out = tmp_path / "merged.lib"
    run = command("merge", "-o", out, first, tmp_path / "nocell.lib")
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert not out.exists()


# WRITE COMMAND

def stamped_case(cell, folder):
    path = folder / f"{cell}.json"
    path.write_text(json.dumps(stamped(case(cell))))
    return path


def test_write_command_with_kit_report(tmp_path):
    results = case("dfxtp_4")
    report = tmp_path / "kit.json"
    report.write_text(json.dumps(kit_report(results, {"CLK->Q"})))
    out = tmp_path / "lib" / "dfxtp_4.lib"
    points = gate_options(results, tmp_path)[2:]
    run = command("write", "--results", stamped_case("dfxtp_4", tmp_path), "--corner", "tt", "--out", out,
                  "--leave-out-report", report, *points)
    assert run.returncode == 0, run.stderr
    assert (f"{out}: holds the library header and no cell, because sky130_fd_sc_hd__dfxtp_4 is left out: CLK->Q "
            f"miss the kit gate") in run.stdout
    text = out.read_text()
    assert "cell (" not in text and "timing_type" not in text
    assert "nom_voltage" in text
    assert "/* No cell: sky130_fd_sc_hd__dfxtp_4 is left out, because CLK->Q miss a gate." in text

    run = command("write", "--results", stamped_case("dfrtp_1", tmp_path), "--corner", "tt",
                  "--out", tmp_path / "dfrtp_1.lib", *gate_options(case("dfrtp_1"), tmp_path))
    assert run.returncode == 0, run.stderr
    assert f"{tmp_path / 'dfrtp_1.lib'}: sky130_fd_sc_hd__dfrtp_1 written" in run.stdout
    assert 'when : "RESET_B"' in (tmp_path / "dfrtp_1.lib").read_text()


def test_write_command_refuses_a_kit_report_changed_after_the_gate(tmp_path):
    report = kit_report(case("dfxtp_4"), {"CLK->Q"})
    report["groups"] = [dict(group, **{"pass": True}) for group in report["groups"]]
    path = tmp_path / "kit.json"
    path.write_text(json.dumps(report))
    out = tmp_path / "dfxtp_4.lib"
    out.write_text("library (earlier) {\n}\n")
    run = command("write", "--results", stamped_case("dfxtp_4", tmp_path), "--corner", "tt", "--out", out,
                  "--leave-out-report", path, *gate_options(case("dfxtp_4"), tmp_path)[2:])
    assert run.returncode != 0
    assert f"{path}: {REPORT_DIGEST} " in run.stderr and "changed after the kit gate wrote it" in run.stderr
    assert not out.exists()


REPORTS = ["--leave-out-report", "{kit}", "--points-report", "{points}"]


@pytest.mark.parametrize("arguments, message", [
    (["--results", "{missing}", "--corner", "tt", *REPORTS], "no such file"),
    (["--results", "{garbled}", "--corner", "tt", *REPORTS], "not JSON"),
    (["--results", "{stamped}", "--corner", "ss", *REPORTS], "corner tt, not ss"),
    (["--results", "{stamped}", "--corner", "tt", "--leave-out-report", "{garbled}", "--points-report", "{points}"],
     "not JSON"),
    (["--results", "{stamped}", "--corner", "tt", "--leave-out-report", "{partial}", "--points-report", "{points}"],
     "no verdict"),
    (["--results", "{stamped}", "--corner", "tt", "--leave-out-report", "{kit}", "--points-report", "{missing}"],
     "no such file"),
    (["--results", "{broken}", "--corner", "tt", *REPORTS], "not a finite number"),
    (["--results", "{delay_only}", "--corner", "tt", *REPORTS], "a partial run without capacitance, constraint tables"),
    (["--results", "{untold}", "--corner", "tt", *REPORTS], "records no list of tables"),
    (["--results", "{stamped}", "--corner", "tt"], "no --leave-out-report and no --points-report; a library is "
                                                   "written only from the kit gate and unseen-point gate reports"),
    (["--results", "{stamped}", "--corner", "tt", "--leave-out-report", "{kit}"], "no --points-report; a library"),
    (["--results", "{stamped}", "--corner", "tt", "--points-report", "{points}"], "no --leave-out-report; a library"),
    (["--results", "{undescribed}", "--corner", "tt", *REPORTS], "records no cell description"),
])
def test_write_command_refuses_bad_input(tmp_path, arguments, message):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "sky130_fd_sc_hd__dfxtp_4", ')
    results = case("dfxtp_4")
    partial = tmp_path / "partial.json"
    report = kit_report(results, set(), change=lambda report: report["groups"].pop())
    partial.write_text(json.dumps(report))
    results["arcs"][2]["tables"]["cell_fall"]["values"][3][3] = None
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(stamped(results)))
    delay_only = tmp_path / "delay_only.json"
    results = case("dfxtp_4")
    results["arcs"] = [arc for arc in results["arcs"] if arc["timing_type"] == "rising_edge"]
    delay_only.write_text(json.dumps(stamped(dict(results, tables=["delay"]))))
    untold = tmp_path / "untold.json"
    del results["tables"]
    untold.write_text(json.dumps(stamped(results)))
    undescribed = tmp_path / "undescribed.json"
    results = case("dfxtp_4")
    del results["description"]
    undescribed.write_text(json.dumps(stamped(results)))
    names = {"missing": tmp_path / "nocell.json", "garbled": garbled, "partial": partial, "broken": broken,
             "delay_only": delay_only, "untold": untold, "undescribed": undescribed,
             "stamped": stamped_case("dfxtp_4", tmp_path)}

    # Reports judge the results the command is given, so that each refusal comes from the input under test
    chosen = names[arguments[1].strip("{}")] if arguments[1].strip("{}") in names else names["stamped"]
    judged = json.loads(chosen.read_text()) if chosen.is_file() and chosen != garbled else case("dfxtp_4")
    kit, points = gate_options(judged, tmp_path)[1::2]
    names.update(kit=kit, points=points)
    out = tmp_path / "out.lib"
    run = command("write", *[argument.format(**names) for argument in arguments], "--out", out)
    assert run.returncode != 0
    assert message in run.stderr
    assert not out.exists()
    assert list(tmp_path.glob("out.lib*")) == []
