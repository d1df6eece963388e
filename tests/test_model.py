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
from model.trim_yield import choose, count, draw_dies, main, search, statistics, trim

CASE = Path(__file__).parent / "cases" / "model_parameters_tt.json"
UNIT = 0.47e-6
GM = 1.1e-3


@pytest.fixture
def parameters():
    return json.loads(CASE.read_text())


def build(parameters, **changes):
    parameters = copy.deepcopy(parameters)
    parameters.update(changes)
    return Comparator(parameters)


def test_the_case_loads():
    comparator = load(CASE)
    assert comparator.corner == "tt_027C_1v80"
    assert comparator.step() == pytest.approx(0.85e-3, rel=0.05)
    assert comparator.offset_sigma() == pytest.approx(1.8e-3, rel=0.05)
    assert comparator.noise() == pytest.approx(0.12e-3, rel=0.1)


# Trim

def test_binary_groups_give_a_step_of_two_units(parameters):
    comparator = build(parameters, group_currents=[2 ** k * UNIT for k in range(5)], gm_clocked=GM)
    trips = comparator.trips()
    assert comparator.step() == pytest.approx(2 * UNIT / GM, rel=1e-12)
    assert np.diff(trips) == pytest.approx(np.full(CODES - 1, 2 * UNIT / GM), rel=1e-9)
    assert trips[16] == pytest.approx(parameters["trip_reference"], abs=1e-15)


def test_the_trip_point_rises_with_foldn():
    comparator = load(CASE)
    trips = comparator.trips()
    assert np.all(np.diff(trips) > 0)

    # Code 1 steers group 0 alone to foldn, code 16 group 4 alone
    assert comparator.differential_current(1) == pytest.approx(UNIT - 30 * UNIT)
    assert comparator.differential_current(16) == pytest.approx(16 * UNIT - 15 * UNIT)
    assert comparator.differential_current(31) == pytest.approx(31 * UNIT)


def test_the_reference_code_holds_the_reference_trip(parameters):
    comparator = build(parameters, reference_code=5)
    assert comparator.trip(5) == pytest.approx(parameters["trip_reference"], abs=1e-15)
    assert comparator.trip(6) - comparator.trip(5) == pytest.approx(comparator.step())


def test_range_of_binary_groups(parameters):
    comparator = build(parameters, group_currents=[2 ** k * UNIT for k in range(5)], gm_clocked=GM)
    assert comparator.trim_range() == pytest.approx(15.5 * 2 * UNIT / GM)
    assert comparator.trim_range() == pytest.approx(trim_range(comparator.trips()))


def test_range_agrees_with_the_figures_for_uneven_groups(parameters):
    for currents in ([0.5e-6, 0.9e-6, 1.9e-6, 3.7e-6, 8.1e-6], [0.45e-6, 0.95e-6, 1.85e-6, 3.8e-6, 7.1e-6]):
        comparator = build(parameters, group_currents=currents)
        assert comparator.trim_range() == pytest.approx(trim_range(comparator.trips()))


def test_a_die_carries_its_own_group_currents():
    comparator = load(CASE)
    larger = comparator.group_currents.copy()
    larger[0] *= 1.1
    both = np.stack([comparator.group_currents, larger])
    trips = comparator.trip(np.array([[1], [1]]), both[:, np.newaxis, :])
    assert trips[0, 0] == pytest.approx(comparator.trip(1))
    assert trips[1, 0] - trips[0, 0] == pytest.approx(0.1 * UNIT / comparator.gm_clocked)


@pytest.mark.parametrize("code", [-1, 32, 15.0, True, "16"])
def test_a_code_outside_the_dac_fails(code):
    with pytest.raises(ParameterError):
        load(CASE).trip(code)


# Recovery

def test_recovery_of_a_known_case(parameters):
    comparator = build(parameters, gm_a=0.3e-3, gm_b=0.3e-3, mirror_ratio=3, gm_static=1.2e-3,
                       gm_clocked=0.3e-3 + 0.8 * 0.9e-3)
    assert comparator.recovery() == pytest.approx(0.8)
    assert comparator.gm_clocked_from_halves() == pytest.approx(comparator.gm_clocked)


def test_recovery_scales_the_halves_to_the_static_gm(parameters):
    comparator = build(parameters, gm_a=0.3e-3, gm_b=0.3e-3, mirror_ratio=3, gm_static=0.6e-3,
                       gm_clocked=0.15e-3 + 0.8 * 0.45e-3)
    assert comparator.recovery() == pytest.approx(0.8)


@pytest.mark.parametrize("gm_clocked", [0.2e-3, 1.3e-3])
def test_a_recovery_outside_zero_to_one_fails(parameters, gm_clocked):
    with pytest.raises(ParameterError, match="recovery"):
        build(parameters, gm_a=0.3e-3, gm_b=0.3e-3, gm_static=1.2e-3, gm_clocked=gm_clocked)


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

@pytest.mark.parametrize("key", ["gm_clocked", "corner", "group_currents", "offset_devices", "reference_code"])
def test_a_missing_key_fails(parameters, key):
    del parameters[key]
    with pytest.raises(ParameterError, match=key):
        Comparator(parameters)


