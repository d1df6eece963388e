import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import CODES, from_environment
from measure.figures import offset, trim_code

comparator = from_environment()

# Untrimmed offset and the step at this corner, static, from the latch's threshold
middle = CODES // 2
trips = comparator.static_trips([middle - 1, CODES - 1, 0])
untrimmed = offset(trips[middle - 1], trips[middle])
step = (trips[CODES - 1] - trips[0]) / (CODES - 1)

# Trimmed trip point, static and then in clocked operation, which is what the trim leaves in use
code = trim_code(untrimmed, step, CODES)
expected = untrimmed + (code - (CODES - 1) / 2) * step
static = comparator.static_trip(code, expected)
trimmed = comparator.clocked_trip(code, static)

# The tester keeps the code whose clocked trip point is nearest zero, so a neighbour is tried past half a step
neighbour = code - 1 if trimmed > 0 else code + 1
if abs(trimmed) > step / 2 and 0 <= neighbour < CODES:
    other = comparator.refine(neighbour, trimmed - step if trimmed > 0 else trimmed + step)
    if abs(other) < abs(trimmed):
        code, trimmed = neighbour, other

print(f"offset_mv = {untrimmed * 1e3:.4f}")
print(f"step_mv = {step * 1e3:.4f}")
print(f"code = {code}")
print(f"static_trimmed_mv = {static * 1e3:.4f}")
print(f"trimmed_mv = {trimmed * 1e3:.4f}")
print(f"residual_mv = {abs(trimmed) * 1e3:.4f}")
print(f"evaluations = {comparator.evaluations}")
print(f"operating_points = {comparator.operating_points}")
