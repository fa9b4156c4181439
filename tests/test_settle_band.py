import numpy
import pytest

from vetch.settings import thresholds_of
from vetch.kit import liberty_path
from vetch.liberty.reader import read_header
from vetch.worker import Worker

VDD = 1.8


def bench_worker(band):
    worker = object.__new__(Worker)
    worker.vdd = VDD
    worker.description = {"clock": "CLK"}
    worker.thresholds = thresholds_of(read_header(liberty_path("tt")))
    worker.settle_band = band
    return worker


def clock_event(worker, waves, event, span):
    """Delay and slew of a bare (output, rising, reference, end) event timed from the rising clock."""
    return worker.edge_timing(waves, worker.event_of(event, span), "case")


def waves(final_fraction):
    """Clock ramps at 0.5 ns, Q ramps from 0 at 0.6 ns to its final level at 0.8 ns and stays."""
    time = numpy.linspace(0, 2e-9, 2001)
    clock = numpy.clip((time - 0.5e-9) / 0.1e-9, 0, 1) * VDD
    q = numpy.clip((time - 0.6e-9) / 0.2e-9, 0, 1) * VDD * final_fraction
    return {"time": time, "v(clk)": clock, "v(q)": q}


@pytest.mark.parametrize("band, final_fraction, settles", [
    (0.1, 0.899, False), (0.1, 0.901, True),
    (0.2, 0.799, False), (0.2, 0.85, True),
])
def test_output_settles_within_the_spec_band(band, final_fraction, settles):
    found = clock_event(bench_worker(band), waves(final_fraction), ("Q", True, 0.55e-9, 2e-9), 0.1e-9)
    assert (found is not None) == settles
    if settles:
        delay, _ = found
        # clock at 50% is 0.55 ns; Q crosses 0.9 V at 0.6 ns + 0.2 ns * 0.5 / final_fraction
        assert delay == pytest.approx(0.05e-9 + 0.2e-9 * 0.5 / final_fraction, abs=2e-12)
