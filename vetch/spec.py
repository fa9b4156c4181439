import hashlib
import itertools
import math
import os
import re
import tomllib
from pathlib import Path

from .logic import LogicError, evaluate, names as expression_names

ROOT = Path(__file__).resolve().parent.parent


# LIBERTY NAMES A CELL DESCRIPTION USES
CONSTRAINT_TYPES = {
    f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal") for edge in ("rising", "falling")
}
DELAY_TYPES = {"rising_edge", "falling_edge", "combinational", "combinational_rise", "combinational_fall", "clear", "preset"}
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}
PG_TYPES = {"primary_power", "primary_ground", "nwell", "pwell"}
STATE_OPTIONS = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
STATE_GROUPS = {"flip_flop": ("ff", ("clocked_on", "next_state")), "latch": ("latch", ("enable", "data_in")),
                "clock_gate": ("clock_gate", ("integrated_cell", "enable", "statetable"))}
CLOCK_GATE_TYPES = {"latch_posedge", "latch_negedge"}
STATETABLE_VALUES = ({"L", "H", "-", "R", "F", "~R", "~F"}, {"L", "H", "-"}, {"L", "H", "-", "N", "X"})  # inputs, state, next
OPEN_CLOCK_LEVELS = {"latch_posedge": "L", "latch_negedge": "H"}
STATE_EXPRESSIONS = {"flip_flop": ("clocked_on", "next_state", "clear", "preset"),
                     "latch": ("enable", "data_in", "clear", "preset"), "clock_gate": ()}
TABLE_KINDS = {
    "delay": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "constraint": ("rise_constraint", "fall_constraint"),
}
ONE_EDGE_TABLES = {"clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}
TABLE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
}

# KEYS OF A CELL DESCRIPTION
CELL_KEYS = {"name", "kind", "clock", "inputs", "outputs", "supplies", "ports", "ff", "latch", "clock_gate", "functions",
             "nextstate_type", "test_cell", "delay", "constraint"}
NEXTSTATE_TYPES = {"data", "preset", "clear", "load", "scan_in", "scan_enable"}
SCAN_ENABLE_SIGNALS = {"test_scan_enable": False, "test_scan_enable_inverted": True}  # signal_type: inactive level
SIGNAL_TYPES = {"test_scan_in", "test_scan_in_inverted", "test_scan_out", "test_scan_out_inverted", "test_scan_enable",
                "test_scan_enable_inverted", "test_scan_clock", "test_scan_clock_a", "test_scan_clock_b", "test_clock"}
ARC_PINS = (
    ("delay", {"pin", "related_pin", "timing_type", "timing_sense", "data", "when"},
     (("pin", "an output"), ("related_pin", "an input"), ("data", "an input"))),
    ("constraint", {"pin", "related_pin", "types", "output", "when"},
     (("pin", "an input"), ("related_pin", "an input"), ("output", "an output"))),
)


class SpecError(ValueError):
    pass


def timing_kind(timing_type, where="arc"):
    """Whether a timing_type holds delay or constraint tables."""
    if timing_type in DELAY_TYPES:
        return "delay"
    if timing_type in CONSTRAINT_TYPES:
        return "constraint"
    raise SpecError(f"{where}: unknown timing_type {timing_type}")


def table_names(timing_type, where="arc"):
    """Tables of a timing group: an asynchronous clear or preset drives its output one way only."""
    return ONE_EDGE_TABLES.get(timing_type) or TABLE_KINDS[timing_kind(timing_type, where)]


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def positive_numbers(spec, section, names, where):
    """Settings of a spec section that must be positive numbers, as floats."""
    values = spec.get(section, {})
    found = {}
    for name in names:
        value = values.get(name)
        if not is_number(value) or value <= 0:
            raise SpecError(f"{where}: [{section}] {name} = {value!r} is not a positive number")
        found[name] = float(value)
    return found


def require(table, key, where):
    if key not in table:
        raise SpecError(f"{where}: missing '{key}'")
    return table[key]


def bench(path=None):
    return read_toml(path or ROOT / "spec" / "bench.toml")


