import math

import numpy as np


class SearchError(RuntimeError):
    pass


def bisect(decide, low, high, resolution):
    """Halve a bracket whose low end decides false and high end true until it is no wider than the resolution."""
    while high - low > resolution:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def trip_point(decide, low, high, resolution, widenings=6):
    """The input at which decide(input), true for a high output, turns from false to true.

    Both ends are tried first, and an end on the wrong side is moved out until the bracket holds the trip point,
    so a trip point far outside the first bracket cannot read as one of its ends.
    """
    if not low < high or resolution <= 0:
        raise SearchError(f"a search needs low < high and a positive resolution, not {low}, {high}, {resolution}")
    low_high, high_high = decide(low), decide(high)
    for attempt in range(widenings + 1):
        if low_high and not high_high:
            raise SearchError(f"the output is high at {low:.6g} and low at {high:.6g}, so its sign is inverted")
        if high_high and not low_high:
            break
        if attempt == widenings:
            raise SearchError(f"the output never changed between {low:.6g} and {high:.6g}")
        width = high - low
        if low_high:
            low -= width
            low_high = decide(low)
        else:
            high += width
            high_high = decide(high)

    return bisect(decide, low, high, resolution)


# Inputs tried about a predicted trip point lie this part of the resolution to either side, so that the two about a
# good prediction make a bracket within the resolution.
BESIDE = 0.45

# A predicted trip point beyond this many steps of the search's outward reach is taken only as far as the reach.
REACH = 4


def zero_between(first, second, linear):
    """Where the line through two evaluations' levels crosses zero, at the latest instant at which both are linear.

    Each evaluation is an input and its levels. None where no instant serves or the levels fall with the input.
    """
    (one, one_levels), (other, other_levels) = first, second
    usable = (np.abs(one_levels) <= linear) & (np.abs(other_levels) <= linear) & (one_levels != other_levels)
    if one == other or not usable.any():
        return None
    index = np.flatnonzero(usable)[-1]
    slope = (other_levels[index] - one_levels[index]) / (other - one)
    return one - one_levels[index] / slope if slope > 0 else None


def zero_along(point, slopes, linear):
    """Where one evaluation's levels reach zero along the slopes of an earlier search, or None."""
    value, levels = point
    usable = (np.abs(levels) <= linear) & np.isfinite(slopes) & (slopes > 0)
    if not usable.any():
        return None
    index = np.flatnonzero(usable)[-1]
    return value - levels[index] / slopes[index]


def slopes_between(low, high, linear):
    """The levels' slope against the input at each instant at which both evaluations are linear, NaN elsewhere."""
    (lower, lower_levels), (upper, upper_levels) = low, high
    slopes = (upper_levels - lower_levels) / (upper - lower)
    usable = (np.abs(lower_levels) <= linear) & (np.abs(upper_levels) <= linear) & (slopes > 0)
    return np.where(usable, slopes, np.nan) if usable.any() else None


