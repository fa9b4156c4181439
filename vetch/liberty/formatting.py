import math

import numpy

from ..spec import TABLE_KINDS, TABLE_VARIABLES
from .units import to_load, to_time

INDENT = "    "


class WriterError(ValueError):
    pass


# FORMATTING

def finite(value, where="value"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WriterError(f"{where}: {value!r} is not a finite number")
    return float(value)


def number(value, where="value"):
    text = numpy.format_float_positional(finite(value, where), precision=7, unique=False, fractional=False, trim="-")
    return "0" if text == "-0" else text


def quoted(text, where="string"):
    text = str(text)
    if any(character in text for character in '"\\\n'):
        raise WriterError(f"{where}: {text!r} cannot be written as a Liberty string")
    return f'"{text}"'


def attribute(depth, name, value):
    return f"{INDENT * depth}{name} : {value};"


def require(mapping, key, where):
    if not isinstance(mapping, dict) or mapping.get(key) is None:
        raise WriterError(f"{where}: missing '{key}'")
    return mapping[key]


# TABLES

def variables_of(name, where):
    for kind, names in TABLE_KINDS.items():
        if name in names:
            return TABLE_VARIABLES[kind]
    raise WriterError(f"{where}: unknown table {name}")


def _axis(values, convert, unit, where):
    if not isinstance(values, list) or not values:
        raise WriterError(f"{where}: index is empty or not a list")
    axis = [convert(finite(value, where), unit) for value in values]
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise WriterError(f"{where}: index is not strictly increasing")
    return axis


def convert_table(name, table, header, where):
    """Index and values of one result table in the header's units, checked for shape."""
    variables = variables_of(name, where)
    time_unit = header["time_unit"]
    load_unit = header["capacitive_load_unit"]
    index_1 = _axis(require(table, "index_1", where), to_time, time_unit, f"{where} index_1")
    if variables == TABLE_VARIABLES["delay"]:
        index_2 = _axis(require(table, "index_2", where), to_load, load_unit, f"{where} index_2")
    else:
        index_2 = _axis(require(table, "index_2", where), to_time, time_unit, f"{where} index_2")
    values = require(table, "values", where)
    if not isinstance(values, list) or len(values) != len(index_1):
        count = len(values) if isinstance(values, list) else "no"
        raise WriterError(f"{where}: values hold {count} rows for {len(index_1)} index_1 points")
    rows = []
    for row_number, row in enumerate(values):
        if not isinstance(row, list) or len(row) != len(index_2):
            count = len(row) if isinstance(row, list) else "no"
            raise WriterError(f"{where}: values row {row_number} holds {count} entries for {len(index_2)} index_2 points")
        rows.append([to_time(finite(value, f"{where} values[{row_number}]"), time_unit) for value in row])
    if name in TABLE_KINDS["delay"]:
        _check_load_rise(rows, table, where)
    return {"variables": variables, "index_1": index_1, "index_2": index_2, "values": rows}


def _check_load_rise(rows, table, where):
    """Refuse a delay or transition that is not positive, or that falls as the load grows."""
    def point(i, j):
        return f"index_1 {table['index_1'][i] * 1e9:g} ns, index_2 {table['index_2'][j] * 1e12:g} pF"

    for i, row in enumerate(rows):
        for j, value in enumerate(row):
            if value <= 0:
                raise WriterError(f"{where}: {number(value)} at {point(i, j)} is not positive")
            if j and value < row[j - 1]:
                raise WriterError(f"{where}: {number(value)} at {point(i, j)} is less than {number(row[j - 1])} at "
                                  f"index_2 {table['index_2'][j - 1] * 1e12:g} pF, so it falls as the load grows")


def choose_template(variables, shape, header):
    for template in header["lu_table_templates"]:
        if tuple(template["variables"]) == tuple(variables) and tuple(map(len, template["index"])) == tuple(shape):
            return template
    kind = "delay" if tuple(variables) == TABLE_VARIABLES["delay"] else "constraint"
    return {
        "name": f"vetch_{kind}_{'x'.join(map(str, shape))}",
        "variables": list(variables),
        "index": [list(range(1, size + 1)) for size in shape],
    }


def _numbers(values, where):
    return quoted(", ".join(number(value, where) for value in values), where)


def table_lines(name, template, table, depth, where):
    inner = INDENT * (depth + 1)
    lines = [f"{INDENT * depth}{name} ({quoted(template['name'])}) {{"]
    lines.append(f"{inner}index_1({_numbers(table['index_1'], where)});")
    lines.append(f"{inner}index_2({_numbers(table['index_2'], where)});")
    rows = [_numbers(row, where) for row in table["values"]]
    lines.append(f"{inner}values({rows[0]}" + "".join(f", \\\n{inner}{INDENT}{row}" for row in rows[1:]) + ");")
    lines.append(f"{INDENT * depth}}}")
    return lines


def template_lines(template, depth):
    inner = INDENT * (depth + 1)
    lines = [f"{INDENT * depth}lu_table_template ({quoted(template['name'])}) {{"]
    for order, variable in enumerate(template["variables"], 1):
        lines.append(f"{inner}variable_{order} : {quoted(variable)};")
    for order, index in enumerate(template["index"], 1):
        lines.append(f"{inner}index_{order}({_numbers(index, template['name'])});")
    lines.append(f"{INDENT * depth}}}")
    return lines
