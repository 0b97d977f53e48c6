#------------------------------------------------------------------------------
# test_standby.py    Tests of the standby bench's stimulus and readers
#------------------------------------------------------------------------------
import numpy as np
import pytest

import converter
import measure
import ngspice
import standby

VDD = 1.8
PERIOD = 200e-9
CONDITIONS = {"fclk": 5e6, "tedge": 1e-9, "vdd": VDD}


#------------------------------------------------------------------------------
# Stimulus
#------------------------------------------------------------------------------
def test_clock_has_an_edge_at_each_instant_and_stays_low_between_runs():
    edges = [100e-9, 300e-9, 1500e-9]
    points = standby.clock_points(edges, PERIOD, 1.25e-9, VDD)
    times = np.array([time for time, _ in points])
    volts = np.array([level for _, level in points])
    assert np.all(np.diff(times) > 0)
    rises = measure.crossings(times, volts, VDD / 2, rising=True)
    falls = measure.crossings(times, volts, VDD / 2, rising=False)
    assert np.allclose(rises, edges)
    assert np.allclose(falls, [edge + PERIOD / 2 for edge in edges])
    assert np.interp(1000e-9, times, volts) == 0


def test_clock_edges_too_close_fail():
    with pytest.raises(ValueError):
        standby.clock_points([100e-9, 100.5e-9], PERIOD, 1.25e-9, VDD)


def test_schedule_stops_the_clock_for_two_microseconds_and_wakes_after_it():
    times = standby.schedule(CONDITIONS)
    edges = np.array(times["edges"])
    gaps = np.diff(edges)
    assert np.isclose(gaps.max(), standby.STOPPED + PERIOD)
    assert times["stop"] + standby.STANDBY_AT < times["restart"]
    assert np.isclose(times["wake"] - times["restart"], standby.ASLEEP_EDGES * PERIOD)
    assert times["end"] > times["wake"] + (2 + 10 * len(standby.WAKE_INPUTS)) * PERIOD


def test_input_moves_after_the_first_sampling_instant():
    times = standby.schedule(CONDITIONS)
    points = standby.input_points(times)
    change = points[1][0]
    assert points[0][1] == standby.WAKE_INPUTS[0] and points[-1][1] == standby.WAKE_INPUTS[1]
    assert times["wake"] + 2 * PERIOD < change < times["wake"] + 12 * PERIOD


#------------------------------------------------------------------------------
# Supply current
#------------------------------------------------------------------------------
def currents(times, amps):
    data = {"time": times}
    for name in converter.supply_currents():
        data[name] = np.zeros_like(times)
    for name in converter.REFERENCES:
        data[f"i(v{name}_src)"] = np.zeros_like(times)
    data.update(amps)
    return data


def test_supply_current_adds_every_source_as_a_magnitude():
    times = np.linspace(0, 1e-6, 201)
    data = currents(times, {"i(vsupply_controller)": np.full_like(times, -20e-9),
                            "i(vvrefh_src)": np.full_like(times, 5e-9)})
    assert standby.supply_current(data, 0.2e-6, 0.8e-6) == pytest.approx(25e-9)


def test_supply_current_is_a_mean_over_the_window():
    times = np.linspace(0, 1e-6, 1001)
    data = currents(times, {"i(vsupply)": -np.where(times < 0.5e-6, 10e-9, 30e-9)})
    assert standby.supply_current(data, 0.25e-6, 0.75e-6) == pytest.approx(20e-9, rel=1e-2)


def test_supply_current_without_a_source_fails():
    times = np.linspace(0, 1e-6, 101)
    data = currents(times, {})
    del data["i(vsupply_comparator)"]
    with pytest.raises(ngspice.SimulationError):
        standby.supply_current(data, 0.2e-6, 0.8e-6)


def test_supply_current_outside_the_run_fails():
    times = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        standby.supply_current(currents(times, {}), 0.5e-6, 1.5e-6)


def test_garbled_current_fails():
    times = np.linspace(0, 1e-6, 101)
    amps = np.zeros_like(times)
    amps[50] = np.nan
    with pytest.raises(measure.MeasurementError):
        standby.supply_current(currents(times, {"i(vsupply)": amps}), 0.2e-6, 0.8e-6)


#------------------------------------------------------------------------------
# Wake-up codes
#------------------------------------------------------------------------------
def test_ideal_wake_codes_have_no_error():
    assert standby.code_errors([127, 128], 0.4, 1.4) == 0


@pytest.mark.parametrize("codes, errors", [([128, 128], 1), ([127, 127], 1), ([128, 127], 2), ([126, 129], 2)])
def test_wrong_wake_codes_count_in_either_order(codes, errors):
    assert standby.code_errors(codes, 0.4, 1.4) == errors


def test_missing_wake_code_fails():
    with pytest.raises(measure.MeasurementError):
        standby.code_errors([127], 0.4, 1.4)


def wake_run(codes, first_sample):
    """trk falling at each sampling instant, done 8.5 periods later with the code."""
    step = 5e-9
    stop = first_sample + (10 * len(codes) + 2) * PERIOD
    times = np.arange(0.0, stop, step)
    trk = np.full_like(times, VDD)
    done = np.zeros_like(times)
    bits = np.zeros((8, times.size))
    for index, code in enumerate(codes):
        sample = first_sample + index * 10 * PERIOD
        trk[(times >= sample) & (times < sample + 9 * PERIOD)] = 0.0
        rise = sample + 8.5 * PERIOD
        done[(times >= rise) & (times < rise + PERIOD)] = VDD
        for bit in range(8):
            bits[bit, times >= rise] = VDD if (code >> bit) & 1 else 0.0
    data = {"time": times, "v(xdut.trk)": trk, "v(done)": done}
    data.update({f"v(code{bit})": bits[bit] for bit in range(8)})
    return data


def test_wake_codes_are_read_after_the_wake_edge():
    data = wake_run([127, 128], 3e-6)
    assert standby.wake_codes(data, VDD, PERIOD, 2.6e-6) == [127, 128]


def test_a_conversion_before_the_wake_edge_fails():
    data = wake_run([127, 128], 3e-6)
    with pytest.raises(ngspice.SimulationError):
        standby.wake_codes(data, VDD, PERIOD, 3.5e-6)
