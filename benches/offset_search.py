#------------------------------------------------------------------------------
# offset_search.py    Offset bisection and best trim code search
#------------------------------------------------------------------------------
"""Searches on a comparator given as a callable.

decide(v) answers True when the comparator output is high at differential input v,
so the offset is the input at which the answer changes from False to True. Trim
searches take decide(v, code, previous), the answer at code 'code' after a forced
previous decision 'previous' (0 or 1), or with no decision before it (None). The
offset falls as the code rises.
"""
import math

CODE_LOW = -64
CODE_HIGH = 63
HISTORIES = (0, 1)
# Codes that the best-code search may walk from the sign change of its first search
MAX_WALK = 8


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


def offset_at_code(decide, code, guess, width, resolution, limit, histories=HISTORIES):
    """Worse offset over the forced previous decisions, with each history's offset."""
    found = {previous: threshold(lambda v: decide(v, code, previous), guess, width, resolution, limit)
             for previous in histories}
    return worst(found.values()), found


def best_code(decide, width, resolution, limit, search_history=None, histories=HISTORIES, refine_width=None,
              max_walk=MAX_WALK):
    """The code that best cancels the offset. The sign change is found with decisions at
    zero input after 'search_history', each neighbour's offset is estimated after the
    same history, and then measured after each of 'histories' in a bracket of
    +- refine_width around the estimate (widened as needed). The history-averaged
    offsets of the pair must have opposite signs: where the first search's history
    moved the sign change, the pair walks one code at a time towards it, at most
    'max_walk' codes. Of the pair that holds the sign change, the code with the smaller
    worse-history offset is taken. Returns the code, its worse-history offset and that
    offset after each history."""
    refine_width = width if refine_width is None else _number("refine width", refine_width)
    above = first_high_code(lambda code: decide(0.0, code, search_history))
    found = {}
    for code, guess in ((above - 1, width / 2), (above, -width / 2)):
        estimate = threshold(lambda v: decide(v, code, search_history), guess, width, resolution, limit)
        if abs(estimate) >= limit:
            raise SearchError(f"offset at code {code} lies at the search limit")
        found[code] = offset_at_code(decide, code, estimate, refine_width, resolution, limit, histories)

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
        found[new] = offset_at_code(decide, new, centre(neighbour), refine_width, resolution, limit, histories)
        low, high = min(new, neighbour), max(new, neighbour)
    below_worse, above_worse = found[low][0], found[high][0]
    code = low if abs(below_worse) <= abs(above_worse) else high
    return code, found[code][0], found[code][1]
