import argparse
import sys

from .spec import SpecError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vetch")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise one cell under one configuration and criterion")
    run.add_argument("--cell", required=True)
    run.add_argument("--config", required=True)
    run.add_argument("--criterion", required=True, choices=("pushout", "pass_fail"))
    run.add_argument("--workers", type=int, default=2)
    run.add_argument("--tables", default="delay,constraint,capacitance")
    run.add_argument("--out")
    handover = commands.add_parser("handover", help="print the hand-over configuration and criterion of a corner")
    handover.add_argument("corner")
    arguments = parser.parse_args(argv)

    if arguments.command == "handover":
        from .spec import bench
        spec = bench()
        configs = spec["handover"]["configs"]
        if arguments.corner not in configs:
            raise SpecError(f"spec/bench.toml names no hand-over configuration for corner {arguments.corner}")
        print(configs[arguments.corner], spec["handover"]["criterion"])
        return 0

    if arguments.command == "run":
        from .characterise import characterise
        results, out = characterise(arguments.cell, arguments.config, arguments.criterion, arguments.workers,
                                    out=arguments.out, tables=arguments.tables.split(","))
        print(f"{out}: {len(results['arcs'])} arcs, {results['trials']['simulated']} trials simulated, "
              f"{results['trials']['cached']} from the cache, {results['elapsed_s']} s on {results['workers']} workers")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpecError, RuntimeError, ValueError, OSError) as error:
        print(f"vetch: {error}", file=sys.stderr)
        sys.exit(1)
