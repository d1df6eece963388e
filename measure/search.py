class SearchError(RuntimeError):
    pass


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

    while high - low > resolution:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2
