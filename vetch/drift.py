from .convergence import sample_positions
from .spec import SpecError, is_number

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
