import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "noise.sp").read_text()


def printed(block):
    """The names that a block of the deck's control section prints."""
    names = re.findall(r'(?m)^echo "(\w+) = ', block)
    for line in re.findall(r"(?m)^print (.+)$", block):
        names += line.split()
    return names


def passes():
    control = DECK[DECK.index(".control"):DECK.index(".endc")]
    normal = control[control.index("if $fast = 0"):control.index("\nelse\n")]
    fast = control[control.index("\nelse\n"):]
    return normal, fast


def test_the_macro_takes_its_fast_pin_from_the_source_that_the_fast_pass_raises():
    assert re.search(r"(?m)^vfast fast 0 0$", DECK)
    assert re.search(r"(?m)^xdut vdd 0 inp inn low ibias high (low ){5}fast outp outn lilvane_analog$", DECK)
    assert re.search(r"(?ms)^foreach fast 0 1$.*^if \$fast > 0\nalter vfast dc = \$supply\nend$", DECK)


def test_the_fast_pass_prints_each_figure_of_the_normal_pass_under_a_name_of_its_own():
    normal, fast = passes()
    assert "noise_uv" in printed(normal) and "noise_fast_uv" in printed(fast)
    assert len(printed(fast)) == len(printed(normal)) == 8
    assert not set(printed(normal)) & set(printed(fast))


@pytest.mark.parametrize("argument", ["--fast", "--normal=yes"])
def test_the_decision_bench_refuses_a_garbled_option_before_it_simulates(argument):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "decision.py"), argument], capture_output=True, text=True)
    assert run.returncode == 2 and "usage" in run.stderr
