from .spec import SpecError, is_number, positive_numbers


class ConvergenceError(RuntimeError):
    pass


def convergence_settings(spec, where):
    section = spec.get("convergence")
    if not isinstance(section, dict):
        raise SpecError(f"{where}: no [convergence] section")
    settings = positive_numbers(spec, "convergence", ("constraint_ps", "delay_pct", "delay_ps"), where)
    factor = section.get("tstep_factor")
    if not is_number(factor) or not 0 < factor < 1:
        raise SpecError(f"{where}: [convergence] tstep_factor = {factor!r} is not a number between 0 and 1")
    settings["tstep_factor"] = float(factor)
    resolution = section.get("resolution_ns")
    if not is_number(resolution) or resolution <= 0:
        raise SpecError(f"{where}: [convergence] resolution_ns = {resolution!r} is not a positive number")
    if resolution * 1e3 >= settings["constraint_ps"] / 2:
        raise SpecError(f"{where}: [convergence] resolution_ns = {resolution!r} is not below half of constraint_ps = "
                        f"{settings['constraint_ps']:g} ps, so the searches' own step could decide the check")
    settings["resolution_s"] = resolution * 1e-9
    settings["sample"] = sample_positions(section.get("sample"), f"{where}: [convergence] sample",
                                          "first index point")
    return settings


def sample_positions(sample, where, first):
    """Sample positions [index_1, index_2], each between 0 (`first`) and 1 (the last)."""
    pairs = isinstance(sample, list) and sample and all(
        isinstance(pair, list) and len(pair) == 2 and all(is_number(value) and 0 <= value <= 1 for value in pair)
        for pair in sample)
    if not pairs:
        raise SpecError(f"{where} = {sample!r} is not a list of [index_1, index_2] positions between 0 ({first}) "
                        f"and 1 (last)")
    return [tuple(float(value) for value in pair) for pair in sample]


def sample_points(index_1, index_2, sample, where):
    """The sample's points on a starting index. A position is a fraction of the way from the first index point to
    the last, counted in index points, so it must land on one."""
    points = []
    for pair in sample:
        point = []
        for axis, index, fraction in (("index_1", index_1, pair[0]), ("index_2", index_2, pair[1])):
            position = fraction * (len(index) - 1)
            if abs(position - round(position)) > 1e-9:
                raise SpecError(f"{where}: [convergence] sample position {fraction:g} falls between points of the "
                                f"{len(index)}-point {axis}")
            point.append(index[round(position)])
        if tuple(point) not in points:
            points.append(tuple(point))
    return points


def bound(kind, value, settings):
    """Largest difference allowed between a value at the run's tstep and at the finer one, `value` being the
    finer run's."""
    if kind == "constraint":
        return settings["constraint_ps"] * 1e-12
    if kind == "delay":
        return max(abs(value) * settings["delay_pct"] / 100, settings["delay_ps"] * 1e-12)
    raise SpecError(f"no convergence bound for tables of kind {kind}")


def judge(kind, point, value, finer, settings):
    difference = value - finer
    limit = bound(kind, finer, settings)
    return {"index_1": point[0], "index_2": point[1], "value": value, "finer": finer, "difference": difference,
            "bound": limit, "pass": abs(difference) <= limit}


def table_verdict(tests, where):
    if not tests:
        raise ConvergenceError(f"{where}: no convergence point")
    largest = max(tests, key=lambda test: abs(test["difference"]))
    return {"largest": largest, "pass": all(test["pass"] for test in tests), "tests": tests}


def failure_lines(tables):
    """One line a failing point, naming its table and place."""
    lines = []
    for entry in tables:
        for test in entry["tests"]:
            if not test["pass"]:
                scale, unit = (1e12, "pF") if entry["kind"] == "delay" else (1e9, "ns")
                lines.append(f"{entry['group']} {entry['table']} at {test['index_1'] * 1e9:.4g} ns, "
                             f"{test['index_2'] * scale:.4g} {unit}: {test['value'] * 1e12:.3f} ps at tstep, "
                             f"{test['finer'] * 1e12:.3f} ps at the finer tstep, difference "
                             f"{test['difference'] * 1e12:+.3f} ps over {test['bound'] * 1e12:.3f} ps")
    return lines
