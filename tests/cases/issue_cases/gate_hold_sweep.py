import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from vetch import kit, measure

VDD = 1.8


def crossing(time, wave, level, rising, after):
    try:
        return measure.crossing(time, wave, level, rising, after)
    except measure.MeasureError:
        return None


def judge(path, clock_edge, clock_fall_start):
    data = np.loadtxt(path)
    time, gclk, enable, hold = data[:, 0], data[:, 5], data[:, 7], data[0, 9]
    high = (time > clock_edge) & (time < clock_fall_start)
    peak = gclk[high].max()
    rise = crossing(time, gclk, VDD / 2, True, clock_edge - 0.1e-9)
    fall = crossing(time, gclk, VDD / 2, False, rise) if rise is not None else None
    top = crossing(time, gclk, 0.9 * VDD, True, clock_edge - 0.1e-9)
    if rise is None:
        kind = "no pulse" if peak < 0.1 * VDD else "runt"
    elif fall is not None and fall < clock_fall_start:
        kind = "chopped"
    elif top is not None and np.all(gclk[high & (time > top)] >= 0.9 * VDD):
        kind = "full"
    else:
        kind = "sagging"
    delay = (rise - clock_edge) * 1e12 if rise is not None else float("nan")
    latched = np.interp(clock_fall_start - 0.1e-9, time, enable)
    return hold * 1e12, kind, delay, peak, latched


# RUN FOLDER
if len(sys.argv) != 6:
    sys.exit("usage: gate_hold_sweep.py DECK FOLDER CLOCK_EDGE_S CLOCK_FALL_S CLOCK_SLEW_S")
deck, folder = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
clock_edge, clock_fall, clock_slew = (float(value) for value in sys.argv[3:6])
folder.mkdir(parents=True, exist_ok=True)
for old in folder.glob("sweep_*.txt"):
    old.unlink()
(folder / "dlclkp_2.spice").write_text(kit.subckt("sky130_fd_sc_hd__dlclkp_2"))
(folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

# SIMULATION
run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                     env=dict(os.environ, OMP_NUM_THREADS="1"))
(folder / "ngspice.log").write_text(run.stdout + run.stderr)
complaints = [line for line in (run.stdout + run.stderr).splitlines() if "error" in line.lower() or "warning" in line.lower()]
if run.returncode or complaints:
    sys.exit(f"ngspice failed (status {run.returncode}): {complaints[:3]}")

# JUDGEMENT
clock_fall_start = clock_fall - clock_slew / 0.6 / 2
rows = sorted(judge(path, clock_edge, clock_fall_start) for path in folder.glob("sweep_*.txt"))
if not rows:
    sys.exit("no sweep files written")
for hold, kind, delay, peak, latched in rows:
    print(f"{hold:10.4f} ps  {kind:9s}  delay {delay:7.2f} ps  peak {peak:5.3f} V  enable {latched:5.3f} V")
