#------------------------------------------------------------------------------
# test_offset_search.py    Tests of the offset and trim code searches
#------------------------------------------------------------------------------
import math

import pytest

import offset_search
from offset_search import SearchError

RESOLUTION = 20e-6
LIMIT = 0.2


def comparator(offset):
    """Output high when the input is above the offset."""
    return lambda v: v > offset


class TrimmedComparator:
    """Offset of 'start' at code 0, falling by 'step' a code, plus a history shift."""

    def __init__(self, start, step, history=0.0):
        self.start, self.step, self.history = start, step, history
        self.calls = 0

    def offset(self, code, previous):
        return self.start - self.step * code + (self.history if previous else 0.0)

    def __call__(self, v, code, previous):
        self.calls += 1
        return v > self.offset(code, previous)


#------------------------------------------------------------------------------
# Bisection
#------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [3.1e-3, -7.42e-3, 0.0])
def test_bisect_finds_offset_of_either_sign(offset):
    found = offset_search.bisect(comparator(offset), -0.05, 0.05, RESOLUTION)
    assert abs(found - offset) <= RESOLUTION / 2


def test_bisect_is_not_off_by_a_factor():
    found = offset_search.bisect(comparator(4e-3), -0.05, 0.05, RESOLUTION)
    assert 3.98e-3 < found < 4.02e-3


def test_bisect_rejects_a_bracket_that_does_not_bracket():
    with pytest.raises(SearchError):
        offset_search.bisect(comparator(0.08), -0.05, 0.05, RESOLUTION)
    with pytest.raises(SearchError):
        offset_search.bisect(comparator(-0.08), -0.05, 0.05, RESOLUTION)


def test_bisect_rejects_a_swapped_comparator():
    with pytest.raises(SearchError):
        offset_search.bisect(lambda v: v < 1e-3, -0.05, 0.05, RESOLUTION)


@pytest.mark.parametrize("low, high, resolution", [(0.05, -0.05, RESOLUTION), (-0.05, 0.05, 0.0),
                                                   (None, 0.05, RESOLUTION), (-0.05, math.nan, RESOLUTION)])
def test_bisect_rejects_garbled_input(low, high, resolution):
    with pytest.raises(SearchError):
        offset_search.bisect(comparator(0.0), low, high, resolution)


def test_decision_that_is_not_a_bool_fails():
    with pytest.raises(SearchError):
        offset_search.bisect(lambda v: None, -0.05, 0.05, RESOLUTION)
    with pytest.raises(SearchError):
        offset_search.bisect(lambda v: 1.0 if v > 0 else 0.0, -0.05, 0.05, RESOLUTION)


#------------------------------------------------------------------------------
# Widening bracket
#------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.5e-3, 37e-3, -61e-3])
def test_threshold_widens_toward_the_offset(offset):
    found = offset_search.threshold(comparator(offset), 0.0, 1e-3, RESOLUTION, LIMIT)
    assert abs(found - offset) <= RESOLUTION / 2


def test_threshold_stops_at_the_limit():
    with pytest.raises(SearchError):
        offset_search.threshold(comparator(0.3), 0.0, 1e-3, RESOLUTION, LIMIT)
    with pytest.raises(SearchError):
        offset_search.threshold(comparator(-0.3), 0.0, 1e-3, RESOLUTION, LIMIT)


def test_threshold_rejects_a_falling_decision():
    with pytest.raises(SearchError):
        offset_search.threshold(lambda v: v < 0.0, 0.0, 1e-3, RESOLUTION, LIMIT)


class FuzzyComparator:
    """A step at 'offset' whose answer is inverted within 'band' below and above it,
    as a solver's time steps can make it; the answers are fixed, not random."""

    def __init__(self, offset, band):
        self.offset, self.band = offset, band

    def __call__(self, v):
        if abs(v - self.offset) < self.band:
            return v < self.offset
        return v > self.offset


def test_threshold_widens_past_a_fuzzy_band():
    fuzzy = FuzzyComparator(38.7e-3, 60e-6)
    found = offset_search.threshold(fuzzy, 38.7e-3, 2 * RESOLUTION, RESOLUTION, LIMIT)
    assert abs(found - 38.7e-3) <= 60e-6 + RESOLUTION


def test_threshold_rejects_garbled_input():
    with pytest.raises(SearchError):
        offset_search.threshold(comparator(0.0), 0.0, -1e-3, RESOLUTION, LIMIT)
    with pytest.raises(SearchError):
        offset_search.threshold(comparator(0.0), math.inf, 1e-3, RESOLUTION, LIMIT)


#------------------------------------------------------------------------------
# Worst value
#------------------------------------------------------------------------------
def test_worst_keeps_sign_in_both_orders():
    assert offset_search.worst([0.2e-3, -0.7e-3]) == -0.7e-3
    assert offset_search.worst([-0.7e-3, 0.2e-3]) == -0.7e-3
    assert offset_search.worst([0.9e-3, -0.3e-3]) == 0.9e-3
    assert offset_search.worst([-0.3e-3, 0.9e-3]) == 0.9e-3


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(SearchError):
        offset_search.worst([])
    with pytest.raises(SearchError):
        offset_search.worst([1e-3, math.nan])


