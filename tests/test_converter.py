#------------------------------------------------------------------------------
# test_converter.py    Tests of the converter bench's conversion reader
#------------------------------------------------------------------------------
import numpy as np
import pytest

import converter
import ngspice

VDD = 1.8
PERIOD = 200e-9
STEP = 5e-9


def run(codes, extra_sample=True, done_delay=8.5):
    """Waveforms of back-to-back conversions: trk high in c0, low from c1, done high
    8.5 periods after the sampling instant with the code on the bits."""
    count = len(codes) + (1 if extra_sample else 0)
    stop = (count * 10 + 2) * PERIOD
    times = np.arange(0.0, stop, STEP)
    trk = np.zeros_like(times)
    done = np.zeros_like(times)
    bits = np.zeros((8, times.size))
    for index in range(count):
        start = (index * 10 + 0.5) * PERIOD
        trk[(times >= start) & (times < start + PERIOD)] = VDD
        if index < len(codes):
            sample = start + PERIOD
            rise = sample + done_delay * PERIOD
            done[(times >= rise) & (times < rise + PERIOD)] = VDD
            for bit in range(8):
                if (codes[index] >> bit) & 1:
                    bits[bit, times >= rise] = VDD
                else:
                    bits[bit, times >= rise] = 0.0
    data = {"time": times, "v(xdut.trk)": trk, "v(done)": done}
    data.update({f"v(code{bit})": bits[bit] for bit in range(8)})
    return data


def test_reads_codes_and_drops_the_sample_after_the_last_done():
    codes = [12, 38, 64, 89, 115, 140, 166, 192, 217, 243]
    found = converter.conversions(run(codes), VDD, PERIOD)
    assert [code for _, code in found] == codes
    assert abs(found[0][0] - 1.5 * PERIOD) < 2 * STEP


def test_short_conversion_fails():
    codes = [12, 38, 64, 89, 115, 140, 166, 192, 217, 243]
    with pytest.raises(ngspice.SimulationError):
        converter.conversions(run(codes, done_delay=7.5), VDD, PERIOD)


def test_missing_conversion_fails():
    with pytest.raises(ngspice.SimulationError):
        converter.conversions(run([12, 38, 64]), VDD, PERIOD)
