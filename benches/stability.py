import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.loopgain import phase_margin, tian, unity_frequency
from measure.ngspice import Session, SimulationError
from measure.probe import insert_loop_probe

ROOT = Path(__file__).resolve().parent.parent
folder = Path(os.environ["SIGNOFF_DIR"])

# Probe at the preamplifier's common-mode feedback net, inside the flat extracted core where the core is drawn
cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
drawn = re.search(r"(?is)^\.subckt\s+lilvane_core\b(?:(?!^\.ends).)*?\blilvane_preamp\b", cells, re.M) is None
netlist, sense = insert_loop_probe(cells, "lilvane_core" if drawn else "lilvane_preamp")
(folder / "cells_probed.spice").write_text(netlist)
probe = "xdut.xcore" if drawn else "xdut.xcore.xpreamp"

deck = folder / "stability.sp"
deck.write_text(f"""* Lilvane common-mode feedback loop gain by double injection
.param vcm=0.45
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{folder / 'cells_probed.spice'}"
.include "{ROOT / 'spice/lilvane.spice'}"

vsupply vdd 0 {{vdd}}
ireference vdd ibias 10u

* Inputs at the common mode through 1 kohm, clock low so the latch loads the outputs as in reset
vcommon common 0 {{vcm}}
rsource_plus common inp 1k
rsource_minus common inn 1k
vlow low 0 0
vhigh high 0 {{vdd}}
xdut vdd 0 inp inn low ibias high low low low low low low outp outn lilvane_analog
cload_plus outp 0 20f
cload_minus outn 0 20f
.end
""")

session = Session(open(folder / "ngspice.log", "w"))
for line in ("set num_threads=1", "set ngbehavior=hsa", f"source {deck}"):
    session.command(line)

# Voltage injection, then current injection
runs = []
for voltage, current in ((1, 0), (0, 1)):
    session.command(f"alter v.{probe}.vprobe acmag = {voltage}")
    session.command(f"alter i.{probe}.iprobe acmag = {current}")
    session.command("ac dec 20 1k 100g")
    names = session.names()
    node = [name for name in names if name.lower() == f"{probe}.{sense}_probe".lower()]
    branch = [name for name in names if name.lower() == f"v.{probe}.vprobe#branch".lower()]
    if len(node) != 1 or len(branch) != 1:
        raise SimulationError(f"the probe's vectors are not in the AC run: {node} {branch}")
    runs.append((session.vector(node[0]), session.vector(branch[0])))
    frequency = session.vector("frequency").real
    session.command("destroy all")

gain = tian(*runs)
print(f"loop_gain_db = {20 * math.log10(abs(gain[0])):.3f}")
print(f"unity_mhz = {unity_frequency(frequency, gain) / 1e6:.3f}")
print(f"phase_margin_deg = {phase_margin(frequency, gain):.3f}")
