import json
import shutil
from pathlib import Path

from .budget import Budget, bound_of, error_bounds, refinement_settings, search_trials
from .cache import remove_orphans
from .direct import direct_constraint, direct_delay
from .grid import bilinear, seed, unseen_points
from .kit_gate import REPORT_DIGEST, KitGateError, kit_check_table
from .results import (DIGEST, AlteredResults, IncompleteResults, check_complete, check_measured, measured_digest,
                      recorded_description, rerun_problem)
from .runner import Runner
from .settings import prepare, search_settings
from .spec import table_names, timing_kind
from .stimulus import StimulusError
from .testbench import Drive, layout_class

GATE = "points"


class PointsGateError(ValueError):
    pass


# RESULTS

def load_results(path):
    path = Path(path)
    if not path.is_file():
        raise PointsGateError(f"{path}: no such result file")
    try:
        results = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PointsGateError(f"{path}: not a result file ({error})") from None
    try:
        check_measured(results, path)
    except AlteredResults as error:
        raise PointsGateError(str(error)) from None
    for key in ("cell", "corner", "config", "criterion", "drive", "arcs"):
        if key not in results:
            raise PointsGateError(f"{path}: missing '{key}'")
    for key in ("config", "criterion"):
        if not isinstance(results[key], dict) or not isinstance(results[key].get("name"), str):
            raise PointsGateError(f"{path}: '{key}' names no {key}")
    settle = results["drive"].get("settle") if isinstance(results["drive"], dict) else None
    try:
        Drive(settle if isinstance(settle, dict) else {})
    except (StimulusError, TypeError, ValueError) as error:
        raise PointsGateError(f"{path}: drive settle is not a drive ({error})") from None
    if not settle or not isinstance(results["arcs"], list) or not results["arcs"]:
        raise PointsGateError(f"{path}: no drive or no arcs")
    return results


def gate_arcs(results, description, where, only=None):
    """The arcs of a result with their kind, data pin and tables, checked to hold every table of their kind, or
    in a run of named tables (`only`), each of those."""
    arcs, judged = [], set()
    for number, arc in enumerate(results["arcs"]):
        arc_where = f"{where}: arc {number}"
        if not isinstance(arc, dict) or not isinstance(arc.get("tables"), dict):
            raise PointsGateError(f"{arc_where}: not an arc with tables")
        for key in ("pin", "related_pin", "timing_type", "group"):
            if key not in arc:
                raise PointsGateError(f"{arc_where}: missing '{key}'")
        arc_where = f"{where}: {arc['group']}"
        if arc["timing_type"] not in layout_class(description).timing_types:
            raise PointsGateError(f"{arc_where}: the testbench has no stimulus for {arc['timing_type']}")
        kind = timing_kind(arc["timing_type"], arc_where)
        names = table_names(arc["timing_type"], arc_where)
        if only is not None and kind == "constraint":
            names = tuple(name for name in names if f"{arc['group']} {name}" in only)
        missing = [name for name in names if name not in arc["tables"]]
        if missing:
            raise PointsGateError(f"{arc_where}: no {', '.join(missing)} table")
        unknown = sorted(set(arc["tables"]) - set(names))
        if not names:
            raise PointsGateError(f"{arc_where}: holds no table that the run names")
        if unknown:
            raise PointsGateError(f"{arc_where}: {', '.join(unknown)} is no {kind} table")
        for name in names:
            try:
                kit_check_table(arc["tables"][name], f"{arc_where} {name}")
            except KitGateError as error:
                raise PointsGateError(str(error)) from None
            if (arc["group"], name) in judged:
                raise PointsGateError(f"{arc_where}: two arcs of the group hold {name}")
            judged.add((arc["group"], name))

        matches = [entry for entry in description.get(kind, [])
                   if (entry["pin"], entry["related_pin"], entry.get("when")) == (arc["pin"], arc["related_pin"], arc.get("when"))
                   and arc["timing_type"] in (entry.get("types") or [entry.get("timing_type")])]
        if len(matches) != 1:
            raise PointsGateError(f"{arc_where}: {description['path']} describes {len(matches)} such {kind} arcs")
        data = matches[0]["data"] if kind == "delay" else arc["pin"]
        states = len(layout_class(description).arc_states(description, kind, matches[0]))
        arcs.append({"arc": arc, "kind": kind, "data": data, "where": arc_where, "names": names, "states": states})
    return arcs


# PLAN

def delay_points(arc, names):
    """Unseen points of every table of a delay arc, each once, in order of first appearance."""
    points = {}
    for name in names:
        table = arc["tables"][name]
        for point in unseen_points(table["index_1"], table["index_2"]):
            points.setdefault(point, None)
    return list(points)


