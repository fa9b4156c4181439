import re

from ..results import IncompleteResults, check_complete
from ..spec import (PG_TYPES, STATE_GROUPS, STATE_OPTIONS, TIMING_SENSES, SpecError, check_clock_gate,
                    check_test_cell, short_name, table_names, timing_kind)
from .formatting import (INDENT, WriterError, attribute, choose_template, convert_table, finite, number, quoted,
                         require, table_lines)
from .header import cell_group_digest, header_digest, library_lines, library_name, provenance
from .units import to_load

BIAS_OF = {"primary_power": "nwell", "primary_ground": "pwell"}
OUTPUT_SIGNAL_TYPES = {"test_scan_out", "test_scan_out_inverted"}


# CELL

def _supplies(description, header, where):
    supplies = require(description, "supplies", where)
    for name, pg_type in supplies.items():
        if pg_type not in PG_TYPES:
            raise WriterError(f"{where}: supply {name} has unknown pg_type {pg_type}")
        if name not in header["voltage_map"]:
            raise WriterError(f"{where}: supply {name} has no voltage_map entry in {header['path']}")
    by_type = {}
    for name, pg_type in supplies.items():
        by_type.setdefault(pg_type, []).append(name)
    for pg_type in ("primary_power", "primary_ground"):
        if len(by_type.get(pg_type, [])) != 1:
            raise WriterError(f"{where}: needs exactly one {pg_type} supply, has {by_type.get(pg_type, [])}")
    return supplies, by_type


def _pg_pin_lines(supplies, by_type):
    lines = []
    for name, pg_type in supplies.items():
        lines.append(f"{INDENT * 2}pg_pin ({quoted(name)}) {{")
        lines.append(attribute(3, "pg_type", quoted(pg_type)))
        if pg_type in ("nwell", "pwell"):
            lines.append(attribute(3, "physical_connection", quoted("device_layer")))
        bias = by_type.get(BIAS_OF.get(pg_type), [])
        if len(bias) == 1:
            lines.append(attribute(3, "related_bias_pin", quoted(bias[0])))
        lines.append(attribute(3, "voltage_name", quoted(name)))
        lines.append(f"{INDENT * 2}}}")
    return lines


def _state_lines(description, where, depth=2):
    kind = require(description, "kind", where)
    if kind not in STATE_GROUPS:
        raise WriterError(f"{where}: the writer has no state group for kind {kind}")
    if kind == "clock_gate":
        return []
    group, required = STATE_GROUPS[kind]
    body = require(description, group, where)
    state = require(body, "state", f"{where} [{group}]")
    if not isinstance(state, list) or len(state) != 2:
        raise WriterError(f"{where} [{group}]: state names the two state variables")
    lines = [f"{INDENT * depth}{group} ({quoted(state[0])},{quoted(state[1])}) {{"]
    for key in required:
        lines.append(attribute(depth + 1, key, quoted(require(body, key, f"{where} [{group}]"))))
    for key in STATE_OPTIONS:
        if body.get(key) is not None:
            lines.append(attribute(depth + 1, key, quoted(body[key])))
    unknown = set(body) - {"state", *required, *STATE_OPTIONS}
    if unknown:
        raise WriterError(f"{where} [{group}]: unknown keys {sorted(unknown)}")
    lines.append(f"{INDENT * depth}}}")
    return lines


# SCAN

def _test_cell(description, inputs, outputs, where):
    """The [nextstate_type] and [test_cell] of a description, checked for what the writer reads from them."""
    try:
        check_test_cell(description, require(description, "kind", where), inputs, outputs, where)
    except SpecError as error:
        raise WriterError(str(error)) from None
    types = description.get("nextstate_type") or {}
    test = description.get("test_cell")
    if test is None:
        return types, None
    where = f"{where} [test_cell]"
    if not isinstance(test["next_state"], str) or not test["next_state"].strip():
        raise WriterError(f"{where}: next_state {test['next_state']!r} is not an expression")
    for pin, signal in test["signal_type"].items():
        if (signal in OUTPUT_SIGNAL_TYPES) != (pin in outputs):
            direction = "output" if pin in outputs else "input"
            raise WriterError(f"{where}: signal_type {signal} does not fit {pin}, which is an {direction}")
    return types, test


