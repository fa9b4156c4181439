import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

from vetch import spec
from vetch.kit_gate import REPORT_DIGEST
from vetch.liberty.writer import write_cell
from vetch.results import DIGEST, measured_digest

CASES = Path(__file__).parent / "cases" / "liberty"


def stamped(results):
    return dict(results, **{DIGEST: measured_digest(results)})


def description_path(cell):
    """The description of a case cell: in CASES where one stands there, in spec/cells otherwise."""
    path = CASES / f"{cell}.toml"
    return path if path.is_file() else spec.ROOT / "spec" / "cells" / f"{cell}.toml"


def case(cell="dfxtp_4", **inputs):
    """The results of a case cell as its file holds them, unstamped, with the description that the writer reads
    recorded as a run records it, and `inputs` updated in results["inputs"]."""
    results = record_description(json.loads((CASES / f"{cell}.json").read_text()), cell)
    results["inputs"].update(inputs)
    return results


def record_description(results, cell=None):
    """The results with the description of the case cell (by default the one the results name) recorded as a
    run records it, and its hash in the inputs."""
    path = description_path(cell or spec.short_name(results["cell"]))
    text = path.read_bytes().decode()
    results["description"] = {"path": str(path.relative_to(spec.ROOT)), "text": text}
    results["inputs"] = dict(results.get("inputs") or {}, cell=hashlib.sha256(text.encode()).hexdigest())
    return results


def described(cell, **inputs):
    """The stamped results of a case cell and its description, from CASES when a description stands there and
    from spec/cells otherwise (dfxtp_4, dlclkp_2)."""
    results = stamped(case(cell, **inputs))
    return results, spec.cell_description(results["cell"], description_path(cell).parent)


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


# GATE REPORTS

def kit_report(results, failing=(), change=None):
    """A kit report on the stamped results as the kit gate writes it, a miss in each group named in `failing`."""
    groups = sorted({arc["group"] for arc in results["arcs"]})
    report = {"cell": results["cell"], "corner": results["corner"], "results_sha256": stamped(results)[DIGEST],
              "groups": [{"group": group, "pass": group not in failing, "median_pct": 30.7} for group in groups]}
    if change:
        change(report)
    return dict(report, **{REPORT_DIGEST: measured_digest(report, REPORT_DIGEST)})


def points_report(results, failing=(), change=None):
    """A points report on the stamped results as the unseen-point gate writes it, a miss in each (group, table)
    named in `failing`."""
    picoseconds = 1e-12
    entries = []
    for arc in results["arcs"]:
        kind = spec.timing_kind(arc["timing_type"])
        for name in arc["tables"]:
            missed = (arc["group"], name) in failing
            worst = {"index_1": 0.17e-9, "index_2": 0.17e-9, "direct": 50 * picoseconds,
                     "interpolated": 56 * picoseconds, "error": (6.2 if missed else 1.0) * picoseconds,
                     "bound": 5 * picoseconds, "pass": not missed}
            entries.append({"group": arc["group"], "table": name, "kind": kind, "points": 4, "misses": int(missed),
                            "pass": not missed, "worst": worst, "tests": [worst]})
    report = {"gate": "points", "cell": results["cell"], "corner": results["corner"], "config": results["config"],
              "criterion": results["criterion"], "tables": entries, "results_sha256": stamped(results)[DIGEST]}
    if change:
        change(report)
    return dict(report, **{REPORT_DIGEST: measured_digest(report, REPORT_DIGEST)})


def gate_options(results, folder, kit_failing=(), points_failing=()):
    """Both gate reports of the results written into the folder `reports` under `folder`, as the writer's
    options."""
    (folder / "reports").mkdir(exist_ok=True)
    kit_path, points_path = folder / "reports" / "kit.json", folder / "reports" / "points.json"
    kit_path.write_text(json.dumps(kit_report(results, kit_failing)))
    points_path.write_text(json.dumps(points_report(results, points_failing)))
    return ["--leave-out-report", kit_path, "--points-report", points_path]
