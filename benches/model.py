import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import (CODES, FAST_CLOCK, FIRST_EDGE, MAXIMUM_STEP, OTHER_CLOCKS, PERIOD, STEP, TIMED_STEP,
                                 clock_name, clock_pulse, from_environment)
from measure.figures import crossing, regeneration_fit
from measure.ngspice import Session, SimulationError
from measure.search import level_point
from measure.shares import SHIFTED_DECK, device_ratios, gate_sources, sigma_vt_mv
from model.lilvane import Comparator as Model, bits

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_CODE = CODES // 2
CODES_COMPARED = [0, 15, 16, 31]
CODES_MOVED = [0, 16, 31]

# Small signals for the gains, well inside the preamplifier's linear range
INPUT_STEP = 0.5e-3
TEST_CURRENT = 0.5e-6

# Codes 12 steps either side of 16, whose static zeros give the bow of the trip points, and their resolution
BOW_CODES = [4, 28]
ZERO_RESOLUTION = 1e-7

# Overdrives of the timed decisions, alternating in sign about the clocked zero of the preamplifier's output
OVERDRIVES = [0.5e-3, 1e-3, 2e-3, 5e-3]

# The clock's high time, which stays at 10 ns in every clocked sample
HIGH = PERIOD / 2

# A second clocked sample with 8 ns of reset fixes the recovery's time constant. 8 ns is the shortest reset of the
# other clocks, so the model interpolates or runs towards full recovery between them.
SHORT_PERIOD = 18e-9

FAST_PERIOD, FAST_HIGH = FAST_CLOCK

# A first step of a search just under four resolutions of 10 uV leaves two halvings once it brackets the trip point
SEARCH_STEP = 39e-6


folder = Path(os.environ.get("SIGNOFF_DIR") or sys.exit("missing SIGNOFF_DIR: run this bench through signoff"))
header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
vdd, vcm, temperature = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_TEMP"))
cells = Path(netlist).read_text()
session = Session(open(folder / "ngspice.log", "w"))
session.command("set num_threads=1")
session.command("set ngbehavior=hsa")


