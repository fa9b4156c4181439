import math
from pathlib import Path

import liberty.parser

from .. import kit
from .units import UnitError, load_scale, time_scale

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
NUMBERS = THRESHOLDS + ("slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage")
UNITS = ("voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")


class HeaderError(kit.KitError):
    pass


def _plain(value):
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return getattr(value, "value", value)


def _number(group, name, where):
    value = group.get(name)
    if value is None:
        raise HeaderError(f"{where}: no {name}")
    value = _plain(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeaderError(f"{where}: {name} is not a number ({value!r})")
    return float(value)


def _string(group, name, where, required=False):
    value = group.get(name)
    if value is None:
        if required:
            raise HeaderError(f"{where}: no {name}")
        return None
    return str(_plain(value))


def _index(group, name, where):
    try:
        return [float(value) for value in group.get_array(name).flatten()]
    except (TypeError, ValueError):
        raise HeaderError(f"{where}: {name} is not a list of numbers") from None


def _template(group, where):
    name = str(_plain(group.args[0]))
    where = f"{where}: lu_table_template {name}"
    variables = []
    while group.get(f"variable_{len(variables) + 1}") is not None:
        variables.append(_string(group, f"variable_{len(variables) + 1}", where))
    indices = [_index(group, f"index_{number}", where)
               for number in range(1, len(variables) + 1) if group.get(f"index_{number}") is not None]
    if not variables or len(indices) != len(variables):
        raise HeaderError(f"{where}: {len(variables)} variables but {len(indices)} indices")
    return {"name": name, "variables": variables, "index": indices}


def read_header(path):
    """The kit library's header attributes, templates and operating conditions as a plain dict."""
    path = Path(path)
    where = str(path)
    try:
        text = kit.liberty_header(path)
    except kit.KitError as error:
        raise HeaderError(str(error)) from None
    try:
        library = liberty.parser.parse_liberty(text)
    except Exception as error:
        raise HeaderError(f"{where}: header does not parse: {error}") from None

    # UNITS
    header = {"path": where, "library": str(_plain(library.args[0]))}
    header["delay_model"] = _string(library, "delay_model", where)
    header["time_unit"] = _string(library, "time_unit", where, required=True)
    for name in UNITS:
        header[name] = _string(library, name, where)
    load = library.get("capacitive_load_unit")
    if load is None:
        raise HeaderError(f"{where}: no capacitive_load_unit")
    header["capacitive_load_unit"] = tuple(_plain(load)) if isinstance(load, list) else (load,)
    try:
        time_scale(header["time_unit"])
        load_scale(header["capacitive_load_unit"])
    except UnitError as error:
        raise HeaderError(f"{where}: {error}") from None

    # THRESHOLDS AND NOMINAL VALUES
    for name in NUMBERS:
        header[name] = _number(library, name, where)
    if not header["slew_derate_from_library"] > 0:
        raise HeaderError(f"{where}: slew_derate_from_library is not positive")

    # OPERATING CONDITIONS
    conditions = []
    for group in library.get_groups("operating_conditions"):
        name = str(_plain(group.args[0]))
        inside = f"{where}: operating_conditions {name}"
        conditions.append({
            "name": name,
            "voltage": _number(group, "voltage", inside),
            "process": _number(group, "process", inside),
            "temperature": _number(group, "temperature", inside),
            "tree_type": _string(group, "tree_type", inside),
        })
    if not conditions:
        raise HeaderError(f"{where}: no operating_conditions")
    header["operating_conditions"] = conditions
    default = _string(library, "default_operating_conditions", where)
    if default is not None and default not in [condition["name"] for condition in conditions]:
        raise HeaderError(f"{where}: default_operating_conditions {default} names no operating_conditions")
    header["default_operating_conditions"] = default

    # VOLTAGES AND TEMPLATES
    header["voltage_map"] = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            entry = _plain(attribute.value)
            if len(entry) != 2 or not isinstance(entry[1], (int, float)):
                raise HeaderError(f"{where}: voltage_map {entry!r} is not (name, voltage)")
            header["voltage_map"][str(entry[0])] = float(entry[1])
    header["lu_table_templates"] = [_template(group, where) for group in library.get_groups("lu_table_template")]
    return header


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
            raise HeaderError(f"{where}: {name} is {value:g} {unit}, the corner's is {expected:g} {unit}")
