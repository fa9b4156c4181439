#!/usr/bin/env python3
import argparse
import json
import shutil
import sys
from pathlib import Path

import numpy

from vetch import worker
from vetch.settings import prepare
from vetch.spec import ROOT

FOLDER = ROOT / "build" / "run" / "criterion_waveform"


def crossings(time, wave, level):
    """Interpolated times at which the wave passes `level`, with +1 for a rising and -1 for a falling pass."""
    above = wave >= level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), numpy.where(above[index + 1], 1, -1)


def point_of(result, group, name, clock_slew, data_slew, where):
    arc = next((arc for arc in result["arcs"] if arc["group"] == group), None)
    if arc is None or name not in arc["tables"]:
        sys.exit(f"{where}: no table {group} {name}")
    table = arc["tables"][name]
    rows = [i for i, slew in enumerate(table["index_1"]) if abs(slew - clock_slew) <= 1e-6 * clock_slew]
    columns = [j for j, slew in enumerate(table["index_2"]) if abs(slew - data_slew) <= 1e-6 * data_slew]
    if len(rows) != 1 or len(columns) != 1:
        sys.exit(f"{where}: clock slew {clock_slew * 1e9:g} ns, data slew {data_slew * 1e9:g} ns is not an index "
                 f"point of {group} {name}")
    i, j = rows[0], columns[0]
    return table["values"][i][j], arc["references"][name][i][j]["Q"], arc["windows"][name][i][j]


def measure(waves, trial, span, vdd, band):
    """Clock and Q crossings of one trial, or the reason they cannot be taken."""
    time, q = waves["time"], waves["v(q)"]
    _, rising, edge, stop = next(event for event in trial.events if event[0] == "Q")
    times, senses = crossings(time, waves["v(clk)"], vdd / 2)
    clock = times[(senses > 0) & (times > edge - span / 2 - 1e-12)]
    if not len(clock):
        raise ValueError("no rising clock crossing at the measured edge")
    clock = clock[0]
    found = {"clock": clock, "end": stop - clock, "q": None, "settle": None}

    # Q's last swing, taken only when Q ends on the new side of VDD/2
    new = vdd if rising else 0.0
    final = float(numpy.interp(stop, time, q))
    found["on_rail"] = abs(final - new) <= band * vdd
    times, senses = crossings(time, q, vdd / 2)
    times = times[times > clock - span / 2]
    if (final > vdd / 2) == rising:
        if not len(times):
            raise ValueError("Q ends past VDD/2 but never crosses it after the clock edge")
        found["q"] = times[-1]

    # Settling into the band of the new rail
    if found["on_rail"]:
        after = numpy.nonzero(time > clock - span / 2)[0]
        outside = after[numpy.abs(q[after] - new) > band * vdd]
        if not len(outside):
            raise ValueError("Q sits on its new rail before the clock edge")
        k = outside[-1]
        level = new - band * vdd if rising else band * vdd
        found["settle"] = time[k] + (level - q[k]) * (time[k + 1] - time[k]) / (q[k + 1] - q[k]) - clock
    return found


def picoseconds(value):
    return "none" if value is None else f"{value * 1e12:.1f}"


parser = argparse.ArgumentParser(description="Waveform of Q at the pushout and pass_fail setup of one point")
parser.add_argument("--pushout", type=Path, required=True)
parser.add_argument("--pass-fail", type=Path, required=True)
parser.add_argument("--table", default="D:setup_rising rise_constraint")
parser.add_argument("--clock-slew", type=float, default=0.5, help="ns")
parser.add_argument("--data-slew", type=float, default=0.5, help="ns")
parser.error = lambda message: sys.exit(f"{parser.prog}: {message}")  # exit 1, as for any other missing input
arguments = parser.parse_args()
clock_slew, data_slew = arguments.clock_slew * 1e-9, arguments.data_slew * 1e-9

# RESULT FILES
try:
    group, name = arguments.table.split()
    pin, timing = group.split(":")
    kind = timing.split("_")[0]
    if kind not in ("setup", "hold") or name not in ("rise_constraint", "fall_constraint"):
        raise ValueError
except ValueError:
    sys.exit(f"--table {arguments.table!r} is not a constraint group and table such as 'D:setup_rising rise_constraint'")
