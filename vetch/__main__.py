import argparse
import sys

from .runner import Stopped, stop_on_signals
from .spec import SpecError


def worker_count(text):
    try:
        count = int(text)
    except ValueError:
        count = None
    if count is None or count < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive whole number of workers")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vetch")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise one cell under one configuration and criterion")
    run.add_argument("--cell", required=True)
    run.add_argument("--config", required=True)
    run.add_argument("--criterion", required=True, choices=("pushout", "pass_fail"))
    run.add_argument("--workers", type=worker_count, default=2)
    run.add_argument("--tables", default="delay,constraint,capacitance")
    run.add_argument("--only", action="append", metavar="TABLE",
                     help="run this table alone, named as the budget names it (for example 'CLK->Q' or "
                          "'D:setup_rising rise_constraint'); may be given more than once")
    run.add_argument("--comparison-only", action="store_true",
                     help="measure every table on the spec's comparison grid alone, with no kit grid, no refinement "
                          "and no Liberty; the result goes under drift/ beside the full run's")
    run.add_argument("--reuse", action="store_true",
                     help="keep a result already at the path when its recorded fingerprint equals the present one")
    run.add_argument("--out")
    compare = commands.add_parser("compare", add_help=False,
                                  help="report every arc that drifted between two configurations (exit 1 on drift)")
    compare.add_argument("arguments", nargs=argparse.REMAINDER)
    handover = commands.add_parser("handover", help="print the hand-over configuration and criterion of a corner")
    handover.add_argument("corner")
    arguments = parser.parse_args(argv)

    if arguments.command == "compare":
        from .compare import main as compare_main
        return compare_main(arguments.arguments)

    if arguments.command == "handover":
        from .spec import bench
        spec = bench()
        configs = spec["handover"]["configs"]
        if arguments.corner not in configs:
            raise SpecError(f"spec/bench.toml names no hand-over configuration for corner {arguments.corner}")
        print(configs[arguments.corner], spec["handover"]["criterion"])
        return 0

    if arguments.command == "run":
        stop_on_signals()
        from .characterise import characterise
        results, out = characterise(arguments.cell, arguments.config, arguments.criterion, arguments.workers,
                                    out=arguments.out, tables=arguments.tables.split(","), only=arguments.only,
                                    comparison_only=arguments.comparison_only, reuse=arguments.reuse)
        if results.get("reused"):
            print(f"{out}: reused, its fingerprint {results['fingerprint'][:8]} is the present one")
            return 0
        print(f"{out}: {len(results['arcs'])} arcs, {results['trials']['simulated']} trials simulated, "
              f"{results['trials']['cached']} from the cache, {results['elapsed_s']} s on {results['workers']} workers")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Stopped as stop:
        print(f"vetch: run stopped by {stop}; workers ended and temporary files removed", file=sys.stderr)
        sys.exit(128 + stop.signal)
    except (SpecError, RuntimeError, ValueError, OSError) as error:
        print(f"vetch: {error}", file=sys.stderr)
        sys.exit(1)
