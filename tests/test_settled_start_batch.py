import json
import os
import re
import subprocess

import pytest

from test_ngspice import run_python

CELL = "sky130_fd_sc_hd__dfxtp_4"
SLEW, LOAD = 0.01e-9, 0.54658e-12
VDD = 1.8
RAMP = SLEW / 0.6  # rail to rail, from the 20-80% slew

# The bench's row, after drive probes at the grid's smallest and largest load as characterise() runs them
BENCH = """
import json, sys
from vetch import worker
from vetch.plan import kit_grid
from vetch.settings import prepare, probe_settings

folder, cell = sys.argv[1], sys.argv[2]
run = prepare(cell, "baseline", "pushout")
worker.setup(dict(run["job"], run_folder=folder, cache_folder=folder + "/cache"))
if worker.FAILURE is not None:
    sys.exit(f"worker did not start: {worker.FAILURE}")

grid = kit_grid(cell, "tt", "Q", "CLK", "rising_edge", spec=run["spec"])
settings = probe_settings(run["spec"])
drive = {"Q": [[load, worker.drive_probe("D", "Q", grid["index_1"][0], load, settings)["settle"]]
               for load in (grid["index_2"][0], grid["index_2"][-1])]}
row = worker.delay_row("D", "Q", float(sys.argv[3]), [float(sys.argv[4])], drive)

table = row["outputs"]["Q"]
print(json.dumps({"cell_rise": table["cell_rise"][0], "cell_fall": table["cell_fall"][0],
                  "vdd": worker.WORKER.vdd, "thresholds": worker.WORKER.thresholds, "models": run["models"],
                  "netlist": run["netlist"], "corner": run["corner"]}))
"""

# Edge middles in seconds: each measured clock edge comes 30 ns after the edge that set Q's old state,
# where Q needs under 5 ns at this load to settle within 0.2% of its rail
CLOCK_EDGES = [(1e-9, True), (2e-9, False), (31e-9, True), (46e-9, False), (61e-9, True)]
DATA_EDGES = [(3e-9, True), (48e-9, False)]
RISE_EDGE, FALL_EDGE = 31e-9, 61e-9
STOP = 71e-9


def pwl(edges):
    points = [(0.0, 0.0)]
    for middle, high in edges:
        points += [(middle - RAMP / 2, points[-1][1]), (middle + RAMP / 2, VDD if high else 0.0)]
    return "pwl(" + " ".join(f"{time:.12e} {level:g}" for time, level in points) + ")"


def batch_deck(models):
    level = VDD / 2
    return "\n".join([
        f"settled-start clock-to-Q of {CELL} at tt, {LOAD * 1e12:g} pF on Q",
        f'.lib "{models}" tt',
        '.include "cell.sp"',
        ".temp 25",
        ".options method=gear reltol=1e-3",
        "",
        "* SUPPLIES",
        f"vpwr vpwr 0 {VDD:g}",
        f"vpb vpb 0 {VDD:g}",
        "vgnd vgnd 0 0",
        "vnb vnb 0 0",
        "",
        "* CLOCK AND DATA",
        f"vclk clk 0 {pwl(CLOCK_EDGES)}",
        f"vd d 0 {pwl(DATA_EDGES)}",
        "",
        "* CELL AND LOAD",
        f"xcell clk d vgnd vnb vpb vpwr q {CELL}",
        f"cq q 0 {LOAD:.6e}",
        "",
        "* MEASURES",
        f".tran 5p {STOP:.12e} 0 5p",
        f".meas tran q_start_low find v(q) at={RISE_EDGE - RAMP / 2:.12e}",
        f".meas tran q_start_high find v(q) at={FALL_EDGE - RAMP / 2:.12e}",
        f".meas tran cell_rise trig v(clk) val={level:g} td={RISE_EDGE - RAMP:.12e} rise=1 "
        f"targ v(q) val={level:g} td={RISE_EDGE - RAMP:.12e} rise=1",
        f".meas tran cell_fall trig v(clk) val={level:g} td={FALL_EDGE - RAMP:.12e} rise=1 "
        f"targ v(q) val={level:g} td={FALL_EDGE - RAMP:.12e} fall=1",
        ".end",
    ]) + "\n"


def batch_run(folder, bench):
    folder.mkdir(parents=True)
    (folder / "cell.sp").write_text(bench["netlist"])
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "settled.sp").write_text(batch_deck(bench["models"]))
    result = subprocess.run(["ngspice", "-b", "settled.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    found = {}
    for name in ("q_start_low", "q_start_high", "cell_rise", "cell_fall"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
        assert match, f"measure {name} missing:\n{result.stdout}{result.stderr}"
        found[name] = float(match[1])
    return found


@pytest.mark.flow
def test_bench_delay_at_the_largest_load_matches_a_settled_batch_run(tmp_path):
    bench = json.loads(run_python(BENCH, tmp_path / "bench", CELL, SLEW, LOAD).strip().splitlines()[-1])

    # Same conditions on both sides
    assert bench["vdd"] == VDD
    assert (bench["corner"]["models"], bench["corner"]["temperature"]) == ("tt", 25)
    assert all(bench["thresholds"][name] == 50.0 for name in ("input_rise", "output_rise", "output_fall"))
    assert [bench["thresholds"][name] for name in ("slew_lower_rise", "slew_upper_rise", "slew_derate")] == [20.0, 80.0, 1.0]

    batch = batch_run(tmp_path / "batch", bench)
    assert batch["q_start_low"] < 0.001 * VDD
    assert batch["q_start_high"] > 0.999 * VDD

    # Plausible values
    assert 1.0e-9 < bench["cell_rise"] < 1.5e-9
    assert 0.5e-9 < bench["cell_fall"] < 0.9e-9
    assert 1.0e-9 < batch["cell_rise"] < 1.5e-9
    assert 0.5e-9 < batch["cell_fall"] < 0.9e-9

    assert abs(bench["cell_rise"] - batch["cell_rise"]) <= 1e-12
    assert abs(bench["cell_fall"] - batch["cell_fall"]) <= 1e-12
