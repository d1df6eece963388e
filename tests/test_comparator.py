import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import comparator
from measure.figures import FigureError, crossing
from measure.ngspice import Session


def test_outside_signoff_the_bench_refuses_to_start(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        comparator.from_environment()


def test_a_missing_extra_netlist_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit, match="nokit_bias.spice"):
        comparator.from_environment(["build/xschem/nokit_bias.spice"])


def waves_with(delays, vdd=1.8, step=10e-12, period=comparator.PERIOD):
    """A clock and outputs that flip the given delays after the edge that decides each input of the pattern."""
    edges = [comparator.FIRST_EDGE + (index + comparator.PATTERN_DELAY + 1) * period
             for index in range(len(comparator.PATTERN))]
    time = np.arange(0.0, edges[-1] + 10e-9, step)
    clock = np.where(((time - comparator.FIRST_EDGE) % period) < period / 2, vdd, 0.0)
    clock[time < comparator.FIRST_EDGE] = 0.0
    plus = np.zeros_like(time)
    for edge, delay, value in zip(edges, [0.5e-9] + list(delays), comparator.PATTERN):
        plus[time >= edge + delay] = vdd if value > 0 else 0.0
    return {"time": time, "v(clk)": clock, "v(outp)": plus, "v(outn)": vdd - plus}


def test_decision_delays_of_a_known_pattern():
    delays = comparator.decision_delays(waves_with([0.8e-9, 2.2e-9, 1.1e-9]), 1.8)
    assert delays == pytest.approx([0.8e-9, 2.2e-9, 1.1e-9], abs=20e-12)


def test_decision_delays_follow_a_slower_clock():
    waves = waves_with([0.8e-9, 2.2e-9, 1.1e-9], step=20e-12, period=40e-9)
    assert comparator.decision_delays(waves, 1.8, 40e-9) == pytest.approx([0.8e-9, 2.2e-9, 1.1e-9], abs=20e-12)


