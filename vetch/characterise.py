import ast
import hashlib
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import kit, worker
from .cache import files_digest, remove_orphans
from .convergence import ConvergenceError, failure_lines
from .ngspice import SessionDead
from .plan import DRIVE, plan_cell
from .results import DIGEST, check_measured, measured_digest
from .runner import CharacterisationError, Progress, Runner, TargetLock, check_workers
from .settings import prepare
from .spec import ROOT, description_digest, read_toml, short_name
from .tables import (arcs_of, convergence_jobs, convergence_tables, refinement_job, search_counts, start_tables,
                     take_point)
from .testbench import template_digest


MEASURED_KEYS = ("comparison_grid", "arcs", "capacitance_states")


# RUN FINGERPRINT

def sha256_text(text):
    return hashlib.sha256(text.encode()).hexdigest()


PACKAGE = Path(__file__).resolve().parent
RUN_ENTRIES = ("characterise.py", "worker.py")


def module_file(folder, name):
    """The file of a module of the package, or None outside it."""
    path = folder.joinpath(*name.split(".")) if name else folder
    for candidate in (path.with_suffix(".py"), path / "__init__.py"):
        if candidate.is_file() and candidate.resolve().is_relative_to(PACKAGE):
            return candidate.resolve()
    return None


def run_modules(entries=RUN_ENTRIES):
    """Every module of the package that a run imports, followed through relative imports from its entries;
    modules that only read results (compare, the gates, the writer) are not among them."""
    found, waiting = set(), [PACKAGE / entry for entry in entries]
    while waiting:
        path = waiting.pop()
        if path in found:
            continue
        found.add(path)
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if not isinstance(node, ast.ImportFrom) or node.level == 0:
                continue
            folder = path.parent
            for _ in range(node.level - 1):
                folder = folder.parent
            names = [node.module] if node.module else []
            names += [f"{node.module}.{alias.name}" if node.module else alias.name for alias in node.names]
            for name in names:
                target = module_file(folder, name)
                if target is not None:
                    waiting.append(target)
                    if target.name != "__init__.py" and target.parent != PACKAGE:
                        waiting.append(target.parent / "__init__.py")
    return sorted(found)


def source_digest():
    """sha256 of the modules a run imports and of the deck templates."""
    digest = hashlib.sha256()
    paths = run_modules() + sorted(PACKAGE.rglob("*.sp"))
    for path in paths:
        digest.update(f"{path.relative_to(PACKAGE)}:{hashlib.sha256(path.read_bytes()).hexdigest()}\n".encode())
    return digest.hexdigest()


def spec_digest(spec_path, config_paths):
    """sha256 of the bench spec as read, less the drift thresholds, which only compare reads, and of the
    configuration files as written."""
    spec = read_toml(spec_path)
    spec.get("drift", {}).pop("thresholds", None)
    text = json.dumps(spec, sort_keys=True) + "".join(Path(path).read_text() for path in config_paths)
    return sha256_text(text)


def inputs_of(spec_path, config, description, netlist, models, version, spec, tables, only=None, criterion=None,
              comparison_only=False):
    """Hashes of everything a result depends on, and the tables run: a change in any of them makes committed
    Liberty stale. `models` is the model library, and every file it reads is hashed."""
    inputs = {
        "tables": ",".join(tables) + (f" only {';'.join(only)}" if only else ""),
        "mode": "comparison" if comparison_only else "full",
        "criterion_settings": sha256_text(json.dumps(criterion, sort_keys=True)),
        "decks": template_digest(),
        "models": files_digest([models]),
        "source": source_digest(),
        "spec": spec_digest(spec_path, config.get("paths", [config["path"]])),
        "cell": description_digest(description),
        "netlist": sha256_text(netlist),
        "ngspice": version,
        "kit_liberty": hashlib.sha256(kit.liberty_path(config["corner"], spec).read_bytes()).hexdigest(),
        "lef": hashlib.sha256(kit.kit_path("lef", spec).read_bytes()).hexdigest(),
    }
    return inputs, sha256_text(json.dumps(inputs, sort_keys=True))


