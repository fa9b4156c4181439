import argparse
import hashlib
import json
import math
import os
import shutil
import sys
from itertools import product
from pathlib import Path

from . import worker
from .cache import files_digest, remove_orphans
from .convergence import convergence_settings
from .drift import CLASSES, THRESHOLD_KEYS, drift_class, drift_thresholds, side_text
from .kit_gate import KitGateError, kit_check_table
from .points import load_results
from .results import (DIGEST, AlteredResults, IncompleteResults, check_measured, measured_digest, recorded_description,
                      rerun_problem)
from .runner import Runner, Stopped, TargetLock, check_workers, stop_on_signals
from .settings import halvings, prepare, search_settings
from .spec import ROOT, TABLE_KINDS, SpecError, bench, is_number, table_names, timing_kind

REPORT = "noise"
REMEASURES = ("shifted", "finer")
FIGURE_DIGITS = 9  # threshold units, so that a threshold of exactly twice the noise passes

# The shifted search starts its first bracket this far above the spec's. Bisection from a bracket only ever
# tries offsets on a lattice of its last step, so a shift of a whole number of steps would ask for the run's own
# data offsets again, take the run's trials from the cache and report no noise. 0.01743 ns lies about half a step
# between them at first_bracket_ns [-0.4, 0.8] and resolution 0.5 ps, and check_shift refuses settings under
# which it does not.
SHIFT_NS = 0.01743


class NoiseError(ValueError):
    pass


# CLASSES OF ARCS

def noise_class(timing_type, table, where):
    try:
        return drift_class(timing_type, table, where)
    except SpecError as error:
        raise NoiseError(str(error)) from None


def described_classes(description):
    """Classes that the cell's description has arcs of, whether or not a run measured them."""
    found, where = set(), description["path"]
    for arc in description.get("delay", []):
        found |= {noise_class(arc["timing_type"], name, where) for name in table_names(arc["timing_type"], where)}
    for arc in description.get("constraint", []):
        found |= {noise_class(timing_type, name, where) for timing_type in arc["types"]
                  for name in TABLE_KINDS["constraint"]}
    if description.get("inputs"):
        found.add("capacitance")
    return [name for name in CLASSES if name in found]


# RESULTS

def same_axis(values, wanted):
    return (isinstance(values, list) and len(values) == len(wanted)
            and all(is_number(value) and math.isclose(value, other, rel_tol=1e-9) for value, other in zip(values, wanted)))


def comparison_arcs(results, description, where):
    """Every arc of a result with its kind, data pin and comparison tables, each checked to lie on the run's
    comparison grid."""
    grid = results.get("comparison_grid")
    if not isinstance(grid, dict) or not all(isinstance(grid.get(kind), dict) for kind in ("delay", "constraint")):
        raise NoiseError(f"{where}: records no comparison_grid")
    arcs = []
    for number, arc in enumerate(results["arcs"]):
        if not isinstance(arc, dict) or not all(key in arc for key in ("pin", "related_pin", "timing_type", "group")):
            raise NoiseError(f"{where}: arc {number} is not an arc with pin, related_pin, timing_type and group")
        arc_where = f"{where}: {arc['group']}"
        if not isinstance(arc.get("comparison"), dict) or not arc["comparison"]:
            raise NoiseError(f"{arc_where}: holds no comparison tables")
        try:
            kind = timing_kind(arc["timing_type"], arc_where)
            names = table_names(arc["timing_type"], arc_where)
        except SpecError as error:
            raise NoiseError(str(error)) from None
        unknown = sorted(set(arc["comparison"]) - set(names))
        if unknown:
            raise NoiseError(f"{arc_where}: {', '.join(unknown)} is no {kind} table")
        missing = [name for name in names if name not in arc["comparison"]]
        if kind == "delay" and missing:
            raise NoiseError(f"{arc_where}: no comparison {', '.join(missing)} table")
        names = [name for name in names if name in arc["comparison"]]
        for name in names:
            table = arc["comparison"][name]
            try:
                kit_check_table(table, f"{arc_where} comparison {name}")
            except KitGateError as error:
                raise NoiseError(str(error)) from None
            for axis in ("index_1", "index_2"):
                if not same_axis(table[axis], grid[kind].get(axis)):
                    raise NoiseError(f"{arc_where}: the comparison {name} table's {axis} is not the run's "
                                     f"comparison grid")
            noise_class(arc["timing_type"], name, arc_where)

        matches = [entry for entry in description.get(kind, [])
                   if (entry["pin"], entry["related_pin"], entry.get("when")) == (arc["pin"], arc["related_pin"], arc.get("when"))
                   and arc["timing_type"] in (entry.get("types") or [entry.get("timing_type")])]
        if len(matches) != 1:
            raise NoiseError(f"{arc_where}: {description['path']} describes {len(matches)} such {kind} arcs")
        data = matches[0]["data"] if kind == "delay" else arc["pin"]
        arcs.append({"arc": arc, "kind": kind, "data": data, "names": names, "where": arc_where})
    return arcs


