#------------------------------------------------------------------------------
# test_secant_search.py    Tests of the secant offset searches
#------------------------------------------------------------------------------
import math

import pytest

import offset_search
from offset_search import SearchError

RESOLUTION = 20e-6
LIMIT = 0.2
HALF = RESOLUTION / 2


class Latch:
    """Decision high above 'offset'. The differential voltage is gain * (v - zero), with
    its zero 'gap' below the offset, and grows only logarithmically beyond 'swing' volts
    where a swing is given, as a latch read in regeneration does."""

    def __init__(self, offset, gain=800.0, gap=0.0, swing=None):
        self.offset, self.gain, self.gap, self.swing = offset, gain, gap, swing
        self.runs = 0

    def differential(self, v):
        linear = self.gain * (v - (self.offset - self.gap))
        return linear if self.swing is None else self.swing * math.asinh(linear / self.swing)

    def __call__(self, v):
        self.runs += 1
        return v > self.offset, self.differential(v)


def search(latch, guess=0.0, width=1e-3, **options):
    return offset_search.secant_threshold(latch, guess, width, RESOLUTION, LIMIT, **options)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
@pytest.mark.parametrize("offset, runs", [(0.43e-3, 5), (-0.61e-3, 5), (3.1e-3, 6), (-7.42e-3, 6)])
def test_finds_the_offset_of_either_sign(offset, runs):
    latch = Latch(offset)
    found = search(latch)
    assert abs(found.offset - offset) <= HALF
    assert found.confirmed
    assert latch.runs <= runs


def test_is_not_off_by_a_factor():
    found = search(Latch(4e-3))
    assert 3.99e-3 < found.offset < 4.01e-3
    assert abs(found.zero - 4e-3) < 1e-6
    assert abs(found.slope - 800.0) < 1.0


def test_a_known_slope_saves_a_run():
    latch = Latch(0.06e-3)
    found = search(latch, slope=800.0)
    assert found.confirmed and abs(found.offset - 0.06e-3) <= HALF
    assert latch.runs == 3


def test_a_close_guess_is_only_confirmed():
    latch = Latch(-2.503e-3)
    found = search(latch, guess=-2.5e-3, width=2 * RESOLUTION)
    assert found.confirmed and found.offset == -2.5e-3
    assert latch.runs == 2


def test_the_gap_moves_the_confirmation_off_the_zero():
    # The zero lies 60 uV below the threshold: without the gap the confirmation fails
    # and the bisection takes over; with it the first confirmation holds.
    plain, told = Latch(0.07e-3, gap=60e-6), Latch(0.07e-3, gap=60e-6)
    without = search(plain, slope=800.0)
    within = search(told, slope=800.0, gap=lambda zero: 60e-6)
    assert not without.confirmed and abs(without.offset - 0.07e-3) <= HALF
    assert within.confirmed and abs(within.offset - 0.07e-3) <= HALF
    assert told.runs == 3 < plain.runs


@pytest.mark.parametrize("gap", [30e-6, -30e-6, 50e-6, -50e-6])
def test_an_estimate_a_step_or_two_off_is_walked_to_the_offset(gap):
    # Without the gap the confirming decisions agree; single decisions then walk to
    # the offset on either side: two runs for the secant, two to confirm and one a
    # resolution walked
    latch = Latch(0.373e-3, gap=gap)
    found = search(latch, slope=800.0)
    assert not found.confirmed
    assert abs(found.offset - 0.373e-3) <= HALF
    assert latch.runs <= 4 + math.ceil(abs(gap) / RESOLUTION + 0.5)


def test_a_walk_that_does_not_reach_the_offset_hands_over_to_the_bisection():
    latch = Latch(-0.52e-3, gap=0.15e-3)
    found = search(latch, slope=800.0)
    assert not found.confirmed
    assert abs(found.offset - (-0.52e-3)) <= HALF


@pytest.mark.parametrize("offset", [0.6e-3, -2.7e-3, 9.3e-3])
def test_a_squeezed_differential_takes_no_more_runs_than_the_bisection(offset):
    latch, runs = Latch(offset, swing=0.1), []
    found = search(latch, width=5e-3)
    offset_search.threshold(lambda v: runs.append(v) or v > offset, 0.0, 5e-3, RESOLUTION, LIMIT)
    assert abs(found.offset - offset) <= HALF
    assert latch.runs <= len(runs)


#------------------------------------------------------------------------------
# Fallback to the bisection
#------------------------------------------------------------------------------
def test_a_differential_that_falls_hands_over_to_the_bisection():
    latch = Latch(0.8e-3, gain=-800.0)
    found = search(latch)
    assert not found.confirmed
    assert abs(found.offset - 0.8e-3) <= HALF


def test_a_differential_far_from_the_decision_hands_over_to_the_bisection():
    latch = Latch(-1.7e-3, gap=-0.9e-3)
    found = search(latch)
    assert not found.confirmed
    assert abs(found.offset - (-1.7e-3)) <= HALF


