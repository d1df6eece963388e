import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.figures import trim_range
from model.lilvane import CODES, Comparator, ParameterError, load
from model.trim_yield import CARRY, count, die_trips, draw_dies, main, search, statistics, step_statistics, trim

CASE = Path(__file__).parent / "cases" / "model_parameters_tt.json"
FOLD = 0.19e-6
SINK = 0.152e-6
GM = 1.53e-3


@pytest.fixture
def parameters():
    return json.loads(CASE.read_text())


def build(parameters, **changes):
    parameters = copy.deepcopy(parameters)
    parameters.update(changes)
    return Comparator(parameters)


def binary(parameters, **changes):
    """A case with exactly binary groups, half units in test mode and no bow."""
    changes = {"fold_currents": [2 ** k * FOLD for k in range(5)], "sink_currents": [2 ** k * SINK for k in range(5)],
               "test_fold_current": FOLD / 2, "test_sink_current": SINK / 2, "gm_clocked": GM, "curvature": 0.0,
               "compression": 0.0, **changes}
    return build(parameters, **changes)


def unit(comparator, recovery=None):
    """One unit's current at the folding node, its sink part through the partly recovered mirror."""
    recovery = comparator.recovery if recovery is None else recovery
    return FOLD + recovery * comparator.mirror_gain * SINK


def test_the_case_loads():
    comparator = load(CASE)
    assert comparator.corner == "tt_027C_1v80"
    assert comparator.step() == pytest.approx(0.8e-3, rel=0.05)
    assert comparator.offset_sigma() == pytest.approx(1.8e-3, rel=0.05)
    assert comparator.noise() == pytest.approx(0.12e-3, rel=0.1)


# Trim

def test_binary_groups_give_a_step_of_two_units(parameters):
    comparator = binary(parameters)
    step = 2 * unit(comparator) / GM
    assert comparator.step() == pytest.approx(step, rel=1e-12)
    assert np.diff(comparator.trips()) == pytest.approx(np.full(CODES - 1, step), rel=1e-9)
    assert comparator.trip(16) == pytest.approx(parameters["trip_reference"], abs=1e-15)


def test_the_trip_point_rises_with_foldn_and_gaten():
    comparator = load(CASE)
    assert np.all(np.diff(comparator.trips()) > 0)

    # Code 1 steers group 0 alone to foldn and out of gaten, code 16 group 4 alone
    for code, units in ((1, 1 - 30), (16, 16 - 15), (31, 31)):
        fold, sink = comparator.differential_currents(code)
        assert fold == pytest.approx(units * FOLD)
        assert sink == pytest.approx(units * SINK)


def test_the_sink_passes_the_mirror_at_its_recovery(parameters):
    for recovery in (0.95, 0.8):
        comparator = binary(parameters, recovery=recovery)
        larger = binary(parameters, recovery=recovery, sink_currents=[2 ** k * SINK for k in range(4)] + [20 * SINK])
        moved = larger.trip(15) - comparator.trip(15)
        assert moved == pytest.approx(-2 * recovery * comparator.mirror_gain * 4 * SINK / GM, rel=1e-9)


def test_the_dac_factor_scales_every_shift(parameters):
    comparator = binary(parameters)
    larger = binary(parameters, dac_factor=1.01)
    assert larger.step() == pytest.approx(1.01 * comparator.step(), rel=1e-12)
    assert larger.trip(0) - larger.trip(16) == pytest.approx(1.01 * (comparator.trip(0) - comparator.trip(16)))
    assert larger.test_shift() == pytest.approx(1.01 * comparator.test_shift())


def test_the_reference_code_holds_the_reference_trip(parameters):
    comparator = build(parameters, reference_code=5, curvature=0.0, compression=0.0)
    assert comparator.trip(5) == pytest.approx(parameters["trip_reference"], abs=1e-15)
    assert comparator.trip(6) - comparator.trip(5) == pytest.approx(comparator.step())


def test_range_of_binary_groups(parameters):
    comparator = binary(parameters)
    assert comparator.trim_range() == pytest.approx(15.5 * 2 * unit(comparator) / GM)
    assert comparator.trim_range() == pytest.approx(trim_range(comparator.trips()))


