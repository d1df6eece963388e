import math

import numpy as np
import pytest

from measure.search import SearchError, guided_trip, level_point, trip_point


def comparator(trip, calls=None):
    def decide(value):
        if calls is not None:
            calls.append(value)
        return value > trip
    return decide


def test_finds_trip_inside_bracket():
    assert trip_point(comparator(0.37e-3), -1e-3, 1e-3, 10e-6) == pytest.approx(0.37e-3, abs=10e-6)


def test_finds_trip_far_outside_bracket():
    # A sample at 5 mV against a bracket of +-1.28 mV, which must not read as 1.28 mV.
    assert trip_point(comparator(5e-3), -1.28e-3, 1.28e-3, 10e-6) == pytest.approx(5e-3, abs=10e-6)
    assert trip_point(comparator(-9e-3), -1.28e-3, 1.28e-3, 10e-6) == pytest.approx(-9e-3, abs=10e-6)


def test_negative_and_positive_trips_are_told_apart():
    assert trip_point(comparator(-0.5e-3), -2e-3, 2e-3, 1e-6) < 0 < trip_point(comparator(0.5e-3), -2e-3, 2e-3, 1e-6)


def test_both_ends_are_tried_first():
    calls = []
    trip_point(comparator(0.0, calls), -1e-3, 1e-3, 10e-6, widenings=2)
    assert calls[:2] == [-1e-3, 1e-3]


def test_stuck_output_fails():
    with pytest.raises(SearchError, match="never changed"):
        trip_point(lambda value: True, -1e-3, 1e-3, 10e-6)
    with pytest.raises(SearchError, match="never changed"):
        trip_point(lambda value: False, -1e-3, 1e-3, 10e-6)


def test_inverted_output_fails():
    with pytest.raises(SearchError, match="inverted"):
        trip_point(lambda value: value < 0, -1e-3, 1e-3, 10e-6)


def test_garbled_bracket_fails():
    with pytest.raises(SearchError):
        trip_point(comparator(0), 1e-3, -1e-3, 10e-6)
    with pytest.raises(SearchError):
        trip_point(comparator(0), -1e-3, 1e-3, 0)


def preamplifier(gain, trip, threshold, calls=None):
    def output(value):
        if calls is not None:
            calls.append(value)
        return gain * (value - trip) + threshold
    return output


def test_level_point_of_a_known_line():
    point, slope = level_point(preamplifier(30, 0.21e-3, -6.4e-3), -6.4e-3, 0.0, 15, 10e-6)
    assert point == pytest.approx(0.21e-3, abs=1e-9)
    assert slope == pytest.approx(30)


def test_level_point_with_falling_output_and_wrong_first_slope():
    point, slope = level_point(preamplifier(-12, -3e-3, 0.0), 0.0, 5e-3, 40, 10e-6)
    assert point == pytest.approx(-3e-3, abs=1e-9)
    assert slope == pytest.approx(-12)


def test_level_point_of_a_curve_within_its_resolution():
    point, _ = level_point(lambda value: 0.05 * math.tanh(value / 2e-3), 0.02, 0.0, 25, 10e-6)
    assert point == pytest.approx(2e-3 * math.atanh(0.4), abs=0.1e-6)


def test_level_point_takes_two_evaluations_on_a_line():
    calls = []
    level_point(preamplifier(30, 1e-3, 0.0, calls), 0.0, 0.0, 30, 10e-6)
    assert len(calls) == 2


def test_level_point_fails_on_flat_nan_or_garbled_input():
    with pytest.raises(SearchError, match="flat"):
        level_point(lambda value: 1.0 if value > 0 else 0.0, 0.5, -1e-3, 1e-3, 10e-6)
    with pytest.raises(SearchError, match="finite"):
        level_point(lambda value: float("nan"), 0.0, 0.0, 30, 10e-6)
    with pytest.raises(SearchError, match="slope"):
        level_point(preamplifier(30, 0.0, 0.0), 0.0, 0.0, 0.0, 10e-6)
    with pytest.raises(SearchError, match="resolution"):
        level_point(preamplifier(30, 0.0, 0.0), 0.0, 0.0, 30, 0)


def test_level_point_that_never_settles_fails():
    with pytest.raises(SearchError, match="no level point"):
        level_point(lambda value: math.copysign(abs(value) ** 0.2, value), 0.0, 1e-3, 1.0, 1e-9, attempts=3)


INSTANTS = np.linspace(0.0, 2e-9, 101)


def latch(trip, gain=3e3, constant=100e-12, offset=-1e-3, calls=None, rail=1.8):
    """Decisions with the levels of a latch that regenerates its input's distance from the trip point and clips."""
    def evaluate(value):
        if calls is not None:
            calls.append(value)
        grown = offset + gain * (value - trip) * np.exp(INSTANTS / constant) / np.exp(0.6e-9 / constant)
        return value > trip, rail * np.tanh(grown / rail)
    return evaluate


