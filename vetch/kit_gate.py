import json
import math
from pathlib import Path

import numpy

from . import kit
from .liberty.reader import INDEX_TOLERANCE, KitLiberty, LibertyReadError, counterpart
from .results import DIGEST, AlteredResults, check_measured, measured_digest
from .spec import TABLE_KINDS, SpecError, bench, timing_kind

# Delays and constraints are judged, transitions reported beside the delays
KIT_TABLES = {"delay": TABLE_KINDS["delay"][:2], "constraint": TABLE_KINDS["constraint"]}
TRANSITION_TABLES = TABLE_KINDS["delay"][2:]

FIGURE_DIGITS = 6
REPORT_DIGEST = "report_sha256"


class KitGateError(ValueError):
    pass


# KIT LIBERTY

def kit_library(corner, spec=None):
    spec = spec or bench()
    if corner not in spec["corners"]:
        raise KitGateError(f"corner {corner} is not in the spec")
    return KitLiberty(kit.liberty_path(corner, spec))


def kit_groups(cell, corner, spec=None):
    return kit_library(corner, spec).timing_groups(cell)


# RESULTS

def kit_check_table(table, where):
    if not isinstance(table, dict) or not {"index_1", "index_2", "values"} <= table.keys():
        raise KitGateError(f"{where}: a table needs index_1, index_2 and values")
    try:
        values = numpy.array(table["values"], dtype=float)
        index_1 = numpy.array(table["index_1"], dtype=float)
        index_2 = numpy.array(table["index_2"], dtype=float)
    except (TypeError, ValueError):
        raise KitGateError(f"{where}: values are not a full grid of numbers") from None
    if index_1.ndim != 1 or index_2.ndim != 1 or values.shape != (len(index_1), len(index_2)):
        raise KitGateError(f"{where}: values do not fit index_1 and index_2")
    if not (numpy.isfinite(values).all() and numpy.isfinite(index_1).all() and numpy.isfinite(index_2).all()):
        raise KitGateError(f"{where}: table holds a value that is not finite")
    if (numpy.diff(index_1) <= 0).any() or (numpy.diff(index_2) <= 0).any():
        raise KitGateError(f"{where}: index values do not rise")


def kit_load_results(path):
    path = Path(path)
    if not path.is_file():
        raise KitGateError(f"{path}: no such result file")
    try:
        results = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitGateError(f"{path}: not a result file ({error})") from None
    if not isinstance(results, dict):
        raise KitGateError(f"{path}: not a result file")
    try:
        check_measured(results, path)
    except AlteredResults as error:
        raise KitGateError(str(error)) from None
    for key in ("cell", "corner", "kit_liberty", "arcs"):
        if key not in results:
            raise KitGateError(f"{path}: missing '{key}'")
    if not isinstance(results["arcs"], list) or not results["arcs"]:
        raise KitGateError(f"{path}: no arcs")
    for number, arc in enumerate(results["arcs"]):
        where = f"{path}: arc {number}"
        if not isinstance(arc, dict):
            raise KitGateError(f"{where}: not an arc")
        for key in ("pin", "related_pin", "timing_type", "group", "tables"):
            if key not in arc:
                raise KitGateError(f"{where}: missing '{key}'")
        if not isinstance(arc["tables"], dict):
            raise KitGateError(f"{where}: tables is not a table map")
        for name, table in arc["tables"].items():
            kit_check_table(table, f"{where} {name}")
    return results


# COMPARISON

def kit_kind(timing_type):
    try:
        return timing_kind(timing_type)
    except SpecError:
        raise KitGateError(f"timing_type {timing_type} has no kit gate") from None


def kit_counterpart(arc, kit_groups):
    try:
        return counterpart(kit_groups, arc)
    except LibertyReadError as error:
        raise KitGateError(str(error)) from None


def kit_index_pairs(ours, theirs):
    pairs = []
    for i, value in enumerate(ours):
        for k, other in enumerate(theirs):
            if math.isclose(value, other, rel_tol=INDEX_TOLERANCE):
                pairs.append((i, k))
                break
    return pairs


def kit_size(theirs):
    return len(theirs["index_1"]) * len(theirs["index_2"])


