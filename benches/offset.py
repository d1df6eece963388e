import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import from_environment
from measure.figures import offset

comparator = from_environment()

# Untrimmed trip points, static from a bracket of +-10 mV, then clocked
static_below = comparator.trip(15, -10e-3, 10e-3)
static_above = comparator.trip(16, static_below - 0.5e-3, static_below + 2e-3)
below = comparator.refine(15, static_below)
above = comparator.refine(16, static_above)

print(f"static_offset_mv = {offset(static_below, static_above) * 1e3:.4f}")
print(f"trip15_mv = {below * 1e3:.4f}")
print(f"trip16_mv = {above * 1e3:.4f}")
print(f"offset_mv = {offset(below, above) * 1e3:.4f}")
print(f"evaluations = {comparator.evaluations}")
