import math
import os
from pathlib import Path

import numpy as np

from .ngspice import Session, SimulationError
from .figures import crossing
from .search import guided_trip, level_point, trip_point

CODES = 32
BITS = 5
PERIOD = 20e-9
FIRST_EDGE = 0.5e-9
CLOCK_EDGE = 100e-12
EVALUATION = 5e-9

# The pattern on top of the trip point starts half the high time after the third edge, so that neither a single
# evaluation nor a clocked one, which decides at the second edge, ever sees it.
PATTERN = [+1e-3, -1e-3, +1e-3, -1e-3]
PATTERN_DELAY = 2

# The preamplifier's outputs, the latch's inputs
PREAMPLIFIER = ("v(xdut.xcore.ap)", "v(xdut.xcore.an)")

# The latch's outputs. While it regenerates, their difference grows in proportion to the input's distance from the
# trip point: on the nominal die at the typical corner 0.4 ns after the edge it was 0.25 mV per uV within 1 % from 3
# to 300 uV away (extracted core, vcm 0.45, 2026-12-26). The latch's own mismatch adds a part that regenerates later:
# in one sample at 85 C the difference crossed zero 11 uV from the trip point at 0.6 ns and 3 uV from it at 0.8 ns.
# So the searches read it at the latest instant below the linear level, and only decisions end them.
LATCH = ("v(xdut.xcore.lp)", "v(xdut.xcore.ln)")
INSTANTS = np.linspace(0.0, EVALUATION, 251)
LINEAR = 0.4

# First guesses only: the preamplifier's gain and the step per code
GAIN = 30.0
STEP = 0.8e-3

# The latch's threshold lies below the preamplifier's zero. Bench model put it 0.10 to 0.31 mV below at the input on
# the nominal die at the five corners (CI of 2026-12-26), so the static search starts 0.2 mV below with 0.1 mV steps.
LATCH_THRESHOLD = -0.2e-3

# Clocked trip points lie on a line through the static ones. Since the trim passes the K mirrors as the input does,
# the line's slope is near 1: bench trim on the extracted core at fs, 85 C and -40 C, vcm 0.3, put the clocked trip
# points of codes 0, 15, 16 and 31 15 to 103 uV above the static ones, within 25 uV of this line. A search started
# there finds most trip points in one step of 30 uV.
CLOCKED_SCALE = 1.0035
CLOCKED_SHIFT = 40e-6

# Fast mode's clock, as period and high time
FAST_CLOCK = (10e-9, 5e-9)

# Clocks about the 50 MHz reference at which the trim must hold, shortest reset first, as period and high time
OTHER_CLOCKS = [(20e-9, 12e-9), (20e-9, 8e-9), (40e-9, 20e-9)]

# The first step of a search for the trip point at another clock, from the reference's trip point
CLOCK_STEP = 10e-6

# The timed decisions' step limit. At ss, -40 C and vcm 0.6 a 20 ps limit gave 2.2086 ns against 2.2089 ns at 10 ps,
# in three quarters of the time.
TIMED_STEP = 20e-12

# In a check at the typical corner, a 50 ps limit on the time step moved the trip point by 8 uV against 20 ps,
# in half the time.
MAXIMUM_STEP = 50e-12

DECK = """* Lilvane analog macro for trip-point searches and timed decisions
.param vcm=0.45
.include "{header}"
.include "{netlist}"
{includes}
.include "{root}/spice/lilvane.spice"

* Supply and reference
vsupply vdd 0 {{vdd}}
ireference vdd ibias 10u

* Inputs through 1 kohm
vcommon common 0 {{vcm}}
vplus common_plus common dc 0
vminus common_minus common dc 0
vpattern_plus source_plus common_plus pwl({plus})
vpattern_minus source_minus common_minus pwl({minus})
rsource_plus source_plus inp 1k
rsource_minus source_minus inn 1k

* Clock low for the operating point, first rising edge at 0.5 ns
vclock clock_source 0 pulse(0 {{vdd}} {edge} 100p 100p 9.9n 20n)
rclock clock_source clk 1k

* Static controls
vtest test_source 0 0
rtest test_source test 1k
vfast fast_source 0 0
rfast fast_source fast 1k
{trim}

xdut vdd 0 inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test fast outp outn lilvane_analog

* Next stage
cload_plus outp 0 20f
cload_minus outn 0 20f
.end
"""


