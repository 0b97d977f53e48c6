#------------------------------------------------------------------------------
# test_measure.py    Tests of the converter and noise measurements
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import measure
from measure import MeasurementError

VREFL, VREFH = 0.4, 1.4


#------------------------------------------------------------------------------
# Ideal code
#------------------------------------------------------------------------------
def test_ideal_code_inside_a_step():
    assert measure.ideal_codes(0.45, VREFL, VREFH) == [12]
    assert measure.ideal_codes(1.35, VREFL, VREFH) == [243]


def test_exact_transitions_accept_both_neighbours():
    assert measure.ideal_codes(0.65, VREFL, VREFH) == [63, 64]
    assert measure.ideal_codes(1.15, VREFL, VREFH) == [191, 192]


def test_ideal_code_clamps_at_the_ends():
    assert measure.ideal_codes(0.3, VREFL, VREFH) == [0]
    assert measure.ideal_codes(1.5, VREFL, VREFH) == [255]


def test_code_error_counts_codes_not_volts():
    assert measure.code_error(12, 0.45, VREFL, VREFH) == 0
    assert measure.code_error(14, 0.45, VREFL, VREFH) == 2
    assert measure.code_error(10, 0.45, VREFL, VREFH) == 2
    assert measure.code_error(63, 0.65, VREFL, VREFH) == 0
    assert measure.code_error(65, 0.65, VREFL, VREFH) == 1


def test_worst_code_error_in_both_orders():
    pairs = [(0.45, 12), (0.55, 40)]
    assert measure.worst_code_error(pairs, VREFL, VREFH)[0] == 2
    assert measure.worst_code_error(pairs[::-1], VREFL, VREFH)[0] == 2
    assert measure.worst_code_error([(0.55, 38), (0.45, 13)], VREFL, VREFH)[:2] == (1, 0.45)


@pytest.mark.parametrize("code", [-1, 256, 3.0, None])
def test_garbled_code_fails(code):
    with pytest.raises(MeasurementError):
        measure.code_error(code, 0.45, VREFL, VREFH)


def test_missing_input_fails():
    with pytest.raises(MeasurementError):
        measure.worst_code_error([], VREFL, VREFH)
    with pytest.raises(MeasurementError):
        measure.ideal_codes(float("nan"), VREFL, VREFH)
    with pytest.raises(MeasurementError):
        measure.ideal_codes(0.9, VREFH, VREFL)


#------------------------------------------------------------------------------
# Crossings
#------------------------------------------------------------------------------
def test_crossings_find_the_right_edge():
    times = np.linspace(0, 4e-9, 401)
    square = np.where((times > 1e-9) & (times < 3e-9), 1.8, 0.0)
    rising = measure.crossings(times, square, 0.9, rising=True)
    falling = measure.crossings(times, square, 0.9, rising=False)
    assert len(rising) == 1 and abs(rising[0] - 1e-9) < 2e-11
    assert len(falling) == 1 and abs(falling[0] - 3e-9) < 2e-11


def test_crossings_reject_garbled_waveform():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)


#------------------------------------------------------------------------------
# Power
#------------------------------------------------------------------------------
def test_delivered_power_of_a_known_load():
    times = np.linspace(0, 1e-6, 1001)
    volts = np.full_like(times, 1.8)
    amps = np.full_like(times, -10e-6)
    assert measure.delivered_power(times, volts, amps, 0, 1e-6) == pytest.approx(18e-6, rel=1e-9)


def test_delivered_power_averages_a_pulse_over_its_window():
    times = np.array([0, 1e-9, 1.001e-6, 1.002e-6, 2e-6])
    amps = np.array([0, -2e-6, -2e-6, 0, 0])
    power = measure.delivered_power(times, np.full(5, 1.0), amps, 0, 2e-6)
    assert power == pytest.approx(1e-6, rel=2e-3)


def test_absorbing_source_counts_zero():
    times = np.linspace(0, 1e-6, 11)
    assert measure.delivered_power(times, np.full(11, 0.9), np.full(11, 5e-6), 0, 1e-6) == 0.0


def test_power_window_outside_run_fails():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.delivered_power(times, np.ones(11), -np.ones(11), 0, 2e-6)
    with pytest.raises(MeasurementError):
        measure.delivered_power(times, np.ones(10), -np.ones(11), 0, 1e-6)


#------------------------------------------------------------------------------
# Kickback
#------------------------------------------------------------------------------
def test_kickback_residual_sign_and_edges():
    times = np.linspace(0, 400e-9, 4001)
    difference = np.where(times > 110e-9, 1.5e-3, 0.0) + np.where(times > 310e-9, 1.5e-3, 0.0)
    edges = [100e-9, 300e-9]
    assert measure.kickback_residual(times, difference, edges) == pytest.approx(1.5e-3, rel=1e-6)
    assert measure.kickback_residual(times, -difference, edges[::-1]) == pytest.approx(-1.5e-3, rel=1e-6)


def test_kickback_needs_two_edges():
    with pytest.raises(MeasurementError):
        measure.kickback_residual([0, 1], [0, 0], [0.5])


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.4e-3, -1.2e-3]) == -1.2e-3
    assert measure.worst_magnitude([-1.2e-3, 0.4e-3]) == -1.2e-3
    with pytest.raises(MeasurementError):
        measure.worst_magnitude([])


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------
def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequencies = np.logspace(3, 10, 701)
    density = np.full_like(frequencies, 100e-9)
    rms = measure.integrated_noise(frequencies, density, 1e8)
    assert rms == pytest.approx(100e-9 * math.sqrt(1e8 - 1e3), rel=1e-3)


def test_noise_upper_limit_matters():
    frequencies = np.logspace(3, 10, 701)
    density = np.full_like(frequencies, 100e-9)
    assert measure.integrated_noise(frequencies, density, 4e8) == pytest.approx(
        2 * measure.integrated_noise(frequencies, density, 1e8), rel=1e-3)


def test_noise_rejects_garbled_sweep():
    with pytest.raises(MeasurementError):
        measure.integrated_noise([1, 2, 3], [1e-9, -1e-9, 1e-9], 2.5)
    with pytest.raises(MeasurementError):
        measure.integrated_noise([3, 2, 1], [1e-9] * 3, 2)
    with pytest.raises(MeasurementError):
        measure.integrated_noise([1, 2, 3], [1e-9] * 3, 10)


#------------------------------------------------------------------------------
# First crossing after an instant
#------------------------------------------------------------------------------
def test_first_crossing_after_an_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 0.0, 0.0, 1.0, 1.0]
    assert measure.first_crossing_after(times, values, 0.5, 0.0) == pytest.approx(0.5)
    assert measure.first_crossing_after(times, values, 0.5, 1.0) == pytest.approx(3.5)
    assert measure.first_crossing_after(times, values, 0.5, 0.0, rising=False) == pytest.approx(1.5)


def test_no_crossing_after_the_edge_fails():
    with pytest.raises(MeasurementError):
        measure.first_crossing_after([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.5, 1.0)
    with pytest.raises(MeasurementError):
        measure.first_crossing_after([0.0, 1.0], [0.0, float("nan")], 0.5, 0.0)


def test_window_mean_of_a_ramp_and_its_bad_inputs():
    times = np.linspace(0, 1e-6, 101)
    assert measure.window_mean(times, times * 1e6, 0.2e-6, 0.6e-6) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(times, times, 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(times, np.where(times > 0.5e-6, np.nan, 0.0), 0, 1e-6)
