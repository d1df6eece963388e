import numpy as np
import pytest

from measure import comparator
from measure.figures import FigureError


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


def waves_with(delays, vdd=1.8, step=10e-12):
    """A clock and outputs that flip the given delays after the edge that decides each input of the pattern."""
    edges = [comparator.FIRST_EDGE + (index + comparator.PATTERN_DELAY + 1) * comparator.PERIOD
             for index in range(len(comparator.PATTERN))]
    time = np.arange(0.0, edges[-1] + 10e-9, step)
    clock = np.where(((time - comparator.FIRST_EDGE) % comparator.PERIOD) < comparator.PERIOD / 2, vdd, 0.0)
    clock[time < comparator.FIRST_EDGE] = 0.0
    plus = np.zeros_like(time)
    for edge, delay, value in zip(edges, [0.5e-9] + list(delays), comparator.PATTERN):
        plus[time >= edge + delay] = vdd if value > 0 else 0.0
    return {"time": time, "v(clk)": clock, "v(outp)": plus, "v(outn)": vdd - plus}


def test_decision_delays_of_a_known_pattern():
    delays = comparator.decision_delays(waves_with([0.8e-9, 2.2e-9, 1.1e-9]), 1.8)
    assert delays == pytest.approx([0.8e-9, 2.2e-9, 1.1e-9], abs=20e-12)


def test_decision_delays_fail_when_an_output_never_flips():
    waves = waves_with([0.8e-9, 2.2e-9, 1.1e-9])
    waves["v(outp)"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(FigureError):
        comparator.decision_delays(waves, 1.8)


def test_the_default_pattern_is_one_millivolt_and_scales_with_the_overdrive():
    default, scaled = comparator.pattern(+1).split(), comparator.pattern(-1, 10e-6).split()
    assert [float(value) for value in default[5::4]] == [0.5e-3, -0.5e-3, 0.5e-3, -0.5e-3]
    assert [float(value) for value in scaled[5::4]] == [-5e-6, 5e-6, -5e-6, 5e-6]


class Line(comparator.Comparator):
    """A comparator without ngspice whose clocked trip point lies at a given input."""

    def __init__(self, trip):
        self.trip_point, self.tried, self.code = trip, [], None

    def set_code(self, code):
        self.code = code

    def decide(self, differential, clocked=False):
        assert clocked
        self.tried.append(differential)
        return differential > self.trip_point


def test_the_clocked_search_starts_above_the_static_trip_point_and_finds_the_clocked_one():
    line = Line(trip=2.08e-3)
    found = line.clocked_trip(7, 2e-3)
    assert line.code == 7
    assert line.tried[0] == pytest.approx(1.025 * 2e-3 + 35e-6)
    assert found == pytest.approx(2.08e-3, abs=10e-6)


def test_the_clocked_search_below_zero_scales_the_static_trip_point_outwards():
    line = Line(trip=-2.02e-3)
    found = line.clocked_trip(3, -2e-3)
    assert line.tried[0] == pytest.approx(-1.025 * 2e-3 + 35e-6)
    assert found == pytest.approx(-2.02e-3, abs=10e-6)