def test_range_agrees_with_the_figures_for_uneven_groups(parameters):
    for currents in ([0.2e-6, 0.37e-6, 0.8e-6, 1.5e-6, 3.2e-6], [0.18e-6, 0.4e-6, 0.74e-6, 1.6e-6, 2.9e-6]):
        comparator = build(parameters, fold_currents=currents)
        assert comparator.trim_range() == pytest.approx(trim_range(comparator.trips()))


def test_the_bow_adds_the_square_and_the_cube(parameters):
    straight = binary(parameters, trip_reference=0.0)
    linear = straight.trip(31)
    assert binary(parameters, trip_reference=0.0, compression=20.0).trip(31) == pytest.approx(
        linear * (1 + 20 * linear ** 2), rel=1e-12)
    assert binary(parameters, trip_reference=0.0, curvature=0.5).trip(0) == pytest.approx(
        straight.trip(0) * (1 + 0.5 * straight.trip(0)), rel=1e-12)

    # Compression widens both ends alike
    compressed = binary(parameters, trip_reference=0.0, compression=20.0)
    assert compressed.trip(31) - straight.trip(31) == pytest.approx(straight.trip(1) - compressed.trip(1), rel=1e-9)


def test_a_die_carries_its_own_currents(parameters):
    comparator = build(parameters, curvature=0.0, compression=0.0)
    die = comparator.nominal_currents()
    die["fold"] = die["fold"] * np.array([1.1, 1, 1, 1, 1])
    assert comparator.trip(1, currents=die) - comparator.trip(1) == pytest.approx(0.1 * FOLD / comparator.gm_clocked,
                                                                                  rel=1e-9)
    die = comparator.nominal_currents()
    die["balance_sink"] = 1.2 * SINK / 2
    moved = comparator.trip(16, currents=die) - comparator.trip(16)
    assert moved == pytest.approx(-0.1 * SINK * comparator.recovery * comparator.mirror_gain / comparator.gm_clocked,
                                  rel=1e-9)


@pytest.mark.parametrize("code", [-1, 32, 15.0, True, "16"])
def test_a_code_outside_the_dac_fails(code):
    with pytest.raises(ParameterError):
        load(CASE).trip(code)


# Test mode

def test_test_mode_lowers_every_trip_point_by_half_a_step(parameters):
    comparator = binary(parameters)
    shifted = comparator.trips(test=True) - comparator.trips()
    assert shifted == pytest.approx(np.full(CODES, -comparator.step() / 2), rel=1e-9)
    assert comparator.test_shift() == pytest.approx(-comparator.step() / 2, rel=1e-9)


def test_the_balance_half_cancels_the_test_half_in_normal_mode(parameters):
    comparator = binary(parameters)
    assert comparator.differential_currents(16) == pytest.approx((FOLD, SINK))
    assert comparator.differential_currents(16, test=True) == pytest.approx((0, 0))


# Recovery and reset time

def test_recovery_follows_one_time_constant(parameters):
    comparator = build(parameters, recovery=0.9, recovery_time_constant=2e-9, reset_time=10e-9)
    assert comparator.recovery_at() == 0.9
    assert comparator.recovery_at(10e-9) == pytest.approx(0.9)
    assert comparator.recovery_at(12e-9) == pytest.approx(1 - 0.1 / math.e)
    assert comparator.recovery_at(8e-9) == pytest.approx(1 - 0.1 * math.e)
    assert comparator.recovery_at(1e-6) == pytest.approx(1)


def test_gm_rises_with_the_mirrors_recovery(parameters):
    comparator = build(parameters, recovery=0.9, recovery_time_constant=2e-9, reset_time=10e-9, gm_static=1.6e-3,
                       gm_clocked=1.5e-3)
    assert comparator.gm_mirrored() == pytest.approx(1e-3)
    assert comparator.gm_direct() == pytest.approx(0.6e-3)
    assert comparator.gm_at(10e-9) == pytest.approx(1.5e-3)
    assert comparator.gm_at(12e-9) == pytest.approx(1.5e-3 + (0.1 - 0.1 / math.e) * 1e-3)
    assert comparator.gm_at(1e-6) == pytest.approx(1.6e-3)