def load(name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    session.command(f"source {deck}")


def set_sources(**sources):
    for name, value in sources.items():
        session.command(f"alter {name} dc = {value:.9g}")


def operating_point(**sources):
    set_sources(**sources)
    session.command("op")
    names = ("v(xcore.ap)", "v(xcore.an)", "v(foldp)", "v(foldn)", "v(gatep)", "v(gaten)")
    values = {name: session.value(name) for name in names}
    session.command("destroy all")
    return values


def set_code(code):
    for bit in range(5):
        session.command(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}")


def set_period(period, high=HIGH):
    pulse = clock_pulse(vdd, period, high)
    session.command(f"alter @vclock[pulse] = [ {' '.join(f'{value:.6g}' for value in pulse)} ]")


def alternating(period=PERIOD):
    """Levels and PWL points of the timed pattern: each decision flips, the overdrive growing every second one.

    Each level changes a quarter period after the edge that decides the one before, once the latch holds.
    """
    levels = [-OVERDRIVES[0]] + [sign * overdrive for overdrive in OVERDRIVES for sign in (+1, -1)]
    points, level = [(0.0, levels[0])], levels[0]
    for index, value in enumerate(levels[1:]):
        start = FIRST_EDGE + index * period + period / 4
        points += [(start, level), (start + 100e-12, value)]
        level = value
    return levels, points


def pwl(points, scale):
    return " ".join(f"{time:.4g} {value * scale:.6g}" for time, value in points)


# Core with the bias, DAC and test switches at code 16, wired as in the macro but in a deck of its own, so that a
# slip in the macro's own wiring does not reach the model's parameters
CORE = """* Lilvane core at fixed inputs and codes, for the model's parameters
.param vcm={vcm}
.include "{header}"
.include "{netlist}"

vsupply vdd 0 {vdd}
ireference vdd ibias 10u

vcommon common 0 {vcm}
vplus pattern_plus common dc 0
vminus common pattern_minus dc 0
vpattern_plus source_plus pattern_plus pwl({pattern})
vpattern_minus pattern_minus source_minus pwl({pattern})
rsource_plus source_plus inp 1k
rsource_minus source_minus inn 1k

vclock clock_source 0 pulse(0 {vdd} {edge} 100p 100p 9.9n 20n)
rclock clock_source clk 1k

vtest test_source 0 0
rtest test_source test 1k
{trim}

* The DAC's test input apart from the switches', so that its shift shows with the inputs apart
vdactest dactest_source 0 0
rdactest dactest_source dactest 1k

* Test currents, half into foldn and half out of foldp, and half into gatep and half out of gaten as a set bit's sink
itest_plus 0 foldn dc 0
itest_minus foldp 0 dc 0
imirror_plus 0 gatep dc 0
imirror_minus gaten 0 dc 0

xtestsw vdd 0 test inp inn vip vin lilvane_testsw
xbias vdd 0 ibias vbp vbl vcasn vcasp lilvane_bias
xtrimdac vdd 0 vbp vcasp trim0 trim1 trim2 trim3 trim4 dactest foldp foldn gatep gaten lilvane_trimdac
xcore vdd 0 vip vin clk foldp foldn vbp vbl vcasn outp outn gatep gaten lilvane_core

* The macro's estimated wire loads and the next stage
cwire_vip vip 0 8f
cwire_vin vin 0 8f
cwire_vbp vbp 0 10f
cwire_vbl vbl 0 5f
cwire_vcasn vcasn 0 5f
cwire_vcasp vcasp 0 5f
cwire_gatep gatep 0 5f
cwire_gaten gaten 0 5f
cwire_outp outp 0 5f
cwire_outn outn 0 5f
cload_plus outp 0 20f
cload_minus outn 0 20f
.end
"""
trim = "\n".join(f"vtrim{bit} trim{bit}_source 0 0\nrtrim{bit} trim{bit}_source trim{bit} 1k" for bit in range(5))

# The pattern of the timed decisions waits in the deck at 0 V
levels, points = alternating()
load("core", CORE.format(vcm=vcm, header=header, netlist=netlist, vdd=vdd, edge=f"{FIRST_EDGE:.4g}", trim=trim,
                         pattern=pwl(points, 0)))
set_code(REFERENCE_CODE)


def output(values):
    return values["v(xcore.ap)"] - values["v(xcore.an)"]


def static_slope(source_plus, source_minus, step):
    rising, falling = (operating_point(**{source_plus: sign * step / 2, source_minus: sign * step / 2})
                       for sign in (+1, -1))
    set_sources(**{source_plus: 0, source_minus: 0})
    return (output(rising) - output(falling)) / (2 * step)


# Static gain and transresistances at the core's operating point
quiet = operating_point()
folding = (quiet["v(foldp)"] + quiet["v(foldn)"]) / 2
diode = (quiet["v(gatep)"] + quiet["v(gaten)"]) / 2
static_gain = static_slope("vplus", "vminus", INPUT_STEP)
static_transresistance = static_slope("itest_plus", "itest_minus", TEST_CURRENT)
static_mirrored = static_slope("imirror_plus", "imirror_minus", TEST_CURRENT)
static_zero = -output(quiet) / static_gain
mirror_gain = static_mirrored / static_transresistance
gm_static = -static_gain / static_transresistance


# Static zeros at two codes near the ends of the range, for the core's departure from its small-signal line
def static_zero_at(code):
    set_code(code)
    zero, _ = level_point(lambda differential: output(operating_point(vplus=differential / 2,
                                                                      vminus=differential / 2)),
                          0.0, static_zero + (code - REFERENCE_CODE) * STEP, static_gain, ZERO_RESOLUTION)
    return zero


far_zeros = {code: static_zero_at(code) for code in BOW_CODES}
set_code(REFERENCE_CODE)
set_sources(vplus=0, vminus=0)


# Clocked: the output at the second rising edge, after one decision, its equalization and the reset phase. A 50 ps
# limit on the time step, as in the searches, moved the clocked Gm by 0.003 % and the recovery by 0.0001 against 20 ps
# at the typical corner, in 0.55 of the time.
def sampled(period, differential=0.0, current=0.0, mirrored=0.0):
    set_sources(vplus=differential / 2, vminus=differential / 2, itest_plus=current / 2, itest_minus=current / 2,
                imirror_plus=mirrored / 2, imirror_minus=mirrored / 2)
    edge = FIRST_EDGE + period
    session.command("save v(xcore.ap) v(xcore.an)")
    session.command(f"tran 20p {edge + 50e-12:.4g} 0 {MAXIMUM_STEP:.4g}")
    time, difference = session.vector("time"), session.vector("v(xcore.ap)") - session.vector("v(xcore.an)")
    session.command("destroy all")
    return float(np.interp(edge, time, difference))


def clocked(period, with_gain=True, high=HIGH):
    """The output at the static zero, its gain, its transresistance and the share of the mirror's gain recovered.

    Each step moves the output up by about the same amount, so the output's own curvature cancels in the ratios.
    """
    set_period(period, high)
    current = gm_static * INPUT_STEP
    base = sampled(period, static_zero)
    folded = (sampled(period, static_zero, current=-current) - base) / -current
    mirrored = (sampled(period, static_zero, mirrored=-current / mirror_gain) - base) / (-current / mirror_gain)
    gain = (sampled(period, static_zero + INPUT_STEP) - base) / INPUT_STEP if with_gain else None
    return base, gain, folded, mirrored / folded / mirror_gain


# At 50 MHz, and with 8 ns of reset, where the gain follows from the recovery
base, clocked_gain, transresistance, recovery = clocked(PERIOD)
short_base, _, short_transresistance, short_recovery = clocked(SHORT_PERIOD, with_gain=False)
reset_time, short_reset = PERIOD - HIGH, SHORT_PERIOD - HIGH
gm_clocked = -clocked_gain / transresistance
clocked_zero = static_zero - base / clocked_gain

# A current into foldn acts as a lower input, else the DAC's sign or the test current's is wrong
if min(gm_static, gm_clocked, mirror_gain) <= 0:
    raise SimulationError(f"a current into foldn or out of gaten raised the output: Gm {gm_static:.4g} static, "
                          f"{gm_clocked:.4g} clocked, mirror gain {mirror_gain:.4g}")
if not 0 < short_recovery < recovery < 1:
    raise SimulationError(f"the mirrors did not recover further in the longer reset: {short_recovery:.4g} after "
                          f"{short_reset * 1e9:.3g} ns, {recovery:.4g} after {reset_time * 1e9:.3g} ns")
recovery_time_constant = (reset_time - short_reset) / math.log((1 - short_recovery) / (1 - recovery))
gm_mirrored = (gm_static - gm_clocked) / (1 - recovery)
short_gm = gm_static - (1 - short_recovery) * gm_mirrored
short_zero = static_zero + short_base / (short_gm * short_transresistance)
offset_mirrored = (clocked_zero * gm_clocked - short_zero * short_gm) / (recovery - short_recovery)

# The clocked zero at the far code above 16, whose move gives the DAC's factor at the decision
set_period(PERIOD)
far_code = BOW_CODES[-1]
set_code(far_code)
far_clocked = far_zeros[far_code] - sampled(PERIOD, far_zeros[far_code]) / clocked_gain
set_code(REFERENCE_CODE)

# The DAC's test input alone, at 50 MHz
set_sources(vdactest=vdd)
core_test_shift = -(sampled(PERIOD, static_zero) - base) / clocked_gain
set_sources(vdactest=0)

def timed(zero, period=PERIOD, high=HIGH):
    """The latch's threshold, delay at 1 mV, time constant and fit residue, and the SR's delays, from decisions about
    a clocked zero that flip the outputs."""
    levels, points = alternating(period)
    set_period(period, high)
    set_sources(vplus=zero / 2, vminus=zero / 2)
    session.command(f"alter @vpattern_plus[pwl] = [ {pwl(points, 0.5)} ]")
    session.command(f"alter @vpattern_minus[pwl] = [ {pwl(points, 0.5)} ]")
    late = min(8e-9, high - 1e-9)
    stop = FIRST_EDGE + (len(levels) - 1) * period + late + 1e-9
    session.command("save v(clk) v(outp) v(outn) v(xcore.lp) v(xcore.ln)")
    session.command(f"tran 10p {stop:.4g} 0 {TIMED_STEP:.4g}")
    waves = {name: session.vector(name) for name in ("time", "v(clk)", "v(outp)", "v(outn)", "v(xcore.lp)",
                                                     "v(xcore.ln)")}
    session.command("destroy all")
    session.command(f"alter @vpattern_plus[pwl] = [ {pwl(points, 0)} ]")
    session.command(f"alter @vpattern_minus[pwl] = [ {pwl(points, 0)} ]")
    time, half = waves["time"], vdd / 2
    split, decided, flips = [], [], []
    for index in range(1, len(levels)):
        edge = crossing(time, waves["v(clk)"], half, FIRST_EDGE + index * period - 2e-9, True)
        split.append(crossing(time, np.abs(waves["v(xcore.lp)"] - waves["v(xcore.ln)"]), half, edge, True) - edge)
        held = np.searchsorted(time, edge + late)
        decided.append(waves["v(outp)"][held] > waves["v(outn)"][held])
        if index > 1 and decided[-1] != decided[-2]:
            rising, falling = ("v(outp)", "v(outn)") if decided[-1] else ("v(outn)", "v(outp)")
            valid = max(crossing(time, waves[rising], half, edge, True),
                        crossing(time, waves[falling], half, edge, False))
            flips.append(valid - edge - split[-1])
    if not flips:
        raise SimulationError(f"no timed decision flipped the outputs: {list(zip(levels[1:], decided))}")
    return regeneration_fit(levels[1:], split, decided), flips


(threshold, split_at_1mv, tau, residue), flips = timed(clocked_zero)
latch_delay = split_at_1mv + float(np.mean(flips))

# Fast mode at 100 MHz: the clocked samples give the recovery after 5 ns of reset directly. The fast pin reaches no
# device of the core yet, so the core's deck has none.
fast_base, fast_gain, fast_transresistance, fast_recovery = clocked(FAST_PERIOD, high=FAST_HIGH)
fast_reset = FAST_PERIOD - FAST_HIGH
fast_gm = -fast_gain / fast_transresistance
fast_zero = static_zero - fast_base / fast_gain
set_code(far_code)
fast_far = far_zeros[far_code] - sampled(FAST_PERIOD, far_zeros[far_code]) / fast_gain
set_code(REFERENCE_CODE)
(fast_threshold, fast_split, fast_tau, fast_residue), fast_flips = timed(fast_zero, FAST_PERIOD, FAST_HIGH)
fast_delay = fast_split + float(np.mean(fast_flips))
set_period(PERIOD)
session.command("remcirc")
if not 0 < fast_recovery < short_recovery:
    raise SimulationError(f"the mirrors recovered {fast_recovery:.4g} after {fast_reset * 1e9:.3g} ns of reset, not "
                          f"less than the {short_recovery:.4g} after {short_reset * 1e9:.3g} ns")

# DAC alone, its folding and diode nodes held at the core's levels
load("dac", f"""* Lilvane trim DAC's fold and sink currents
.include "{header}"
.include "{netlist}"
vsupply vdd 0 {vdd}
ireference vdd ibias 10u
{trim}
vdactest dactest 0 0
xbias vdd 0 ibias vbp vbl vcasn vcasp lilvane_bias
xtrimdac vdd 0 vbp vcasp trim0 trim1 trim2 trim3 trim4 dactest foldp foldn gatep gaten lilvane_trimdac
vfoldp foldp 0 {folding:.6g}
vfoldn foldn 0 {folding:.6g}
vgatep gatep 0 {diode:.6g}
vgaten gaten 0 {diode:.6g}
.end
""")
units = {"fold": "@m.xtrimdac.xmfold0.msky130_fd_pr__pfet_01v8", "sink": "@m.xtrimdac.xmsink0.msky130_fd_pr__nfet_01v8"}


def dac_currents(code, test=False):
    """Fold current into foldn less into foldp, sink current out of gaten less out of gatep, and the units' gm/Id."""
    set_code(code)
    set_sources(vdactest=vdd if test else 0)
    probes = [f"{unit}[{name}]" for unit in units.values() for name in ("gm", "id")]
    session.command(f"save i(vfoldp) i(vfoldn) i(vgatep) i(vgaten) {' '.join(probes)}")
    session.command("op")
    fold = session.value("i(vfoldn)") - session.value("i(vfoldp)")
    sink = session.value("i(vgatep)") - session.value("i(vgaten)")
    gm_over_id = {kind: session.value(f"{unit}[gm]") / abs(session.value(f"{unit}[id]"))
                  for kind, unit in units.items()}
    session.command("destroy all")
    return np.array([fold, sink]), gm_over_id


bottom, gm_over_id = dac_currents(0)
groups = np.array([(dac_currents(1 << bit)[0] - bottom) / 2 for bit in range(5)])
test_half = -(dac_currents(0, test=True)[0] - bottom) / 2
session.command("remcirc")


# The bow: each far zero against the line through the static zero at code 16, from the DAC's currents
def static_line(code):
    steered = 2 * (bits(code) - bits(REFERENCE_CODE))
    return static_zero + np.sum(steered * (groups[:, 0] + mirror_gain * groups[:, 1])) / gm_static


lines = np.array([static_line(code) for code in BOW_CODES])
departures = np.array([far_zeros[code] for code in BOW_CODES]) / lines - 1
curvature, compression = np.linalg.solve(np.column_stack([lines, lines ** 2]), departures)

_, trimdac = gate_sources(cells, "lilvane_trimdac")
unit_sizes = {kind: next((model, width, length) for name, model, width, length, _ in trimdac
                         if name.lower() == f"xm{kind}0") for kind in units}

# Preamplifier's operating point, each gate moved by 1 mV in turn for the offset shares
shifted, preamp = gate_sources(cells, "lilvane_preamp")
shifted, latch = gate_sources(shifted, "lilvane_latch")
(folder / "cells_shifted.spice").write_text(shifted)
load("preamp", SHIFTED_DECK.format(vcm=vcm, header=header, cells=folder / "cells_shifted.spice"))
halves = [f"@m.xpreamp.{name}.msky130_fd_pr__pfet_01v8_lvt[gm]" for name in ("xm1a", "xm1b")]


def preamp_output(source=None):
    if source:
        session.command(f"alter {source} dc = 1m")
    session.command(f"save v(ap) v(an) {' '.join(halves)}")
    session.command("op")
    values = session.value("v(ap)") - session.value("v(an)"), [session.value(name) for name in halves]
    session.command("destroy all")
    if source:
        session.command(f"alter {source} dc = 0")
    return values


base, (gm_a, gm_b) = preamp_output()
ratios, _ = device_ratios(lambda source: preamp_output(source)[0] - base, preamp, latch)
offset_devices = {name: {"ratio": ratio, "sigma_vt": sigma / 1e3} for name, (ratio, sigma) in ratios.items()}
sizes = {name.lower(): width / length for name, model, width, length, source in preamp}
session.command("remcirc")

# Noise as the noise bench estimates it, from the same deck
deck = (ROOT / "benches/noise.sp").read_text()
deck = re.sub(r"(?m)^\.lib .*$|^\.param vcm=.*$", "", deck)
includes = [f".param vcm={vcm}"] + [f'.include "{name}"' for name in (header, netlist, ROOT / "spice/lilvane.spice")]
deck = deck.replace(".include spice/lilvane.spice", "\n".join(includes))
(folder / "noise.sp").write_text(deck)
said = session.command(f"source {folder / 'noise.sp'}")
noise = {}
for line in said:
    if match := re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line):
        noise[match.group(1)] = float(match.group(2))
