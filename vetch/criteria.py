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


def criterion(name, spec):
    if name == "pushout":
        return {"name": "pushout", "percent": float(spec["criteria"]["pushout"]["percent"])}
    if name == "pass_fail":
        raise CriterionError("the pass_fail criterion is not built yet")
    raise CriterionError(f"unknown criterion {name}")