def test_a_split_like_the_pair_holds_the_trim_across_reset_times(parameters):
    # Fold over the direct gm equals the sink's mirrored current over the mirrored gm
    gm_mirrored = 1.1e-3
    gm_direct = GM - 0.95 * gm_mirrored
    sink = FOLD * gm_mirrored / gm_direct / 2.94
    split = binary(parameters, gm_static=GM + 0.05 * gm_mirrored, mirror_gain=2.94, trip_reference=0.0,
                   offset_mirrored=0.0, sink_currents=[2 ** k * sink for k in range(5)], test_sink_current=sink / 2)
    assert split.gm_mirrored() == pytest.approx(gm_mirrored)
    for code in (0, 16, 31):
        assert split.trip(code, reset_time=8e-9) == pytest.approx(split.trip(code), rel=1e-9)
        assert split.trip(code, reset_time=20e-9) == pytest.approx(split.trip(code), rel=1e-9)

    # Fold current alone follows the recovery
    fold = binary(parameters, gm_static=GM + 0.05 * gm_mirrored, mirror_gain=2.94, trip_reference=0.0,
                  offset_mirrored=0.0, sink_currents=[2 ** k * 1e-12 for k in range(5)], test_sink_current=0.5e-12)
    assert fold.trip(31, reset_time=8e-9) > fold.trip(31) * 1.01
    assert fold.trip(31, reset_time=20e-9) < fold.trip(31)


def test_the_mirrored_offset_moves_the_reference_trip(parameters):
    comparator = build(parameters, curvature=0.0, compression=0.0, offset_mirrored=-0.3e-6)
    recovery = comparator.recovery_at(8e-9)
    expected = (comparator.trip_reference * comparator.gm_clocked + (recovery - comparator.recovery) * -0.3e-6)
    assert comparator.trip(16, reset_time=8e-9) == pytest.approx(expected / comparator.gm_at(8e-9), rel=1e-12)
    assert comparator.trip(16, reset_time=8e-9) > comparator.trip(16)


def test_the_halves_give_the_recovery_of_a_known_case(parameters):
    comparator = build(parameters, gm_a=0.3e-3, gm_b=0.3e-3, mirror_ratio=3, gm_static=1.2e-3,
                       gm_clocked=0.3e-3 + 0.8 * 0.9e-3, recovery=0.8)
    assert comparator.recovery_from_halves() == pytest.approx(0.8)
    assert comparator.gm_mirrored_from_halves() == pytest.approx(0.9e-3)
    halved = build(parameters, gm_a=0.3e-3, gm_b=0.3e-3, mirror_ratio=3, gm_static=0.6e-3,
                   gm_clocked=0.15e-3 + 0.8 * 0.45e-3, recovery=0.8)
    assert halved.recovery_from_halves() == pytest.approx(0.8)


@pytest.mark.parametrize("recovery", [1.0, 1.2])
def test_a_recovery_of_one_or_more_fails(parameters, recovery):
    with pytest.raises(ParameterError, match="recovery"):
        build(parameters, recovery=recovery)


@pytest.mark.parametrize("gm_static", [1.5e-3, 5e-3])
def test_a_static_gm_that_leaves_no_direct_share_fails(parameters, gm_static):
    with pytest.raises(ParameterError, match="direct"):
        build(parameters, gm_static=gm_static)


@pytest.mark.parametrize("reset_time", [0.0, -10e-9, math.nan])
def test_a_reset_time_must_be_positive(reset_time):
    with pytest.raises(ParameterError):
        load(CASE).trip(16, reset_time=reset_time)


# Offset, noise and decision time

def test_offset_sigma_adds_in_power(parameters):
    devices = {"xm1a": {"ratio": 0.5, "sigma_vt": 6e-3}, "xm3a": {"ratio": 2.0, "sigma_vt": 2e-3}}
    comparator = build(parameters, offset_devices=devices)
    assert comparator.offset_shares() == pytest.approx({"xm1a": 3e-3, "xm3a": 4e-3})
    assert comparator.offset_sigma() == pytest.approx(5e-3)


