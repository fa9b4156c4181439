import argparse
import json
import sys
from pathlib import Path

from .kit_gate import REPORT_DIGEST, kit_bound_text, kit_figure_text
from .points import GATE as POINTS_GATE, worst_text
from .results import AlteredResults, check_measured
from .spec import ROOT

DEFAULT_LIST = ROOT / "signoff" / "pending"


class PendingError(ValueError):
    pass


# PENDING LIST

def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such pending list")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if len(words) < 2:
            raise PendingError(f"{path}:{number}: row {words[0]} has no reason")
        if words[0] in rows:
            raise PendingError(f"{path}:{number}: {words[0]} stands twice")
        rows[words[0]] = words[1].strip()
    return rows


def format_rows(rows):
    width = max((len(key) for key in rows), default=0)
    return [f"{key:<{width}}  {reason}" for key, reason in rows.items()]


# KIT GATE ROWS

def report_key(gate, report, item=""):
    """Key of a gate report's row, or with no item the prefix of all its rows. Both criteria of one
    configuration are gated, so the key names the configuration and the criterion."""
    config = report.get("config", {}).get("name") if isinstance(report.get("config"), dict) else None
    criterion = report.get("criterion", {}).get("name") if isinstance(report.get("criterion"), dict) else None
    if not config or not criterion:
        raise PendingError(f"the {gate} report of {report['cell']} at {report['corner']} names no configuration "
                           f"or no criterion")
    key = f"{gate}:{config}/{criterion}/{report['cell']}/{report['corner']}/{item}"
    if len(key.split()) != 1:
        raise PendingError(f"{item} of {report['cell']} at {report['corner']} cannot form a key")
    return key


def kit_key(report, group):
    return report_key("kit", report, group)


def kit_reason(group):
    figure = kit_figure_text(group["kind"], group["value"])
    bound = kit_bound_text(group["kind"], group["bound"])
    return f"{figure} against the kit's tables, over the bound of {bound}; the cell is left out of the written library"


