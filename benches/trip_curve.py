import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import CODES, from_environment

comparator = from_environment()

# Every code's static trip point from the latch's threshold
found = comparator.static_trips(range(CODES))
static = [found[code] for code in range(CODES)]

# Every code in clocked operation, each search after the first starting where the static trip points and the
# neighbour already found predict it
middle = CODES // 2
clocked = {middle: comparator.clocked_trip(middle, static[middle])}
for code in [*range(middle + 1, CODES), *range(middle - 1, -1, -1)]:
    neighbour = code - 1 if code > middle else code + 1
    clocked[code] = comparator.refine(code, clocked[neighbour] + static[code] - static[neighbour], step=15e-6)

for code in range(CODES):
    print(f"static_trip{code}_mv = {static[code] * 1e3:.4f}")
    print(f"clocked_trip{code}_mv = {clocked[code] * 1e3:.4f}")
print(f"evaluations = {comparator.evaluations}")
