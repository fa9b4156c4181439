import fcntl
import hashlib
import json
import math
import multiprocessing
import os
import shlex
import shutil
import signal
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from itertools import product
from pathlib import Path

from . import kit, worker
from .budget import Budget, bound_of, error_bounds, planned_searches, refinement_settings, search_trials
from .cache import files_digest, remove_orphans, remove_temporaries
from .convergence import ConvergenceError, convergence_settings, failure_lines, judge, sample_points, table_verdict
from .criteria import criterion as make_criterion
from .drift import check_inside, comparison_grid
from .grid import Refinement, seed
from .liberty.reader import INDEX_TOLERANCE, KitLiberty, check_corner, counterpart
from .spec import CONSTRAINT_TYPES, ROOT, SpecError, bench, cell_description, configuration, short_name
from .results import DIGEST, TABLES, check_measured, measured_digest, requested_tables
from .testbench import template_digest


TESTBENCH_TYPES = {"rising_edge", "setup_rising", "hold_rising"}
STOP_SIGNALS = {signal.SIGINT, signal.SIGTERM}


class CharacterisationError(RuntimeError):
    pass


def thresholds_of(header):
    """Measurement thresholds of the kit's Liberty, in percent of VDD, checked for range and order."""
    where = header["path"]
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall"):
        if not 0 < header[name] < 100:
            raise SpecError(f"{where}: {name} {header[name]:g} is not between 0 and 100")
    for edge in ("rise", "fall"):
        lower, upper = header[f"slew_lower_threshold_pct_{edge}"], header[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lower < upper <= 100:
            raise SpecError(f"{where}: slew thresholds of the {edge} are in the wrong order or out of range "
                            f"(lower {lower:g}%, upper {upper:g}%)")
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
        "cell": hashlib.sha256(Path(description["path"]).read_bytes()).hexdigest(),
        "netlist": sha256_text(netlist),
        "ngspice": version,
        "kit_liberty": hashlib.sha256(kit.liberty_path(config["corner"], spec).read_bytes()).hexdigest(),
        "lef": hashlib.sha256(kit.kit_path("lef", spec).read_bytes()).hexdigest(),
    }
    return inputs, sha256_text(json.dumps(inputs, sort_keys=True))


class Runner:
    """Runs worker jobs on a process pool, starting fresh workers when a session dies.

    The pool is kept from one map to the next, so that the sessions load their models once a run.
    """

    def __init__(self, job, workers, restarts, initializer=worker.setup):
        self.job, self.workers, self.restarts, self.initializer = job, workers, restarts, initializer
        self.context = multiprocessing.get_context("spawn")
        self.executor = None
        self.died = 0

    def __enter__(self):
        return self

    def __exit__(self, kind, error, traceback):
        self.close(kill=kind is not None)

    def close(self, kill=False):
        """Shuts the pool down. With `kill`, after a failure or a stop, the workers are killed at once instead
        of finishing their jobs, and the cache entries that they were writing are removed."""
        if self.executor is None:
            return

        # ProcessPoolExecutor offers no way to kill its workers before Python 3.14, so they are taken from its
        # process table
        processes = list((self.executor._processes or {}).values())
        if kill:
            for process in processes:
                process.kill()
        self.executor.shutdown(cancel_futures=True)
        self.executor = None
        if kill:
            for process in processes:
                process.join()
            if "cache_folder" in self.job:
                remove_temporaries(self.job["cache_folder"], [process.pid for process in processes])

    def pool(self):
        """A fresh pool whose workers take slots 0, 1, ... in order of starting, one run folder a slot."""
        slots = self.context.Value("i", 0)
        return ProcessPoolExecutor(self.workers, mp_context=self.context, initializer=worker.join_pool,
                                   initargs=(self.initializer, self.job, slots))

    def submit(self, pending):
        """Futures of the pending calls. Workers start here with SIGINT and SIGTERM blocked, and their
        initializer unblocks them once SIGINT is left to this process."""
        held = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
        try:
            return {self.executor.submit(function, *arguments): index for index, (function, arguments) in pending.items()}
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, held)

    def map(self, calls, finished=None):
        """Results of the calls in their order; `finished(index, result)` is called as each one ends."""
        results, pending = {}, dict(enumerate(calls))
        try:
            while pending:
                if self.executor is None:
                    self.executor = self.pool()
                try:
                    futures = self.submit(pending)
                    for future in as_completed(futures):
                        index = futures[future]
                        results[index] = future.result()
                        del pending[index]
                        if finished:
                            finished(index, results[index])
                except BrokenProcessPool:
                    self.close(kill=True)
                    self.died += 1
                    print(f"ngspice session died; restart {self.died} of {self.restarts}", file=sys.stderr)
                    if self.died > self.restarts:
                        raise CharacterisationError(f"ngspice sessions died {self.died} times") from None
        except BaseException:
            self.close(kill=True)
            raise
        return [results[index] for index in range(len(calls))]


