import numpy
import pytest

from vetch.measure import MeasureError, charge, crossing, excursion, final_edge, last_crossing, settles

VDD = 1.8
NS = 1e-9
THRESHOLDS = {
    "output_rise": 50.0, "output_fall": 50.0,
    "slew_lower_rise": 20.0, "slew_lower_fall": 20.0, "slew_upper_rise": 80.0, "slew_upper_fall": 80.0,
    "slew_derate": 1.0,
}


def wave_of(corners, times):
    """A piecewise-linear wave through (time, level) corners, sampled at `times`."""
    return numpy.interp(times, [time for time, _ in corners], [level for _, level in corners])


def samples(stop, step=0.01 * NS):
    return numpy.arange(0.0, stop + step / 2, step)


# CROSSINGS

def test_crossing_rising_on_a_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    wave = numpy.array([0.0, 0.0, 1.8, 1.8])
    # 1 ns + (0.9 - 0) / (1.8 - 0) * 1 ns
    assert crossing(time, wave, 0.9, True) == pytest.approx(1.5 * NS, rel=1e-12)
    # 1 ns + 0.36 / 1.8 * 1 ns
    assert crossing(time, wave, 0.36, True) == pytest.approx(1.2 * NS, rel=1e-12)


def test_crossing_falling_on_a_ramp():
    time = numpy.array([0.0, 2.0, 6.0]) * NS
    wave = numpy.array([1.8, 1.8, 0.0])
    # 2 ns + (1.8 - 1.44) / 1.8 * 4 ns
    assert crossing(time, wave, 1.44, False) == pytest.approx(2.8 * NS, rel=1e-12)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, wave, 1.44, True)


def test_crossing_after():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    wave = numpy.array([0.0, 1.8, 0.0, 1.8, 0.0])
    assert crossing(time, wave, 0.9, True) == pytest.approx(0.5 * NS, rel=1e-12)
    assert crossing(time, wave, 0.9, True, after=1.0 * NS) == pytest.approx(2.5 * NS, rel=1e-12)
    assert crossing(time, wave, 0.9, False, after=1.0 * NS) == pytest.approx(1.5 * NS, rel=1e-12)
    assert crossing(time, wave, 0.9, False, after=1.6 * NS) == pytest.approx(3.5 * NS, rel=1e-12)


def test_crossing_in_the_segment_holding_after_is_not_taken_early():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    wave = numpy.array([0.0, 1.8, 0.0, 1.8])
    assert crossing(time, wave, 0.9, True, after=0.6 * NS) == pytest.approx(2.5 * NS, rel=1e-12)


def test_crossing_missing_names_the_measurement():
    time = numpy.array([0.0, 1.0, 2.0]) * NS
    wave = numpy.array([0.0, 1.8, 1.8])
    with pytest.raises(MeasureError, match=r"clock edge: no rising crossing of 0\.9 V after 1\.0000 ns"):
        crossing(time, wave, 0.9, True, after=1.0 * NS, what="clock edge")


def test_last_crossing_after_a_glitch():
    time = samples(5 * NS)
    wave = wave_of([(0, 0), (1 * NS, 0), (1.2 * NS, 1.2), (1.4 * NS, 0), (3 * NS, 0), (4 * NS, 1.8)], time)
    assert crossing(time, wave, 0.9, True) == pytest.approx(1.15 * NS, rel=1e-9)
    assert last_crossing(time, wave, 0.9, True, 0.0, 5 * NS) == pytest.approx(3.5 * NS, rel=1e-9)


def test_last_crossing_without_a_crossing():
    time = samples(2 * NS)
    with pytest.raises(MeasureError, match="no falling crossing"):
        last_crossing(time, numpy.zeros_like(time), 0.9, False, 0.0, 2 * NS)
    with pytest.raises(MeasureError, match="fewer than two samples"):
        last_crossing(time, numpy.zeros_like(time), 0.9, False, 3 * NS, 4 * NS)


# SETTLING

def settling_wave(time):
    return wave_of([(0, 0), (1 * NS, 0), (1.5 * NS, 1.8)], time)


def test_settles_inside_the_band():
    time = samples(3 * NS)
    assert settles(time, settling_wave(time), 1.8, 0.18, 1 * NS, 3 * NS)


def test_does_not_settle_when_still_moving():
    time = samples(3 * NS)
    wave = wave_of([(0, 0), (1 * NS, 0), (3.5 * NS, 1.8)], time)
    assert not settles(time, wave, 1.8, 0.18, 1 * NS, 3 * NS)
    assert not settles(time, settling_wave(time), 0.0, 0.18, 1 * NS, 3 * NS)


def test_leaves_the_band_after_settling():
    time = samples(4 * NS)
    wave = wave_of([(0, 0), (1 * NS, 0), (1.5 * NS, 1.8), (2.5 * NS, 1.8), (3 * NS, 0.0)], time)
    assert not settles(time, wave, 1.8, 0.18, 1 * NS, 4 * NS)


def test_leaves_the_band_and_returns():
    time = samples(4 * NS)
    wave = wave_of([(0, 0), (1 * NS, 0), (1.5 * NS, 1.8), (2 * NS, 1.8), (2.2 * NS, 0.9), (2.4 * NS, 1.8)], time)
    assert settles(time, wave, 1.8, 0.18, 1 * NS, 4 * NS)


def test_settling_span_without_samples():
    time = samples(3 * NS)
    assert not settles(time, settling_wave(time), 1.8, 0.18, 2.001 * NS, 2.002 * NS)


