import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import decision_delays, from_environment

CODE = 16

# Netlists that the configuration does not supply, such as the bias and DAC schematics for the core's own row
comparator = from_environment(sys.argv[1:])
static = comparator.find_threshold(CODE)
trip = comparator.clocked_trip(CODE, static)
delays = decision_delays(comparator.timed_decisions(trip, CODE), comparator.vdd)
for index, delay in enumerate(delays, 1):
    print(f"decision{index}_ns = {delay * 1e9:.4f}")

print(f"static_trip_mv = {static * 1e3:.4f}")
print(f"trip_mv = {trip * 1e3:.4f}")
print(f"decision_ns = {max(delays) * 1e9:.4f}")