def pattern(sign, overdrive=1e-3, period=PERIOD, high=PERIOD / 2):
    """PWL points of half the differential pattern at an overdrive, with 100 ps edges halfway through high phases."""
    points, level = [(0.0, 0.0)], 0.0
    for index, value in enumerate(PATTERN):
        start = FIRST_EDGE + (index + PATTERN_DELAY) * period + high / 2
        following = sign * math.copysign(overdrive, value) / 2
        points += [(start, level), (start + 100e-12, following)]
        level = following
    return " ".join(f"{time:.4g} {value:.6g}" for time, value in points)


def clock_pulse(vdd, period=PERIOD, high=PERIOD / 2):
    """The clock source's pulse parameters for a period and a high time taken between the edges' 50 % points."""
    if not CLOCK_EDGE < high < period - CLOCK_EDGE:
        raise ValueError(f"a clock of {period:.4g} s cannot be high for {high:.4g} s with {CLOCK_EDGE:.0e} s edges")
    return [0.0, float(vdd), FIRST_EDGE, CLOCK_EDGE, CLOCK_EDGE, high - CLOCK_EDGE, period]


def clock_name(period, high):
    """A clock's name in figures, such as 25mhz_50pct."""
    return f"{1e-6 / period:.4g}mhz_{100 * high / period:.4g}pct"


def predicted_move(reference, trips, code):
    """A code's move from its reference trip point, from the moves of the codes already found at the same clock.

    The first code's move is taken as common to every code, and the line through two codes' moves predicts a third's.
    """
    known = list(trips)
    if not known:
        return 0.0
    first = trips[known[0]] - reference[known[0]]
    if len(known) == 1:
        return first
    second = trips[known[1]] - reference[known[1]]
    slope = (second - first) / (reference[known[1]] - reference[known[0]])
    return first + slope * (reference[code] - reference[known[0]])


def nearest_zero(find, code, trip, step, codes=CODES):
    """The code whose trip point is nearest zero, and that trip point, as a search from one code's trip point ends.

    The code step by step away from zero comes from the trip point and the step per code, and find(code, estimate)
    gives each new code's trip point. A code that is tried twice ends the search on the nearest one found.
    """
    if not step > 0 or not math.isfinite(trip):
        raise ValueError(f"the nearest code needs a finite trip point and a positive step, not {trip}, {step}")
    found = {code: trip}
    while True:
        following = min(codes - 1, max(0, round(code - found[code] / step)))
        if following in found:
            break
        found[following] = find(following, found[code] + (following - code) * step)
        code = following
    nearest = min(found, key=lambda other: abs(found[other]))
    return nearest, found[nearest]


def decision_delays(waves, vdd, period=PERIOD):
    """Clock edge to valid outputs at each decision of the pattern after the first, which flips both outputs."""
    time, half, delays = waves["time"], vdd / 2, []
    for index in range(1, len(PATTERN)):
        edge = crossing(time, waves["v(clk)"], half, FIRST_EDGE + (index + PATTERN_DELAY + 1) * period - 2e-9, True)
        rising, falling = ("v(outp)", "v(outn)") if PATTERN[index] > 0 else ("v(outn)", "v(outp)")
        valid = max(crossing(time, waves[rising], half, edge, True), crossing(time, waves[falling], half, edge, False))
        delays.append(valid - edge)
    return delays