def test_noise_of_a_known_case(parameters):
    comparator = build(parameters, temperature=27, preamp_output_noise=3e-3, preamp_gain=25.0, latch_gm=1e-3,
                       latch_integration_time=100e-12)
    latch = math.sqrt(2 * 4 * 1.380649e-23 * 300.15 / 1e-3 / 200e-12) / 25
    assert comparator.preamp_noise() == pytest.approx(120e-6)
    assert comparator.latch_noise() == pytest.approx(latch)
    assert comparator.noise() == pytest.approx(math.sqrt(120e-6 ** 2 + latch ** 2))


def test_decision_time_rises_as_overdrive_falls():
    comparator = load(CASE)
    times = comparator.decision_time([10e-3, 1e-3, 0.1e-3, 1e-6])
    assert np.all(np.diff(times) > 0)
    assert times[1] == pytest.approx(comparator.latch_delay)
    assert times[2] - times[1] == pytest.approx(comparator.latch_tau * math.log(10))


@pytest.mark.parametrize("overdrive", [0.0, -1e-3, math.nan])
def test_decision_time_needs_a_positive_overdrive(overdrive):
    with pytest.raises(ParameterError):
        load(CASE).decision_time(overdrive)


# Refused parameters

@pytest.mark.parametrize("key", ["gm_clocked", "corner", "fold_currents", "sink_currents", "test_sink_current",
                                 "recovery", "offset_mirrored", "compression", "dac_factor", "offset_devices",
                                 "reference_code"])
def test_a_missing_key_fails(parameters, key):
    del parameters[key]
    with pytest.raises(ParameterError, match=key):
        Comparator(parameters)


@pytest.mark.parametrize("key, value", [
    ("gm_clocked", "1.1e-3"), ("gm_clocked", math.nan), ("gm_clocked", math.inf), ("gm_clocked", -1.1e-3),
    ("gm_static", 0), ("preamp_gain", True), ("temperature", "27"), ("temperature", -300),
    ("trip_reference", math.nan), ("compression", "20"), ("offset_mirrored", math.inf), ("recovery", 0),
    ("recovery_time_constant", -2e-9), ("dac_factor", 0), ("reference_code", 16.0), ("reference_code", 32), ("corner", 27),
    ("fold_currents", [0.19e-6] * 4), ("sink_currents", [0.15e-6, 0.3e-6, -0.6e-6, 1.2e-6, 2.4e-6]),
    ("test_fold_current", 0.0), ("offset_devices", {}), ("offset_devices", {"xm1a": {"ratio": 0.5}}),
    ("offset_devices", {"xm1a": {"ratio": 0.5, "sigma_vt": "1m"}})])
def test_a_garbled_value_fails(parameters, key, value):
    parameters[key] = value
    with pytest.raises(ParameterError, match=key.split("_")[0]):
        Comparator(parameters)


def test_an_unknown_key_fails(parameters):
    parameters["gm_clocked_typo"] = 1e-3
    with pytest.raises(ParameterError, match="gm_clocked_typo"):
        Comparator(parameters)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        load(tmp_path / "missing.json")


def test_an_unreadable_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        load(tmp_path)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt_027C_1v80", ')
    with pytest.raises(ParameterError, match="not JSON"):
        load(garbled)
    listed = tmp_path / "listed.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ParameterError, match="dictionary"):
        load(listed)


def test_a_nan_in_the_file_fails(tmp_path, parameters):
    text = json.dumps(parameters).replace('"gm_clocked": 0.00153', '"gm_clocked": NaN')
    assert "NaN" in text
    path = tmp_path / "nan.json"
    path.write_text(text)
    with pytest.raises(ParameterError, match="gm_clocked"):
        load(path)


# Tester

def test_the_search_in_test_mode_ends_on_the_nearest_code():
    generator = np.random.default_rng(1)
    step = 0.8e-3
    for transition, nearest in ((0.3, 0), (9.6, 10), (15.4, 15), (20.7, 21), (30.7, 31)):
        trips = ((np.arange(CODES) - transition) * step)[np.newaxis, :]
        assert search(trips - step / 2, 1e-9, generator)[0] == nearest
        assert search(trips, 1e-9, generator)[0] == math.floor(transition)