def guided_trip(evaluate, estimate, step, resolution, slopes=None, linear=0.1, widenings=9):
    """The input at which a decision turns from false to true, searched from an estimate, and the slopes found there.

    evaluate(input) gives the decision and its levels: a regenerating latch's differential at fixed instants, which
    grows in proportion to the input's distance from the trip point until it nears the linear level. Each input
    tried lies just under half a resolution past the trip point that the line through the two nearest evaluations
    predicts, or one evaluation and the slopes of an earlier search, so two evaluations about a good prediction end
    the search. Without a prediction the search steps outwards from the estimate, doubling the step while the
    decision keeps its level, and the second prediction in a row that misses is followed by a bisection or an
    outward step. The answer is the middle of two inputs decided either way, no more than the resolution apart.
    """
    if step <= 0 or resolution <= 0:
        raise SearchError(f"a search needs a positive step and resolution, not {step}, {resolution}")
    points = {}

    def tried(value):
        high, levels = evaluate(value)
        levels = np.asarray(levels, dtype=float)
        if levels.ndim != 1 or not levels.size or not np.isfinite(levels).all():
            raise SearchError(f"the levels at {value:.6g} are missing or not finite")
        if points and levels.shape != next(iter(points.values()))[1].shape:
            raise SearchError(f"the levels at {value:.6g} have {levels.size} instants, unlike the others")
        points[value] = (bool(high), levels)
        return bool(high)

    tried(estimate)
    outwards, missed, widened = step, 0, 0
    for attempt in range(2 * widenings + 200):
        lows = sorted(value for value, (high, _) in points.items() if not high)
        highs = sorted(value for value, (high, _) in points.items() if high)
        low, high = (lows[-1] if lows else None), (highs[0] if highs else None)

        # Inside a bracket
        if low is not None and high is not None:
            if low > high:
                raise SearchError(f"the output is high at {high:.6g} and low at {low:.6g}, so its sign is inverted")
            if high - low <= resolution:
                return (low + high) / 2, slopes_between((low, points[low][1]), (high, points[high][1]), linear)
            prediction = None if missed > 1 else zero_between((low, points[low][1]), (high, points[high][1]), linear)
            if prediction is None or not low < prediction < high:
                tried((low + high) / 2)
                missed = 0
                continue
            prediction = min(max(prediction, low + BESIDE * resolution), high - BESIDE * resolution)
            if prediction - low > high - prediction:
                following = prediction - BESIDE * resolution
            else:
                following = prediction + BESIDE * resolution

            # A bracket just over the resolution wide leaves no room beside its ends
            if not low + resolution / 100 < following < high - resolution / 100:
                following = (low + high) / 2
            missed = missed + 1 if tried(following) != (following > prediction) else 0
            continue

        # One side only, outwards
        nearest, direction = (low, +1) if high is None else (high, -1)
        prediction = None
        if missed < 2:
            side = sorted(points, key=lambda value: abs(value - nearest))
            if len(side) > 1:
                prediction = zero_between((side[0], points[side[0]][1]), (side[1], points[side[1]][1]), linear)
            elif slopes is not None:
                prediction = zero_along((nearest, points[nearest][1]), slopes, linear)
        if prediction is not None and (prediction - nearest) * direction > 0:
            past = abs(prediction - nearest) + BESIDE * resolution
            flipped = tried(nearest + direction * min(past, REACH * outwards)) == (direction > 0)
            missed, outwards = 0 if flipped else missed + 1, 2 * outwards
            continue
        if widened > widenings:
            raise SearchError(f"the output never changed between {estimate:.6g} and {nearest:.6g}")
        tried(nearest + direction * outwards)
        outwards, missed, widened = 2 * outwards, 0, widened + 1
    raise SearchError(f"no trip point within {resolution:.3g} after {len(points)} decisions from {estimate:.6g}")


def level_point(measure, level, guess, slope, resolution, attempts=8):
    """The input at which a smooth, monotonic measure(input) reaches level, and the measure's slope there.

    The first step follows the slope given, and later ones the secant through the last two evaluations. The answer is
    taken once a step moves the input by less than a hundredth of the resolution.
    """
    if not slope or not math.isfinite(slope) or resolution <= 0:
        raise SearchError(f"a level search needs a finite slope and a positive resolution, not {slope}, {resolution}")
    points = [(guess, measure(guess))]
    for attempt in range(attempts):
        latest, latest_value = points[-1]
        if not math.isfinite(latest_value):
            raise SearchError(f"the measure is not finite at {latest:.6g}: {latest_value}")
        if len(points) > 1:
            previous, previous_value = points[-2]
            if previous_value == latest_value:
                raise SearchError(f"the measure is flat between {previous:.6g} and {latest:.6g}")
            slope = (latest_value - previous_value) / (latest - previous)
        following = latest + (level - latest_value) / slope
        if following == latest or len(points) > 1 and abs(following - latest) < resolution / 100:
            return following, slope
        points.append((following, measure(following)))
    raise SearchError(f"no level point within {resolution:.3g} after {attempts} steps, last at {points[-1][0]:.6g}")
