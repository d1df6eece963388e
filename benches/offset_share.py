import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.ngspice import Session
from measure.shares import SHIFTED_DECK, device_ratios, gate_sources, root_sum_square

GROUPS = {"pair": ["xm1a", "xm1b", "xm2a", "xm2b"], "mirrors": ["xm3a", "xm3b", "xm4a", "xm4b"],
          "loads": ["xm7", "xm8"], "cmfb": ["xm9", "xm10"],
          "cascodes": ["xm5", "xm6", "xm11", "xm12"], "equalizer": ["xm15", "xm16"], "latch": ["xminp", "xminn"]}

folder = Path(os.environ["SIGNOFF_DIR"])
netlist, preamp = gate_sources(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "lilvane_preamp")
netlist, latch = gate_sources(netlist, "lilvane_latch")
(folder / "cells_shifted.spice").write_text(netlist)

deck = folder / "offset_share.sp"
deck.write_text(SHIFTED_DECK.format(vcm=0.45, header=os.environ["SIGNOFF_HEADER"],
                                    cells=folder / "cells_shifted.spice"))

session = Session(open(folder / "ngspice.log", "w"))
for line in ("set num_threads=1", "set ngbehavior=hsa", f"source {deck}", "op"):
    session.command(line)
base = session.value("v(ap)") - session.value("v(an)")


def moved(source):
    session.command(f"alter {source} dc = 1m")
    session.command("op")
    output = session.value("v(ap)") - session.value("v(an)") - base
    session.command(f"alter {source} dc = 0")
    return output


# Each preamplifier device at its own gate, and the latch's input pair behind the preamplifier's gain
ratios, gain = device_ratios(moved, preamp, latch, GROUPS["latch"])
shares = {name: ratio * sigma for name, (ratio, sigma) in ratios.items()}

for name, value in sorted(shares.items()):
    print(f"device_{name}_mv = {value:.4f}")
for group, names in GROUPS.items():
    print(f"share_{group}_mv = {root_sum_square([shares[name] for name in names]):.4f}")
print(f"gain = {abs(gain) / 1e-3:.3f}")
print(f"total_mv = {root_sum_square(shares.values()):.4f}")
