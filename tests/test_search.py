import math

import pytest

from measure.search import SearchError, level_point, trip_near, trip_point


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


def test_trip_near_finds_trips_on_either_side_of_the_estimate():
    for trip in (0.37e-3, -0.37e-3, 0.01e-3, -6.4e-3, 6.4e-3):
        assert trip_near(comparator(trip), 0.0, 30e-6, 10e-6) == pytest.approx(trip, abs=5e-6)


def test_trip_near_takes_four_decisions_when_the_estimate_is_close():
    calls = []
    assert trip_near(comparator(0.21e-3, calls), 0.2e-3, 30e-6, 10e-6) == pytest.approx(0.21e-3, abs=5e-6)
    assert len(calls) == 4


def test_trip_near_fails_on_stuck_or_inverted_output_and_garbled_step():
    with pytest.raises(SearchError, match="never changed"):
        trip_near(lambda value: True, 0.0, 30e-6, 10e-6)
    with pytest.raises(SearchError, match="never changed"):
        trip_near(lambda value: value < 1e-3, 0.0, 30e-6, 10e-6)
    with pytest.raises(SearchError, match="positive"):
        trip_near(comparator(0), 0.0, 0.0, 10e-6)
    with pytest.raises(SearchError, match="positive"):
        trip_near(comparator(0), 0.0, 30e-6, -1)
