#------------------------------------------------------------------------------
# procedure.py    Production trim of the comparator offset
#------------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass

CODE_LOW, CODE_HIGH = -64, 63
UPPER_HALF = 128

# Nominal die
VCM         = 0.9
LSB         = 1 / 256
STEP        = 0.81e-3     # middle step at tt, trim bench on the drawn comparator; 0.67 to 0.92 mV over corners
ATTENUATION = 1 / 1.0207  # Ctot / (Ctot + Cp), 2566.9 and 53.2 fF, model bench at tt on the drawn CDAC
STEP_SPREAD = 0.25

# Ramps in vin
COARSE_HALF_WIDTH = 80e-3
COARSE_SPACING    = 4e-3
FINE_HALF_WIDTH   = 2e-3
FINE_POINTS       = 33
EDGE              = 0.6e-3
MOVES             = 4

# Codes
SECANT_SPAN   = 8
FURTHER_CODES = 4


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code:        int      # -64 to 63
    offset:      float    # left at the code, V
    transition:  float    # 127/128 transition at the code, V
    step:        float    # local step, V a code
    conversions: int
    offsets:     tuple    # (code, offset) pairs measured


def _number(name, value, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TrimError(f"{name} is not a finite number: {value!r}")
    if not low < value <= high:
        raise TrimError(f"{name} {value!r} is outside {low} to {high}")
    return float(value)


def _clamp(code):
    return min(max(code, CODE_LOW), CODE_HIGH)


def _millivolts(volts):
    return f"{volts * 1e3:+.2f} mV"


#------------------------------------------------------------------------------
# Die access
#------------------------------------------------------------------------------
class _Tester:
    """The die, its conversion count and the mapping between offset and vin."""

    def __init__(self, die, vcm, attenuation):
        if not callable(die):
            raise TrimError(f"the die must be a function of (trim code, vin list), not {die!r}")
        self.die, self.vcm, self.attenuation = die, vcm, attenuation
        self.conversions = 0

    def vin(self, offset):
        return self.vcm + offset / self.attenuation

    def offset(self, vin):
        return (vin - self.vcm) * self.attenuation

    def convert(self, code, vins):
        # A copy goes to the die, because a die may alter the list it is given
        codes = self.die(code, list(vins))
        self.conversions += len(vins)
        if isinstance(codes, (str, bytes)) or not hasattr(codes, "__len__"):
            raise TrimError(f"the die gave {codes!r} at trim code {code}, not a list of codes")
        if len(codes) != len(vins):
            raise TrimError(f"the die gave {len(codes)} codes for {len(vins)} inputs at trim code {code}")
        for vin, value in zip(vins, codes):
            if isinstance(value, bool) or not isinstance(value, numbers.Integral):
                raise TrimError(f"the die gave {value!r} at trim code {code} and vin {vin:.6f} V, "
                                "not an integer code")
            if not 0 <= value <= 255:
                raise TrimError(f"the die gave code {value} at trim code {code} and vin {vin:.6f} V, "
                                "outside 0 to 255")
        return [int(value) for value in codes]

    def ramp(self, code, center, half_width, spacing):
        """Codes of an evenly spaced ramp, with its lowest vin and spacing."""
        half_count = max(1, round(half_width / spacing))
        low = center - half_count * spacing
        vins = [low + index * spacing for index in range(2 * half_count + 1)]
        return self.convert(code, vins), low, spacing


#------------------------------------------------------------------------------
# Transition from code density
#------------------------------------------------------------------------------
def _below(codes):
    return sum(1 for value in codes if value < UPPER_HALF)


def _transition(codes, low, spacing):
    """127/128 transition of a ramp, or None when the ramp does not cross it.

    The count of codes of 127 or less, times the spacing, places the transition to
    a fraction of a spacing, with noise or without."""
    below = _below(codes)
    if below in (0, len(codes)):
        return None
    return low + (below - 0.5) * spacing


def _coarse_offset(tester):
    codes, low, spacing = tester.ramp(0, tester.vcm, COARSE_HALF_WIDTH, COARSE_SPACING)
    transition = _transition(codes, low, spacing)
    if transition is not None:
        return tester.offset(transition)

    high = low + (len(codes) - 1) * spacing
    # A die that converts moves by about a code a LSB over the ramp
    if max(codes) - min(codes) < (high - low) / LSB / 4:
        raise TrimError(f"the die does not convert: no 127/128 transition at trim code 0 between "
                        f"{low:.3f} and {high:.3f} V, where the codes stay from {min(codes)} to {max(codes)}")
    side, edge = ("above", high) if max(codes) < UPPER_HALF else ("below", low)
    raise TrimError(f"the offset is outside the trim's reach: the 127/128 transition at trim code 0 "
                    f"lies {side} {edge:.3f} V, an offset beyond {_millivolts(tester.offset(edge))}")


def _offset_at(tester, code, expected, half_width=FINE_HALF_WIDTH):
    """Offset at a code from a ramp about the expected offset. A ramp that misses the
    transition, or finds it near one end, is moved and run again."""
    spacing = 2 * half_width / (FINE_POINTS - 1)
    center = tester.vin(expected)
    for _ in range(MOVES + 1):
        codes, low, spacing = tester.ramp(code, center, half_width, spacing)
        high = low + (len(codes) - 1) * spacing
        transition = _transition(codes, low, spacing)
        if transition is None:
            center += (high - low) * (1 if _below(codes) else -1)
        elif low + EDGE <= transition <= high - EDGE:
            return tester.offset(transition)
        else:
            center = transition
        if abs(center - tester.vcm) > COARSE_HALF_WIDTH + half_width:
            break
    raise TrimError(f"the trim does not move the offset as expected: no 127/128 transition at trim code "
                    f"{code} near {tester.vin(expected):.4f} V")


#------------------------------------------------------------------------------
# Trim
#------------------------------------------------------------------------------
def trim_die(die, *, vcm=VCM, step=STEP, attenuation=ATTENUATION):
    """Find the trim code that best cancels the comparator offset of one die.

    die(code, vins) must convert each DC input in the list vins (V) once at trim
    code 'code' (an int from -64 to 63) and return the codes, integers from 0 to
    255, in order. vcm is the die's common mode (V), step the nominal offset change
    a trim code (V) and attenuation the nominal Ctot / (Ctot + Cp).

    The procedure ramps vin across the 127/128 transition at code 0 and takes the
    transition from the code density (41 conversions over vcm +-80 mV). It predicts
    the code from the nominal step and measures the offset there, corrects with the
    step between the two, and measures each further code until the best code is one
    it has measured. Every ramp after the first takes 33 conversions, and one that
    misses the transition is moved and run again. Most trims take 107 or 140
    conversions (three or four ramps), and rarely more than 200.

    The offsets are referred to the comparator input with the nominal attenuation,
    so they are off by the die's attenuation error (a few per cent). The code is
    not, because the measured step carries the same error.

    Returns a TrimResult: the code, the offset it leaves (V), the 127/128
    transition there (V), the local step (V a code), the conversions taken and the
    offsets measured, as (code, offset) pairs. Raises TrimError when the die gives
    a code that is not an integer from 0 to 255, when a ramp has no transition,
    when the trim does not move the offset, or when the offset is outside the
    trim's reach.
    """
    vcm = _number("vcm", vcm)
    step = _number("step", step, 0.0, 0.1)
    attenuation = _number("attenuation", attenuation, 0.0, 1.0)
    tester = _Tester(die, vcm, attenuation)

    # Code 0 and the predicted code
    start = _coarse_offset(tester)
    predicted = _clamp(round(start / step))
    expected = start - predicted * step
    uncertainty = STEP_SPREAD * abs(predicted) * step + COARSE_SPACING * attenuation
    half_width = max(FINE_HALF_WIDTH, uncertainty / attenuation)
    offsets = {predicted: _offset_at(tester, predicted, expected, half_width)}
    precise = {predicted} if half_width == FINE_HALF_WIDTH else set()

    # Keep the nominal step over a few codes, where the coarse ramp's error swamps it
    slope = step
    if abs(predicted) >= SECANT_SPAN:
        slope = (start - offsets[predicted]) / predicted
        if slope < step / 3:
            raise TrimError(f"the trim does not act: trim code {predicted} moved the offset by "
                            f"{_millivolts(start - offsets[predicted])} from code 0, against about "
                            f"{_millivolts(predicted * step)} expected")

    # Further codes by the local step
    reference = slope
    last = predicted
    for _ in range(FURTHER_CODES):
        target = _clamp(last + round(offsets[last] / slope))
        if target in precise:
            break
        offsets[target] = _offset_at(tester, target, offsets[last] - (target - last) * slope)
        if last in precise and target != last:
            local = (offsets[last] - offsets[target]) / (target - last)
            # Drop a far-off step from close codes, whose noise can swamp it
            if reference / 2 < local < 2 * reference:
                slope = local
        precise.add(target)
        last = target

    best = min(precise, key=lambda code: abs(offsets[code]))
    left = offsets[best]
    if (best == CODE_HIGH and left > slope / 2) or (best == CODE_LOW and left < -slope / 2):
        raise TrimError(f"the offset is outside the trim's reach: {_millivolts(start)} at trim code 0, "
                        f"and end code {best} still leaves {_millivolts(left)}")
    if abs(left) > slope:
        raise TrimError(f"the trim does not cancel the offset: {_millivolts(start)} at trim code 0, "
                        f"and the best code measured, {best}, leaves {_millivolts(left)}")

    return TrimResult(code=best, offset=left, transition=tester.vin(left), step=slope,
                      conversions=tester.conversions,
                      offsets=tuple(sorted((code, offsets[code]) for code in precise)))
