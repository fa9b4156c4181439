import json
import os
import subprocess

import liberty.parser
import pytest

from test_ngspice import run_python
from vetch.spec import ROOT, bench

CELL = "sky130_fd_sc_hd__dlxtn_1"
LIBRARY = ROOT / "liberty" / "vetch_tt.lib"

# Hold of the C-only dlxtn_1 at tt searched with a deck of its own, apart from the latch layout. D holds the
# opposite value, takes the captured value with a 0.01 ns edge 1 ns before the first measured ramp, and leaves
# it at the table's data slew the trial offset after the 50% point of the closing GATE_N rise. A trial passes
# when Q keeps within 10% of VDD of the captured value from the first measured ramp until 2 ns after the last.
# The rows are searched in one session, each to 0.1 ps.
SEARCH = """
import json, os, sys
import numpy
from vetch.ngspice import Session

netlist, rows = sys.argv[1], json.loads(sys.argv[2])
models = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
vdd, fast, write_at, relaxed, after = 1.8, 0.01e-9 / 0.6, 0.05e-9, 1e-9, 2e-9

deck = f'''* dlxtn_1 hold from a just-written latch
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options method=gear reltol=1e-3
.param captured=0 opposite=1.8 close=2n moved=3n cspan=0.1n dspan=0.1n
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vgate gate_n 0 pwl(0 0 {{close-cspan/2}} 0 {{close+cspan/2}} {vdd})
vd d 0 pwl(0 {{opposite}} {write_at} {{opposite}} {write_at + fast} {{captured}} {{moved-dspan/2}} {{captured}} {{moved+dspan/2}} {{opposite}})
xdut d gate_n vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtn_1
cq q 0 5f
.end
'''
session = Session()
for command in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
    session.checked(command)
session.load(deck)


def holds(offset, rising, clock_slew, data_slew):
    captured = 0.0 if rising else vdd
    cspan, dspan = clock_slew / 0.6, data_slew / 0.6
    begin = write_at + fast + relaxed
    close = max(begin + cspan / 2, begin + dspan / 2 - offset)
    moved = close + offset
    stop = max(close + cspan / 2, moved + dspan / 2) + after
    values = {"captured": captured, "opposite": vdd - captured, "close": close, "moved": moved,
              "cspan": cspan, "dspan": dspan}
    for name, value in values.items():
        session.checked(f"alterparam {name}={value:.12e}")
    session.checked("reset")
    session.checked(f"tran 5e-12 {stop:.12e} 0 5e-12")
    time, q = session.vector("time"), session.vector("q")
    session.checked("destroy all")
    if time[-1] < stop * (1 - 1e-9):
        raise SystemExit(f"run ended at {time[-1]:.4e} s before {stop:.4e} s")
    start = min(close - cspan / 2, moved - dspan / 2)
    seen = numpy.concatenate(([numpy.interp(start, time, q)], q[time > start]))
    return bool(numpy.all(numpy.abs(seen - captured) <= 0.1 * vdd))


found = []
for rising, clock_slew, data_slew in rows:
    passing, failing = 0.5e-9, -0.5e-9
    if not holds(passing, rising, clock_slew, data_slew) or holds(failing, rising, clock_slew, data_slew):
        raise SystemExit(f"bracket not confirmed at {rows}")
    while passing - failing > 0.1e-12:
        middle = (passing + failing) / 2
        if holds(middle, rising, clock_slew, data_slew):
            passing = middle
        else:
            failing = middle
    found.append(passing)
print(json.dumps(found))
"""

ROWS = [  # data rising, clock slew, data slew (s)
    pytest.param((True, 0.01e-9, 0.01e-9), id="rise-0.01-0.01"),
    pytest.param((True, 1.5e-9, 1.5e-9), id="rise-1.5-1.5"),
    pytest.param((True, 1.225e-9, 1.225e-9), id="rise-1.225-1.225"),
    pytest.param((False, 0.01e-9, 0.01e-9), id="fall-0.01-0.01"),
    pytest.param((False, 0.0364e-9, 0.0505e-9), id="fall-0.0364-0.0505"),
    pytest.param((False, 0.05e-9, 0.01e-9), id="fall-0.05-0.01"),
]
POINTS = [row.values[0] for row in ROWS]


