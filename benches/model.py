import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import CODES, FIRST_EDGE, PERIOD, TIMED_STEP, from_environment
from measure.figures import crossing, regeneration_fit
from measure.ngspice import Session, SimulationError
from measure.shares import SHIFTED_DECK, device_ratios, gate_sources, sigma_vt_mv
from model.lilvane import Comparator as Model

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_CODE = CODES // 2
CODES_COMPARED = [0, 15, 16, 31]

# Small signals for the gains, well inside the preamplifier's linear range
INPUT_STEP = 0.5e-3
TEST_CURRENT = 0.5e-6

# Overdrives of the timed decisions, alternating in sign about the clocked zero of the preamplifier's output
OVERDRIVES = [0.5e-3, 1e-3, 2e-3, 5e-3]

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


def operating_point(**sources):
    for name, value in sources.items():
        session.command(f"alter {name} dc = {value:.9g}")
    session.command("op")
    values = {name: session.value(name) for name in ("v(xcore.ap)", "v(xcore.an)", "v(foldp)", "v(foldn)")}
    session.command("destroy all")
    return values


def set_code(code):
    for bit in range(5):
        session.command(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}")


def alternating(reference):
    """PWL points of half the timed pattern: each decision flips, with the overdrive growing every second one."""
    levels = [-OVERDRIVES[0]] + [sign * overdrive for overdrive in OVERDRIVES for sign in (+1, -1)]
    points, level = [(0.0, reference + levels[0])], reference + levels[0]
    for index, value in enumerate(levels[1:]):
        start = FIRST_EDGE + index * PERIOD + 5e-9
        points += [(start, level), (start + 100e-12, reference + value)]
        level = reference + value
    return levels, " ".join(f"{time:.4g} {value / 2:.6g}" for time, value in points)


# Core with the bias, DAC and test switches at code 16, wired as in the macro but in a deck of its own, so that a
# slip in the macro's own wiring does not reach the model's parameters
CORE = """* Lilvane core at fixed inputs and codes, for the model's parameters
.param vcm={vcm}
.include "{header}"
.include "{netlist}"

vsupply vdd 0 {vdd}
ireference vdd ibias 10u

vcommon common 0 {vcm}
vplus source_plus common {plus}
vminus common source_minus {plus}
rsource_plus source_plus inp 1k
rsource_minus source_minus inn 1k

vclock clock_source 0 pulse(0 {vdd} {edge} 100p 100p 9.9n 20n)
rclock clock_source clk 1k

vtest test_source 0 0
rtest test_source test 1k
{trim}

* Test current into the folding nodes, half into foldn and half out of foldp
itest_plus 0 foldn dc 0
itest_minus foldp 0 dc 0

xtestsw vdd 0 test inp inn vip vin lilvane_testsw
xbias vdd 0 ibias vbp vbl vcasn vcasp lilvane_bias
xtrimdac vdd 0 vbp vcasp trim0 trim1 trim2 trim3 trim4 foldp foldn lilvane_trimdac
xcore vdd 0 vip vin clk foldp foldn vbp vbl vcasn outp outn lilvane_core

* The macro's estimated wire loads and the next stage
cwire_vip vip 0 8f
cwire_vin vin 0 8f
cwire_vbp vbp 0 10f
cwire_vbl vbl 0 5f
cwire_vcasn vcasn 0 5f
cwire_vcasp vcasp 0 5f
cwire_outp outp 0 5f
cwire_outn outn 0 5f
cload_plus outp 0 20f
cload_minus outn 0 20f
.end
"""
trim = "\n".join(f"vtrim{bit} trim{bit}_source 0 0\nrtrim{bit} trim{bit}_source trim{bit} 1k" for bit in range(5))
load("core", CORE.format(vcm=vcm, header=header, netlist=netlist, vdd=vdd, edge=f"{FIRST_EDGE:.4g}", trim=trim,
                         plus="dc 0"))
set_code(REFERENCE_CODE)



def output(values):
    return values["v(xcore.ap)"] - values["v(xcore.an)"]


# Static gain and transresistance at the core's operating point
quiet = operating_point(vplus=0, vminus=0)
folding = (quiet["v(foldp)"] + quiet["v(foldn)"]) / 2
rising, falling = (operating_point(vplus=sign * INPUT_STEP / 2, vminus=sign * INPUT_STEP / 2) for sign in (+1, -1))
static_gain = (output(rising) - output(falling)) / (2 * INPUT_STEP)
session.command("alter vplus dc = 0")
session.command("alter vminus dc = 0")
rising, falling = (operating_point(itest_plus=sign * TEST_CURRENT / 2, itest_minus=sign * TEST_CURRENT / 2)
                   for sign in (+1, -1))
