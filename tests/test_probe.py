import pytest

from measure.probe import ProbeError, insert_loop_probe

PREAMP = """.subckt amp vdd vss ap an
XM1 ap cm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2
XM2 an cm vdd vdd sky130_fd_pr__pfet_01v8
+ L=1 W=2
XM3 ap bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=6
XR1 ap cm vss sky130_fd_pr__res_high_po_0p35 L=10
XR2 cm an vss sky130_fd_pr__res_high_po_0p35 L=10
.ends amp
.subckt other a b
XM1 a cm b b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_gates_move_to_the_probe():
    text, sense = insert_loop_probe(PREAMP, "amp")
    assert sense == "cm"
    lines = text.split("\n")
    assert "XM1 ap cm_probe vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2" in lines
    assert "XM2 an cm_probe vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2" in lines
    assert "XR1 ap cm vss sky130_fd_pr__res_high_po_0p35 L=10" in lines
    assert "XM3 ap bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=6" in lines


def test_probe_points_from_gates_to_resistors():
    lines = insert_loop_probe(PREAMP, "amp")[0].split("\n")
    probe = lines.index("vprobe cm_probe cm dc 0 ac 0")
    assert lines[probe + 1] == "iprobe 0 cm_probe dc 0 ac 0"
    assert lines[probe + 2] == ".ends amp"


def test_other_subcircuits_stay():
    text = insert_loop_probe(PREAMP, "amp")[0]
    assert "XM1 a cm b b sky130_fd_pr__nfet_01v8 L=1 W=1" in text.split("\n")


def test_outputs_that_drive_gates_are_not_the_sense_net():
    latch = "XM4 xn ap tail vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6\nXM5 xp an tail vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6\n"
    text, sense = insert_loop_probe(PREAMP.replace(".ends amp", latch + ".ends amp"), "amp")
    assert sense == "cm"
    assert "XM4 xn ap tail vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6" in text.split("\n")


def test_missing_or_ambiguous_net_fails():
    with pytest.raises(ProbeError, match="0 nets"):
        insert_loop_probe(PREAMP.replace("XR1 ap cm", "XR1 ap cx").replace("XR2 cm an", "XR2 cx an"), "amp")
    with pytest.raises(ProbeError, match="2 nets"):
        second = "XR3 ap cx vss sky130_fd_pr__res_high_po_0p35 L=10\nXR4 cx an vss sky130_fd_pr__res_high_po_0p35 L=10\n"
        insert_loop_probe(PREAMP.replace("XM3 ap bias", "XM3 ap cx").replace(".ends amp", second + ".ends amp"), "amp")
    with pytest.raises(ProbeError, match="0 times"):
        insert_loop_probe(PREAMP, "nothing")
    with pytest.raises(ProbeError, match="no .ends"):
        insert_loop_probe(PREAMP.split(".ends amp")[0], "amp")