def capacitance_states(results, description, where):
    states = results.get("capacitance_states")
    if not isinstance(states, list):
        raise NoiseError(f"{where}: records no capacitance_states")
    for number, state in enumerate(states):
        pin = state.get("pin") if isinstance(state, dict) else None
        if pin not in description["inputs"]:
            raise NoiseError(f"{where}: capacitance state {number} names no input pin of the cell")
        others = [other for other in description["inputs"] if other != pin]
        side = state.get("side")
        if not isinstance(side, dict) or sorted(side) != sorted(others) or not all(
                isinstance(level, bool) for level in side.values()):
            raise NoiseError(f"{where}: capacitance state {number} of {pin} does not set every other input high or low")
        if not all(is_number(state.get(edge)) for edge in ("rise", "fall")):
            raise NoiseError(f"{where}: capacitance state {number} of {pin} holds no rise and fall values")
    return states


def check_run(results, run, where):
    """The re-measurement must simulate what the run simulated: the same description, corner, criterion,
    configuration, netlist and models."""
    description = recorded_description(results, where)
    problem = rerun_problem(results, run, description, where)
    if problem:
        raise NoiseError(problem)
    inputs = results.get("inputs") if isinstance(results.get("inputs"), dict) else {}
    present = {"netlist": hashlib.sha256(run["netlist"].encode()).hexdigest(), "models": files_digest([run["models"]])}
    for key, digest in present.items():
        if inputs.get(key) != digest:
            raise NoiseError(f"{where}: the {key} hashed {digest} now, not the run's {inputs.get(key)}; run the "
                             f"target again")
    return description


# THE SHIFTED BRACKET

def check_shift(search):
    """SHIFT_NS must fall between the bisection points of the first bracket and must not be a whole number of
    resolution steps."""
    width = 2 * search["first_span_s"]
    step = width / 2 ** halvings(width, search["resolution_s"])
    shift = SHIFT_NS * 1e-9
    for what, length, low, high in (("the last bisection step of the first bracket", step, 0.25, 0.75),
                                    ("[search] resolution_ns", search["resolution_s"], 0.05, 0.95)):
        fraction = (shift / length) % 1
        if not low <= fraction <= high:
            raise NoiseError(f"the bracket shift of {SHIFT_NS:g} ns is {shift / length:.3f} times {what} "
                             f"({length * 1e12:.4g} ps), so the shifted searches would repeat the run's offsets; "
                             f"choose another SHIFT_NS")
    return shift


# PLAN

