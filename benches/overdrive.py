import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import FIRST_EDGE, PATTERN, PATTERN_DELAY, PERIOD, from_environment
from measure.figures import crossing

CODE = 16
OVERDRIVES = {"10mv": 10e-3, "1mv": 1e-3, "100uv": 100e-6, "10uv": 10e-6}

# A trip point to 1 uV needs the time step of the timed decisions, since the step alone moves it by several
# microvolts.
TIME_STEP = 10e-12
RESOLUTION = 1e-6
SEARCH_STEP = 30e-6

# Pattern edges as in measure/comparator.py
RISE = 100e-12


def pattern(sign, overdrive):
    """PWL points of half the differential pattern, its signs those of PATTERN and its size the overdrive."""
    points, level = [0.0, 0.0], 0.0
    for index, value in enumerate(PATTERN):
        start = FIRST_EDGE + (index + PATTERN_DELAY) * PERIOD + 5e-9
        following = sign * overdrive * (1 if value > 0 else -1) / 2
        points += [start, level, start + RISE, following]
        level = following
    return " ".join(f"{number:.6g}" for number in points)


def timed_decisions(comparator, trip, overdrive):
    """Clock edge to valid outputs at each decision of the pattern after the first, in seconds."""
    comparator.session.command(f"alter @vpattern_plus[pwl] = [ {pattern(+1, overdrive)} ]")
    comparator.session.command(f"alter @vpattern_minus[pwl] = [ {pattern(-1, overdrive)} ]")
    comparator.set_code(CODE)
    comparator.set_input(trip)

    # The run lasts to the end of the last decision's high phase, since a decision at 10 uV takes 3.5 ns at ss and
    # -40 C.
    last = FIRST_EDGE + (len(PATTERN) + PATTERN_DELAY) * PERIOD
    comparator.session.command(f"tran 10p {last + PERIOD / 2 - 0.5e-9:.4g} 0 {TIME_STEP:.4g}")
    time, clock, plus, minus = (comparator.session.vector(name) for name in ("time", "v(clk)", "v(outp)", "v(outn)"))
    comparator.session.command("destroy all")
    half = comparator.vdd / 2

    # Each decision after the first flips the outputs, within its own high phase
    delays = []
    for index in range(1, len(PATTERN)):
        edge = crossing(time, clock, half, FIRST_EDGE + (index + PATTERN_DELAY + 1) * PERIOD - 2e-9, True)
        rising, falling = (plus, minus) if PATTERN[index] > 0 else (minus, plus)
        valid = max(crossing(time, rising, half, edge, True), crossing(time, falling, half, edge, False))
        if valid - edge > PERIOD / 2:
            raise SystemExit(f"decision {index} at {overdrive * 1e6:.0f} uV did not flip the outputs in its high phase")
        delays.append(valid - edge)
    return delays


comparator = from_environment(sys.argv[1:])
static = comparator.find_threshold(CODE)
static_evaluations = comparator.evaluations

# Clocked trip point with the timed decisions' step limit
comparator.maximum_step = TIME_STEP
trip = comparator.refine(CODE, static, step=SEARCH_STEP, resolution=RESOLUTION)
clocked_evaluations = comparator.evaluations - static_evaluations

print(f"static_trip_uv = {static * 1e6:.2f}")
print(f"trip_uv = {trip * 1e6:.2f}")
print(f"static_evaluations = {static_evaluations}")
print(f"clocked_evaluations = {clocked_evaluations}")

# Timed decisions at each overdrive
for name, overdrive in OVERDRIVES.items():
    delays = timed_decisions(comparator, trip, overdrive)
    for index, delay in enumerate(delays, 1):
        print(f"decision{index}_{name}_ns = {delay * 1e9:.4f}")
    print(f"decision_{name}_ns = {max(delays) * 1e9:.4f}")
