import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import CODES, clock_name, from_environment, nearest_zero
from measure.figures import largest_move, offset, trim_code

# Only 60 % duty, whose 8 ns of reset moved the nominal die's trip point most. The bench runs 100 times in CI, so
# 25 MHz and 40 % duty are left to bench clock.
CLOCKS = [(20e-9, 12e-9)]

# A sample's move at 60 % duty follows the part of its offset that passes the mirrors, which shows as the distance
# from its static to its clocked trip point. In CI of 2026-12-26 the 100 samples moved by -85 to +145 uV, and by
# 0.65 times that distance less 9 uV within 28 uV rms, so each search starts there.
MOVE_SLOPE = 0.65
MOVE_OFFSET = -9e-6

# Fast mode's 5 ns of reset moves a sample the same way as 60 % duty's 8 ns, and further. Two samples at fs, 85 C
# and two at tt, -40 C, vcm 0.45, moved 0.09 to 0.12 mV plus 4.7 to 5.0 times their move at 60 % duty (extracted
# core, fast pin not yet reaching the latch), so each search starts there.
FAST_MOVE_SLOPE = 4.8
FAST_MOVE_OFFSET = 0.1e-3

comparator = from_environment()

# Untrimmed offset and the step at this corner, static, from the latch's threshold
middle = CODES // 2
trips = comparator.static_trips([middle - 1, CODES - 1, 0])
untrimmed = offset(trips[middle - 1], trips[middle])
step = (trips[CODES - 1] - trips[0]) / (CODES - 1)

# Trimmed trip point at the computed code, static and then in clocked operation, which is what the trim leaves in use
code = trim_code(untrimmed, step, CODES)
expected = untrimmed + (code - (CODES - 1) / 2) * step
static = comparator.static_trip(code, expected)
trimmed = comparator.clocked_trip(code, static)

# The tester keeps the code whose clocked trip point is nearest zero, so past half a step the neighbour is measured
# too. It is printed beside the computed code's figure and never replaces it.
neighbour = code - 1 if trimmed > 0 else code + 1
if abs(trimmed) > step / 2 and 0 <= neighbour < CODES:
    other = comparator.refine(neighbour, trimmed - step if trimmed > 0 else trimmed + step)
    print(f"neighbour_code = {neighbour}")
    print(f"neighbour_residual_mv = {abs(other) * 1e3:.4f}")

# The computed code at the other clocks, each from the trimmed trip point
expected_move = MOVE_SLOPE * (trimmed - static) + MOVE_OFFSET
found = {clock_name(period, high): comparator.clock_trips({code: trimmed}, period, high, expected=expected_move)
         for period, high in CLOCKS}

# Fast mode at 100 MHz. The tester trims again there and ends on the code nearest zero, which is found from the
# computed code's trip point and the step. Fast mode leaves the preamplifier and DAC alone, so the step is the one
# measured above.
moved = found[clock_name(*CLOCKS[0])][code] - trimmed
start = comparator.fast_trips({code: trimmed}, expected=FAST_MOVE_SLOPE * moved + FAST_MOVE_OFFSET)[code]
fast_code, fast_trimmed = nearest_zero(comparator.refine, code, start, step)

print(f"offset_mv = {untrimmed * 1e3:.4f}")
print(f"step_mv = {step * 1e3:.4f}")
print(f"code = {code}")
print(f"static_trimmed_mv = {static * 1e3:.4f}")
print(f"trimmed_mv = {trimmed * 1e3:.4f}")
print(f"residual_mv = {abs(trimmed) * 1e3:.4f}")
for name, trips in found.items():
    print(f"trimmed_{name}_mv = {trips[code] * 1e3:.4f}")
print(f"clock_shift_mv = {largest_move({code: trimmed}, found) * 1e3:.4f}")
print(f"fast_computed_mv = {start * 1e3:.4f}")
print(f"fast_code = {fast_code}")
print(f"fast_trimmed_mv = {fast_trimmed * 1e3:.4f}")
print(f"residual_fast_mv = {abs(fast_trimmed) * 1e3:.4f}")
print(f"evaluations = {comparator.evaluations}")
print(f"operating_points = {comparator.operating_points}")
