import ctypes
import functools
import multiprocessing
import os
import shutil
import signal
from pathlib import Path

import numpy

from .cache import Store, files_digest, trial_key
from .measure import MeasureError, crossing, excursion, final_edge, last_crossing, settles
from .ngspice import Session, SessionDead, SimulationError
from .search import SearchError
from .testbench import DeckError, Drive, Event, deck_text, layout_class, trial_deck, vector_list
from .testbench.sides import state_label, worst_of

SESSION_SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
PR_SET_PDEATHSIG = 1  # linux/prctl.h


class TrialError(RuntimeError):
    pass


class Worker:
    """One ngspice session in its own run folder, serving trials from the shared cache."""

    def __init__(self, job, slot=0):
        self.job = job
        self.folder = Path(job["run_folder"]) / f"worker-{slot}"
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        os.chdir(self.folder)
        (self.folder / "cell.sp").write_text(job["netlist"])
        self.description = job["description"]
        self.corner = job["corner"]
        self.config = job["config"]
        self.vdd = float(self.corner["vdd"])
        self.deck = deck_text(self.description, self.corner, self.config, job["models"])
        (self.folder / "testbench.sp").write_text(self.deck)
        self.vectors = vector_list(self.description)
        self.inputs = files_digest([self.folder / "cell.sp", job["models"]])
        self.store = Store(job["cache_folder"])
        self.layout = layout_class(self.description)(self.description, self.corner, job["spec"], job["thresholds"])
        self.thresholds = job["thresholds"]
        self.start_band = job["spec"]["stimulus"]["start_band"]
        self.settle_band = job["spec"]["criteria"]["settle_fraction"]
        self.glitch_band = job["spec"]["criteria"]["glitch_fraction"]
        self.session = None
        self.simulated = 0
        self.cached = 0
        self.failed = 0
        self.start()

    def start(self):
        self.session = Session()
        for command in SESSION_SETTINGS:
            self.session.checked(command)
        self.session.load(self.deck)
        self.version = self.session.version

    def tran(self, stop, tstep=None):
        step = tstep or self.config["tstep_ns"] * 1e-9
        return f"tran {step:.6e} {stop:.12e} 0 {step:.6e}"

    def run(self, trial, tstep=None):
        tran = self.tran(trial.stop, tstep)
        key = trial_key(self.deck, trial.parameters, tran, self.vectors, self.version, self.inputs)
        waves = self.store.get(key, self.vectors)
        if waves is not None:
            self.cached += 1
            return waves
        session = self.session
        try:
            for name, value in trial.parameters.items():
                session.checked(f"alterparam {name}={value:.12e}")
            session.checked("reset")
            session.checked(tran)
            waves = {name: session.vector(name) for name in self.vectors}
            session.checked("destroy all")
        except SessionDead:
            raise
        except SimulationError as error:
            raise self.failure(trial, f"{trial.what}: {error}", tran) from None
        if waves["time"][-1] < trial.stop * (1 - 1e-9):
            raise self.failure(trial, f"{trial.what}: run ended at {waves['time'][-1] * 1e9:.4f} ns, "
                                      f"before {trial.stop * 1e9:.4f} ns", tran)
        self.simulated += 1
        self.store.put(key, waves)
        return waves

    def failure(self, trial, message, tran=None):
        """The trial's TrialError, naming a deck in the run folder that reruns the trial through `ngspice -b`."""
        name = f"failed-{self.failed + 1}"
        try:
            deck = trial_deck(self.deck, trial.parameters, tran or self.tran(trial.stop), self.vectors, name=name)
        except DeckError as error:
            return TrialError(f"{message}; no rerun deck: {error}")
        self.failed += 1

        # Written with the first deck only: the session took these settings as commands, and only reruns read the file
        settings = self.folder / ".spiceinit"
        if not settings.exists():
            settings.write_text("".join(f"{setting}\n" for setting in SESSION_SETTINGS))
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        return TrialError(f"{message}; rerun deck {path}: cd {self.folder} && ngspice -b {path.name}")

    def use(self, drive):
        self.layout.drive = Drive(drive)

    # MEASUREMENTS
    def event_of(self, event, span):
        """The event with its pin, ramp and settled time in place. A bare (output, rising, reference, end) is timed
        from the rising clock, whose ramp lasts `span`."""
        event = Event(*event)
        span = span if event.span is None else event.span
        settled = event.reference - span / 2 if event.settled is None else event.settled
        return event._replace(pin=event.pin or self.description["clock"], span=span, settled=settled)

    def pin_time(self, waves, event):
        """Input threshold crossing of the ramp an event is timed from."""
        level = self.vdd * self.thresholds["input_rise" if event.pin_rising else "input_fall"] / 100
        return crossing(waves["time"], waves[f"v({event.pin.lower()})"], level, event.pin_rising,
                        event.reference - event.span / 2 - 1e-12, f"{event.pin} edge")

    def level_at(self, waves, output, moment):
        return float(numpy.interp(moment, waves["time"], waves[f"v({output.lower()})"]))

    def start_offset(self, waves, event, span):
        """How far an event's output sits from its old rail at the event's settled time."""
        event = self.event_of(event, span)
        level = self.level_at(waves, event.output, event.settled)
        old_high = event.rising if event.rest else not event.rising
        return level, self.vdd - level if old_high else level

    def check_start(self, waves, trial, span):
        """Every output must sit near its old rail when the measured edges begin."""
        for event in trial.events:
            level, away = self.start_offset(waves, event, span)
            if away > self.start_band * self.vdd:
                raise self.failure(trial, f"{trial.what}: {event[0]} is at {level:.4f} V when the measured edges "
                                          f"begin, {100 * away / self.vdd:.1f}% of VDD from its old rail (bound "
                                          f"{100 * self.start_band:g}%); {trial.setting}")

    def edge_timing(self, waves, event, what):
        """Delay and slew of an edge event's final swing, or None when the output does not settle."""
        time, wave = waves["time"], waves[f"v({event.output.lower()})"]
        target = self.vdd if event.rising else 0.0
        start = self.pin_time(waves, event)
        if not settles(time, wave, target, self.settle_band * self.vdd, start, event.end):
            return None
        try:
            middle, slew = final_edge(time, wave, self.vdd, event.rising, start - event.span / 2, event.end,
                                      self.thresholds, what)
        except MeasureError:
            return None
        return middle - start, slew

    def rests(self, waves, event):
        """True when a rest event's output stays within the glitch bound of its rail through its window."""
        rail = self.vdd if event.rising else 0.0
        peak = excursion(waves["time"], waves[f"v({event.output.lower()})"], rail, event.settled, event.end)
        return peak <= self.glitch_band * self.vdd

    def delay_event(self, waves, trial, event, span):
        event = self.event_of(event, span)
        found = self.edge_timing(waves, event, trial.what)
        if found is None:
            raise self.failure(trial, f"{trial.what}: {event.output} does not {'rise' if event.rising else 'fall'} "
                                      f"and settle within the window; {trial.setting}")
        return found

    def settling_time(self, waves, event, span, band):
        """Time from the event's input edge until the output stays within `band` of its new rail, or None when
        the output did not start within `band` of its old rail or is still outside at the window's end."""
        event = self.event_of(event, span)
        if abs(self.start_offset(waves, event, span)[1]) > band * self.vdd:
            return None
        start = self.pin_time(waves, event)
        time, wave = waves["time"], waves[f"v({event.output.lower()})"]
        new = self.vdd if event.rising else 0.0
        if not settles(time, wave, new, band * self.vdd, start, event.end):
            return None
        try:
            entered = last_crossing(time, wave, new - band * self.vdd if event.rising else band * self.vdd,
                                    event.rising, start, event.end)
        except MeasureError:
            return None
        return entered - start


