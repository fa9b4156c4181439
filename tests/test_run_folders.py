import json
import shutil

import pytest

from vetch.characterise import characterise
from vetch.liberty.reader import read_header
from vetch.liberty.formatting import WriterError
from vetch.liberty.writer import write_cell
from vetch import kit
from vetch.spec import ROOT, cell_description

CELL = "sky130_fd_sc_hd__dfxtp_4"


@pytest.mark.flow
def test_partial_run_keeps_one_folder_a_worker_slot_and_is_refused_by_the_writer(tmp_path):
    configs = tmp_path / "configs"
    configs.mkdir()
    shutil.copy(ROOT / "spec" / "configs" / "baseline.toml", configs / "slots.toml")
    run_folder = ROOT / "build" / "run" / "slots" / "pushout" / "dfxtp_4"
    stale = run_folder / "worker-12345"
    stale.mkdir(parents=True, exist_ok=True)
    (stale / "testbench.sp").write_text("* left by an earlier run\n")

    # TWO PARTIAL RUNS ON TWO WORKERS
    for number in range(2):
        results, out = characterise(CELL, "slots", "pushout", workers=2, out=tmp_path / f"run{number}.json",
                                    tables=["capacitance"], config_folder=configs)
        assert sorted(path.name for path in run_folder.iterdir()) == ["worker-0", "worker-1"]
    assert results["tables"] == ["capacitance"]
    assert results["inputs"]["tables"] == "capacitance"
    assert json.loads(out.read_text())["tables"] == ["capacitance"]

    # THE WRITER REFUSES IT
    header = read_header(kit.liberty_path("tt"))
    with pytest.raises(WriterError, match="a partial run without constraint, delay tables"):
        write_cell(results, cell_description(CELL), header)
    shutil.rmtree(ROOT / "build" / "run" / "slots")
