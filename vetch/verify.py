import argparse
import json
import sys
from pathlib import Path

from .kit_gate import KitGateError, kit_bounds, kit_library, kit_line, kit_load_results, kit_markdown, kit_report
from .points import points_line, points_markdown, run_gate
from .results import check_complete, recorded_description
from .runner import Stopped, TargetLock, check_workers, stop_on_signals
from .spec import SpecError, bench


# KIT GATE

def kit_main(arguments):
    out = Path(arguments.out)
    markdown = out.with_suffix(".md")
    for stale in (out, markdown):
        stale.unlink(missing_ok=True)

    try:
        spec = bench(arguments.spec)
        results = kit_load_results(arguments.results)
        library = kit_library(results["corner"], spec)
        if library.name != results["kit_liberty"]:
            raise KitGateError(f"{arguments.results}: kit_liberty {results['kit_liberty']} is not the kit's {library.name}")
        groups = library.timing_groups(results["cell"])
        report = kit_report(results, groups, kit_bounds(spec, results.get("flavour")))
        check_complete(results, recorded_description(results, arguments.results), arguments.results)
    except (KitGateError, SpecError) as error:
        print(f"vetch verify kit: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1) + "\n")
    markdown.write_text(kit_markdown(report))
    for group in report["groups"]:
        print(kit_line(report, group))
    return 0


# UNSEEN-POINT GATE

def points_main(arguments):
    out = Path(arguments.out)
    markdown = out.with_suffix(".md")
    try:
        stop_on_signals()
        with TargetLock(out.with_suffix(".lock")):
            for stale in (out, markdown):
                stale.unlink(missing_ok=True)
            check_workers(arguments.workers)
            report = run_gate(arguments.results, arguments.workers, arguments.spec, arguments.cells)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(report, indent=1) + "\n")
            markdown.write_text(points_markdown(report))
    except Stopped as stop:
        print(f"vetch verify points: stopped by {stop}; workers ended", file=sys.stderr)
        return 128 + stop.signal
    except (ValueError, RuntimeError, OSError) as error:
        print(f"vetch verify points: {error}", file=sys.stderr)
        return 1
    for entry in report["tables"]:
        print(points_line(report, entry))
    return 0


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="vetch verify")
    commands = parser.add_subparsers(dest="command", required=True)

    kit_command = commands.add_parser("kit", help="compare a result file with the kit's tables")
    kit_command.add_argument("--results", required=True)
    kit_command.add_argument("--out", required=True)
    kit_command.add_argument("--spec")
    kit_command.set_defaults(run=kit_main)

    points_command = commands.add_parser("points", help="compare each table with direct runs at its unseen points")
    points_command.add_argument("--results", required=True)
    points_command.add_argument("--out", required=True)
    points_command.add_argument("--workers", type=int, default=2)
    points_command.add_argument("--spec")
    points_command.add_argument("--cells", help="folder of the cell descriptions that the gate simulates with "
                                                "(default spec/cells)")
    points_command.set_defaults(run=points_main)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