def test_run_ending_before_until_raises():
    time = samples(3 * NS)
    with pytest.raises(MeasureError, match=r"run ends at 3\.0000 ns, before 3\.5000 ns"):
        settles(time, settling_wave(time), 1.8, 0.18, 1 * NS, 3.5 * NS)


# FINAL EDGE

def test_final_edge_of_a_rising_ramp():
    time = samples(4 * NS, 0.007 * NS)
    wave = wave_of([(0, 0), (1 * NS, 0), (2 * NS, 1.8)], time)
    middle, slew = final_edge(time, wave, VDD, True, 0.0, 4 * NS, THRESHOLDS, "Q rise")
    assert middle == pytest.approx(1.5 * NS, rel=1e-9)
    # 20% at 1.2 ns, 80% at 1.8 ns
    assert slew == pytest.approx(0.6 * NS, rel=1e-9)


def test_final_edge_of_a_falling_ramp_after_a_glitch():
    time = samples(6 * NS, 0.007 * NS)
    corners = [(0, 1.8), (1 * NS, 1.8), (1.2 * NS, 0.5), (1.4 * NS, 1.8), (3 * NS, 1.8), (5 * NS, 0.0)]
    wave = wave_of(corners, time)
    middle, slew = final_edge(time, wave, VDD, False, 0.0, 6 * NS, THRESHOLDS, "Q fall")
    assert middle == pytest.approx(4.0 * NS, rel=1e-9)
    # 80% at 3.4 ns, 20% at 4.6 ns
    assert slew == pytest.approx(1.2 * NS, rel=1e-9)


def test_final_edge_divides_by_the_derate():
    time = samples(4 * NS, 0.007 * NS)
    wave = wave_of([(0, 0), (1 * NS, 0), (2 * NS, 1.8)], time)
    thresholds = dict(THRESHOLDS, slew_lower_rise=10.0, slew_upper_rise=90.0, slew_derate=0.5)
    _, slew = final_edge(time, wave, VDD, True, 0.0, 4 * NS, thresholds, "Q rise")
    # 10% to 90% is 0.8 ns, reported as 0.8 / 0.5
    assert slew == pytest.approx(1.6 * NS, rel=1e-9)


def test_final_edge_with_two_thresholds_in_one_sample_interval():
    time = numpy.array([0.0, 1.0, 1.6, 2.0, 3.0]) * NS
    wave = wave_of([(0, 0), (1 * NS, 0), (2 * NS, 1.8)], time)
    middle, slew = final_edge(time, wave, VDD, True, 0.0, 3 * NS, THRESHOLDS, "Q rise")
    assert middle == pytest.approx(1.5 * NS, rel=1e-9)
    assert slew == pytest.approx(0.6 * NS, rel=1e-9)


def test_final_edge_without_the_swing_names_the_measurement():
    time = samples(4 * NS)
    wave = wave_of([(0, 0), (1 * NS, 0), (2 * NS, 1.0)], time)
    with pytest.raises(MeasureError, match="^Q rise: "):
        final_edge(time, wave, VDD, True, 0.0, 4 * NS, THRESHOLDS, "Q rise")


# CHARGE

def test_charge_of_a_constant_current():
    time = numpy.array([0.0, 0.3, 1.1, 1.7, 2.9, 4.0]) * NS
    current = numpy.full_like(time, 2e-3)
    # 2 mA over 1.0 to 3.0 ns
    assert charge(time, current, 1.0 * NS, 3.0 * NS) == pytest.approx(4e-12, rel=1e-12)


def test_charge_of_a_ramp_with_interpolated_ends():
    time = numpy.array([0.0, 1.0, 2.0, 4.0]) * NS
    current = numpy.array([0.0, 1e-3, 2e-3, 4e-3])
    # i = t * 1 mA/ns, so the charge from 0.5 to 3 ns is (3^2 - 0.5^2) / 2 pC
    assert charge(time, current, 0.5 * NS, 3.0 * NS) == pytest.approx(4.375e-12, rel=1e-12)


@pytest.mark.parametrize("start, end", [(-0.1 * NS, 2 * NS), (1 * NS, 4.1 * NS), (2 * NS, 2 * NS), (3 * NS, 2 * NS)])
def test_charge_window_outside_the_run(start, end):
    time = numpy.array([0.0, 1.0, 4.0]) * NS
    with pytest.raises(MeasureError, match="is outside the run"):
        charge(time, numpy.ones_like(time), start, end)


# EXCURSION FROM A RAIL

def test_excursion_takes_the_largest_distance_in_the_span_with_its_ends_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    wave = numpy.array([0.0, 0.0, 0.3, 0.0, 0.0])
    assert excursion(time, wave, 0.0, 0.0, 4e-9) == pytest.approx(0.3)
    assert excursion(time, wave, 0.0, 0.0, 1.5e-9) == pytest.approx(0.15)
    assert excursion(time, wave, 0.0, 2.5e-9, 4e-9) == pytest.approx(0.15)
    assert excursion(time, 1.8 - wave, 1.8, 0.0, 4e-9) == pytest.approx(0.3)


@pytest.mark.parametrize("start, end", [(0.0, 5e-9), (2e-9, 2e-9), (3e-9, 1e-9)])
def test_excursion_outside_the_run_or_of_no_span_fails(start, end):
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    with pytest.raises(MeasureError, match="is not inside the run"):
        excursion(time, numpy.zeros(5), 0.0, start, end)
