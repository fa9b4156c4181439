import pytest

from vetch.spec import bench, cell_description
from vetch.stimulus import StimulusError, Waveform, check_increasing, ramp_length
from vetch.testbench import POINTS, Drive, FlipFlopLayout, parameter_name

from conftest import DRIVE

THRESHOLDS = {
    "input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
    "slew_lower_rise": 20.0, "slew_lower_fall": 20.0, "slew_upper_rise": 80.0, "slew_upper_fall": 80.0,
    "slew_derate": 1.0,
}
VDD = 1.6
FAST = 0.01e-9 / 0.6


def layout(corner="ss"):
    spec = bench()
    return FlipFlopLayout(cell_description("sky130_fd_sc_hd__dfxtp_4"), spec["corners"][corner], spec, THRESHOLDS,
                          Drive(DRIVE))


def pin_points(parameters, pin):
    points = [(0.0, parameters[parameter_name(pin, "v", 0)])]
    for index in range(1, POINTS):
        points.append((parameters[parameter_name(pin, "t", index)], parameters[parameter_name(pin, "v", index)]))
    return points


def assert_increasing(points):
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), times


# RAMPS

def test_ramp_length_at_20_80():
    assert ramp_length(0.1e-9, 20.0, 80.0, 1.0) == pytest.approx(0.1e-9 / 0.6, rel=1e-12)
    assert ramp_length(0.1e-9) == pytest.approx(0.1e-9 / 0.6, rel=1e-12)


def test_ramp_length_other_thresholds_and_derate():
    assert ramp_length(0.1e-9, 10.0, 90.0, 1.0) == pytest.approx(0.1e-9 / 0.8, rel=1e-12)
    assert ramp_length(0.1e-9, 20.0, 80.0, 0.5) == pytest.approx(0.05e-9 / 0.6, rel=1e-12)


def test_ss_data_ramp_lasts_8_33_ns():
    assert layout().length(5e-9) == pytest.approx(8.3333333e-9, rel=1e-7)


# EDGES

def test_edges_alternate_levels():
    wave = Waveform("D", 0.0, VDD)
    end = wave.edge(1e-9, 0.2e-9, "trial")
    assert end == pytest.approx(1.1e-9)
    wave.edge(2e-9, 0.2e-9, "trial")
    expected = [(0.0, 0.0), (0.9e-9, 0.0), (1.1e-9, VDD), (1.9e-9, VDD), (2.1e-9, 0.0)]
    assert [level for _, level in wave.points] == [level for _, level in expected]
    assert [time for time, _ in wave.points] == pytest.approx([time for time, _ in expected], abs=1e-21)


def test_edge_starting_before_the_previous_point_ends_is_rejected():
    wave = Waveform("D", VDD, VDD)
    arrival_end = wave.edge(0.5e-9, FAST, "hold trial")
    data_span = ramp_length(5e-9)
    with pytest.raises(StimulusError, match=r"^hold trial: D edge at .* overlaps the point at 0\.5083 ns"):
        wave.edge(arrival_end + data_span / 2 - 1e-12, data_span, "hold trial")
    assert len(wave.points) == 3
    wave.edge(arrival_end + data_span / 2 + 1e-12, data_span, "hold trial")
    assert_increasing(wave.points)


def test_hold_return_ramp_before_arrival_ends_is_rejected_before_simulation():
    # 5 ns data slew at ss lasts 8.33 ns, so a return at -1.494 ns from a clock edge placed
    # for the fast ramps alone would start long before the data has arrived
    wave = Waveform("D", VDD, VDD)
    wave.edge(0.5e-9, FAST, "hold trial")
    clock_edge = 0.5e-9 + FAST / 2 + 1.0e-9
    with pytest.raises(StimulusError, match="D edge"):
        wave.edge(clock_edge - 1.494e-9, ramp_length(5e-9), "hold trial")


def test_edge_at_time_zero_is_rejected():
    with pytest.raises(StimulusError, match="CLK edge"):
        Waveform("CLK", 0.0, VDD).edge(0.05e-9, 0.1e-9, "trial")


def test_edge_of_no_length_is_rejected():
    with pytest.raises(StimulusError, match="D edge"):
        Waveform("D", 0.0, VDD).edge(1e-9, 0.0, "trial")


# PADDING

