import re
from pathlib import Path

import pytest

from tests.stand_in import run_deck

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# A sampling comparator in place of the macro: a capacitor tracks the input while clk is low and holds it while clk is
# high, and outp shows its sign, inverted while wrong is high.
STAND_IN = """
.subckt lilvane_analog vdd vss inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test fast outp outn
rbias ibias vss 10k
rfast fast vss 1meg
edifference difference vss inp inn 1
bclock_low clock_low vss v = 1.8 - v(clk)
strack difference held clock_low vss track
.model track sw vt=0.9 vh=0.01 ron=10 roff=1e12
chold held vss 10p
vwrong wrong vss {wrong}
boutp outp vss v = v(wrong) > 0.5 ? (v(held) > 0 ? 0 : 1.8) : (v(held) > 0 ? 1.8 : 0)
boutn outn vss v = 1.8 - v(outp)
.ends
"""


def figures(tmp_path, wrong="0"):
    return run_deck(BENCHES / "mode_change.sp", STAND_IN.replace("{wrong}", wrong), tmp_path)


def test_right_decisions_settle_at_the_first_edge(tmp_path):
    found = figures(tmp_path)
    assert found["wrong_before"] == 0
    assert found["wrong_after_rise"] == 0
    assert found["wrong_after_fall"] == 0
    assert found["mode_change_rise_ns"] == pytest.approx(9, abs=0.01)
    assert found["mode_change_fall_ns"] == pytest.approx(4, abs=0.01)
    assert found["mode_change_ns"] == pytest.approx(9, abs=0.01)


def test_wrong_decisions_after_the_rise_are_timed(tmp_path):
    # Wrong when read from 150 to 255 ns: edges 150 to 250 at 100 MHz, so the right ones start at 260 ns.
    found = figures(tmp_path, "pwl(0 0 150n 0 150.1n 1 255n 1 255.1n 0)")
    assert found["wrong_after_rise"] == 11
    assert found["mode_change_rise_ns"] == pytest.approx(159, abs=0.01)
    assert found["mode_change_ns"] == pytest.approx(159, abs=0.01)


def test_wrong_decisions_after_the_fall_are_timed(tmp_path):
    # Wrong when read from 600 to 700 ns: edges 610 to 690 at 50 MHz, so the right ones start at 710 ns.
    found = figures(tmp_path, "pwl(0 0 600n 0 600.1n 1 700n 1 700.1n 0)")
    assert found["wrong_after_fall"] == 5
    assert found["mode_change_fall_ns"] == pytest.approx(204, abs=0.01)
    assert found["mode_change_ns"] == pytest.approx(204, abs=0.01)


def test_a_last_wrong_decision_fails_the_figure(tmp_path):
    found = figures(tmp_path, "pwl(0 0 880n 0 880.1n 1)")
    assert found["mode_change_ns"] == 10000


def test_the_decks_agree_on_fast_modes_input_time():
    function = re.search(r"^\.param fast_change=(\S+)$", (BENCHES / "function.sp").read_text(), re.MULTILINE)
    mode_change = re.search(r"^let fast_change = (\S+)$", (BENCHES / "mode_change.sp").read_text(), re.MULTILINE)
    assert function and mode_change
    assert function.group(1) == mode_change.group(1)