def project_path(path):
    """A path inside the project as it stands in the tree, so that result files of two clones compare equal."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def result_path(cell, config_name, criterion_name, out=None, comparison_only=False):
    """A full run's result, or a comparison-only run's under drift/."""
    folder = ROOT / "build" / "results" / config_name / criterion_name
    return Path(out or (folder / "drift" if comparison_only else folder) / f"{cell}.json")


def failure_path(out):
    """The failure record beside a result path."""
    out = Path(out)
    return out.with_name(f"{out.name.removesuffix('.json')}.failed.json")


def ngspice_version():
    """The version that libngspice reports, read in a process of its own, since one process holds one session."""
    command = [sys.executable, "-c", "from vetch.ngspice import Session; print(Session().version)"]
    done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          cwd=ROOT, timeout=120)
    if done.returncode != 0 or not done.stdout.strip():
        raise CharacterisationError(f"the ngspice version could not be read: {done.stderr.strip() or 'no output'}")
    return done.stdout.strip().splitlines()[-1]


def fingerprint_of(run, plan, version):
    return inputs_of(run["spec_path"], run["config"], run["description"], run["netlist"], run["models"], version,
                     run["spec"], plan.wanted, plan.only, run["criterion"], plan.comparison_only)


def present_fingerprint(cell, config_name, criterion_name, comparison_only=False, spec_path=None,
                        config_folder=None, cells_folder=None, version=None, tables=None, only=None):
    """The fingerprint that a run of the target would record now, from its inputs alone; nothing is simulated."""
    run = prepare(cell, config_name, criterion_name, spec_path, config_folder, cells_folder)
    plan = plan_cell(run, tables, only, comparison_only)
    return fingerprint_of(run, plan, version or ngspice_version())[1]


# ONE RUN A TARGET

def characterise(cell, config_name, criterion_name, workers=2, spec_path=None, out=None, tables=None,
                 config_folder=None, cells_folder=None, only=None, comparison_only=False, reuse=False):
    """One run of a target. The worker count is checked before anything is read or removed, and the run holds
    the target's lock throughout, so that a second run of the target fails at once. With `reuse`, a result
    already at the path is kept when its recorded fingerprint equals the one its inputs give now."""
    check_workers(workers)
    out = result_path(cell, config_name, criterion_name, out, comparison_only)
    if out.suffix == ".lock":
        raise CharacterisationError(f"{out}: the result (--out) cannot take the name of its own lock file")
    with TargetLock(out.with_suffix(".lock")):
        if reuse:
            kept = reusable(out, cell, config_name, criterion_name, spec_path, tables, config_folder, cells_folder,
                            only, comparison_only)
            if kept is not None:
                return kept, out
        return _characterise(cell, config_name, criterion_name, workers, spec_path, out, tables, config_folder,
                             cells_folder, only, comparison_only)


def reusable(out, cell, config_name, criterion_name, spec_path, tables, config_folder, cells_folder, only,
             comparison_only):
    """The result at `out` when it is whole and its fingerprint is the present one, else None."""
    if not out.is_file():
        return None
    try:
        results = check_measured(json.loads(out.read_text()), out)
    except (ValueError, UnicodeDecodeError):
        return None
    present = present_fingerprint(cell, config_name, criterion_name, comparison_only, spec_path, config_folder,
                                  cells_folder, tables=tables, only=only)
    return dict(results, reused=True) if results.get("fingerprint") == present else None


def _characterise(cell, config_name, criterion_name, workers, spec_path, out, tables, config_folder, cells_folder,
                  only=None, comparison_only=False):
    run = prepare(cell, config_name, criterion_name, spec_path, config_folder, cells_folder)
    plan = plan_cell(run, tables, only, comparison_only)
    failure_path(out).unlink(missing_ok=True)
    try:
        results = measure(run, plan, workers)
    except (RuntimeError, ValueError) as error:
        # A worker that died past its restarts is the machine's failure, not the configuration's
        if not isinstance(error, SessionDead):
            write_failure(run, plan, out, error, getattr(error, "measured", None))
        raise
    return results, write_result(results, out)


def measure(run, plan, workers):
    """Every stage of a run, and its result."""
    cell, config_name, criterion_name = run["description"]["name"], run["config"]["name"], run["criterion"]["name"]
    job = run["job"]
    started = time.time()
    shutil.rmtree(job["run_folder"], ignore_errors=True)
    remove_orphans(job["cache_folder"])
    with Runner(job, workers, run["spec"]["limits"]["session_restarts"]) as runner:
        # One count over the clear check, the probes and the tables, so the last line agrees with the run's summary
        progress = Progress(f"{short_name(cell)} {config_name} {criterion_name}",
                            plan.check_names + plan.probe_names + plan.names, started)
        measured = starting_tables(runner, plan, run, progress)
        refine_tables(runner, plan, run, measured, progress)
        sample_tables(runner, plan, run, measured, progress)
    elapsed = time.time() - started
    results = result_of(run, plan, measured, elapsed, workers)
    try:
        check_convergence(cell, config_name, plan, measured)
    except ConvergenceError as error:
        error.measured = {key: results[key] for key in MEASURED_KEYS}
        raise
    return results


def write_failure(run, plan, out, error, measured=None):
    """The record of a run that failed after its inputs were read: its error and the fingerprint of its inputs,
    so that a comparison shows the failure as drift. A run that measured every table and failed only its
    convergence check keeps the tables, so that the comparison also shows how far they moved."""
    try:
        fingerprint = fingerprint_of(run, plan, ngspice_version())[1]
    except (RuntimeError, OSError, subprocess.SubprocessError) as reason:
        fingerprint = None
        error = f"{error}\n(the fingerprint could not be taken: {reason})"
    record = {"cell": run["description"]["name"], "config": {"name": run["config"]["name"]},
              "criterion": {"name": run["criterion"]["name"]},
              "mode": "comparison" if plan.comparison_only else "full", "fingerprint": fingerprint,
              "error": str(error)}
    record.update(measured or {})
    record[DIGEST] = measured_digest(record)
    path = failure_path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1))
    return path


# STAGES OF A RUN

def counted(progress, budget, keys):
    """Progress line and the budget of the job's table, after every finished job."""
    def finished(index, outcome):
        progress(index, outcome)
        budget.charge(keys[index], outcome["trials"]["simulated"] + outcome["trials"]["cached"])
    return finished


