import numpy
import pytest

from hoybq.simulation import measure
from hoybq.simulation.measure import MeasureError


def single_pole(dc_db=80.0, pole=10.0, second=None):
    frequency = numpy.logspace(-1, 8, 400)
    gain = 10 ** (dc_db / 20) / (1 + 1j * frequency / pole)
    if second:
        gain = gain / (1 + 1j * frequency / second)
    return frequency, 20 * numpy.log10(abs(gain)), numpy.degrees(numpy.unwrap(numpy.angle(gain)))


# gain and stability
def test_low_frequency_gain_takes_lowest_frequency_in_either_order():
    assert measure.low_frequency_gain([0.1, 1.0, 10.0], [80.0, 79.0, 60.0]) == 80.0
    assert measure.low_frequency_gain([10.0, 1.0, 0.1], [60.0, 79.0, 80.0]) == 80.0


def test_unity_gain_of_single_pole_matches_gain_bandwidth():
    frequency, gain, phase = single_pole(80.0, 10.0)
    ugf, margin = measure.unity_gain(frequency, gain, phase)
    assert ugf == pytest.approx(1e5, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_second_pole_at_ugf_gives_about_45_degrees():
    frequency, gain, phase = single_pole(80.0, 10.0, second=1e5)
    ugf, margin = measure.unity_gain(frequency, gain, phase)
    assert 45.0 < margin < 55.0
    assert ugf < 1e5


def test_unity_gain_fails_without_crossing_or_on_garbage():
    frequency, gain, phase = single_pole(80.0, 10.0)
    with pytest.raises(MeasureError):
        measure.unity_gain(frequency[:50], gain[:50], phase[:50])
    with pytest.raises(MeasureError):
        measure.unity_gain(frequency, gain - 100.0, phase)
    with pytest.raises(MeasureError):
        measure.unity_gain(frequency[::-1], gain[::-1], phase[::-1])
    broken = gain.copy()
    broken[3] = numpy.nan
    with pytest.raises(MeasureError):
        measure.unity_gain(frequency, broken, phase)
    with pytest.raises(MeasureError):
        measure.unity_gain(frequency, gain[:-1], phase)


# swing
LEVELS = numpy.linspace(0.1, 2.9, 29)


def gain_curve(low_edge, high_edge, floor=60.0):
    """A dome that crosses the floor exactly at the two edges."""
    centre = (low_edge + high_edge) / 2
    half = (high_edge - low_edge) / 2
    return floor + 20.0 * (1.0 - ((LEVELS - centre) / half) ** 2)


def test_swing_finds_both_edges():
    low, high = measure.swing(LEVELS, gain_curve(0.4, 2.6), 1.5, 60.0)
    assert low == pytest.approx(0.4, abs=0.02)
    assert high == pytest.approx(2.6, abs=0.02)


def test_swing_point_just_below_floor_is_outside():
    gains = numpy.full(LEVELS.shape, 80.0)
    gains[LEVELS < 0.45] = 59.99
    gains[LEVELS > 2.55] = 59.99
    low, high = measure.swing(LEVELS, gains, 1.5, 60.0)
    assert 0.4 < low <= 0.5
    assert 2.5 <= high < 2.6


def test_swing_does_not_depend_on_sweep_order():
    gains = gain_curve(0.3, 2.7)
    forward = measure.swing(LEVELS, gains, 1.5, 60.0)
    backward = measure.swing(LEVELS[::-1], gains[::-1], 1.5, 60.0)
    assert forward == pytest.approx(backward)


def test_swing_takes_the_region_around_the_reference():
    gains = gain_curve(0.3, 2.7)
    gains[LEVELS < 0.8] = 50.0
    gains[LEVELS < 0.35] = 70.0
    low, _ = measure.swing(LEVELS, gains, 1.5, 60.0)
    assert low > 0.7


def test_swing_fails_when_undecided():
    flat = numpy.full(LEVELS.shape, 80.0)
    with pytest.raises(MeasureError):
        measure.swing(LEVELS, flat, 1.5, 60.0)
    with pytest.raises(MeasureError):
        measure.swing(LEVELS, flat - 30.0, 1.5, 60.0)
    with pytest.raises(MeasureError):
        measure.swing(LEVELS, gain_curve(0.4, 2.6), 3.5, 60.0)
    with pytest.raises(MeasureError):
        measure.swing([], [], 1.5, 60.0)


# slew and branch current
def ramp(rate, rising=True, start=1.0, step=1.0):
    time = numpy.linspace(0, 40e-6, 4001)
    moved = numpy.clip((time - 5e-6) * rate, 0, step)
    voltage = start + moved if rising else start + step - moved
    return time, voltage


def test_slew_rate_of_a_ramp_in_both_senses():
    time, voltage = ramp(0.1e6)
    assert measure.slew_rate(time, voltage, 0, 40e-6, rising=True) == pytest.approx(0.1e6, rel=1e-3)
    time, voltage = ramp(0.2e6, rising=False)
    assert measure.slew_rate(time, voltage, 0, 40e-6, rising=False) == pytest.approx(0.2e6, rel=1e-3)


def test_slew_rate_refuses_the_wrong_edge_and_short_windows():
    time, voltage = ramp(0.1e6)
    with pytest.raises(MeasureError):
        measure.slew_rate(time, voltage, 0, 40e-6, rising=False)
    with pytest.raises(MeasureError):
        measure.slew_rate(time, voltage, 0, 1e-8, rising=True)
    with pytest.raises(MeasureError):
        measure.slew_rate(time, numpy.full(time.shape, 1.0), 0, 40e-6, rising=True)


def test_lowest_current_picks_the_least_branch_in_either_order():
    time, voltage = ramp(0.1e6)
    left = numpy.full(time.shape, 1.5e-6)
    right = numpy.full(time.shape, 1.5e-6)
    moving = (voltage > 1.2) & (voltage < 1.8)
    left[moving] = 0.5e-6
    right[moving] = 0.4e-6
    assert measure.lowest_while_moving(time, voltage, (left, right), 0, 40e-6) == pytest.approx(0.4e-6)
    assert measure.lowest_while_moving(time, voltage, (right, left), 0, 40e-6) == pytest.approx(0.4e-6)


def test_lowest_current_ignores_glitches_before_the_edge_moves():
    time, voltage = ramp(0.1e6)
    current = numpy.full(time.shape, 0.5e-6)
    current[10] = -0.2e-6
    assert measure.lowest_while_moving(time, voltage, (current,), 0, 40e-6) == pytest.approx(0.5e-6)


def test_lowest_current_fails_on_missing_input():
    time, voltage = ramp(0.1e6)
    with pytest.raises(MeasureError):
        measure.lowest_while_moving(time, voltage, (), 0, 40e-6)
    with pytest.raises(MeasureError):
        measure.lowest_while_moving(time, voltage, (numpy.ones(5),), 0, 40e-6)
    with pytest.raises(MeasureError):
        measure.lowest_while_moving(time, numpy.ones(time.shape), (numpy.ones(time.shape),), 0, 40e-6)


# noise
def flicker(corner_hz=2000.0, white=50e-9):
    frequency = numpy.logspace(1, 5, 81)
    return frequency, white * numpy.sqrt(1 + corner_hz / frequency)


def test_band_rms_of_white_plus_flicker_matches_the_integral():
    frequency, density = flicker()
    expected = 50e-9 * numpy.sqrt((3400 - 300) + 2000 * numpy.log(3400 / 300))
    assert measure.band_rms(frequency, density, (300.0, 3400.0)) == pytest.approx(expected, rel=0.01)


def test_density_at_a_frequency():
    frequency, density = flicker()
    assert measure.at_frequency(frequency, density, 1000.0) == pytest.approx(50e-9 * numpy.sqrt(3), rel=0.01)


def test_noise_fails_outside_or_on_garbage():
    frequency, density = flicker()
    with pytest.raises(MeasureError):
        measure.at_frequency(frequency, density, 9.99)
    with pytest.raises(MeasureError):
        measure.band_rms(frequency, density, (300.0, 100001.0))
    with pytest.raises(MeasureError):
        measure.band_rms(frequency, density, (3400.0, 300.0))
    with pytest.raises(MeasureError):
        measure.band_rms(frequency, -density, (300.0, 3400.0))
    with pytest.raises(MeasureError):
        measure.band_rms(frequency[::-1], density, (300.0, 3400.0))


# edges of the unity-gain search
def test_unity_gain_with_lowest_gain_just_above_and_just_below_zero():
    frequency = numpy.array([1.0, 10.0, 100.0])
    phase = numpy.array([-90.0, -90.0, -90.0])
    ugf, _ = measure.unity_gain(frequency, [0.01, -20.0, -40.0], phase)
    assert 1.0 < ugf < 1.1
    with pytest.raises(MeasureError, match="below 0 dB at the lowest"):
        measure.unity_gain(frequency, [-0.01, -20.0, -40.0], phase)


def test_unity_gain_refuses_two_crossings():
    frequency = numpy.logspace(0, 4, 5)
    gain = numpy.array([20.0, -5.0, 5.0, -10.0, -30.0])
    with pytest.raises(MeasureError, match="2 times"):
        measure.unity_gain(frequency, gain, numpy.full(5, -90.0))


# edges of the swing search
def test_swing_reference_just_inside_and_just_outside_the_sweep():
    gains = gain_curve(0.4, 2.6)
    # just inside, the reference is judged by the gain there, which lies below the floor at the sweep's end
    with pytest.raises(MeasureError, match="at the reference level"):
        measure.swing(LEVELS, gains, 0.1001, 60.0)
    with pytest.raises(MeasureError, match="at the reference level"):
        measure.swing(LEVELS, gains, 2.8999, 60.0)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.swing(LEVELS, gains, 0.0999, 60.0)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.swing(LEVELS, gains, 2.9001, 60.0)


def test_swing_takes_the_region_around_the_reference_on_the_high_side():
    gains = gain_curve(0.3, 2.7)
    gains[LEVELS > 2.2] = 50.0
    gains[LEVELS > 2.65] = 70.0
    _, high = measure.swing(LEVELS, gains, 1.5, 60.0)
    assert high < 2.3


def test_swing_refuses_nan_and_unequal_lengths():
    gains = gain_curve(0.4, 2.6)
    gains[5] = numpy.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.swing(LEVELS, gains, 1.5, 60.0)
    with pytest.raises(MeasureError, match="unequal length"):
        measure.swing(LEVELS, gain_curve(0.4, 2.6)[:-1], 1.5, 60.0)


# edges of the slew measurement
def test_slew_rate_with_exactly_three_and_two_samples_on_the_edge():
    time = numpy.array([0.0, 1e-6, 2e-6, 3e-6])
    voltage = numpy.array([1.0, 1.0, 1.5, 2.0])
    assert measure.slew_rate(time, voltage, 1e-6, 3e-6, rising=True) == pytest.approx(0.5e6)
    with pytest.raises(MeasureError, match="too few samples"):
        measure.slew_rate(time, voltage, 2e-6, 3e-6, rising=True)


def test_slew_rate_refuses_nan_and_unequal_lengths():
    time, voltage = ramp(0.1e6)
    broken = voltage.copy()
    broken[100] = numpy.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.slew_rate(time, broken, 0, 40e-6, rising=True)
    with pytest.raises(MeasureError, match="unequal length"):
        measure.slew_rate(time, voltage[:-1], 0, 40e-6, rising=True)


def test_slew_rate_refuses_an_edge_that_turns_back():
    time, voltage = ramp(0.1e6)
    # up by 1 V, then back down to 0.5 V above the start
    back = numpy.where(time > 25e-6, numpy.maximum(voltage - (time - 25e-6) * 0.1e6, 1.5), voltage)
    with pytest.raises(MeasureError, match="turns back"):
        measure.slew_rate(time, back, 0, 40e-6, rising=True)
    # an overshoot of 9 % of the swing is still an edge, 11 % is not
    for share, passes in ((0.09, True), (0.11, False)):
        bump = voltage + share * numpy.exp(-(((time - 16e-6) / 1e-6) ** 2))
        if passes:
            assert measure.slew_rate(time, bump, 0, 40e-6, rising=True) == pytest.approx(0.1e6, rel=0.02)
        else:
            with pytest.raises(MeasureError, match="turns back"):
                measure.slew_rate(time, bump, 0, 40e-6, rising=True)


def test_lowest_current_dip_just_inside_and_just_outside_the_window():
    time, voltage = ramp(0.1e6)
    # the edge runs from 1.0 to 2.0 V, so the window is 1.1 to 1.9 V
    for level, counted in ((1.101, True), (1.099, False), (1.899, True), (1.901, False)):
        current = numpy.full(time.shape, 0.5e-6)
        current[numpy.argmin(abs(voltage - level))] = 0.1e-6
        assert abs(voltage[numpy.argmin(abs(voltage - level))] - level) < 1e-4
        expected = 0.1e-6 if counted else 0.5e-6
        assert measure.lowest_while_moving(time, voltage, (current,), 0, 40e-6) == pytest.approx(expected)


# edges of the noise figures
def test_density_at_the_high_edge_and_band_at_the_low_edge():
    frequency, density = flicker()
    assert measure.at_frequency(frequency, density, 1e5) == pytest.approx(density[-1])
    expected = 50e-9 * numpy.sqrt((100 - 10) + 2000 * numpy.log(100 / 10))
    assert measure.band_rms(frequency, density, (10.0, 100.0)) == pytest.approx(expected, rel=0.01)
    broken = density.copy()
    broken[40] = numpy.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.band_rms(frequency, broken, (300.0, 3400.0))


def test_db_of_zero_or_less_fails():
    assert measure.db(10.0) == pytest.approx(20.0)
    with pytest.raises(MeasureError, match="no decibel"):
        measure.db(0.0)
    with pytest.raises(MeasureError, match="no decibel"):
        measure.db(-1.0)


# bias tree
def test_relative_error_is_signed_and_needs_a_positive_nominal():
    assert measure.relative_error(0.6, 0.5) == pytest.approx(0.2)
    assert measure.relative_error(0.4, 0.5) == pytest.approx(-0.2)
    for nominal in (0.0, -0.5, float("inf")):
        with pytest.raises(MeasureError, match="nominal"):
            measure.relative_error(0.5, nominal)
    with pytest.raises(MeasureError, match="not finite"):
        measure.relative_error(float("nan"), 0.5)


def test_last_rise_takes_the_rise_after_a_spike():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert measure.last_rise(time, [0.0, 0.0, 1.0, 1.0, 1.0, 1.0], 0.9) == pytest.approx(1.9)
    assert measure.last_rise(time, [2.0, 0.0, 0.0, 0.0, 0.5, 1.0], 0.9) == pytest.approx(4.8)
    # a dip after the first rise moves the answer to the second
    assert measure.last_rise(time, [0.0, 1.0, 0.0, 1.0, 1.0, 1.0], 0.9) == pytest.approx(2.9)


def test_last_rise_fails_when_never_below_or_ending_below():
    time = [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError, match="never lies below"):
        measure.last_rise(time, [1.0, 1.0, 1.0], 0.9)
    with pytest.raises(MeasureError, match="ends at"):
        measure.last_rise(time, [0.0, 1.0, 0.5], 0.9)
    with pytest.raises(MeasureError):
        measure.last_rise(time, [0.0, 1.0], 0.9)
    with pytest.raises(MeasureError, match="not rising"):
        measure.last_rise([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], 0.9)
