import os
from pathlib import Path

from .ngspice import Session, SimulationError
from .search import trip_point

CODES = 32
BITS = 5
PERIOD = 20e-9
FIRST_EDGE = 0.5e-9
EVALUATION = 5e-9

# The pattern on top of the trip point starts 5 ns after the first edge, so that an evaluation never sees it.
PATTERN = [+1e-3, -1e-3, +1e-3, -1e-3]

DECK = """* Lilvane analog macro for trip-point searches and timed decisions
.param vcm=0.45
.include "{header}"
.include "{netlist}"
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
{trim}

xdut vdd 0 inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test outp outn lilvane_analog

* Next stage
cload_plus outp 0 20f
cload_minus outn 0 20f
.end
"""


def pattern(sign):
    """PWL points of half the differential pattern, with 100 ps edges 5 ns after each rising edge."""
    points, level = [(0.0, 0.0)], 0.0
    for index, value in enumerate(PATTERN):
        start = FIRST_EDGE + index * PERIOD + 5e-9
        points += [(start, level), (start + 100e-12, sign * value / 2)]
        level = sign * value / 2
    return " ".join(f"{time:.4g} {value:.6g}" for time, value in points)


class Comparator:
    """The analog macro in one ngspice session: its trim code and input are changed with alter, never re-read."""

    def __init__(self, folder, header, netlist, root, vdd):
        self.folder, self.vdd = Path(folder), float(vdd)
        trim = "\n".join(f"vtrim{bit} trim{bit}_source 0 0\nrtrim{bit} trim{bit}_source trim{bit} 1k" for bit in range(BITS))
        deck = self.folder / "comparator.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, root=root, plus=pattern(+1), minus=pattern(-1),
                                    edge=f"{FIRST_EDGE:.4g}", trim=trim))
        self.session = Session(open(self.folder / "ngspice.log", "w"))
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", f"source {deck}"):
            self.session.command(line)
        self.evaluations = 0

    def set_code(self, code):
        if not 0 <= code < CODES:
            raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
        for bit in range(BITS):
            self.session.command(f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0}")

    def set_input(self, differential):
        self.session.command(f"alter vplus dc = {differential / 2:.9g}")
        self.session.command(f"alter vminus dc = {-differential / 2:.9g}")

    def decide(self, differential):
        """One evaluation from an operating point in reset: true where outp ends high."""
        self.set_input(differential)
        self.session.command(f"tran 20p {FIRST_EDGE + EVALUATION:.4g}")
        self.evaluations += 1
        plus, minus = self.session.value("v(outp)"), self.session.value("v(outn)")
        self.session.command("destroy all")
        if abs(plus - minus) < self.vdd / 2:
            raise SimulationError(f"undecided at {differential:.6g} V: outp {plus:.3f} V, outn {minus:.3f} V")
        return plus > minus

    def trip(self, code, low, high, resolution=10e-6):
        self.set_code(code)
        return trip_point(self.decide, low, high, resolution)

    def timed_decisions(self, trip, code):
        """Clock, outp and outn over the pattern of +-1 mV decisions about the trip point."""
        self.set_code(code)
        self.set_input(trip)
        stop = FIRST_EDGE + len(PATTERN) * PERIOD + 5e-9
        self.session.command(f"tran 10p {stop:.4g} 0 10p")
        waves = {name: self.session.vector(name) for name in ("time", "v(clk)", "v(outp)", "v(outn)")}
        self.session.command("destroy all")
        return waves


def from_environment():
    """A Comparator set up from the variables that the sign-off tool gives a command bench."""
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    if missing := [name for name in needed if not os.environ.get(name)]:
        raise SystemExit(f"missing {', '.join(missing)}: run this bench through signoff")
    root = Path(__file__).resolve().parent.parent
    return Comparator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root, os.environ["SIGNOFF_VDD"])