static_transresistance = (output(rising) - output(falling)) / (2 * TEST_CURRENT)
static_zero = -output(quiet) / static_gain


# Clocked: the output at the second rising edge, after one decision, its equalization and 10 ns of release
def sampled(differential=0.0, current=0.0):
    session.command(f"alter vplus dc = {differential / 2:.9g}")
    session.command(f"alter vminus dc = {differential / 2:.9g}")
    session.command(f"alter itest_plus dc = {current / 2:.9g}")
    session.command(f"alter itest_minus dc = {current / 2:.9g}")
    edge = FIRST_EDGE + PERIOD
    session.command("save v(xcore.ap) v(xcore.an)")
    session.command(f"tran 20p {edge + 50e-12:.4g} 0 20p")
    time, difference = session.vector("time"), session.vector("v(xcore.ap)") - session.vector("v(xcore.an)")
    session.command("destroy all")
    return float(np.interp(edge, time, difference))


clocked_gain = (sampled(static_zero + INPUT_STEP) - sampled(static_zero - INPUT_STEP)) / (2 * INPUT_STEP)
clocked_transresistance = sampled(static_zero, TEST_CURRENT) - sampled(static_zero, -TEST_CURRENT)
clocked_transresistance /= 2 * TEST_CURRENT
clocked_zero = static_zero - sampled(static_zero) / clocked_gain

# A current into foldn acts as a lower input, else the DAC's sign or the test current's is wrong
gm_static, gm_clocked = -static_gain / static_transresistance, -clocked_gain / clocked_transresistance
if gm_static <= 0 or gm_clocked <= 0:
    raise SimulationError(f"a current into foldn raised the output: Gm {gm_static:.4g} static, "
                          f"{gm_clocked:.4g} clocked")
session.command("remcirc")

# Timed decisions about the clocked zero, each flipping the outputs
levels, pattern = alternating(clocked_zero)
load("timed", CORE.format(vcm=vcm, header=header, netlist=netlist, vdd=vdd, edge=f"{FIRST_EDGE:.4g}", trim=trim,
                          plus=f"pwl({pattern})"))
set_code(REFERENCE_CODE)
stop = FIRST_EDGE + (len(levels) - 1) * PERIOD + 9e-9
session.command("save v(clk) v(outp) v(outn) v(xcore.lp) v(xcore.ln)")
session.command(f"tran 10p {stop:.4g} 0 {TIMED_STEP:.4g}")
waves = {name: session.vector(name) for name in ("time", "v(clk)", "v(outp)", "v(outn)", "v(xcore.lp)", "v(xcore.ln)")}
session.command("destroy all")
session.command("remcirc")
time, half = waves["time"], vdd / 2
split, decided, flips = [], [], []
for index in range(1, len(levels)):
    edge = crossing(time, waves["v(clk)"], half, FIRST_EDGE + index * PERIOD - 2e-9, True)
    split.append(crossing(time, np.abs(waves["v(xcore.lp)"] - waves["v(xcore.ln)"]), half, edge, True) - edge)
    late = np.searchsorted(time, edge + 8e-9)
    decided.append(waves["v(outp)"][late] > waves["v(outn)"][late])
    if index > 1 and decided[-1] != decided[-2]:
        rising, falling = ("v(outp)", "v(outn)") if decided[-1] else ("v(outn)", "v(outp)")
        valid = max(crossing(time, waves[rising], half, edge, True), crossing(time, waves[falling], half, edge, False))
        flips.append(valid - edge - split[-1])
if not flips:
    raise SimulationError(f"no timed decision flipped the outputs: {list(zip(levels[1:], decided))}")
threshold, split_at_1mv, tau, residue = regeneration_fit(levels[1:], split, decided)
latch_delay = split_at_1mv + float(np.mean(flips))

