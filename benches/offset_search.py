#------------------------------------------------------------------------------
# offset_search.py    Offset searches (bisection and secant steps) and best trim code search
#------------------------------------------------------------------------------
"""Searches on a comparator given as a callable.

decide(v) answers True when the comparator output is high at differential input v,
so the offset is the input at which the answer changes from False to True. Trim
searches take decide(v, code, previous), the answer at code 'code' after a forced
previous decision 'previous' (0 or 1), or with no decision before it (None). The
offset falls as the code rises.

The secant searches take probe(v), which answers the decision together with the
latch's differential voltage early in regeneration. That voltage rises through zero
near the offset and is close to linear there, so a secant step lands near the offset
in a run or two. Its zero sits a little way from the decision threshold, because the
latch's own mismatch acts after it is read, so the gap is learnt from earlier searches.
"""
import collections
import math

CODE_LOW = -64
CODE_HIGH = 63
HISTORIES = (0, 1)
# Codes that the best-code search may walk from the sign change of its first search
MAX_WALK = 8

# Secant search
SECANT_STEPS = 8
NEAR = 4
REACH = 4
WALK = 3
GAP_SAMPLES = 6


class SearchError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _answer(decide, *arguments):
    answer = decide(*arguments)
    if not isinstance(answer, bool):
        raise SearchError(f"decision at {arguments!r} is not True or False: {answer!r}")
    return answer


