import shutil

import pytest

from vetch.characterise import characterise
from vetch.kit import KitError
from vetch.spec import ROOT, SpecError

CELL = "sky130_fd_sc_hd__dfxtp_4"


@pytest.fixture
def folders(tmp_path):
    configs, cells = tmp_path / "configs", tmp_path / "cells"
    configs.mkdir()
    cells.mkdir()
    shutil.copy(ROOT / "spec" / "configs" / "baseline.toml", configs)
    shutil.copy(ROOT / "spec" / "cells" / "dfxtp_4.toml", cells)
    shutil.copy(ROOT / "spec" / "bench.toml", tmp_path / "bench.toml")
    return tmp_path


def run(folders, config="baseline"):
    out = folders / "out.json"
    arguments = dict(spec_path=folders / "bench.toml", out=out, config_folder=folders / "configs",
                     cells_folder=folders / "cells")
    return out, lambda: characterise(CELL, config, "pushout", workers=1, **arguments)


def test_missing_netlist_fails_and_writes_nothing(folders):
    (folders / "configs" / "baseline.toml").write_text(
        (ROOT / "spec" / "configs" / "baseline.toml").read_text()
        + f'netlists = {{ "{CELL}" = "tests/cases/no_such_netlist.spice" }}\n')
    out, call = run(folders)
    with pytest.raises(KitError, match="no such netlist"):
        call()
    assert not out.exists()


def test_garbled_netlist_fails(folders, tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.include evil.sp\n.ends\n")
    (folders / "configs" / "baseline.toml").write_text(
        (ROOT / "spec" / "configs" / "baseline.toml").read_text() + f'netlists = {{ "{CELL}" = "{netlist}" }}\n')
    out, call = run(folders)
    with pytest.raises(KitError, match="control line"):
        call()
    assert not out.exists()


def test_garbled_spec_entry_fails(folders):
    (folders / "configs" / "baseline.toml").write_text('corner = "tt"\nflavour = "plain"\nmethod = "euler"\nreltol = 1e-3\ntstep_ns = 0.005\n')
    out, call = run(folders)
    with pytest.raises(SpecError, match="trap or gear"):
        call()
    assert not out.exists()


def test_unknown_corner_fails(folders):
    (folders / "configs" / "baseline.toml").write_text('corner = "nokit"\nflavour = "plain"\nmethod = "gear"\nreltol = 1e-3\ntstep_ns = 0.005\n')
    out, call = run(folders)
    with pytest.raises(SpecError, match="corner nokit"):
        call()
    assert not out.exists()


def test_missing_liberty_header_fails(folders):
    spec = (folders / "bench.toml").read_text().replace('liberty = "tt_025C_1v80"', 'liberty = "nokit_025C_1v80"')
    (folders / "bench.toml").write_text(spec)
    out, call = run(folders)
    with pytest.raises(KitError, match="no such Liberty file"):
        call()
    assert not out.exists()


def test_description_ports_must_match_the_netlist(folders):
    path = folders / "cells" / "dfxtp_4.toml"
    path.write_text(path.read_text().replace('ports = ["CLK", "D", "VGND"', 'ports = ["D", "CLK", "VGND"'))
    out, call = run(folders)
    with pytest.raises(SpecError, match="kit ports"):
        call()
    assert not out.exists()


def test_missing_kit_lef_fails_before_simulating(folders):
    spec = (folders / "bench.toml").read_text()
    lines = [line for line in spec.splitlines() if line.startswith("lef =")]
    assert len(lines) == 1
    (folders / "bench.toml").write_text(spec.replace(lines[0], 'lef = "nokit/lef/nokit.lef"'))
    out, call = run(folders)
    with pytest.raises(KitError, match="no such LEF file"):
        call()
    assert not out.exists()
