import os
import re
import shutil
import subprocess
from pathlib import Path

from vetch.spec import cell_description
from vetch.testbench import trial_deck, vector_list
from vetch.worker import SESSION_SETTINGS


def saved_vectors(testbench):
    """The worker's vector list, from the cell that the testbench instantiates."""
    cell = re.search(r"^xdut .* (\S+)$", testbench, re.M)[1]
    return vector_list(cell_description(cell))


def run(folder, worker_folder, parameters, tran, measures, names):
    """Run the trial through `ngspice -b` in a folder of its own; return each named measure, or None where it failed."""
    folder, worker_folder = Path(folder), Path(worker_folder)
    folder.mkdir(parents=True)
    shutil.copy(worker_folder / "cell.sp", folder / "cell.sp")
    (folder / ".spiceinit").write_text("".join(f"{setting}\n" for setting in SESSION_SETTINGS))
    testbench = (worker_folder / "testbench.sp").read_text()
    deck = trial_deck(testbench, parameters, tran, saved_vectors(testbench), measures, name="batch")
    (folder / "batch.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "batch.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        found[name] = float(match[1]) if match else None
    return found
