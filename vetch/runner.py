import fcntl
import multiprocessing
import os
import shlex
import signal
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from . import worker
from .cache import remove_temporaries

STOP_SIGNALS = {signal.SIGINT, signal.SIGTERM}


class CharacterisationError(RuntimeError):
    pass


# STOPS BY SIGNAL

class Stopped(BaseException):
    """A run stopped by a signal. Like KeyboardInterrupt it is no Exception, so that no handler of a failed
    trial or file can take it for one."""

    def __init__(self, number):
        self.signal = signal.Signals(number)
        super().__init__(self.signal.name)


def stop_on_signals(numbers=(signal.SIGINT, signal.SIGTERM)):
    """Raises Stopped in the main thread on the first of the signals and ignores the rest, so that a second
    Ctrl-C cannot break off the killing of the workers and the removal of their files."""
    def stop(number, frame):
        for other in numbers:
            signal.signal(other, signal.SIG_IGN)
        raise Stopped(number)

    for number in numbers:
        signal.signal(number, stop)


# PROCESS POOL

class Runner:
    """Runs worker jobs on a process pool, starting fresh workers when a session dies.

    The pool is kept from one map to the next, so that the sessions load their models once a run.
    """

    def __init__(self, job, workers, restarts, initializer=worker.setup):
        self.job, self.workers, self.restarts, self.initializer = job, workers, restarts, initializer
        self.context = multiprocessing.get_context("spawn")
        self.executor = None
        self.died = 0

    def __enter__(self):
        return self

    def __exit__(self, kind, error, traceback):
        self.close(kill=kind is not None)

    def close(self, kill=False):
        """Shuts the pool down. With `kill`, after a failure or a stop, the workers are killed at once instead
        of finishing their jobs, and the cache entries that they were writing are removed."""
        if self.executor is None:
            return

        # ProcessPoolExecutor offers no way to kill its workers before Python 3.14, so they are taken from its
        # process table
        processes = list((self.executor._processes or {}).values())
        if kill:
            for process in processes:
                process.kill()
        self.executor.shutdown(cancel_futures=True)
        self.executor = None
        if kill:
            for process in processes:
                process.join()
            if "cache_folder" in self.job:
                remove_temporaries(self.job["cache_folder"], [process.pid for process in processes])

    def pool(self):
        """A fresh pool whose workers take slots 0, 1, ... in order of starting, one run folder a slot."""
        slots = self.context.Value("i", 0)
        return ProcessPoolExecutor(self.workers, mp_context=self.context, initializer=worker.join_pool,
                                   initargs=(self.initializer, self.job, slots))

    def submit(self, pending):
        """Futures of the pending calls. Workers start here with SIGINT and SIGTERM blocked, and their
        initializer unblocks them once SIGINT is left to this process."""
        held = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
        try:
            return {self.executor.submit(function, *arguments): index for index, (function, arguments) in pending.items()}
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, held)

    def map(self, calls, finished=None):
        """Results of the calls in their order; `finished(index, result)` is called as each one ends."""
        results, pending = {}, dict(enumerate(calls))
        try:
            while pending:
                if self.executor is None:
                    self.executor = self.pool()
                try:
                    futures = self.submit(pending)
                    for future in as_completed(futures):
                        index = futures[future]
                        results[index] = future.result()
                        del pending[index]
                        if finished:
                            finished(index, results[index])
                except BrokenProcessPool:
                    self.close(kill=True)
                    self.died += 1
                    print(f"ngspice session died; restart {self.died} of {self.restarts}", file=sys.stderr)
                    if self.died > self.restarts:
                        raise CharacterisationError(f"ngspice sessions died {self.died} times") from None
        except BaseException:
            self.close(kill=True)
            raise
        return [results[index] for index in range(len(calls))]


# ONE RUN A TARGET

def check_workers(workers):
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise CharacterisationError(f"worker count {workers!r} (--workers) is not a positive whole number")


class TargetLock:
    """An flock on the target's lock file for a whole run, with the holder's process id and command line in the
    file. The kernel drops the lock when the holder dies, even by SIGKILL, so no stale lock is left."""

    def __init__(self, path):
        self.path = Path(path)
        self.handle = None

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)

        # Opened without truncation, so that a run that is refused cannot wipe the holder's record
        handle = open(self.path, "a+")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().split("\n")
            handle.close()
            if len(holder) < 2 or not holder[0].startswith("pid ") or not holder[1].startswith("command "):
                raise CharacterisationError(f"{self.path}: the target is locked by another run, which has not "
                                            f"written its process id and command line yet") from None
            raise CharacterisationError(f"{self.path}: the target is being run by process {holder[0][4:]} "
                                        f"({holder[1][8:]}); a second run would clear its run folder") from None
        handle.truncate(0)
        handle.write(f"pid {os.getpid()}\ncommand {shlex.join(sys.orig_argv)}\n")
        handle.flush()
        self.handle = handle
        return self

    def __exit__(self, *exception):
        self.handle.truncate(0)
        self.handle.close()
        self.handle = None


# PROGRESS LINES

class Progress:
    """One line a finished job: what it was, jobs and trials done so far, and the time since the run began."""

    def __init__(self, title, names, started):
        self.title, self.names, self.started = title, names, started
        self.done = self.trials = 0
        self.offset = 0

    def after(self, offset):
        """The same count for a later map, whose job 0 is job `offset` of the names."""
        self.offset = offset
        return self

    def extend(self, names):
        """The same count for a later map of jobs not named yet, whose names join the list."""
        offset = len(self.names)
        self.names = self.names + list(names)
        return self.after(offset)

    def __call__(self, index, outcome):
        self.done += 1
        self.trials += outcome["trials"]["simulated"] + outcome["trials"]["cached"]
        print(f"{self.title}: {self.names[self.offset + index]} done; {self.done} of {len(self.names)}, "
              f"{self.trials} trials, {time.time() - self.started:.0f} s", flush=True)