#------------------------------------------------------------------------------
# Offset
#------------------------------------------------------------------------------
def _narrow(decide, low, high, resolution):
    while high - low > resolution:
        middle = (low + high) / 2
        if _answer(decide, middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def bisect(decide, low, high, resolution):
    """Offset between low and high, to within resolution."""
    low, high = _number("low end", low), _number("high end", high)
    resolution = _number("resolution", resolution)
    if resolution <= 0 or high <= low:
        raise SearchError(f"bracket {low:g} to {high:g} or resolution {resolution:g} is empty")
    if _answer(decide, low):
        raise SearchError(f"decision at the low end {low:g} is already high")
    if not _answer(decide, high):
        raise SearchError(f"decision at the high end {high:g} is still low")
    return _narrow(decide, low, high, resolution)


def threshold(decide, guess, width, resolution, limit):
    """Offset near guess. The bracket guess +- width is widened by doubling until it
    holds the offset, and never past +- limit.

    A simulated comparator's decision is not a clean step: within a band of some tens
    of microvolts it depends on the solver's time steps. A bracket that falls from high
    to low inside that band is widened on both sides until its ends are clear; one that
    still falls at +- limit belongs to a comparator that works the wrong way round."""
    guess, width = _number("guess", guess), _number("width", width)
    resolution, limit = _number("resolution", resolution), _number("limit", limit)
    if width <= 0 or resolution <= 0 or abs(guess) >= limit:
        raise SearchError(f"guess {guess:g}, width {width:g} or limit {limit:g} is unusable")
    low, high = max(guess - width, -limit), min(guess + width, limit)
    low_high, high_high = _answer(decide, low), _answer(decide, high)
    step = width
    while low_high and not high_high:
        if low <= -limit and high >= limit:
            raise SearchError(f"decision falls from {low:g} to {high:g}: not a comparator")
        step *= 2
        low, high = max(guess - step, -limit), min(guess + step, limit)
        low_high, high_high = _answer(decide, low), _answer(decide, high)
    while low_high or not high_high:
        step *= 2
        if low_high:
            if low <= -limit:
                raise SearchError(f"offset lies below {-limit:g}")
            high, low = low, max(low - step, -limit)
            low_high = _answer(decide, low)
        else:
            if high >= limit:
                raise SearchError(f"offset lies above {limit:g}")
            low, high = high, min(high + step, limit)
            high_high = _answer(decide, high)
    return _narrow(decide, low, high, resolution)


#------------------------------------------------------------------------------
# Secant search
#------------------------------------------------------------------------------
Crossing = collections.namedtuple("Crossing", "offset zero slope confirmed")


def _reading(probe, v):
    reading = probe(v)
    if not isinstance(reading, tuple) or len(reading) != 2:
        raise SearchError(f"probe at {v:g} gave {reading!r}, not a decision and a voltage")
    high, differential = reading
    if not isinstance(high, bool):
        raise SearchError(f"decision at {v:g} is not True or False: {high!r}")
    return high, _number(f"differential voltage at {v:g}", differential)


def _ends(readings):
    """Highest input whose differential voltage is negative and lowest whose voltage is
    not, or None where the readings do not bracket zero volts."""
    below = [v for v, (_, differential) in readings.items() if differential < 0]
    above = [v for v, (_, differential) in readings.items() if differential >= 0]
    return (max(below), min(above)) if below and above else None


def _line(readings, weights=None):
    """Zero and slope of the line through the ends of the bracket of zero volts, each
    voltage scaled by its weight, or through the two readings nearest zero volts where
    all lie on one side. None where that line does not rise."""
    weights = weights or {}
    ends = _ends(readings)
    if ends is None and len(readings) < 2:
        return None
    if ends is None:
        ends = sorted(readings, key=lambda v: abs(readings[v][1]))[:2]
    (first, first_volts), (second, second_volts) = ((v, readings[v][1] * weights.get(v, 1.0)) for v in ends)
    slope = (second_volts - first_volts) / (second - first)
    if not slope > 0 or not math.isfinite(slope):
        return None
    return first - first_volts / slope, slope


def _illinois(readings, weights, newest, kept):
    """Halve the voltage of the bracket end that two steps in a row left in place, the
    Illinois rule, so that a curved voltage does not stall the steps on one side.
    Returns the side that the newest reading took, 'below' or 'above'."""
    ends = _ends(readings)
    if ends is None or newest not in ends:
        return None
    side = "below" if newest == ends[0] else "above"
    if side == kept:
        other = ends[1] if side == "below" else ends[0]
        weights[other] = weights.get(other, 1.0) / 2
    return side


def secant_threshold(probe, guess, width, resolution, limit, slope=None, gap=None, steps=SECANT_STEPS):
    """Offset near guess by secant steps on the differential voltage, confirmed by a
    decision resolution / 2 to each side of the estimate.

    probe(v) answers (decision, differential voltage). A guess within NEAR resolutions of
    the offset (width no larger than that) is confirmed at once. Otherwise single runs
    step along the secant, starting from the given slope or from a second run 'width'
    away, until an estimate falls within NEAR resolutions of a run. gap(zero) is the
    expected offset minus the zero of the differential voltage. Where both confirming
    decisions agree, single decisions walk one resolution at a time toward the offset,
    at most WALK of them. A walk that does not find it, confirming decisions that
    disagree, a line that does not rise or too many steps hands the search to the
    bisection, on the tightest bracket that the decisions so far give or else through
    threshold(), so the offset is never less exact than there."""
    guess, width = _number("guess", guess), _number("width", width)
    resolution, limit = _number("resolution", resolution), _number("limit", limit)
    if width <= 0 or resolution <= 0 or abs(guess) >= limit:
        raise SearchError(f"guess {guess:g}, width {width:g} or limit {limit:g} is unusable")
    if slope is not None and not _number("slope", slope) > 0:
        raise SearchError(f"slope {slope:g} does not rise")
    half = resolution / 2
    readings = {}

    def read(v):
        if v not in readings:
            readings[v] = _reading(probe, v)
        return readings[v]

    def decide(v):
        return read(v)[0]

    def offset_of(zero):
        expected = 0.0 if gap is None else _number("gap", gap(zero))
        return min(max(zero + expected, half - limit), limit - half)

    def crossing(offset, confirmed):
        line = _line(readings)
        return Crossing(offset, *(line or (None, None)), confirmed)

    def bisected(centre, width):
        highs = [v for v, (high, _) in readings.items() if high]
        lows = [v for v, (high, _) in readings.items() if not high and highs and v < min(highs)]
        if lows:
            return crossing(_narrow(decide, max(lows), min(highs), resolution), False)
        return crossing(threshold(decide, centre, width, resolution, limit), False)

    # Secant steps
    estimate = guess
    if width > NEAR * resolution:
        weights, kept = {}, None
        _, differential = read(guess)
        if slope is None:
            other = guess - width if differential > 0 else guess + width
            read(min(max(other, -limit), limit))
            line = _line(readings)
        else:
            line = (guess - differential / slope, slope)
        for step in range(steps + 1):
            if line is None:
                return bisected(guess, width)
            last = min(readings, key=lambda v: abs(readings[v][1]))
            reach = REACH * max(width, max(readings) - min(readings))
            estimate = offset_of(min(max(line[0], last - reach), last + reach))
            if min(abs(estimate - v) for v in readings) <= NEAR * resolution:
                break
            if step == steps:
                return bisected(estimate, width)
            read(estimate)
            kept = _illinois(readings, weights, estimate, kept)
            line = _line(readings, weights)

    # Confirmation, and where both decisions agree a walk of single resolutions
    # toward the offset, since the estimate is most often off by one or two
    low, high = max(estimate - half, -limit), min(estimate + half, limit)
    below, above = decide(low), decide(high)
    if not below and above:
        return crossing(estimate, True)
    if below and not above:
        return bisected(estimate, half)
    point, step = (low, -resolution) if below else (high, resolution)
    for _ in range(WALK):
        following = point + step
        if abs(following) > limit:
            break
        if decide(following) != below:
            return crossing((point + following) / 2, False)
        point = following
    return bisected(point, NEAR * resolution)


class SecantSearch:
    """Secant searches in one comparator session. probe(v, code, previous) answers the
    decision and the differential voltage. Each search starts from the slope of the
    last one, and the gap between threshold and zero is the mean of the last few."""

    def __init__(self, probe, resolution, limit):
        self.probe = probe
        self.resolution, self.limit = _number("resolution", resolution), _number("limit", limit)
        self.slope = None
        self.gaps = collections.deque(maxlen=GAP_SAMPLES)
        self.found = {}
        self.last = None
        self.searches = 0
        self.fallbacks = 0

    def forget(self):
        """Drop the offsets and gaps found so far, as after a change of temperature. The
        slope is kept as a first step, which the next search corrects."""
        self.gaps.clear()
        self.found.clear()

    def gap(self, zero):
        return sum(self.gaps) / len(self.gaps) if self.gaps else 0.0

    def predict(self, zero):
        """Expected offset where the differential voltage crosses zero at 'zero'."""
        return _number("zero", zero) + self.gap(zero)

    def find(self, code, previous, guess, width):
        """Offset at a code after a forced previous decision (0, 1 or None). An offset
        found before in this session is not searched again."""
        if (code, previous) in self.found:
            self.last = self.found[code, previous]
            return self.last.offset
        found = secant_threshold(lambda v: self.probe(v, code, previous), guess, width, self.resolution,
                                 self.limit, self.slope, self.gap)
        self.found[code, previous] = found
        self.searches += 1
        self.fallbacks += not found.confirmed
        if found.zero is not None:
            self.slope = found.slope
            self.gaps.append(found.offset - found.zero)
        self.last = found
        return found.offset


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [_number("offset", value) for value in values]
    if not values:
        raise SearchError("no offsets to compare")
    return max(values, key=abs)


#------------------------------------------------------------------------------
# Trim code
#------------------------------------------------------------------------------
def first_high_code(decide_at_zero, low=CODE_LOW, high=CODE_HIGH):
    """Lowest code whose offset is negative, from decisions at zero input."""
    if isinstance(low, bool) or isinstance(high, bool) or not (isinstance(low, int) and isinstance(high, int)):
        raise SearchError(f"codes {low!r} and {high!r} are not integers")
    if high <= low:
        raise SearchError(f"code range {low} to {high} is empty")
    if _answer(decide_at_zero, low):
        raise SearchError(f"offset is negative already at code {low}: outside the trim range")
    if not _answer(decide_at_zero, high):
        raise SearchError(f"offset is still positive at code {high}: outside the trim range")
    while high - low > 1:
        middle = (low + high) // 2
        if _answer(decide_at_zero, middle):
            high = middle
        else:
            low = middle
    return high


def _bisection(decide, resolution, limit):
    return lambda code, previous, guess, width: threshold(lambda v: decide(v, code, previous), guess, width,
                                                          resolution, limit)


def offset_at_code(decide, code, guess, width, resolution, limit, histories=HISTORIES, find=None, shifts=None,
                   known=None):
    """Worse offset over the forced previous decisions, with each history's offset.
    find(code, previous, guess, width) does each search, by bisection on decide unless
    given. A history with a shift (its offset less the estimate, at a neighbouring code)
    is searched from guess plus that shift in a bracket of two resolutions, and one in
    'known' is not searched again."""
    find = find or _bisection(decide, resolution, limit)
    found = {}
    for previous in histories:
        if known and previous in known:
            found[previous] = known[previous]
        elif shifts and previous in shifts:
            found[previous] = find(code, previous, guess + shifts[previous], 2 * resolution)
        else:
            found[previous] = find(code, previous, guess, width)
    return worst(found.values()), found


def best_code(decide, width, resolution, limit, search_history=None, histories=HISTORIES, refine_width=None,
              max_walk=MAX_WALK, find=None):
    """The code that best cancels the offset. The sign change is found with decisions at
    zero input after 'search_history', each neighbour's offset is estimated after the
    same history, and then measured after each of 'histories' in a bracket of
    +- refine_width around the estimate (widened as needed). The second neighbour starts
    from the first one's shift of each history from its estimate. The history-averaged
    offsets of the pair must have opposite signs: where the first search's history
    moved the sign change, the pair walks one code at a time towards it, at most
    'max_walk' codes. Of the pair that holds the sign change, the code with the smaller
    worse-history offset is taken. Returns the code, its worse-history offset and that
    offset after each history. find is as in offset_at_code()."""
    refine_width = width if refine_width is None else _number("refine width", refine_width)
    find = find or _bisection(decide, resolution, limit)
    above = first_high_code(lambda code: decide(0.0, code, search_history))
    found = {}
    shifts = None
    for code, guess in ((above - 1, width / 2), (above, -width / 2)):
        estimate = find(code, search_history, guess, width)
        if abs(estimate) >= limit:
            raise SearchError(f"offset at code {code} lies at the search limit")
        found[code] = offset_at_code(decide, code, estimate, refine_width, resolution, limit, histories, find, shifts,
                                     known={search_history: estimate})
        shifts = {previous: offset - estimate for previous, offset in found[code][1].items()}

    def centre(code):
        return sum(found[code][1].values()) / len(found[code][1])

    low, high = above - 1, above
    for walked in range(max_walk + 1):
        if centre(low) < 0 and low > CODE_LOW:
            new, neighbour = low - 1, low
        elif centre(high) > 0 and high < CODE_HIGH:
            new, neighbour = high + 1, high
        else:
            break
        if walked == max_walk:
            raise SearchError(f"the sign change after forced decisions lies more than {max_walk} codes "
                              f"from the one found at zero input (code {above})")
        found[new] = offset_at_code(decide, new, centre(neighbour), refine_width, resolution, limit, histories, find)
        low, high = min(new, neighbour), max(new, neighbour)
    below_worse, above_worse = found[low][0], found[high][0]
    code = low if abs(below_worse) <= abs(above_worse) else high
    return code, found[code][0], found[code][1]
