import hashlib
import json
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from itertools import product
from pathlib import Path

from . import kit, worker
from .cache import files_digest
from .criteria import criterion as make_criterion
from .liberty.header import read_header
from .spec import ROOT, SpecError, bench, cell_description, configuration, short_name
from .testbench import template_digest


class CharacterisationError(RuntimeError):
    pass


def thresholds_of(header):
    return {
        "input_rise": header["input_threshold_pct_rise"], "input_fall": header["input_threshold_pct_fall"],
        "output_rise": header["output_threshold_pct_rise"], "output_fall": header["output_threshold_pct_fall"],
        "slew_lower_rise": header["slew_lower_threshold_pct_rise"], "slew_lower_fall": header["slew_lower_threshold_pct_fall"],
        "slew_upper_rise": header["slew_upper_threshold_pct_rise"], "slew_upper_fall": header["slew_upper_threshold_pct_fall"],
        "slew_derate": header["slew_derate_from_library"],
    }


def sha256_text(text):
    return hashlib.sha256(text.encode()).hexdigest()


def source_digest():
    digest = hashlib.sha256()
    package = Path(__file__).resolve().parent
    for path in sorted(package.rglob("*")):
        if path.suffix in (".py", ".sp") and "__pycache__" not in path.parts:
            digest.update(f"{path.relative_to(package)}:{hashlib.sha256(path.read_bytes()).hexdigest()}\n".encode())
    return digest.hexdigest()


def inputs_of(spec_path, config, description, netlist, models, version, spec):
    """Hashes of everything a result depends on: a change in any of them makes committed Liberty stale."""
    inputs = {
        "decks": template_digest(),
        "models": files_digest([models]),
        "source": source_digest(),
        "spec": hashlib.sha256(Path(spec_path).read_bytes() + Path(config["path"]).read_bytes()).hexdigest(),
        "cell": hashlib.sha256(Path(description["path"]).read_bytes()).hexdigest(),
        "netlist": sha256_text(netlist),
        "ngspice": version,
        "kit_liberty": hashlib.sha256(kit.liberty_path(config["corner"], spec).read_bytes()).hexdigest(),
        "lef": hashlib.sha256(kit.kit_path("lef", spec).read_bytes()).hexdigest(),
    }
    return inputs, sha256_text(json.dumps(inputs, sort_keys=True))


class Runner:
    """Runs worker jobs on a process pool, starting fresh workers when a session dies."""

    def __init__(self, job, workers, restarts, initializer=worker.setup):
        self.job, self.workers, self.restarts, self.initializer = job, workers, restarts, initializer
        self.context = multiprocessing.get_context("spawn")

    def pool(self):
        return ProcessPoolExecutor(self.workers, mp_context=self.context, initializer=self.initializer, initargs=(self.job,))

    def map(self, calls):
        results, pending, restarts = {}, dict(enumerate(calls)), 0
        while pending:
            executor = self.pool()
            try:
                futures = {executor.submit(function, *arguments): index for index, (function, arguments) in pending.items()}
                for future, index in futures.items():
                    results[index] = future.result()
                    del pending[index]
            except BrokenProcessPool:
                restarts += 1
                print(f"ngspice session died; restart {restarts} of {self.restarts}", file=sys.stderr)
                if restarts > self.restarts:
                    raise CharacterisationError(f"ngspice sessions died {restarts} times") from None
            finally:
                executor.shutdown(cancel_futures=True)
        return [results[index] for index in range(len(calls))]


def search_settings(spec):
    search = spec["search"]
    first = search["first_bracket_ns"]
    return {
        "resolution_s": search["resolution_ns"] * 1e-9,
        "max_steps": search["max_steps"], "max_widen": search["max_widen"],
        "first_guess_s": sum(first) / 2 * 1e-9,
        "first_span_s": (first[1] - first[0]) / 2 * 1e-9,
        "seeded_span_s": search["seeded_span_ns"] * 1e-9,
        "window_factor": spec["stimulus"]["window_factor"],
    }


def prepare(cell, config_name, criterion_name, spec_path=None, config_folder=None, cells_folder=None):
    """Everything a run reads before its first simulation, checked, and the job that its workers start from."""
    spec_path = Path(spec_path or ROOT / "spec" / "bench.toml")
    spec = bench(spec_path)
    config = configuration(config_name, config_folder, bench_spec=spec)
    corner = dict(spec["corners"][config["corner"]], name=config["corner"])
    criterion = make_criterion(criterion_name, spec)
    description = cell_description(cell, cells_folder)
    override = config.get("netlists")
    override = override.format(cell=cell) if isinstance(override, str) else (override or {}).get(cell)
    netlist = kit.subckt(cell, netlist=ROOT / override if override else None, spec=spec)
    if kit.subckt_ports(netlist) != description["ports"]:
        raise SpecError(f"{cell}: kit ports {kit.subckt_ports(netlist)} differ from the description's {description['ports']}")
    models = str(kit.models_path(spec))
    kit.lef_size(cell, spec=spec)
    thresholds = thresholds_of(read_header(kit.liberty_path(config["corner"], spec)))
    run_folder = ROOT / "build" / "run" / config_name / criterion_name / short_name(cell)
    job = {"run_folder": str(run_folder), "netlist": netlist, "description": description, "corner": corner,
           "config": config, "models": models, "cache_folder": str(ROOT / "build" / "cache"), "spec": spec,
           "thresholds": thresholds}
    return {"spec": spec, "spec_path": spec_path, "config": config, "corner": corner, "criterion": criterion,
            "description": description, "netlist": netlist, "models": models, "job": job}