def test_a_flat_differential_hands_over_to_the_bisection():
    runs = []

    def flat(v):
        runs.append(v)
        return v > 2.2e-3, 0.5

    found = search(flat)
    assert not found.confirmed and found.zero is None
    assert abs(found.offset - 2.2e-3) <= HALF


def test_a_swapped_comparator_fails():
    with pytest.raises(SearchError):
        search(lambda v: (v < 1e-3, 800.0 * (v - 1e-3)))


def test_an_offset_past_the_limit_fails():
    with pytest.raises(SearchError):
        search(Latch(0.25))


#------------------------------------------------------------------------------
# Garbled input
#------------------------------------------------------------------------------
@pytest.mark.parametrize("reading", [None, True, (True,), (1, 0.1), (True, math.nan), (False, "0.1"), (None, 0.0)])
def test_a_garbled_reading_fails(reading):
    with pytest.raises(SearchError):
        search(lambda v: reading)


@pytest.mark.parametrize("guess, width, slope", [(math.nan, 1e-3, None), (0.0, -1e-3, None), (0.0, math.inf, None),
                                                 (0.3, 1e-3, None), (0.0, 1e-3, -800.0), (0.0, 1e-3, math.nan)])
def test_garbled_arguments_fail(guess, width, slope):
    with pytest.raises(SearchError):
        search(Latch(0.0), guess=guess, width=width, slope=slope)


def test_a_garbled_gap_fails():
    with pytest.raises(SearchError):
        search(Latch(0.5e-3), gap=lambda zero: math.nan)


#------------------------------------------------------------------------------
# Session
#------------------------------------------------------------------------------
class TrimmedLatch:
    """Offset 'start' at code 0, falling by 'step' a code, moved by 'history' after a
    forced high decision; the zero of the differential lies 'gap' below the offset."""

    def __init__(self, start, step, history=0.0, gap=0.0, shift=0.0):
        self.start, self.step, self.history, self.gap, self.shift = start, step, history, gap, shift
        self.runs = 0

    def offset(self, code, previous):
        return (self.start - self.step * code + (self.history if previous else 0.0)
                + (self.shift if previous is None else 0.0))

    def __call__(self, v, code, previous):
        self.runs += 1
        offset = self.offset(code, previous)
        return v > offset, 800.0 * (v - offset + self.gap)


def test_the_session_learns_slope_and_gap():
    latch = TrimmedLatch(3.3e-3, 1e-3, gap=45e-6)
    session = offset_search.SecantSearch(latch, RESOLUTION, LIMIT)
    session.find(0, None, 0.0, 1e-3)
    assert session.slope == pytest.approx(800.0)
    assert session.gap(0.0) == pytest.approx(45e-6, abs=HALF)
    latch.runs = 0
    found = session.find(1, None, 2.3e-3, 2 * RESOLUTION)
    assert abs(found - 2.3e-3) <= HALF
    assert latch.runs == 2 and session.last.confirmed


def test_forget_drops_the_gap_and_keeps_the_slope():
    session = offset_search.SecantSearch(TrimmedLatch(1e-3, 1e-3, gap=45e-6), RESOLUTION, LIMIT)
    session.find(0, None, 0.0, 1e-3)
    session.forget()
    assert session.gap(0.0) == 0.0
    assert session.predict(1e-3) == 1e-3
    assert session.slope == pytest.approx(800.0)


def test_the_session_counts_its_fallbacks():
    session = offset_search.SecantSearch(TrimmedLatch(1e-3, 1e-3, gap=0.3e-3), RESOLUTION, LIMIT)
    session.find(0, None, 0.0, 1e-3)
    assert (session.searches, session.fallbacks) == (1, 1)


def test_session_readings_are_checked():
    session = offset_search.SecantSearch(lambda v, code, previous: (1, 0.0), RESOLUTION, LIMIT)
    with pytest.raises(SearchError):
        session.find(0, None, 0.0, 1e-3)


@pytest.mark.parametrize("start, history, shift, code", [(20.3e-3, 0.0, 0.0, 20), (-30.8e-3, 0.0, 0.0, -31),
                                                         (10.3e-3, -0.8e-3, 0.0, 10), (10.3e-3, 0.0, 3.4e-3, 10),
                                                         (10.3e-3, 0.0, -1.5e-3, 10)])
def test_best_code_agrees_with_the_bisection(start, history, shift, code):
    secant = TrimmedLatch(start, 1e-3, history=history, gap=30e-6, shift=shift)
    plain = TrimmedLatch(start, 1e-3, history=history, shift=shift)
    session = offset_search.SecantSearch(secant, RESOLUTION, LIMIT)
    found = offset_search.best_code(lambda v, c, p: secant(v, c, p)[0], 1e-3, RESOLUTION, LIMIT, refine_width=0.1e-3, find=session.find)
    expected = offset_search.best_code(lambda v, c, p: plain(v, c, p)[0], 1e-3, RESOLUTION, LIMIT,
                                       refine_width=0.1e-3)
    assert found[0] == expected[0] == code
    assert abs(found[1] - expected[1]) <= RESOLUTION
    for previous in (0, 1):
        assert abs(found[2][previous] - secant.offset(code, previous)) <= HALF
    assert secant.runs < plain.runs
