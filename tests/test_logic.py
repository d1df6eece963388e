from pathlib import Path

import numpy as np
import pytest

from benches.logic import LogError, read_checks, read_reset
from benches.logic_protocol import COUNTED, COVERAGE, SKIPPED, Die, Reference, coverage, expected_checks, plan
from model.lilvane import CODES, load

CASES = Path(__file__).parent / "cases"
CHECKS = CASES / "logic_checks.log"
RESET = CASES / "logic_reset.log"
PARAMETERS = CASES / "model_parameters_tt.json"


def count(decisions, code=5):
    """Run a reference from reset through one code in test mode, and return ones and done after each edge."""
    reference = Reference()
    reference.edge(0, 1, code, 0)
    seen = []
    for outp in decisions:
        reference.edge(1, 1, code, outp)
        seen.append(reference.outputs())
    return seen


def counting(edges, code=5):
    """A reference out of reset in test mode after a number of edges that each see a one."""
    reference = Reference()
    reference.edge(0, 1, code, 0)
    for _ in range(edges):
        reference.edge(1, 1, code, 1)
    return reference


def one_at(edge, edges=70):
    return [int(index == edge) for index in range(1, edges + 1)]


# Reference of the counting protocol

def test_done_rises_on_the_66th_edge():
    seen = count([1] * 70)
    assert seen[SKIPPED + COUNTED - 2] == (63, False)
    assert seen[SKIPPED + COUNTED - 1] == (64, True)
    assert seen[-1] == (64, True)


def test_two_decisions_are_skipped():
    assert count(one_at(2))[-1] == (0, True)
    assert count(one_at(3))[-1] == (1, True)


def test_decisions_after_the_64th_are_not_counted():
    assert count(one_at(66))[-1] == (1, True)
    assert count(one_at(67))[-1] == (0, True)


def test_a_count_between():
    decisions = [1, 1] + [1, 0, 0, 1] * 16 + [1] * 4
    assert count(decisions)[-1] == (32, True)


def test_the_edge_that_sees_a_new_code_is_skipped():
    reference = counting(70)
    assert reference.outputs() == (64, True)
    for outp in (1, 1):
        reference.edge(1, 1, 6, outp)
        assert reference.outputs() == (0, False)
    reference.edge(1, 1, 6, 1)
    assert reference.outputs() == (1, False)


def test_test_low_clears_and_its_rise_skips_two():
    reference = counting(10)
    reference.edge(1, 0, 5, 1)
    assert reference.outputs() == (0, False)
    reference.edge(1, 1, 5, 1)
    reference.edge(1, 1, 5, 1)
    assert reference.outputs() == (0, False)
    reference.edge(1, 1, 5, 1)
    assert reference.outputs() == (1, False)


def test_reset_clears_between_edges():
    reference = counting(20)
    assert reference.outputs(rst_n=1) == (18, False)
    assert reference.outputs(rst_n=0) == (0, False)


# The tester's steps

def run_plan(phases, outp=1):
    reference = Reference()
    ends = {}
    for phase in phases:
        for _ in range(phase.cycles):
            reference.edge(phase.rst_n, phase.test, phase.code, outp)
        ends[phase.name] = (reference.counted, reference.done)
    return ends


def test_plan_changes_codes_where_its_steps_say():
    phases = plan(15)
    ends = run_plan(phases)
    names = [phase.name for phase in phases]
    before = {name: ends[names[index - 1]] for index, name in enumerate(names) if index}
    assert before["code change on the 64th decision"] == (COUNTED - 1, False)
    assert before["code change on the cycle after done"] == (COUNTED, True)
    assert 0 < before["code change in mid-count"][0] < COUNTED
    assert 0 < before["test falls in mid-count"][0] < COUNTED
    assert before["test falls in mid-count"][1] is False
    assert before["test falls after done"] == (COUNTED, True)
    assert before["reset in mid-count"][1] is False


def test_expected_checks():
    phases = plan(15)
    assert expected_checks(phases) == sum(phase.cycles for phase in phases) + len(phases) + 3
    assert expected_checks(phases[:2]) == 3 + 70 + 2 + 3


def test_coverage():
    assert all(coverage([64, 0, 22]).values())
    assert coverage([64, 0]) == {"a count of 64": True, "a count of 0": True, "a count between 0 and 64": False}
    assert coverage([1, 63]) == {"a count of 64": False, "a count of 0": False, "a count between 0 and 64": True}
    assert list(coverage([])) == list(COVERAGE)


# The model die

@pytest.fixture
def die():
    return Die(load(PARAMETERS), np.random.default_rng(1))


def test_die_decides_by_the_sign_of_its_trip_point(die):
    die.trips = np.linspace(-10e-3, 10e-3, CODES)
    assert [die.decide(0) for _ in range(64)] == [1] * 64
    assert [die.decide(CODES - 1) for _ in range(64)] == [0] * 64


def test_die_decides_at_its_noise(die):
    die.trips = np.full(CODES, die.noise)
    ones = sum(die.decide(3) for _ in range(2000))
    assert ones / 2000 == pytest.approx(0.159, abs=0.03)


def test_transition_is_the_code_nearest_zero_either_way(die):
    die.trips = np.linspace(-10.2e-3, 10.2e-3, CODES) + 0.1e-3
    assert die.transition() == 15
    die.trips = np.linspace(-10.2e-3, 10.2e-3, CODES) - 0.1e-3
    assert die.transition() == 16


def test_seed_1_die_has_counts_between(die):
    assert die.transition() == 15
    assert abs(die.trips[15]) < die.noise


# Logs

def test_check_log():
    assert read_checks(CHECKS) == (5, 1, [64, 0, 22])


def edited(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_check_log_missing(tmp_path):
    with pytest.raises(LogError, match="cannot read"):
        read_checks(tmp_path / "checks.log")


def test_check_log_cut_short(tmp_path):
    with pytest.raises(LogError, match="stopped early"):
        read_checks(edited(tmp_path, CHECKS, "finished 5 checks\n", ""))


def test_check_log_with_a_lost_check(tmp_path):
    with pytest.raises(LogError, match="holds 5 checks"):
        read_checks(edited(tmp_path, CHECKS, "finished 5 checks", "finished 6 checks"))


def test_check_log_garbled(tmp_path):
    with pytest.raises(LogError, match="line 3"):
        read_checks(edited(tmp_path, CHECKS, "check fail", "check maybe"))


def test_check_log_without_counts(tmp_path):
    with pytest.raises(LogError, match="no line of completed counts"):
        read_checks(edited(tmp_path, CHECKS, "completed counts: 64 0 22\n", ""))


def test_reset_log_counts_unknown_and_floating_bits():
    assert read_reset(RESET, samples=4) == 4


def test_reset_log_clean(tmp_path):
    path = tmp_path / "reset.log"
    path.write_text("sample release ones=0000000 done=0\nfinished\n")
    assert read_reset(path, samples=1) == 0


def test_reset_log_with_samples_missing():
    with pytest.raises(LogError, match="holds 4 samples"):
        read_reset(RESET, samples=84)


def test_reset_log_cut_short(tmp_path):
    with pytest.raises(LogError, match="stopped early"):
        read_reset(edited(tmp_path, RESET, "finished\n", ""), samples=4)


def test_reset_log_garbled(tmp_path):
    with pytest.raises(LogError, match="line 2"):
        read_reset(edited(tmp_path, RESET, "ones=0000000 done=0", "ones=000000 done=0"), samples=4)


def test_reset_log_missing(tmp_path):
    with pytest.raises(LogError, match="cannot read"):
        read_reset(tmp_path / "reset.log", samples=4)