def starting_tables(runner, plan, run, progress):
    """The clear check, drive probes, then every starting row, comparison row and capacitance job, with the drive
    they measured. Returns what later stages add to."""
    checked = []
    if plan.checks:
        checked = runner.map(plan.checks, counted(progress, plan.budget, ["clear check"] * len(plan.checks)))
    probed = runner.map(plan.probes, counted(progress.after(len(plan.checks)), plan.budget,
                                             ["drive probes"] * len(plan.probes)))
    drive = {}
    for (output, load), outcome in zip(plan.probe_labels, probed):
        drive.setdefault(output, []).append([load, outcome["settle"]])
    calls = [(function, tuple(drive if argument is DRIVE else argument for argument in arguments))
             for function, arguments in plan.calls]
    outcomes = runner.map(calls, counted(progress.after(len(plan.checks) + len(plan.probes)), plan.budget,
                                         [label[3] for label in plan.labels]))
    subjects = start_tables(plan.labels, outcomes, plan.delay_grids, run["description"], plan.constraint_grids,
                            plan.bounds, plan.sample, plan.comparison, plan.states, plan.comparison_only)
    return {"drive": drive, "checked": checked, "probed": probed, "outcomes": outcomes, "subjects": subjects,
            "later": []}


def refine_tables(runner, plan, run, measured, progress):
    """Refinement rounds at midpoints until every table meets its bound or the rounds run out. Each round plans
    its points in the budget before they run."""
    subjects, refine = measured["subjects"], plan.refine
    for round_number in range(1, 1 if plan.comparison_only else refine["rounds"] + 1):
        jobs, owners, points, job_names = [], [], [], []
        for subject in subjects:
            if subject["done"]:
                continue
            for point in subject["refinement"].round_points():
                call, name = refinement_job(subject, point, round_number, refine, plan.search, run["criterion"],
                                            measured["drive"])
                jobs.append(call)
                job_names.append(name)
                owners.append(subject)
                points.append(point)
        if all(subject["done"] for subject in subjects):
            break
        for subject in subjects:
            count = sum(owner is subject for owner in owners)
            if count:
                plan.budget.plan(subject["key"], count * subject["side_states"])
        finished = counted(progress.extend(job_names), plan.budget, [owner["key"] for owner in owners])
        found = runner.map(jobs, finished) if jobs else []
        for subject, point, outcome in zip(owners, points, found):
            take_point(subject, point, outcome)
            measured["later"].append(outcome)
        for subject in subjects:
            if not subject["done"]:
                subject["done"] = not subject["refinement"].close_round()


def sample_tables(runner, plan, run, measured, progress):
    """The convergence sample of every table at the finer tstep, judged against the table."""
    subjects, converge = measured["subjects"], plan.converge
    finer = run["config"]["tstep_ns"] * 1e-9 * converge["tstep_factor"]
    jobs, places, job_names = [], [], []
    for position, subject in enumerate(subjects):
        for point in subject["sample"]:
            for call, name, role in convergence_jobs(subject, point, plan.refine, plan.search, run["criterion"],
                                                     measured["drive"], converge, finer):
                jobs.append(call)
                job_names.append(name)
                places.append((position, point, role))
    keys = [subjects[position]["key"] for position, _, _ in places]
    found = runner.map(jobs, counted(progress.extend(job_names), plan.budget, keys)) if jobs else []
    measured["later"] += found
    sampled = {}
    for (position, point, role), outcome in zip(places, found):
        sampled.setdefault(position, {}).setdefault(point, {})[role] = outcome
    measured["converged"] = []
    for position, subject in enumerate(subjects):
        measured["converged"] += convergence_tables(subject, sampled[position], converge)
    measured["finer"] = finer