#------------------------------------------------------------------------------
# Trim code
#------------------------------------------------------------------------------
@pytest.mark.parametrize("start, expected", [(20.3e-3, 21), (-30.6e-3, -30), (0.4e-3, 1), (-0.4e-3, 0)])
def test_first_high_code_is_the_first_negative_offset(start, expected):
    trimmed = TrimmedComparator(start, 1e-3)
    found = offset_search.first_high_code(lambda code: trimmed(0.0, code, 0))
    assert found == expected
    assert trimmed.calls <= 9


@pytest.mark.parametrize("start", [70e-3, -70e-3])
def test_first_high_code_outside_the_range_fails(start):
    trimmed = TrimmedComparator(start, 1e-3)
    with pytest.raises(SearchError):
        offset_search.first_high_code(lambda code: trimmed(0.0, code, 0))


def test_first_high_code_rejects_garbled_range():
    with pytest.raises(SearchError):
        offset_search.first_high_code(lambda code: code > 0, 5, -5)
    with pytest.raises(SearchError):
        offset_search.first_high_code(lambda code: code > 0, -64.0, 63)


@pytest.mark.parametrize("start, code", [(20.3e-3, 20), (20.7e-3, 21), (-30.2e-3, -30), (-30.8e-3, -31)])
def test_best_code_takes_the_closer_neighbour(start, code):
    trimmed = TrimmedComparator(start, 1e-3)
    found, offset, histories = offset_search.best_code(trimmed, 1e-3, RESOLUTION, LIMIT)
    assert found == code
    assert abs(offset - trimmed.offset(code, 0)) <= RESOLUTION
    assert set(histories) == {0, 1}
    assert abs(offset) < 0.5e-3


def test_best_code_uses_the_worse_history():
    # code 10 leaves +0.3 mV after a low decision and -0.5 mV after a high one,
    # code 11 leaves -0.7 mV and -1.5 mV, so code 10 wins with -0.5 mV.
    trimmed = TrimmedComparator(10.3e-3, 1e-3, history=-0.8e-3)
    found, offset, histories = offset_search.best_code(trimmed, 1e-3, RESOLUTION, LIMIT)
    assert found == 10
    assert abs(offset - (-0.5e-3)) <= RESOLUTION
    assert abs(histories[0] - 0.3e-3) <= RESOLUTION


def test_best_code_refines_from_a_cheap_estimate():
    # The estimate after no decision is 1.2 mV off the history offsets, far outside
    # the narrow refine bracket, which must widen to reach them.
    trimmed = TrimmedComparator(10.3e-3, 1e-3, history=1.2e-3)
    found, offset, histories = offset_search.best_code(trimmed, 1e-3, RESOLUTION, LIMIT, refine_width=0.1e-3)
    assert found == 11
    assert abs(histories[0] - (-0.7e-3)) <= RESOLUTION
    assert abs(histories[1] - 0.5e-3) <= RESOLUTION
    assert abs(offset - (-0.7e-3)) <= RESOLUTION


def test_offset_at_code_reports_each_history():
    trimmed = TrimmedComparator(2e-3, 1e-3, history=0.6e-3)
    worse, found = offset_search.offset_at_code(trimmed, 0, 0.0, 1e-3, RESOLUTION, LIMIT)
    assert abs(found[0] - 2e-3) <= RESOLUTION
    assert abs(found[1] - 2.6e-3) <= RESOLUTION
    assert worse == found[1]


class ShiftedComparator(TrimmedComparator):
    """A comparator whose one-cycle decisions (no previous decision) sit 'shift' away
    from its decisions after a forced previous decision of either polarity."""

    def __init__(self, start, step, shift):
        super().__init__(start, step)
        self.shift = shift

    def offset(self, code, previous):
        return self.start - self.step * code + (self.shift if previous is None else 0.0)


@pytest.mark.parametrize("shift", [1.5e-3, -1.5e-3, 3.4e-3, -3.4e-3])
def test_best_code_walks_to_the_sign_change_after_forced_decisions(shift):
    # Forced-history offsets: +0.3 mV at code 10 and -0.7 mV at code 11. The one-cycle
    # search finds its sign change one to four codes away, in either direction.
    trimmed = ShiftedComparator(10.3e-3, 1e-3, shift)
    found, offset, histories = offset_search.best_code(trimmed, 1e-3, RESOLUTION, LIMIT, refine_width=0.1e-3)
    assert found == 10
    assert abs(offset - 0.3e-3) <= RESOLUTION
    assert abs(histories[0] - 0.3e-3) <= RESOLUTION and abs(histories[1] - 0.3e-3) <= RESOLUTION


def test_best_code_fails_when_the_sign_change_is_out_of_walking_reach():
    trimmed = ShiftedComparator(10.3e-3, 1e-3, 12.5e-3)
    with pytest.raises(SearchError):
        offset_search.best_code(trimmed, 1e-3, RESOLUTION, LIMIT, refine_width=0.1e-3, max_walk=8)
