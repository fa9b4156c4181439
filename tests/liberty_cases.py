import json
import os
import subprocess
import sys
from pathlib import Path

from vetch import spec
from vetch.liberty.writer import write_cell
from vetch.results import DIGEST, measured_digest

CASES = Path(__file__).parent / "cases" / "liberty"


def stamped(results):
    return dict(results, **{DIGEST: measured_digest(results)})


def case(cell="dfxtp_4", **inputs):
    """The results of a case cell as its file holds them, unstamped, with `inputs` updated in results["inputs"]."""
    results = json.loads((CASES / f"{cell}.json").read_text())
    results["inputs"].update(inputs)
    return results


def described(cell, **inputs):
    """The stamped results of a case cell and its description, from CASES when a description stands there and
    from spec/cells otherwise (dfxtp_4, dlclkp_2)."""
    results = stamped(case(cell, **inputs))
    return results, spec.cell_description(results["cell"], CASES if (CASES / f"{cell}.toml").is_file() else None)


def written(cell, header, folder, name=None, **inputs):
    """The Liberty file of a case cell, written into `folder` as `name`, or as the cell's own name."""
    results, description = described(cell, **inputs)
    path = folder / (name or f"{cell}.lib")
    path.write_text(write_cell(results, description, header))
    return path


def command(*arguments):
    """`python -m vetch.liberty` with the arguments, run in the project folder."""
    environment = dict(os.environ, PYTHONPATH=str(spec.ROOT))
    return subprocess.run([sys.executable, "-m", "vetch.liberty", *map(str, arguments)], cwd=spec.ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
