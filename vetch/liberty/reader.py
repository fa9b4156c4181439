import math
import re
from pathlib import Path

import liberty.parser
from liberty.types import EscapedString

from ..kit import KitError
from ..spec import TABLE_KINDS, TABLE_VARIABLES
from .units import UnitError, load_scale, time_scale

# Header attributes carried into a written library, in the order they are written
HEADER_STRINGS = ("delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                  "leakage_power_unit")
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
HEADER_NUMBERS = THRESHOLDS + ("slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage")

# Index values of two tables closer than this are the same point
INDEX_TOLERANCE = 1e-5

CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)


class LibertyReadError(KitError):
    pass


# TEXT

def group_end(text, start, where):
    """Index just past the brace that closes the group whose opening brace is the first after `start`."""
    depth = 0
    opening = text.find("{", start)
    if opening < 0:
        raise LibertyReadError(f"{where}: no group opens")
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise LibertyReadError(f"{where}: unbalanced braces")


def parse(text, where):
    try:
        return liberty.parser.parse_liberty(text)
    except Exception as error:
        raise LibertyReadError(f"{where}: does not parse: {error}") from None


def plain(value):
    if isinstance(value, list):
        return [plain(item) for item in value]
    if isinstance(value, EscapedString):
        return value.value
    return getattr(value, "value", value)


