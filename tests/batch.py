import os
import re
import shutil
import subprocess
from pathlib import Path


def deck(testbench, parameters, tran, measures):
    """A worker's testbench with a trial's values as .param lines and a .control block of measures."""
    lines = [line for line in testbench.splitlines()
             if not line.lower().startswith(".param") and line.strip().lower() != ".end"]
    lines += [f".param {name}={value:.12e}" for name, value in parameters.items()]
    lines += [".control", tran, *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, worker_folder, parameters, tran, measures, names):
    """Run the trial through `ngspice -b` in a folder of its own; return each named measure, or None where it failed."""
    folder, worker_folder = Path(folder), Path(worker_folder)
    folder.mkdir(parents=True)
    shutil.copy(worker_folder / "cell.sp", folder / "cell.sp")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "batch.sp").write_text(deck((worker_folder / "testbench.sp").read_text(), parameters, tran, measures))
    result = subprocess.run(["ngspice", "-b", "batch.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        found[name] = float(match[1]) if match else None
    return found
