import numpy

from . import worker
from .search import SearchError, search
from .testbench import Event
from .testbench.sides import state_label, worst_of


class EventError(ValueError):
    pass


# MEASUREMENT

def crossings(time, wave, level, rising, after, before):
    """Times in (after, before] at which the wave crosses `level` in the given sense, linearly interpolated."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if rising:
        hits = numpy.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        hits = numpy.nonzero((wave[:-1] > level) & (wave[1:] <= level))[0]
    t0, t1, v0, v1 = time[hits], time[hits + 1], wave[hits], wave[hits + 1]
    moments = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return moments[(moments > after) & (moments <= before)]


def clock_crossing(time, clock, reference, span, vdd, thresholds, rising=True):
    """Input threshold crossing of the ramp centred on `reference` and lasting `span` (the clock's, or that of the
    input an event is timed from)."""
    level = vdd * thresholds["input_rise" if rising else "input_fall"] / 100
    found = crossings(time, clock, level, rising, reference - span / 2, reference + span / 2)
    if len(found) == 0:
        raise EventError(f"the input does not {'rise' if rising else 'fall'} through {level:.4g} V in its ramp at "
                         f"{reference * 1e9:.4f} ns")
    return float(found[0])


def at_rest(time, wave, high, start, end, vdd, band):
    """True when the wave stays within `band` of VDD of its rail (VDD when `high`) from `start` to `end`."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    inside = (time > start) & (time < end)
    values = numpy.concatenate((numpy.interp([start, end], time, wave), wave[inside]))
    return bool(numpy.all(numpy.abs(values - (vdd if high else 0.0)) <= band * vdd))


def settled(time, wave, rising, end, vdd, band):
    """True when the wave sits within `band` of VDD of its new rail at `end`."""
    final = float(numpy.interp(end, time, wave))
    return abs(final - (vdd if rising else 0.0)) <= band * vdd


def output_timing(time, wave, rising, clock, start, end, vdd, thresholds):
    """Delay from the clock crossing to the output's last crossing of its threshold before `end`, and the slew
    of that final swing, from its last crossing of the first slew threshold after `start`."""
    edge = "rise" if rising else "fall"
    middle_level = vdd * thresholds[f"output_{edge}"] / 100
    lower = vdd * thresholds[f"slew_lower_{edge}"] / 100
    upper = vdd * thresholds[f"slew_upper_{edge}"] / 100
    first, second = (lower, upper) if rising else (upper, lower)
    middles = crossings(time, wave, middle_level, rising, clock, end)
    if len(middles) == 0:
        raise EventError(f"no {'rising' if rising else 'falling'} crossing of {middle_level:.4g} V after the clock")
    middle = middles[-1]
    starts = crossings(time, wave, first, rising, start, middle)
    finishes = crossings(time, wave, second, rising, middle, end)
    if len(starts) == 0 or len(finishes) == 0:
        raise EventError(f"the final swing does not cross both {lower:.4g} V and {upper:.4g} V in the window")
    return float(middle - clock), float((finishes[0] - starts[-1]) / thresholds["slew_derate"])


def event_timing(waves, clock_pin, event, span, vdd, thresholds, band):
    """Delay and slew of one edge event of a trial, or None when its output does not end on its new rail or has
    no final swing. The event is timed from its own pin, or from the rising clock when it names none. An input
    that does not cross raises EventError."""
    event = Event(*event)
    pin = event.pin or clock_pin
    span = span if event.span is None else event.span
    time, wave = waves["time"], waves[f"v({event.output.lower()})"]
    start = clock_crossing(time, waves[f"v({pin.lower()})"], event.reference, span, vdd, thresholds, event.pin_rising)
    if not settled(time, wave, event.rising, event.end, vdd, band):
        return None
    try:
        return output_timing(time, wave, event.rising, start, event.reference - span / 2, event.end, vdd, thresholds)
    except EventError:
        return None


# JOBS RUN IN A WORKER

