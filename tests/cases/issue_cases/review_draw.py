#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

from vetch import worker
from vetch.settings import prepare, search_settings
from vetch.grid import bilinear
from vetch.spec import ROOT

RESULT = ROOT / "build" / "results" / "extracted_c" / "pushout" / "sky130_fd_sc_hd__dfxtp_4.json"
FOLDER = ROOT / "build" / "run" / "review_draw"
BOUND_PS = 5.0

# Clock slew and data slew in ns of each review draw. Seed 7211 drew three points in the last interval of
# both axes, seed 90417 three points in each quadrant of the 3x3 grid.
DRAWS = {
    "7211": [(0.7761, 0.9961), (1.3278, 1.1616), (0.5055, 1.3836)],
    "90417": [(0.3758, 0.4435), (0.2589, 0.2211), (0.0485, 0.2846), (1.2819, 0.1761), (1.3649, 0.2609),
              (1.4272, 0.2424), (0.1600, 0.6602), (0.4449, 1.2101), (0.2884, 0.9441), (1.0788, 0.5504),
              (1.3274, 1.2538), (1.4154, 0.6163)],
}


def main():
    parser = argparse.ArgumentParser(description="Bilinear interpolation of the constraint tables against a direct search")
    parser.add_argument("result", nargs="?", type=Path, default=RESULT)
    parser.add_argument("--draw", choices=sorted(DRAWS), default="7211", help="seed of the review draw")
    arguments = parser.parse_args()
    points = DRAWS[arguments.draw]

    # RESULT FILE
    path = arguments.result.resolve()
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    results = json.loads(path.read_text())
    cell, config_name = results["cell"], results["config"]["name"]
    percent, drive = results["criterion"]["percent"], results["drive"]["settle"]
    constraints = [arc for arc in results["arcs"] if arc["timing_type"] in ("setup_rising", "hold_rising")]
    if sorted(arc["timing_type"] for arc in constraints) != ["hold_rising", "setup_rising"]:
        sys.exit(f"{path}: wants one setup_rising and one hold_rising arc, has "
                 f"{sorted(arc['timing_type'] for arc in constraints)}")

    # WORKER
    run = prepare(cell, config_name, results["criterion"]["name"])
    worker.setup(dict(run["job"], run_folder=str(FOLDER), cache_folder=str(ROOT / "build" / "cache")))
    if worker.FAILURE:
        sys.exit(f"worker did not start: {worker.FAILURE}")
    search = search_settings(run["spec"])
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {config_name}, "
          f"pushout {percent:g}%, fingerprint {results['fingerprint'][:12]}")

    # DIRECT SEARCH AGAINST THE TABLES
    failures = 0
    for arc in sorted(constraints, key=lambda arc: arc["timing_type"], reverse=True):
        kind = arc["timing_type"].split("_")[0]
        for name in ("rise_constraint", "fall_constraint"):
            table = arc["tables"][name]
            for clock_ns, data_ns in points:
                label = f"{arc['pin']} {arc['timing_type']:12s} {name:15s} CLK {clock_ns:.4f} ns, {arc['pin']} {data_ns:.4f} ns"
                try:
                    row = worker.constraint_row(arc["pin"], kind, name == "rise_constraint", clock_ns * 1e-9,
                                                [data_ns * 1e-9], results["criterion"], search, drive)
                except Exception as error:
                    failures += 1
                    print(f"{label}: search failed: {type(error).__name__}: {error}", flush=True)
                    continue
                direct = row["values"][0]
                interpolated = bilinear(table["index_1"], table["index_2"], table["values"], clock_ns * 1e-9, data_ns * 1e-9)
                error_ps = (interpolated - direct) * 1e12
                verdict = f"exceeds {BOUND_PS:g} ps" if abs(error_ps) > BOUND_PS else "within bound"
                print(f"{label}: direct {direct * 1e12:7.1f} ps, bilinear {interpolated * 1e12:7.1f} ps, "
                      f"error {error_ps:+5.1f} ps, {verdict}", flush=True)

    if failures:
        sys.exit(f"{failures} of {2 * 2 * len(points)} searches failed")


if __name__ == "__main__":
    main()
