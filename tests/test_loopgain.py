import numpy as np
import pytest

from measure.loopgain import LoopGainError, phase_margin, tian, unity_frequency
from measure.ngspice import Session


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(dc_gain, first, second):
    frequency = np.logspace(0, 12, 200001)
    gain = two_pole(frequency, dc_gain, first, second)
    k = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[k])), frequency[k]


@pytest.mark.parametrize("second", [1e6, 1e7, 1e8])
def test_margin_of_two_poles(second):
    frequency = np.logspace(0, 12, 1201)
    margin, crossover = exact_margin(100, 1e4, second)
    gain = two_pole(frequency, 100, 1e4, second)
    assert phase_margin(frequency, gain) == pytest.approx(margin, abs=0.5)
    assert unity_frequency(frequency, gain) == pytest.approx(crossover, rel=0.02)


def test_margin_tells_good_from_poor():
    frequency = np.logspace(0, 12, 1201)
    assert phase_margin(frequency, two_pole(frequency, 100, 1e4, 1e8)) > 80
    assert phase_margin(frequency, two_pole(frequency, 100, 1e4, 1e5)) < 40


def test_no_crossover_fails():
    frequency = np.logspace(0, 9, 91)
    with pytest.raises(LoopGainError):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e4, 1e6))
    with pytest.raises(LoopGainError):
        phase_margin(frequency[:20], two_pole(frequency[:20], 100, 1e8, 1e9))


def test_garbled_input_fails():
    frequency = np.logspace(0, 9, 91)
    gain = two_pole(frequency, 100, 1e4, 1e6)
    with pytest.raises(LoopGainError):
        phase_margin(frequency[::-1], gain)
    with pytest.raises(LoopGainError):
        phase_margin(frequency, np.where(frequency > 1e5, np.nan, gain))
    with pytest.raises(LoopGainError):
        tian(([1, 2], [1]), ([1], [1]))


# Two transconductance stages in a loop, whose break point is loaded on both sides.
LOOP = """* loop with a known gain
vprobe input drive dc 0 ac 0
iprobe 0 input dc 0 ac 0
rgate input 0 1meg
cgate input 0 {cgate}
gfirst 0 middle input 0 1m
rmiddle middle 0 100k
cmiddle middle 0 {cmiddle}
gsecond drive 0 middle 0 1m
rdrive drive 0 10k
.end
"""


def expected(frequency, cmiddle, cgate):
    s = 2j * np.pi * frequency
    driven = 1e-3 * 100e3 / (1 + s * 100e3 * cmiddle) * 1e-3 * 10e3
    return driven / (1 + 10e3 * (1 / 1e6 + s * cgate))


@pytest.fixture(scope="module")
def session():
    return Session()


def measured(session, folder, cmiddle, cgate):
    deck = folder / "loop.sp"
    deck.write_text(LOOP.replace("{cmiddle}", f"{cmiddle:g}").replace("{cgate}", f"{cgate:g}"))
    session.command(f"source {deck}")
    runs = []
    for vac, iac in ((1, 0), (0, 1)):
        session.command(f"alter vprobe acmag = {vac}")
        session.command(f"alter iprobe acmag = {iac}")
        session.command("ac dec 40 1k 10g")
        runs.append((session.vector("v(input)"), session.vector("vprobe#branch")))
        frequency = session.vector("frequency").real
    session.command("destroy all")
    return frequency, tian(*runs)


@pytest.mark.parametrize("cmiddle, cgate", [(10e-12, 1e-12), (100e-12, 1e-12), (100e-12, 1e-15)])
def test_double_injection_gives_the_loaded_loop_gain(session, tmp_path, cmiddle, cgate):
    frequency, gain = measured(session, tmp_path, cmiddle, cgate)
    assert np.allclose(gain, expected(frequency, cmiddle, cgate), rtol=1e-3)
    assert phase_margin(frequency, gain) == pytest.approx(phase_margin(frequency, expected(frequency, cmiddle, cgate)), abs=0.2)


def test_double_injection_sees_the_second_pole(session, tmp_path):
    poor = phase_margin(*measured(session, tmp_path, 10e-12, 1e-12))
    good = phase_margin(*measured(session, tmp_path, 100e-12, 1e-15))
    assert poor < 30 < 60 < good