# DAC alone, its folding nodes held at the core's level
load("dac", f"""* Lilvane trim DAC's group currents into the folding nodes
.include "{header}"
.include "{netlist}"
vsupply vdd 0 {vdd}
ireference vdd ibias 10u
{trim}
xbias vdd 0 ibias vbp vbl vcasn vcasp lilvane_bias
xtrimdac vdd 0 vbp vcasp trim0 trim1 trim2 trim3 trim4 foldp foldn lilvane_trimdac
vfoldp foldp 0 {folding:.6g}
vfoldn foldn 0 {folding:.6g}
.end
""")
unit = "@m.xtrimdac.xmunit0_0.msky130_fd_pr__pfet_01v8"


def differential_current(code):
    set_code(code)
    session.command(f"save i(vfoldp) i(vfoldn) {unit}[gm] {unit}[id]")
    session.command("op")
    values = [session.value(name) for name in ("i(vfoldn)", "i(vfoldp)", f"{unit}[gm]", f"{unit}[id]")]
    session.command("destroy all")
    return values[0] - values[1], values[2] / abs(values[3])


bottom, unit_gm_over_id = differential_current(0)
group_currents = [(differential_current(1 << bit)[0] - bottom) / 2 for bit in range(5)]
session.command("remcirc")
_, trimdac = gate_sources(cells, "lilvane_trimdac")
unit_size = next((width, length) for name, model, width, length, _ in trimdac if name.lower() == "xmunit0_0")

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
if missing := [name for name in ("preamp_gain", "preamp_uv", "latch_gm", "integration_ps") if name not in noise]:
    raise SimulationError(f"the noise deck printed no {', '.join(missing)}")
session.command("remcirc")

parameters = {
    "corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature": temperature, "vdd": vdd, "vcm": vcm,
    "gm_static": gm_static, "gm_clocked": gm_clocked, "gm_a": gm_a, "gm_b": gm_b,
    "mirror_ratio": sizes["xm3a"] / sizes["xm3b"],
    "group_currents": group_currents, "unit_gm_over_id": unit_gm_over_id,
    "unit_sigma_vt": sigma_vt_mv("pfet_01v8", *unit_size) / 1e3,
    "reference_code": REFERENCE_CODE, "trip_reference": clocked_zero + threshold,
    "offset_devices": offset_devices,
    "preamp_output_noise": noise["preamp_uv"] * 1e-6 * noise["preamp_gain"], "preamp_gain": noise["preamp_gain"],
    "latch_gm": noise["latch_gm"], "latch_integration_time": noise["integration_ps"] * 1e-12,
    "latch_delay": latch_delay, "latch_tau": tau,
}
(folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
model = Model(parameters)

# The transistors' clocked trip points on the whole macro, each search starting from the model's, at the four codes
# that bound the transfer. The search's step doubles while it misses, so a trip point many steps away is still found.
comparator = from_environment(session=session)
measured = {code: comparator.refine(code, float(model.trip(code))) for code in CODES_COMPARED}
errors = {code: measured[code] - float(model.trip(code)) for code in CODES_COMPARED}

print(f"static_gain = {static_gain:.3f}")
print(f"clocked_gain = {clocked_gain:.3f}")
print(f"gm_static_ms = {gm_static * 1e3:.5f}")
print(f"gm_clocked_ms = {gm_clocked * 1e3:.5f}")
print(f"recovery = {model.recovery():.4f}")
for bit, current in enumerate(group_currents):
    print(f"group{bit}_ua = {current * 1e6:.5f}")
print(f"output_zero_mv = {clocked_zero * 1e3:.4f}")
print(f"latch_threshold_mv = {threshold * 1e3:.4f}")
print(f"latch_tau_ps = {tau * 1e12:.2f}")
print(f"latch_fit_residue_ps = {residue * 1e12:.2f}")
print(f"sr_delay_ps = {np.mean(flips) * 1e12:.2f}")
for code in CODES_COMPARED:
    print(f"model_trip{code}_mv = {float(model.trip(code)) * 1e3:.4f}")
    print(f"transistor_trip{code}_mv = {measured[code] * 1e3:.4f}")
print(f"model_step_mv = {model.step() * 1e3:.4f}")
print(f"model_range_mv = {model.trim_range() * 1e3:.4f}")
print(f"model_offset_sigma_mv = {model.offset_sigma() * 1e3:.4f}")
print(f"model_noise_uv = {model.noise() * 1e6:.2f}")
print(f"model_decision_1mv_ns = {float(model.decision_time(1e-3)) * 1e9:.4f}")
print(f"evaluations = {comparator.evaluations}")
print(f"trip_error_mv = {max(abs(error) for error in errors.values()) * 1e3:.4f}")
