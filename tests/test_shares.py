import math

import pytest

from measure.shares import ShareError, device_ratios, gate_sources, input_referred_mv, root_sum_square, sigma_vt_mv

AMPLIFIER = """.subckt amp vdd vss vip vin ap an
XM1a ap vip tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6
XM1b an vin tail vdd sky130_fd_pr__pfet_01v8_lvt
+ l=0.5 w=60 nf=6
XM3 ap ap vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2
XR1 ap an vss sky130_fd_pr__res_high_po W=0.35 L=20
.ends amp
.subckt other a b
XM1a a b b b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_each_gate_gets_its_own_source():
    text, devices = gate_sources(AMPLIFIER, "amp")
    lines = text.split("\n")
    assert "XM1a ap shift_xm1a tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6" in lines
    assert "XM3 ap shift_xm3 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2" in lines
    assert "vshift_xm1a shift_xm1a vip dc 0" in lines
    assert "vshift_xm1b shift_xm1b vin dc 0" in lines
    assert "vshift_xm3 shift_xm3 ap dc 0" in lines
    assert [name for name, *_ in devices] == ["XM1a", "XM1b", "XM3"]
    assert devices[1][1:4] == ("pfet_01v8_lvt", 60.0, 0.5)


def test_resistors_and_other_subcircuits_are_left_alone():
    lines = gate_sources(AMPLIFIER, "amp")[0].split("\n")
    assert "XR1 ap an vss sky130_fd_pr__res_high_po W=0.35 L=20" in lines
    assert "XM1a a b b b sky130_fd_pr__nfet_01v8 L=1 W=1" in lines


def test_sources_stay_inside_their_subcircuit():
    lines = gate_sources(AMPLIFIER, "amp")[0].split("\n")
    assert lines.index("vshift_xm3 shift_xm3 ap dc 0") < lines.index(".ends amp")


def test_missing_or_garbled_netlists_fail():
    with pytest.raises(ShareError):
        gate_sources(AMPLIFIER, "nokit_amp")
    with pytest.raises(ShareError):
        gate_sources(AMPLIFIER.replace(".ends amp\n", ""), "amp")
    with pytest.raises(ShareError):
        gate_sources(AMPLIFIER.replace(" W=16", ""), "amp")
    with pytest.raises(ShareError):
        gate_sources(AMPLIFIER.replace("nfet_01v8_lvt L=1", "nfet_g5v0d10v5 L=1"), "amp")
    with pytest.raises(ShareError):
        gate_sources(".subckt amp a\nXR1 a 0 0 sky130_fd_pr__res_high_po L=1\n.ends\n", "amp")


def test_threshold_mismatch_of_one_device():
    assert sigma_vt_mv("pfet_01v8_lvt", 60, 0.5) == pytest.approx(10.9 / math.sqrt(30))
    assert sigma_vt_mv("nfet_01v8_lvt", 16, 1) == pytest.approx(5.5 / 4)
    assert sigma_vt_mv("nfet_01v8_lvt", 64, 1) == pytest.approx(sigma_vt_mv("nfet_01v8_lvt", 16, 1) / 2)
    with pytest.raises(ShareError):
        sigma_vt_mv("pfet_01v8", 0, 1)


def test_share_at_the_input():
    assert input_referred_mv(0.5e-3, 2e-3, 1.2) == pytest.approx(0.3)
    assert input_referred_mv(-0.5e-3, 2e-3, 1.2) == pytest.approx(0.3)
    assert input_referred_mv(2e-3, 0.5e-3, 1.2) == pytest.approx(4.8)
    for bad in ((1e-3, 0.0, 1.0), (float("nan"), 1e-3, 1.0), (1e-3, 1e-3, float("inf"))):
        with pytest.raises(ShareError):
            input_referred_mv(*bad)


def test_root_sum_square():
    assert root_sum_square([3, 4]) == pytest.approx(5)
    assert root_sum_square([4, 3]) == pytest.approx(5)
    assert root_sum_square([]) == 0


def test_device_ratios_divide_each_gate_by_the_input():
    outputs = {"vinput": -30e-3, "v.xpreamp.vshift_xm1a": 9e-3, "v.xpreamp.vshift_xm3a": -27e-3}
    preamp = [("XM1a", "pfet_01v8_lvt", 180, 0.5, "vshift_xm1a"), ("XM3a", "nfet_01v8_lvt", 168, 0.7, "vshift_xm3a")]
    latch = [("XMinp", "nfet_01v8_lvt", 4, 0.15, "vshift_xminp"), ("XMtail", "nfet_01v8", 2, 0.15, "vshift_xmtail")]
    ratios, gain = device_ratios(outputs.__getitem__, preamp, latch)
    assert gain == -30e-3
    assert ratios["xm1a"] == pytest.approx((0.3, 10.9 / math.sqrt(90)))
    assert ratios["xm3a"] == pytest.approx((0.9, 5.5 / math.sqrt(168 * 0.7)))
    assert ratios["xminp"] == pytest.approx((1 / 30, 5.5 / math.sqrt(0.6)))
    assert "xmtail" not in ratios


def test_device_ratios_refuse_a_dead_input():
    with pytest.raises(ShareError):
        device_ratios({"vinput": 0.0, "v.xpreamp.vshift_xm1a": 1e-3}.__getitem__,
                      [("XM1a", "pfet_01v8_lvt", 180, 0.5, "vshift_xm1a")], [])