# ONE RUN A TARGET
def check_workers(workers):
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise CharacterisationError(f"worker count {workers!r} (--workers) is not a positive whole number")


def result_path(cell, config_name, criterion_name, out=None):
    return Path(out or ROOT / "build" / "results" / config_name / criterion_name / f"{cell}.json")


class TargetLock:
    """An flock on the target's lock file for a whole run, with the holder's process id and command line in the
    file. The kernel drops the lock when the holder dies, even by SIGKILL, so no stale lock is left."""

    def __init__(self, path):
        self.path = Path(path)
        self.handle = None

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)

        # Opened without truncation, so that a run that is refused cannot wipe the holder's record
        handle = open(self.path, "a+")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().split("\n")
            handle.close()
            if len(holder) < 2 or not holder[0].startswith("pid ") or not holder[1].startswith("command "):
                raise CharacterisationError(f"{self.path}: the target is locked by another run, which has not "
                                            f"written its process id and command line yet") from None
            raise CharacterisationError(f"{self.path}: the target is being run by process {holder[0][4:]} "
                                        f"({holder[1][8:]}); a second run would clear its run folder") from None
        handle.truncate(0)
        handle.write(f"pid {os.getpid()}\ncommand {shlex.join(sys.orig_argv)}\n")
        handle.flush()
        self.handle = handle
        return self

    def __exit__(self, *exception):
        self.handle.truncate(0)
        self.handle.close()
        self.handle = None


class Progress:
    """One line a finished job: what it was, jobs and trials done so far, and the time since the run began."""

    def __init__(self, title, names, started):
        self.title, self.names, self.started = title, names, started
        self.done = self.trials = 0
        self.offset = 0

    def after(self, offset):
        """The same count for a later map, whose job 0 is job `offset` of the names."""
        self.offset = offset
        return self

    def extend(self, names):
        """The same count for a later map of jobs not named yet, whose names join the list."""
        offset = len(self.names)
        self.names = self.names + list(names)
        return self.after(offset)

    def __call__(self, index, outcome):
        self.done += 1
        self.trials += outcome["trials"]["simulated"] + outcome["trials"]["cached"]
        print(f"{self.title}: {self.names[self.offset + index]} done; {self.done} of {len(self.names)}, "
              f"{self.trials} trials, {time.time() - self.started:.0f} s", flush=True)


# GRIDS ON THE KIT'S INDEX POINTS

def merged_index(values):
    merged = []
    for value in sorted(values):
        if not merged or not math.isclose(value, merged[-1], rel_tol=INDEX_TOLERANCE):
            merged.append(value)
    return merged


def grid_of(groups, cell, pin, related_pin, timing_type, when=None):
    """Index points of the kit's timing group for an arc, over all its tables. Values are never taken."""
    arc = {"pin": pin, "related_pin": related_pin, "timing_type": timing_type, "when": when,
           "group": f"{cell} {pin} {timing_type} from {related_pin}"}
    tables = groups[counterpart(groups, arc)]
    if not tables:
        raise CharacterisationError(f"{arc['group']}: the kit's timing group holds no table")
    index_1, index_2 = [], []
    for name, table in tables.items():
        if "error" in table:
            raise CharacterisationError(table["error"])
        if "index_2" not in table:
            raise CharacterisationError(f"{arc['group']}: the kit's {name} has one index, the bench needs two")
        index_1 += table["index_1"]
        index_2 += table["index_2"]
    grid = {"index_1": merged_index(index_1), "index_2": merged_index(index_2)}
    check_grid(grid, "constraint" if timing_type in CONSTRAINT_TYPES else "delay", arc["group"])
    return grid


def kit_grid(cell, corner, pin, related_pin, timing_type, when=None, spec=None):
    library = KitLiberty(kit.liberty_path(corner, spec))
    return grid_of(library.timing_groups(cell), cell, pin, related_pin, timing_type, when)


