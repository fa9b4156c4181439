import math

from .spec import ROOT

SPEC = str(ROOT / "spec" / "bench.toml")


class CriterionError(ValueError):
    pass


def pushout_percent(delays, references):
    """Pushout of a trial in percent, the larger over the outputs that follow the state."""
    if not delays or set(delays) != set(references):
        raise CriterionError(f"outputs {sorted(delays)} do not match references {sorted(references)}")
    growth = []
    for output, delay in delays.items():
        reference = references[output]
        if not reference > 0:
            raise CriterionError(f"{output}: reference delay {reference!r} is not positive")
        growth.append(100.0 * (delay - reference) / reference)
    return max(growth)


def pushout_passes(delays, references, percent):
    return pushout_percent(delays, references) <= percent


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float))


def settle_fraction(spec, where=SPEC):
    value = spec.get("criteria", {}).get("settle_fraction")
    if not _number(value) or not 0 < value < 1:
        raise CriterionError(f"{where}: [criteria] settle_fraction = {value!r} is not a fraction of VDD between 0 and 1")
    return float(value)


def glitch_fraction(spec, where=SPEC):
    value = spec.get("criteria", {}).get("glitch_fraction")
    if not _number(value) or not 0 < value < 0.5:
        raise CriterionError(f"{where}: [criteria] glitch_fraction = {value!r} is not a fraction of VDD between 0 and "
                             f"0.5")
    return float(value)


def pushout_limit(spec, where=SPEC):
    """Largest pushout in percent, exclusive, that a trial window can show.

    The window runs from the clock edge for window_factor times the relaxed clock-to-Q, so a delay that grows
    by (window_factor - 1) x 100% or more has no room to settle inside it.
    """
    factor = spec.get("stimulus", {}).get("window_factor")
    if not _number(factor) or not math.isfinite(factor):
        raise CriterionError(f"{where}: [stimulus] window_factor = {factor!r} is not a number")
    if factor <= 1:
        raise CriterionError(f"{where}: [stimulus] window_factor = {factor!r} leaves no room for a pushout; "
                             f"the window must be longer than the relaxed clock-to-Q")
    return (factor - 1) * 100


def pushout_setting(spec, where=SPEC):
    section = spec.get("criteria", {}).get("pushout")
    if not isinstance(section, dict) or "percent" not in section:
        raise CriterionError(f"{where}: [criteria.pushout] percent is missing")
    percent, limit = section["percent"], pushout_limit(spec, where)
    if not _number(percent) or not 0 < percent < limit:
        raise CriterionError(
            f"{where}: [criteria.pushout] percent = {percent!r} is not a number above 0 and below {limit:g}; "
            f"[stimulus] window_factor = {spec['stimulus']['window_factor']:g} ends the trial window when the "
            f"clock-to-Q has grown by {limit:g}%")
    return float(percent)


def criterion(name, spec, where=SPEC):
    if name == "pushout":
        return {"name": "pushout", "percent": pushout_setting(spec, where),
                "settle_fraction": settle_fraction(spec, where), "glitch_fraction": glitch_fraction(spec, where)}
    if name == "pass_fail":
        pushout_limit(spec, where)
        return {"name": "pass_fail", "settle_fraction": settle_fraction(spec, where),
                "glitch_fraction": glitch_fraction(spec, where),
                "window_factor": float(spec["stimulus"]["window_factor"])}
    raise CriterionError(f"unknown criterion {name}")


def trial_passes(criterion, delays, references):
    """Verdict of one constraint trial. `delays` holds the delay of every output that the trial moves, and is
    None when one of them did not settle on its new rail within the window or an output held at rest broke the
    glitch bound, which fails under either criterion. The pushout applies to the moved outputs alone, so a trial
    that moves none is judged by the glitch bound alone."""
    if delays is None:
        return False
    if criterion["name"] == "pass_fail":
        return True
    if criterion["name"] == "pushout":
        if not delays:
            return True
        unreferenced = set(delays) - set(references)
        if unreferenced:
            raise CriterionError(f"outputs {sorted(unreferenced)} have no reference delay")
        return pushout_passes(delays, {output: references[output] for output in delays}, criterion["percent"])
    raise CriterionError(f"unknown criterion {criterion['name']}")