def plain(value):
    return getattr(value, "value", value)


def between(index, value):
    """The interval of the index that holds the value, and the fraction of the way into it."""
    assert index[0] <= value <= index[-1], f"{value} lies outside the index {index}"
    lower = max(number for number in range(len(index) - 1) if index[number] <= value)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def committed_hold(rising, clock_slew, data_slew):
    """The committed hold_rising table of D, bilinear between its index points (ns), in seconds."""
    library = liberty.parser.parse_liberty(LIBRARY.read_text())
    [cell] = [cell for cell in library.get_groups("cell") if plain(cell.args[0]) == CELL]
    [pin] = [pin for pin in cell.get_groups("pin") if plain(pin.args[0]) == "D"]
    [timing] = [timing for timing in pin.get_groups("timing") if plain(timing["timing_type"]) == "hold_rising"]
    [table] = timing.get_groups("rise_constraint" if rising else "fall_constraint")
    clock_index = [float(value) for value in plain(table["index_1"][0]).split(",")]
    data_index = [float(value) for value in plain(table["index_2"][0]).split(",")]
    values = [[float(value) * 1e-9 for value in plain(row).split(",")] for row in table["values"]]
    return bilinear(clock_index, data_index, values, round(clock_slew * 1e9, 9), round(data_slew * 1e9, 9))


def bilinear(index_1, index_2, values, first, second):
    """The table between its index points, `first` on index_1 (rows) and `second` on index_2 (columns)."""
    row, across = between(index_1, first)
    column, down = between(index_2, second)
    low = values[row][column] + down * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + down * (values[row + 1][column + 1] - values[row + 1][column])
    return low + across * (high - low)


# The lookup on a 3x3 table whose corners all differ, against values worked out by hand
TABLE = ([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], [[1.0, 3.0, 11.0], [2.0, 7.0, 13.0], [4.0, 6.0, 29.0]])


@pytest.mark.parametrize("first, second, expected", [
    (0.0, 0.0, 1.0),
    (3.0, 6.0, 29.0),
    (0.5, 1.0, 3.25),     # first interval of both axes: rows 2 and 5, halfway
    (2.0, 4.0, 13.75),    # last interval of both axes: rows 10 and 17.5, halfway
    (2.0, 1.0, 4.75),     # last interval of index_1, first of index_2: rows 4.5 and 5
    (0.5, 4.0, 8.5),      # first interval of index_1, last of index_2
])
def test_bilinear_lookup_off_the_grid_in_both_axes(first, second, expected):
    assert bilinear(*TABLE, first, second) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(3.5, 1.0), (1.0, -0.1)])
def test_bilinear_lookup_outside_the_index_fails(first, second):
    with pytest.raises(AssertionError, match="outside the index"):
        bilinear(*TABLE, first, second)


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("written_hold")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    extraction = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(ROOT / "vetch" / "extract_c.tcl")],
                                cwd=folder, env=dict(os.environ, CELL=CELL), capture_output=True, text=True,
                                timeout=300)
    assert extraction.returncode == 0, extraction.stdout[-2000:] + extraction.stderr[-2000:]
    netlist = folder / "build" / "extracted" / f"{CELL}.spice"
    output = run_python(SEARCH, netlist, json.dumps(POINTS))
    return dict(zip(POINTS, json.loads(output.strip().splitlines()[-1])))


@pytest.mark.flow
@pytest.mark.parametrize("row", ROWS)
def test_committed_latch_hold_holds_after_a_write(searched, row):
    bound = bench()["gates"]["points_constraint_ps"] * 1e-12
    assert abs(committed_hold(*row) - searched[row]) <= bound, (committed_hold(*row), searched[row])