def check_stimulus(spec, where):
    """Every [stimulus] setting is a positive number, and a band is a fraction of VDD below one."""
    for name, value in spec["stimulus"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SpecError(f"{where}: [stimulus] {name} = {value!r} is not a positive number")
        if name.endswith("band") and value >= 1:
            raise SpecError(f"{where}: [stimulus] {name} = {value!r} is not a fraction of VDD below one")


def check_grid(grid, kind, where):
    """Slews of a grid must be positive and loads must not be negative."""
    slew, load = (1e9, "ns", False), (1e12, "pF", True)
    axes = {"delay": (("index_1", "slew", slew), ("index_2", "load", load)),
            "constraint": (("index_1", "clock slew", slew), ("index_2", "data slew", slew))}[kind]
    for axis, what, (scale, unit, zero_allowed) in axes:
        for value in grid[axis]:
            if value < 0 or (value == 0 and not zero_allowed):
                raise CharacterisationError(f"{where}: the kit's {axis} holds a {what} of {value * scale:.6g} {unit}, "
                                            f"which is {'negative' if value < 0 else 'zero'}")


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


def halvings(width, resolution):
    """Halvings that bring a bracket no wider than the resolution, as bisect stops."""
    steps = 0
    while width > resolution:
        width /= 2
        steps += 1
    return steps


def check_search(spec, where):
    """[search] settings, and enough halvings to bring either starting bracket down to the resolution."""
    search = spec.get("search")
    if not isinstance(search, dict):
        raise SpecError(f"{where}: no [search] section")
    for name in ("resolution_ns", "max_steps", "max_widen", "seeded_span_ns", "first_bracket_ns"):
        if name not in search:
            raise SpecError(f"{where}: [search] {name} is missing")

    def number(value):
        return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)

    for name in ("resolution_ns", "seeded_span_ns"):
        if not number(search[name]) or search[name] <= 0:
            raise SpecError(f"{where}: [search] {name} = {search[name]!r} is not a positive number")
    for name in ("max_steps", "max_widen"):
        if isinstance(search[name], bool) or not isinstance(search[name], int) or search[name] < 0:
            raise SpecError(f"{where}: [search] {name} = {search[name]!r} is not a whole number of zero or more")
    first = search["first_bracket_ns"]
    if not (isinstance(first, list) and len(first) == 2 and all(number(value) for value in first)
            and first[0] < first[1]):
        raise SpecError(f"{where}: [search] first_bracket_ns = {first!r} is not two numbers, the first below the second")

    # Widths as bracket() first sets them and after max_widen widenings, each of which doubles the step
    settings = search_settings(spec)
    widen = search["max_widen"]
    brackets = [("seeded bracket (twice seeded_span_ns)", 2 * settings["seeded_span_s"]),
                ("first bracket (first_bracket_ns)", 2 * settings["first_span_s"])]
    if widen:
        brackets += [(f"seeded bracket widened max_widen = {widen} times", settings["seeded_span_s"] * 2 ** widen),
                     (f"first bracket widened max_widen = {widen} times", settings["first_span_s"] * 2 ** widen)]
    needed, what, width = max((halvings(width, settings["resolution_s"]), what, width) for what, width in brackets)
    if needed > search["max_steps"]:
        raise SpecError(f"{where}: [search] max_steps = {search['max_steps']} cannot halve the {what}, "
                        f"{width * 1e9:g} ns wide, down to resolution_ns = {search['resolution_ns']:g}, "
                        f"which takes {needed} halvings")


def check_convergence_search(spec, where):
    """The convergence sample's searches start from the least refinement bracket and must reach their own
    resolution within [search] max_steps, widened or not."""
    settings = convergence_settings(spec, where)
    least = refinement_settings(spec, where)["least_span_s"]
    widest = least * 2 ** spec["search"]["max_widen"]
    needed = halvings(widest, settings["resolution_s"])
    if needed > spec["search"]["max_steps"]:
        raise SpecError(f"{where}: [search] max_steps = {spec['search']['max_steps']} cannot halve the convergence "
                        f"bracket widened max_widen = {spec['search']['max_widen']} times, {widest * 1e9:g} ns wide, "
                        f"down to [convergence] resolution_ns = {settings['resolution_s'] * 1e9:g}, which takes "
                        f"{needed} halvings")


def check_testbench_arcs(description):
    """The testbench clocks the cell's clock and moves one data pin against it, holding the other inputs low."""
    clock = description["clock"]
    for section, moved in (("delay", "data"), ("constraint", "pin")):
        for number, arc in enumerate(description.get(section, []), start=1):
            where = f"{description['path']} [[{section}]] {number}"
            if arc["related_pin"] != clock:
                raise SpecError(f"{where}: related_pin {arc['related_pin']!r} is not the clock {clock}, the only "
                                f"pin the testbench clocks")
            if arc.get("when") is not None:
                raise SpecError(f"{where}: when {arc['when']!r} cannot be applied, because the testbench holds every "
                                f"input other than {clock} and {arc[moved]} low")


