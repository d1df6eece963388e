import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.ngspice import Session
from measure.shares import SHIFTED_DECK, gate_sources, input_referred_mv, root_sum_square, sigma_vt_mv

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


# Preamplifier devices, each at its own gate
gain = moved("vinput")
shares = {}
for name, model, width, length, source in preamp:
    shares[name.lower()] = input_referred_mv(moved(f"v.xpreamp.{source}"), gain, sigma_vt_mv(model, width, length))

# Latch input pair, at the latch input and divided by the preamplifier's gain
for name, model, width, length, source in latch:
    if name.lower() in GROUPS["latch"]:
        shares[name.lower()] = sigma_vt_mv(model, width, length) / abs(gain / 1e-3)

for name, value in sorted(shares.items()):
    print(f"device_{name}_mv = {value:.4f}")
for group, names in GROUPS.items():
    print(f"share_{group}_mv = {root_sum_square([shares[name] for name in names]):.4f}")
print(f"gain = {abs(gain) / 1e-3:.3f}")
print(f"total_mv = {root_sum_square(shares.values()):.4f}")
