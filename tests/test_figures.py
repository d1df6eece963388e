import math

import numpy as np
import pytest

from measure.figures import (FigureError, crossing, largest_move, moves, offset, regeneration_fit, shift_error, steps,
                             trim_code, trim_range)


def ideal_trips(offset_value=0.0, step=0.8, codes=32):
    return [offset_value + (code - (codes - 1) / 2) * step for code in range(codes)]


def test_offset_is_between_middle_codes():
    assert offset(-0.4, 1.2) == pytest.approx(0.4)
    assert offset(1.2, -0.4) == pytest.approx(0.4)


def test_steps_of_ideal_trim():
    assert steps(ideal_trips(step=0.8)) == pytest.approx([0.8] * 31)


def test_negative_step_shows():
    trips = ideal_trips()
    trips[10], trips[11] = trips[11], trips[10]
    assert min(steps(trips)) == pytest.approx(-0.8)
    assert max(steps(trips)) == pytest.approx(1.6)


def test_largest_step_in_either_order():
    assert max(steps([0, 1.5, 2.0, 2.5])) == pytest.approx(1.5)
    assert max(steps([0, 0.5, 1.0, 2.5])) == pytest.approx(1.5)


def test_range_of_ideal_trim():
    assert trim_range(ideal_trips(step=0.8)) == pytest.approx(15.5 * 0.8)


def test_range_takes_the_smaller_side_either_way():
    assert trim_range(ideal_trips(offset_value=3.0)) == pytest.approx(15.5 * 0.8)
    low_side_short = [-6, -2, 2, 20]
    high_side_short = [-20, -2, 2, 6]
    assert trim_range(low_side_short) == pytest.approx(6)
    assert trim_range(high_side_short) == pytest.approx(6)


def test_code_cancels_offset():
    for offset_value in (-9.0, -0.3, 0.0, 2.6, 11.0):
        code = trim_code(offset_value, 0.8)
        residual = ideal_trips(offset_value, 0.8)[code]
        assert abs(residual) <= 0.4 + 1e-9


def test_code_sign():
    assert trim_code(4.0, 0.8) < 15 < trim_code(-4.0, 0.8)


def test_code_clamps_at_the_ends():
    assert trim_code(100.0, 0.8) == 0
    assert trim_code(-100.0, 0.8) == 31


def test_code_needs_a_positive_step():
    with pytest.raises(FigureError):
        trim_code(1.0, -0.8)


def test_crossing_of_a_ramp():
    times = np.linspace(0, 10e-9, 101)
    values = np.clip((times - 2e-9) / 1e-9, 0, 1) * 1.8
    assert crossing(times, values, 0.9, 0, True) == pytest.approx(2.5e-9, abs=1e-12)
    assert crossing(times, 1.8 - values, 0.9, 0, False) == pytest.approx(2.5e-9, abs=1e-12)


def test_crossing_edge_direction_and_start():
    times = np.linspace(0, 10e-9, 1001)
    values = 0.9 + 0.9 * np.sin(2 * math.pi * times / 4e-9)
    assert crossing(times, values, 0.9, 0.5e-9, False) == pytest.approx(2e-9, abs=1e-12)
    assert crossing(times, values, 0.9, 0.5e-9, True) == pytest.approx(4e-9, abs=1e-12)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(FigureError):
        crossing([0, 1e-9], [0, 0], 0.9, 0, True)
    with pytest.raises(FigureError):
        steps([1.0])
    with pytest.raises(FigureError):
        trim_range([0, float("nan"), 1, 2])
    with pytest.raises(FigureError):
        offset(1.0, float("inf"))
    with pytest.raises(FigureError):
        trim_range([])


def timed(threshold, delay=0.85e-9, tau=80e-12, overdrives=(-0.5e-3, 0.5e-3, -1e-3, 1e-3, -2e-3, 2e-3, -5e-3, 5e-3)):
    times = [delay - tau * math.log(abs(value - threshold) / 1e-3) for value in overdrives]
    return list(overdrives), times, [value > threshold for value in overdrives]