def _test_cell_lines(test, description, pins, where):
    """The cell with its scan held off: the state group with the test next_state, and bare pins."""
    held = dict(description, ff=dict(require(description, "ff", where), next_state=test["next_state"]))
    lines = [f"{INDENT * 2}test_cell () {{"]
    lines += _state_lines(held, f"{where} [test_cell]", depth=3)
    for pin in pins["inputs"] + pins["outputs"]:
        lines.append(f"{INDENT * 3}pin ({quoted(pin)}) {{")
        if pin in pins["inputs"]:
            lines.append(attribute(4, "direction", quoted("input")))
        else:
            lines.append(attribute(4, "direction", quoted("output")))
            lines.append(attribute(4, "function", quoted(pins["functions"][pin], f"{where} [functions] {pin}")))
        if pin in test["signal_type"]:
            lines.append(attribute(4, "signal_type", quoted(test["signal_type"][pin])))
        lines.append(f"{INDENT * 3}}}")
    lines.append(f"{INDENT * 2}}}")
    return lines


# CLOCK GATE

def names_in(expression):
    return set(re.findall(r"[A-Za-z_]\w*", str(expression)))


def _clock_gate(description, clock, inputs, where):
    """The [clock_gate] group of a description, checked for what the writer reads from it."""
    group, required = STATE_GROUPS["clock_gate"]
    body = require(description, group, where)
    where = f"{where} [{group}]"
    unknown = set(body) - {"state", *required}
    if unknown:
        raise WriterError(f"{where}: unknown keys {sorted(unknown)}")
    for key in ("state", *required):
        require(body, key, where)
    try:
        check_clock_gate(body, clock, inputs, require(description, "ports", where), where)
    except SpecError as error:
        raise WriterError(str(error)) from None
    return body


def _internal_pin_lines(node, pins):
    return [f"{INDENT * 2}pin ({quoted(node)}) {{",
            attribute(3, "direction", quoted("internal")),
            attribute(3, "internal_node", quoted(node)),
            attribute(3, "related_power_pin", quoted(pins["power"])),
            attribute(3, "related_ground_pin", quoted(pins["ground"])),
            f"{INDENT * 2}}}"]


def _statetable_lines(gate, clock, where):
    # Rows are read in the order clock, enable, so the table's inputs are named in that order
    inputs = f"{clock} {gate['enable']}"
    rows = ", ".join(" ".join(str(row).split()) for row in gate["statetable"])
    return [f"{INDENT * 2}statetable ({quoted(inputs)},{quoted(gate['state'])}) {{",
            attribute(3, "table", quoted(rows, f"{where} statetable")),
            f"{INDENT * 2}}}"]


# TIMING

def _arc_lines(arc, header, templates, where):
    timing_type = arc["timing_type"]
    kind = timing_kind(timing_type, where)
    lines = [f"{INDENT * 3}timing () {{", attribute(4, "related_pin", quoted(arc["related_pin"]))]
    if kind == "delay":
        sense = require(arc, "timing_sense", where)
        if sense not in TIMING_SENSES:
            raise WriterError(f"{where}: unknown timing_sense {sense}")
        lines.append(attribute(4, "timing_sense", quoted(sense)))
    lines.append(attribute(4, "timing_type", quoted(timing_type)))
    if arc.get("when") is not None:
        lines.append(attribute(4, "when", quoted(arc["when"], f"{where} when")))
    tables = require(arc, "tables", where)
    if not isinstance(tables, dict) or not tables:
        raise WriterError(f"{where}: no tables")
    allowed = table_names(timing_type, where)
    strange = set(tables) - set(allowed)
    if strange:
        raise WriterError(f"{where}: tables {sorted(strange)} do not belong to timing_type {timing_type}")
    for name in [name for name in allowed if name in tables]:
        table = convert_table(name, tables[name], header, f"{where} {name}")
        template = choose_template(table["variables"], (len(table["index_1"]), len(table["index_2"])), header)
        templates[template["name"]] = template
        lines += table_lines(name, template, table, 4, f"{where} {name}")
    lines.append(f"{INDENT * 3}}}")
    return lines