def held_misses(waves, holds, vdd, band):
    """The holds whose output strays more than `band` of VDD from its rail within the hold's span, each with the
    level furthest from the rail. A missing vector, or a span outside the run, fails."""
    misses = []
    for hold in holds:
        name = f"v({hold.output.lower()})"
        absent = [vector for vector in ("time", name) if vector not in waves]
        if absent:
            raise MeasureError(f"no vector {', '.join(absent)} to judge {hold.output}")
        time, wave = numpy.asarray(waves["time"], dtype=float), numpy.asarray(waves[name], dtype=float)
        if len(time) < 2 or len(wave) != len(time):
            raise MeasureError(f"{name} holds {len(wave)} samples against {len(time)} of time")
        if not time[0] <= hold.begin < hold.end <= time[-1] * (1 + 1e-9):
            raise MeasureError(f"span {hold.begin * 1e9:.4f} to {hold.end * 1e9:.4f} ns of {hold.output} is not "
                               f"inside the run, {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns")
        inner = (time > hold.begin) & (time < hold.end)
        levels = numpy.concatenate((numpy.interp([hold.begin, hold.end], time, wave), wave[inner]))
        rail = vdd if hold.high else 0.0
        worst = float(levels[numpy.argmax(numpy.abs(levels - rail))])
        if abs(worst - rail) > band * vdd:
            misses.append((hold, worst))
    return misses


