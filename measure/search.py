import math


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


def trip_near(decide, estimate, step, resolution, widenings=9):
    """The input at which decide(input) turns from false to true, searched outwards from an estimate.

    The estimate is tried first and then a point one step towards the side where the output must change. While the
    output keeps its level the step doubles, so a trip point far from the estimate is still found, and the last two
    points tried bracket the trip point for the bisection.
    """
    if step <= 0 or resolution <= 0:
        raise SearchError(f"a search needs a positive step and resolution, not {step}, {resolution}")
    inside, inside_high = estimate, decide(estimate)
    for attempt in range(widenings + 1):
        outside = inside - step if inside_high else inside + step
        if decide(outside) != inside_high:
            break
        inside, step = outside, 2 * step
    else:
        raise SearchError(f"the output never changed between {estimate:.6g} and {outside:.6g}")
    low, high = (outside, inside) if inside_high else (inside, outside)

    return bisect(decide, low, high, resolution)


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