def plan(arcs, budget, criterion, settings, least, drive):
    """Worker calls, and for each the budget key and what it measures. Constraint searches go first, as they
    run longest."""
    constraint_calls, delay_calls = [], []
    for entry in arcs:
        arc = entry["arc"]
        if entry["kind"] == "delay":
            points = delay_points(arc, entry["names"])
            budget.plan(arc["group"], len(points) * entry["states"])
            for slew, load in points:
                delay_calls.append(((direct_delay, (entry["data"], arc["pin"], slew, load, drive, arc["related_pin"],
                                                    arc.get("when"))),
                                    (arc["group"], entry, None, (slew, load))))
            continue
        kind = arc["timing_type"].split("_")[0]
        for name in entry["names"]:
            table = arc["tables"][name]
            key = f"{arc['group']} {name}"  # as the run names the table
            points = unseen_points(table["index_1"], table["index_2"])
            budget.plan(key, len(points) * entry["states"])
            for clock_slew, data_slew in points:
                guess, span = seed(table["index_1"], table["index_2"], table["values"], clock_slew, data_slew, least,
                                   settings["seeded_span_s"])
                what = (f"{arc['group']} {name} unseen point at clock slew {clock_slew * 1e9:.4g} ns, "
                        f"data slew {data_slew * 1e9:.4g} ns")
                call = (direct_constraint, (entry["data"], kind, name == "rise_constraint", clock_slew, data_slew,
                                            guess, span, what, criterion, settings, drive, arc.get("when")))
                constraint_calls.append((call, (key, entry, name, (clock_slew, data_slew))))
    return constraint_calls + delay_calls


# COMPARISON

def compare_table(table, direct, bound, where):
    """Each point's direct value against bilinear interpolation of the table, and the table's verdict.

    `direct` maps (index_1, index_2) to the direct value, and `bound` gives the largest error allowed for one.
    """
    tests = []
    for (x, y), value in direct.items():
        interpolated = bilinear(table["index_1"], table["index_2"], table["values"], x, y, where)
        error, limit = interpolated - value, bound(value)
        tests.append({"index_1": x, "index_2": y, "direct": value, "interpolated": interpolated, "error": error,
                      "bound": limit, "pass": abs(error) <= limit})
    if not tests:
        raise PointsGateError(f"{where}: no unseen point")
    worst = max(tests, key=lambda test: abs(test["error"]) / test["bound"])
    misses = sum(not test["pass"] for test in tests)
    return {"points": len(tests), "misses": misses, "pass": misses == 0, "worst": worst, "tests": tests}


def table_reports(arcs, measured, bounds):
    """One entry a table; `measured` maps (group, table name) to the direct values at its unseen points."""
    entries = []
    for entry in arcs:
        arc = entry["arc"]
        bound = bound_of(bounds, entry["kind"])
        for name in entry["names"]:
            table = arc["tables"][name]
            direct = measured[(arc["group"], name)]
            verdict = compare_table(table, direct, lambda value: bound(name, value), f"{entry['where']} {name}")
            entries.append(dict({"group": arc["group"], "table": name, "kind": entry["kind"], "pin": arc["pin"],
                                 "related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
                                 "when": arc.get("when")}, **verdict))
    return entries


def points_report(results, tables, bounds, budget, trials, version):
    report = {"gate": GATE, "cell": results["cell"], "corner": results["corner"], "config": results["config"],
              "criterion": results["criterion"], "bounds": bounds, "tables": tables, "budget": budget.summary(),
              "trials": trials, "ngspice": version, "results_sha256": results.get(DIGEST)}
    report[REPORT_DIGEST] = measured_digest(json.loads(json.dumps(report)), REPORT_DIGEST)
    return report


# GATE RUN

def run_gate(results_path, workers, spec_path=None, cells=None):
    """The report of one result file, or an exception when the gate cannot run."""
    results = load_results(results_path)
    where = str(results_path)
    try:
        description = recorded_description(results, where)
    except (AlteredResults, IncompleteResults) as error:
        raise PointsGateError(str(error)) from None
    only = results.get("only")
    if only is None:
        check_complete(results, description, where)
    elif not isinstance(only, list) or not only or not all(isinstance(key, str) for key in only):
        raise PointsGateError(f"{where}: 'only' = {only!r} names no tables")
    arcs = gate_arcs(results, description, where, only)
    absent = sorted(set(only or ()) - {f"{entry['arc']['group']} {name}" if entry["kind"] == "constraint"
                                       else entry["arc"]["group"] for entry in arcs for name in entry["names"]})
    if absent:
        raise PointsGateError(f"{where}: the run names {', '.join(absent)}, which it does not hold")

    run = prepare(results["cell"], results["config"]["name"], results["criterion"]["name"], spec_path,
                  cells_folder=cells)

    # The gate simulates with the description that stands now, so it must be the one the run used
    problem = rerun_problem(results, run, description, where)
    if problem:
        raise PointsGateError(problem)
    spec = run["spec"]
    bounds = error_bounds(spec, str(run["spec_path"]))
    budget = Budget(search_trials(spec, str(run["spec_path"])))
    least = refinement_settings(spec, str(run["spec_path"]))["least_span_s"]
    calls = plan(arcs, budget, run["criterion"], search_settings(spec), least, results["drive"]["settle"])

    # The gate runs in a folder beside the characterisation's, so that it leaves a run's failed decks in place
    job = dict(run["job"], run_folder=run["job"]["run_folder"] + ".points")
    shutil.rmtree(job["run_folder"], ignore_errors=True)
    remove_orphans(job["cache_folder"])

    def charge(index, outcome):
        budget.charge(calls[index][1][0], outcome["trials"]["simulated"] + outcome["trials"]["cached"])

    with Runner(job, workers, spec["limits"]["session_restarts"]) as runner:
        outcomes = runner.map([call for call, _ in calls], charge)

    versions = {outcome["ngspice"] for outcome in outcomes}
    if len(versions) != 1:
        raise PointsGateError(f"workers ran ngspice versions {sorted(versions)}")
    measured = {}
    for (_, (_, entry, name, point)), outcome in zip(calls, outcomes):
        group = entry["arc"]["group"]
        if name is None:
            for table_name, value in outcome["values"].items():
                measured.setdefault((group, table_name), {})[point] = value
        else:
            measured.setdefault((group, name), {})[point] = outcome["value"]

    # A delay table is compared at its own unseen points alone
    for entry in arcs:
        if entry["kind"] == "delay":
            arc = entry["arc"]
            for name in entry["names"]:
                own = unseen_points(arc["tables"][name]["index_1"], arc["tables"][name]["index_2"])
                found = measured.get((arc["group"], name), {})
                measured[(arc["group"], name)] = {point: found[point] for point in own}

    trials = {key: sum(outcome["trials"][key] for outcome in outcomes) for key in ("simulated", "cached")}
    return points_report(results, table_reports(arcs, measured, bounds), bounds, budget, trials, versions.pop())