def prepare(cell, config_name, criterion_name, spec_path=None, config_folder=None, cells_folder=None):
    """Everything a run reads before its first simulation, checked, and the job that its workers start from."""
    spec_path = Path(spec_path or ROOT / "spec" / "bench.toml")
    spec = bench(spec_path)
    check_stimulus(spec, str(spec_path))
    check_search(spec, str(spec_path))
    refinement_settings(spec, str(spec_path))
    search_trials(spec, str(spec_path))
    error_bounds(spec, str(spec_path))
    check_convergence_search(spec, str(spec_path))
    comparison_grid(spec, str(spec_path))
    config = configuration(config_name, config_folder, bench_spec=spec)
    corner = dict(spec["corners"][config["corner"]], name=config["corner"])
    criterion = make_criterion(criterion_name, spec, str(spec_path))
    description = cell_description(cell, cells_folder)
    override = config.get("netlists")
    override = override.format(cell=cell) if isinstance(override, str) else (override or {}).get(cell)
    netlist = kit.subckt(cell, netlist=ROOT / override if override else None, spec=spec)
    if kit.subckt_ports(netlist) != description["ports"]:
        raise SpecError(f"{cell}: kit ports {kit.subckt_ports(netlist)} differ from the description's {description['ports']}")
    unsupported = {arc["timing_type"] for arc in description.get("delay", [])} - TESTBENCH_TYPES
    unsupported |= {name for arc in description.get("constraint", []) for name in arc["types"]} - TESTBENCH_TYPES
    if unsupported:
        raise SpecError(f"{description['path']}: the testbench has no stimulus for {sorted(unsupported)}; "
                        f"it runs {sorted(TESTBENCH_TYPES)}")
    check_testbench_arcs(description)
    models = str(kit.check_models_section(config["corner"], spec, str(spec_path)))
    width, height = kit.lef_size(cell, spec=spec)
    library = KitLiberty(kit.liberty_path(config["corner"], spec))
    header = library.header()
    check_corner(header, corner)
    thresholds = thresholds_of(header)
    run_folder = ROOT / "build" / "run" / config_name / criterion_name / short_name(cell)
    job = {"run_folder": str(run_folder), "netlist": netlist, "description": description, "corner": corner,
           "config": config, "models": models, "cache_folder": str(ROOT / "build" / "cache"), "spec": spec,
           "thresholds": thresholds}
    return {"spec": spec, "spec_path": spec_path, "config": config, "corner": corner, "criterion": criterion,
            "description": description, "netlist": netlist, "models": models, "job": job,
            "library": library, "area": width * height}


def probe_settings(spec):
    stimulus = spec["stimulus"]
    return {"start_s": stimulus["probe_start_ns"] * 1e-9, "doublings": stimulus["probe_doublings"],
            "band": stimulus["probe_band"]}


# TABLES UNDER REFINEMENT

def delay_key(arc):
    return f"{arc['related_pin']}->{arc['pin']}"


def constraint_key(arc, timing_type, data_rising):
    return f"{arc['pin']}:{timing_type} {'rise' if data_rising else 'fall'}_constraint"


def start_tables(labels, outcomes, delay_grids, description, constraint_grids, bounds, sample, comparison):
    """A refinement for each delay arc (its four tables together) and each constraint table, holding the rows
    measured on the starting index, the comparison grid measured beside them and the convergence sample."""
    rows, compared = {}, {}
    for (kind, subject, point, _), outcome in zip(labels, outcomes):
        if kind in ("delay", "constraint"):
            rows.setdefault((kind, subject) + point[:-1], {})[point[-1]] = outcome
        elif kind in ("comparison delay", "comparison constraint"):
            compared.setdefault((kind.split()[1], subject) + point[:-1], {})[point[-1]] = outcome
    subjects = []
    for (kind, position, *table_of), found in rows.items():
        if kind == "delay":
            arc, grid = delay_grids[position]
            measured = {}
            for slew in grid["index_1"]:
                table = found[slew]["outputs"][arc["pin"]]
                for column, load in enumerate(grid["index_2"]):
                    measured[(slew, load)] = {name: values[column] for name, values in table.items()}
            key = delay_key(arc)
            subject = {"kind": "delay", "key": key, "arc": arc, "done": False, "searches": []}
        else:
            arc = description["constraint"][position]
            timing_type, data_rising = table_of
            grid = constraint_grids[(arc["pin"], timing_type)]
            name = "rise_constraint" if data_rising else "fall_constraint"
            measured, extra, searches = {}, {}, []
            for clock_slew in grid["index_1"]:
                row = found[clock_slew]
                for column, data_slew in enumerate(grid["index_2"]):
                    measured[(clock_slew, data_slew)] = {name: row["values"][column]}
                    extra[(clock_slew, data_slew)] = (row["references"][column], row["windows"][column])
                    searches.append(dict(row["searches"][column], stage="start"))
            key = constraint_key(arc, timing_type, data_rising)
            subject = {"kind": "constraint", "key": key, "arc": arc, "timing_type": timing_type,
                       "check": timing_type.split("_")[0], "data_rising": data_rising, "table": name,
                       "extra": extra, "searches": searches, "done": False}
        subject["refinement"] = Refinement(key, grid["index_1"], grid["index_2"], measured, bound_of(bounds, kind))
        subject["sample"] = sample_points(grid["index_1"], grid["index_2"], sample, f"{key} starting index")
        subject["comparison"] = comparison_tables(subject, compared[(kind, position, *table_of)],
                                                  comparison[kind]["index_2"])
        subjects.append(subject)
    return subjects