def _number(group, name, where):
    value = group.get(name)
    if value is None:
        raise LibertyReadError(f"{where}: no {name}")
    value = plain(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyReadError(f"{where}: {name} is not a number ({value!r})")
    return float(value)


def _string(group, name, where, required=False):
    value = group.get(name)
    if value is None:
        if required:
            raise LibertyReadError(f"{where}: no {name}")
        return None
    return str(plain(value))


def _index(group, name, where):
    try:
        return [float(value) for value in group.get_array(name).flatten()]
    except (TypeError, ValueError):
        raise LibertyReadError(f"{where}: {name} is not a list of numbers") from None


# LIBRARY GROUP

def _template(group, where):
    name = str(plain(group.args[0]))
    where = f"{where}: lu_table_template {name}"
    variables = []
    while group.get(f"variable_{len(variables) + 1}") is not None:
        variables.append(_string(group, f"variable_{len(variables) + 1}", where))
    indices = [_index(group, f"index_{number}", where)
               for number in range(1, len(variables) + 1) if group.get(f"index_{number}") is not None]
    if not variables or len(indices) != len(variables):
        raise LibertyReadError(f"{where}: {len(variables)} variables but {len(indices)} indices")
    return {"name": name, "variables": variables, "index": indices}


def _units(library, where):
    time_unit = _string(library, "time_unit", where, required=True)
    load = library.get("capacitive_load_unit")
    if load is None:
        raise LibertyReadError(f"{where}: no capacitive_load_unit")
    load = tuple(plain(load)) if isinstance(load, list) else (plain(load),)
    try:
        scales = {"time": time_scale(time_unit), "capacitance": load_scale(load)}
    except UnitError as error:
        raise LibertyReadError(f"{where}: {error}") from None
    return time_unit, load, scales


def _operating_conditions(library, where):
    conditions = []
    for group in library.get_groups("operating_conditions"):
        name = str(plain(group.args[0]))
        inside = f"{where}: operating_conditions {name}"
        conditions.append({
            "name": name,
            "voltage": _number(group, "voltage", inside),
            "process": _number(group, "process", inside),
            "temperature": _number(group, "temperature", inside),
            "tree_type": _string(group, "tree_type", inside),
        })
    if not conditions:
        raise LibertyReadError(f"{where}: no operating_conditions")
    return conditions


def _voltage_map(library, where):
    voltages = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            entry = plain(attribute.value)
            if len(entry) != 2 or not isinstance(entry[1], (int, float)):
                raise LibertyReadError(f"{where}: voltage_map {entry!r} is not (name, voltage)")
            voltages[str(entry[0])] = float(entry[1])
    return voltages


# TIMING GROUPS OF A CELL

def table_kind(name):
    for kind, names in TABLE_KINDS.items():
        if name in names:
            return kind
    return None


def _table(table, templates, scales, where):
    """One kit table in seconds and farads, its first index the slew of the related pin."""
    name = table.group_name
    template_name = str(plain(table.args[0])) if table.args else None
    if template_name not in templates:
        raise LibertyReadError(f"{where} {name}: template {template_name} is not in the kit header")
    template = templates[template_name]
    variables = template["variables"]
    expected = TABLE_VARIABLES[table_kind(name)]
    if not 1 <= len(variables) <= 2 or not set(variables) <= set(expected) or len(set(variables)) < len(variables):
        raise LibertyReadError(f"{where} {name}: template {template_name} has variables {variables}")

    # Index scale by variable
    indices = []
    for number, variable in enumerate(variables, 1):
        key = f"index_{number}"
        index = _index(table, key, f"{where} {name}") if table.get(key) is not None else template["index"][number - 1]
        scale = scales["capacitance"] if variable.endswith("capacitance") else scales["time"]
        indices.append([value * scale for value in index])

    values = table.get_array("values") * scales["time"]
    if len(variables) == 1:
        values = values.reshape(-1)
        if values.shape != (len(indices[0]),):
            raise LibertyReadError(f"{where} {name}: values do not fit index_1")
        return {"index_1": indices[0], "values": values.tolist()}
    if values.shape != (len(indices[0]), len(indices[1])):
        raise LibertyReadError(f"{where} {name}: values of shape {values.shape} do not fit the indices")

    # Kit template in the other variable order
    if variables[0] != expected[0]:
        indices.reverse()
        values = values.T
    return {"index_1": indices[0], "index_2": indices[1], "values": values.tolist()}


def timing_key(pin, related_pin, timing_type, when):
    return (pin, related_pin, timing_type, when)


def counterpart(groups, arc):
    """Key of the kit timing group that an arc (pin, related_pin, timing_type, when) is compared with."""
    when = arc.get("when")
    key = timing_key(arc["pin"], arc["related_pin"], arc["timing_type"], when)
    if key in groups:
        return key

    # The kit writes no when on these cells, so an arc with a when takes the kit's only
    # timing group of the same pin, related pin and type
    similar = [other for other in groups if other[:3] == key[:3]]
    if when is not None and similar == [key[:3] + (None,)]:
        return similar[0]
    raise LibertyReadError(
        f"group {arc['group']}: no kit timing group for pin {arc['pin']}, related_pin "
        f"{arc['related_pin']}, {arc['timing_type']}, when {when}"
    )


# LIBRARY FILE

class KitLiberty:
    """The kit's Liberty of one corner: its library group parsed once, and its cells on request."""

    def __init__(self, path):
        self.path = Path(path)
        self.where = str(self.path)
        if not self.path.is_file():
            raise LibertyReadError(f"{self.path}: no such Liberty file")
        self.text = self.path.read_text(errors="replace")
        first = CELL.search(self.text)
        if not self.text.lstrip().startswith("library") or not first:
            raise LibertyReadError(f"{self.path}: no library header before the first cell")
        self.library = parse(self.text[:first.start()].rstrip() + "\n}\n", f"{self.path}: header")
        self.name = str(plain(self.library.args[0])) if self.library.args else None
        if not self.name:
            raise LibertyReadError(f"{self.path}: the library group has no name")
        self.time_unit, self.capacitive_load_unit, self.scales = _units(self.library, self.where)
        self.templates = {template["name"]: template
                          for template in (_template(group, self.where)
                                           for group in self.library.get_groups("lu_table_template"))}

    def header(self):
        """Units, thresholds, nominal values, operating conditions, voltages and templates, every one checked."""
        where, library = self.where, self.library
        header = {"path": where, "library": self.name}
        for name in HEADER_STRINGS:
            header[name] = _string(library, name, where)
        header["time_unit"] = self.time_unit
        header["capacitive_load_unit"] = self.capacitive_load_unit
        for name in HEADER_NUMBERS:
            header[name] = _number(library, name, where)
        if not header["slew_derate_from_library"] > 0:
            raise LibertyReadError(f"{where}: slew_derate_from_library is not positive")
        header["operating_conditions"] = _operating_conditions(library, where)
        default = _string(library, "default_operating_conditions", where)
        if default is not None and default not in [condition["name"] for condition in header["operating_conditions"]]:
            raise LibertyReadError(f"{where}: default_operating_conditions {default} names no operating_conditions")
        header["default_operating_conditions"] = default
        header["voltage_map"] = _voltage_map(library, where)
        header["lu_table_templates"] = list(self.templates.values())
        return header

    def cell_text(self, cell):
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', self.text, re.M)
        if not match:
            raise LibertyReadError(f"{self.path}: no cell {cell}")
        return self.text[match.start():group_end(self.text, match.start(), f"{self.path}: cell {cell}")]

    def timing_groups(self, cell):
        """Timing tables of a cell by (pin, related_pin, timing_type, when), in seconds and farads.

        A table that cannot be read holds its error, which is raised only where the table is used.
        """
        where = f"{self.path}: cell {cell}"
        group = parse(self.cell_text(cell), where)
        groups = {}
        for pin in group.get_groups("pin"):
            pin_name = str(plain(pin.args[0]))
            for timing in pin.get_groups("timing"):
                key = timing_key(pin_name, _string(timing, "related_pin", where),
                                 _string(timing, "timing_type", where) or "combinational",
                                 _string(timing, "when", where))
                if key in groups:
                    raise LibertyReadError(f"{where}: two timing groups for {key}")
                place = f"{where} pin {pin_name} timing {key[2]} from {key[1]}"
                groups[key] = {}
                for table in timing.groups:
                    if not table_kind(table.group_name):
                        continue
                    try:
                        groups[key][table.group_name] = _table(table, self.templates, self.scales, place)
                    except LibertyReadError as error:
                        groups[key][table.group_name] = {"error": str(error)}
                    except ValueError as error:
                        groups[key][table.group_name] = {"error": f"{place} {table.group_name}: {error}"}
        return groups


def read_header(path):
    return KitLiberty(path).header()


def check_corner(header, corner):
    """The kit Liberty must describe the corner that the run simulates, in its nominal values and in every
    operating_conditions group."""
    where = f"{header['path']}: corner {corner['name']}"
    wanted = {"voltage": float(corner["vdd"]), "temperature": float(corner["temperature"])}
    found = [(f"nom_{name}", header[f"nom_{name}"], value) for name, value in wanted.items()]
    for condition in header["operating_conditions"]:
        found += [(f"operating_conditions {condition['name']} {name}", condition[name], value)
                  for name, value in wanted.items()]
    for name, value, expected in found:
        if not math.isclose(value, expected, rel_tol=1e-9, abs_tol=1e-12):
            unit = "V" if name.endswith("voltage") else "C"
            raise LibertyReadError(f"{where}: {name} is {value:g} {unit}, the corner's is {expected:g} {unit}")