def plan_calls(cell, arcs, states, search, criterion, drive, finer):
    """The entries to measure again, and the worker calls with the entries and re-measurement that each one
    gives. Constraint searches go first, as they run longest."""
    entries, searches, delays, capacitances = [], [], [], []
    shift = check_shift(search)

    def add(base, name, table, x, y, value):
        entries.append(dict(base, cell=cell, table=table, index_1=x, index_2=y, value=value, remeasured={},
                            differences={}))
        entries[-1]["class"] = name
        return len(entries) - 1

    for item in arcs:
        arc = item["arc"]
        base = {"arc": arc["group"], "pin": arc["pin"], "related_pin": arc["related_pin"],
                "timing_type": arc["timing_type"], "when": arc.get("when")}
        first = arc["comparison"][item["names"][0]]
        points = list(product(enumerate(first["index_1"]), enumerate(first["index_2"])))
        if item["kind"] == "delay":
            for (i, x), (j, y) in points:
                targets = [(add(base, noise_class(arc["timing_type"], name, item["where"]), name, x, y,
                                arc["comparison"][name]["values"][i][j]), ("outputs", arc["pin"], name))
                           for name in item["names"]]
                call = (worker.delay_point, (item["data"], arc["pin"], x, y, drive, finer, arc["related_pin"],
                                             arc.get("when")))
                delays.append((call, "finer", targets))
            continue
        check = arc["timing_type"].split("_")[0]
        for name in item["names"]:
            for (i, x), (j, y) in points:
                index = add(base, noise_class(arc["timing_type"], name, item["where"]), name, x, y,
                            arc["comparison"][name]["values"][i][j])
                for remeasure, guess, width, tstep in (
                        ("shifted", search["first_guess_s"] + shift, search["first_span_s"], None),
                        ("finer", None, None, finer)):
                    call = (worker.constraint_point, (arc["pin"], check, name == "rise_constraint", x, y, guess, width,
                                                      criterion, search, drive, tstep, arc.get("when")))
                    searches.append((call, remeasure, [(index, ("value",))]))

    for state in states:
        base = {"arc": f"capacitance:{state['pin']}({side_text(state['side'])})", "pin": state["pin"],
                "side": state["side"]}
        targets = [(add(base, "capacitance", edge, None, None, state[edge]), (edge,)) for edge in ("rise", "fall")]
        capacitances.append(((worker.capacitance, (state["pin"], state["side"], finer)), "finer", targets))
    return entries, searches + delays + capacitances


def take(entries, calls, outcomes):
    for (_, remeasure, targets), outcome in zip(calls, outcomes):
        for index, path in targets:
            value = outcome
            for key in path:
                value = value[key]
            entry = entries[index]
            if not is_number(value):
                raise NoiseError(f"{place_text(entry)}: the {remeasure} re-measurement gave {value!r}")
            entry["remeasured"][remeasure] = value
            entry["differences"][remeasure] = value - entry["value"]


# FIGURES

def place_text(entry):
    where = f"{entry['cell']} {entry['arc']} {entry['table']}"
    if entry["index_1"] is None:
        return where
    unit = (1e12, "pF") if entry["class"] in ("delay", "slew") else (1e9, "ns")
    return f"{where} at {entry['index_1'] * 1e9:.4g} ns, {entry['index_2'] * unit[0]:.4g} {unit[1]}"


def largest(candidates):
    """The candidate whose signed difference has the largest magnitude, the first of equal magnitudes."""
    best = None
    for candidate in candidates:
        if best is None or abs(candidate["difference"]) > abs(best["difference"]):
            best = candidate
    return best


def candidates(entries, name):
    for number, entry in enumerate(entries):
        if entry["class"] != name:
            continue
        for remeasure in REMEASURES:
            if remeasure in entry["differences"]:
                yield {"difference": entry["differences"][remeasure], "remeasure": remeasure, "entry": number,
                       "cell": entry["cell"], "arc": entry["arc"], "table": entry["table"],
                       "index_1": entry["index_1"], "index_2": entry["index_2"]}


def class_figures(entries):
    """The largest noise of each class, or None for a class without entries."""
    return {name: largest(candidates(entries, name)) for name in CLASSES}


# MEASUREMENT

