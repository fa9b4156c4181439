#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

from vetch.spec import ROOT


def load(path):
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    return json.loads(path.read_text())


def average(trials, searches):
    return f"{trials / searches:.2f}" if searches else "none"


def main():
    parser = argparse.ArgumentParser(description="Trials a search and a table of one run and its unseen-point gate")
    parser.add_argument("config")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_4")
    parser.add_argument("--criterion", default="pushout")
    arguments = parser.parse_args()
    results = load(ROOT / "build" / "results" / arguments.config / arguments.criterion / f"{arguments.cell}.json")
    report = load(ROOT / "build" / "verify" / arguments.config / arguments.criterion / f"{arguments.cell}.points.json")
    print(f"{arguments.cell} {arguments.config} {arguments.criterion}, run fingerprint {results['fingerprint'][:8]}, "
          f"{results['trials']['simulated']} simulated and {results['trials']['cached']} cached trials, "
          f"{results['elapsed_s']} s on {results['workers']} workers")

    # SEARCHES OF THE RUN
    totals = {}
    columns = (("start", "unseeded"), ("start", "seeded"), ("refinement", "seeded"), ("comparison", "unseeded"),
               ("comparison", "seeded"), ("convergence", "seeded"))
    print("\n| Table | Final index | Searches | Trials | " + " | ".join(f"{seeding} ({stage})" for stage, seeding in columns)
          + " | Limit |")
    print("| --- " * (len(columns) + 5) + "|")
    for arc in results["arcs"]:
        for name, table in arc["tables"].items():
            key = f"{arc['group']} {name}"
            stages = results["searches"].get(key)
            if stages is None:
                continue
            cells = []
            searches = trials = 0
            for stage, seeding in columns:
                entry = stages.get(stage, {}).get(seeding, {"searches": 0, "trials": 0})
                searches += entry["searches"]
                trials += entry["trials"]
                total = totals.setdefault((stage, seeding), [0, 0])
                total[0] += entry["searches"]
                total[1] += entry["trials"]
                cells.append(f"{entry['searches']} at {average(entry['trials'], entry['searches'])}")
            budget = results["budget"][key]
            print(f"| {key} | {len(table['index_1'])}x{len(table['index_2'])} | {searches} | {trials} | "
                  f"{' | '.join(cells)} | {budget['limit']} |")
    print()
    for (stage, seeding), (searches, trials) in totals.items():
        print(f"{seeding} ({stage}): {searches} searches, {average(trials, searches)} trials a search")
    seeded = [totals[key] for key in totals if key[1] == "seeded"]
    searches, trials = sum(entry[0] for entry in seeded), sum(entry[1] for entry in seeded)
    print(f"every seeded search: {searches} searches, {average(trials, searches)} trials a search")
    for key in ("CLK->Q", "drive probes", "capacitance"):
        if key in results["budget"]:
            entry = results["budget"][key]
            print(f"{key}: {entry['trials']} trials, limit {entry['limit']}")

    # SEARCHES OF THE GATE
    print(f"\nunseen-point gate: {report['trials']['simulated']} simulated and {report['trials']['cached']} cached trials")
    for key, entry in report["budget"].items():
        print(f"{key}: {entry['searches']} points, {entry['trials']} trials, {average(entry['trials'], entry['searches'])} "
              f"a point, limit {entry['limit']}")


if __name__ == "__main__":
    main()