def kit_points(ours, theirs, where):
    if "error" in theirs:
        raise KitGateError(theirs["error"])
    if "index_2" not in theirs:
        raise KitGateError(f"{where}: the kit table has one index, ours two")
    rows = kit_index_pairs(ours["index_1"], theirs["index_1"])
    columns = kit_index_pairs(ours["index_2"], theirs["index_2"])
    if not rows or not columns:
        raise KitGateError(f"{where}: no index point in common with the kit")

    # Two of our index values on one kit value fail, as they would count one kit point twice
    for axis, pairs in (("index_1", rows), ("index_2", columns)):
        matched = [k for _, k in pairs]
        if len(set(matched)) < len(matched):
            raise KitGateError(f"{where}: two {axis} values of the result match one kit index value")
    compared, held = len(rows) * len(columns), kit_size(theirs)
    if compared < held:
        raise KitGateError(f"{where}: compares {compared} of the kit's {held} points")

    points = []
    for i, k in rows:
        for j, l in columns:
            points.append({
                "index_1": ours["index_1"][i],
                "index_2": ours["index_2"][j],
                "ours": ours["values"][i][j],
                "kit": theirs["values"][k][l],
            })
    return points


def kit_error(kind, ours, theirs, where):
    if kind == "constraint":
        return abs(ours - theirs) * 1e12
    if theirs <= 0:
        raise KitGateError(f"{where}: kit delay {theirs} s is not positive")
    return abs(ours - theirs) / theirs * 100


def kit_table_names(arc, counterpart, names, where):
    present = [name for name in names if name in arc["tables"] or name in counterpart]
    for name in present:
        if name not in arc["tables"]:
            raise KitGateError(f"{where}: {name} is in the kit but not in the result")
        if name not in counterpart:
            raise KitGateError(f"{where}: {name} is in the result but not in the kit")
    return present


def kit_compare(arcs, kit_groups, names, kind, where):
    """The compared points, and the number of points the kit's tables hold."""
    compared = []
    held = 0
    for arc in arcs:
        counterpart = kit_groups[kit_counterpart(arc, kit_groups)]
        arc_where = f"{where} pin {arc['pin']} {arc['timing_type']} when {arc.get('when')}"
        for name in kit_table_names(arc, counterpart, names, arc_where):
            table_where = f"{arc_where} {name}"
            points = kit_points(arc["tables"][name], counterpart[name], table_where)
            held += kit_size(counterpart[name])
            for point in points:
                point["error"] = kit_error(kind, point["ours"], point["kit"], table_where)
                point.update(
                    table=name, pin=arc["pin"], related_pin=arc["related_pin"],
                    timing_type=arc["timing_type"], when=arc.get("when"),
                )
                compared.append(point)
    return compared, held


def kit_worst(points):
    worst = points[0]
    for point in points[1:]:
        if point["error"] > worst["error"]:
            worst = point
    return worst


def kit_group_report(name, arcs, kit_groups, bounds):
    kinds = {kit_kind(arc["timing_type"]) for arc in arcs}
    if len(kinds) != 1:
        raise KitGateError(f"group {name}: mixes delay and constraint arcs")
    kind = kinds.pop()
    where = f"group {name}"

    points, held = kit_compare(arcs, kit_groups, KIT_TABLES[kind], kind, where)
    if not points:
        raise KitGateError(f"{where}: no {' or '.join(KIT_TABLES[kind])} table on either side")
    errors = [point["error"] for point in points]

    # Rounding drops float noise, so a figure exactly at its bound passes
    value = round(float(numpy.median(errors)), FIGURE_DIGITS)
    bound = bounds["kit_delay_median_pct" if kind == "delay" else "kit_constraint_median_ps"]
    report = {
        "group": name,
        "kind": kind,
        "figure": "median_pct" if kind == "delay" else "median_ps",
        "value": value,
        "bound": bound,
        "pass": value <= bound,
        "points": len(points),
        "kit_points": held,
        "worst": kit_worst(points),
        "arcs": [
            {
                "pin": arc["pin"],
                "related_pin": arc["related_pin"],
                "timing_type": arc["timing_type"],
                "when": arc.get("when"),
                "kit_when": kit_counterpart(arc, kit_groups)[3],
            }
            for arc in arcs
        ],
    }
    if kind == "delay":
        transitions, _ = kit_compare(arcs, kit_groups, TRANSITION_TABLES, kind, where)
        median = numpy.median([point["error"] for point in transitions]) if transitions else None
        report["transition_median_pct"] = None if median is None else round(float(median), FIGURE_DIGITS)
    return report


def kit_report(results, kit_groups, bounds):
    groups = {}
    for arc in results["arcs"]:
        groups.setdefault(arc["group"], []).append(arc)
    report = {
        "cell": results["cell"],
        "corner": results["corner"],
        "kit_liberty": results["kit_liberty"],
        "groups": [kit_group_report(name, arcs, kit_groups, bounds) for name, arcs in groups.items()],
    }
    for key in ("config", "criterion"):
        if key in results:
            report[key] = results[key]

    # The writer takes its leave-out list from this report, so it carries the digest of the results it judged
    # and one of its own
    report["results_sha256"] = results.get(DIGEST)
    report[REPORT_DIGEST] = measured_digest(json.loads(json.dumps(report)), REPORT_DIGEST)
    return report


