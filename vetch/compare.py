import argparse
import csv
import json
import re
import sys
import traceback
from pathlib import Path

from .drift import CLASSES, THRESHOLD_KEYS, drift_class, drift_thresholds, side_text
from .results import DIGEST, check_measured, measured_digest
from .spec import ROOT, SpecError, bench, is_number, read_toml, require, short_name

UNITS = {name: (unit, scale) for name, (_, scale, unit) in THRESHOLD_KEYS.items()}
DECIMALS = {"ps": 2, "fF": 4}
COLUMNS = ("cell", "arc", "class", "table", "delta", "index_1", "index_2", "threshold", "flag", "note")
FAILED = "failure"      # class of the one row of a cell whose runs failed on both sides
NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]*")


class CompareError(SpecError):
    pass


# SPEC

def spec_cells(root):
    folder = Path(root) / "spec" / "cells"
    paths = sorted(folder.glob("*.toml"))
    if not paths:
        raise CompareError(f"{folder}: no cell descriptions")
    return [require(read_toml(path), "name", str(path)) for path in paths]


def thresholds_of(spec, where):
    """Drift threshold of every class in SI units."""
    try:
        found = drift_thresholds(spec, where)
    except SpecError as error:
        raise CompareError(str(error)) from None
    return {name: value * THRESHOLD_KEYS[name][1] for name, value in found.items()}


# RECORDS OF A SIDE

def record_kind(failure, comparison_only):
    run = "comparison-only run" if comparison_only else "full run"
    return f"failed {run}" if failure else run


def read_record(path, failure, cell, side, criterion, comparison_only):
    """A result or failure record, refused when garbled, altered or filed under another target."""
    what = "failure record" if failure else "result"
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: not a {what} ({error})") from None
    check_measured(record, path)

    names = []
    for key in ("config", "criterion"):
        value = record.get(key)
        names.append(value.get("name") if isinstance(value, dict) else None)
    found = (record.get("cell"), *names)
    if found != (cell, side, criterion):
        raise CompareError(f"{path}: a {what} of {found[0]} under {found[1]}, criterion {found[2]}, filed as "
                           f"{cell} under {side}, criterion {criterion}")

    # A result written before the mode was recorded is a full run
    mode = record.get("mode") if failure or "mode" in record else "full"
    wanted = "comparison" if comparison_only else "full"
    if mode != wanted:
        raise CompareError(f"{path}: records mode {mode!r} where a {record_kind(failure, comparison_only)} has "
                           f"{wanted!r}")
    if "fingerprint" not in record:
        raise CompareError(f"{path}: records no fingerprint")
    if failure and not isinstance(record.get("error"), str):
        raise CompareError(f"{path}: records no error text")
    return record


def fresh_records(root, side, criterion, cell, fingerprint_of, present):
    """The records of a cell on one side whose fingerprint is the present one, by kind of run (comparison-only or
    full), a failure record before a result of its kind. Returns them, and the text of what was found instead."""
    folder = Path(root) / "build" / "results" / side / criterion
    found, fresh = [], {}
    for comparison_only in (True, False):
        for failure in (False, True):
            path = (folder / "drift" if comparison_only else folder) / f"{cell}{'.failed' if failure else ''}.json"
            if not path.is_file():
                continue
            record = read_record(path, failure, cell, side, criterion, comparison_only)
            key = (cell, side, criterion, comparison_only)
            if key not in present:
                present[key] = fingerprint_of(cell, side, criterion, comparison_only)
            if record["fingerprint"] == present[key]:
                kind = "comparison" if comparison_only else "full"
                if failure or kind not in fresh:
                    fresh[kind] = {"path": path, "failure": failure, "comparison_only": comparison_only,
                                   "record": record}
            else:
                found.append(f"{path} is stale (fingerprint {record['fingerprint']}, present {present[key]})")
    if not fresh and not found:
        found.append(f"nothing under {folder}")
    return fresh, "; ".join(found)


