from pathlib import Path

import pytest

from tests.stand_in import run_deck

BENCH = Path(__file__).resolve().parent.parent / "benches" / "kickback.sp"

# The macro's pins with each input drawing a given current, so the pin sits 1 mV below its source per uA
STAND_IN = """
.subckt lilvane_analog vdd vss inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test fast outp outn
rbias ibias vss 10k
routp outp vss 1meg
routn outn vss 1meg
iplus inp vss pwl(0 0 {plus})
iminus inn vss pwl(0 0 {minus})
.ends
"""


def pulse(start_ns, width_ns, current_ua):
    """A rectangle with 10 ps ramps whose charge is width times current."""
    points = [(start_ns, 0), (start_ns + 0.01, current_ua), (start_ns + width_ns, current_ua),
              (start_ns + width_ns + 0.01, 0)]
    return " ".join(f"{time}n {current}u" for time, current in points)


def measures(tmp_path, plus="1n 0", minus="1n 0", edit=lambda deck: deck):
    return run_deck(BENCH, STAND_IN.format(plus=plus, minus=minus), tmp_path, edit)


def test_known_charge_and_error_at_the_next_decision(tmp_path):
    minus = " ".join([
        pulse(330.2, 0.5, 20),
        pulse(340.2, 0.5, -10),
        pulse(345, 10, 0.5),
    ])
    values = measures(tmp_path, minus=minus)
    assert values["charge_minus_300"] == pytest.approx(10e-15, rel=0.02)
    assert values["next_300"] == pytest.approx(0.5e-3, rel=0.02)
    assert values["kickback_charge_fc"] == pytest.approx(10, rel=0.02)
    assert values["kickback_next_decision_mv"] == pytest.approx(0.5, rel=0.02)
    assert abs(values["next_50"]) < 1e-6
    assert abs(values["charge_plus_300"]) < 1e-17


def test_a_kick_that_has_settled_leaves_no_error_at_the_next_decision(tmp_path):
    values = measures(tmp_path, minus=pulse(330.2, 0.5, 20))
    assert abs(values["next_300"]) < 1e-6
    assert values["kickback_next_decision_mv"] < 1e-3


def test_the_largest_magnitude_wins_in_either_input_and_level(tmp_path):
    plus_first = measures(tmp_path, plus=" ".join([pulse(90.2, 0.5, -24), pulse(105, 10, 0.7)]),
                          minus=" ".join([pulse(210.2, 0.5, 6), pulse(345, 10, 0.3)]))
    assert plus_first["charge_plus_small"] == pytest.approx(-12e-15, rel=0.02)
    assert plus_first["next_small"] == pytest.approx(-0.7e-3, rel=0.02)
    assert plus_first["next_300"] == pytest.approx(0.3e-3, rel=0.02)
    assert plus_first["kickback_charge_fc"] == pytest.approx(12, rel=0.02)
    assert plus_first["kickback_next_decision_mv"] == pytest.approx(0.7, rel=0.02)

    minus_first = measures(tmp_path, plus=" ".join([pulse(90.2, 0.5, -6), pulse(105, 10, 0.3)]),
                           minus=" ".join([pulse(210.2, 0.5, 24), pulse(345, 10, 0.7)]))
    assert minus_first["kickback_charge_fc"] == pytest.approx(12, rel=0.02)
    assert minus_first["kickback_next_decision_mv"] == pytest.approx(0.7, rel=0.02)


def test_too_few_clock_edges_give_no_figure(tmp_path):
    def slow_clock(deck):
        assert " 9.9n 20n)" in deck
        return deck.replace(" 9.9n 20n)", " 19.9n 40n)")

    values = measures(tmp_path, minus=pulse(345, 10, 0.5), edit=slow_clock)
    assert "next_300" not in values
    assert "kickback_next_decision_mv" not in values
