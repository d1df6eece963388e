import math

import numpy as np
from scipy.optimize import minimize_scalar


class FigureError(ValueError):
    pass


def _finite(values, what):
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise FigureError(f"{what} needs finite numbers, not {values}")
    return values


def offset(trip_below, trip_above):
    """The untrimmed offset, halfway between the trip points of the two middle codes."""
    low, high = _finite([trip_below, trip_above], "the offset")
    return (low + high) / 2


def steps(trips):
    """Trip-point steps between adjacent codes, lowest code first."""
    trips = _finite(trips, "the trim steps")
    if len(trips) < 2:
        raise FigureError("the trim steps need the trip points of two codes or more")
    return [upper - lower for lower, upper in zip(trips, trips[1:])]


def trim_range(trips):
    """The smaller of the two distances that the trim moves the trip point from its middle-code position."""
    trips = _finite(trips, "the trim range")
    if len(trips) % 2 or len(trips) < 4:
        raise FigureError(f"the trim range needs an even number of codes, four or more, not {len(trips)}")
    middle = offset(trips[len(trips) // 2 - 1], trips[len(trips) // 2])
    return min(trips[-1] - middle, middle - trips[0])


def trim_code(offset_value, step, codes=32):
    """The code that brings the trip point nearest zero, from the untrimmed offset and the step per code."""
    offset_value, step = _finite([offset_value, step], "the trim code")
    if step <= 0:
        raise FigureError(f"the trim code needs a positive step, not {step}")
    middle = (codes - 1) / 2
    return min(codes - 1, max(0, round(middle - offset_value / step)))


def shift_error(shifts, target=0.5):
    """The largest distance of test mode's shifts, in steps, from the half step that it must make."""
    shifts = _finite(shifts, "the test-mode shift")
    return max(abs(shift - target) for shift in shifts)


def crossing(times, values, level, after, rising):
    """The first time after 'after' at which values cross level in the given direction, interpolated."""
    times, values = _finite(times, "a crossing"), _finite(values, "a crossing")
    if len(times) != len(values) or len(times) < 2:
        raise FigureError("a crossing needs times and values of one length, two or more")
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (before < 0 <= now) if rising else (before > 0 >= now):
            share = before / (before - now)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise FigureError(f"nothing crossed {level:.4g} {'upwards' if rising else 'downwards'} after {after:.4g}")


def regeneration_fit(overdrives, times, decided):
    """The latch's threshold, its time at 1 mV from it and its regeneration time constant, from timed decisions.

    Each decision at an overdrive V about a reference takes t = t_1mV - tau ln(|V - V_th| / 1 mV). V_th lies between
    the highest overdrive that decided low and the lowest that decided high, and is the one that fits best there.
    Returns V_th, t_1mV, tau and the fit's rms residue.
    """
    overdrives, times = np.array(_finite(overdrives, "the fit")), np.array(_finite(times, "the fit"))
    decided = np.array([bool(value) for value in decided])
    if not len(overdrives) == len(times) == len(decided) or len(times) < 4:
        raise FigureError("the fit needs overdrives, times and decisions of one length, four or more")
    if decided.all() or not decided.any() or overdrives[decided].min() <= overdrives[~decided].max():
        raise FigureError(f"the decisions do not split about one point: {list(zip(overdrives, decided))}")
    low, high = overdrives[~decided].max(), overdrives[decided].min()

    def fitted(threshold):
        design = np.column_stack([np.ones_like(overdrives), -np.log(np.abs(overdrives - threshold) / 1e-3)])
        solution, *_ = np.linalg.lstsq(design, times, rcond=None)
        return solution, float(np.sum((design @ solution - times) ** 2))

    margin = 1e-3 * (high - low)
    threshold = minimize_scalar(lambda value: fitted(value)[1], bounds=(low + margin, high - margin),
                                method="bounded", options={"xatol": 1e-4 * (high - low)}).x
    (delay, tau), residue = fitted(threshold)
    if tau <= 0:
        raise FigureError(f"the decision time does not grow towards the threshold: tau {tau:.3g} s")
    return float(threshold), float(delay), float(tau), math.sqrt(residue / len(times))


def moves(reference, trips):
    """Each code's move of the trip point from its reference, both keyed by code."""
    if not reference or set(trips) != set(reference):
        raise FigureError(f"the moves need trip points at the codes {sorted(reference)}, not {sorted(trips)}")
    codes = sorted(reference)
    before = _finite([reference[code] for code in codes], "a move")
    after = _finite([trips[code] for code in codes], "a move")
    return {code: new - old for code, old, new in zip(codes, before, after)}


def largest_move(reference, clocks):
    """The largest magnitude of a trip point's move from its reference, over every code at every other clock."""
    if not clocks:
        raise FigureError("the largest move needs trip points at one other clock or more")
    return max(abs(move) for trips in clocks.values() for move in moves(reference, trips).values())
