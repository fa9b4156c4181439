import json

import numpy
import pytest

from test_ngspice import run_python
from test_settle_band import VDD, bench_worker, clock_event
from vetch import direct
from vetch.criteria import criterion, trial_passes
from vetch.spec import bench

PASS_FAIL = criterion("pass_fail", bench())
CLOCK, WINDOW_END = 0.55e-9, 1.5e-9
REFERENCE = {"Q": 0.3e-9}


# WINDOW CHECK ON A SYNTHETIC WAVEFORM

def late_waves(settled_at):
    """Clock at 0.5 ns, Q ramping up for 0.2 ns so that it enters the 10% band about its new rail at `settled_at`."""
    time = numpy.linspace(0, 2e-9, 4001)
    clock = numpy.clip((time - 0.5e-9) / 0.1e-9, 0, 1) * VDD
    start = settled_at - 0.9 * 0.2e-9
    q = numpy.clip((time - start) / 0.2e-9, 0, 1) * VDD
    return {"time": time, "v(clk)": clock, "v(q)": q}


@pytest.mark.parametrize("margin, passes", [(-2e-12, True), (2e-12, False)])
def test_window_check_around_the_window_end(margin, passes):
    waves = late_waves(WINDOW_END + margin)
    found = clock_event(bench_worker(0.1), waves, ("Q", True, CLOCK, WINDOW_END), 0.1e-9)
    delays = None if found is None else {"Q": found[0]}
    assert trial_passes(PASS_FAIL, delays, REFERENCE) is passes

    # The unseen-point gate's own measurement reads the same waveform the same way
    thresholds = bench_worker(0.1).thresholds
    own = direct.event_timing(waves, "CLK", ("Q", True, CLOCK, WINDOW_END), 0.1e-9, VDD, thresholds, 0.1)
    assert (own is not None) is passes


def test_window_check_needs_the_run_to_reach_the_window_end():
    waves = late_waves(1.0e-9)
    cut = waves["time"] <= 1.4e-9
    waves = {name: values[cut] for name, values in waves.items()}
    with pytest.raises(Exception, match="before 1.5000 ns"):
        clock_event(bench_worker(0.1), waves, ("Q", True, CLOCK, WINDOW_END), 0.1e-9)


# TRIALS IN NGSPICE

TRIALS = """
import json, sys
from vetch import worker
from vetch.settings import prepare, search_settings
from vetch.criteria import trial_passes

run = prepare("sky130_fd_sc_hd__dfxtp_4", "baseline", "pass_fail")
worker.setup(dict(run["job"], run_folder=sys.argv[1], cache_folder=sys.argv[1] + "/cache"))
bench = worker.WORKER
drive = {"Q": [[0.5e-15, 0.28e-9], [0.54658e-12, 4.8e-9]]}
bench.use(drive)
layout = bench.layout
slew = 0.1e-9
span = layout.length(slew)

relaxed = layout.relaxed_window(slew)
trial = layout.constraint("D", "setup", True, slew, slew, layout.relaxed_offset("setup", slew, slew, relaxed), relaxed)
reference = worker._event_delays(bench, trial, bench.run(trial), span)
window = run["spec"]["stimulus"]["window_factor"] * reference["Q"]
found = {"reference": reference["Q"], "window": window, "trials": {}}
for name, offset in (("early", 0.3e-9), ("late", -0.1e-9)):
    trial = layout.constraint("D", "setup", True, slew, slew, offset, window)
    waves = bench.run(trial)
    delays = worker._event_delays(bench, trial, waves, span)
    found["trials"][name] = {"passes": trial_passes(run["criterion"], delays, reference),
                             "q_end": float(waves["v(q)"][-1]), "vdd": bench.vdd}

pushout = prepare("sky130_fd_sc_hd__dfxtp_4", "baseline", "pushout")["criterion"]
search = search_settings(run["spec"])
for name, chosen in (("pass_fail", run["criterion"]), ("pushout", pushout)):
    point = worker._constraint_search(bench, "D", "setup", True, slew, slew, None, None, chosen, search)
    trial = layout.constraint("D", "setup", True, slew, slew, point["value"], point["window"])
    delay = worker._event_delays(bench, trial, bench.run(trial), span)["Q"]
    found[name] = {"value": point["value"], "delay": delay, "reference": point["reference"]["Q"]}
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def trials(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pass_fail")
    return json.loads(run_python(TRIALS, folder / "run").strip().splitlines()[-1])


@pytest.mark.flow
def test_early_data_passes_and_data_after_the_clock_edge_fails(trials):
    early, late = trials["trials"]["early"], trials["trials"]["late"]
    assert early["passes"] and early["q_end"] > 0.9 * early["vdd"]
    assert not late["passes"] and late["q_end"] < 0.1 * late["vdd"]


@pytest.mark.flow
def test_pass_fail_setup_lets_the_clock_to_q_grow_past_the_pushout_limit(trials):
    pass_fail, pushout = trials["pass_fail"], trials["pushout"]
    assert pass_fail["value"] < pushout["value"]
    assert pushout["delay"] <= 1.10 * pushout["reference"] * (1 + 1e-9)
    assert pass_fail["delay"] > 1.10 * pass_fail["reference"]
    assert pass_fail["delay"] < trials["window"]
