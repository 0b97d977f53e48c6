#------------------------------------------------------------------------------
# measure.py    Converter, power, kickback and noise measurements
#------------------------------------------------------------------------------
import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


#------------------------------------------------------------------------------
# Ideal code and code error
#------------------------------------------------------------------------------
def microvolts(volts):
    if volts is None or not math.isfinite(volts):
        raise MeasurementError(f"not a voltage: {volts!r}")
    return round(volts * 1e6)


def ideal_codes(vin, vrefl, vrefh, bits=8):
    """Codes within 0 LSB of ideal. At an exact transition both neighbours are ideal."""
    low, span = microvolts(vrefl), microvolts(vrefh) - microvolts(vrefl)
    if span <= 0:
        raise MeasurementError(f"vrefh {vrefh} V is not above vrefl {vrefl} V")
    steps = 1 << bits
    scaled = (microvolts(vin) - low) * steps
    code = scaled // span
    codes = {code}
    if scaled % span == 0:
        codes.add(code - 1)
    return sorted({min(max(one, 0), steps - 1) for one in codes})


def code_error(code, vin, vrefl, vrefh, bits=8):
    if not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << bits):
        raise MeasurementError(f"not an {bits}-bit code: {code!r}")
    return min(abs(int(code) - ideal) for ideal in ideal_codes(vin, vrefl, vrefh, bits))


def worst_code_error(pairs, vrefl, vrefh, bits=8):
    """Largest error over (vin, code) pairs, with the pair that gave it."""
    if not pairs:
        raise MeasurementError("no conversions")
    errors = [(code_error(code, vin, vrefl, vrefh, bits), vin, code) for vin, code in pairs]
    return max(errors, key=lambda entry: entry[0])


#------------------------------------------------------------------------------
# Waveform reading
#------------------------------------------------------------------------------
def crossings(times, values, level, rising=True):
    """Instants where a waveform crosses a level in one direction, by linear interpolation."""
    times, values = _finite("time", times), _finite("waveform", values)
    if times.shape != values.shape:
        raise MeasurementError("time and waveform differ in length")
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if above[index + 1] != rising:
            continue
        share = (level - values[index]) / (values[index + 1] - values[index])
        found.append(times[index] + share * (times[index + 1] - times[index]))
    return found


def first_crossing_after(times, values, level, after, rising=True):
    """First crossing of a level in one direction after an instant."""
    later = [instant for instant in crossings(times, values, level, rising) if instant > after]
    if not later:
        raise MeasurementError(f"the waveform never crosses {level:g} {'up' if rising else 'down'} after {after:g} s")
    return later[0]


def value_at(times, values, instant):
    times, values = _finite("time", times), _finite("waveform", values)
    if not times[0] <= instant <= times[-1]:
        raise MeasurementError(f"instant {instant:g} s lies outside the run")
    return float(np.interp(instant, times, values))


#------------------------------------------------------------------------------
# Power
#------------------------------------------------------------------------------
def window_mean(times, values, start, stop):
    """Mean of a waveform over a window, by the trapezoidal rule on the run's own points
    with the window's ends interpolated."""
    times, values = _finite("time", times), _finite("value", values)
    if not times.shape == values.shape:
        raise MeasurementError("time and values differ in length")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    level = np.interp(grid, times, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2) / (stop - start)


def delivered_power(times, volts, amps, start, stop):
    """Average power that a source delivers over a window. ngspice's source current flows
    into its positive terminal, so a delivering source has negative current. A source that
    absorbs on average counts as zero."""
    times, volts, amps = _finite("time", times), _finite("voltage", volts), _finite("current", amps)
    if not times.shape == volts.shape == amps.shape:
        raise MeasurementError("time, voltage and current differ in length")
    return max(window_mean(times, -volts * amps, start, stop), 0.0)


#------------------------------------------------------------------------------
# Kickback
#------------------------------------------------------------------------------
def kickback_residual(times, difference, edges, before=1e-9):
    """Change of v(vtop) - v(vcm) between the instants just before two successive
    comparator edges: what one evaluation leaves on the top plate."""
    if len(edges) < 2:
        raise MeasurementError("two comparator edges are needed")
    first, second = sorted(edges)[:2]
    if second - first <= before:
        raise MeasurementError("comparator edges are closer than the sampling margin")
    return value_at(times, difference, second - before) - value_at(times, difference, first - before)


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    array = _finite("values", values)
    return float(array[np.argmax(np.abs(array))])


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------
def integrated_noise(frequencies, density, upper):
    """RMS of an input-referred density in V/sqrt(Hz), integrated from the first
    frequency up to 'upper' (trapezoids on the linear axis)."""
    frequencies, density = _finite("frequency", frequencies), _finite("density", density)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise MeasurementError("frequency and density differ in length or hold one point")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequencies do not rise")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    if not frequencies[0] < upper <= frequencies[-1]:
        raise MeasurementError(f"upper frequency {upper:g} Hz lies outside the sweep")
    inside = frequencies < upper
    grid = np.concatenate((frequencies[inside], [upper]))
    power = np.interp(grid, frequencies, density ** 2)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))
