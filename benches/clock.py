import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import CODES, OTHER_CLOCKS, PERIOD, clock_name, clock_pulse, from_environment
from measure.figures import largest_move, moves, shift_error
from measure.search import level_point

MIDDLE = CODES // 2


def clock(text):
    period, high = (float(word) * 1e-9 for word in text.split("/"))
    clock_pulse(1.0, period, high)
    return period, high


parser = argparse.ArgumentParser(description="Clocked trip points at other clocks against 50 MHz at 50 % duty")
parser.add_argument("clocks", nargs="*", type=clock, default=OTHER_CLOCKS, metavar="PERIOD/HIGH",
                    help="period and high time in ns, such as 40/20 (default: 20/12 20/8 40/20)")
arguments = parser.parse_args()
comparator = from_environment()

# Reference at 50 MHz, 50 % duty, from the static trip points
static = comparator.static_trips([CODES - 1, 0])
reference = {code: comparator.clocked_trip(code, static[code]) for code in (MIDDLE, CODES - 1, 0)}

# Test mode's shift at the ends and middle. With the inputs joined, test mode acts as normal mode at the input that
# gives the same preamplifier output, so the shift is that input.
step = (static[CODES - 1] - static[0]) / (CODES - 1)
shifts = {}
for code in (0, MIDDLE, CODES - 1):
    comparator.set_code(code)
    comparator.set_test(True)
    shifted = comparator.preamp_output(0.0)
    comparator.set_test(False)
    equivalent, _ = level_point(comparator.preamp_output, shifted, step / 2, comparator.gain, 10e-6)
    shifts[code] = equivalent / step

# Other clocks, each search from the reference's trip point
found = {clock_name(period, high): comparator.clock_trips(reference, period, high) for period, high in arguments.clocks}

for code in sorted(reference):
    print(f"trip{code}_{clock_name(PERIOD, PERIOD / 2)}_mv = {reference[code] * 1e3:.4f}")
for name, trips in found.items():
    moved = moves(reference, trips)
    for code in sorted(trips):
        print(f"trip{code}_{name}_mv = {trips[code] * 1e3:.4f}")
        print(f"move{code}_{name}_mv = {moved[code] * 1e3:.4f}")
print(f"shift_mv = {largest_move(reference, found) * 1e3:.4f}")
for code, shift in shifts.items():
    print(f"test_shift{code}_steps = {shift:.4f}")
print(f"test_shift_error_steps = {shift_error(shifts.values()):.4f}")
print(f"evaluations = {comparator.evaluations}")
print(f"operating_points = {comparator.operating_points}")