def short_name(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def _names(table, key, where):
    names = require(table, key, where)
    if not isinstance(names, list) or not names or not all(isinstance(name, str) and name for name in names):
        raise SpecError(f"{where}: '{key}' must be a list of one or more pin names")
    if len(set(names)) != len(names):
        raise SpecError(f"{where}: '{key}' names a pin twice")
    return names


def _unknown(table, known, where):
    unknown = set(table) - known
    if unknown:
        raise SpecError(f"{where}: unknown keys {sorted(unknown)}")


def _pin_of(table, key, pins, what, where):
    value = require(table, key, where)
    if value not in pins:
        raise SpecError(f"{where}: {key} {value!r} is not {what}")
    return value


def _parsed(value, where, key):
    """The names of a Liberty expression of the description, which must parse."""
    if not isinstance(value, str):
        raise SpecError(f"{where}: {key} {value!r} is not an expression")
    try:
        return expression_names(value)
    except LogicError as error:
        raise SpecError(f"{where} {key}: {error}") from None


def _when(arc, inputs, where):
    if arc.get("when") is None:
        return
    strangers = _parsed(arc["when"], where, "when") - set(inputs)
    if strangers:
        raise SpecError(f"{where}: when {arc['when']!r} names {sorted(strangers)}, which are not inputs")


def check_description(description, where):
    """Names, lists and pins of a cell description, checked before anything reads them."""
    _unknown(description, CELL_KEYS, where)
    inputs = _names(description, "inputs", where)
    outputs = _names(description, "outputs", where)
    ports = _names(description, "ports", where)
    supplies = require(description, "supplies", where)
    if not isinstance(supplies, dict) or not supplies:
        raise SpecError(f"{where}: 'supplies' must map each supply pin to its pg_type")
    for name, pg_type in supplies.items():
        if pg_type not in PG_TYPES:
            raise SpecError(f"{where}: supply {name} has pg_type {pg_type!r}, not one of {sorted(PG_TYPES)}")

    # PORTS
    groups = {"inputs": set(inputs), "outputs": set(outputs), "supplies": set(supplies)}
    for (first, one), (second, other) in itertools.combinations(groups.items(), 2):
        if one & other:
            raise SpecError(f"{where}: pins {sorted(one & other)} are in both {first} and {second}")
    unlisted = set(ports) - set().union(*groups.values())
    if unlisted:
        raise SpecError(f"{where}: ports {sorted(unlisted)} are in no inputs, outputs or supplies list")
    portless = set().union(*groups.values()) - set(ports)
    if portless:
        raise SpecError(f"{where}: pins {sorted(portless)} are not ports of the cell")
    _pin_of(description, "clock", inputs, "an input", where)

    # STATE AND FUNCTIONS
    kind = require(description, "kind", where)
    if kind not in STATE_GROUPS:
        raise SpecError(f"{where}: kind {kind!r} is not one of {sorted(STATE_GROUPS)}")
    group, required = STATE_GROUPS[kind]
    state = require(description, group, where)
    _unknown(state, {"state", *required, *STATE_OPTIONS}, f"{where} [{group}]")
    for key in ("state", *required):
        require(state, key, f"{where} [{group}]")
    for key in STATE_EXPRESSIONS[kind]:
        if state.get(key) is not None:
            _parsed(state[key], f"{where} [{group}]", key)
    functions = description.get("functions", {})
    _unknown(functions, set(outputs), f"{where} [functions]")
    read = {output: _parsed(require(functions, output, f"{where} [functions]"), f"{where} [functions]", output)
            for output in outputs}
    if kind == "clock_gate":
        check_clock_gate(state, description["clock"], inputs, ports, f"{where} [{group}]")
        if not any(state["state"] in found for found in read.values()):
            raise SpecError(f"{where} [functions]: no output function names the clock gate's state {state['state']}, "
                            f"so no output is gated by the latched enable")
    check_test_cell(description, kind, inputs, outputs, where)

    # ARCS
    directions = {"an input": inputs, "an output": outputs}
    for section, keys, pins in ARC_PINS:
        for number, arc in enumerate(description.get(section, [])):
            arc_where = f"{where} [[{section}]] {number + 1}"
            _unknown(arc, keys, arc_where)
            for key, direction in pins:
                _pin_of(arc, key, directions[direction], direction, arc_where)
            _when(arc, inputs, arc_where)
            _timing_types(section, arc, arc_where)
            _moved_pins(section, arc, description["clock"], (group, required[1], state[required[1]]), arc_where)
    _repeated_arcs(description, where)


def _repeated_arcs(description, where):
    """Two blocks of one section that describe the same arc would run its jobs twice."""
    for section in ("delay", "constraint"):
        seen = {}
        for number, arc in enumerate(description.get(section, []), start=1):
            when = None if arc.get("when") is None else re.sub(r"\s", "", arc["when"])
            types = arc["types"] if section == "constraint" else [arc["timing_type"]]
            for timing_type in types:
                key = (arc["pin"], arc["related_pin"], timing_type, when)
                if key in seen:
                    condition = "" if when is None else f" when {arc['when']!r}"
                    raise SpecError(f"{where}: [[{section}]] {seen[key]} and [[{section}]] {number} both describe the "
                                    f"{timing_type} arc of {arc['pin']} to {arc['related_pin']}{condition}")
                seen[key] = number


def check_test_cell(description, kind, inputs, outputs, where):
    """nextstate_type on inputs of a flip-flop, and a test_cell whose next_state names inputs and whose
    signal_type marks pins of the cell, both checked against the [ff] next_state."""
    types = description.get("nextstate_type")
    if types is not None:
        if kind != "flip_flop" or not isinstance(types, dict) or not types:
            raise SpecError(f"{where} [nextstate_type]: maps inputs of a flip-flop to their nextstate_type")
        _unknown(types, set(inputs) - {description["clock"]}, f"{where} [nextstate_type]")
        strange = sorted(value for value in types.values() if value not in NEXTSTATE_TYPES)
        if strange:
            raise SpecError(f"{where} [nextstate_type]: {strange} are not nextstate_type values")
    test = description.get("test_cell")
    if test is not None:
        test_where = f"{where} [test_cell]"
        if kind != "flip_flop" or not isinstance(test, dict):
            raise SpecError(f"{test_where}: a test_cell describes a flip-flop with its scan held off")
        _unknown(test, {"next_state", "signal_type"}, test_where)
        strangers = _parsed(require(test, "next_state", test_where), test_where, "next_state") - set(inputs)
        if strangers:
            raise SpecError(f"{test_where}: next_state names {sorted(strangers)}, which are not inputs")
        signals = require(test, "signal_type", test_where)
        if not isinstance(signals, dict) or not signals:
            raise SpecError(f"{test_where}: signal_type maps pins to their test signal types")
        _unknown(signals, set(inputs) | set(outputs), f"{test_where} signal_type")
        strange = sorted(value for value in signals.values() if value not in SIGNAL_TYPES)
        if strange:
            raise SpecError(f"{test_where}: {strange} are not signal_type values")
    if types is not None or test is not None:
        _scan_function(description, types or {}, test, inputs, where)


def _scan_function(description, types, test, inputs, where):
    """With the scan enable at its inactive level the [ff] next_state must equal the test_cell next_state. The
    next state must follow the scan_in pin with scan enabled and each data pin with scan disabled."""
    ff = require(description, "ff", where)
    function = require(ff, "next_state", f"{where} [ff]")
    named = _parsed(function, f"{where} [ff]", "next_state")
    state = ff.get("state")
    if not (isinstance(state, list) and len(state) == 2 and all(isinstance(name, str) for name in state)):
        state = []
    order = [*inputs, *state]

    # SCAN ENABLE AND ITS INACTIVE LEVEL
    signals = test["signal_type"] if test is not None else {}
    enables = sorted({pin for pin, value in types.items() if value == "scan_enable"}
                     | {pin for pin, value in signals.items() if value in SCAN_ENABLE_SIGNALS and pin in inputs})
    if len(enables) > 1:
        raise SpecError(f"{where}: {enables} are each marked as the scan enable (nextstate_type scan_enable or "
                        f"signal_type test_scan_enable), and a scan flip-flop has one")
    disabled = {enable: SCAN_ENABLE_SIGNALS.get(signals.get(enable), False) for enable in enables}
    enabled = {enable: not level for enable, level in disabled.items()}
    mode = {True: " with scan enabled", False: " with scan disabled"} if enables else {True: "", False: ""}

    # TEST CELL
    if test is not None:
        held = test["next_state"]
        differ = [values for values in _levels(named | expression_names(held), order, state, disabled)
                  if evaluate(function, values) != evaluate(held, values)]
        if differ:
            raise SpecError(f"{where} [test_cell]: next_state {held!r} is not [ff] next_state {function!r}"
                            f"{mode[False]}; they differ at {_level_list(differ, order, state)}")

    # NEXTSTATE TYPES
    for pin, role in types.items():
        if role not in ("data", "scan_in"):
            continue
        if role == "scan_in" and not enables:
            raise SpecError(f"{where} [nextstate_type] {pin}: a scan_in pin needs a scan enable (nextstate_type "
                            f"scan_enable or signal_type test_scan_enable)")
        if pin in enables:
            raise SpecError(f"{where} [nextstate_type] {pin}: {role} on the scan enable")
        fixed = enabled if role == "scan_in" else disabled
        differ = _unfollowed(function, pin, named, order, state, fixed)
        if differ:
            raise SpecError(f"{where} [nextstate_type] {pin}: a {role} pin must be followed by the next state"
                            f"{mode[role == 'scan_in']}, but [ff] next_state {function!r} differs from {pin} at "
                            f"{_level_list(differ, order, state)}")


def _levels(named, order, state, fixed):
    """Every level of the named pins and state variables with `fixed` held. The second state variable is the
    complement of the first."""
    tied = state[1] if state else None
    if tied in named:
        named = named | {state[0]}
    free = [name for name in order if name in named and name not in fixed and name != tied]
    free += sorted(named - set(free) - set(fixed) - {tied})
    for levels in itertools.product((False, True), repeat=len(free)):
        values = dict(fixed, **dict(zip(free, levels)))
        if state and state[0] in values:
            values[tied] = not values[state[0]]
        yield values


def _unfollowed(function, pin, named, order, state, fixed):
    """Levels at which the next state neither follows `pin` nor holds the stored state (a load enable low). Where
    it follows `pin` at no level, every level at which it differs from `pin`."""
    wrong, differ, follows = [], [], False
    for values in _levels(named - {pin}, order, state, fixed):
        low, high = (evaluate(function, dict(values, **{pin: level})) for level in (False, True))
        holds = bool(state) and state[0] in values and low == high == values[state[0]]
        follows = follows or (not low and high)
        differ += [dict(values, **{pin: level}) for level, value in ((False, low), (True, high)) if value != level]
        if (low or not high) and not holds:
            wrong += [dict(values, **{pin: level}) for level, value in ((False, low), (True, high)) if value != level]
    return wrong or ([] if follows else differ)


def _level_list(found, order, state):
    tied = state[1] if state else None
    rank = {name: position for position, name in enumerate(order)}
    texts = [" ".join(f"{name}={'H' if values[name] else 'L'}"
                      for name in sorted(values, key=lambda name: (rank.get(name, len(rank)), name)) if name != tied)
             for values in found]
    return "; ".join(texts)


def check_clock_gate(body, clock, inputs, pins, where):
    """An integrated clock gate: its type, an enable input other than the clock, one internal node as its state and
    a statetable over the clock and the enable that its type allows."""
    if body["integrated_cell"] not in CLOCK_GATE_TYPES:
        raise SpecError(f"{where}: integrated_cell {body['integrated_cell']!r} is not one of {sorted(CLOCK_GATE_TYPES)}")
    if body["enable"] not in inputs or body["enable"] == clock:
        raise SpecError(f"{where}: enable {body['enable']!r} is not an input other than the clock {clock}")
    if not isinstance(body["state"], str) or not re.fullmatch(r"[A-Za-z_]\w*", body["state"]) or body["state"] in pins:
        raise SpecError(f"{where}: state {body['state']!r} must name one internal node")
    rows = body["statetable"]
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{where}: statetable must list its rows")
    table = []
    for row in rows:
        fields = [field.split() for field in str(row).split(":")]
        if len(fields) != 3 or len(fields[0]) != 2 or len(fields[1]) != 1 or len(fields[2]) != 1:
            raise SpecError(f"{where}: statetable row {row!r} is not '{clock} {body['enable']} : {body['state']} : "
                            f"{body['state']}'")
        strange = [value for field, allowed in zip(fields, STATETABLE_VALUES) for value in field if value not in allowed]
        if strange:
            raise SpecError(f"{where}: statetable row {row!r} holds {strange}, which are not statetable values")
        table.append((*fields[0], *fields[1], *fields[2], row))
    _statetable_rows(table, body, clock, where)


def _statetable_rows(table, body, clock, where):
    """Every level of the clock, the enable and the stored state is covered, and every row that covers it gives
    the next state of the gate's latch. The latch is level-sensitive, so a row that holds an edge is refused."""
    kind, enable, node = body["integrated_cell"], body["enable"], body["state"]
    for *inputs, _, _, row in table:
        edges = [value for value in inputs if value not in ("L", "H", "-")]
        if edges:
            raise SpecError(f"{where}: statetable row {row!r} holds the edge {edges[0]}, but a {kind} clock gate "
                            f"latches its enable by level, so its rows hold levels only")
    open_level = OPEN_CLOCK_LEVELS[kind]
    for levels in itertools.product("LH", repeat=3):
        clock_level, enable_level, stored = levels
        expected = enable_level if clock_level == open_level else stored
        level = f"{clock}={clock_level} {enable}={enable_level} {node}={stored}"
        covering = [entry for entry in table if all(value in ("-", actual) for value, actual in zip(entry[:3], levels))]
        if not covering:
            raise SpecError(f"{where}: no statetable row covers {level}")
        for *_, next_value, row in covering:
            if (stored if next_value == "N" else next_value) != expected:
                reason = (f"follows {enable} while {clock} is {'low' if open_level == 'L' else 'high'}"
                          if clock_level == open_level else
                          f"holds while {clock} is {'high' if open_level == 'L' else 'low'}")
                raise SpecError(f"{where}: statetable row {row!r} gives {next_value} at {level}, but the {kind} "
                                f"latch {reason}, so the next {node} is {expected}")


def _moved_pins(section, arc, clock, captured, where):
    """The pin an arc moves against the clock: never the clock itself, and for an edge delay, setup or hold, a pin
    of the expression that the clock captures (next_state or data_in)."""
    group, key, expression = captured
    names = set(re.findall(r"[A-Za-z_]\w*", str(expression)))
    if section == "delay":
        if arc["data"] == clock:
            raise SpecError(f"{where}: data {arc['data']!r} is the cell's clock; data must be the input whose value "
                            f"the clock captures")
        if arc["timing_type"] in ("rising_edge", "falling_edge") and arc["data"] not in names:
            raise SpecError(f"{where}: data {arc['data']!r} is not in [{group}] {key} = {expression!r}, so the clock "
                            f"edge would not carry it to {arc['pin']}")
        return
    if arc["pin"] == arc["related_pin"]:
        raise SpecError(f"{where}: pin {arc['pin']!r} is also the related_pin; a constraint holds one pin against "
                        f"another")
    checks = [name for name in arc.get("types", []) if name.split("_")[0] in ("setup", "hold")]
    if checks and arc["pin"] not in names:
        raise SpecError(f"{where}: pin {arc['pin']!r} has {', '.join(checks)} but is not in [{group}] {key} = "
                        f"{expression!r}, so the clock edge does not capture it")


def _timing_types(section, arc, where):
    if section == "delay":
        if require(arc, "timing_type", where) not in DELAY_TYPES:
            raise SpecError(f"{where}: timing_type {arc['timing_type']!r} is not a delay timing_type")
        if arc.get("timing_sense") is not None and arc["timing_sense"] not in TIMING_SENSES:
            raise SpecError(f"{where}: timing_sense {arc['timing_sense']!r} is not one of {sorted(TIMING_SENSES)}")
        return
    types = require(arc, "types", where)
    if not isinstance(types, list) or not types or len(set(types)) != len(types):
        raise SpecError(f"{where}: 'types' must list one or more timing_types, each once")
    strange = [name for name in types if name not in CONSTRAINT_TYPES]
    if strange:
        raise SpecError(f"{where}: {strange} are not constraint timing_types")


def cell_description(cell, folder=None):
    path = Path(folder or ROOT / "spec" / "cells") / f"{short_name(cell)}.toml"
    if not path.is_file():
        raise SpecError(f"{path}: no such file")
    try:
        text = path.read_bytes().decode()
    except UnicodeDecodeError as error:
        raise SpecError(f"{path}: not UTF-8 text ({error})") from None
    return description_from_text(cell, text, str(path))


def description_from_text(cell, text, path):
    """A cell description from the text of its file, checked. The text is kept with it, so that a run records
    exactly the description it used."""
    try:
        description = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None
    require(description, "name", path)
    if description["name"] != cell and short_name(description["name"]) != short_name(cell):
        raise SpecError(f"{path}: describes {description['name']}, not {cell}")
    check_description(description, path)
    description["path"] = path
    description["text"] = text
    return description


def description_digest(description):
    return hashlib.sha256(description["text"].encode()).hexdigest()


CONFIG_KEYS = ("based_on", "corner", "flavour", "method", "reltol", "tstep_ns", "cell_tstep_ns", "models",
               "netlists")  # netlists: a path pattern with {cell}, or a table of cells and netlists


def _config_file(name, folder, seen):
    """One configuration file and the files it is based on, the first last, refusing a loop."""
    path = Path(folder) / f"{name}.toml"
    if name in seen:
        raise SpecError(f"{path}: based_on forms a loop through {' -> '.join(seen + [name])}")
    config = read_toml(path)
    unknown = sorted(set(config) - set(CONFIG_KEYS))
    if unknown:
        raise SpecError(f"{path}: unknown keys {', '.join(unknown)}; a configuration sets {', '.join(CONFIG_KEYS)}")
    base = config.pop("based_on", None)
    netlists = config.pop("netlists", None)
    if netlists is not None and not isinstance(netlists, (str, dict)):
        raise SpecError(f"{path}: netlists = {netlists!r} is neither a path pattern nor a table of cells")
    pattern = netlists if isinstance(netlists, str) else None
    cells = netlists if isinstance(netlists, dict) else {}
    if base is None:
        return dict(config, netlist_pattern=pattern, netlist_cells=cells), [path]
    if not isinstance(base, str) or not base:
        raise SpecError(f"{path}: based_on = {base!r} is not the name of a configuration")
    merged, paths = _config_file(base, folder, seen + [name])

    # A table of cells adds to its base's table; a cell's own tstep set against a new tstep is not kept silently
    if "tstep_ns" in config and merged.get("cell_tstep_ns") and "cell_tstep_ns" not in config:
        raise SpecError(f"{path}: sets tstep_ns = {config['tstep_ns']!r} and would keep cell_tstep_ns = "
                        f"{merged['cell_tstep_ns']!r} of {base}; set cell_tstep_ns too (an empty table runs every "
                        f"cell at tstep_ns)")
    return dict(merged, **config, netlist_pattern=pattern or merged["netlist_pattern"],
                netlist_cells=dict(merged["netlist_cells"], **cells)), paths + [path]


def configuration(name, folder=None, bench_spec=None, cell=None):
    """A configuration with the files it is based on merged under its own keys. With a cell, its tstep is the
    cell's own where cell_tstep_ns names it."""
    folder = Path(folder or ROOT / "spec" / "configs")
    config, paths = _config_file(name, folder, [])
    path = paths[-1]
    for key in ("corner", "flavour", "method", "reltol", "tstep_ns"):
        require(config, key, str(path))
    if config["flavour"] not in ("plain", "extracted_c"):
        raise SpecError(f"{path}: flavour is plain or extracted_c, not {config['flavour']}")
    if config["method"] not in ("trap", "gear"):
        raise SpecError(f"{path}: method is trap or gear, not {config['method']}")
    spec = bench_spec or bench()
    if config["corner"] not in spec["corners"]:
        raise SpecError(f"{path}: corner {config['corner']} is not in the spec")
    for key in ("reltol", "tstep_ns"):
        if not is_number(config[key]) or config[key] <= 0:
            raise SpecError(f"{path}: {key} = {config[key]!r} is not a positive number")
    tsteps = config.setdefault("cell_tstep_ns", {})
    if not isinstance(tsteps, dict) or not all(is_number(value) and value > 0 for value in tsteps.values()):
        raise SpecError(f"{path}: cell_tstep_ns = {tsteps!r} is not a table of cells and positive tsteps")
    undescribed = [key for key in tsteps if not (ROOT / "spec" / "cells" / f"{short_name(key)}.toml").is_file()]
    if undescribed:
        raise SpecError(f"{path}: cell_tstep_ns names {', '.join(undescribed)}, which spec/cells does not describe")
    models = config.get("models")
    if models is not None and (not isinstance(models, str) or not models or Path(models).is_absolute()
                               or ".." in Path(models).parts):
        raise SpecError(f"{path}: models = {models!r} is not a path under the PDK root")
    config["own_models"] = models is not None
    config["models"] = models if models is not None else spec["kit"]["models"]
    for cell_name, netlist in config["netlist_cells"].items():
        if not isinstance(netlist, str) or not netlist:
            raise SpecError(f"{path}: the netlist of {cell_name}, {netlist!r}, is not a path")
    if cell is not None and cell in tsteps:
        config["tstep_ns"] = tsteps[cell]
    config["name"] = name
    config["path"] = str(path)
    config["paths"] = [str(each) for each in paths]
    return config


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise SpecError("PDK_ROOT is not set to the folder of the process kits")
    return Path(root)
