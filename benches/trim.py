import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import CODES, from_environment
from measure.figures import steps, trim_range

# Expected step at 27 C, for the first brackets only
STEP = 0.82e-3

comparator = from_environment()

# Every code, each bracket starting at the last trip point
trips = [comparator.trip(0, -16 * STEP - 5e-3, -16 * STEP + 5e-3)]
for code in range(1, CODES):
    trips.append(comparator.trip(code, trips[-1] - 0.2 * STEP, trips[-1] + 2 * STEP))

for code, trip in enumerate(trips):
    print(f"trip{code}_mv = {trip * 1e3:.4f}")
every = steps(trips)
print(f"step_max_mv = {max(every) * 1e3:.4f}")
print(f"step_min_mv = {min(every) * 1e3:.4f}")
print(f"range_mv = {trim_range(trips) * 1e3:.4f}")
print(f"evaluations = {comparator.evaluations}")
