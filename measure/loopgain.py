import numpy as np


class LoopGainError(ValueError):
    pass


def tian(voltage_run, current_run):
    """Loop gain by double injection, from the probe's voltage and current in each run.

    The probe is a voltage source from the loop's input side to its driving side, and a current source into the
    input side. Each run gives (v, i): the input side's voltage and the current through the voltage source.
    """
    (v1, i1), (v2, i2) = [tuple(np.asarray(part, dtype=complex) for part in run) for run in (voltage_run, current_run)]
    if len({len(part) for part in (v1, i1, v2, i2)}) != 1 or not all(np.all(np.isfinite(part)) for part in (v1, i1, v2, i2)):
        raise LoopGainError("the two runs need finite voltages and currents of one length")
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def _crossover(frequency, gain):
    """The index below the first fall of |gain| through 1, and the share of the way to the next point, in log terms."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(frequency) < 2 or not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("a crossover needs rising frequencies and finite gains of one length")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopGainError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so it has no crossover")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falls):
        raise LoopGainError("the loop gain never falls to 1 within the sweep")
    k = falls[0]
    return k, np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first crossover, with the phase unwrapped from the lowest frequency."""
    k, share = _crossover(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(np.asarray(gain, dtype=complex))))
    return float(180 + phase[k] + share * (phase[k + 1] - phase[k]))


def unity_frequency(frequency, gain):
    k, share = _crossover(frequency, gain)
    return float(frequency[k] * (frequency[k + 1] / frequency[k]) ** share)
