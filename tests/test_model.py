import numpy as np
import pytest

from anotherm.model import (
    BITS,
    QUANTIZATION_LSB_RMS,
    CoreCurrents,
    ModelError,
    RingRow,
    RingTable,
    Sensor,
    Spectrum,
    conversion_noise,
    least_rise_lsb,
    model_temps,
    trim_errors,
    two_point_trim,
    window_variance,
    worst_of,
)

TEMPS = model_temps()


def proportional_ring(name, stages, temps=(-40.0, 40.0, 125.0), currents=(1e-6, 2e-6, 5e-6), per_amp=None):
    # f = I / (stages x 1 pC), optionally times a factor of temperature
    rows = []
    for temp in temps:
        scale = 1.0 if per_amp is None else per_amp(temp)
        rows.append(RingRow(temp, np.array(currents), np.array(currents) / (stages * 1e-12) * scale))
    return RingTable(name, rows)


def sensor_of(i_ptat, i_const, ptat_ring=None, ref_ring=None):
    cores = CoreCurrents(TEMPS, i_ptat(TEMPS), i_const(TEMPS))
    return Sensor(cores, ptat_ring or proportional_ring("ptat", 5), ref_ring or proportional_ring("ref", 11))


# core currents

def test_core_currents_interpolate():
    cores = CoreCurrents([0.0, 100.0], [2e-6, 3e-6], [2.5e-6, 2.5e-6])
    ptat, const = cores.at([50.0])
    assert ptat[0] == pytest.approx(2.5e-6)
    assert const[0] == pytest.approx(2.5e-6)


def test_core_currents_outside_the_sweep_fail():
    cores = CoreCurrents([0.0, 100.0], [2e-6, 3e-6], [2.5e-6, 2.5e-6])
    with pytest.raises(ModelError, match="outside the core sweep"):
        cores.at([101.0])


@pytest.mark.parametrize(
    "temps, ptat, const, message",
    [
        ([0.0, 100.0], [2e-6, np.nan], [1e-6, 1e-6], "not finite"),
        ([0.0, 100.0], [2e-6, -1e-6], [1e-6, 1e-6], "not positive"),
        ([0.0, 100.0], [2e-6], [1e-6, 1e-6], "differ in length"),
        ([100.0, 0.0], [2e-6, 3e-6], [1e-6, 1e-6], "rise strictly"),
        ([], [], [], "list of numbers"),
    ],
)
def test_core_currents_garbled(temps, ptat, const, message):
    with pytest.raises(ModelError, match=message):
        CoreCurrents(temps, ptat, const)


# ring table

def test_ring_table_known_frequency():
    # f = 3e12 I^1.1 (1 + 1e-3 T): a line in log f against log I, a parabola in T
    currents = np.array([1e-6, 2e-6, 4e-6])
    rows = [RingRow(t, currents, 3e12 * currents**1.1 * (1 + 1e-3 * t)) for t in (-40.0, 40.0, 125.0)]
    table = RingTable("ptat", rows)
    value = table.frequency([60.0], [3e-6])[0]
    assert value == pytest.approx(3e12 * (3e-6) ** 1.1 * 1.06, rel=1e-4)
    assert table.gain(60.0, 3e-6) == pytest.approx(1.1, rel=1e-4)


def test_ring_table_refuses_to_extrapolate():
    table = proportional_ring("ptat", 5)
    with pytest.raises(ModelError, match="outside the ring table"):
        table.frequency([27.0], [5.1e-6])
    with pytest.raises(ModelError, match="outside the ptat ring table"):
        table.frequency([126.0], [2e-6])


def test_ring_rows_sorted_by_temperature():
    currents = np.array([1e-6, 2e-6])
    table = RingTable("ref", [RingRow(100.0, currents, currents * 2e13), RingRow(0.0, currents, currents * 1e13)])
    assert table.frequency([25.0], [1e-6])[0] == pytest.approx(1e7 * 2**0.25, rel=1e-9)


