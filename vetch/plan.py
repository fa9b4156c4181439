import math
from dataclasses import dataclass, field
from itertools import product

from . import kit, worker
from .budget import Budget, comparison_searches, error_bounds, planned_searches, refinement_settings, search_trials
from .convergence import convergence_settings, sample_points
from .drift import check_inside, comparison_grid
from .liberty.reader import INDEX_TOLERANCE, KitLiberty, counterpart
from .results import TABLES, requested_tables
from .runner import CharacterisationError
from .settings import check_grid, probe_settings, search_settings
from .spec import CONSTRAINT_TYPES, SpecError
from .testbench import layout_class


DRIVE = "measured drive"  # stands for the drive in a job's arguments until the probes have measured it


# TABLE KEYS, AS THE BUDGET NAMES THEM

def group_name(arc, timing_type=None):
    """A delay arc as RELATED->PIN and a constraint as PIN:TIMING_TYPE, with its when in parentheses."""
    name = f"{arc['related_pin']}->{arc['pin']}" if timing_type is None else f"{arc['pin']}:{timing_type}"
    return name + (f"({''.join(str(arc['when']).split())})" if arc.get("when") is not None else "")


def delay_key(arc):
    return group_name(arc)


def constraint_key(arc, timing_type, data_rising):
    return f"{group_name(arc, timing_type)} {'rise' if data_rising else 'fall'}_constraint"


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


# A CELL'S JOBS BEFORE THE FIRST TRIAL

@dataclass
class Plan:
    """The jobs of a run and what they are measured on. `labels[i]` says what `calls[i]` measures, `names[i]`
    names it in progress lines, and the budget holds every table's planned searches. The checks run before the
    drive probes, and the probes before the calls."""

    wanted: list
    only: list
    delay_grids: list
    constraint_grids: dict
    comparison: dict
    search: dict
    refine: dict
    bounds: dict
    converge: dict
    budget: Budget
    sample: list
    comparison_only: bool = False
    states: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    check_names: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    probe_labels: list = field(default_factory=list)
    probe_names: list = field(default_factory=list)
    calls: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    names: list = field(default_factory=list)


def plan_cell(run, tables, only=None, comparison_only=False):
    """The run's kit grids, comparison grid, clear check, drive probes, starting rows and capacitance jobs, with
    the trial plan of each table. Nothing is simulated. A comparison-only run measures its tables on the
    comparison grid alone, with its convergence sample at [drift] sample; its drive probes stay on the kit's
    grid, so that its trials are those of a full run's comparison rows."""
    spec, description, where = run["spec"], run["description"], str(run["spec_path"])
    if only is not None and comparison_only:
        raise SpecError(f"{description['name']}: a comparison-only run holds every table, so it names none")
    if only is not None:
        only = sorted(set(only))
        tables = selected_tables(description, only)
    delay_grids, constraint_grids = cell_grids(run["library"].timing_groups(description["name"]), description)
    comparison = comparison_grid(spec, where)
    check_comparison(run, comparison, (delay_grids, constraint_grids))
    converge = convergence_settings(spec, where)
    plan = Plan(wanted=requested_tables(tables or TABLES, description), only=only, delay_grids=delay_grids,
                constraint_grids=constraint_grids, comparison=comparison, search=search_settings(spec),
                refine=refinement_settings(spec, where), bounds=error_bounds(spec, where),
                converge=converge, budget=Budget(search_trials(spec, where)),
                sample=comparison["sample"] if comparison_only else converge["sample"],
                comparison_only=comparison_only)
    layout = layout_class(description)
    plan.states = {section: [layout.arc_states(description, section, arc) for arc in description.get(section, [])]
                   for section in ("delay", "constraint")}
    clear_checks(plan, description)
    drive_probes(plan, description, probe_settings(spec))
    delay_jobs(plan)
    constraint_jobs(plan, description, run["criterion"])
    capacitance_jobs(plan, description)
    return plan


def chosen(plan, key):
    return plan.only is None or key in plan.only


