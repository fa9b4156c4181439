import numpy


class MeasureError(ValueError):
    pass


def crossing(time, wave, level, rising, after=0.0, what="crossing"):
    """First time after `after` at which the wave crosses `level` in the given sense, interpolated."""
    time = numpy.asarray(time)
    wave = numpy.asarray(wave)
    if rising:
        hits = numpy.nonzero((wave[:-1] < level) & (wave[1:] >= level) & (time[1:] > after))[0]
    else:
        hits = numpy.nonzero((wave[:-1] > level) & (wave[1:] <= level) & (time[1:] > after))[0]
    for index in hits:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if found > after:
            return float(found)
    raise MeasureError(f"{what}: no {'rising' if rising else 'falling'} crossing of {level:.4g} V after {after * 1e9:.4f} ns")


def last_crossing(time, wave, level, rising, after, before):
    """The last crossing in a span, so that a glitch before the final swing is not taken."""
    time = numpy.asarray(time)
    wave = numpy.asarray(wave)
    first = max(int(numpy.searchsorted(time, after, "left")) - 1, 0)
    last = min(int(numpy.searchsorted(time, before, "right")) + 1, len(time))
    times, values = time[first:last], wave[first:last]
    if len(times) < 2:
        raise MeasureError("span holds fewer than two samples")
    if rising:
        hits = numpy.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        hits = numpy.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    found = None
    for index in hits:
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after < moment <= before:
            found = float(moment)
    if found is None:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V in the span")
    return found


def settles(time, wave, target, band, after, until):
    """True when the wave is within `band` of `target` from some time before `until` and stays there."""
    time = numpy.asarray(time)
    wave = numpy.asarray(wave)
    if time[-1] < until * (1 - 1e-9):
        raise MeasureError(f"run ends at {time[-1] * 1e9:.4f} ns, before {until * 1e9:.4f} ns")
    inside = numpy.abs(wave - target) <= band
    span = (time >= after) & (time <= until)
    indices = numpy.nonzero(span)[0]
    if len(indices) == 0:
        return False
    outside = indices[~inside[indices]]
    last_index = indices[-1]
    if not inside[last_index]:
        return False
    return len(outside) == 0 or outside[-1] < last_index


def final_edge(time, wave, vdd, rising, after, before, thresholds, what):
    """50% time and threshold slew of the last swing in a span, so that an earlier glitch is not taken."""
    middle_pct = thresholds["output_rise" if rising else "output_fall"]
    low_pct = thresholds["slew_lower_rise" if rising else "slew_lower_fall"]
    high_pct = thresholds["slew_upper_rise" if rising else "slew_upper_fall"]
    try:
        middle = last_crossing(time, wave, vdd * middle_pct / 100, rising, after, before)
        if rising:
            start = last_crossing(time, wave, vdd * low_pct / 100, True, after, middle)
            finish = crossing(time, wave, vdd * high_pct / 100, True, middle, what)
        else:
            start = last_crossing(time, wave, vdd * high_pct / 100, False, after, middle)
            finish = crossing(time, wave, vdd * low_pct / 100, False, middle, what)
    except MeasureError as error:
        raise MeasureError(f"{what}: {error}") from None
    return middle, (finish - start) / thresholds["slew_derate"]


def charge(time, current, start, end):
    """Integral of a current over [start, end] by the trapezoid rule, the ends interpolated."""
    time = numpy.asarray(time)
    current = numpy.asarray(current)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"charge window {start * 1e9:.4f} to {end * 1e9:.4f} ns is outside the run")
    inner = (time > start) & (time < end)
    times = numpy.concatenate(([start], time[inner], [end]))
    values = numpy.interp(times, time, current)
    return float(numpy.trapezoid(values, times))


def excursion(time, wave, rail, start, end):
    """Largest distance of the wave from `rail` over [start, end], the ends interpolated."""
    time = numpy.asarray(time)
    wave = numpy.asarray(wave)
    if time[-1] < end * (1 - 1e-9) or end <= start:
        raise MeasureError(f"span {start * 1e9:.4f} to {end * 1e9:.4f} ns is not inside the run")
    inner = (time > start) & (time < end)
    values = numpy.concatenate((numpy.interp([start, end], time, wave), wave[inner]))
    return float(numpy.max(numpy.abs(values - rail)))