def check_convergence(cell, config_name, plan, measured):
    failures = failure_lines(measured["converged"])
    if failures:
        converge = plan.converge
        raise ConvergenceError(f"{cell} under {config_name}: convergence at tstep {measured['finer'] * 1e9:g} ns fails "
                               f"at {len(failures)} sample points ([convergence] bounds {converge['constraint_ps']:g} ps "
                               f"for constraints, {converge['delay_pct']:g}% or {converge['delay_ps']:g} ps for delay "
                               f"and slew):\n" + "\n".join(failures))


# RESULT FILE

def capacitance_entries(labels, outcomes, description):
    """Each pin's capacitance, the greatest over the side states, and the value of every state."""
    pins, details = {}, []
    for (kind, subject, point, _), outcome in zip(labels, outcomes):
        if kind == "capacitance":
            entry = pins.setdefault(subject, {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
            entry["rise_capacitance"] = max(entry["rise_capacitance"], outcome["rise"])
            entry["fall_capacitance"] = max(entry["fall_capacitance"], outcome["fall"])
            details.append({"pin": subject, "side": dict(zip([o for o in description["inputs"] if o != subject], point)),
                            "rise": outcome["rise"], "fall": outcome["fall"]})
    for entry in pins.values():
        entry["capacitance"] = max(entry["rise_capacitance"], entry["fall_capacitance"])
    return pins, details


def result_of(run, plan, measured, elapsed, workers):
    cell, config, description = run["description"]["name"], run["config"], run["description"]
    every = measured["outcomes"] + measured["checked"] + measured["probed"] + measured["later"]
    versions = {outcome["ngspice"] for outcome in every}
    if not versions:
        raise CharacterisationError(f"{cell}: no trial ran")
    if len(versions) != 1:
        raise CharacterisationError(f"workers ran different ngspice versions: {sorted(versions)}")
    inputs, fingerprint = fingerprint_of(run, plan, versions.pop())
    pins, details = capacitance_entries(plan.labels, measured["outcomes"], description)
    probes = [{"output": output, "load": load, "settle": outcome["settle"], "probe_s": outcome["probe_s"]}
              for (output, load), outcome in zip(plan.probe_labels, measured["probed"])]
    trials = {"simulated": sum(outcome["trials"]["simulated"] for outcome in every),
              "cached": sum(outcome["trials"]["cached"] for outcome in every)}
    return {
        "cell": cell, "corner": config["corner"], "kit_liberty": run["library"].name, "area": run["area"],
        "config": {key: config[key] for key in ("name", "corner", "flavour", "method", "reltol", "tstep_ns", "models")},
        "flavour": config["flavour"], "mode": "comparison" if plan.comparison_only else "full",
        "criterion": run["criterion"], "fingerprint": fingerprint, "inputs": inputs, "tables": plan.wanted,
        "only": plan.only, "drive": {"settle": measured["drive"], "probes": probes},
        "clear_check": next(({key: outcome[key] for key in ("clear", "asserted", "released")}
                             for outcome in measured["checked"]), None),
        "description": {"path": project_path(description["path"]), "text": description["text"]},
        "pins": pins, "capacitance_states": details, "arcs": arcs_of(measured["subjects"], description),
        "trials": trials,
        "comparison_grid": {kind: plan.comparison[kind] for kind in ("constraint", "delay")},
        "convergence": {"tstep_ns": measured["finer"] * 1e9, "tables": measured["converged"]},
        "budget": plan.budget.summary(), "searches": search_counts(measured["subjects"]),
        "elapsed_s": round(elapsed, 1), "workers": workers,
    }


def write_result(results, out):
    """The digest is taken over the values as they read back from JSON, which is how the gate and writer see
    them. The file is written under a temporary name and checked before it takes its own."""
    results[DIGEST] = measured_digest(json.loads(json.dumps(results)))
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f"{out.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(json.dumps(results, indent=1))
        check_measured(json.loads(temporary.read_text()), temporary)
        os.replace(temporary, out)
    finally:
        temporary.unlink(missing_ok=True)
    return out