def cell_grids(groups, description):
    """Kit grids of every delay arc, and of every constraint arc by pin and timing type."""
    cell = description["name"]
    delay_grids = [(arc, grid_of(groups, cell, arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when")))
                   for arc in description.get("delay", [])]
    constraint_grids = {}
    for arc in description.get("constraint", []):
        for timing_type in arc["types"]:
            constraint_grids[(arc["pin"], timing_type)] = grid_of(groups, cell, arc["pin"], arc["related_pin"],
                                                                  timing_type, arc.get("when"))
    return delay_grids, constraint_grids


def check_comparison(run, comparison, grids):
    """The comparison grid must lie inside the kit's index of every table at the range corner. `grids` are the
    run's own, which serve when the range corner is the run's corner."""
    spec, description, where = run["spec"], run["description"], str(run["spec_path"])
    if comparison["range_corner"] != run["config"]["corner"]:
        library = KitLiberty(kit.liberty_path(comparison["range_corner"], spec))
        grids = cell_grids(library.timing_groups(description["name"]), description)
    delay_grids, constraint_grids = grids
    for arc, grid in delay_grids:
        check_inside(comparison["delay"], grid, "delay", f"{where} ({delay_key(arc)})")
    for (pin, timing_type), grid in constraint_grids.items():
        check_inside(comparison["constraint"], grid, "constraint", f"{where} ({pin}:{timing_type})")


def clear_checks(plan, description):
    """One trial of the described clear of a flip-flop that has one, so that a clear of the wrong sense is named
    before any probe or table is blamed for it."""
    clear = description.get("ff", {}).get("clear")
    if description.get("kind") != "flip_flop" or clear is None:
        return
    plan.checks.append((worker.clear_check, ()))
    plan.check_names.append(f"clear check of {clear!r}")
    plan.budget.plan("clear check", 1)


def drive_probes(plan, description, settings):
    """Settling probes of every output at the least and greatest load of its delay grid."""
    for arc, grid in plan.delay_grids:
        for load in sorted({grid["index_2"][0], grid["index_2"][-1]}):
            plan.probes.append((worker.drive_probe, (arc["data"], arc["pin"], grid["index_1"][0], load, settings,
                                                     arc["related_pin"], arc.get("when"))))
            plan.probe_labels.append((arc["pin"], load))
            plan.probe_names.append(f"drive probe of {arc['pin']} at {load * 1e12:.4g} pF")
    unprobed = set(description["outputs"]) - {output for output, _ in plan.probe_labels}
    if unprobed:
        raise CharacterisationError(f"{description['name']}: no delay arc drives {sorted(unprobed)}, so their drive "
                                    f"cannot be probed")
    plan.budget.plan("drive probes", len(plan.probes))


def plan_table(plan, key, grid, kind, side_states):
    """The starting index, comparison grid and convergence sample of a table, each once a side state. Each
    refinement round plans its own points when it starts, so the limit follows the index the table reaches. A
    constraint sample point is searched at both tsteps, a delay point simulated at the finer one. A
    comparison-only run plans its comparison grid and its sample on that grid alone."""
    compared = plan.comparison[kind]
    points = len(compared["index_1"]) * len(compared["index_2"])
    if plan.comparison_only:
        sample = sample_points(compared["index_1"], compared["index_2"], plan.sample, f"{key} comparison grid")
        searches = comparison_searches(points + len(sample) * (2 if kind == "constraint" else 1), side_states)
        plan.budget.plan(key, searches)
        return
    sample = sample_points(grid["index_1"], grid["index_2"], plan.sample, f"{key} starting index")
    planned = planned_searches(len(grid["index_1"]), len(grid["index_2"]), 0, side_states,
                               convergence=len(sample) * (2 if kind == "constraint" else 1), comparison=points)
    plan.budget.plan(key, planned["final_index"] + planned["convergence"] + planned["comparison"])


def add_job(plan, call, label, name):
    plan.calls.append(call)
    plan.labels.append(label)
    plan.names.append(name)


def delay_jobs(plan):
    """One job a row of the starting index and of the comparison grid, for every delay arc."""
    if "delay" not in plan.wanted:
        return
    comparison = plan.comparison["delay"]
    for position, (arc, grid) in enumerate(plan.delay_grids):
        key = delay_key(arc)
        if not chosen(plan, key):
            continue
        plan_table(plan, key, grid, "delay", len(plan.states["delay"][position]))
        for slew in ([] if plan.comparison_only else grid["index_1"]):
            add_job(plan, (worker.delay_row, (arc["data"], arc["pin"], slew, grid["index_2"], DRIVE, arc["related_pin"],
                                              arc.get("when"))),
                    ("delay", position, (slew,), key), f"{key} row at slew {slew * 1e9:.4g} ns")
        for slew in comparison["index_1"]:
            add_job(plan, (worker.delay_row, (arc["data"], arc["pin"], slew, comparison["index_2"], DRIVE,
                                              arc["related_pin"], arc.get("when"))),
                    ("comparison delay", position, (slew,), key), f"{key} comparison row at slew {slew * 1e9:.4g} ns")


def constraint_jobs(plan, description, criterion):
    """One search job a row of the starting index and of the comparison grid, for every constraint table."""
    if "constraint" not in plan.wanted:
        return
    comparison = plan.comparison["constraint"]
    for position, arc in enumerate(description.get("constraint", [])):
        for timing_type, data_rising in product(arc["types"], (True, False)):
            key = constraint_key(arc, timing_type, data_rising)
            if not chosen(plan, key):
                continue
            grid = plan.constraint_grids[(arc["pin"], timing_type)]
            kind = timing_type.split("_")[0]
            plan_table(plan, key, grid, "constraint", len(plan.states["constraint"][position]))
            rows = [("constraint", clock_slew, grid["index_2"], "row")
                    for clock_slew in ([] if plan.comparison_only else grid["index_1"])]
            rows += [("comparison constraint", clock_slew, comparison["index_2"], "comparison row")
                     for clock_slew in comparison["index_1"]]
            for label, clock_slew, data_slews, what in rows:
                add_job(plan, (worker.constraint_row, (arc["pin"], kind, data_rising, clock_slew, data_slews, criterion,
                                                       plan.search, DRIVE, arc.get("when"))),
                        (label, position, (timing_type, data_rising, clock_slew), key),
                        f"{key} {what} at clock slew {clock_slew * 1e9:.4g} ns")


def capacitance_jobs(plan, description):
    """Every input pin with every level of the other inputs."""
    if "capacitance" not in plan.wanted:
        return
    for pin in description["inputs"]:
        others = [other for other in description["inputs"] if other != pin]
        for levels in product((False, True), repeat=len(others)):
            side = ", ".join(f"{other} {int(level)}" for other, level in zip(others, levels))
            add_job(plan, (worker.capacitance, (pin, dict(zip(others, levels)))), ("capacitance", pin, levels, "capacitance"),
                    f"capacitance of {pin} with {side}")
    plan.budget.plan("capacitance", sum(label[0] == "capacitance" for label in plan.labels))
