import hashlib
import json

from .spec import SpecError, description_digest, description_from_text

TABLES = ("delay", "constraint", "capacitance")
DIGEST = "measured_sha256"


class IncompleteResults(SpecError):
    pass


class AlteredResults(SpecError):
    pass


# DIGEST OF THE MEASURED VALUES

def measured_digest(results, digest=DIGEST):
    """sha256 of every field of a result (or a report) but the digest itself, as canonical JSON: keys sorted, no
    spaces, ASCII only."""
    body = {key: value for key, value in results.items() if key != digest}
    text = json.dumps(body, sort_keys=True, separators=(",", ":"), ensure_ascii=True)
    return hashlib.sha256(text.encode()).hexdigest()


def check_measured(results, where, digest=DIGEST, after="the run"):
    """Refuse a result (or a report) whose values were changed after it was written, or that carries no digest."""
    if not isinstance(results, dict):
        raise AlteredResults(f"{where}: not a result")
    recorded = results.get(digest)
    if recorded is None:
        raise AlteredResults(f"{where}: records no {digest}, so values changed after {after} could not be told")
    actual = measured_digest(results, digest)
    if recorded != actual:
        raise AlteredResults(f"{where}: {digest} {recorded} is not the digest of the file's values ({actual}), "
                             f"so they were changed after {after}")
    return results


def declared_tables(description):
    """The tables a full run of the described cell makes: capacitance always, delay and constraint with their arcs."""
    return {"capacitance"} | {name for name in ("delay", "constraint") if description.get(name)}


def requested_tables(names, description):
    """Table names of a run, checked against the known tables and the description before any simulation."""
    names = [name.strip() for name in names]
    unknown = [name for name in names if name not in TABLES]
    if unknown or not names:
        raise SpecError(f"tables {unknown or names} are not known; a run makes {', '.join(TABLES)}")
    undeclared = set(names) - declared_tables(description)
    if undeclared:
        raise SpecError(f"{description['path']}: declares no {' or '.join(sorted(undeclared))} arcs, "
                        f"so a run cannot make those tables")
    return sorted(set(names))


def check_complete(results, description, where):
    """Refuse a result that lacks a table, arc or pin that the cell description declares."""
    if results.get("mode", "full") != "full":
        raise IncompleteResults(f"{where}: a comparison-only run, which holds the comparison grid alone; "
                                f"no Liberty is written or judged from it")
    recorded = results.get("tables")
    if not isinstance(recorded, list):
        raise IncompleteResults(f"{where}: records no list of tables, so it cannot be told from a partial run")
    if results.get("only"):
        raise IncompleteResults(f"{where}: a partial run of the tables {', '.join(results['only'])} alone")
    missing = declared_tables(description) - set(recorded)
    if missing:
        raise IncompleteResults(f"{where}: a partial run without {', '.join(sorted(missing))} tables, which "
                                f"{description['path']} declares")

    # ARCS AND PINS
    found = {(arc.get("pin"), arc.get("related_pin"), arc.get("timing_type"), arc.get("when"))
             for arc in results.get("arcs") or [] if isinstance(arc, dict)}
    wanted = [(arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when")) for arc in description.get("delay", [])]
    wanted += [(arc["pin"], arc["related_pin"], timing_type, arc.get("when"))
               for arc in description.get("constraint", []) for timing_type in arc["types"]]
    absent = [key for key in wanted if key not in found]
    if absent:
        raise IncompleteResults(f"{where}: no arc for {', '.join(f'{pin} {kind} from {related}' for pin, related, kind, _ in absent)}, "
                                f"which {description['path']} declares")
    pins = set(description["inputs"]) - set(results.get("pins") or {})
    if pins:
        raise IncompleteResults(f"{where}: no capacitance for pins {sorted(pins)}")


# DESCRIPTION THE RUN USED

def recorded_description(results, where):
    """The cell description that a run recorded, checked against the hash in its inputs. Every step after the run
    reads this one, never the file that stands in spec/cells by then."""
    recorded = results.get("description") if isinstance(results, dict) else None
    if not isinstance(recorded, dict) or not all(isinstance(recorded.get(key), str) for key in ("path", "text")):
        raise IncompleteResults(f"{where}: records no cell description, so nothing can be written or judged from the "
                                f"description that the run used; run the target again")
    source = f"{recorded['path']} as the run read it"
    description = description_from_text(results.get("cell"), recorded["text"], source)
    inputs = results.get("inputs") if isinstance(results.get("inputs"), dict) else {}
    if inputs.get("cell") != description_digest(description):
        raise AlteredResults(f"{where}: the recorded description of {recorded['path']} has sha256 "
                             f"{description_digest(description)}, not the run's {inputs.get('cell')}")
    return description


# A SECOND SIMULATION OF A RUN

def rerun_problem(results, run, description, where):
    """What keeps a second simulation under `run` (prepared now) from repeating the run that wrote `results`,
    whose recorded description is `description`; None when nothing does."""
    if description_digest(run["description"]) != description_digest(description):
        return (f"{where}: {run['description']['path']} has changed since the run, which read "
                f"{results['description']['path']}; run the target again")
    if run["corner"]["name"] != results["corner"]:
        return f"{where}: corner {results['corner']}, but configuration {results['config']['name']} runs {run['corner']['name']}"
    if run["criterion"] != results["criterion"]:
        return f"{where}: criterion {results['criterion']} is not the spec's {run['criterion']}"
    changed = sorted(key for key, value in results["config"].items() if run["config"].get(key) != value)
    if changed:
        return f"{where}: made with configuration settings {', '.join(changed)} that differ from {run['config']['path']}"
    return None