def paired(first, second):
    """The records of one cell to compare, like with like: of the kinds of run that both sides hold, one where
    either side failed (a cell that no longer runs under a configuration has drifted, even where its other kind
    of run passed), else the comparison-only one, else the full one. A side that holds no kind of the other's
    gives its own, comparison-only first."""
    common = [kind for kind in ("comparison", "full") if kind in first and kind in second]
    if common:
        failing = [kind for kind in common if first[kind]["failure"] or second[kind]["failure"]]
        kind = (failing or common)[0]
        return first[kind], second[kind]
    own = [next(records[kind] for kind in ("comparison", "full") if kind in records) for records in (first, second)]
    return own[0], own[1]


def select_records(root, sides, criterion, cells, fingerprint_of):
    """A fresh record of every cell on both sides, or a refusal that names every cell without one."""
    fresh, problems, present = {}, [], {}
    for side in dict.fromkeys(sides):
        fresh[side] = {}
        for cell in cells:
            records, found = fresh_records(root, side, criterion, cell, fingerprint_of, present)
            if records:
                fresh[side][cell] = records
                continue
            result = Path("build") / "results" / side / criterion / f"{cell}.json"
            problems.append(f"{side}: no fresh record of {cell}: {found}; run `make drift CONFIG={side} "
                            f"CRITERION={criterion}` (comparison only) or `make {result}` (full)")
    if problems:
        raise CompareError("\n".join(problems))
    a, b = sides
    chosen = {side: {} for side in dict.fromkeys(sides)}
    for cell in cells:
        chosen[a][cell], chosen[b][cell] = paired(fresh[a][cell], fresh[b][cell])
    return chosen


# AGREEMENT OF THE TWO SETS

def settings_of(record, key):
    """A recorded value as the results of a side must share it; a configuration may run a cell at its own tstep."""
    value = record.get(key)
    if key == "config" and isinstance(value, dict):
        return {name: setting for name, setting in value.items() if name != "tstep_ns"}
    return value


def agreed(side, records, key):
    """The one value of a key that every result of a side records, or a refusal naming two cells that differ."""
    values = [(cell, settings_of(record["record"], key)) for cell, record in records.items() if not record["failure"]]
    for cell, value in values[1:]:
        if value != values[0][1]:
            raise CompareError(f"{side}: its results disagree on {key}: {values[0][0]} has {json.dumps(values[0][1])}, "
                               f"{cell} has {json.dumps(value)}")
    return values[0][1] if values else None


def grid_difference(first, second):
    if not isinstance(first, dict) or not isinstance(second, dict):
        return f"{json.dumps(first)} against {json.dumps(second)}"
    for kind in sorted(first.keys() | second.keys()):
        for axis in ("index_1", "index_2"):
            values = [grid.get(kind, {}).get(axis) if isinstance(grid.get(kind), dict) else None
                      for grid in (first, second)]
            if values[0] != values[1]:
                return f"{kind} {axis} is {values[0]} against {values[1]}"
    return "they differ"


def check_agreement(a, b, chosen):
    for side in dict.fromkeys((a, b)):
        for key in ("criterion", "comparison_grid", "config"):
            agreed(side, chosen[side], key)

    criteria = [agreed(side, chosen[side], "criterion") for side in (a, b)]
    if None not in criteria and criteria[0] != criteria[1]:
        raise CompareError(f"the criteria differ: {a} ran {json.dumps(criteria[0], sort_keys=True)}, "
                           f"{b} ran {json.dumps(criteria[1], sort_keys=True)}")
    grids = [agreed(side, chosen[side], "comparison_grid") for side in (a, b)]
    if None not in grids and grids[0] != grids[1]:
        raise CompareError(f"the comparison grids of {a} and {b} differ: {grid_difference(*grids)}")
    return criteria[0] or criteria[1]


# ENTRIES OF A RESULT