@pytest.mark.parametrize("key, value", [
    ("gm_clocked", "1.1e-3"), ("gm_clocked", math.nan), ("gm_clocked", math.inf), ("gm_clocked", -1.1e-3),
    ("gm_static", 0), ("preamp_gain", True), ("temperature", "27"), ("temperature", -300),
    ("trip_reference", math.nan), ("reference_code", 16.0), ("reference_code", 32), ("corner", 27),
    ("group_currents", [0.47e-6] * 4), ("group_currents", [0.47e-6, 0.94e-6, -1.88e-6, 3.76e-6, 7.52e-6]),
    ("offset_devices", {}), ("offset_devices", {"xm1a": {"ratio": 0.5}}),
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
    text = json.dumps(parameters).replace('"gm_clocked": 0.0011', '"gm_clocked": NaN')
    assert "NaN" in text
    path = tmp_path / "nan.json"
    path.write_text(text)
    with pytest.raises(ParameterError, match="gm_clocked"):
        load(path)


# Tester

def test_the_count_nearer_32_wins_in_either_order():
    assert choose(10, 40, 11, 0) == 10
    assert choose(10, 64, 11, 30) == 11
    assert choose(10, 64, 11, 0) == 10
    assert np.array_equal(choose([10, 10], [36, 64], [11, 11], [0, 27]), [10, 11])


def test_the_search_finds_the_last_code_below_zero():
    generator = np.random.default_rng(1)
    step = 0.85e-3
    for transition in (0.3, 9.6, 15.5, 20.3, 30.7):
        trips = ((np.arange(CODES) - transition) * step)[np.newaxis, :]
        assert search(trips, 1e-9, generator)[0] == math.floor(transition)


def test_the_search_clamps_at_the_ends():
    generator = np.random.default_rng(1)
    trips = np.stack([np.linspace(5e-3, 30e-3, CODES), np.linspace(-30e-3, -5e-3, CODES)])
    assert np.array_equal(search(trips, 1e-9, generator), [0, CODES - 1])


def test_counts_follow_the_trip_point():
    generator = np.random.default_rng(1)
    ones = count(np.array([-1e-3, 0.0, 1e-3]), 0.12e-3, generator)
    assert ones[0] == 64 and ones[2] == 0 and 16 < ones[1] < 48


def test_statistics_in_either_order():
    for residuals in ([0.1e-3, 0.9e-3], [0.9e-3, 0.1e-3]):
        figures = statistics(residuals)
        assert figures["max_mv"] == pytest.approx(0.9)
        assert figures["mean_mv"] == pytest.approx(0.5)
        assert figures["over_limit_percent"] == pytest.approx(50)


def test_percentiles_of_a_known_spread():
    figures = statistics(np.arange(1001) * 1e-6)
    assert figures["p50_mv"] == pytest.approx(0.5)
    assert figures["p99_mv"] == pytest.approx(0.99)
    assert figures["p99_9_mv"] == pytest.approx(0.999)
    assert figures["over_limit_percent"] == pytest.approx(100 * 200 / 1001)


def test_each_unit_source_draws_its_own_mismatch():
    comparator = load(CASE)
    offsets, group_currents = draw_dies(comparator, 20000, np.random.default_rng(1))
    relative = group_currents / comparator.group_currents
    assert np.std(offsets) == pytest.approx(comparator.offset_sigma(), rel=0.03)
    assert np.mean(relative, axis=0) == pytest.approx(np.ones(5), abs=1e-3)
    expected = comparator.unit_current_sigma() / np.sqrt(2.0 ** np.arange(5))
    assert np.std(relative, axis=0) == pytest.approx(expected, rel=0.03)


def test_the_nearer_count_beats_the_blind_choice():
    comparator = load(CASE)
    residuals = trim(comparator, 400, np.random.default_rng(1))
    assert residuals["nearer"].max() < residuals["blind"].max()
    assert residuals["nearer"].mean() < residuals["blind"].mean()
    assert residuals["blind"].max() > 0.5 * comparator.step()


def test_the_command_line_prints_each_corner(tmp_path, parameters, capsys):
    parameters["corner"] = "ss_m40C_1v62"
    other = tmp_path / "ss.json"
    other.write_text(json.dumps(parameters))
    main([str(CASE), str(other), "--dies", "200"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert lines["dies"] == "200"
    for corner in ("tt_027C_1v80", "ss_m40C_1v62"):
        assert float(lines[f"{corner}_nearer_max_mv"]) < float(lines[f"{corner}_blind_max_mv"])


def test_the_overdrive_curve_rises_as_the_overdrive_falls_and_refuses_a_missing_file(tmp_path):
    script = Path(__file__).parent.parent / "model" / "overdrive.py"
    done = subprocess.run([sys.executable, str(script), str(CASE)], capture_output=True, text=True, check=True)
    times = [float(line.split(" = ")[1]) for line in done.stdout.splitlines()]
    assert len(times) == 5 and times == sorted(times)
    assert times[1] == pytest.approx(load(CASE).latch_delay * 1e9, abs=1e-4)
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "nokit.json")], capture_output=True, text=True)
    assert missing.returncode != 0
