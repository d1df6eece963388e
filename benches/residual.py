import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import CODES, from_environment
from measure.figures import offset, trim_code

STEP = 0.82e-3

comparator = from_environment()

# Untrimmed offset
below = comparator.trip(15, -10e-3, 10e-3)
above = comparator.trip(16, below - 0.5e-3, below + 2e-3)
untrimmed = offset(below, above)

# Step at this corner, from the end codes
lowest = comparator.trip(0, untrimmed - 15.5 * STEP - 3e-3, untrimmed - 15.5 * STEP + 3e-3)
highest = comparator.trip(CODES - 1, untrimmed + 15.5 * STEP - 3e-3, untrimmed + 15.5 * STEP + 3e-3)
step = (highest - lowest) / (CODES - 1)

# Trimmed trip point, static and then in clocked operation, which is what the trim leaves in use
code = trim_code(untrimmed, step, CODES)
expected = untrimmed + (code - (CODES - 1) / 2) * step
static = comparator.trip(code, expected - step, expected + step)
trimmed = comparator.refine(code, static)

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