results, points = {}, {}
for criterion, path in (("pushout", arguments.pushout), ("pass_fail", arguments.pass_fail)):
    try:
        result = json.loads(path.read_text())
        if result["criterion"]["name"] != criterion:
            sys.exit(f"{path}: criterion {result['criterion']['name']}, not {criterion}")
        points[criterion] = point_of(result, group, name, clock_slew, data_slew, path)
        results[criterion] = {"config": result["config"]["name"], "cell": result["cell"],
                              "fingerprint": result["fingerprint"][:8], "drive": result["drive"]["settle"],
                              "band": result["criterion"]["settle_fraction"]}
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        sys.exit(f"{path}: cannot be read ({type(error).__name__}: {error})")
pushout, pass_fail = results["pushout"], results["pass_fail"]
if (pushout["cell"], pushout["config"]) != (pass_fail["cell"], pass_fail["config"]):
    sys.exit(f"the files hold {pushout['cell']} {pushout['config']} and {pass_fail['cell']} {pass_fail['config']}")
(pushout_value, _, _), (pass_value, reference, window) = points["pushout"], points["pass_fail"]
band = pass_fail["band"]

# WORKER
shutil.rmtree(FOLDER, ignore_errors=True)
try:
    run = prepare(pass_fail["cell"], pass_fail["config"], "pass_fail")
except Exception as error:
    sys.exit(f"cannot prepare the run: {type(error).__name__}: {error}")
worker.setup(dict(run["job"], run_folder=str(FOLDER), cache_folder=str(FOLDER / "cache")))
if worker.FAILURE:
    sys.exit(f"worker did not start: {worker.FAILURE}")
bench = worker.WORKER
bench.use(pass_fail["drive"])
layout = bench.layout
span = layout.length(clock_slew)

# TRIALS
relaxed = layout.relaxed_offset(kind, clock_slew, data_slew, layout.relaxed_window(clock_slew))
offsets = [("relaxed", relaxed), ("pushout", pushout_value), ("pass_fail", pass_value),
           ("pass_fail - 1 ps", pass_value - 1e-12)]
rows = []
for label, offset in offsets:
    trial = layout.constraint(pin, kind, name.startswith("rise"), clock_slew, data_slew, offset, window)
    try:
        rows.append((label, offset, measure(bench.run(trial), trial, span, bench.vdd, band)))
    except Exception as error:
        sys.exit(f"{label} trial at offset {offset * 1e12:.1f} ps: {type(error).__name__}: {error}")
base = rows[0][2]
if base["q"] is None or not base["on_rail"]:
    sys.exit("the relaxed trial does not settle on the new rail, so there is no reference clock-to-Q")
base_delay = base["q"] - base["clock"]

# REPORT
print(f"{pass_fail['cell']} {pass_fail['config']}, pushout {pushout['fingerprint']}, "
      f"pass_fail {pass_fail['fingerprint']}; {group} {name} at clock slew {clock_slew * 1e9:g} ns, "
      f"data slew {data_slew * 1e9:g} ns: pushout {pushout_value * 1e12:.1f} ps, pass_fail {pass_value * 1e12:.1f} ps, "
      f"window {window * 1e12:.1f} ps from a reference clock-to-Q of {reference * 1e12:.1f} ps")
columns = ("trial", "offset", "clock 50%", "Q 50%", "clock-to-Q", "pushout %", "settled", "window end", "on rail")
print(f"{columns[0]:<17}" + "".join(f"{column:>11}" for column in columns[1:]))
for label, offset, found in rows:
    delay = None if found["q"] is None else found["q"] - found["clock"]
    growth = "none" if delay is None else f"{100 * (delay - base_delay) / base_delay:+.1f}"
    cells = (picoseconds(offset), picoseconds(found["clock"]), picoseconds(found["q"]), picoseconds(delay), growth,
             picoseconds(found["settle"]), picoseconds(found["end"]), "yes" if found["on_rail"] else "no")
    print(f"{label:<17}" + "".join(f"{cell:>11}" for cell in cells))
print(f"Times are in ps. Settled and window end are counted from the clock edge, settled when Q stays within "
      f"{100 * band:g}% of VDD of its new rail. None means Q has no such crossing before the window end.")
