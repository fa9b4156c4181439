import sys

import numpy as np

VDD = 1.8
CLOCK_EDGE = 1e-9
CLOCK_FALL_START = 3e-9 - 0.05e-9 / 0.6 / 2


def crossing(time, wave, level, rising, after):
    sign = 1 if rising else -1
    above = sign * (wave - level) > 0
    for index in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        if time[index] > after:
            fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def judge(path, hold):
    data = np.loadtxt(path)
    time, gclk, enable = data[:, 0], data[:, 5], data[:, 7]
    high = time < CLOCK_FALL_START
    rise = crossing(time, gclk, VDD / 2, True, CLOCK_EDGE - 0.1e-9)
    fall = crossing(time, gclk, VDD / 2, False, rise) if rise is not None else None
    peak = gclk[high & (time > CLOCK_EDGE)].max()
    top = crossing(time, gclk, 0.9 * VDD, True, CLOCK_EDGE - 0.1e-9)
    stays = top is not None and bool(np.all(gclk[high & (time > top)] >= 0.9 * VDD))
    if rise is None:
        kind = "no pulse" if peak < 0.1 * VDD else "runt"
    elif fall is not None and fall < CLOCK_FALL_START:
        kind = "chopped"
    elif stays:
        kind = "full"
    else:
        kind = "sagging"
    delay = (rise - CLOCK_EDGE) * 1e12 if rise is not None else float("nan")
    width = ((fall if fall is not None and fall < CLOCK_FALL_START else CLOCK_FALL_START) - rise) * 1e12 if rise is not None else 0.0
    latched = np.interp(2.9e-9, time, enable)
    return kind, delay, peak, width, latched


# HOLD SWEEP
start, step = float(sys.argv[1]), float(sys.argv[2])
for index in range(int(sys.argv[3])):
    hold = (start + index * step) * 1e12
    kind, delay, peak, width, latched = judge(f"sweep_{index}.txt", hold)
    print(f"{hold:8.1f} {kind:9s} delay {delay:7.2f} ps  peak {peak:5.3f} V  width {width:8.1f} ps  enable {latched:5.3f} V")
