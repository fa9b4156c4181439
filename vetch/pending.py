import argparse
import json
import sys
from pathlib import Path

from .compare import CLASSES, figure_text, spec_cells
from .kit_gate import REPORT_DIGEST, kit_bound_text, kit_figure_text
from .points import GATE as POINTS_GATE, worst_text
from .results import DIGEST, AlteredResults, check_measured
from .spec import ROOT, is_number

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


def load_report(path, gate, parts, digest=REPORT_DIGEST, writer=None):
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
        check_measured(report, path, digest, writer or f"the {gate} gate wrote it")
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


# DRIFT CASE ROWS

def read_drift_report(path):
    report = load_report(path, "drift", ("a", "b", "rows"), DIGEST, "vetch compare wrote it")
    if not isinstance(report["rows"], list) or not report["rows"]:
        raise PendingError(f"{path}: no rows")
    for row in report["rows"]:
        if not isinstance(row, dict) or not {"cell", "arc", "class", "table", "delta", "threshold", "flag"} <= row.keys():
            raise PendingError(f"{path}: a row lacks cell, arc, class, table, delta, threshold or flag")
        where = f"{path}: {row['cell']} {row['arc']} {row['table']}"
        if row["flag"] not in ("drifted", "ok"):
            raise PendingError(f"{where} has flag {row['flag']!r}")
        if row["delta"] is not None and (row["class"] not in CLASSES or not is_number(row["delta"])
                                         or not is_number(row["threshold"])):
            raise PendingError(f"{where} has class {row['class']!r}, delta {row['delta']!r} and threshold "
                               f"{row['threshold']!r}")
    return report


def drift_key(report, cell="", arc="", table=""):
    """Key of a drift case's row: the whole pair with no cell, a cell with no arc."""
    key = f"drift:{report['a']}__{report['b']}/" + "/".join(part for part in (cell, arc, table) if part)
    if len(key.split()) != 1:
        raise PendingError(f"{cell} {arc} {table} of {report['a']} against {report['b']} cannot form a key")
    return key


def check_drift(rows, report, every_arc=False, only_cells=()):
    """Problems between the pending rows and a drift case: every arc drifts, or only the arcs of some cells may.
    A cell named as the one that drifts must drift in at least one arc, or the case would pass unchanged."""
    cells = {row["cell"] for row in report["rows"]}
    absent = [cell for cell in only_cells if cell not in cells]
    if absent:
        raise PendingError(f"the drift report of {report['a']} against {report['b']} holds no {', '.join(absent)}")

    # A case is met by measured deltas: an arc that drifted only because a run failed or it stands on one side
    # does not show that the bench sees the change
    verdicts = []
    for row in report["rows"]:
        drifted = row["flag"] == "drifted"
        measured = row["delta"] is not None and abs(row["delta"]) > row["threshold"]
        meets = measured if every_arc else not drifted or row["cell"] in only_cells
        figure = figure_text(row)
        verdicts.append((drift_key(report, row["cell"], row["arc"], row["table"]), meets, figure,
                         f"{figure}, {'drifted' if drifted else 'does not flag'}"))
    for cell in only_cells:
        count = sum(row["delta"] is not None and abs(row["delta"]) > row["threshold"]
                    for row in report["rows"] if row["cell"] == cell)
        verdicts.append((drift_key(report, cell), count > 0, "no arc drifted", f"{count} arcs drifted by a measured delta"))

    problems, names = [], set()
    for key, meets, figure, shown in verdicts:
        if key in names:
            raise PendingError(f"{key} stands twice in the drift report")
        names.add(key)
        if meets and key in rows:
            problems.append(f"{key}: meets the case ({shown}) and must leave the list")
        elif not meets and key not in rows:
            problems.append(f"{key}: breaks the case ({shown}) and has no row")
        elif not meets and figure not in rows[key]:
            problems.append(f"{key}: breaks the case with {figure}, which its row does not give")

    # A report of some cells judges the rows of those cells alone
    prefix = drift_key(report)
    for key in rows:
        if key.startswith(prefix) and key not in names and key[len(prefix):].split("/")[0] in cells:
            problems.append(f"{key}: the report has no such arc")
    return problems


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


def command_check_drift(arguments):
    rows = read_pending(arguments.pending)
    report = read_drift_report(arguments.report)
    wanted = set(arguments.cells or spec_cells(ROOT))
    held = {row["cell"] for row in report["rows"]}
    if held != wanted:
        raise PendingError(f"{arguments.report} holds {', '.join(sorted(held))}, and the case needs "
                           f"{', '.join(sorted(wanted))}" + ("" if arguments.cells else " (every cell of spec/cells; "
                                                               "--cell names fewer)"))
    problems = check_drift(rows, report, arguments.every_arc, arguments.only_cells or ())
    for problem in problems:
        print(problem)

    prefix = drift_key(report)
    unjudged = [key for key in rows if key.startswith("drift:") and not key.startswith(prefix)]
    for key in unjudged:
        print(f"{key}: not judged, no report for its pair")

    print(f"{len(report['rows'])} arcs in {arguments.report}, {len(problems)} problems")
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

    drift_command = commands.add_parser("check-drift", help="match a drift case with the pending list")
    drift_command.add_argument("--pending", default=str(DEFAULT_LIST))
    expectation = drift_command.add_mutually_exclusive_group(required=True)
    expectation.add_argument("--every-arc", action="store_true", help="every arc must drift by a measured delta")
    expectation.add_argument("--only-cell", action="append", dest="only_cells", metavar="CELL",
                             help="the arcs of this cell may drift, and must by a measured delta; no other arc may "
                                  "(may be given more than once)")
    drift_command.add_argument("--cell", action="append", dest="cells", metavar="CELL",
                               help="a cell the report must hold, every one given; by default every cell of spec/cells")
    drift_command.add_argument("report", help="drift.json of vetch compare")
    drift_command.set_defaults(run=command_check_drift)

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
