import json

import pytest

from vetch import characterise as characterise_module
from vetch.characterise import PACKAGE, fingerprint_of, reusable, run_modules, write_result
from vetch.kit import KitError
from vetch.plan import plan_cell
from vetch.settings import netlist_override, prepare
from vetch.spec import SpecError, configuration, pdk_root

CELL = "sky130_fd_sc_hd__dfxtp_4"
ROOT_PDK = pdk_root()


def write_config(folders, name, text):
    (folders / "configs" / f"{name}.toml").write_text(text)


def prepared(folders, config="baseline", cell=CELL):
    return prepare(cell, config, "pushout", spec_path=folders / "bench.toml", config_folder=folders / "configs",
                   cells_folder=folders / "cells")


def fingerprint(folders, config="baseline", comparison_only=False):
    run = prepared(folders, config)
    return fingerprint_of(run, plan_cell(run, None, None, comparison_only), "ngspice-test")[1]


# BASED_ON, CELL TSTEPS AND KEYS

def test_a_configuration_takes_the_keys_of_its_base_under_its_own(folders):
    write_config(folders, "longer", 'based_on = "baseline"\nreltol = 1e-4\n')
    config = configuration("longer", folders / "configs")
    assert (config["corner"], config["flavour"], config["method"], config["reltol"]) == ("tt", "plain", "gear", 1e-4)
    assert config["paths"] == [str(folders / "configs" / "baseline.toml"), str(folders / "configs" / "longer.toml")]


def test_a_loop_of_bases_is_refused(folders):
    write_config(folders, "one", 'based_on = "two"\n')
    write_config(folders, "two", 'based_on = "one"\n')
    with pytest.raises(SpecError, match="based_on forms a loop through one -> two -> one"):
        configuration("one", folders / "configs")


def test_a_missing_base_is_refused(folders):
    write_config(folders, "orphan", 'based_on = "nokit"\n')
    with pytest.raises(SpecError, match="nokit.toml"):
        configuration("orphan", folders / "configs")


def test_an_unknown_key_is_refused(folders):
    write_config(folders, "typo", 'based_on = "baseline"\ntstep = 0.001\n')
    with pytest.raises(SpecError, match="unknown keys tstep"):
        configuration("typo", folders / "configs")


def test_a_cell_tstep_applies_to_its_cell_alone(folders):
    write_config(folders, "fine", 'based_on = "baseline"\ncell_tstep_ns = { sky130_fd_sc_hd__dlxtn_1 = 0.0025 }\n')
    assert configuration("fine", folders / "configs", cell="sky130_fd_sc_hd__dlxtn_1")["tstep_ns"] == 0.0025
    assert configuration("fine", folders / "configs", cell=CELL)["tstep_ns"] == 0.005


@pytest.mark.parametrize("table, message", [
    ("{ sky130_fd_sc_hd__nokit = 0.0025 }", "names sky130_fd_sc_hd__nokit, which spec/cells does not describe"),
    ("{ sky130_fd_sc_hd__dlxtn_1 = 0.0 }", "is not a table of cells and positive tsteps"),
    ("{ sky130_fd_sc_hd__dlxtn_1 = -0.0025 }", "is not a table of cells and positive tsteps"),
    ('{ sky130_fd_sc_hd__dlxtn_1 = "0.0025" }', "is not a table of cells and positive tsteps"),
    ("0.0025", "is not a table of cells and positive tsteps"),
])
def test_a_garbled_cell_tstep_is_refused(folders, table, message):
    write_config(folders, "fine", f'based_on = "baseline"\ncell_tstep_ns = {table}\n')
    with pytest.raises(SpecError, match=message):
        configuration("fine", folders / "configs")


def test_the_committed_baseline_runs_three_cells_at_half_the_tstep():
    for cell in ("dlxtn_1", "dlclkp_2", "edfxtp_1"):
        assert configuration("baseline", cell=f"sky130_fd_sc_hd__{cell}")["tstep_ns"] == 0.0025
    for cell in ("dfxtp_4", "dfrtp_1", "sdfxbp_1"):
        assert configuration("baseline", cell=f"sky130_fd_sc_hd__{cell}")["tstep_ns"] == 0.005


def test_the_long_master_case_is_the_baseline_with_dfxtp_4_replaced():
    baseline, case = configuration("baseline"), configuration("long_master")
    differing = {key for key in set(baseline) | set(case) if baseline.get(key) != case.get(key)}
    assert differing == {"name", "path", "paths", "netlist_cells"}
    assert case["netlist_cells"] == {CELL: "tests/cases/drift/sky130_fd_sc_hd__dfxtp_4_long_master.spice"}


