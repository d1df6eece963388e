import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import CLOCKED_SCALE, CODES, from_environment
from measure.figures import steps, trim_range

comparator = from_environment()

# Every code's static trip point from the latch's threshold
found = comparator.static_trips(range(CODES))
trips = [found[code] for code in range(CODES)]

# The threshold method against searches at the end codes, each bracket about its figure
checked = {code: comparator.trip(code, trips[code] - 20e-6, trips[code] + 20e-6) for code in (0, CODES - 1)}
check = max(abs(checked[code] - trips[code]) for code in checked)

# The end and middle codes again in clocked operation. A clocked search of every code would take four times as
# long, so the static steps are scaled by the ratio of the clocked span to the static one. The ratio is the part
# of the signal that the mirrors recover in the 10 ns after equalization, and it is the same at every code.
middle = CODES // 2
clocked = {middle: comparator.clocked_trip(middle, trips[middle])}
for code, step in ((middle - 1, 15e-6), (CODES - 1, 60e-6), (0, 15e-6)):
    known = max(clocked, key=lambda other: abs(other - middle))
    scale = CLOCKED_SCALE if known == middle else (clocked[known] - clocked[middle]) / (trips[known] - trips[middle])
    estimate = clocked[middle] + (trips[code] - trips[middle]) * scale
    clocked[code] = comparator.refine(code, estimate, step=step)
ends = sorted(clocked)
scale = (clocked[CODES - 1] - clocked[0]) / (trips[-1] - trips[0])

# The same codes in fast mode at 100 MHz, each search from its clocked trip point. The ends come before code 15,
# so that the line through the middle and an end predicts the others' moves.
fast = comparator.fast_trips({code: clocked[code] for code in (middle, CODES - 1, 0, middle - 1)})
fast_scale = (fast[CODES - 1] - fast[0]) / (trips[-1] - trips[0])

for code, trip in enumerate(trips):
    print(f"trip{code}_mv = {trip * 1e3:.4f}")
for code in ends:
    print(f"clocked_trip{code}_mv = {clocked[code] * 1e3:.4f}")
every = steps(trips)
print(f"threshold_check_uv = {check * 1e6:.2f}")
print(f"clocked_scale = {scale:.5f}")
print(f"static_step_max_mv = {max(every) * 1e3:.4f}")
print(f"static_range_mv = {trim_range(trips) * 1e3:.4f}")
print(f"step_max_mv = {max(every) * scale * 1e3:.4f}")
print(f"step_min_mv = {min(every) * scale * 1e3:.4f}")
print(f"range_mv = {trim_range([clocked[code] for code in ends]) * 1e3:.4f}")
for code in ends:
    print(f"fast_trip{code}_mv = {fast[code] * 1e3:.4f}")
print(f"fast_scale = {fast_scale:.5f}")
print(f"step_max_fast_mv = {max(every) * fast_scale * 1e3:.4f}")
print(f"step_min_fast_mv = {min(every) * fast_scale * 1e3:.4f}")
print(f"range_fast_mv = {trim_range([fast[code] for code in ends]) * 1e3:.4f}")
print(f"evaluations = {comparator.evaluations}")
print(f"operating_points = {comparator.operating_points}")
