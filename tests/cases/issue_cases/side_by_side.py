#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time

import numpy

from vetch import worker
from vetch.settings import prepare, search_settings
from vetch.spec import ROOT
from vetch.testbench import trial_deck

CELL = "sky130_fd_sc_hd__dfxtp_4"
FOLDER = ROOT / "build" / "run" / "side_by_side"
RESULT = ROOT / "build" / "results" / "baseline" / "pushout" / f"{CELL}.json"
CLOCK_SLEW = DATA_SLEW = 0.5e-9
TOLERANCE = 1e-12

# Settling times of Q at the smallest and largest kit load, as tests/conftest.py has them
DRIVE = {"Q": [[0.5e-15, 0.28e-9], [0.54658e-12, 4.8e-9]]}


def last_crossing(time_points, wave, level):
    above = wave > level
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if not len(changes):
        return None
    index = changes[-1]
    start, end = wave[index], wave[index + 1]
    return float(time_points[index] + (level - start) / (end - start) * (time_points[index + 1] - time_points[index]))


# RUN FOLDER
shutil.rmtree(FOLDER, ignore_errors=True)
FOLDER.mkdir(parents=True)
if shutil.which("ngspice") is None:
    sys.exit("ngspice is not on PATH")
banner = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True).stdout
batch_version = re.search(r"ngspice-\S+", banner)[0]

# SESSION
run = prepare(CELL, "baseline", "pushout")
started = time.perf_counter()
worker.setup(dict(run["job"], run_folder=str(FOLDER / "in_process"), cache_folder=str(FOLDER / "cache")))
load_time = time.perf_counter() - started
if worker.FAILURE:
    sys.exit(f"worker did not start: {worker.FAILURE}")
bench = worker.WORKER

drive, drive_source = DRIVE, "tests/conftest.py DRIVE"
if RESULT.exists():
    drive, drive_source = json.loads(RESULT.read_text())["drive"]["settle"], str(RESULT.relative_to(ROOT))
bench.use(drive)
percent = float(run["spec"]["criteria"]["pushout"]["percent"])

# Every trial the search asks for, with its waves and its time inside the session
trials, waves, trial_times = [], [], []
simulate = bench.run


def recorded(trial, tstep=None):
    trials.append((trial.parameters, bench.tran(trial.stop, tstep)))
    begun = time.perf_counter()
    found = simulate(trial, tstep)
    trial_times.append(time.perf_counter() - begun)
    waves.append(found)
    return found


bench.run = recorded

# IN-PROCESS SEARCH
started = time.perf_counter()
point = worker._constraint_search(bench, "D", "setup", True, CLOCK_SLEW, DATA_SLEW, None, None, run["criterion"],
                                  search_settings(run["spec"]))
search_time = time.perf_counter() - started
if bench.cached or bench.simulated != len(trials):
    sys.exit(f"{bench.cached} trials came from the cache and {bench.simulated} were simulated, "
             f"of {len(trials)} recorded")

# BATCH DECKS
level = bench.vdd / 2
measure = f"meas tran tq when v(q)={level:.6g} cross=LAST"
settings = "".join(f"{setting}\n" for setting in worker.SESSION_SETTINGS)
folders = []
for number, (parameters, tran) in enumerate(trials, 1):
    folder = FOLDER / "batch" / f"trial-{number}"
    folder.mkdir(parents=True)
    shutil.copy(bench.folder / "cell.sp", folder / "cell.sp")
    (folder / ".spiceinit").write_text(settings)
    deck = trial_deck(bench.deck, parameters, tran, bench.vectors, [measure], name=f"trial-{number}")
    (folder / f"trial-{number}.sp").write_text(deck)
    folders.append(folder)

# BATCH RUNS
environment = dict(os.environ, OMP_NUM_THREADS="1")
results = []
started = time.perf_counter()
for number, folder in enumerate(folders, 1):
    results.append(subprocess.run(["ngspice", "-b", f"trial-{number}.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=600))
batch_time = time.perf_counter() - started

# BATCH CHECKS
failures, crossings = [], []
for number, (folder, result, found) in enumerate(zip(folders, results, waves), 1):
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        failures.append(f"trial {number}: ngspice -b exited {result.returncode}; see {folder / 'ngspice.log'}")
        continue
    if not (folder / f"trial-{number}.raw").exists():
        failures.append(f"trial {number}: ngspice -b wrote no trial-{number}.raw; see {folder / 'ngspice.log'}")
        continue

    # Q's last crossing of VDD/2, from both runs
    in_process = last_crossing(found["time"], found["v(q)"], level)
    match = re.search(r"^tq\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)
    if in_process is None or match is None:
        failures.append(f"trial {number}: no last crossing of Q at {level:.6g} V in "
                        f"{'the in-process waves' if in_process is None else 'the ngspice -b output'}")
        continue
    batch = float(match[1])
    crossings.append((number, in_process, batch))
    if abs(batch - in_process) > TOLERANCE:
        failures.append(f"trial {number}: Q crosses {level:.6g} V at {batch * 1e9:.6f} ns in the batch run and "
                        f"{in_process * 1e9:.6f} ns in process")

# REPORT
affinity = sorted(os.sched_getaffinity(0))
print(f"cell {CELL}, D setup rise, clock slew {CLOCK_SLEW * 1e9:g} ns, data slew {DATA_SLEW * 1e9:g} ns, "
      f"pushout {percent:g}%, unseeded search")
print(f"drive from {drive_source}")
print(f"ngspice in process {bench.version}, batch {batch_version}")
if len(affinity) == 1:
    print(f"pinned to CPU {affinity[0]}")
else:
    print(f"not pinned: CPUs {','.join(map(str, affinity))}")
print(f"setup value {point['value'] * 1e9:.4f} ns")
print(f"trials in the search: {len(trials)}")
print(f"in-process wall time of the search: {search_time:.3f} s")
print(f"in-process time inside bench.run: {sum(trial_times):.3f} s")
print(f"session load time: {load_time:.3f} s")
print(f"batch wall time: {batch_time:.3f} s")
print(f"batch time per trial: {batch_time / len(trials):.3f} s")
print(f"ratio batch / in-process: {batch_time / search_time:.2f}")
print(f"ratio batch / (in-process + session load): {batch_time / (search_time + load_time):.2f}")
if crossings:
    number, in_process, batch = crossings[-1]
    largest = max(abs(entry[2] - entry[1]) for entry in crossings)
    print(f"Q's last crossing of {level:.6g} V compared in {len(crossings)} of {len(trials)} trials, largest "
          f"difference {largest * 1e12:.4f} ps; trial {number}: in process {in_process * 1e9:.6f} ns, "
          f"batch {batch * 1e9:.6f} ns")
if failures:
    sys.exit("\n".join(failures))
