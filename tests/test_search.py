import pytest

from measure.search import SearchError, trip_point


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