def test_a_new_tstep_over_a_base_with_cell_tsteps_is_refused(folders):
    write_config(folders, "fine", 'corner = "tt"\nflavour = "plain"\nmethod = "gear"\nreltol = 1e-3\ntstep_ns = 0.005\n'
                                  'cell_tstep_ns = { sky130_fd_sc_hd__dlxtn_1 = 0.0025 }\n')
    write_config(folders, "coarse", 'based_on = "fine"\ntstep_ns = 0.01\n')
    with pytest.raises(SpecError, match=r"coarse.toml: sets tstep_ns = 0.01 and would keep cell_tstep_ns = .* of "
                                        r"fine; set cell_tstep_ns too"):
        configuration("coarse", folders / "configs")
    write_config(folders, "coarse", 'based_on = "fine"\ntstep_ns = 0.01\ncell_tstep_ns = {}\n')
    assert configuration("coarse", folders / "configs", cell="sky130_fd_sc_hd__dlxtn_1")["tstep_ns"] == 0.01


def test_a_table_of_netlists_over_a_pattern_keeps_the_pattern_for_the_other_cells(folders):
    write_config(folders, "extracted", 'based_on = "baseline"\nnetlists = "build/extracted/{cell}.spice"\n')
    write_config(folders, "one", 'based_on = "extracted"\nnetlists = { sky130_fd_sc_hd__dfxtp_4 = "tests/cases/x.spice" }\n')
    write_config(folders, "two", 'based_on = "one"\nnetlists = { sky130_fd_sc_hd__dlxtn_1 = "tests/cases/y.spice" }\n')
    config = configuration("two", folders / "configs")
    assert netlist_override(config, CELL) == "tests/cases/x.spice"
    assert netlist_override(config, "sky130_fd_sc_hd__dlxtn_1") == "tests/cases/y.spice"
    assert netlist_override(config, "sky130_fd_sc_hd__dfrtp_1") == "build/extracted/sky130_fd_sc_hd__dfrtp_1.spice"
    assert netlist_override(configuration("baseline", folders / "configs"), CELL) is None


@pytest.mark.parametrize("value", ["3", "[1, 2]", "{ sky130_fd_sc_hd__dfxtp_4 = 3 }"])
def test_a_garbled_netlist_setting_is_refused(folders, value):
    write_config(folders, "bad", f'based_on = "baseline"\nnetlists = {value}\n')
    with pytest.raises(SpecError, match="netlist"):
        configuration("bad", folders / "configs")


# MODEL LIBRARY OF A CONFIGURATION

@pytest.mark.parametrize("value", ['"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"', '"../models.lib"', '""',
                                   "3"])
def test_a_model_library_outside_the_pdk_root_is_refused(folders, value):
    write_config(folders, "models", f'based_on = "baseline"\nmodels = {value}\n')
    with pytest.raises(SpecError, match="is not a path under the PDK root"):
        configuration("models", folders / "configs")


def test_a_model_library_that_does_not_exist_is_named_with_its_configuration(folders):
    write_config(folders, "models", 'based_on = "baseline"\nmodels = "sky130A/libs.tech/nokit/sky130.lib.spice"\n')
    with pytest.raises(KitError, match=r"models.toml: models names .*nokit/sky130.lib.spice, and there is no such"):
        prepared(folders, "models")


def test_the_named_model_library_is_the_one_the_run_loads(folders):
    write_config(folders, "discrete", 'based_on = "baseline"\nmodels = "sky130A/libs.tech/ngspice/sky130.lib.spice"\n')
    assert prepared(folders, "discrete")["models"].endswith("sky130A/libs.tech/ngspice/sky130.lib.spice")
    assert prepared(folders)["models"].endswith("sky130A/libs.tech/combined/sky130.lib.spice")
    assert fingerprint(folders, "discrete") != fingerprint(folders)