def kit_bounds(spec=None, flavour="plain"):
    """The gate's bounds. Extracted netlists are held to the tighter delay median."""
    spec = spec or bench()
    gates = spec.get("gates", {})
    delay_key = {"plain": "kit_delay_median_pct", "extracted_c": "kit_delay_median_extracted_pct"}.get(flavour)
    if delay_key is None:
        raise SpecError(f"netlist flavour {flavour} has no kit bound")
    bounds = {}
    for key, source in (("kit_delay_median_pct", delay_key), ("kit_constraint_median_ps", "kit_constraint_median_ps")):
        if not isinstance(gates.get(source), (int, float)):
            raise SpecError(f"spec [gates] has no number '{source}'")
        bounds[key] = gates[source]
    return bounds


def kit_failures(report, results, where="kit report"):
    """Groups that a kit report fails, after checking that it is unchanged, judged these results and judges every
    group of them."""
    try:
        check_measured(report, where, REPORT_DIGEST, "the kit gate wrote it")
    except AlteredResults as error:
        raise KitGateError(str(error)) from None
    if report.get("results_sha256") is None or report["results_sha256"] != results.get(DIGEST):
        raise KitGateError(f"{where}: judged results with {DIGEST} {report.get('results_sha256')}, not these "
                           f"({results.get(DIGEST)})")
    for key in ("cell", "corner"):
        if not isinstance(report, dict) or report.get(key) is None:
            raise KitGateError(f"{where}: missing '{key}'")
        if report[key] != results.get(key):
            raise KitGateError(f"{where}: {key} {report[key]} is not the results' {results.get(key)}")
    if not isinstance(report.get("groups"), list):
        raise KitGateError(f"{where}: missing 'groups'")
    verdicts = {}
    for entry in report["groups"]:
        group = entry.get("group") if isinstance(entry, dict) else None
        if group is None:
            raise KitGateError(f"{where}: a group entry has no name")
        if not isinstance(entry.get("pass"), bool):
            raise KitGateError(f"{where}: group {group} has no pass true or false")
        if group in verdicts:
            raise KitGateError(f"{where}: group {group} is judged twice")
        verdicts[group] = entry["pass"]
    arcs = results.get("arcs")
    if not isinstance(arcs, list):
        raise KitGateError(f"{where}: the results hold no arcs")
    unjudged = {arc.get("group") for arc in arcs} - set(verdicts)
    if unjudged:
        raise KitGateError(f"{where}: no verdict for groups {sorted(unjudged)}")
    return {group for group, passed in verdicts.items() if not passed}


# REPORT TEXT

def kit_figure_text(kind, value):
    if kind == "delay":
        return f"median {value:.1f}%"
    return f"median {value:.1f} ps"


def kit_bound_text(kind, bound):
    return f"{bound:g}%" if kind == "delay" else f"{bound:g} ps"


def kit_worst_text(group):
    worst = group["worst"]
    if group["kind"] == "delay":
        return f"{worst['error']:.1f}% {worst['table']} at {worst['index_1'] * 1e9:g} ns, {worst['index_2'] * 1e12:g} pF"
    return f"{worst['error']:.1f} ps {worst['table']} at {worst['index_1'] * 1e9:g} ns, {worst['index_2'] * 1e9:g} ns"


def kit_line(report, group):
    result = "pass" if group["pass"] else "MISS"
    return (
        f"{report['cell']} {report['corner']} {group['group']}: "
        f"{kit_figure_text(group['kind'], group['value'])}, bound {kit_bound_text(group['kind'], group['bound'])}, "
        f"{group['points']} points, {result}"
    )


def kit_markdown(report):
    lines = [
        f"# Kit agreement of {report['cell']} at {report['corner']}",
        "",
        f"Compared with {report['kit_liberty']} on every index point of the kit's tables.",
        "",
        "| Group | Kind | Figure | Bound | Points | Worst | Transition | Result |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for group in report["groups"]:
        transition = group.get("transition_median_pct")
        lines.append(
            f"| {group['group']} | {group['kind']} | {kit_figure_text(group['kind'], group['value'])} "
            f"| {kit_bound_text(group['kind'], group['bound'])} | {group['points']} of {group['kit_points']} "
            f"| {kit_worst_text(group)} "
            f"| {'' if transition is None else kit_figure_text('delay', transition)} "
            f"| {'pass' if group['pass'] else 'miss'} |"
        )
    return "\n".join(lines) + "\n"
