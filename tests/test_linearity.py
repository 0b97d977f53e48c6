#------------------------------------------------------------------------------
# test_linearity.py    Tests of the DNL, INL and SNDR measurements
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import linearity

HITS = 16


def ramp_from_widths(widths, hits=HITS):
    """Codes of a slow ramp over a transfer whose inner codes have these widths in LSB,
    with the two end codes hit a few times each."""
    codes = [0] * 5
    for code, width in enumerate(widths, start=1):
        codes += [code] * int(round(width * hits))
    return codes + [len(widths) + 1] * 5


#------------------------------------------------------------------------------
# Ramp
#------------------------------------------------------------------------------
def test_ideal_ramp_has_no_error():
    result = linearity.ramp_linearity(ramp_from_widths([1.0] * 254))
    assert result["dnl_max"] == 0
    assert result["inl_max"] == 0
    assert result["missing"] == 0
    assert result["hits_per_code"] == HITS


def test_wide_and_narrow_codes():
    widths = [1.0] * 254
    widths[99], widths[100] = 1.5, 0.5
    result = linearity.ramp_linearity(ramp_from_widths(widths))
    assert result["dnl"][99] == pytest.approx(0.5)
    assert result["dnl"][100] == pytest.approx(-0.5)
    # transition into code 101 lies half an LSB late, the next one is back in place
    assert result["inl"][100] == pytest.approx(0.5)
    assert result["inl"][101] == pytest.approx(0.0)
    assert result["inl_max"] == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(1.75, 0.25), (0.25, 1.75)])
def test_worst_dnl_in_both_orders(first, second):
    widths = [1.0] * 254
    widths[10], widths[200] = first, second
    widths[11] = 2 - first
    widths[201] = 2 - second
    assert linearity.ramp_linearity(ramp_from_widths(widths))["dnl_max"] == pytest.approx(0.75)


def test_missing_code_counts():
    widths = [1.0] * 254
    widths[40], widths[41] = 0.0, 2.0
    result = linearity.ramp_linearity(ramp_from_widths(widths))
    assert result["missing"] == 1
    assert result["dnl"][40] == pytest.approx(-1.0)


@pytest.mark.parametrize("codes", [[], [0, 1, 2], [0, 1, 256, 255], [0.0, 1.5, 255.0], [[0, 255]]])
def test_garbled_ramp_fails(codes):
    with pytest.raises(linearity.LinearityError):
        linearity.ramp_linearity(codes)


#------------------------------------------------------------------------------
# Sine
#------------------------------------------------------------------------------
def quantised_sine(amplitude, cycles, count, offset=128.0):
    index = np.arange(count)
    return np.clip(np.floor(offset + amplitude * np.sin(2 * math.pi * cycles * index / count + 0.3)), 0, 255).astype(int)


def test_ideal_quantiser_meets_its_limit():
    amplitude = 127.0
    found = linearity.sndr(quantised_sine(amplitude, 509, 1024), 509)
    assert found == pytest.approx(linearity.quantisation_limit(amplitude, 256), abs=0.3)


def test_half_amplitude_loses_six_db():
    full = linearity.sndr(quantised_sine(127.0, 509, 1024), 509)
    half = linearity.sndr(quantised_sine(63.5, 509, 1024), 509)
    assert full - half == pytest.approx(6.02, abs=0.5)


def test_clipped_sine_is_worse():
    clean = linearity.sndr(quantised_sine(127.0, 509, 1024), 509)
    clipped = linearity.sndr(quantised_sine(127.0, 509, 1024, offset=140.0), 509)
    assert clipped < clean - 10


@pytest.mark.parametrize("cycles", [0, 512, 508, 2.5, True])
def test_unusable_cycles_fail(cycles):
    with pytest.raises(linearity.LinearityError):
        linearity.sndr(quantised_sine(127.0, 509, 1024), cycles)


def test_garbled_sine_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.sndr([128] * 1024, 509)
    with pytest.raises(linearity.LinearityError):
        linearity.sndr([128.5] * 1024, 509)
