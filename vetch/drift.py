from .convergence import sample_positions
from .spec import SpecError, is_number

# Classes of arcs that [drift.thresholds] sets a threshold for: its key, the scale of its unit and the unit
CLASSES = ("setup", "hold", "delay", "slew", "capacitance")
THRESHOLD_KEYS = {"setup": ("setup_ps", 1e-12, "ps"), "hold": ("hold_ps", 1e-12, "ps"),
                  "delay": ("delay_ps", 1e-12, "ps"), "slew": ("slew_ps", 1e-12, "ps"),
                  "capacitance": ("capacitance_ff", 1e-15, "fF")}
DELAY_CLASSES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

GRID_KEYS = {
    "constraint": (("clock_slews_ns", 1e-9, False), ("data_slews_ns", 1e-9, False)),
    "delay": (("delay_slews_ns", 1e-9, False), ("loads_pf", 1e-12, True)),
}


def _axis(section, key, scale, zero_allowed, where):
    values = section.get(key)
    if values is None:
        raise SpecError(f"{where}: [drift] {key} is missing")
    numbers = isinstance(values, list) and values and all(is_number(value) for value in values)
    if not numbers:
        raise SpecError(f"{where}: [drift] {key} = {values!r} is not a list of one or more numbers")
    if any(value < 0 or (value == 0 and not zero_allowed) for value in values):
        raise SpecError(f"{where}: [drift] {key} = {values!r} holds a value that is "
                        f"{'negative' if zero_allowed else 'not positive'}")
    if any(upper <= lower for lower, upper in zip(values, values[1:])):
        raise SpecError(f"{where}: [drift] {key} = {values!r} does not rise")
    return [value * scale for value in values]


def comparison_grid(spec, where):
    """The spec's comparison grid in seconds and farads, one for constraint tables and one for delay tables,
    with the corner whose kit index must hold it."""
    section = spec.get("drift")
    if not isinstance(section, dict):
        raise SpecError(f"{where}: no [drift] section")
    grid = {}
    for kind, axes in GRID_KEYS.items():
        first, second = (_axis(section, key, scale, zero, where) for key, scale, zero in axes)
        grid[kind] = {"index_1": first, "index_2": second}
    grid["sample"] = sample_positions(section.get("sample"), f"{where}: [drift] sample",
                                      "first point of the comparison grid")
    corner = section.get("range_corner")
    if not isinstance(corner, str) or corner not in spec.get("corners", {}):
        raise SpecError(f"{where}: [drift] range_corner = {corner!r} is not a corner of the spec")
    grid["range_corner"] = corner
    return grid


def check_inside(points, grid, kind, where):
    """Every comparison point of a table must lie within the kit's index of that table at the range corner."""
    for axis, (key, scale, _) in zip(("index_1", "index_2"), GRID_KEYS[kind]):
        low, high = grid[axis][0], grid[axis][-1]
        outside = [value for value in points[axis] if not low * (1 - 1e-9) <= value <= high * (1 + 1e-9)]
        if outside:
            raise SpecError(f"{where}: [drift] {key} holds {', '.join(f'{value / scale:g}' for value in outside)}, "
                            f"outside the kit's {axis} of {low / scale:g} to {high / scale:g}")


# CLASSES AND THRESHOLDS OF DRIFT

def drift_class(timing_type, table, where):
    """The class of a delay, slew or constraint table, or an error naming it."""
    if table in DELAY_CLASSES:
        return DELAY_CLASSES[table]
    check = str(timing_type).split("_")[0]
    if table in CONSTRAINT_TABLES and check in ("setup", "hold"):
        return check
    raise SpecError(f"{where}: {timing_type} {table} belongs to no class of [drift.thresholds]")


def drift_thresholds(spec, where):
    """The threshold of every class in the unit of its key, as [drift.thresholds] gives it."""
    section = spec.get("drift", {}).get("thresholds")
    if not isinstance(section, dict):
        raise SpecError(f"{where}: no [drift.thresholds] section")
    found = {}
    for name, (key, _, _) in THRESHOLD_KEYS.items():
        value = section.get(key)
        if not is_number(value) or value <= 0:
            raise SpecError(f"{where}: [drift.thresholds] {key} = {value!r} is not a positive number")
        found[name] = float(value)
    return found


def side_text(side):
    """A side state as PIN=LEVEL pairs."""
    return ",".join(f"{pin}={int(level)}" for pin, level in side.items())
