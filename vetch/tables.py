from . import worker
from .spec import table_names
from .budget import bound_of
from .convergence import judge, sample_points, table_verdict
from .grid import Refinement, seed
from .plan import constraint_key, delay_key, group_name


# TABLES UNDER REFINEMENT

def start_tables(labels, outcomes, delay_grids, description, constraint_grids, bounds, sample, comparison, states,
                 comparison_only=False):
    """A refinement for each delay arc (its tables together) and each constraint table, holding the rows
    measured on the starting index, the comparison grid measured beside them and the convergence sample, and the
    side state that gave each entry. `states` lists each arc's side states by section. In a comparison-only run
    the comparison rows are the table's only rows, on the comparison grid."""
    rows, compared = {}, {}
    for (kind, subject, point, _), outcome in zip(labels, outcomes):
        if kind in ("delay", "constraint"):
            rows.setdefault((kind, subject) + point[:-1], {})[point[-1]] = outcome
        elif kind in ("comparison delay", "comparison constraint"):
            compared.setdefault((kind.split()[1], subject) + point[:-1], {})[point[-1]] = outcome
    subjects = []
    for (kind, position, *table_of), found in (compared if comparison_only else rows).items():
        if kind == "delay":
            arc, grid = delay_grids[position]
            grid = comparison["delay"] if comparison_only else grid
            measured, given = {}, {}
            for slew in grid["index_1"]:
                table, chosen = found[slew]["outputs"][arc["pin"]], found[slew]["states"][arc["pin"]]
                for column, load in enumerate(grid["index_2"]):
                    measured[(slew, load)] = {name: values[column] for name, values in table.items()}
                    given[(slew, load)] = {name: values[column] for name, values in chosen.items()}
            key = delay_key(arc)
            subject = {"kind": "delay", "key": key, "arc": arc, "done": False, "searches": [], "given": given,
                       "side_states": len(states["delay"][position])}
        else:
            arc = description["constraint"][position]
            timing_type, data_rising = table_of
            grid = comparison["constraint"] if comparison_only else constraint_grids[(arc["pin"], timing_type)]
            name = "rise_constraint" if data_rising else "fall_constraint"
            measured, extra, given, searches = {}, {}, {}, []
            for clock_slew in grid["index_1"]:
                row = found[clock_slew]
                for column, data_slew in enumerate(grid["index_2"]):
                    measured[(clock_slew, data_slew)] = {name: row["values"][column]}
                    extra[(clock_slew, data_slew)] = (row["references"][column], row["windows"][column])
                    given[(clock_slew, data_slew)] = {name: row["states"][column]}
                    if not comparison_only:
                        searches += [dict(entry, stage="start") for entry in row["searches"][column]]
            key = constraint_key(arc, timing_type, data_rising)
            subject = {"kind": "constraint", "key": key, "arc": arc, "timing_type": timing_type,
                       "check": timing_type.split("_")[0], "data_rising": data_rising, "table": name,
                       "extra": extra, "given": given, "searches": searches, "done": False,
                       "side_states": len(states["constraint"][position])}
        subject["refinement"] = Refinement(key, grid["index_1"], grid["index_2"], measured, bound_of(bounds, kind))
        subject["sample"] = sample_points(grid["index_1"], grid["index_2"], sample,
                                          f"{key} {'comparison grid' if comparison_only else 'starting index'}")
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
                       "values": [rows[x]["outputs"][pin][name] for x in index_1],
                       "states": [rows[x]["states"][pin][name] for x in index_1]} for name in names}
    subject["searches"] += [dict(entry, stage="comparison") for x in index_1 for column in rows[x]["searches"]
                            for entry in column]
    return {subject["table"]: {"index_1": index_1, "index_2": list(index_2), "values": [rows[x]["values"] for x in index_1],
                               "references": [rows[x]["references"] for x in index_1],
                               "states": [rows[x]["states"] for x in index_1]}}


def refinement_job(subject, point, round_number, refine, search, criterion, drive):
    """The worker call that measures one refinement point, and its name. A constraint search is seeded by the
    table as it stands before the round."""
    x, y = point
    arc = subject["arc"]
    if subject["kind"] == "delay":
        return ((worker.delay_point, (arc["data"], arc["pin"], x, y, drive, None, arc["related_pin"], arc.get("when"))),
                f"{subject['key']} round {round_number} at slew {x * 1e9:.4g} ns, load {y * 1e12:.4g} pF")
    table = subject["refinement"].table(subject["table"])
    guess, width = seed(table["index_1"], table["index_2"], table["values"], x, y, refine["least_span_s"],
                        search["seeded_span_s"])
    arguments = (arc["pin"], subject["check"], subject["data_rising"], x, y, guess, width, criterion, search, drive,
                 None, arc.get("when"))
    return ((worker.constraint_point, arguments),
            f"{subject['key']} round {round_number} at clock slew {x * 1e9:.4g} ns, data slew {y * 1e9:.4g} ns")