@pytest.mark.parametrize(
    "currents, frequencies, message",
    [
        ([1e-6], [1e7], "at least 2"),
        ([2e-6, 1e-6], [1e7, 2e7], "rise strictly"),
        ([1e-6, 2e-6], [1e7], "differ in length"),
        ([1e-6, 2e-6], [1e7, 0.0], "not positive"),
    ],
)
def test_ring_row_garbled(currents, frequencies, message):
    with pytest.raises(ModelError, match=message):
        RingRow(27.0, currents, frequencies)


def test_ring_table_needs_two_temperatures():
    with pytest.raises(ModelError, match="at least 2"):
        RingTable("ref", [RingRow(27.0, [1e-6, 2e-6], [1e7, 2e7])])


# composition and trim

def test_ratio_of_proportional_rings_is_the_current_ratio():
    sensor = sensor_of(lambda t: 2e-6 * (1 + 3e-3 * t), lambda t: np.full_like(t, 2.5e-6))
    expected = 2e-6 * (1 + 3e-3 * 27.0) / 2.5e-6 * 11 / 5
    assert sensor.ratio([27.0])[0] == pytest.approx(expected, rel=1e-9)
    assert sensor.code([27.0])[0] == pytest.approx(expected * 2**BITS, rel=1e-9)


def test_trim_of_a_line_leaves_no_error():
    sensor = sensor_of(lambda t: 2e-6 * (1 + 3e-3 * t), lambda t: np.full_like(t, 2.5e-6))
    result = two_point_trim(sensor)
    assert np.max(np.abs(result.errors)) < 1e-9


def test_trim_error_of_a_parabola_in_the_cores():
    # a current ratio with curvature c T (T - 100) reads c T (T - 100) / s after trim
    slope, curvature = 3e-3, 2e-6
    sensor = sensor_of(lambda t: 2e-6 * (1 + slope * t + curvature * t * (t - 100)), lambda t: np.full_like(t, 2e-6))
    result = two_point_trim(sensor)
    error, temp = result.worst
    assert temp == -40.0
    assert error == pytest.approx(curvature * -40 * -140 / slope, rel=1e-6)
    assert error > 0
    assert result.cores_worst[0] == pytest.approx(error, rel=1e-6)
    assert abs(result.rings_worst[0]) < 1e-9


def test_trim_error_of_the_rings_is_their_share():
    # rings 1% slower per unit current at the ends of the range than at 42.5 C
    slowdown = lambda t: 1 - 1e-2 * ((t - 42.5) / 82.5) ** 2
    sensor = sensor_of(
        lambda t: 2e-6 * (1 + 3e-3 * t),
        lambda t: np.full_like(t, 2e-6),
        ptat_ring=proportional_ring("ptat", 5, temps=(-40.0, 0.0, 42.5, 100.0, 125.0), per_amp=slowdown),
    )
    result = two_point_trim(sensor)
    assert abs(result.cores_worst[0]) < 1e-9
    assert result.rings_worst[0] == pytest.approx(result.worst[0], rel=1e-9)
    assert result.worst[0] < -1.0


def test_trim_of_a_falling_reading_has_a_negative_slope():
    temps = np.array([-40.0, 0.0, 50.0, 100.0, 125.0])
    readings = np.array([3.0, 2.0, 1.5, 1.0, 0.0])
    slope, errors = trim_errors(temps, readings)
    assert slope == pytest.approx(-100.0)
    assert errors == pytest.approx([-100 - -40, 0.0, 50 - 50, 0.0, 200 - 125])


def test_trim_needs_unequal_readings_and_both_points():
    with pytest.raises(ModelError, match="at both 0 and 100 C"):
        trim_errors(np.array([0.0, 50.0, 100.0]), np.array([1.0, 2.0, 1.0]))
    with pytest.raises(ModelError, match="do not cover"):
        trim_errors(np.array([10.0, 50.0, 100.0]), np.array([1.0, 2.0, 3.0]))


@pytest.mark.parametrize("errors, expected", [([1.0, -2.0, 0.5], (-2.0, 1.0)), ([-2.0, 1.0, 0.5], (-2.0, 0.0))])
def test_worst_of_either_order(errors, expected):
    assert worst_of(np.array([0.0, 1.0, 2.0]), np.array(errors)) == expected


