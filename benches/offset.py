import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import CLOCKED_SCALE, CODES, from_environment
from measure.figures import offset

comparator = from_environment()

# Untrimmed trip points, static from the latch's threshold, then clocked
middle = CODES // 2
static = comparator.static_trips([middle - 1])
above = comparator.clocked_trip(middle, static[middle])
below = comparator.refine(middle - 1, above + (static[middle - 1] - static[middle]) * CLOCKED_SCALE, step=15e-6)

print(f"static_offset_mv = {offset(static[middle - 1], static[middle]) * 1e3:.4f}")
print(f"trip15_mv = {below * 1e3:.4f}")
print(f"trip16_mv = {above * 1e3:.4f}")
print(f"offset_mv = {offset(below, above) * 1e3:.4f}")
print(f"evaluations = {comparator.evaluations}")
print(f"operating_points = {comparator.operating_points}")