class Counts:
    """A counter that reads the same number of ones at every code."""

    def __init__(self, ones):
        self.ones = ones

    def binomial(self, decisions, probabilities):
        return np.full(np.shape(probabilities), self.ones)


def test_a_count_of_exactly_half_keeps_the_bit():
    trips = np.zeros((1, CODES))
    assert search(trips, 0.1e-3, Counts(32))[0] == CODES - 1
    assert search(trips, 0.1e-3, Counts(31))[0] == 0


def test_the_search_clamps_at_the_ends():
    generator = np.random.default_rng(1)
    trips = np.stack([np.linspace(5e-3, 30e-3, CODES), np.linspace(-30e-3, -5e-3, CODES)])
    assert np.array_equal(search(trips, 1e-9, generator), [0, CODES - 1])


def test_counts_follow_the_trip_point():
    generator = np.random.default_rng(1)
    ones = count(np.array([-1e-3, 0.0, 1e-3]), 0.12e-3, generator)
    assert ones[0] == 64 and ones[2] == 0 and 16 < ones[1] < 48


def test_statistics_in_either_order():
    for residuals in ([0.1e-3, 0.7e-3], [0.7e-3, 0.1e-3]):
        figures = statistics(residuals)
        assert figures["max_mv"] == pytest.approx(0.7)
        assert figures["mean_mv"] == pytest.approx(0.4)
        assert figures["over_goal_percent"] == pytest.approx(50)
        assert figures["over_limit_percent"] == pytest.approx(0)


def test_percentiles_of_a_known_spread():
    figures = statistics(np.arange(1001) * 1e-6)
    assert figures["p50_mv"] == pytest.approx(0.5)
    assert figures["p99_mv"] == pytest.approx(0.99)
    assert figures["p99_9_mv"] == pytest.approx(0.999)
    assert figures["over_goal_percent"] == pytest.approx(100 * 400 / 1001)
    assert figures["over_limit_percent"] == pytest.approx(100 * 200 / 1001)


def test_step_statistics_of_known_dies():
    even = np.full(CODES - 1, 0.9e-3)
    wide = even.copy()
    wide[CARRY] = 1.1e-3
    for steps in ([even, wide], [wide, even]):
        figures = step_statistics(np.array(steps), 0.9e-3)
        assert figures["largest_step_max_mv"] == pytest.approx(1.1)
        assert figures["largest_step_p50_mv"] == pytest.approx(1.0)
        assert figures["step_over_limit_percent"] == pytest.approx(50)
        assert figures["carry_sigma_percent"] == pytest.approx(100 * 0.1 / 0.9)


def test_each_group_draws_like_its_units():
    comparator = load(CASE)
    dies = 40000
    offsets, currents = draw_dies(comparator, dies, np.random.default_rng(1))
    fold_sigma, sink_sigma = comparator.unit_current_sigmas()
    units = 2.0 ** np.arange(5)
    mirror = math.hypot(fold_sigma / 2, sink_sigma / math.sqrt(5))
    assert np.std(offsets) == pytest.approx(comparator.offset_sigma(), rel=0.03)

    fold = currents["fold"] / comparator.fold_currents
    sink = currents["sink"] / comparator.sink_currents
    assert np.mean(fold, axis=0) == pytest.approx(np.ones(5), abs=1e-3)
    assert np.std(fold, axis=0) == pytest.approx(fold_sigma / np.sqrt(units), rel=0.03)
    assert np.std(sink, axis=0) == pytest.approx(np.sqrt(sink_sigma ** 2 / units + mirror ** 2), rel=0.03)
    assert np.std(currents["test_fold"] / comparator.test_fold_current) == pytest.approx(fold_sigma / math.sqrt(2),
                                                                                         rel=0.03)
    assert np.std(currents["balance_sink"] / comparator.test_sink_current) == pytest.approx(
        math.hypot(sink_sigma / math.sqrt(2), mirror), rel=0.03)

    # The sink mirror is one draw a die, shared by its sinks
    assert np.corrcoef(sink[:, 4], currents["test_sink"])[0, 1] > 0.3
    assert abs(np.corrcoef(fold[:, 4], currents["test_fold"])[0, 1]) < 0.03