def characterise(cell, config_name, criterion_name, workers=2, spec_path=None, out=None, tables=None,
                 config_folder=None, cells_folder=None):
    run = prepare(cell, config_name, criterion_name, spec_path, config_folder, cells_folder)
    spec, spec_path, config, corner = run["spec"], run["spec_path"], run["config"], run["corner"]
    criterion, description, netlist, models, job = (run[key] for key in ("criterion", "description", "netlist", "models", "job"))
    grid = spec["grids"][config["corner"]]
    search = search_settings(spec)

    # JOBS
    slews = [value * 1e-9 for value in grid["delay_slew"]]
    loads = [value * 1e-12 for value in grid["delay_load"]]
    clock_slews = [value * 1e-9 for value in grid["constraint_related_slew"]]
    data_slews = [value * 1e-9 for value in grid["constraint_constrained_slew"]]
    calls, labels = [], []
    wanted = set(tables or ("delay", "constraint", "capacitance"))
    for arc in description.get("delay", []):
        if "delay" in wanted:
            for slew in slews:
                calls.append((worker.delay_row, (arc["data"], slew, loads)))
                labels.append(("delay", arc, slew))
    for arc in description.get("constraint", []):
        if "constraint" in wanted:
            for timing_type, data_rising, clock_slew in product(arc["types"], (True, False), clock_slews):
                kind = timing_type.split("_")[0]
                calls.append((worker.constraint_row, (arc["pin"], kind, data_rising, clock_slew, data_slews,
                                                      criterion["percent"], search)))
                labels.append(("constraint", arc, (timing_type, data_rising, clock_slew)))
    if "capacitance" in wanted:
        for pin in description["inputs"]:
            others = [other for other in description["inputs"] if other != pin]
            for levels in product((False, True), repeat=len(others)):
                calls.append((worker.capacitance, (pin, dict(zip(others, levels)))))
                labels.append(("capacitance", pin, levels))

    started = time.time()
    restarts = spec["limits"]["session_restarts"]
    outcomes = Runner(job, workers, restarts).map(calls)
    elapsed = time.time() - started

    # TABLES
    versions = {outcome["ngspice"] for outcome in outcomes}
    if len(versions) != 1:
        raise CharacterisationError(f"workers ran different ngspice versions: {sorted(versions)}")
    inputs, fingerprint = inputs_of(spec_path, config, description, netlist, models, versions.pop(), spec)
    arcs, pins, details = [], {}, []
    delay_rows, constraint_rows = {}, {}
    for (kind, subject, point), outcome in zip(labels, outcomes):
        if kind == "delay":
            delay_rows.setdefault(subject["pin"] + subject["related_pin"], (subject, {}))[1][point] = outcome
        elif kind == "constraint":
            constraint_rows.setdefault(subject["pin"] + subject["related_pin"], (subject, {}))[1][point] = outcome
        else:
            entry = pins.setdefault(subject, {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
            entry["rise_capacitance"] = max(entry["rise_capacitance"], outcome["rise"])
            entry["fall_capacitance"] = max(entry["fall_capacitance"], outcome["fall"])
            details.append({"pin": subject, "side": dict(zip([o for o in description["inputs"] if o != subject], point)),
                            "rise": outcome["rise"], "fall": outcome["fall"]})
    for entry in pins.values():
        entry["capacitance"] = max(entry["rise_capacitance"], entry["fall_capacitance"])

    for subject, rows in delay_rows.values():
        for output in description["outputs"]:
            tables = {}
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tables[name] = {"index_1": slews, "index_2": loads,
                                "values": [rows[slew]["outputs"][output][name] for slew in slews]}
            arcs.append({"pin": output, "related_pin": subject["related_pin"], "timing_type": subject["timing_type"],
                         "timing_sense": subject.get("timing_sense"), "when": subject.get("when"),
                         "group": f"{subject['related_pin']}->{output}", "tables": tables})
    for subject, rows in constraint_rows.values():
        for timing_type in subject["types"]:
            tables, references = {}, {}
            for data_rising in (True, False):
                name = "rise_constraint" if data_rising else "fall_constraint"
                tables[name] = {"index_1": clock_slews, "index_2": data_slews,
                                "values": [rows[(timing_type, data_rising, clock_slew)]["values"] for clock_slew in clock_slews]}
                references[name] = [rows[(timing_type, data_rising, clock_slew)]["references"] for clock_slew in clock_slews]
            arcs.append({"pin": subject["pin"], "related_pin": subject["related_pin"], "timing_type": timing_type,
                         "when": subject.get("when"), "group": f"{subject['pin']}:{timing_type}", "tables": tables,
                         "references": references})

    trials = {"simulated": sum(outcome["trials"]["simulated"] for outcome in outcomes),
              "cached": sum(outcome["trials"]["cached"] for outcome in outcomes)}
    results = {
        "cell": cell, "corner": config["corner"],
        "kit_liberty": f"{spec['kit']['library']}__{corner['liberty']}",
        "config": {key: config[key] for key in ("name", "corner", "flavour", "method", "reltol", "tstep_ns")},
        "flavour": config["flavour"],
        "criterion": criterion, "fingerprint": fingerprint, "inputs": inputs,
        "pins": pins, "capacitance_states": details, "arcs": arcs, "trials": trials,
        "elapsed_s": round(elapsed, 1), "workers": workers,
    }
    if trials["simulated"] + trials["cached"] > spec["limits"]["trials_per_cell"]:
        raise CharacterisationError(f"{trials} trials exceed the spec's limit of {spec['limits']['trials_per_cell']}")
    out = Path(out or ROOT / "build" / "results" / config_name / criterion_name / f"{cell}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".tmp")
    temporary.write_text(json.dumps(results, indent=1))
    os.replace(temporary, out)
    return results, out