def test_regeneration_fit_finds_a_known_threshold_of_either_sign():
    for threshold in (-0.25e-3, 0.0, 0.31e-3):
        found, delay, tau, residue = regeneration_fit(*timed(threshold))
        assert found == pytest.approx(threshold, abs=0.5e-6)
        assert delay == pytest.approx(0.85e-9, rel=1e-4)
        assert tau == pytest.approx(80e-12, rel=1e-3)
        assert residue < 1e-15


def test_regeneration_fit_does_not_depend_on_the_order_of_the_decisions():
    overdrives, times, decided = timed(0.2e-3)
    forward = regeneration_fit(overdrives, times, decided)
    backward = regeneration_fit(overdrives[::-1], times[::-1], decided[::-1])
    assert forward == pytest.approx(backward, rel=1e-6)


def test_regeneration_fit_refuses_garbled_decisions():
    overdrives, times, decided = timed(0.0)
    with pytest.raises(FigureError, match="split"):
        regeneration_fit(overdrives, times, [True] * len(times))
    with pytest.raises(FigureError, match="split"):
        regeneration_fit(overdrives, times, [not value for value in decided])
    with pytest.raises(FigureError, match="finite"):
        regeneration_fit(overdrives, times[:-1] + [float("nan")], decided)
    with pytest.raises(FigureError, match="one length"):
        regeneration_fit(overdrives, times[:-1], decided)
    with pytest.raises(FigureError, match="grow"):
        regeneration_fit(overdrives, [2e-9 - value for value in times], decided)



def test_shift_error_takes_the_worst_side_either_way():
    assert shift_error([0.5, 0.42, 0.55]) == pytest.approx(0.08)
    assert shift_error([0.55, 0.5, 0.42]) == pytest.approx(0.08)
    assert shift_error([0.45, 0.62]) == pytest.approx(0.12)


def test_shift_error_of_a_full_step_or_a_wrong_sign():
    assert shift_error([1.0, 0.5]) == pytest.approx(0.5)
    assert shift_error([-0.5]) == pytest.approx(1.0)


def test_shift_error_refuses_garbled_input():
    with pytest.raises(FigureError):
        shift_error([])
    with pytest.raises(FigureError):
        shift_error([0.5, float("nan")])


REFERENCE = {0: -13.53, 16: 0.25, 31: 13.16}


def test_moves_from_the_reference_keep_their_sign():
    assert moves(REFERENCE, {0: -13.11, 16: 0.21, 31: 12.70}) == pytest.approx({0: 0.42, 16: -0.04, 31: -0.46})


def test_largest_move_in_either_order_and_sign():
    slow = {0: -13.11, 16: 0.21, 31: 12.70}
    short = {0: -13.83, 16: 0.27, 31: 13.50}
    assert largest_move(REFERENCE, {"slow": slow, "short": short}) == pytest.approx(0.46)
    assert largest_move(REFERENCE, {"short": short, "slow": slow}) == pytest.approx(0.46)
    assert largest_move(REFERENCE, {"short": short}) == pytest.approx(0.34)
    assert largest_move(REFERENCE, {"low": {0: -13.53, 16: 0.25, 31: 12.53}}) == pytest.approx(0.63)
    assert largest_move(REFERENCE, {"high": {0: -13.53, 16: 0.25, 31: 13.79}}) == pytest.approx(0.63)


def test_no_move_is_zero():
    assert largest_move(REFERENCE, {"same": dict(REFERENCE)}) == 0


def test_missing_or_garbled_moves_fail():
    with pytest.raises(FigureError):
        largest_move(REFERENCE, {})
    with pytest.raises(FigureError):
        largest_move(REFERENCE, {"slow": {0: -13.11, 31: 12.70}})
    with pytest.raises(FigureError):
        largest_move(REFERENCE, {"slow": {0: -13.11, 16: math.nan, 31: 12.70}})
    with pytest.raises(FigureError):
        largest_move({}, {"slow": {}})