def load_report(path, gate, parts):
    """A gate's report, read and checked against its own digest; `parts` are the keys it must hold."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such {gate} report")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: not a {gate} report ({error})") from None
    if not isinstance(report, dict) or not set(parts) <= report.keys():
        raise PendingError(f"{path}: not a {gate} report (needs {', '.join(parts[:-1])} and {parts[-1]})")
    try:
        check_measured(report, path, REPORT_DIGEST, f"the {gate} gate wrote it")
    except AlteredResults as error:
        raise PendingError(str(error)) from None
    return report


def read_kit_report(path):
    report = load_report(path, "kit", ("cell", "corner", "groups"))
    if not isinstance(report["groups"], list) or not report["groups"]:
        raise PendingError(f"{path}: no groups")
    for group in report["groups"]:
        if not isinstance(group, dict) or not {"group", "kind", "value", "bound", "pass"} <= group.keys():
            raise PendingError(f"{path}: a group lacks group, kind, value, bound or pass")
        if group["kind"] not in ("delay", "constraint") or not isinstance(group["pass"], bool):
            raise PendingError(f"{path}: group {group['group']} has kind {group['kind']} and pass {group['pass']}")
        if not isinstance(group["value"], (int, float)) or not isinstance(group["bound"], (int, float)):
            raise PendingError(f"{path}: group {group['group']} has no numeric value and bound")
    return report


def kit_rows_needed(reports):
    rows = {}
    for report in reports:
        for group in report["groups"]:
            if not group["pass"]:
                rows[kit_key(report, group["group"])] = kit_reason(group)
    return rows


def check_rows(rows, places, noun):
    """Problems between the pending rows and the verdicts of gate reports.

    `places` holds, for each report, its key prefix and one (key, passed, figure, shown) a verdict, where
    `figure` is the text a row must give and `shown` the text a message gives.
    """
    problems = []
    judged = set()
    for prefix, verdicts, report in places:
        if prefix in judged:
            raise PendingError(f"two reports for {report['cell']} at {report['corner']} under {prefix}")
        judged.add(prefix)

        names = set()
        for key, passed, figure, shown in verdicts:
            names.add(key)
            if passed and key in rows:
                problems.append(f"{key}: passes ({shown}) and must leave the list")
            elif not passed and key not in rows:
                problems.append(f"{key}: misses ({shown}) and has no row")
            elif not passed and figure not in rows[key]:
                problems.append(f"{key}: misses with {figure}, which its row does not give")

        for key in rows:
            if key.startswith(prefix) and key not in names:
                problems.append(f"{key}: the report has no such {noun}")
    return problems


def check_kit(rows, reports):
    places = []
    for report in reports:
        verdicts = []
        for group in report["groups"]:
            figure = kit_figure_text(group["kind"], group["value"])
            shown = f"{figure}, bound {kit_bound_text(group['kind'], group['bound'])}"
            verdicts.append((kit_key(report, group["group"]), group["pass"], figure, shown))
        places.append((kit_key(report, ""), verdicts, report))
    return check_rows(rows, places, "group")


# UNSEEN-POINT GATE ROWS

def points_key(report, group="", table=""):
    return report_key("points", report, f"{group}/{table}" if group else "")


def points_reason(entry):
    return f"{worst_text(entry)}; the cell is left out of the written library"


def read_points_report(path):
    report = load_report(path, "points", ("cell", "corner", "tables"))
    if report.get("gate") != POINTS_GATE:
        raise PendingError(f"{path}: not a points report (gate {report.get('gate')!r})")
    if not isinstance(report["tables"], list) or not report["tables"]:
        raise PendingError(f"{path}: no tables")
    for entry in report["tables"]:
        if not isinstance(entry, dict) or not {"group", "table", "kind", "pass", "worst"} <= entry.keys():
            raise PendingError(f"{path}: a table lacks group, table, kind, pass or worst")
        where = f"{path}: {entry['group']} {entry['table']}"
        if entry["kind"] not in ("delay", "constraint") or not isinstance(entry["pass"], bool):
            raise PendingError(f"{where} has kind {entry['kind']} and pass {entry['pass']}")
        worst = entry["worst"]
        if not isinstance(worst, dict) or not all(isinstance(worst.get(name), (int, float))
                                                  for name in ("error", "bound", "index_1", "index_2")):
            raise PendingError(f"{where} has no numeric worst error, bound and place")
    return report


def points_rows_needed(reports):
    rows = {}
    for report in reports:
        for entry in report["tables"]:
            if not entry["pass"]:
                rows[points_key(report, entry["group"], entry["table"])] = points_reason(entry)
    return rows


def check_points(rows, reports):
    places = []
    for report in reports:
        verdicts = [(points_key(report, entry["group"], entry["table"]), entry["pass"], worst_text(entry),
                     worst_text(entry)) for entry in report["tables"]]
        places.append((points_key(report), verdicts, report))
    return check_rows(rows, places, "table")

# COMMAND LINE

def command_print(arguments):
    rows = read_pending(arguments.pending)
    print(f"{arguments.pending}: {len(rows)} rows")
    for line in format_rows(rows):
        print(line)
    return 0


def command_check_kit(arguments):
    rows = read_pending(arguments.pending)
    reports = [read_kit_report(path) for path in arguments.reports]
    problems = check_kit(rows, reports)
    for problem in problems:
        print(problem)

    places = {kit_key(report, "") for report in reports}
    unjudged = [key for key in rows if key.startswith("kit:") and not key.startswith(tuple(places))]
    for key in unjudged:
        print(f"{key}: not judged, no report for its cell and corner")

    groups = sum(len(report["groups"]) for report in reports)
    print(f"{groups} groups in {len(reports)} reports, {len(problems)} problems")
    return 1 if problems else 0


def command_check_points(arguments):
    rows = read_pending(arguments.pending)
    reports = [read_points_report(path) for path in arguments.reports]
    problems = check_points(rows, reports)
    for problem in problems:
        print(problem)

    places = {points_key(report) for report in reports}
    unjudged = [key for key in rows if key.startswith("points:") and not key.startswith(tuple(places))]
    for key in unjudged:
        print(f"{key}: not judged, no report for its cell and corner")

    tables = sum(len(report["tables"]) for report in reports)
    print(f"{tables} tables in {len(reports)} reports, {len(problems)} problems")
    return 1 if problems else 0


def command_suggest(arguments):
    reports = [read_kit_report(path) for path in arguments.reports]
    for line in format_rows(kit_rows_needed(reports)):
        print(line)
    return 0


def command_suggest_points(arguments):
    reports = [read_points_report(path) for path in arguments.reports]
    for line in format_rows(points_rows_needed(reports)):
        print(line)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vetch pending")
    commands = parser.add_subparsers(dest="command", required=True)

    print_command = commands.add_parser("print", help="print the pending list")
    print_command.add_argument("--pending", default=str(DEFAULT_LIST))
    print_command.set_defaults(run=command_print)

    check_command = commands.add_parser("check-kit", help="match kit gate misses with the pending list")
    check_command.add_argument("--pending", default=str(DEFAULT_LIST))
    check_command.add_argument("reports", nargs="+")
    check_command.set_defaults(run=command_check_kit)

    points_command = commands.add_parser("check-points", help="match unseen-point gate misses with the pending list")
    points_command.add_argument("--pending", default=str(DEFAULT_LIST))
    points_command.add_argument("reports", nargs="+")
    points_command.set_defaults(run=command_check_points)

    suggest_command = commands.add_parser("suggest", help="print the rows that kit reports need")
    suggest_command.add_argument("reports", nargs="+")
    suggest_command.set_defaults(run=command_suggest)

    suggest_points = commands.add_parser("suggest-points", help="print the rows that points reports need")
    suggest_points.add_argument("reports", nargs="+")
    suggest_points.set_defaults(run=command_suggest_points)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except PendingError as error:
        print(f"vetch pending: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
