import argparse
import json
import os
import sys
from pathlib import Path

from .. import kit, spec
from ..points import points_failures
from ..results import check_measured, recorded_description
from ..kit_gate import kit_failures
from .merge import merge
from .reader import KitLiberty, LibertyReadError, check_corner, parse
from .formatting import WriterError, require
from .writer import write_cell


def _json(path):
    path = Path(path)
    if not path.is_file():
        raise WriterError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WriterError(f"{path}: not JSON ({error})") from None


def _scratch(out):
    return out.with_name(out.name + ".partial")


def _clear(out):
    """Remove an earlier library at the output, so a run that fails leaves none behind for a later merge."""
    out = Path(out)
    for path in (out, _scratch(out)):
        path.unlink(missing_ok=True)


def _publish(text, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = _scratch(out)
    try:
        scratch.write_text(text)
        os.replace(scratch, out)
    finally:
        scratch.unlink(missing_ok=True)


def write(arguments):
    _clear(arguments.out)
    results = check_measured(_json(arguments.results), arguments.results)
    if results.get("corner") != arguments.corner:
        raise WriterError(f"{arguments.results}: results of corner {results.get('corner')}, not {arguments.corner}")
    bench_spec = spec.bench()
    if arguments.corner not in bench_spec["corners"]:
        raise WriterError(f"corner {arguments.corner} is not in the spec")
    header = KitLiberty(kit.liberty_path(arguments.corner, bench_spec)).header()
    check_corner(header, dict(bench_spec["corners"][arguments.corner], name=arguments.corner))
    if results.get("kit_liberty") != header["library"]:
        raise WriterError(f"{arguments.results}: kit library {results.get('kit_liberty')}, not {header['library']}")
    require(results, "cell", arguments.results)
    description = recorded_description(results, arguments.results)
    missing = [option for option, path in (("--leave-out-report", arguments.leave_out_report),
                                           ("--points-report", arguments.points_report)) if not path]
    if missing:
        raise WriterError(f"{arguments.results}: no {' and no '.join(missing)}; a library is written only from the "
                          f"kit gate and unseen-point gate reports of its own run")
    gates = {"kit gate": kit_failures(_json(arguments.leave_out_report), results, arguments.leave_out_report),
             "unseen-point gate": points_failures(_json(arguments.points_report), results, arguments.points_report)}
    leave_out = set().union(*gates.values())
    text = write_cell(results, description, header, leave_out)

    # Written text that liberty-parser rejects is a writer fault, so it never reaches the file
    try:
        parse(text, "written library")
    except LibertyReadError as error:
        raise WriterError(str(error)) from None
    _publish(text, arguments.out)
    if leave_out:
        print(f"{arguments.out}: holds the library header and no cell, because {results['cell']} is left out: "
              f"{left_out_reason(gates)}")
    else:
        print(f"{arguments.out}: {results['cell']} written")


def left_out_reason(gates):
    return " and ".join(f"{', '.join(sorted(groups))} miss the {gate}" for gate, groups in gates.items() if groups)


def merge_files(arguments):
    # Inputs are read before the output is cleared, in case the output is one of them
    missing = [path for path in arguments.inputs if not Path(path).is_file()]
    libraries = [(path, Path(path).read_text()) for path in arguments.inputs if path not in missing]
    _clear(arguments.output)
    if missing:
        raise WriterError(f"{missing[0]}: no such file")
    _publish(merge(libraries), arguments.output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vetch.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("write", help="write the library of one characterised cell")
    command.add_argument("--results", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--leave-out-report", help="kit gate report of the run (required)")
    command.add_argument("--points-report", help="unseen-point gate report of the run (required)")
    command.set_defaults(run=write)
    command = commands.add_parser("merge", help="merge libraries of single cells into one")
    command.add_argument("-o", dest="output", required=True)
    command.add_argument("inputs", nargs="+")
    command.set_defaults(run=merge_files)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ValueError, OSError) as error:
        print(f"vetch.liberty {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