needed = ("preamp_gain", "preamp_uv", "latch_gm", "integration_ps", "latch_gm_fast", "integration_fast_ps")
if missing := [name for name in needed if name not in noise]:
    raise SimulationError(f"the noise deck printed no {', '.join(missing)}")
session.command("remcirc")

parameters = {
    "corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature": temperature, "vdd": vdd, "vcm": vcm,
    "gm_static": gm_static, "gm_clocked": gm_clocked, "gm_a": gm_a, "gm_b": gm_b,
    "mirror_ratio": sizes["xm3a"] / sizes["xm3b"], "mirror_gain": mirror_gain,
    "recovery": recovery, "recovery_time_constant": recovery_time_constant, "reset_time": reset_time,
    "offset_mirrored": offset_mirrored, "dac_factor": 1.0,
    "curvature": curvature, "compression": compression,
    "fold_currents": list(groups[:, 0]), "sink_currents": list(groups[:, 1]),
    "test_fold_current": test_half[0], "test_sink_current": test_half[1],
    "fold_gm_over_id": gm_over_id["fold"], "sink_gm_over_id": gm_over_id["sink"],
    "fold_sigma_vt": sigma_vt_mv(*unit_sizes["fold"]) / 1e3, "sink_sigma_vt": sigma_vt_mv(*unit_sizes["sink"]) / 1e3,
    "reference_code": REFERENCE_CODE, "trip_reference": clocked_zero + threshold,
    "offset_devices": offset_devices,
    "preamp_output_noise": noise["preamp_uv"] * 1e-6 * noise["preamp_gain"], "preamp_gain": noise["preamp_gain"],
    "latch_gm": noise["latch_gm"], "latch_integration_time": noise["integration_ps"] * 1e-12,
    "latch_delay": latch_delay, "latch_tau": tau,
}