def test_least_rise_finds_the_flattest_step():
    # code rises 20 LSB/C, but only 5 LSB/C above 100 C
    slope = lambda t: np.where(t < 100, 20.0 * t, 2000.0 + 5.0 * (t - 100)) / 2**BITS
    sensor = sensor_of(lambda t: 1e-6 * (2 + slope(t)), lambda t: np.full_like(t, 1e-6 * 11 / 5))
    rise, temp = least_rise_lsb(sensor)
    assert rise == pytest.approx(5.0, rel=1e-6)
    assert temp >= 100.0


def test_least_rise_sees_a_falling_code():
    sensor = sensor_of(lambda t: 2e-6 * (1 - 1e-3 * t), lambda t: np.full_like(t, 2e-6))
    rise, _ = least_rise_lsb(sensor)
    assert rise < 0


# noise

def test_white_noise_through_the_window():
    # the integral of sinc^2(f T) from 0 to infinity is 1 / (2 T)
    window = 100e-6
    white = Spectrum(np.logspace(-3, 8, 56), np.full(56, 1e-12))
    variance = window_variance(white, window, 1e-3)
    assert variance == pytest.approx(1e-24 / (2 * window), rel=0.01)


def test_flicker_noise_grows_toward_low_frequencies():
    window = 100e-6
    freqs = np.logspace(-3, 8, 56)
    flicker = Spectrum(freqs, 1e-11 / np.sqrt(freqs))
    assert window_variance(flicker, window, 1e-3) > 1.5 * window_variance(flicker, window, 10.0)


@pytest.mark.parametrize("f_low, message", [(1e-4, "outside the noise spectrum"), (1e9, "outside the noise spectrum")])
def test_window_noise_bounds(f_low, message):
    white = Spectrum(np.logspace(-3, 8, 12), np.full(12, 1e-12))
    with pytest.raises(ModelError, match=message):
        window_variance(white, 100e-6, f_low)


def test_short_spectrum_fails():
    white = Spectrum(np.logspace(-3, 4, 8), np.full(8, 1e-12))
    with pytest.raises(ModelError, match="100 times"):
        window_variance(white, 100e-6, 10.0)


@pytest.mark.parametrize(
    "freqs, density, message",
    [
        ([1.0, 10.0], [1e-12, -1e-12], "negative"),
        ([10.0, 1.0], [1e-12, 1e-12], "rise strictly"),
        ([1.0, 10.0], [1e-12], "differ in length"),
    ],
)
def test_spectrum_garbled(freqs, density, message):
    with pytest.raises(ModelError, match=message):
        Spectrum(freqs, density)


def test_conversion_noise_of_quiet_currents_is_quantization():
    sensor = sensor_of(lambda t: 2e-6 * (1 + 3e-3 * t), lambda t: np.full_like(t, 2e-6))
    quiet = Spectrum(np.logspace(-3, 8, 12), np.zeros(12))
    result = conversion_noise(sensor, 27.0, quiet, quiet, slope_c=80.0, f_low=10.0)
    assert result.current_c == pytest.approx(0.0, abs=1e-12)
    assert result.quantization_c == pytest.approx(80.0 * QUANTIZATION_LSB_RMS / 2**BITS)
    assert result.total_c == pytest.approx(result.quantization_c)


def test_conversion_noise_of_white_current_noise():
    # proportional rings: the ratio moves as the current, averaged over the window
    sensor = sensor_of(lambda t: np.full_like(t, 2e-6), lambda t: np.full_like(t, 2e-6))
    window = sensor.window(27.0)
    assert window == pytest.approx(2**BITS * 11e-12 / 2e-6)
    density = 1e-12
    white = Spectrum(np.logspace(-3, 9, 61), np.full(61, density))
    quiet = Spectrum(np.logspace(-3, 9, 61), np.zeros(61))
    result = conversion_noise(sensor, 27.0, white, quiet, slope_c=100.0, f_low=1e-3)
    expected = 100.0 * (11 / 5) * np.sqrt(density**2 / (2 * window)) / 2e-6
    assert result.current_c == pytest.approx(expected, rel=0.02)