def measure(results_path, workers, spec_path=None):
    """The noise report of one result file, or an exception naming what could not be measured."""
    results = load_results(results_path)
    where = str(results_path)
    try:
        run = prepare(results["cell"], results["config"]["name"], results["criterion"]["name"], spec_path)
        description = check_run(results, run, where)
        cell_classes = described_classes(description)
        converge = convergence_settings(run["spec"], str(run["spec_path"]))
    except (AlteredResults, IncompleteResults) as error:
        raise NoiseError(str(error)) from None
    arcs = comparison_arcs(results, description, where)
    states = capacitance_states(results, description, where)
    search = search_settings(run["spec"])
    tstep = run["config"]["tstep_ns"] * 1e-9
    finer = tstep * converge["tstep_factor"]
    entries, calls = plan_calls(results["cell"], arcs, states, search, run["criterion"], results["drive"]["settle"],
                                finer)

    # A folder beside the run's own, so that the run's failed decks stay in place
    job = dict(run["job"], run_folder=run["job"]["run_folder"] + ".noise")
    shutil.rmtree(job["run_folder"], ignore_errors=True)
    remove_orphans(job["cache_folder"])
    with Runner(job, workers, run["spec"]["limits"]["session_restarts"]) as runner:
        outcomes = runner.map([call for call, _, _ in calls])

    versions = {outcome["ngspice"] for outcome in outcomes}
    if versions != {results["inputs"].get("ngspice")}:
        raise NoiseError(f"{where}: the run used ngspice {results['inputs'].get('ngspice')}, the re-measurement "
                         f"{sorted(versions)}")
    take(entries, calls, outcomes)
    report = {
        "report": REPORT, "cell": results["cell"], "corner": results["corner"], "config": results["config"],
        "criterion": results["criterion"], "fingerprint": results.get("fingerprint"),
        "mode": results.get("mode", "full"), "results_sha256": results[DIGEST], "cell_classes": cell_classes,
        "settings": {"tstep_ns": tstep * 1e9, "finer_tstep_ns": finer * 1e9,
                     "resolution_ns": search["resolution_s"] * 1e9,
                     "first_bracket_ns": list(run["spec"]["search"]["first_bracket_ns"]), "shift_ns": SHIFT_NS},
        "remeasures": {
            "shifted": "constraint searched from the first bracket shifted by shift_ns, at tstep_ns",
            "finer": "simulated again at finer_tstep_ns, a constraint searched from the unshifted first bracket",
        },
        "classes": class_figures(entries), "entries": entries,
        "trials": {key: sum(outcome["trials"][key] for outcome in outcomes) for key in ("simulated", "cached")},
        "ngspice": versions.pop(),
    }
    report[DIGEST] = measured_digest(json.loads(json.dumps(report)))
    return report