def comparison_tables(subject, rows, index_2):
    """The comparison grid's tables of a subject, from its rows keyed by their index_1 value."""
    index_1 = sorted(rows)
    if subject["kind"] == "delay":
        pin = subject["arc"]["pin"]
        names = sorted(rows[index_1[0]]["outputs"][pin])
        return {name: {"index_1": index_1, "index_2": list(index_2),
                       "values": [rows[x]["outputs"][pin][name] for x in index_1]} for name in names}
    subject["searches"] += [dict(entry, stage="comparison") for x in index_1 for entry in rows[x]["searches"]]
    return {subject["table"]: {"index_1": index_1, "index_2": list(index_2), "values": [rows[x]["values"] for x in index_1],
                               "references": [rows[x]["references"] for x in index_1]}}


def convergence_jobs(subject, point, refine, search, criterion, drive, settings, finer):
    """Worker calls that measure a sample point for the convergence check, with their names and roles. A delay
    point is simulated again at the finer tstep and compared with its table value. A constraint point is searched
    again at both tsteps, seeded by its table value, to the sample's own finer resolution, so that the bisection
    step of the table is not taken for a difference between the tsteps."""
    x, y = point
    arc = subject["arc"]
    if subject["kind"] == "delay":
        return [((worker.delay_point, (arc["data"], arc["pin"], x, y, drive, finer)),
                 f"{subject['key']} convergence at slew {x * 1e9:.4g} ns, load {y * 1e12:.4g} pF", "finer")]
    value = subject["refinement"].measured[point][subject["table"]]
    sample_search = dict(search, resolution_s=settings["resolution_s"])
    jobs = []
    for role, tstep in (("run", None), ("finer", finer)):
        arguments = (arc["pin"], subject["check"], subject["data_rising"], x, y, value, refine["least_span_s"],
                     criterion, sample_search, drive, tstep)
        jobs.append(((worker.constraint_point, arguments),
                     f"{subject['key']} convergence ({role} tstep) at clock slew {x * 1e9:.4g} ns, "
                     f"data slew {y * 1e9:.4g} ns", role))
    return jobs


def convergence_tables(subject, found, settings):
    """Each table's sample values against those at the finer tstep, with its largest difference. `found` maps a
    sample point to its outcomes by role."""
    measured = subject["refinement"].measured
    if subject["kind"] == "delay":
        pin = subject["arc"]["pin"]
        names = sorted(next(iter(measured.values())))
        tests = {name: [judge("delay", point, measured[point][name], roles["finer"]["outputs"][pin][name], settings)
                        for point, roles in found.items()] for name in names}
    else:
        subject["searches"] += [dict(outcome["search"], stage="convergence") for roles in found.values()
                                for outcome in roles.values()]
        tests = {subject["table"]: [judge("constraint", point, roles["run"]["value"], roles["finer"]["value"], settings)
                                    for point, roles in found.items()]}
    group = subject["key"] if subject["kind"] == "delay" else subject["key"].rsplit(" ", 1)[0]
    return [dict({"group": group, "table": name, "kind": subject["kind"]},
                 **table_verdict(table_tests, f"{subject['key']} {name}"))
            for name, table_tests in tests.items()]


def refinement_job(subject, point, round_number, refine, search, criterion, drive):
    """The worker call that measures one refinement point, and its name. A constraint search is seeded by the
    table as it stands before the round."""
    x, y = point
    arc = subject["arc"]
    if subject["kind"] == "delay":
        return ((worker.delay_point, (arc["data"], arc["pin"], x, y, drive)),
                f"{subject['key']} round {round_number} at slew {x * 1e9:.4g} ns, load {y * 1e12:.4g} pF")
    table = subject["refinement"].table(subject["table"])
    guess, width = seed(table["index_1"], table["index_2"], table["values"], x, y, refine["least_span_s"],
                        search["seeded_span_s"])
    arguments = (arc["pin"], subject["check"], subject["data_rising"], x, y, guess, width, criterion, search, drive)
    return ((worker.constraint_point, arguments),
            f"{subject['key']} round {round_number} at clock slew {x * 1e9:.4g} ns, data slew {y * 1e9:.4g} ns")


def take_point(subject, point, outcome):
    if subject["kind"] == "delay":
        subject["refinement"].add(point, outcome["outputs"][subject["arc"]["pin"]])
        return
    subject["refinement"].add(point, {subject["table"]: outcome["value"]})
    subject["extra"][point] = (outcome["reference"], outcome["window"])
    subject["searches"].append(dict(outcome["search"], stage="refinement"))