def _check_arc(arc, inputs, outputs, where):
    for key in ("pin", "related_pin", "timing_type", "group"):
        require(arc, key, where)
    try:
        kind = timing_kind(arc["timing_type"], where)
    except SpecError as error:
        raise WriterError(str(error)) from None
    if kind == "constraint" and arc["pin"] not in inputs:
        raise WriterError(f"{where}: constrained pin {arc['pin']} is not an input of the description")
    if kind == "delay" and arc["pin"] not in outputs:
        raise WriterError(f"{where}: delay pin {arc['pin']} is not an output of the description")
    if arc["related_pin"] not in inputs:
        raise WriterError(f"{where}: related_pin {arc['related_pin']} is not an input of the description")
    if arc.get("when") is not None:
        strangers = set(re.findall(r"[A-Za-z_]\w*", str(arc["when"]))) - set(inputs)
        if strangers:
            raise WriterError(f"{where}: when {arc['when']} names {sorted(strangers)}, which are not inputs")


def _arcs_by_pin(results, pins):
    """Arcs of the results by the pin whose group holds them."""
    cell = results["cell"]
    arcs = require(results, "arcs", f"results of {cell}")
    if not isinstance(arcs, list):
        raise WriterError(f"results of {cell}: 'arcs' is not a list")
    seen = {}
    by_pin = {pin: [] for pin in pins["inputs"] + pins["outputs"]}
    for number_of, arc in enumerate(arcs):
        arc_where = f"results of {cell} arc {number_of} ({arc.get('group') if isinstance(arc, dict) else arc})"
        _check_arc(arc, pins["inputs"], pins["outputs"], arc_where)
        key = (arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when"))
        if key in seen:
            raise WriterError(f"{arc_where}: same pin, related_pin, timing_type and when as arc {seen[key]}")
        seen[key] = number_of
        by_pin[arc["pin"]].append((arc, arc_where))
    return by_pin


def _pin_lines(pin, pins, results, header, arcs, templates):
    cell, where = results["cell"], pins["where"]
    lines = [f"{INDENT * 2}pin ({quoted(pin)}) {{"]
    gate = pins["gate"]
    if pin in pins["inputs"]:
        lines.append(attribute(3, "direction", quoted("input")))
        if pin == pins["clock"]:
            lines.append(attribute(3, "clock", quoted("true")))
            if gate:
                lines.append(attribute(3, "clock_gate_clock_pin", "true"))
        if gate and pin == gate["enable"]:
            lines.append(attribute(3, "clock_gate_enable_pin", "true"))
        if pin in pins["nextstate_types"]:
            lines.append(attribute(3, "nextstate_type", quoted(pins["nextstate_types"][pin])))
        loads = require(results["pins"], pin, f"results of {cell} pins")
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            farads = require(loads, name, f"results of {cell} pin {pin}")
            value = to_load(finite(farads, f"results of {cell} pin {pin} {name}"), header["capacitive_load_unit"])
            lines.append(attribute(3, name, number(value)))
    else:
        lines.append(attribute(3, "direction", quoted("output")))
        function = require(pins["functions"], pin, f"{where} [functions]")
        if gate and gate["state"] in names_in(function):
            lines.append(attribute(3, "clock_gate_out_pin", "true"))
            lines.append(attribute(3, "state_function", quoted(function, f"{where} [functions] {pin}")))
        else:
            lines.append(attribute(3, "function", quoted(function, f"{where} [functions] {pin}")))
    lines.append(attribute(3, "related_power_pin", quoted(pins["power"])))
    lines.append(attribute(3, "related_ground_pin", quoted(pins["ground"])))
    for arc, arc_where in arcs:
        lines += _arc_lines(arc, header, templates, arc_where)
    lines.append(f"{INDENT * 2}}}")
    return lines


def _cell_lines(results, description, header, templates):
    cell = require(results, "cell", "results")
    where = description.get("path", cell)
    if short_name(require(description, "name", where)) != short_name(cell):
        raise WriterError(f"{where}: describes {description['name']}, not {cell}")
    inputs = list(require(description, "inputs", where))
    clock = require(description, "clock", where)
    if clock not in inputs:
        raise WriterError(f"{where}: clock {clock} is not an input")
    supplies, by_type = _supplies(description, header, where)
    gate = _clock_gate(description, clock, inputs, where) if description.get("kind") == "clock_gate" else None
    outputs = list(require(description, "outputs", where))
    nextstate_types, test = _test_cell(description, inputs, outputs, where)
    pins = {"where": where, "inputs": inputs, "outputs": outputs, "clock": clock,
            "functions": description.get("functions", {}), "gate": gate, "nextstate_types": nextstate_types,
            "power": by_type["primary_power"][0], "ground": by_type["primary_ground"][0]}
    if gate and not any(gate["state"] in names_in(require(pins["functions"], pin, f"{where} [functions]"))
                        for pin in pins["outputs"]):
        raise WriterError(f"{where} [functions]: no output reads the state {gate['state']}, so the clock gate "
                          f"has no gated clock")
    by_pin = _arcs_by_pin(results, pins)
    capacitances = require(results, "pins", f"results of {cell}")
    extra = set(capacitances) - set(inputs)
    if extra:
        raise WriterError(f"results of {cell}: pins {sorted(extra)} are not inputs of the description")

    area = finite(require(results, "area", f"results of {cell}"), f"results of {cell} area")
    if area <= 0:
        raise WriterError(f"results of {cell}: area {area:g} is not positive")
    lines = [f"{INDENT}cell ({quoted(cell)}) {{", attribute(2, "area", number(area))]
    if gate:
        lines.append(attribute(2, "clock_gating_integrated_cell", quoted(gate["integrated_cell"])))
    lines += _state_lines(description, where)
    lines += _pg_pin_lines(supplies, by_type)
    for pin in pins["inputs"] + pins["outputs"]:
        lines += _pin_lines(pin, pins, results, header, by_pin[pin], templates)
    if gate:
        lines += _internal_pin_lines(gate["state"], pins)
        lines += _statetable_lines(gate, clock, where)
    if test:
        lines += _test_cell_lines(test, description, pins, where)
    lines.append(f"{INDENT}}}")
    return lines


def write_cell(results, description, header, leave_out=()):
    """Text of a library that holds the one characterised cell, or the library group alone when groups of the
    cell are left out.

    A sequential cell is written whole or not at all, because a cell without its launch arc or one of its
    checks would be timed by STA as if that path were unconstrained.
    """
    templates = {}
    cell_lines = _cell_lines(results, description, header, templates)
    try:
        check_complete(results, description, f"results of {results['cell']}")
    except IncompleteResults as error:
        raise WriterError(str(error)) from None
    unknown = set(leave_out) - {arc["group"] for arc in results["arcs"]}
    if unknown:
        raise WriterError(f"results of {results['cell']}: groups to leave out {sorted(unknown)} are not in the results")
    if leave_out:
        cell_lines, templates = [], {}

    # The cell group's digest covers its lines and the newline after them, as the group stands in the file
    digest = cell_group_digest("\n".join(cell_lines) + "\n") if cell_lines else None
    library = library_name(header["library"], results["cell"])
    # Lines 0 to 2 are the generated-by line, the library line and the comment
    attributes = header_digest("\n".join(library_lines(library, header, "", {})[3:]))
    lines = library_lines(library, header, provenance(results, digest, attributes), templates) + cell_lines + ["}", ""]
    if leave_out:
        lines.insert(1, f"/* No cell: {results['cell']} is left out, because {', '.join(sorted(leave_out))} miss a "
                        f"gate. This file holds the library header alone. */")
    return "\n".join(lines)