def write_report(report, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f"{out.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(json.dumps(report, indent=1) + "\n")
        os.replace(temporary, out)
    finally:
        temporary.unlink(missing_ok=True)


def figure_text(name, value):
    _, scale, unit = THRESHOLD_KEYS[name]
    return f"{value / scale:+.4g} {unit}"


def measure_main(arguments):
    out = Path(arguments.out)
    try:
        stop_on_signals()
        with TargetLock(out.with_suffix(".lock")):
            out.unlink(missing_ok=True)
            check_workers(arguments.workers)
            report = measure(arguments.results, arguments.workers, arguments.spec)
            write_report(report, out)
    except Stopped as stop:
        print(f"vetch noise: stopped by {stop}; workers ended", file=sys.stderr)
        return 128 + stop.signal
    except (ValueError, RuntimeError, OSError) as error:
        print(f"vetch noise: {error}", file=sys.stderr)
        return 1
    for name, figure in report["classes"].items():
        if figure is None:
            print(f"{report['cell']} {name}: no entry")
            continue
        print(f"{report['cell']} {name}: largest noise {figure_text(name, figure['difference'])} "
              f"({figure['remeasure']}) at {place_text(report['entries'][figure['entry']])}")
    print(f"{out}: {len(report['entries'])} entries, {report['trials']['simulated']} trials simulated, "
          f"{report['trials']['cached']} from the cache")
    return 0


# CHECK OF THE THRESHOLDS

def thresholds_of(spec, where):
    try:
        return drift_thresholds(spec, where)
    except SpecError as error:
        raise NoiseError(str(error)) from None


def load_report(path):
    """A noise report, refused when missing, garbled or changed after it was written."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise report")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: not a noise report ({error})") from None
    try:
        check_measured(report, path, after="the noise measurement wrote it")
    except AlteredResults as error:
        raise NoiseError(str(error)) from None
    if report.get("report") != REPORT:
        raise NoiseError(f"{path}: not a noise report (report {report.get('report')!r})")
    if not isinstance(report.get("cell"), str):
        raise NoiseError(f"{path}: names no cell")
    classes = report.get("cell_classes")
    if not isinstance(classes, list) or not set(classes) <= set(CLASSES):
        raise NoiseError(f"{path}: cell_classes {classes!r} is not a list of {', '.join(CLASSES)}")
    entries = report.get("entries")
    if not isinstance(entries, list) or not entries:
        raise NoiseError(f"{path}: holds no entries")
    for number, entry in enumerate(entries):
        if not isinstance(entry, dict) or entry.get("class") not in CLASSES:
            raise NoiseError(f"{path}: entry {number} has no class of {', '.join(CLASSES)}")
        differences = entry.get("differences")
        if not isinstance(differences, dict) or not differences or not set(differences) <= set(REMEASURES) or not all(
                is_number(value) for value in differences.values()):
            raise NoiseError(f"{path}: entry {number} ({entry.get('arc')} {entry.get('table')}) holds differences "
                             f"{differences!r}, not numbers of {', '.join(REMEASURES)}")
        for key in ("cell", "arc", "table", "index_1", "index_2"):
            if key not in entry:
                raise NoiseError(f"{path}: entry {number} is missing '{key}'")
    return report


def check(report_paths, spec_path=None):
    """One line a class and the failures; a class fails when its threshold is below twice its largest noise
    over every report."""
    spec_path = Path(spec_path or ROOT / "spec" / "bench.toml")
    thresholds = thresholds_of(bench(spec_path), str(spec_path))
    reports = [(str(path), load_report(path)) for path in report_paths]
    lines, failures = [], []
    for name in CLASSES:
        key, scale, unit = THRESHOLD_KEYS[name]
        threshold = thresholds[name]
        found = largest(dict(candidate, report=path) for path, report in reports
                        for candidate in candidates(report["entries"], name))
        if found is None:
            cells = sorted({report["cell"] for _, report in reports if name in report["cell_classes"]})
            if cells:
                failures.append(f"{name}: not judged; no report holds an entry of this class, though "
                                f"{', '.join(cells)} has arcs of it")
            else:
                lines.append(f"{name}: not judged; no cell of the reports "
                             f"({', '.join(sorted({report['cell'] for _, report in reports}))}) has an arc of this class")
            continue
        noise = round(found["difference"] / scale, FIGURE_DIGITS)
        twice = round(2 * abs(found["difference"]) / scale, FIGURE_DIGITS)
        entry = next(report for path, report in reports if path == found["report"])["entries"][found["entry"]]
        place = f"{found['report']} entry {found['entry']} ({place_text(entry)}, {found['remeasure']})"
        lines.append(f"{name}: largest noise {noise:+.4g} {unit} at {place}, twice {twice:.4g} {unit}, threshold "
                     f"{threshold:g} {unit} ([drift.thresholds] {key}), {'pass' if threshold >= twice else 'FAIL'}")
        if threshold < twice:
            failures.append(f"{name}: [drift.thresholds] {key} = {threshold:g} {unit} is below twice the largest "
                            f"noise, {twice:.4g} {unit}, at {place}")
    return lines, failures


def check_main(arguments):
    try:
        lines, failures = check(arguments.reports, arguments.spec)
    except (ValueError, OSError) as error:
        print(f"vetch noise: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for line in failures:
        print(line, file=sys.stderr)
    return 1 if failures else 0


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vetch.noise")
    commands = parser.add_subparsers(dest="command", required=True)

    measure_command = commands.add_parser("measure", help="measure again every comparison point of a result and "
                                                          "report the noise of each class")
    measure_command.add_argument("--results", required=True)
    measure_command.add_argument("--out", required=True)
    measure_command.add_argument("--workers", type=int, default=2)
    measure_command.add_argument("--spec")
    measure_command.set_defaults(run=measure_main)

    check_command = commands.add_parser("check", help="hold [drift.thresholds] to twice the largest noise of each "
                                                      "class")
    check_command.add_argument("--spec")
    check_command.add_argument("reports", nargs="+")
    check_command.set_defaults(run=check_main)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