@pytest.mark.parametrize("offset", [-1e-3, -20e-3, 20e-3])
def test_guided_search_finds_trips_on_either_side_of_the_estimate(offset):
    for trip in (0.37e-3, -0.37e-3, 0.01e-3, -6.4e-3, 6.4e-3, 4e-6, -4e-6):
        found, slopes = guided_trip(latch(trip, offset=offset), 0.0, 30e-6, 10e-6)
        assert found == pytest.approx(trip, abs=5e-6)


def test_guided_search_ends_in_four_decisions_without_slopes_and_three_with():
    calls = []
    found, slopes = guided_trip(latch(0.2137e-3, calls=calls), 0.2e-3, 30e-6, 10e-6)
    assert found == pytest.approx(0.2137e-3, abs=5e-6) and len(calls) == 4
    calls = []
    found, _ = guided_trip(latch(-0.1791e-3, calls=calls), -0.16e-3, 30e-6, 10e-6, slopes)
    assert found == pytest.approx(-0.1791e-3, abs=5e-6) and len(calls) == 3


def test_guided_search_beats_bisection_from_a_far_estimate():
    guided, stepped = [], []
    guided_trip(latch(0.43e-3, calls=guided), 0.2e-3, 100e-6, 10e-6)
    blind = guided_trip(lambda value: (stepped.append(value) or value > 0.43e-3, np.zeros(5)), 0.2e-3, 100e-6, 10e-6)
    assert blind[0] == pytest.approx(0.43e-3, abs=5e-6)
    assert len(stepped) == 8 and len(guided) < 6


def test_guided_search_returns_the_latch_slopes():
    found, slopes = guided_trip(latch(0.1e-3), 0.0, 30e-6, 10e-6)
    known = 3e3 * np.exp((INSTANTS - 0.6e-9) / 100e-12)
    usable = np.isfinite(slopes)
    assert usable[:30].all() and not usable[-1]
    assert slopes[usable] == pytest.approx(known[usable], rel=0.02)


@pytest.mark.parametrize("factor", [0.5, 2.0, -1.0, 1e-3, 1e3])
def test_guided_search_with_wrong_slopes_still_finds_the_trip_point(factor):
    _, slopes = guided_trip(latch(0.0), 0.05e-3, 30e-6, 10e-6)
    for trip in (0.3e-3, -0.3e-3, 2.7e-3):
        found, _ = guided_trip(latch(trip), 0.0, 30e-6, 10e-6, slopes * factor)
        assert found == pytest.approx(trip, abs=5e-6)


def test_guided_search_with_levels_that_say_nothing_still_finds_the_trip_point():
    calls = []
    found, slopes = guided_trip(lambda value: (calls.append(value) or value > 0.123e-3, np.zeros(5)), 0.0, 30e-6,
                                10e-6)
    assert found == pytest.approx(0.123e-3, abs=5e-6) and slopes is None
    assert calls[:3] == pytest.approx([0.0, 30e-6, 90e-6])


def test_guided_search_with_levels_of_the_wrong_sign_still_finds_the_trip_point():
    inverted = latch(0.2e-3)
    found, slopes = guided_trip(lambda value: (inverted(value)[0], -inverted(value)[1]), 0.0, 30e-6, 10e-6)
    assert found == pytest.approx(0.2e-3, abs=5e-6) and slopes is None


def test_guided_search_fails_on_stuck_inverted_or_garbled_decisions():
    with pytest.raises(SearchError, match="never changed"):
        guided_trip(lambda value: (True, np.ones(5)), 0.0, 30e-6, 10e-6)
    with pytest.raises(SearchError, match="inverted|never changed"):
        guided_trip(lambda value: (value < 1e-4, np.zeros(5)), 0.0, 30e-6, 10e-6)
    with pytest.raises(SearchError, match="not finite"):
        guided_trip(lambda value: (value > 0, np.full(5, np.nan)), 0.0, 30e-6, 10e-6)
    with pytest.raises(SearchError, match="missing"):
        guided_trip(lambda value: (value > 0, []), 0.0, 30e-6, 10e-6)
    with pytest.raises(SearchError, match="unlike"):
        guided_trip(lambda value: (value > 0, np.zeros(5 if value == 0 else 6)), 0.0, 30e-6, 10e-6)
    with pytest.raises(SearchError, match="positive"):
        guided_trip(latch(0.0), 0.0, 0.0, 10e-6)
    with pytest.raises(SearchError, match="positive"):
        guided_trip(latch(0.0), 0.0, 30e-6, -1)