def test_a_die_without_mismatch_trims_within_half_a_step(parameters):
    comparator = build(parameters, fold_gm_over_id=1e-6, sink_gm_over_id=1e-6, preamp_output_noise=1e-9,
                       latch_gm=1e3)
    result = trim(comparator, 2000, np.random.default_rng(1))
    assert result["residuals"].max() <= comparator.step() / 2 * 1.001
    assert result["residuals"].max() > comparator.step() / 2 * 0.95
    assert result["steps"] == pytest.approx(np.broadcast_to(np.diff(comparator.trips()), (2000, CODES - 1)))


def test_the_half_step_shift_halves_the_worst_residual():
    comparator = load(CASE)
    generator = np.random.default_rng(1)
    result = trim(comparator, 2000, generator)
    offsets, currents = draw_dies(comparator, 2000, generator)
    trips = die_trips(comparator, offsets, currents)
    unshifted = np.abs(trips[np.arange(2000), search(trips, comparator.noise(), generator)])
    assert result["residuals"].max() < 0.7 * comparator.step()
    assert unshifted.max() > 0.85 * comparator.step()


def test_the_command_line_prints_each_corner_and_common_mode(tmp_path, parameters, capsys):
    for name, corner, vcm in (("ss", "ss_m40C_1v62", 0.45), ("low", "tt_027C_1v80", 0.3)):
        parameters.update(corner=corner, vcm=vcm)
        (tmp_path / f"{name}.json").write_text(json.dumps(parameters))
    main([str(CASE), str(tmp_path / "ss.json"), str(tmp_path / "low.json"), "--dies", "200"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert lines["dies"] == "200"
    for name in ("tt_027C_1v80_vcm_0.45", "ss_m40C_1v62_vcm_0.45", "tt_027C_1v80_vcm_0.3"):
        assert 0 < float(lines[f"{name}_max_mv"]) < 0.7 * float(lines[f"{name}_step_mv"])
        assert float(lines[f"{name}_test_shift_steps"]) == pytest.approx(-0.5, abs=0.01)
        assert float(lines[f"{name}_largest_step_max_mv"]) > float(lines[f"{name}_step_mv"])


def test_the_command_line_names_a_mode_before_each_figure_and_refuses_a_garbled_one(capsys):
    main([str(CASE), "--dies", "50", "--mode", "fast"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert "fast_tt_027C_1v80_vcm_0.45_max_mv" in lines and "tt_027C_1v80_vcm_0.45_max_mv" not in lines
    with pytest.raises(SystemExit) as exit:
        main([str(CASE), "--mode", "fast mode"])
    assert exit.value.code == 2


def test_the_command_line_refuses_a_repeated_corner_and_a_missing_file(tmp_path):
    with pytest.raises(SystemExit) as exit:
        main([str(CASE), str(CASE)])
    assert exit.value.code == 1
    with pytest.raises(SystemExit) as exit:
        main([str(tmp_path / "nokit.json")])
    assert exit.value.code == 1


def test_the_overdrive_curve_rises_as_the_overdrive_falls_and_refuses_a_missing_file(tmp_path):
    script = Path(__file__).parent.parent / "model" / "overdrive.py"
    done = subprocess.run([sys.executable, str(script), str(CASE)], capture_output=True, text=True, check=True)
    times = [float(line.split(" = ")[1]) for line in done.stdout.splitlines()]
    assert len(times) == 5 and times == sorted(times)
    assert times[1] == pytest.approx(load(CASE).latch_delay * 1e9, abs=1e-4)
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "nokit.json")], capture_output=True, text=True)
    assert missing.returncode != 0
    fast = subprocess.run([sys.executable, str(script), "--mode", "fast", str(CASE)], capture_output=True, text=True,
                          check=True)
    assert fast.stdout.splitlines()[1] == "fast_" + done.stdout.splitlines()[1]
    garbled = subprocess.run([sys.executable, str(script), "--mode", "fast mode", str(CASE)], capture_output=True,
                             text=True)
    assert garbled.returncode == 2