def take_point(subject, point, outcome):
    if subject["kind"] == "delay":
        subject["refinement"].add(point, outcome["outputs"][subject["arc"]["pin"]])
        subject["given"][point] = outcome["states"][subject["arc"]["pin"]]
        return
    subject["refinement"].add(point, {subject["table"]: outcome["value"]})
    subject["extra"][point] = (outcome["reference"], outcome["window"])
    subject["given"][point] = {subject["table"]: outcome["state"]}
    subject["searches"] += [dict(entry, stage="refinement") for entry in outcome["searches"]]


# CONVERGENCE SAMPLE

def convergence_jobs(subject, point, refine, search, criterion, drive, settings, finer):
    """Worker calls that measure a sample point for the convergence check, with their names and roles. A delay
    point is simulated again at the finer tstep and compared with its table value. A constraint point is searched
    again at both tsteps, seeded by its table value, to the sample's own finer resolution, so that the bisection
    step of the table is not taken for a difference between the tsteps."""
    x, y = point
    arc = subject["arc"]
    if subject["kind"] == "delay":
        return [((worker.delay_point, (arc["data"], arc["pin"], x, y, drive, finer, arc["related_pin"], arc.get("when"))),
                 f"{subject['key']} convergence at slew {x * 1e9:.4g} ns, load {y * 1e12:.4g} pF", "finer")]
    value = subject["refinement"].measured[point][subject["table"]]
    sample_search = dict(search, resolution_s=settings["resolution_s"])
    jobs = []
    for role, tstep in (("run", None), ("finer", finer)):
        arguments = (arc["pin"], subject["check"], subject["data_rising"], x, y, value, refine["least_span_s"],
                     criterion, sample_search, drive, tstep, arc.get("when"))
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
        subject["searches"] += [dict(entry, stage="convergence") for roles in found.values()
                                for outcome in roles.values() for entry in outcome["searches"]]
        tests = {subject["table"]: [judge("constraint", point, roles["run"]["value"], roles["finer"]["value"], settings)
                                    for point, roles in found.items()]}
    group = subject["key"] if subject["kind"] == "delay" else subject["key"].rsplit(" ", 1)[0]
    return [dict({"group": group, "table": name, "kind": subject["kind"]},
                 **table_verdict(table_tests, f"{subject['key']} {name}"))
            for name, table_tests in tests.items()]


# RESULT FILE ENTRIES

def arcs_of(subjects, description):
    arcs = []
    for subject in subjects:
        if subject["kind"] != "delay":
            continue
        arc, refinement = subject["arc"], subject["refinement"]
        names = table_names(arc["timing_type"])
        arcs.append({"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
                     "timing_sense": arc.get("timing_sense"), "when": arc.get("when"), "group": subject["key"],
                     "tables": {name: refinement.table(name) for name in names},
                     "states": {name: entry_states(subject, name) for name in names},
                     "refinement": refinement.record(), "comparison": subject["comparison"]})
    for arc in description.get("constraint", []):
        for timing_type in arc["types"]:
            tables, references, windows, records, compared, given = {}, {}, {}, {}, {}, {}
            for subject in subjects:
                if subject["kind"] != "constraint" or subject["arc"] is not arc or subject["timing_type"] != timing_type:
                    continue
                refinement, name = subject["refinement"], subject["table"]
                tables[name] = refinement.table(name)
                references[name] = [[subject["extra"][(x, y)][0] for y in refinement.index_2] for x in refinement.index_1]
                windows[name] = [[subject["extra"][(x, y)][1] for y in refinement.index_2] for x in refinement.index_1]
                given[name] = entry_states(subject, name)
                records[name] = refinement.record()
                compared[name] = subject["comparison"][name]
            if tables:
                arcs.append({"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": timing_type,
                             "when": arc.get("when"), "group": group_name(arc, timing_type), "tables": tables,
                             "references": references, "windows": windows, "states": given, "refinement": records,
                             "comparison": compared})
    return arcs


def entry_states(subject, name):
    """The side state that gave each entry of a final table, as its rows."""
    refinement = subject["refinement"]
    return [[subject["given"][(x, y)][name] for y in refinement.index_2] for x in refinement.index_1]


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
