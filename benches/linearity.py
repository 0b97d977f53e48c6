#------------------------------------------------------------------------------
# linearity.py    DNL, INL and SNDR of a code record
#------------------------------------------------------------------------------
import math

import numpy as np

BITS = 8


class LinearityError(ValueError):
    pass


def _codes(codes, bits=BITS):
    array = np.asarray(codes)
    if array.ndim != 1 or array.size == 0:
        raise LinearityError("a record must be a non-empty list of codes")
    if not np.issubdtype(array.dtype, np.integer):
        raise LinearityError("codes must be integers")
    if array.min() < 0 or array.max() >= 1 << bits:
        raise LinearityError(f"a code lies outside 0 to {(1 << bits) - 1}")
    return array


#------------------------------------------------------------------------------
# Ramp code density
#------------------------------------------------------------------------------
def ramp_linearity(codes, bits=BITS):
    """DNL and INL in LSB of a record of a linear ramp that overranges both ends, from
    the code density. The transition into code k lies where the count of lower codes
    ends, so the widths of codes 1 to 2^bits - 2 give the DNL, with the mean width as
    one LSB, and the transitions against the straight line through the first and last
    give the INL (end-point)."""
    array = _codes(codes, bits)
    top = (1 << bits) - 1
    hits = np.bincount(array, minlength=1 << bits)
    if hits[0] == 0 or hits[top] == 0:
        raise LinearityError("the ramp does not reach both end codes")
    inner = hits[1:top].astype(float)
    if inner.sum() == 0:
        raise LinearityError("no inner code was hit")
    lsb = inner.mean()
    dnl = inner / lsb - 1
    transitions = np.concatenate(([0.0], np.cumsum(inner)))
    inl = transitions / lsb - np.arange(transitions.size)
    return {"dnl": dnl, "inl": inl, "missing": int(np.count_nonzero(inner == 0)),
            "hits_per_code": float(lsb), "dnl_max": float(np.max(np.abs(dnl))), "inl_max": float(np.max(np.abs(inl)))}


#------------------------------------------------------------------------------
# Coherent sine
#------------------------------------------------------------------------------
def sndr(codes, cycles, bits=BITS):
    """SNDR in dB of a coherently sampled sine, no window: the signal is the one bin
    of the input's cycles, and every other bin but DC is noise and distortion."""
    array = _codes(codes, bits).astype(float)
    count = array.size
    if isinstance(cycles, bool) or not isinstance(cycles, int) or not 0 < cycles < count / 2:
        raise LinearityError(f"cycles {cycles!r} must be an integer between 0 and half the record")
    if math.gcd(cycles, count) != 1:
        raise LinearityError(f"{cycles} cycles in {count} samples are not coprime, so the record repeats")
    spectrum = np.abs(np.fft.rfft(array)) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal == 0 or rest <= 0:
        raise LinearityError("the record holds no signal or no noise")
    return 10 * math.log10(signal / rest)


def quantisation_limit(amplitude, full_scale, bits=BITS):
    """SNDR in dB of an ideal quantiser for a sine of this amplitude."""
    lsb = full_scale / (1 << bits)
    return 10 * math.log10((amplitude ** 2 / 2) / (lsb ** 2 / 12))
