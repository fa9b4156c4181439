class SearchError(RuntimeError):
    pass


def bisect(predicate, passing, failing, resolution, max_steps):
    """Halve a confirmed bracket until it is no wider than the resolution; return the passing end.

    The predicate must already have been found true at `passing` and false at `failing`.
    """
    if resolution <= 0:
        raise SearchError("resolution must be positive")
    steps = 0
    while abs(passing - failing) > resolution:
        if steps >= max_steps:
            raise SearchError(f"bracket still {abs(passing - failing):.4g} wide after {max_steps} halvings")
        middle = (passing + failing) / 2
        if predicate(middle):
            passing = middle
        else:
            failing = middle
        steps += 1
    return passing


def bracket(predicate, guess, span, max_widen, what):
    """Find a passing end above a failing end around a guess, widening geometrically.

    The predicate passes for large offsets and fails for small ones (setup and hold alike).
    Returns (passing, failing), both simulated.
    """
    if span <= 0:
        raise SearchError(f"{what}: bracket span must be positive")
    upper, lower = guess + span, guess - span
    step = span
    widened = 0
    lower_failed = False
    while not predicate(upper):
        widened += 1
        if widened > max_widen:
            raise SearchError(f"{what}: no passing end up to {upper * 1e9:.4f} ns after {max_widen} widenings")
        lower, lower_failed = upper, True
        step *= 2
        upper += step
    step = span
    while not lower_failed and predicate(lower):
        widened += 1
        if widened > max_widen:
            raise SearchError(f"{what}: no failing end down to {lower * 1e9:.4f} ns after {max_widen} widenings")
        upper = lower
        step *= 2
        lower -= step
    return upper, lower


def search(predicate, guess, span, resolution, max_widen, max_steps, what):
    passing, failing = bracket(predicate, guess, span, max_widen, what)
    return bisect(predicate, passing, failing, resolution, max_steps)


def extrapolate(found, index_values, position, default):
    """A seed for the point at `position` of a row from the points already found in it."""
    known = [(index_values[i], value) for i, value in enumerate(found) if value is not None and i != position]
    if not known:
        return default
    if len(known) == 1:
        return known[0][1]
    (x0, y0), (x1, y1) = sorted(known, key=lambda item: abs(item[0] - index_values[position]))[:2]
    if x1 == x0:
        return y0
    return y0 + (y1 - y0) * (index_values[position] - x0) / (x1 - x0)