# JOBS RUN IN A WORKER PROCESS
WORKER = None
FAILURE = None


def join_pool(initializer, *arguments):
    """Pool initializer: ties the worker to its parent and then runs `initializer`. SIGINT from a terminal
    reaches the whole process group, so the worker ignores it and leaves the stop to the parent, which kills
    it. The parent starts workers with SIGINT and SIGTERM blocked, and they are unblocked here."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT, signal.SIGTERM})

    # Killed with the parent, so that an orphan never runs on and blocks on the pool's pipes
    libc = ctypes.CDLL(None, use_errno=True)
    libc.prctl.argtypes = [ctypes.c_int, ctypes.c_ulong, ctypes.c_ulong, ctypes.c_ulong, ctypes.c_ulong]
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) refused")
    if os.getppid() != multiprocessing.parent_process().pid:
        os._exit(1)  # the parent died before the call above, which therefore never fires
    initializer(*arguments)


def setup(job, slots=None):
    """Start the worker's session in the next free slot folder. A failure is kept and raised by every job, so
    that it is reported once and is not mistaken for a dead session."""
    global WORKER, FAILURE
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        slot = 0
        if slots is not None:
            with slots.get_lock():
                slot = slots.value
                slots.value += 1
        WORKER = Worker(job, slot)
    except Exception as error:
        FAILURE = f"{type(error).__name__}: {error}"


def _counted(function):
    @functools.wraps(function)
    def wrapped(*arguments):
        if FAILURE:
            raise TrialError(f"worker did not start: {FAILURE}")
        before = (WORKER.simulated, WORKER.cached)
        try:
            result = function(WORKER, *arguments)
        except SessionDead:
            os._exit(3)  # the parent sees a broken pool and starts a fresh worker
        result["trials"] = {"simulated": WORKER.simulated - before[0], "cached": WORKER.cached - before[1]}
        result["ngspice"] = WORKER.version
        return result
    return wrapped


@_counted
def clear_check(worker):
    """The described clear against the netlist, in one trial before the drive probes: every output at its cleared
    level while the clear is asserted, and at the clocked level once it is released."""
    from .testbench.flip_flop import clear_levels

    layout = worker.layout
    trial = layout.clear_check()
    waves = worker.run(trial)
    try:
        misses = held_misses(waves, trial.events, worker.vdd, worker.settle_band)
    except MeasureError as error:
        raise worker.failure(trial, f"{trial.what}: {error}") from None
    if misses:
        hold, level = misses[0]
        raise worker.failure(trial, f"{trial.what}: {hold.reason} ({hold.output} reaches {level:.4f} V between "
                                    f"{hold.begin * 1e9:.4f} and {hold.end * 1e9:.4f} ns, more than "
                                    f"{100 * worker.settle_band:g}% of VDD from its rail, [criteria] "
                                    f"settle_fraction); {trial.setting}")
    asserted, released = clear_levels(layout.description, trial.what)
    return {"clear": layout.clear, "asserted": asserted, "released": released}


@_counted
def drive_probe(worker, data, output, slew, load, probe, related=None, when=None):
    """Settling time of `output` at `load`, doubling the lead and window until it settles at both edges."""
    layout = worker.layout
    span = layout.length(slew)
    side = layout.states_of("delay", output, related, when)[0]
    for doubling in range(probe["doublings"] + 1):
        length = probe["start_s"] * 2 ** doubling
        trial = layout.delay(data, slew, load, output, side=side, lead=length, window=length + span, related=related)
        waves = worker.run(trial)
        times = [worker.settling_time(waves, event, span, probe["band"]) for event in trial.events if event[0] == output]
        if all(time is not None for time in times):
            return {"settle": max(times), "probe_s": length}
    raise worker.failure(trial, f"drive probe of {output} at {load * 1e12:.5g} pF: not within {100 * probe['band']:g}% "
                                f"of its rails after {probe['doublings']} doublings of the probe time, up to "
                                f"{length * 1e9:.4g} ns ([stimulus] probe_start_ns and probe_doublings)")


def _delay_point(worker, data, output, slew, load, tstep=None, related=None, side=None):
    span = worker.layout.length(slew)
    trial = worker.layout.delay(data, slew, load, output, side=side, related=related)
    waves = worker.run(trial, tstep)
    worker.check_start(waves, trial, span)
    found = {}
    for event in trial.events:
        if event[0] != output:
            continue
        delay, slew_out = worker.delay_event(waves, trial, event, span)
        rising = event[1]
        found["cell_rise" if rising else "cell_fall"] = delay
        found["rise_transition" if rising else "fall_transition"] = slew_out
    return found


def _slowest_point(worker, data, output, slew, load, tstep=None, related=None, when=None):
    """Delays and slews of the arc at one point, each the largest over its side states, and the state of each."""
    measured = []
    for side in worker.layout.states_of("delay", output, related, when):
        label = state_label(side, worker.description["inputs"])
        measured.append((label, _delay_point(worker, data, output, slew, load, tstep, related, side)))
    return worst_of(measured)


@_counted
def delay_row(worker, data, output, slew, loads, drive, related=None, when=None):
    worker.use(drive)
    table, states = {}, {}
    for load in loads:
        values, labels = _slowest_point(worker, data, output, slew, load, related=related, when=when)
        for name, value in values.items():
            table.setdefault(name, []).append(value)
            states.setdefault(name, []).append(labels[name])
    return {"outputs": {output: table}, "states": {output: states}}


@_counted
def delay_point(worker, data, output, slew, load, drive, tstep=None, related=None, when=None):
    worker.use(drive)
    values, labels = _slowest_point(worker, data, output, slew, load, tstep, related, when)
    return {"outputs": {output: values}, "states": {output: labels}}


def _event_delays(worker, trial, waves, span):
    """Delay of every edge event of a trial, or None when an edge event does not settle or a rest event breaks
    the glitch bound."""
    worker.check_start(waves, trial, span)
    delays = {}
    for event in trial.events:
        event = worker.event_of(event, span)
        if event.rest:
            if not worker.rests(waves, event):
                return None
            continue
        found = worker.edge_timing(waves, event, trial.what)
        if found is None:
            return None
        delays[event.output] = found[0]
    return delays


def _constraint_search(worker, data, kind, data_rising, clock_slew, data_slew, guess, width, criterion, search,
                       tstep=None, side=None):
    """One constraint point in one side state: the relaxed reference, then the search from a bracket of half
    width `width` about `guess` (the spec's first bracket when `guess` is None). The trials it took are counted in
    the result."""
    from .criteria import trial_passes
    from .search import search as run_search

    layout = worker.layout
    before = worker.simulated + worker.cached
    span = layout.length(clock_slew)
    trial = layout.reference(data, kind, data_rising, clock_slew, data_slew, side)
    reference = _event_delays(worker, trial, worker.run(trial, tstep), span)
    if not reference:
        raise worker.failure(trial, f"{trial.what}: relaxed reference does not settle; {trial.setting}")
    window = search["window_factor"] * max(reference.values())

    def passes(offset):
        nonlocal trial
        trial = layout.constraint(data, kind, data_rising, clock_slew, data_slew, offset, window, side)
        delays = _event_delays(worker, trial, worker.run(trial, tstep), span)
        return trial_passes(criterion, delays, reference)

    what = (f"{data} {kind} {'rise' if data_rising else 'fall'}_constraint at clock slew {clock_slew * 1e9:.4g} ns, "
            f"data slew {data_slew * 1e9:.4g} ns")
    if side:
        what += f", side state {state_label(side, worker.description['inputs'])}"
    seeded = guess is not None
    if not seeded:
        guess, width = search["first_guess_s"], search["first_span_s"]
    try:
        value = run_search(passes, guess, width, search["resolution_s"], search["max_widen"], search["max_steps"], what)
    except SearchError as error:
        raise worker.failure(trial, str(error)) from None
    return {"value": value, "reference": reference, "window": window,
            "search": {"seeded": seeded, "trials": worker.simulated + worker.cached - before}}


def _worst_state(points, labels):
    """The point of the largest constraint over the side states, its state, and every state's search."""
    _, chosen = worst_of([(label, {"value": point["value"]}) for label, point in zip(labels, points)])
    picked = dict(points[labels.index(chosen["value"])])
    picked["state"] = chosen["value"]
    picked["searches"] = [point["search"] for point in points]
    del picked["search"]
    return picked


def _side_states(worker, data, when):
    states = worker.layout.states_of("constraint", data, None, when)
    return states, [state_label(state, worker.description["inputs"]) for state in states]


@_counted
def constraint_row(worker, data, kind, data_rising, clock_slew, data_slews, criterion, search, drive, when=None):
    """A row of constraints, each the largest over the arc's side states. Each state's searches along the row
    are seeded from that state's own values."""
    from .search import extrapolate

    worker.use(drive)
    states, labels = _side_states(worker, data, when)
    rows = []
    for side in states:
        values, points = [], []
        for position, data_slew in enumerate(data_slews):
            guess = width = None
            if values:
                guess = extrapolate(values + [None], list(data_slews[:position + 1]), position, None)
                width = search["seeded_span_s"]
            point = _constraint_search(worker, data, kind, data_rising, clock_slew, data_slew, guess, width,
                                       criterion, search, side=side)
            values.append(point["value"])
            points.append(point)
        rows.append(points)
    picked = [_worst_state([row[column] for row in rows], labels) for column in range(len(data_slews))]
    return {"values": [point["value"] for point in picked], "references": [point["reference"] for point in picked],
            "windows": [point["window"] for point in picked], "searches": [point["searches"] for point in picked],
            "states": [point["state"] for point in picked]}


@_counted
def constraint_point(worker, data, kind, data_rising, clock_slew, data_slew, guess, width, criterion, search, drive,
                     tstep=None, when=None):
    """The constraint at one point, the largest over the arc's side states, each searched about `guess`."""
    worker.use(drive)
    states, labels = _side_states(worker, data, when)
    points = [_constraint_search(worker, data, kind, data_rising, clock_slew, data_slew, guess, width, criterion,
                                 search, tstep, side) for side in states]
    return _worst_state(points, labels)


@_counted
def capacitance(worker, pin, side, tstep=None):
    from .measure import charge
    trial = worker.layout.capacitance(pin, side)
    waves = worker.run(trial, tstep)
    current = waves[f"v_{pin.lower()}#branch"]
    start, end = trial.events["rise"]
    rise = -charge(waves["time"], current, start, end) / worker.vdd
    start, end = trial.events["fall"]
    fall = charge(waves["time"], current, start, end) / worker.vdd
    if not (rise > 0 and fall > 0):
        level = functools.partial(worker.level_at, waves, pin)
        moves = ", ".join(f"{pin} {level(start):.3g} V to {level(end):.3g} V in the {name} window"
                          for name, (start, end) in trial.events.items())
        raise worker.failure(trial, f"{trial.what}: charge has the wrong sign (rise {rise:.3g} F, fall {fall:.3g} F); "
                                    f"{moves}")
    return {"rise": rise, "fall": fall}