def arcs_of(subjects, description):
    arcs = []
    for subject in subjects:
        if subject["kind"] != "delay":
            continue
        arc, refinement = subject["arc"], subject["refinement"]
        arcs.append({"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
                     "timing_sense": arc.get("timing_sense"), "when": arc.get("when"), "group": subject["key"],
                     "tables": {name: refinement.table(name) for name in
                                ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
                     "refinement": refinement.record(), "comparison": subject["comparison"]})
    for arc in description.get("constraint", []):
        for timing_type in arc["types"]:
            tables, references, windows, records, compared = {}, {}, {}, {}, {}
            for subject in subjects:
                if subject["kind"] != "constraint" or subject["arc"] is not arc or subject["timing_type"] != timing_type:
                    continue
                refinement, name = subject["refinement"], subject["table"]
                tables[name] = refinement.table(name)
                references[name] = [[subject["extra"][(x, y)][0] for y in refinement.index_2] for x in refinement.index_1]
                windows[name] = [[subject["extra"][(x, y)][1] for y in refinement.index_2] for x in refinement.index_1]
                records[name] = refinement.record()
                compared[name] = subject["comparison"][name]
            if tables:
                arcs.append({"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": timing_type,
                             "when": arc.get("when"), "group": f"{arc['pin']}:{timing_type}", "tables": tables,
                             "references": references, "windows": windows, "refinement": records,
                             "comparison": compared})
    return arcs


def search_counts(subjects):
    """Searches and their trials, reference included, for each constraint table by stage and seeding."""
    counts = {}
    for subject in subjects:
        if subject["kind"] != "constraint":
            continue
        table = counts.setdefault(subject["key"], {})
        for entry in subject["searches"]:
            group = table.setdefault(entry["stage"], {}).setdefault("seeded" if entry["seeded"] else "unseeded",
                                                                    {"searches": 0, "trials": 0})
            group["searches"] += 1
            group["trials"] += entry["trials"]
    return counts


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


def selected_tables(description, only):
    """Table kinds of a run limited to the named tables (keys as the budget names them), checked against the
    cell's arcs."""
    keys = {delay_key(arc): "delay" for arc in description.get("delay", [])}
    keys |= {constraint_key(arc, timing_type, rising): "constraint" for arc in description.get("constraint", [])
             for timing_type in arc["types"] for rising in (True, False)}
    unknown = [key for key in only if key not in keys]
    if unknown or not only:
        raise SpecError(f"{description['path']}: no table {', '.join(repr(key) for key in unknown or only)}; "
                        f"the cell's tables are {', '.join(sorted(keys))}")
    return sorted({keys[key] for key in only})


def _characterise(cell, config_name, criterion_name, workers, spec_path, out, tables, config_folder, cells_folder,
                  only=None):
    run = prepare(cell, config_name, criterion_name, spec_path, config_folder, cells_folder)
    spec, spec_path, config = run["spec"], run["spec_path"], run["config"]
    criterion, description, netlist, models, job = (run[key] for key in ("criterion", "description", "netlist", "models", "job"))
    if only is not None:
        only = sorted(set(only))
        tables = selected_tables(description, only)
    wanted = requested_tables(tables or TABLES, description)
    search = search_settings(spec)

    def chosen(key):
        return only is None or key in only

    # GRIDS
    groups = run["library"].timing_groups(cell)
    delay_grids = [(arc, grid_of(groups, cell, arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when")))
                   for arc in description.get("delay", [])]
    constraint_grids = {}
    for arc in description.get("constraint", []):
        for timing_type in arc["types"]:
            constraint_grids[(arc["pin"], timing_type)] = grid_of(groups, cell, arc["pin"], arc["related_pin"],
                                                                  timing_type, arc.get("when"))

    # COMPARISON GRID, INSIDE THE KIT'S INDEX AT THE RANGE CORNER
    spec_where = str(spec_path)
    comparison = comparison_grid(spec, spec_where)
    range_groups = groups
    if comparison["range_corner"] != config["corner"]:
        range_groups = KitLiberty(kit.liberty_path(comparison["range_corner"], spec)).timing_groups(cell)
    for arc in description.get("delay", []):
        grid = grid_of(range_groups, cell, arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when"))
        check_inside(comparison["delay"], grid, "delay", f"{spec_where} ({delay_key(arc)})")
    for arc in description.get("constraint", []):
        for timing_type in arc["types"]:
            grid = grid_of(range_groups, cell, arc["pin"], arc["related_pin"], timing_type, arc.get("when"))
            check_inside(comparison["constraint"], grid, "constraint", f"{spec_where} ({arc['pin']}:{timing_type})")

    # DRIVE PROBES
    probes, probe_labels, probe_names = [], [], []
    settings = probe_settings(spec)
    for arc, grid in delay_grids:
        for load in sorted({grid["index_2"][0], grid["index_2"][-1]}):
            probes.append((worker.drive_probe, (arc["data"], arc["pin"], grid["index_1"][0], load, settings)))
            probe_labels.append((arc["pin"], load))
            probe_names.append(f"drive probe of {arc['pin']} at {load * 1e12:.4g} pF")
    unprobed = set(description["outputs"]) - {output for output, _ in probe_labels}
    if unprobed:
        raise CharacterisationError(f"{cell}: no delay arc drives {sorted(unprobed)}, so their drive cannot be probed")

    # STARTING INDEX AND COMPARISON GRID, ONE JOB A ROW
    refine = refinement_settings(spec, spec_where)
    bounds = error_bounds(spec, spec_where)
    converge = convergence_settings(spec, spec_where)
    budget = Budget(search_trials(spec, spec_where))
    budget.plan("drive probes", len(probes))

    def plan(key, grid, kind):
        """The starting index, comparison grid and convergence sample of a table. Each refinement round plans
        its own points when it starts, so the limit follows the index the table reaches. A constraint sample
        point is searched at both tsteps, a delay point simulated at the finer one."""
        sample = sample_points(grid["index_1"], grid["index_2"], converge["sample"], f"{key} starting index")
        points = len(comparison[kind]["index_1"]) * len(comparison[kind]["index_2"])
        planned = planned_searches(len(grid["index_1"]), len(grid["index_2"]), 0,
                                   convergence=len(sample) * (2 if kind == "constraint" else 1), comparison=points)
        budget.plan(key, planned["final_index"] + planned["convergence"] + planned["comparison"])

    calls, labels, names = [], [], []
    for position, (arc, grid) in enumerate(delay_grids):
        key = delay_key(arc)
        if "delay" in wanted and chosen(key):
            plan(key, grid, "delay")
            for slew in grid["index_1"]:
                calls.append((worker.delay_row, (arc["data"], arc["pin"], slew, grid["index_2"])))
                labels.append(("delay", position, (slew,), key))
                names.append(f"{key} row at slew {slew * 1e9:.4g} ns")
            for slew in comparison["delay"]["index_1"]:
                calls.append((worker.delay_row, (arc["data"], arc["pin"], slew, comparison["delay"]["index_2"])))
                labels.append(("comparison delay", position, (slew,), key))
                names.append(f"{key} comparison row at slew {slew * 1e9:.4g} ns")
    for position, arc in enumerate(description.get("constraint", [])):
        for timing_type, data_rising in product(arc["types"], (True, False)):
            key = constraint_key(arc, timing_type, data_rising)
            if "constraint" not in wanted or not chosen(key):
                continue
            grid = constraint_grids[(arc["pin"], timing_type)]
            kind = timing_type.split("_")[0]
            plan(key, grid, "constraint")
            rows = [("constraint", clock_slew, grid["index_2"], "row") for clock_slew in grid["index_1"]]
            rows += [("comparison constraint", clock_slew, comparison["constraint"]["index_2"], "comparison row")
                     for clock_slew in comparison["constraint"]["index_1"]]
            for label, clock_slew, data_slews, what in rows:
                calls.append((worker.constraint_row, (arc["pin"], kind, data_rising, clock_slew, data_slews, criterion,
                                                      search)))
                labels.append((label, position, (timing_type, data_rising, clock_slew), key))
                names.append(f"{key} {what} at clock slew {clock_slew * 1e9:.4g} ns")
    if "capacitance" in wanted:
        for pin in description["inputs"]:
            others = [other for other in description["inputs"] if other != pin]
            for levels in product((False, True), repeat=len(others)):
                calls.append((worker.capacitance, (pin, dict(zip(others, levels)))))
                labels.append(("capacitance", pin, levels, "capacitance"))
                side = ", ".join(f"{other} {int(level)}" for other, level in zip(others, levels))
                names.append(f"capacitance of {pin} with {side}")
        budget.plan("capacitance", sum(label[0] == "capacitance" for label in labels))

    def counted(progress, keys):
        """Progress line and the budget of the job's table, after every finished job."""
        def finished(index, outcome):
            progress(index, outcome)
            budget.charge(keys[index], outcome["trials"]["simulated"] + outcome["trials"]["cached"])
        return finished

    started = time.time()
    restarts = spec["limits"]["session_restarts"]
    shutil.rmtree(job["run_folder"], ignore_errors=True)
    remove_orphans(job["cache_folder"])
    later = []
    with Runner(job, workers, restarts) as runner:
        # One count over the probes and the tables, so the last line agrees with the run's summary
        progress = Progress(f"{short_name(cell)} {config_name} {criterion_name}", probe_names + names, started)
        probed = runner.map(probes, counted(progress, ["drive probes"] * len(probes)))
        drive = {}
        for (output, load), outcome in zip(probe_labels, probed):
            drive.setdefault(output, []).append([load, outcome["settle"]])
        calls = [(function, arguments + (drive,)) if function is not worker.capacitance else (function, arguments)
                 for function, arguments in calls]
        outcomes = runner.map(calls, counted(progress.after(len(probes)), [label[3] for label in labels]))

        # REFINEMENT AT MIDPOINTS
        subjects = start_tables(labels, outcomes, delay_grids, description, constraint_grids, bounds,
                                converge["sample"], comparison)
        for round_number in range(1, refine["rounds"] + 1):
            jobs, owners, points, job_names = [], [], [], []
            for subject in subjects:
                if subject["done"]:
                    continue
                for point in subject["refinement"].round_points():
                    call, name = refinement_job(subject, point, round_number, refine, search, criterion, drive)
                    jobs.append(call)
                    job_names.append(name)
                    owners.append(subject)
                    points.append(point)
            if all(subject["done"] for subject in subjects):
                break
            for subject in subjects:
                count = sum(owner is subject for owner in owners)
                if count:
                    budget.plan(subject["key"], count)
            found = runner.map(jobs, counted(progress.extend(job_names), [owner["key"] for owner in owners])) if jobs else []
            for subject, point, outcome in zip(owners, points, found):
                take_point(subject, point, outcome)
                later.append(outcome)
            for subject in subjects:
                if not subject["done"]:
                    subject["done"] = not subject["refinement"].close_round()

        # CONVERGENCE SAMPLE AT THE FINER TSTEP
        finer = config["tstep_ns"] * 1e-9 * converge["tstep_factor"]
        jobs, places, job_names = [], [], []
        for position, subject in enumerate(subjects):
            for point in subject["sample"]:
                for call, name, role in convergence_jobs(subject, point, refine, search, criterion, drive, converge,
                                                         finer):
                    jobs.append(call)
                    job_names.append(name)
                    places.append((position, point, role))
        keys = [subjects[position]["key"] for position, _, _ in places]
        found = runner.map(jobs, counted(progress.extend(job_names), keys)) if jobs else []
        later += found
    elapsed = time.time() - started
    sampled = {}
    for (position, point, role), outcome in zip(places, found):
        sampled.setdefault(position, {}).setdefault(point, {})[role] = outcome
    converged = []
    for position, subject in enumerate(subjects):
        converged += convergence_tables(subject, sampled[position], converge)
    failures = failure_lines(converged)
    if failures:
        raise ConvergenceError(f"{cell} under {config_name}: convergence at tstep {finer * 1e9:g} ns fails at "
                               f"{len(failures)} sample points ([convergence] bounds {converge['constraint_ps']:g} ps for "
                               f"constraints, {converge['delay_pct']:g}% or {converge['delay_ps']:g} ps for delay and "
                               f"slew):\n" + "\n".join(failures))

    # TABLES
    versions = {outcome["ngspice"] for outcome in outcomes + probed + later}
    if not versions:
        raise CharacterisationError(f"{cell}: no trial ran")
    if len(versions) != 1:
        raise CharacterisationError(f"workers ran different ngspice versions: {sorted(versions)}")
    inputs, fingerprint = inputs_of(spec_path, config, description, netlist, models, versions.pop(), spec, wanted, only,
                                    criterion)
    arcs, pins, details = [], {}, []
    for (kind, subject, point, _), outcome in zip(labels, outcomes):
        if kind == "capacitance":
            entry = pins.setdefault(subject, {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
            entry["rise_capacitance"] = max(entry["rise_capacitance"], outcome["rise"])
            entry["fall_capacitance"] = max(entry["fall_capacitance"], outcome["fall"])
            details.append({"pin": subject, "side": dict(zip([o for o in description["inputs"] if o != subject], point)),
                            "rise": outcome["rise"], "fall": outcome["fall"]})
    for entry in pins.values():
        entry["capacitance"] = max(entry["rise_capacitance"], entry["fall_capacitance"])
    arcs = arcs_of(subjects, description)

    trials = {"simulated": sum(outcome["trials"]["simulated"] for outcome in outcomes + probed + later),
              "cached": sum(outcome["trials"]["cached"] for outcome in outcomes + probed + later)}
    results = {
        "cell": cell, "corner": config["corner"], "kit_liberty": run["library"].name, "area": run["area"],
        "config": {key: config[key] for key in ("name", "corner", "flavour", "method", "reltol", "tstep_ns")},
        "flavour": config["flavour"],
        "criterion": criterion, "fingerprint": fingerprint, "inputs": inputs, "tables": wanted, "only": only,
        "drive": {"settle": drive, "probes": [{"output": output, "load": load, "settle": outcome["settle"],
                                               "probe_s": outcome["probe_s"]}
                                              for (output, load), outcome in zip(probe_labels, probed)]},
        "pins": pins, "capacitance_states": details, "arcs": arcs, "trials": trials,
        "comparison_grid": {kind: comparison[kind] for kind in ("constraint", "delay")},
        "convergence": {"tstep_ns": finer * 1e9, "tables": converged},
        "budget": budget.summary(), "searches": search_counts(subjects),
        "elapsed_s": round(elapsed, 1), "workers": workers,
    }

    # DIGEST AND FILE
    # The digest is taken over the values as they read back from JSON, which is how the gate and writer see them
    results[DIGEST] = measured_digest(json.loads(json.dumps(results)))
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f"{out.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(json.dumps(results, indent=1))
        check_measured(json.loads(temporary.read_text()), temporary)
        os.replace(temporary, out)
    finally:
        temporary.unlink(missing_ok=True)
    return results, out