def trial_timing(bench, trial, span):
    """Delay and slew of every edge event of a trial, or None when one of them does not complete or an output
    held at rest leaves its rail by more than the glitch bound."""
    waves = bench.run(trial)
    found = {}
    for event in trial.events:
        event = Event(*event)
        if event.rest:
            if not at_rest(waves["time"], waves[f"v({event.output.lower()})"], event.rising, event.settled, event.end,
                           bench.vdd, bench.glitch_band):
                return None
            continue
        try:
            timing = event_timing(waves, bench.description["clock"], event, span, bench.vdd, bench.thresholds,
                                  bench.settle_band)
        except EventError as error:
            raise bench.failure(trial, f"{trial.what}: {error}") from None
        if timing is None:
            return None
        found[event] = timing
    return found


@worker._counted
def direct_delay(bench, data, output, slew, load, drive, related=None, when=None):
    """Delays and slews at one point, each the slowest over the arc's side states."""
    bench.use(drive)
    measured = []
    for side in bench.layout.states_of("delay", output, related, when):
        trial = bench.layout.delay(data, slew, load, output, side=side, related=related)
        found = trial_timing(bench, trial, bench.layout.length(slew))
        if found is None:
            raise bench.failure(trial, f"{trial.what}: an output does not end within {100 * bench.settle_band:g}% of "
                                       f"VDD of its new rail, or has no final swing; {trial.setting}")
        values = {}
        for event, (delay, transition) in found.items():
            if event.output == output:
                values["cell_rise" if event.rising else "cell_fall"] = delay
                values["rise_transition" if event.rising else "fall_transition"] = transition
        measured.append((state_label(side, bench.description["inputs"]), values))
    values, states = worst_of(measured)
    return {"values": values, "states": states}


@worker._counted
def direct_constraint(bench, data, kind, data_rising, clock_slew, data_slew, guess, span, what, criterion, settings,
                      drive, when=None):
    """The constraint at one point, the largest over the arc's side states, each searched from a bracket of half
    width `span` about `guess`."""
    bench.use(drive)
    measured = []
    for side in bench.layout.states_of("constraint", data, None, when):
        label = state_label(side, bench.description["inputs"])
        point = side_constraint(bench, data, kind, data_rising, clock_slew, data_slew, guess, span,
                                f"{what}, side state {label}" if side else what, criterion, settings, side)
        measured.append((label, point))
    values, states = worst_of([(label, {"value": point["value"]}) for label, point in measured])
    return dict(dict(measured)[states["value"]], state=states["value"])


def side_constraint(bench, data, kind, data_rising, clock_slew, data_slew, guess, span, what, criterion, settings,
                    side):
    """The constraint in one side state. Under pass_fail a trial passes when every moved output ends the window
    on its new rail and every output held at rest keeps within the glitch bound, and under pushout the delay of
    each moved output must also stay within the percentage of the reference."""
    layout = bench.layout
    clock_span = layout.length(clock_slew)

    # Relaxed reference
    trial = layout.reference(data, kind, data_rising, clock_slew, data_slew, side)
    found = trial_timing(bench, trial, clock_span)
    if not found:
        raise bench.failure(trial, f"{trial.what}: relaxed reference does not complete; {trial.setting}")
    reference = {event[0]: delay for event, (delay, _) in found.items()}
    if min(reference.values()) <= 0:
        raise bench.failure(trial, f"{trial.what}: relaxed reference delays {reference} are not all positive")
    window = settings["window_factor"] * max(reference.values())

    def passes(offset):
        nonlocal trial
        trial = layout.constraint(data, kind, data_rising, clock_slew, data_slew, offset, window, side)
        found = trial_timing(bench, trial, clock_span)
        if found is None:
            return False
        if criterion["name"] == "pass_fail":
            return True
        return all(delay <= reference[event[0]] * (1 + criterion["percent"] / 100) for event, (delay, _) in found.items())

    try:
        value = search(passes, guess, span, settings["resolution_s"], settings["max_widen"], settings["max_steps"],
                       what)
    except SearchError as error:
        raise bench.failure(trial, str(error)) from None
    return {"value": value, "reference": reference, "window": window}