class Comparator:
    """The analog macro in one ngspice session: its trim code and input are changed with alter, never re-read."""

    fast = False

    def __init__(self, folder, header, netlist, root, vdd, includes=(), session=None):
        self.folder, self.vdd = Path(folder), float(vdd)
        trim = "\n".join(f"vtrim{bit} trim{bit}_source 0 0\nrtrim{bit} trim{bit}_source trim{bit} 1k" for bit in range(BITS))
        deck = self.folder / "comparator.sp"
        includes = "\n".join(f'.include "{Path(root) / name}"' for name in includes)
        deck.write_text(DECK.format(header=header, netlist=netlist, includes=includes, root=root, plus=pattern(+1), minus=pattern(-1),
                                    edge=f"{FIRST_EDGE:.4g}", trim=trim))
        self.session = session or Session(open(self.folder / "ngspice.log", "w"))
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", f"source {deck}"):
            self.session.command(line)
        self.evaluations = self.operating_points = 0
        self.slopes = {}
        self.maximum_step = MAXIMUM_STEP
        self.threshold = self.gain = None
        self.period, self.high = PERIOD, PERIOD / 2

    def set_clock(self, period=PERIOD, high=PERIOD / 2):
        """Clock the macro at a period and high time, which the clocked decisions and timed ones then follow."""
        pulse = " ".join(f"{value:.6g}" for value in clock_pulse(self.vdd, period, high))
        self.session.command(f"alter @vclock[pulse] = [ {pulse} ]")

        # The pattern moves with the clock, else a long period would bring it in before the second edge.
        self.session.command(f"alter @vpattern_plus[pwl] = [ {pattern(+1, period=period, high=high)} ]")
        self.session.command(f"alter @vpattern_minus[pwl] = [ {pattern(-1, period=period, high=high)} ]")
        self.period, self.high = period, high

    def set_code(self, code):
        if not 0 <= code < CODES:
            raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
        for bit in range(BITS):
            self.session.command(f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0}")

    def set_test(self, on):
        """Test mode, in which the test switches join both preamplifier inputs to inp."""
        self.session.command(f"alter vtest dc = {self.vdd if on else 0}")

    def set_fast(self, on):
        """Fast mode's pin alone, leaving the clock as it was set."""
        self.session.command(f"alter vfast dc = {self.vdd if on else 0}")
        self.fast = bool(on)

    def set_mode(self, fast):
        """Fast mode at 100 MHz, or normal mode at 50 MHz and 50 % duty."""
        self.set_fast(fast)
        self.set_clock(*(FAST_CLOCK if fast else (PERIOD, PERIOD / 2)))

    def set_input(self, differential):
        self.session.command(f"alter vplus dc = {differential / 2:.9g}")
        self.session.command(f"alter vminus dc = {-differential / 2:.9g}")

    def decide(self, differential, clocked=False):
        """One evaluation from an operating point in reset: true where outp ends high."""
        return self.evaluate(differential, clocked)[0]

    def evaluate(self, differential, clocked=False):
        """One evaluation from an operating point in reset: whether outp ends high, and the latch's differential
        output at INSTANTS after the deciding edge.

        A clocked evaluation is the second of two cycles at the same input, so the decision sees the preamplifier
        as it runs at its clock, after the previous decision's equalization and release through the low phase.
        """
        self.set_input(differential)
        edge = FIRST_EDGE + self.period * clocked
        late = edge + self.high - 0.5e-9

        # An input within a few microvolts of the trip point can hold the latch metastable past the usual window, so
        # an undecided evaluation runs again to the end of the clock's high phase.
        for stop in sorted({min(edge + EVALUATION, late), late}):
            self.session.command(f"tran 20p {stop:.4g} 0 {self.maximum_step:.4g}")
            self.evaluations += 1
            plus, minus = self.session.value("v(outp)"), self.session.value("v(outn)")
            if abs(plus - minus) >= self.vdd / 2:
                time, latch = self.session.vector("time"), self.session.vector(LATCH[0]) - self.session.vector(LATCH[1])
                self.session.command("destroy all")
                return plus > minus, np.interp(edge + INSTANTS, time, latch)
            self.session.command("destroy all")
        raise SimulationError(f"undecided at {differential:.6g} V: outp {plus:.3f} V, outn {minus:.3f} V")

    def preamp_output(self, differential):
        """The preamplifier's differential output at the operating point, with the clock low and the latch in reset."""
        self.set_input(differential)
        self.session.command("op")
        self.operating_points += 1
        plus, minus = (self.session.value(name) for name in PREAMPLIFIER)
        self.session.command("destroy all")
        return plus - minus

    def find_threshold(self, code=CODES // 2, step=0.1e-3, resolution=10e-6, below=LATCH_THRESHOLD):
        """The static trip point of one code by a search, which also fixes the latch's threshold.

        The latch sees only the preamplifier's outputs, so a static decision turns where their difference crosses the
        latch's own threshold, whatever the code. The search starts about the input at which the difference is zero
        and widens where the threshold lies further out.
        """
        self.set_code(code)
        zero, self.gain = level_point(self.preamp_output, 0.0, 0.0, GAIN, resolution)
        trip = self.search(False, zero + below, step, resolution)
        self.threshold = self.preamp_output(trip)
        return trip

    def static_trip(self, code, estimate, resolution=10e-6):
        """The static trip point of a code, where the operating point's output reaches the latch's threshold."""
        if self.threshold is None:
            raise SimulationError("the latch's threshold is not known yet: call find_threshold first")
        self.set_code(code)
        trip, self.gain = level_point(self.preamp_output, self.threshold, estimate, self.gain, resolution)
        return trip

    def static_trips(self, codes, reference=CODES // 2, resolution=10e-6):
        """Static trip points of several codes from one search at the reference code, taken outwards from it."""
        trips = {reference: self.find_threshold(reference, resolution=resolution)}
        above = sorted(code for code in codes if code > reference)
        below = sorted((code for code in codes if code < reference), reverse=True)
        for order in (above, below):
            step, known = STEP, reference
            for code in order:
                trips[code] = self.static_trip(code, trips[known] + (code - known) * step, resolution)
                step, known = (trips[code] - trips[known]) / (code - known), code
        return trips

    def trip(self, code, low, high, resolution=10e-6):
        self.set_code(code)
        return trip_point(self.decide, low, high, resolution)

    def refine(self, code, estimate, step=30e-6, resolution=10e-6, widenings=9):
        """The trip point in clocked operation, by a clocked search outwards from an estimate.

        The preamplifier's diode and folding nodes are equalized after each decision and released for the clock's low
        phase (10 ns at 50 MHz), so in clocked operation the trip point differs from the static one by a part of the
        mirror's settling.
        """
        self.set_code(code)
        return self.search(True, estimate, step, resolution, widenings)

    def search(self, clocked, estimate, step, resolution, widenings=9):
        """A trip point by decisions at the code set, guided by the latch's slopes from the latest search like it.

        Static decisions share one set of slopes, and clocked ones a set for each clock. Fast mode keeps sets of its
        own, since its latch regenerates at another rate. Where a clock has none yet, the latest clocked set serves,
        and before any clocked search the static set.
        """
        key = ((True, self.period, self.high) if clocked else (False,)) + (("fast",) if self.fast else ())
        similar = [slopes for other, slopes in self.slopes.items() if other[0] == clocked]
        known = self.slopes.get(key, similar[-1] if similar else None)
        if known is None and self.slopes:
            known = list(self.slopes.values())[-1]
        trip, slopes = guided_trip(lambda differential: self.evaluate(differential, clocked), estimate, step,
                                   resolution, known, LINEAR, widenings)
        if slopes is not None:
            self.slopes.pop(key, None)
            self.slopes[key] = slopes
        return trip

    def clocked_trip(self, code, static, step=30e-6, resolution=10e-6):
        """The trip point in clocked operation, by a search that starts where the static one predicts it."""
        return self.refine(code, CLOCKED_SCALE * static + CLOCKED_SHIFT, step, resolution)

    def clock_trips(self, reference, period, high, step=CLOCK_STEP, resolution=10e-6, expected=0.0):
        """Clocked trip points at another clock, each searched from a code's reference trip point and left set.

        reference maps each code to its trip point at the clock that was set, in the order to search them. The first
        code's search starts the expected move away from its reference, and the later ones where the moves already
        found predict them.
        """
        self.set_clock(period, high)
        trips = {}
        for code, trip in reference.items():
            move = predicted_move(reference, trips, code) if trips else expected
            trips[code] = self.refine(code, trip + move, step, resolution)
        return trips

    def fast_trips(self, reference, step=CLOCK_STEP, resolution=10e-6, expected=0.0):
        """Clocked trip points in fast mode at its clock, searched from reference trip points as clock_trips does."""
        self.set_fast(True)
        return self.clock_trips(reference, *FAST_CLOCK, step, resolution, expected)

    def timed_decisions(self, trip, code, overdrive=1e-3, step=TIMED_STEP, window=5e-9):
        """Clock, outp and outn over the pattern of decisions about the trip point, to a window after its last edge."""
        self.session.command(f"alter @vpattern_plus[pwl] = [ {pattern(+1, overdrive, self.period, self.high)} ]")
        self.session.command(f"alter @vpattern_minus[pwl] = [ {pattern(-1, overdrive, self.period, self.high)} ]")
        self.set_code(code)
        self.set_input(trip)
        stop = FIRST_EDGE + (len(PATTERN) + PATTERN_DELAY) * self.period + window
        self.session.command(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        waves = {name: self.session.vector(name) for name in ("time", "v(clk)", "v(outp)", "v(outn)")}
        self.session.command("destroy all")
        return waves


def from_environment(includes=(), session=None):
    """A Comparator set up from the variables that the sign-off tool gives a command bench.

    includes names netlists, relative to the project's root, that the tool does not supply.
    """
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    if missing := [name for name in needed if not os.environ.get(name)]:
        raise SystemExit(f"missing {', '.join(missing)}: run this bench through signoff")
    root = Path(__file__).resolve().parent.parent
    missing = [name for name in includes if not (root / name).is_file()]
    if missing:
        raise SystemExit(f"missing {', '.join(missing)}: run make first")
    return Comparator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root,
                      os.environ["SIGNOFF_VDD"], includes, session)