def test_a_change_in_a_file_that_the_model_library_reads_changes_the_fingerprint(folders, tmp_path, monkeypatch):
    """The model hash follows every file the library reads, not the library's own file alone."""
    root = tmp_path / "pdk"
    (root / "lib").mkdir(parents=True)
    (root / "sky130A").mkdir()
    (root / "sky130A" / "libs.ref").symlink_to(ROOT_PDK / "sky130A" / "libs.ref")
    (root / "lib" / "top.lib").write_text(".lib tt\n.include \"devices.spice\"\n.endl tt\n")
    (root / "lib" / "devices.spice").write_text("* devices\n.param one=1\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    write_config(folders, "small", 'based_on = "baseline"\nmodels = "lib/top.lib"\n')
    before = fingerprint(folders, "small")
    (root / "lib" / "devices.spice").write_text("* devices\n.param one=2\n")
    assert fingerprint(folders, "small") != before


# FINGERPRINT OF A COMPARISON-ONLY RUN

def test_a_comparison_only_run_has_a_fingerprint_of_its_own(folders):
    assert fingerprint(folders, comparison_only=True) != fingerprint(folders)


def test_a_base_file_is_part_of_the_fingerprint(folders):
    write_config(folders, "child", 'based_on = "baseline"\n')
    before = fingerprint(folders, "child")
    with open(folders / "configs" / "baseline.toml", "a") as handle:
        handle.write("# changed\n")
    assert fingerprint(folders, "child") != before


# REUSE OF A RESULT

def written(folders, tmp_path, fingerprint_text):
    out = tmp_path / "kept.json"
    write_result({"cell": CELL, "fingerprint": fingerprint_text}, out)
    return out


def reused(folders, out, monkeypatch):
    monkeypatch.setattr(characterise_module, "ngspice_version", lambda: "ngspice-test")
    return reusable(out, CELL, "baseline", "pushout", folders / "bench.toml", None, folders / "configs",
                    folders / "cells", None, False)


def test_a_result_with_the_present_fingerprint_is_reused(folders, tmp_path, monkeypatch):
    out = written(folders, tmp_path, fingerprint(folders))
    assert reused(folders, out, monkeypatch)["reused"] is True


def test_a_stale_result_is_not_reused(folders, tmp_path, monkeypatch):
    out = written(folders, tmp_path, "0" * 64)
    assert reused(folders, out, monkeypatch) is None


@pytest.mark.parametrize("damage", ["garbled", "edited", "missing"])
def test_a_damaged_or_missing_result_is_not_reused(folders, tmp_path, monkeypatch, damage):
    out = written(folders, tmp_path, fingerprint(folders))
    if damage == "garbled":
        out.write_text(out.read_text()[:-20])
    elif damage == "edited":
        out.write_text(json.dumps(dict(json.loads(out.read_text()), cell="sky130_fd_sc_hd__dlxtn_1")))
    else:
        out.unlink()
    assert reused(folders, out, monkeypatch) is None


# MODULES OF A RUN

def test_the_source_digest_covers_the_modules_a_run_imports_and_no_reader_of_results():
    names = {str(path.relative_to(PACKAGE)) for path in run_modules()}
    assert {"characterise.py", "worker.py", "plan.py", "tables.py", "spec.py", "testbench/flip_flop.py",
            "liberty/reader.py"} <= names
    assert not names & {"compare.py", "noise.py", "pending.py", "points.py", "kit_gate.py", "verify.py",
                        "liberty/writer.py", "liberty/merge.py", "liberty/header.py"}


def test_the_drift_thresholds_are_not_part_of_the_fingerprint_and_the_rest_of_the_spec_is(folders):
    before = fingerprint(folders)
    text = (folders / "bench.toml").read_text()
    (folders / "bench.toml").write_text(text.replace("setup_ps = 3.0", "setup_ps = 4.0"))
    assert fingerprint(folders) == before
    (folders / "bench.toml").write_text(text.replace("relaxed_ns = 1.0", "relaxed_ns = 1.5"))
    assert fingerprint(folders) != before


# A CORNER'S OWN INITIALISING PULSE

@pytest.mark.parametrize("value", ["0.0", "-1.0", '"1.0"', "nan"])
def test_a_corner_settle_time_that_is_not_positive_is_refused(folders, value):
    text = (folders / "bench.toml").read_text()
    assert text.count("settle_ns = 1.0 ") == 1
    (folders / "bench.toml").write_text(text.replace("settle_ns = 1.0 ", f"settle_ns = {value} "))
    with pytest.raises(SpecError, match=r"\[corners.ss\] settle_ns = .* is not a positive number"):
        prepared(folders)


def test_the_initialising_pulse_is_the_corner_s_own_where_it_sets_one():
    from vetch.spec import bench
    from vetch.testbench.layout import Layout
    spec = bench()
    description = {"name": CELL, "clock": "CLK", "outputs": ["Q"]}
    thresholds = {"slew_lower_rise": 20.0, "slew_upper_rise": 80.0, "slew_lower_fall": 20.0, "slew_upper_fall": 80.0,
                  "slew_derate": 1.0}
    settle = {corner: Layout(description, dict(spec["corners"][corner], name=corner), spec, thresholds).settle
              for corner in ("tt", "ss")}
    assert settle == {"tt": pytest.approx(0.4e-9), "ss": pytest.approx(1.0e-9)}
