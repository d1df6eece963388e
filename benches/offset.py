import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import from_environment
from measure.figures import offset

comparator = from_environment()

# Untrimmed trip points, from a bracket of +-10 mV
below = comparator.trip(15, -10e-3, 10e-3)
above = comparator.trip(16, below - 0.5e-3, below + 2e-3)

print(f"trip15_mv = {below * 1e3:.4f}")
print(f"trip16_mv = {above * 1e3:.4f}")
print(f"offset_mv = {offset(below, above) * 1e3:.4f}")
print(f"evaluations = {comparator.evaluations}")
