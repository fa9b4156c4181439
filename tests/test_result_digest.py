import copy
import hashlib
import json
import os
import shutil
import subprocess
import sys

import pytest

from liberty_cases import case, gate_options, stamped
from vetch import kit_gate
from vetch.characterise import characterise
from vetch.results import DIGEST, AlteredResults, check_measured, measured_digest
from vetch.spec import ROOT

CELL = "sky130_fd_sc_hd__dfxtp_4"


def saved(results, path):
    path.write_text(json.dumps(results, indent=1))
    return path


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT, env=dict(os.environ),
                          capture_output=True, text=True, timeout=60)


# ALTERATIONS OF A STAMPED RESULT

def setup_value(results, value):
    results["arcs"][0]["tables"]["rise_constraint"]["values"][1][1] = value


def scaled_cell_rise(results):
    row = results["arcs"][2]["tables"]["cell_rise"]["values"][3]
    row[3] *= 1.5


ALTERATIONS = [
    pytest.param(lambda results: setup_value(results, -500e-12), id="setup to -500 ps"),
    pytest.param(scaled_cell_rise, id="cell_rise times 1.5"),
    pytest.param(lambda results: setup_value(results, results["arcs"][0]["tables"]["rise_constraint"]["values"][1][1]
                                             * (1 + 2 ** -52)), id="setup by one unit in the last place"),
    pytest.param(lambda results: results["pins"]["CLK"].__setitem__("capacitance", 2.0e-15), id="pin capacitance"),
    pytest.param(lambda results: results.__setitem__("area", 24.0), id="area"),
    pytest.param(lambda results: results["inputs"].__setitem__("models", "0" * 64), id="recorded input"),
    pytest.param(lambda results: results["trials"].__setitem__("cached", results["trials"]["cached"] + 1),
                 id="trial count"),
    pytest.param(lambda results: results.pop("trials"), id="field removed"),
    pytest.param(lambda results: results.__setitem__("note", "checked by hand"), id="field added"),
]


def test_digest_is_sha256_of_canonical_json():
    results = case()
    text = json.dumps(results, sort_keys=True, separators=(",", ":"), ensure_ascii=True)
    assert measured_digest(results) == hashlib.sha256(text.encode()).hexdigest()
    assert measured_digest(stamped(results)) == measured_digest(results)


def test_digest_does_not_depend_on_key_order_or_layout(tmp_path):
    results = stamped(case())
    reordered = dict(reversed(list(results.items())))
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(reordered, separators=(",", ":")))
    assert check_measured(json.loads(path.read_text()), path) == reordered


@pytest.mark.parametrize("alter", ALTERATIONS)
def test_any_changed_field_is_refused(alter):
    results = copy.deepcopy(stamped(case()))
    alter(results)
    with pytest.raises(AlteredResults, match=f"^build/results/cell.json: {DIGEST} {results[DIGEST]} is not the "
                                             f"digest of the file's values"):
        check_measured(results, "build/results/cell.json")


def test_result_without_digest_is_refused():
    with pytest.raises(AlteredResults, match=f"^cell.json: records no {DIGEST}"):
        check_measured(case(), "cell.json")
    with pytest.raises(AlteredResults, match="^cell.json: not a result"):
        check_measured([case()], "cell.json")


# KIT GATE

@pytest.mark.parametrize("alter", ALTERATIONS[:2])
def test_kit_gate_refuses_an_altered_result(tmp_path, alter):
    results = copy.deepcopy(stamped(case()))
    alter(results)
    path = saved(results, tmp_path / f"{CELL}.json")
    with pytest.raises(kit_gate.KitGateError, match=f"^{path}: {DIGEST} .* is not the digest of the file's values"):
        kit_gate.kit_load_results(path)

    out = tmp_path / f"{CELL}.kit.json"
    out.write_text("{}")
    gate = run("vetch.verify", "kit", "--results", path, "--out", out)
    assert gate.returncode == 1
    assert f"{path}: {DIGEST}" in gate.stderr
    assert not out.exists() and not out.with_suffix(".md").exists()