# REPORT READING

def points_failures(report, results, where="points report"):
    """Groups with a table that a points report misses, after checking that the report is unchanged, judged
    these results and judges every table of them."""
    try:
        check_measured(report, where, REPORT_DIGEST, "the points gate wrote it")
    except AlteredResults as error:
        raise PointsGateError(str(error)) from None
    if report.get("gate") != GATE:
        raise PointsGateError(f"{where}: not a points report (gate {report.get('gate')!r})")
    if report.get("results_sha256") is None or report["results_sha256"] != results.get(DIGEST):
        raise PointsGateError(f"{where}: judged results with {DIGEST} {report.get('results_sha256')}, not these "
                              f"({results.get(DIGEST)})")
    for key in ("cell", "corner"):
        if report.get(key) is None or report[key] != results.get(key):
            raise PointsGateError(f"{where}: {key} {report.get(key)} is not the results' {results.get(key)}")
    if not isinstance(report.get("tables"), list):
        raise PointsGateError(f"{where}: missing 'tables'")
    verdicts = {}
    for entry in report["tables"]:
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str) for key in ("group", "table")):
            raise PointsGateError(f"{where}: a table entry has no group and table name")
        key = (entry["group"], entry["table"])
        if not isinstance(entry.get("pass"), bool):
            raise PointsGateError(f"{where}: {key[0]} {key[1]} has no pass true or false")
        if key in verdicts:
            raise PointsGateError(f"{where}: {key[0]} {key[1]} is judged twice")
        verdicts[key] = entry["pass"]
    arcs = results.get("arcs")
    if not isinstance(arcs, list):
        raise PointsGateError(f"{where}: the results hold no arcs")
    tables = {(arc.get("group"), name) for arc in arcs if isinstance(arc, dict) for name in arc.get("tables") or {}}
    unjudged = sorted(f"{group} {name}" for group, name in tables - set(verdicts))
    if unjudged:
        raise PointsGateError(f"{where}: no verdict for {', '.join(unjudged)}")
    return {group for (group, _), passed in verdicts.items() if not passed}


# REPORT TEXT

def place_text(kind, x, y):
    if kind == "constraint":
        return f"clock slew {x * 1e9:.3g} ns, data slew {y * 1e9:.3g} ns"
    return f"slew {x * 1e9:.3g} ns, load {y * 1e12:.3g} pF"


def worst_text(entry):
    worst = entry["worst"]
    return (f"worst {worst['error'] * 1e12:.1f} ps at {place_text(entry['kind'], worst['index_1'], worst['index_2'])}, "
            f"bound {worst['bound'] * 1e12:.3g} ps")


def points_line(report, entry):
    return (f"{report['cell']} {report['corner']} {entry['group']} {entry['table']}: {worst_text(entry)}, "
            f"{entry['misses']} of {entry['points']} points over, {'pass' if entry['pass'] else 'MISS'}")


def points_markdown(report):
    lines = [
        f"# Unseen points of {report['cell']} at {report['corner']}",
        "",
        "Each table is interpolated bilinearly at the point one third of the way into every cell of its index and "
        "compared with a direct simulation there (a search for constraints). The error is the table minus the "
        "direct value.",
        "",
        "| Group | Table | Points | Over bound | Worst error | At | Bound | Result |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for entry in report["tables"]:
        worst = entry["worst"]
        lines.append(
            f"| {entry['group']} | {entry['table']} | {entry['points']} | {entry['misses']} "
            f"| {worst['error'] * 1e12:.1f} ps | {place_text(entry['kind'], worst['index_1'], worst['index_2'])} "
            f"| {worst['bound'] * 1e12:.3g} ps | {'pass' if entry['pass'] else 'miss'} |"
        )
    return "\n".join(lines) + "\n"
