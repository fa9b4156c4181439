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


def settle_fraction(spec):
    value = spec["criteria"].get("settle_fraction")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
        raise CriterionError(f"[criteria] settle_fraction = {value!r} is not a fraction of VDD between 0 and 1")
    return float(value)


def criterion(name, spec):
    if name == "pushout":
        return {"name": "pushout", "percent": float(spec["criteria"]["pushout"]["percent"]),
                "settle_fraction": settle_fraction(spec)}
    if name == "pass_fail":
        raise CriterionError("the pass_fail criterion is not built yet")
    raise CriterionError(f"unknown criterion {name}")