def test_decision_delays_fail_when_an_output_never_flips():
    waves = waves_with([0.8e-9, 2.2e-9, 1.1e-9])
    waves["v(outp)"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(FigureError):
        comparator.decision_delays(waves, 1.8)


def test_the_default_pattern_is_one_millivolt_and_scales_with_the_overdrive():
    default, scaled = comparator.pattern(+1).split(), comparator.pattern(-1, 10e-6).split()
    assert [float(value) for value in default[5::4]] == [0.5e-3, -0.5e-3, 0.5e-3, -0.5e-3]
    assert [float(value) for value in scaled[5::4]] == [-5e-6, 5e-6, -5e-6, 5e-6]


def regenerated(distance):
    """A latch's differential at the comparator's instants, 0.25 mV per uV from the trip point 0.4 ns after the edge."""
    grown = 250.0 * distance * np.exp((comparator.INSTANTS - 0.4e-9) / 80e-12)
    return 1.8 * np.tanh(grown / 1.8)


class Line(comparator.Comparator):
    """A comparator without ngspice whose clocked trip point lies at a given input."""

    def __init__(self, trip):
        self.trip_point, self.tried, self.code, self.slopes = trip, [], None, {}
        self.period, self.high = comparator.PERIOD, comparator.PERIOD / 2

    def set_code(self, code):
        self.code = code

    def evaluate(self, differential, clocked=False):
        assert clocked
        self.tried.append(differential)
        return differential > self.trip_point, regenerated(differential - self.trip_point)


def test_the_clocked_search_starts_above_the_static_trip_point_and_finds_the_clocked_one():
    line = Line(trip=2.08e-3)
    found = line.clocked_trip(7, 2e-3)
    assert line.code == 7
    assert line.tried[0] == pytest.approx(1.0035 * 2e-3 + 40e-6)
    assert found == pytest.approx(2.08e-3, abs=10e-6)


def test_the_clocked_search_below_zero_scales_the_static_trip_point_outwards():
    line = Line(trip=-2.02e-3)
    found = line.clocked_trip(3, -2e-3)
    assert line.tried[0] == pytest.approx(-1.0035 * 2e-3 + 40e-6)
    assert found == pytest.approx(-2.02e-3, abs=10e-6)


def test_a_search_takes_the_latch_slopes_of_the_one_before():
    line = Line(trip=2.08e-3)
    line.clocked_trip(7, 2e-3)
    first = len(line.tried)
    line.trip_point = 1.2337e-3
    assert line.refine(8, 1.25e-3) == pytest.approx(1.2337e-3, abs=5e-6)
    assert first == 3 and len(line.tried) - first == 3
    assert list(line.slopes) == [(True, comparator.PERIOD, comparator.PERIOD / 2)]


def test_a_search_at_a_new_clock_takes_the_slopes_of_the_latest_clocked_one():
    macro = Clocked({16: 0.25e-3}, {(20e-9, 12e-9): 0.1})
    macro.refine(16, 0.26e-3)
    macro.clock_trips({16: 0.25e-3}, 20e-9, 12e-9, expected=30e-6)
    assert len(macro.tried[(20e-9, 12e-9, 16)]) <= 3
    assert list(macro.slopes) == [(True, 20e-9, 10e-9), (True, 20e-9, 12e-9)]


class Recorder:
    """A session without ngspice that keeps its commands and answers each evaluation with the next outputs given."""

    def __init__(self, outputs=()):
        self.commands, self.outputs, self.latest = [], list(outputs), None

    def command(self, text):
        self.commands.append(text)
        return []

    def value(self, name):
        if name == "v(outp)":
            self.latest = self.outputs.pop(0)
        return self.latest[0] if name == "v(outp)" else self.latest[1]

    def vector(self, name):
        return np.zeros(3)

    def sent(self, start):
        return [text for text in self.commands if text.startswith(start)]


UNDECIDED, HIGH = (0.9, 0.9), (1.8, 0.0)


def recorded(tmp_path, outputs=()):
    session = Recorder(outputs)
    return comparator.Comparator(tmp_path, "header.spice", "cells.spice", tmp_path, 1.8, session=session), session


def stops(session):
    return [float(text.split()[2]) for text in session.sent("tran")]


def test_the_default_clock_decides_at_the_second_edge_of_50_mhz(tmp_path):
    macro, session = recorded(tmp_path, [UNDECIDED, HIGH])
    assert macro.decide(0.1e-3, clocked=True)
    assert stops(session) == pytest.approx([25.5e-9, 30e-9])
    assert not session.sent("alter @vclock")


def test_a_slower_clock_decides_at_its_own_second_edge(tmp_path):
    macro, session = recorded(tmp_path, [UNDECIDED, HIGH])
    macro.set_clock(40e-9, 20e-9)
    assert session.sent("alter @vclock") == ["alter @vclock[pulse] = [ 0 1.8 5e-10 1e-10 1e-10 1.99e-08 4e-08 ]"]
    assert macro.decide(0.1e-3, clocked=True)
    assert stops(session) == pytest.approx([45.5e-9, 60e-9])


@pytest.mark.parametrize("high, late", [(8e-9, 28e-9), (12e-9, 32e-9)])
def test_the_high_time_ends_the_decision_window(tmp_path, high, late):
    macro, session = recorded(tmp_path, [UNDECIDED, HIGH])
    macro.set_clock(20e-9, high)
    assert f"{high - 100e-12:.6g} 2e-08 ]" in session.sent("alter @vclock")[0]
    macro.decide(0.1e-3, clocked=True)
    assert stops(session) == pytest.approx([25.5e-9, late])


def test_a_static_decision_keeps_the_first_edge_at_any_clock(tmp_path):
    macro, session = recorded(tmp_path, [UNDECIDED, (0.0, 1.8)])
    macro.set_clock(40e-9, 20e-9)
    assert not macro.decide(0.1e-3)
    assert stops(session) == pytest.approx([5.5e-9, 20e-9])


def test_a_short_high_phase_evaluates_once_to_its_end(tmp_path):
    macro, session = recorded(tmp_path, [UNDECIDED])
    macro.set_clock(10e-9, 4e-9)
    with pytest.raises(comparator.SimulationError, match="undecided"):
        macro.decide(0.1e-3, clocked=True)
    assert stops(session) == pytest.approx([14e-9])


def test_the_pattern_moves_past_the_decisions_of_a_slow_clock(tmp_path):
    macro, session = recorded(tmp_path)
    macro.set_clock(100e-9, 50e-9)
    plus = session.sent("alter @vpattern_plus")[0].split("[ ")[1].split()
    minus = session.sent("alter @vpattern_minus")[0].split("[ ")[1].split()
    assert float(plus[2]) == pytest.approx(225.5e-9)
    assert float(plus[5]) == pytest.approx(0.5e-3) and float(minus[5]) == pytest.approx(-0.5e-3)


def test_timed_decisions_run_to_the_pattern_of_the_clock_set(tmp_path):
    macro, session = recorded(tmp_path)
    macro.set_clock(40e-9, 20e-9)
    macro.timed_decisions(0.1e-3, 16)
    assert stops(session) == pytest.approx([245.5e-9])
    assert float(session.sent("alter @vpattern_plus")[-1].split("[ ")[1].split()[2]) == pytest.approx(90.5e-9)


@pytest.mark.parametrize("period, high",
                         [(20e-9, 20e-9), (20e-9, 25e-9), (20e-9, 0.0), (20e-9, -8e-9), (-20e-9, 10e-9)])
def test_an_impossible_clock_fails_and_leaves_the_clock_alone(tmp_path, period, high):
    macro, session = recorded(tmp_path)
    with pytest.raises(ValueError):
        macro.set_clock(period, high)
    assert not session.sent("alter") and (macro.period, macro.high) == (20e-9, 10e-9)


CLOCK = """* Clock source of the comparator's deck
vclock clock_source 0 pulse(0 1.8 0.5n 100p 100p 9.9n 20n)
rclock clock_source clk 1k
cclock clk 0 1f
.end
"""


@pytest.fixture(scope="module")
def session():
    return Session()


@pytest.mark.parametrize("period, high", [(40e-9, 20e-9), (20e-9, 8e-9), (20e-9, 12e-9)])
def test_ngspice_clocks_at_the_altered_period_and_high_time(session, tmp_path, period, high):
    deck = tmp_path / "clock.sp"
    deck.write_text(CLOCK)
    session.command(f"source {deck}")
    pulse = " ".join(f"{value:.6g}" for value in comparator.clock_pulse(1.8, period, high))
    session.command(f"alter @vclock[pulse] = [ {pulse} ]")
    session.command(f"tran 20p {2 * period:.4g} 0 20p")
    time, clock = session.vector("time"), session.vector("v(clk)")
    session.command("destroy all")
    first = crossing(time, clock, 0.9, 0.0, True)
    fall = crossing(time, clock, 0.9, first, False)
    second = crossing(time, clock, 0.9, fall, True)
    assert first == pytest.approx(comparator.FIRST_EDGE + 50e-12, abs=5e-12)
    assert fall - first == pytest.approx(high, abs=5e-12)
    assert second - first == pytest.approx(period, abs=5e-12)


def test_clock_names():
    assert comparator.clock_name(40e-9, 20e-9) == "25mhz_50pct"
    assert comparator.clock_name(20e-9, 8e-9) == "50mhz_40pct"
    assert comparator.clock_name(20e-9, 12e-9) == "50mhz_60pct"
    assert comparator.clock_name(100e-9, 50e-9) == "10mhz_50pct"


def test_the_predicted_move_follows_the_codes_found():
    reference = {16: 0.25e-3, 31: 13.16e-3, 0: -13.53e-3}
    assert comparator.predicted_move(reference, {}, 16) == 0
    assert comparator.predicted_move(reference, {16: 0.21e-3}, 31) == pytest.approx(-0.04e-3)
    found = {16: 0.21e-3, 31: 12.70e-3}
    assert comparator.predicted_move(reference, found, 0) == pytest.approx(-0.04e-3 + 0.42e-3 * 13.78 / 12.91)


class Clocked(comparator.Comparator):
    """A comparator without ngspice whose clocked trip point moves in proportion to itself at another clock."""

    def __init__(self, trips, moves):
        self.trips, self.moves, self.code, self.tried, self.slopes = trips, moves, None, {}, {}
        self.period, self.high = comparator.PERIOD, comparator.PERIOD / 2

    def set_clock(self, period=comparator.PERIOD, high=comparator.PERIOD / 2):
        self.period, self.high = period, high

    def set_code(self, code):
        self.code = code

    def evaluate(self, differential, clocked=False):
        assert clocked
        self.tried.setdefault((self.period, self.high, self.code), []).append(differential)
        trip = self.trips[self.code] * (1 + self.moves.get((self.period, self.high), 0.0))
        return differential > trip, regenerated(differential - trip)


def test_trip_points_at_another_clock_start_from_the_reference_and_move_with_it():
    trips = {16: 0.25e-3, 31: 13.16e-3, 0: -13.53e-3}
    macro = Clocked(trips, {(40e-9, 20e-9): -0.035, (20e-9, 12e-9): 0.025})
    slow = macro.clock_trips(dict(trips), 40e-9, 20e-9)
    short = macro.clock_trips(dict(trips), 20e-9, 12e-9)
    assert slow == pytest.approx({16: 0.25e-3, 31: 12.70e-3, 0: -13.06e-3}, abs=10e-6)
    assert short == pytest.approx({16: 0.26e-3, 31: 13.49e-3, 0: -13.87e-3}, abs=10e-6)
    assert macro.tried[(40e-9, 20e-9, 16)][:2] == pytest.approx([0.25e-3, 0.24e-3])
    assert macro.tried[(40e-9, 20e-9, 0)][0] == pytest.approx(-13.06e-3, abs=20e-6)
    assert macro.tried[(20e-9, 12e-9, 0)][0] == pytest.approx(-13.87e-3, abs=20e-6)
    assert (macro.period, macro.high) == (20e-9, 12e-9)


def test_the_first_search_at_another_clock_starts_at_the_expected_move():
    trips = {15: 0.30e-3}
    macro = Clocked(trips, {(20e-9, 12e-9): 0.1})
    found = macro.clock_trips(dict(trips), 20e-9, 12e-9, expected=25e-6)
    assert macro.tried[(20e-9, 12e-9, 15)][0] == pytest.approx(0.325e-3)
    assert found[15] == pytest.approx(0.33e-3, abs=10e-6)
    lower = Clocked({15: -0.30e-3}, {(20e-9, 12e-9): 0.1})
    lower.clock_trips({15: -0.30e-3}, 20e-9, 12e-9, expected=25e-6)
    assert lower.tried[(20e-9, 12e-9, 15)][0] == pytest.approx(-0.275e-3)


@pytest.mark.parametrize("argument", ["40", "40/20/10", "forty/20", "20/25", "20/0"])
def test_the_clock_bench_refuses_a_garbled_clock_before_it_simulates(argument):
    bench = Path(__file__).resolve().parent.parent / "benches" / "clock.py"
    run = subprocess.run([sys.executable, str(bench), argument], capture_output=True, text=True)
    assert run.returncode == 2 and "PERIOD/HIGH" in run.stderr


class Static(comparator.Comparator):
    """A comparator without ngspice: a linear preamplifier with its zero at an input, and a latch threshold."""

    def __init__(self, zero, threshold, gain=30.0):
        self.zero, self.latch, self.slope, self.tried = zero, threshold, gain, []
        self.evaluations = self.operating_points = 0
        self.threshold = self.gain = None
        self.slopes, self.period, self.high = {}, comparator.PERIOD, comparator.PERIOD / 2

    def set_code(self, code):
        self.code = code

    def preamp_output(self, differential):
        return self.slope * (differential - self.zero)

    def evaluate(self, differential, clocked=False):
        assert not clocked
        self.tried.append(differential)
        beyond = self.preamp_output(differential) - self.latch
        return beyond > 0, regenerated(beyond / self.slope)


@pytest.mark.parametrize("threshold", [-0.25e-3 * 30, -0.05e-3 * 30, -0.6e-3 * 30, 0.1e-3 * 30])
def test_the_threshold_search_starts_below_the_zero_and_finds_the_trip_point(threshold):
    macro = Static(zero=0.4e-3, threshold=threshold)
    trip = macro.find_threshold(16)
    assert macro.tried[0] == pytest.approx(0.4e-3 - 0.2e-3)
    assert trip == pytest.approx(0.4e-3 + threshold / 30, abs=10e-6)
    assert macro.threshold == pytest.approx(threshold, abs=30 * 10e-6)


def test_the_deck_drives_the_fast_pin_from_its_own_source(tmp_path):
    recorded(tmp_path)
    deck = (tmp_path / "comparator.sp").read_text()
    assert "vfast fast_source 0 0\nrfast fast_source fast 1k" in deck
    assert " test fast outp outn lilvane_analog" in deck


def test_fast_mode_clocks_at_100_mhz_and_decides_at_its_second_edge(tmp_path):
    macro, session = recorded(tmp_path, [HIGH, HIGH])
    macro.set_mode(True)
    assert session.sent("alter vfast") == ["alter vfast dc = 1.8"]
    assert session.sent("alter @vclock") == ["alter @vclock[pulse] = [ 0 1.8 5e-10 1e-10 1e-10 4.9e-09 1e-08 ]"]
    assert macro.decide(0.1e-3, clocked=True)
    assert stops(session) == pytest.approx([15e-9])
    macro.set_mode(False)
    assert session.sent("alter vfast")[-1] == "alter vfast dc = 0"
    assert session.sent("alter @vclock")[-1].endswith(" 9.9e-09 2e-08 ]")
    assert macro.decide(0.1e-3, clocked=True)
    assert stops(session)[-1] == pytest.approx(25.5e-9)


def test_timed_decisions_in_fast_mode_run_to_the_pattern_at_100_mhz(tmp_path):
    macro, session = recorded(tmp_path)
    macro.set_mode(True)
    macro.timed_decisions(0.1e-3, 16)
    assert stops(session) == pytest.approx([65.5e-9])
    assert float(session.sent("alter @vpattern_plus")[-1].split("[ ")[1].split()[2]) == pytest.approx(23e-9)


def test_decision_delays_follow_the_fast_clock():
    waves = waves_with([0.6e-9, 1.9e-9, 0.9e-9], step=10e-12, period=10e-9)
    assert comparator.decision_delays(waves, 1.8, 10e-9) == pytest.approx([0.6e-9, 1.9e-9, 0.9e-9], abs=20e-12)


class Modes(Clocked):
    """A clocked comparator without ngspice whose trip points move by a fraction of themselves in fast mode."""

    def set_fast(self, on):
        self.fast = on

    def evaluate(self, differential, clocked=False):
        key = (self.period, self.high, self.code, self.fast)
        self.tried.setdefault(key, []).append(differential)
        trip = self.trips[self.code] * (1 + self.moves.get((self.period, self.high, self.fast), 0.0))
        return differential > trip, regenerated(differential - trip)


def test_fast_trips_search_at_the_fast_clock_in_fast_mode_with_slopes_of_their_own():
    trips = {16: 0.25e-3, 31: 13.16e-3, 0: -13.53e-3}
    macro = Modes(trips, {(10e-9, 5e-9, True): 0.02})
    macro.refine(16, 0.26e-3)
    found = macro.fast_trips(dict(trips))
    assert found == pytest.approx({16: 0.255e-3, 31: 13.42e-3, 0: -13.80e-3}, abs=10e-6)
    assert macro.fast and (macro.period, macro.high) == (10e-9, 5e-9)
    assert set(key[3] for key in macro.tried if key[:2] == (10e-9, 5e-9)) == {True}
    assert list(macro.slopes) == [(True, 20e-9, 10e-9), (True, 10e-9, 5e-9, "fast")]


def linear_trips(zero, step):
    """Trip points of a die whose trim crosses zero at a fractional code, and the codes asked for."""
    asked = []

    def find(code, estimate):
        asked.append((code, estimate))
        return (code - zero) * step

    return find, asked


def test_the_nearest_code_steps_down_to_zero_from_a_trip_point_above():
    find, asked = linear_trips(12.3, 0.85e-3)
    code, trip = comparator.nearest_zero(find, 16, 3.7 * 0.85e-3, 0.85e-3)
    assert code == 12 and trip == pytest.approx(-0.3 * 0.85e-3)
    assert asked == [(12, pytest.approx(-0.3 * 0.85e-3))]


def test_the_nearest_code_steps_up_from_a_trip_point_below():
    find, asked = linear_trips(17.6, 0.85e-3)
    code, trip = comparator.nearest_zero(find, 16, -1.6 * 0.85e-3, 0.85e-3)
    assert code == 18 and trip == pytest.approx(0.4 * 0.85e-3)
    assert [code for code, _ in asked] == [18]


def test_the_nearest_code_keeps_a_trip_point_within_half_a_step():
    find, asked = linear_trips(16.4, 0.85e-3)
    assert comparator.nearest_zero(find, 16, -0.4 * 0.85e-3, 0.85e-3) == (16, -0.4 * 0.85e-3)
    assert not asked


@pytest.mark.parametrize("start, other", [(10, 9), (9, 10)])
def test_the_nearest_code_ends_on_the_nearer_of_two_codes_that_point_at_each_other(start, other):
    trips = {10: 0.46e-3, 9: -0.43e-3}

    def find(code, estimate):
        return trips[code]

    assert comparator.nearest_zero(find, start, trips[start], 0.85e-3) == (9, -0.43e-3)


def test_the_nearest_code_stops_at_the_end_of_the_range():
    find, asked = linear_trips(33.0, 0.85e-3)
    assert comparator.nearest_zero(find, 30, -3 * 0.85e-3, 0.85e-3) == (31, pytest.approx(-2 * 0.85e-3))
    assert [code for code, _ in asked] == [31]


@pytest.mark.parametrize("trip, step", [(float("nan"), 0.85e-3), (0.1e-3, 0.0), (0.1e-3, -0.85e-3)])
def test_the_nearest_code_refuses_a_garbled_trip_point_or_step(trip, step):
    with pytest.raises(ValueError):
        comparator.nearest_zero(lambda code, estimate: 0.0, 16, trip, step)