def class_of(timing_type, table, where):
    try:
        return drift_class(timing_type, table, where)
    except SpecError as error:
        raise CompareError(str(error)) from None


def check_table(table, grid, where):
    if not isinstance(table, dict) or not {"index_1", "index_2", "values"} <= table.keys():
        raise CompareError(f"{where}: a table needs index_1, index_2 and values")
    if table["index_1"] != grid["index_1"] or table["index_2"] != grid["index_2"]:
        raise CompareError(f"{where}: index {table['index_1']} by {table['index_2']} is not the result's own "
                           f"comparison grid {grid['index_1']} by {grid['index_2']}")
    values = table["values"]
    rows = isinstance(values, list) and len(values) == len(grid["index_1"])
    if not rows or not all(isinstance(row, list) and len(row) == len(grid["index_2"]) and all(map(is_number, row))
                           for row in values):
        raise CompareError(f"{where}: values are not a full grid of numbers")
    return values


def entries_of(record):
    """Every comparison table and capacitance state of a result, keyed as they are matched."""
    result, path = record["record"], record["path"]
    for key in ("comparison_grid", "arcs", "capacitance_states"):
        require(result, key, str(path))
    grid = result["comparison_grid"]
    entries = {}
    for arc in result["arcs"]:
        if not isinstance(arc, dict) or not {"pin", "related_pin", "timing_type", "group", "comparison"} <= arc.keys():
            raise CompareError(f"{path}: an arc lacks pin, related_pin, timing_type, group or comparison")
        if not isinstance(arc["comparison"], dict):
            raise CompareError(f"{path}: {arc['group']} holds no comparison tables")
        for table, values in arc["comparison"].items():
            where = f"{path}: {arc['group']} {table}"
            name = class_of(arc["timing_type"], table, where)
            kind = "delay" if name in ("delay", "slew") else "constraint"
            if not isinstance(grid, dict) or not isinstance(grid.get(kind), dict):
                raise CompareError(f"{path}: no {kind} comparison grid")
            key = ("arc", arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when") or None, table)
            if key in entries:
                raise CompareError(f"{where}: stands twice")
            entries[key] = {"arc": arc["group"], "class": name, "table": table, "kind": kind,
                            "index_1": grid[kind]["index_1"], "index_2": grid[kind]["index_2"],
                            "values": check_table(values, grid[kind], where)}

    for state in result["capacitance_states"]:
        if not isinstance(state, dict) or not isinstance(state.get("side"), dict) or "pin" not in state:
            raise CompareError(f"{path}: a capacitance state lacks pin or side")
        for edge in ("rise", "fall"):
            where = f"{path}: capacitance of {state['pin']} ({side_text(state['side'])}) {edge}"
            if not is_number(state.get(edge)):
                raise CompareError(f"{where} is not a number")
            key = ("capacitance", state["pin"], tuple(sorted(state["side"].items())), edge)
            if key in entries:
                raise CompareError(f"{where}: stands twice")
            entries[key] = {"arc": f"capacitance:{state['pin']}({side_text(state['side'])})", "class": "capacitance",
                            "table": edge, "kind": "capacitance", "values": state[edge]}
    return entries


# DELTAS

def largest_delta(first, second, index_1, index_2):
    """Signed second minus first of largest magnitude over the grid, and its point. On equal magnitudes the first
    point in grid order (index_1, then index_2) is kept."""
    best = None
    for row, x in enumerate(index_1):
        for column, y in enumerate(index_2):
            delta = second[row][column] - first[row][column]
            if best is None or abs(delta) > abs(best[0]):
                best = (delta, x, y)
    return best


def make_row(cell, entry, thresholds, delta=None, point=(None, None), note=""):
    threshold = thresholds[entry["class"]] if entry["class"] in thresholds else None
    drifted = delta is None or abs(delta) > threshold
    return {"cell": cell, "arc": entry["arc"], "class": entry["class"], "table": entry["table"], "delta": delta,
            "index_1": point[0], "index_2": point[1], "threshold": threshold, "flag": "drifted" if drifted else "ok",
            "note": note}


def compared_rows(cell, a, b, first, second, thresholds):
    """One row a matched entry, in the first side's order and then the second side's own entries."""
    rows = []
    for key, entry in first.items():
        other = second.get(key)
        if other is None:
            rows.append(make_row(cell, entry, thresholds, note=f"only under {a}"))
        elif entry["kind"] == "capacitance":
            rows.append(make_row(cell, entry, thresholds, other["values"] - entry["values"]))
        else:
            delta, x, y = largest_delta(entry["values"], other["values"], entry["index_1"], entry["index_2"])
            rows.append(make_row(cell, entry, thresholds, delta, (x, y)))
    rows += [make_row(cell, entry, thresholds, note=f"only under {b}")
             for key, entry in second.items() if key not in first]
    return rows


def cell_rows(cell, a, b, records, thresholds):
    first, second = records
    if first["failure"] and second["failure"]:
        entry = {"arc": "run", "class": FAILED, "table": "failed"}
        note = f"{a} run failed: {first['record']['error']}; {b} run failed: {second['record']['error']}"
        return [make_row(cell, entry, thresholds, note=note)]
    for failed, other, name in ((first, second, a), (second, first, b)):
        if failed["failure"]:
            note = f"{name} run failed: {failed['record']['error']}"
            if "arcs" not in failed["record"]:
                return [make_row(cell, entry, thresholds, note=note) for entry in entries_of(other).values()]
            # Measured in full but failed its convergence check: the deltas stand, and every arc has drifted
            rows = compared_rows(cell, a, b, entries_of(first), entries_of(second), thresholds)
            return [dict(row, flag="drifted", note="; ".join(filter(None, (row["note"], note)))) for row in rows]
    return compared_rows(cell, a, b, entries_of(first), entries_of(second), thresholds)


# TEXT OF A ROW

def scaled(value, name):
    unit, scale = UNITS[name]
    return value / scale, unit


def delta_text(row):
    value, unit = scaled(row["delta"], row["class"])
    return f"{value:+.{DECIMALS[unit]}f} {unit}"


def point_text(row):
    if row["index_1"] is None:
        return ""
    if row["class"] in ("setup", "hold"):
        return f"clock slew {row['index_1'] * 1e9:.4g} ns, data slew {row['index_2'] * 1e9:.4g} ns"
    return f"slew {row['index_1'] * 1e9:.4g} ns, load {row['index_2'] * 1e12:.4g} pF"


def figure_text(row):
    """The delta, its point and the threshold as one phrase, or 'missing'. A pending row of the arc gives it."""
    if row["delta"] is None:
        return "missing"
    threshold, unit = scaled(row["threshold"], row["class"])
    place = point_text(row)
    return f"delta {delta_text(row)}{' at ' + place if place else ''}, threshold {threshold:g} {unit}"


def one_line(text):
    return " ".join(str(text).split())


# REPORT

def settings_text(record):
    """The settings a cell ran under, as its result records them; a failure record holds none."""
    config = record["record"].get("config", {})
    keys = ("corner", "flavour", "method", "reltol", "tstep_ns", "models")
    if not all(key in config for key in keys):
        return "not recorded"
    return (f"{config['corner']}, {config['flavour']}, {config['method']}, reltol {config['reltol']:g}, tstep "
            f"{config['tstep_ns'] * 1e3:g} ps, {config['models']}")


def fingerprint_table(a, b, chosen, cells):
    lines = [f"| Cell | {a} record | {a} settings | {a} fingerprint | {b} record | {b} settings | {b} fingerprint |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for cell in cells:
        parts = []
        for side in (a, b):
            record = chosen[side][cell]
            parts += [record_kind(record["failure"], record["comparison_only"]), settings_text(record),
                      f"`{record['record']['fingerprint']}`"]
        lines.append(f"| {cell} | " + " | ".join(parts) + " |")
    return lines


def markdown(a, b, criterion, chosen, cells, thresholds, rows):
    drifted = sum(row["flag"] == "drifted" for row in rows)
    settings = ", ".join(f"{key} {value}" for key, value in criterion.items() if key != "name")
    lines = [f"# Drift of {b} against {a}", "",
             f"Criterion {criterion['name']}{f' ({settings})' if settings else ''}. Every delta is {b} minus {a}, the largest in magnitude over the "
             f"comparison grid. An arc has drifted when the delta exceeds the threshold of its class, or when it "
             f"stands on one side only. {drifted} of {len(rows)} arcs drifted.", "",
             "## Records", ""]
    lines += fingerprint_table(a, b, chosen, cells)
    lines += ["", "## Thresholds", "", "| Class | Threshold |", "| --- | --- |"]
    for name in CLASSES:
        value, unit = scaled(thresholds[name], name)
        lines.append(f"| {name} | {value:g} {unit} |")
    lines += ["", "## Arcs", "", "| Cell | Arc | Table | Class | Delta | Point | Threshold | Flag | Note |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        delta = "missing" if row["delta"] is None else delta_text(row)
        threshold = "" if row["threshold"] is None else "{:g} {}".format(*scaled(row["threshold"], row["class"]))
        cells_of_row = (row["cell"], row["arc"], row["table"], row["class"], delta, point_text(row), threshold,
                        row["flag"], one_line(row["note"]))
        lines.append("| " + " | ".join(text.replace("|", "\\|") for text in cells_of_row) + " |")
    return "\n".join(lines) + "\n"


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "" if row[key] is None else row[key] for key in COLUMNS})


def histogram(path, name, rows, threshold, a, b):
    """Histogram of one class's deltas with the threshold at both signs. Returns the bar heights and edges."""
    import numpy
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    unit, scale = UNITS[name]
    values = [row["delta"] / scale for row in rows if row["delta"] is not None]
    missing = sum(row["delta"] is None for row in rows)
    limit = threshold / scale
    # The range always spans both threshold lines, so that every delta falls in a bar
    low, high = min(values + [-limit]), max(values + [limit])
    edges = numpy.histogram_bin_edges(values, bins=20, range=(low, high))

    figure = Figure(figsize=(6.4, 4.0))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    heights, _, _ = axes.hist(values, bins=edges, color="tab:blue")
    for sign in (-1, 1):
        axes.axvline(sign * limit, color="tab:red", linestyle="--")
    axes.set_xlabel(f"{b} minus {a} ({unit})")
    axes.set_ylabel("arcs")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_ylim(0, max(1.0, float(max(heights))) * 1.05)
    axes.set_title(f"{name}: {len(values)} arcs compared, {missing} missing, threshold {limit:g} {unit}")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    return [int(height) for height in heights], [float(edge) for edge in edges]


def project_path(path, root):
    path = Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def write_report(out, root, a, b, criterion, chosen, cells, thresholds, rows):
    out.mkdir(parents=True, exist_ok=True)
    fingerprints = {role: {cell: {"record": project_path(chosen[side][cell]["path"], root),
                                  "kind": record_kind(chosen[side][cell]["failure"],
                                                      chosen[side][cell]["comparison_only"]),
                                  "fingerprint": chosen[side][cell]["record"]["fingerprint"]} for cell in cells}
                    for role, side in (("a", a), ("b", b))}
    report = {"a": a, "b": b, "criterion": criterion, "cells": cells, "thresholds": thresholds,
              "fingerprints": fingerprints, "columns": list(COLUMNS), "rows": rows}
    report = json.loads(json.dumps(report))
    report[DIGEST] = measured_digest(report)
    (out / "drift.json").write_text(json.dumps(report, indent=1))
    write_csv(out / "drift.csv", rows)
    (out / "drift.md").write_text(markdown(a, b, criterion, chosen, cells, thresholds, rows))

    histograms = {}
    for name in CLASSES:
        path = out / f"{name}.png"
        of_class = [row for row in rows if row["class"] == name]
        bars, edges = histogram(path, name, of_class, thresholds[name], a, b)
        histograms[name] = {"path": path, "bars": bars, "edges": edges}
    return histograms


# COMPARISON

def default_fingerprint():
    """present_fingerprint of the characterisation, with the ngspice version read once for every target."""
    from .characterise import ngspice_version, present_fingerprint
    version = []

    def fingerprint_of(cell, config_name, criterion_name, comparison_only):
        if not version:
            version.append(ngspice_version())
        return present_fingerprint(cell, config_name, criterion_name, comparison_only, version=version[0])
    return fingerprint_of


def compare(a, b, criterion="pushout", cells=None, root=ROOT, fingerprint_of=None, out_folder=None):
    """Drift of configuration b against a. Every check runs before anything is written."""
    root = Path(root)
    for name in (a, b, criterion):
        if not NAME.fullmatch(name):
            raise CompareError(f"{name!r} is not a configuration or criterion name")
    spec_path = root / "spec" / "bench.toml"
    thresholds = thresholds_of(bench(spec_path), spec_path)
    known = spec_cells(root)
    full_names = {short_name(cell): cell for cell in known}
    cells = list(dict.fromkeys(full_names.get(short_name(cell), cell) for cell in cells or known))
    unknown = [cell for cell in cells if cell not in known]
    if unknown:
        raise CompareError(f"{', '.join(unknown)} not among the spec's cells ({', '.join(known)})")

    chosen = select_records(root, (a, b), criterion, cells, fingerprint_of or default_fingerprint())
    settings = check_agreement(a, b, chosen) or {"name": criterion}
    rows = []
    for cell in cells:
        rows += cell_rows(cell, a, b, (chosen[a][cell], chosen[b][cell]), thresholds)

    out = Path(out_folder) if out_folder else root / "build" / "compare" / f"{a}__{b}"
    histograms = write_report(out, root, a, b, settings, chosen, cells, thresholds, rows)
    counts = {}
    for name in dict.fromkeys(CLASSES + tuple(row["class"] for row in rows)):
        of_class = [row for row in rows if row["class"] == name]
        counts[name] = {"arcs": len(of_class), "drifted": sum(row["flag"] == "drifted" for row in of_class),
                        "missing": sum(row["delta"] is None for row in of_class)}
    return {"out": out, "rows": rows, "counts": counts, "histograms": histograms,
            "drifted": sum(row["flag"] == "drifted" for row in rows)}


# COMMAND LINE

def summary_lines(report):
    lines = []
    for row in report["rows"]:
        if row["flag"] == "drifted":
            text = f"{row['cell']} {row['arc']} {row['table']}: {figure_text(row)}"
            lines.append(f"{text}, {one_line(row['note'])}" if row["note"] else text)
    for name, count in report["counts"].items():
        lines.append(f"{name}: {count['drifted']} of {count['arcs']} drifted, {count['missing']} of them missing")
    lines.append(f"{report['drifted']} of {len(report['rows'])} arcs drifted; report in {report['out']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vetch compare",
                                     description="report every arc that drifted between configurations A and B")
    parser.add_argument("a", metavar="A")
    parser.add_argument("b", metavar="B")
    parser.add_argument("--criterion", default="pushout")
    parser.add_argument("--cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", metavar="FOLDER")
    arguments = parser.parse_args(argv)
    try:
        report = compare(arguments.a, arguments.b, arguments.criterion, arguments.cells, root=ROOT,
                         out_folder=arguments.out)
    except (SpecError, OSError) as error:
        print(f"vetch compare: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Exit 1 means drift, so a crash must not leave with Python's own status 1
        traceback.print_exc()
        print(f"vetch compare: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for line in summary_lines(report):
        print(line)
    return 1 if report["drifted"] else 0


if __name__ == "__main__":
    sys.exit(main())