def test_kit_gate_refuses_a_result_without_digest(tmp_path):
    path = saved(case(), tmp_path / f"{CELL}.json")
    with pytest.raises(kit_gate.KitGateError, match=f"^{path}: records no {DIGEST}"):
        kit_gate.kit_load_results(path)
    gate = run("vetch.verify", "kit", "--results", path, "--out", tmp_path / f"{CELL}.kit.json")
    assert gate.returncode == 1
    assert f"{path}: records no {DIGEST}" in gate.stderr


def kit_tables_result():
    """A stamped result of dfxtp_4 whose tables are the kit's own, so the gate passes it."""
    groups = kit_gate.kit_groups(CELL, "tt")
    arcs = []
    for pin, timing_type, group in (("Q", "rising_edge", "CLK->Q"), ("D", "setup_rising", "D:setup_rising"),
                                    ("D", "hold_rising", "D:hold_rising")):
        arcs.append({"pin": pin, "related_pin": "CLK", "timing_type": timing_type, "when": None, "group": group,
                     "tables": groups[(pin, "CLK", timing_type, None)]})
    results = case()
    return stamped(dict(results, arcs=json.loads(json.dumps(arcs))))


def test_kit_gate_passes_an_untouched_result(tmp_path):
    path = saved(kit_tables_result(), tmp_path / f"{CELL}.json")
    assert kit_gate.kit_load_results(path)["cell"] == CELL
    out = tmp_path / f"{CELL}.kit.json"
    gate = run("vetch.verify", "kit", "--results", path, "--out", out)
    assert gate.returncode == 0, gate.stderr
    assert "CLK->Q: median 0.0%" in gate.stdout
    assert json.loads(out.read_text())["cell"] == CELL


# WRITER

def test_writer_refuses_an_altered_result_and_leaves_no_library(tmp_path):
    out = tmp_path / "dfxtp_4.lib"
    good = saved(stamped(case()), tmp_path / "good.json")
    reports = gate_options(case(), tmp_path)
    write = run("vetch.liberty", "write", "--results", good, "--corner", "tt", "--out", out, *reports)
    assert write.returncode == 0, write.stderr
    assert out.is_file()

    for alter in ALTERATIONS[:2]:
        results = copy.deepcopy(stamped(case()))
        alter.values[0](results)
        path = saved(results, tmp_path / "altered.json")
        write = run("vetch.liberty", "write", "--results", path, "--corner", "tt", "--out", out, *reports)
        assert write.returncode == 1
        assert f"{path}: {DIGEST} {results[DIGEST]} is not the digest of the file's values" in write.stderr
        assert not out.exists()
        assert list(tmp_path.glob("dfxtp_4.lib*")) == []
        shutil.copy(good, path)


def test_writer_refuses_a_result_without_digest(tmp_path):
    path = saved(case(), tmp_path / "unstamped.json")
    out = tmp_path / "dfxtp_4.lib"
    out.write_text("library (earlier) {\n}\n")
    write = run("vetch.liberty", "write", "--results", path, "--corner", "tt", "--out", out,
                *gate_options(case(), tmp_path))
    assert write.returncode == 1
    assert f"{path}: records no {DIGEST}" in write.stderr
    assert not out.exists()


def test_writer_records_the_digests(tmp_path):
    results = stamped(case())
    out = tmp_path / "dfxtp_4.lib"
    write = run("vetch.liberty", "write", "--results", saved(results, tmp_path / "cell.json"), "--corner", "tt",
                "--out", out, *gate_options(results, tmp_path))
    assert write.returncode == 0, write.stderr
    assert f", {DIGEST} {results[DIGEST]}, cell_group_sha256 " in out.read_text()


# RUN

@pytest.mark.flow
def test_run_stamps_its_result(tmp_path):
    configs = tmp_path / "configs"
    configs.mkdir()
    shutil.copy(ROOT / "spec" / "configs" / "baseline.toml", configs / "stamped.toml")
    out = tmp_path / "results" / f"{CELL}.json"
    try:
        results, written = characterise(CELL, "stamped", "pushout", workers=2, out=out, tables=["capacitance"],
                                        config_folder=configs)
    finally:
        shutil.rmtree(ROOT / "build" / "run" / "stamped", ignore_errors=True)
    assert written == out
    on_disk = json.loads(out.read_text())
    assert check_measured(on_disk, out)[DIGEST] == results[DIGEST]
    assert list(out.parent.glob("*.tmp")) == []
