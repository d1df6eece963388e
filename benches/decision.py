import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import FAST_CLOCK, decision_delays, from_environment

CODE = 16

parser = argparse.ArgumentParser(description="Clock edge to valid output at 1 mV about the clocked trip point")
parser.add_argument("netlists", nargs="*", help="netlists that the configuration does not supply, such as the bias "
                                                "and DAC schematics for the core's own row")
parser.add_argument("--normal", action="store_true", help="normal mode alone")
arguments = parser.parse_args()
comparator = from_environment(arguments.netlists)

# Normal mode at 50 MHz
static = comparator.find_threshold(CODE)
trip = comparator.clocked_trip(CODE, static)
delays = decision_delays(comparator.timed_decisions(trip, CODE), comparator.vdd)
for index, delay in enumerate(delays, 1):
    print(f"decision{index}_ns = {delay * 1e9:.4f}")

print(f"static_trip_mv = {static * 1e3:.4f}")
print(f"trip_mv = {trip * 1e3:.4f}")
print(f"decision_ns = {max(delays) * 1e9:.4f}")

# Fast mode at 100 MHz, about its own clocked trip point
if not arguments.normal:
    fast = comparator.fast_trips({CODE: trip})[CODE]
    delays = decision_delays(comparator.timed_decisions(fast, CODE), comparator.vdd, FAST_CLOCK[0])
    for index, delay in enumerate(delays, 1):
        print(f"decision{index}_fast_ns = {delay * 1e9:.4f}")
    print(f"trip_fast_mv = {fast * 1e3:.4f}")
    print(f"decision_fast_ns = {max(delays) * 1e9:.4f}")
print(f"evaluations = {comparator.evaluations}")
