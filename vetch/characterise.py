import hashlib
import json
import os
import shutil
import time
from pathlib import Path

from . import kit, worker
from .cache import files_digest, remove_orphans
from .convergence import ConvergenceError, failure_lines
from .plan import DRIVE, plan_cell
from .results import DIGEST, check_measured, measured_digest
from .runner import CharacterisationError, Progress, Runner, TargetLock, check_workers
from .settings import prepare
from .spec import ROOT, description_digest, short_name
from .tables import (arcs_of, convergence_jobs, convergence_tables, refinement_job, search_counts, start_tables,
                     take_point)
from .testbench import template_digest


# RUN FINGERPRINT

def sha256_text(text):
    return hashlib.sha256(text.encode()).hexdigest()


def source_digest():
    digest = hashlib.sha256()
    package = Path(__file__).resolve().parent
    for path in sorted(package.rglob("*")):
        if path.suffix in (".py", ".sp") and "__pycache__" not in path.parts:
            digest.update(f"{path.relative_to(package)}:{hashlib.sha256(path.read_bytes()).hexdigest()}\n".encode())
    return digest.hexdigest()


def inputs_of(spec_path, config, description, netlist, models, version, spec, tables, only=None, criterion=None):
    """Hashes of everything a result depends on, and the tables run: a change in any of them makes committed
    Liberty stale."""
    inputs = {
        "tables": ",".join(tables) + (f" only {';'.join(only)}" if only else ""),
        "criterion_settings": sha256_text(json.dumps(criterion, sort_keys=True)),
        "decks": template_digest(),
        "models": files_digest([models]),
        "source": source_digest(),
        "spec": hashlib.sha256(Path(spec_path).read_bytes() + Path(config["path"]).read_bytes()).hexdigest(),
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


def result_path(cell, config_name, criterion_name, out=None):
    return Path(out or ROOT / "build" / "results" / config_name / criterion_name / f"{cell}.json")


# ONE RUN A TARGET

def characterise(cell, config_name, criterion_name, workers=2, spec_path=None, out=None, tables=None,
                 config_folder=None, cells_folder=None, only=None):
    """One run of a target. The worker count is checked before anything is read or removed, and the run holds
    the target's lock throughout, so that a second run of the target fails at once."""
    check_workers(workers)
    out = result_path(cell, config_name, criterion_name, out)
    if out.suffix == ".lock":
        raise CharacterisationError(f"{out}: the result (--out) cannot take the name of its own lock file")
    with TargetLock(out.with_suffix(".lock")):
        return _characterise(cell, config_name, criterion_name, workers, spec_path, out, tables, config_folder,
                             cells_folder, only)


def _characterise(cell, config_name, criterion_name, workers, spec_path, out, tables, config_folder, cells_folder,
                  only=None):
    run = prepare(cell, config_name, criterion_name, spec_path, config_folder, cells_folder)
    plan = plan_cell(run, tables, only)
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
    check_convergence(cell, config_name, plan, measured)
    results = result_of(run, plan, measured, elapsed, workers)
    return results, write_result(results, out)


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
                            plan.bounds, plan.converge["sample"], plan.comparison, plan.states)
    return {"drive": drive, "checked": checked, "probed": probed, "outcomes": outcomes, "subjects": subjects,
            "later": []}


def refine_tables(runner, plan, run, measured, progress):
    """Refinement rounds at midpoints until every table meets its bound or the rounds run out. Each round plans
    its points in the budget before they run."""
    subjects, refine = measured["subjects"], plan.refine
    for round_number in range(1, refine["rounds"] + 1):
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
    inputs, fingerprint = inputs_of(run["spec_path"], config, description, run["netlist"], run["models"],
                                    versions.pop(), run["spec"], plan.wanted, plan.only, run["criterion"])
    pins, details = capacitance_entries(plan.labels, measured["outcomes"], description)
    probes = [{"output": output, "load": load, "settle": outcome["settle"], "probe_s": outcome["probe_s"]}
              for (output, load), outcome in zip(plan.probe_labels, measured["probed"])]
    trials = {"simulated": sum(outcome["trials"]["simulated"] for outcome in every),
              "cached": sum(outcome["trials"]["cached"] for outcome in every)}
    return {
        "cell": cell, "corner": config["corner"], "kit_liberty": run["library"].name, "area": run["area"],
        "config": {key: config[key] for key in ("name", "corner", "flavour", "method", "reltol", "tstep_ns")},
        "flavour": config["flavour"],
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
