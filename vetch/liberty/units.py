import math
import re

TIME_PREFIXES = {"s": 0, "ms": -3, "us": -6, "ns": -9, "ps": -12, "fs": -15}
LOAD_PREFIXES = {"pf": -12, "ff": -15}
TIME_UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([a-z]+)\s*$")


class UnitError(ValueError):
    pass


def time_scale(time_unit):
    """Seconds in one time_unit ("1ns", "100ps", ...)."""
    match = TIME_UNIT.match(str(time_unit).lower())
    if not match or match[2] not in TIME_PREFIXES:
        raise UnitError(f"unknown time_unit {time_unit!r}")
    factor = float(match[1])
    if not factor > 0:
        raise UnitError(f"time_unit {time_unit!r} has no positive factor")
    return factor * 10.0 ** TIME_PREFIXES[match[2]]


def load_scale(capacitive_load_unit):
    """Farads in one capacitive_load_unit ((1, "pf"), (1, "ff"), ...)."""
    try:
        factor, unit = capacitive_load_unit
        factor = float(factor)
    except (TypeError, ValueError):
        raise UnitError(f"capacitive_load_unit {capacitive_load_unit!r} is not (factor, unit)") from None
    if str(unit).lower() not in LOAD_PREFIXES:
        raise UnitError(f"unknown capacitive_load_unit {unit!r}")
    if not (math.isfinite(factor) and factor > 0):
        raise UnitError(f"capacitive_load_unit {capacitive_load_unit!r} has no positive factor")
    return factor * 10.0 ** LOAD_PREFIXES[str(unit).lower()]


def to_time(seconds, time_unit):
    return float(seconds) / time_scale(time_unit)


def from_time(value, time_unit):
    return float(value) * time_scale(time_unit)


def to_load(farads, capacitive_load_unit):
    return float(farads) / load_scale(capacitive_load_unit)


def from_load(value, capacitive_load_unit):
    return float(value) * load_scale(capacitive_load_unit)