def test_padded_gives_exactly_the_count():
    wave = Waveform("D", 0.0, VDD)
    wave.edge(1e-9, 0.2e-9, "trial")
    points = wave.padded(POINTS, 5e-9)
    assert len(points) == POINTS
    assert points[:3] == wave.points
    assert_increasing(points)
    assert all(time > 5e-9 and level == VDD for time, level in points[3:])


def test_padded_after_a_stop_before_the_last_point():
    wave = Waveform("D", 0.0, VDD)
    wave.edge(1e-9, 0.2e-9, "trial")
    points = wave.padded(POINTS, 0.5e-9)
    assert len(points) == POINTS
    assert_increasing(points)


def test_padded_full_waveform_is_unchanged():
    wave = Waveform("CLK", 0.0, VDD)
    for index in range(6):
        wave.edge((index + 1) * 1e-9, 0.1e-9, "trial")
    assert wave.padded(POINTS, 10e-9) == wave.points


def test_padded_too_many_points():
    wave = Waveform("CLK", 0.0, VDD)
    for index in range(7):
        wave.edge((index + 1) * 1e-9, 0.1e-9, "trial")
    with pytest.raises(StimulusError, match="CLK: 15 points, the testbench has 13"):
        wave.padded(POINTS, 10e-9)


def test_check_increasing_names_the_pin():
    with pytest.raises(StimulusError, match="D: PWL time"):
        check_increasing([(0.0, 0.0), (1e-9, 0.0), (1e-9, 1.6)], "D")


# LAYOUT AT SS SLEWS

@pytest.mark.parametrize("data_rising", [True, False])
@pytest.mark.parametrize("clock_slew", [0.01e-9, 1.5e-9, 5e-9])
def test_hold_trial_at_ss_slews_is_ordered(data_rising, clock_slew):
    offset = -1.494e-9
    trial = layout().constraint("D", "hold", data_rising, clock_slew, 5e-9, offset, 3e-9)
    clock, data = pin_points(trial.parameters, "CLK"), pin_points(trial.parameters, "D")
    assert_increasing(clock)
    assert_increasing(data)

    # the return ramp starts after the arrival ramp ends
    assert data[3][0] > data[2][0]
    assert data[3][0] - data[2][0] >= 0.05e-9 - 1e-18

    # data returns `offset` after the measured clock edge, both at 50%
    clock_middle = (clock[5][0] + clock[6][0]) / 2
    data_middle = (data[3][0] + data[4][0]) / 2
    assert data_middle - clock_middle == pytest.approx(offset, abs=1e-18)
    assert data[4][1] == (VDD if data_rising else 0.0)
    assert trial.stop == pytest.approx(clock_middle + 3e-9, abs=1e-18)


@pytest.mark.parametrize("data_rising", [True, False])
@pytest.mark.parametrize("offset", [-1.494e-9, 0.0, 3e-9])
def test_setup_trial_at_ss_slews_is_ordered(data_rising, offset):
    trial = layout().constraint("D", "setup", data_rising, 1.5e-9, 5e-9, offset, 3e-9)
    clock, data = pin_points(trial.parameters, "CLK"), pin_points(trial.parameters, "D")
    assert_increasing(clock)
    assert_increasing(data)
    clock_middle = (clock[5][0] + clock[6][0]) / 2
    data_middle = (data[1][0] + data[2][0]) / 2
    assert clock_middle - data_middle == pytest.approx(offset, abs=1e-18)


def test_delay_trial_is_ordered_at_the_largest_slew():
    trial = layout("tt").delay("D", 1.5e-9, 0.54658e-12)
    for pin in ("CLK", "D"):
        assert_increasing(pin_points(trial.parameters, pin))
    assert trial.parameters["cload_q"] == 0.54658e-12


@pytest.mark.parametrize("slew, low, high, message", [
    (-1e-11, 20.0, 80.0, "slew -1e-11 s is not positive"),
    (0.0, 20.0, 80.0, "slew 0.0 s is not positive"),
    (1e-11, 80.0, 20.0, r"wrong order or out of range \(lower 80%, upper 20%\)"),
    (1e-11, 50.0, 50.0, r"wrong order or out of range \(lower 50%, upper 50%\)"),
])
def test_ramp_of_a_bad_slew_or_threshold_order_is_named(slew, low, high, message):
    with pytest.raises(StimulusError, match=message):
        ramp_length(slew, low, high)
