import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import decision_delays, from_environment

CODE = 16
OVERDRIVES = {"10mv": 10e-3, "1mv": 1e-3, "100uv": 100e-6, "10uv": 10e-6}

# A trip point to 1 uV needs the time step of the timed decisions, since the step alone moves it by several
# microvolts.
TIME_STEP = 10e-12
RESOLUTION = 1e-6
SEARCH_STEP = 30e-6
FAST_OVERDRIVES = {"10mv": 10e-3, "1mv": 1e-3, "100uv": 100e-6}
FAST_RESOLUTION = 10e-6


def timed_decisions(comparator, trip, overdrive):
    """Clock edge to valid outputs at each decision of the pattern after the first, in seconds.

    The run lasts to the end of the last decision's high phase, since a decision at 10 uV takes 3.5 ns at ss and
    -40 C.
    """
    waves = comparator.timed_decisions(trip, CODE, overdrive, TIME_STEP, comparator.high - 0.5e-9)
    delays = decision_delays(waves, comparator.vdd, comparator.period)
    for index, delay in enumerate(delays, 1):
        if delay > comparator.high:
            raise SystemExit(f"decision {index} at {overdrive * 1e6:.0f} uV did not flip the outputs in its high phase")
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

# Fast mode at 100 MHz, searched from the normal trip point. At ss, -40 C a search to 1 uV met an input that had not
# decided by the end of fast mode's 5 ns high phase, so fast mode's search stops at the rows' 10 uV, which leaves 5 %
# of the smallest overdrive here.
comparator.set_mode(True)
trip = comparator.refine(CODE, trip, step=SEARCH_STEP, resolution=FAST_RESOLUTION)
print(f"trip_fast_uv = {trip * 1e6:.2f}")
for name, overdrive in FAST_OVERDRIVES.items():
    delays = timed_decisions(comparator, trip, overdrive)
    print(f"decision_{name}_fast_ns = {max(delays) * 1e9:.4f}")
