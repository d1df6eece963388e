import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import FIRST_EDGE, PATTERN_DELAY, PATTERN, PERIOD, from_environment
from measure.figures import crossing

CODE = 16

# Netlists that the configuration does not supply, such as the bias and DAC schematics for the core's own row
comparator = from_environment(sys.argv[1:])
static = comparator.find_threshold(CODE)
trip = comparator.refine(CODE, static)
waves = comparator.timed_decisions(trip, CODE)
time, half = waves["time"], comparator.vdd / 2

# Each decision after the first flips the outputs, so both outputs cross mid-supply
delays = []
for index in range(1, len(PATTERN)):
    edge = crossing(time, waves["v(clk)"], half, FIRST_EDGE + (index + PATTERN_DELAY + 1) * PERIOD - 2e-9, True)
    rising, falling = ("v(outp)", "v(outn)") if PATTERN[index] > 0 else ("v(outn)", "v(outp)")
    valid = max(crossing(time, waves[rising], half, edge, True), crossing(time, waves[falling], half, edge, False))
    delays.append(valid - edge)
    print(f"decision{index}_ns = {(valid - edge) * 1e9:.4f}")

print(f"static_trip_mv = {static * 1e3:.4f}")
print(f"trip_mv = {trip * 1e3:.4f}")
print(f"decision_ns = {max(delays) * 1e9:.4f}")