# The DAC's factor: the clocked zero's move to the far code over the model's move without it
plain = Model(parameters)
parameters["dac_factor"] = (far_clocked - clocked_zero) / float(plain.trip(far_code) - plain.trip(plain.reference_code))
(folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
model = Model(parameters)

# The transistors' clocked trip points on the whole macro, each search starting from the model's, at the four codes
# that bound the transfer. The search's step doubles while it misses, so a trip point many steps away is still found.
comparator = from_environment(session=session)
measured = {code: comparator.refine(code, float(model.trip(code)), SEARCH_STEP) for code in CODES_COMPARED}
errors = {code: measured[code] - float(model.trip(code)) for code in CODES_COMPARED}

# Fast mode's model: the same blocks, with fast mode's clocked figures, latch and DAC factor
fast_parameters = dict(parameters, gm_clocked=fast_gm, recovery=fast_recovery, reset_time=fast_reset,
                       trip_reference=fast_zero + fast_threshold, latch_delay=fast_delay, latch_tau=fast_tau,
                       latch_gm=noise["latch_gm_fast"], latch_integration_time=noise["integration_fast_ps"] * 1e-12,
                       dac_factor=1.0)
plain = Model(fast_parameters)
fast_parameters["dac_factor"] = (fast_far - fast_zero) / float(plain.trip(far_code) - plain.trip(REFERENCE_CODE))
(folder / "model_parameters_fast.json").write_text(json.dumps(fast_parameters, indent=1))
fast_model = Model(fast_parameters)

comparator.set_mode(True)
fast_measured = {code: comparator.refine(code, float(fast_model.trip(code)), SEARCH_STEP) for code in CODES_COMPARED}
fast_errors = {code: fast_measured[code] - float(fast_model.trip(code)) for code in CODES_COMPARED}

moved = {}
for period, high in OTHER_CLOCKS:
    for code in CODES_MOVED:
        moved[code, clock_name(period, high)] = float(model.trip(code, reset_time=period - high) - model.trip(code))

print(f"static_gain = {static_gain:.3f}")
print(f"clocked_gain = {clocked_gain:.3f}")
print(f"gm_static_ms = {gm_static * 1e3:.5f}")
print(f"gm_clocked_ms = {gm_clocked * 1e3:.5f}")
print(f"gm_mirrored_ms = {gm_mirrored * 1e3:.5f}")
print(f"gm_mirrored_halves_ms = {model.gm_mirrored_from_halves() * 1e3:.5f}")
print(f"mirror_gain = {mirror_gain:.4f}")
print(f"recovery = {model.recovery:.4f}")
print(f"recovery_short = {short_recovery:.4f}")
print(f"recovery_halves = {model.recovery_from_halves():.4f}")
print(f"recovery_time_constant_ns = {recovery_time_constant * 1e9:.4f}")
print(f"curvature_per_v = {curvature:.4f}")
print(f"compression_per_v2 = {compression:.4f}")
print(f"offset_mirrored_ua = {offset_mirrored * 1e6:.5f}")
for bit in range(5):
    print(f"fold{bit}_ua = {groups[bit, 0] * 1e6:.5f}")
    print(f"sink{bit}_ua = {groups[bit, 1] * 1e6:.5f}")
print(f"test_fold_ua = {test_half[0] * 1e6:.5f}")
print(f"test_sink_ua = {test_half[1] * 1e6:.5f}")
print(f"output_zero_mv = {clocked_zero * 1e3:.4f}")
print(f"output_zero_short_mv = {short_zero * 1e3:.4f}")
print(f"dac_factor = {model.dac_factor:.5f}")
print(f"latch_threshold_mv = {threshold * 1e3:.4f}")
print(f"latch_tau_ps = {tau * 1e12:.2f}")
print(f"latch_fit_residue_ps = {residue * 1e12:.2f}")
print(f"sr_delay_ps = {np.mean(flips) * 1e12:.2f}")
for code in CODES_COMPARED:
    print(f"model_trip{code}_mv = {float(model.trip(code)) * 1e3:.4f}")
    print(f"transistor_trip{code}_mv = {measured[code] * 1e3:.4f}")
for (code, name), value in moved.items():
    print(f"model_move{code}_{name}_uv = {value * 1e6:.2f}")
print(f"model_step_mv = {model.step() * 1e3:.4f}")
print(f"model_range_mv = {model.trim_range() * 1e3:.4f}")
print(f"model_test_shift_mv = {model.test_shift() * 1e3:.4f}")
print(f"core_test_shift_mv = {core_test_shift * 1e3:.4f}")
print(f"model_offset_sigma_mv = {model.offset_sigma() * 1e3:.4f}")
print(f"model_noise_uv = {model.noise() * 1e6:.2f}")
print(f"model_decision_1mv_ns = {float(model.decision_time(1e-3)) * 1e9:.4f}")
print(f"fast_clocked_gain = {fast_gain:.3f}")
print(f"fast_gm_clocked_ms = {fast_gm * 1e3:.5f}")
print(f"fast_recovery = {fast_recovery:.4f}")
print(f"fast_output_zero_mv = {fast_zero * 1e3:.4f}")
print(f"fast_dac_factor = {fast_model.dac_factor:.5f}")
print(f"fast_latch_threshold_mv = {fast_threshold * 1e3:.4f}")
print(f"fast_latch_tau_ps = {fast_tau * 1e12:.2f}")
print(f"fast_latch_fit_residue_ps = {fast_residue * 1e12:.2f}")
print(f"fast_sr_delay_ps = {np.mean(fast_flips) * 1e12:.2f}")
for code in CODES_COMPARED:
    print(f"fast_model_trip{code}_mv = {float(fast_model.trip(code)) * 1e3:.4f}")
    print(f"fast_transistor_trip{code}_mv = {fast_measured[code] * 1e3:.4f}")
print(f"fast_model_step_mv = {fast_model.step() * 1e3:.4f}")
print(f"fast_model_noise_uv = {fast_model.noise() * 1e6:.2f}")
print(f"fast_model_decision_1mv_ns = {float(fast_model.decision_time(1e-3)) * 1e9:.4f}")
print(f"evaluations = {comparator.evaluations}")
print(f"trip_error_mv = {max(abs(error) for error in errors.values()) * 1e3:.4f}")
print(f"trip_error_fast_mv = {max(abs(error) for error in fast_errors.values()) * 1e3:.4f}")
