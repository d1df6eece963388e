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

# The end and middle codes again in clocked operation. A clocked search of every code would take four times as
# long, so the static steps are scaled by the ratio of the clocked span to the static one. The ratio is the part
# of the signal that the mirrors recover in the 10 ns after equalization, and it is the same at every code.
ends = [0, CODES // 2 - 1, CODES // 2, CODES - 1]
clocked = [comparator.refine(code, trips[code]) for code in ends]
scale = (clocked[-1] - clocked[0]) / (trips[-1] - trips[0])

for code, trip in enumerate(trips):
    print(f"trip{code}_mv = {trip * 1e3:.4f}")
for code, trip in zip(ends, clocked):
    print(f"clocked_trip{code}_mv = {trip * 1e3:.4f}")
every = steps(trips)
print(f"clocked_scale = {scale:.5f}")
print(f"static_step_max_mv = {max(every) * 1e3:.4f}")
print(f"static_range_mv = {trim_range(trips) * 1e3:.4f}")
print(f"step_max_mv = {max(every) * scale * 1e3:.4f}")
print(f"step_min_mv = {min(every) * scale * 1e3:.4f}")
print(f"range_mv = {trim_range(clocked) * 1e3:.4f}")
print(f"evaluations = {comparator.evaluations}")
