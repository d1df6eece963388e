import json
import math
from pathlib import Path

import numpy as np
from scipy import constants

BITS = 5
CODES = 2 ** BITS
ZERO_CELSIUS = 273.15

# The latch's decision time is quoted at this overdrive
LATCH_REFERENCE_OVERDRIVE = 1e-3

POSITIVE = ("vdd", "vcm", "gm_static", "gm_clocked", "gm_a", "gm_b", "mirror_ratio", "mirror_gain", "recovery",
            "recovery_time_constant", "reset_time", "dac_factor", "test_fold_current", "test_sink_current",
            "fold_gm_over_id", "sink_gm_over_id", "fold_sigma_vt", "sink_sigma_vt", "preamp_output_noise",
            "preamp_gain", "latch_gm", "latch_integration_time", "latch_delay", "latch_tau")
KEYS = ("corner", "temperature", "trip_reference", "offset_mirrored", "curvature", "compression", "reference_code",
        "fold_currents", "sink_currents", "offset_devices") + POSITIVE
DEVICE_KEYS = ("ratio", "sigma_vt")


class ParameterError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} must be finite, not {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ParameterError(f"{name} must be positive, not {value!r}")
    return value


def _codes(code):
    codes = np.asarray(code)
    if codes.dtype == bool or not np.issubdtype(codes.dtype, np.integer):
        raise ParameterError(f"a trim code must be an integer, not {code!r}")
    if np.any((codes < 0) | (codes >= CODES)):
        raise ParameterError(f"a trim code must lie in 0 to {CODES - 1}, not {code!r}")
    return codes


def bits(code):
    """Bit k of each code in the last axis, group 0 first."""
    return (_codes(code)[..., np.newaxis] >> np.arange(BITS)) & 1


class Comparator:
    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ParameterError(f"the parameters must be a dictionary, not {type(parameters).__name__}")
        missing = [key for key in KEYS if key not in parameters]
        if missing:
            raise ParameterError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(parameters) - set(KEYS))
        if unknown:
            raise ParameterError(f"unknown parameters: {', '.join(map(str, unknown))}")

        self.corner = parameters["corner"]
        if not isinstance(self.corner, str) or not self.corner.strip():
            raise ParameterError(f"corner must be a name, not {self.corner!r}")
        self.temperature = _number("temperature", parameters["temperature"])
        if self.temperature <= -ZERO_CELSIUS:
            raise ParameterError(f"temperature must lie above absolute zero, not {self.temperature} C")
        for key in POSITIVE:
            setattr(self, key, _positive(key, parameters[key]))
        self.trip_reference = _number("trip_reference", parameters["trip_reference"])
        self.offset_mirrored = _number("offset_mirrored", parameters["offset_mirrored"])
        self.curvature = _number("curvature", parameters["curvature"])
        self.compression = _number("compression", parameters["compression"])

        self.reference_code = parameters["reference_code"]
        if isinstance(self.reference_code, bool) or not isinstance(self.reference_code, int):
            raise ParameterError(f"reference_code must be an integer, not {self.reference_code!r}")
        if not 0 <= self.reference_code < CODES:
            raise ParameterError(f"reference_code must lie in 0 to {CODES - 1}, not {self.reference_code}")

        for key in ("fold_currents", "sink_currents"):
            currents = parameters[key]
            if not isinstance(currents, (list, tuple)) or len(currents) != BITS:
                raise ParameterError(f"{key} must be a list of {BITS} currents, group 0 first, not {currents!r}")
            setattr(self, key, np.array([_positive(f"{key}[{k}]", value) for k, value in enumerate(currents)]))

        devices = parameters["offset_devices"]
        if not isinstance(devices, dict) or not devices:
            raise ParameterError(f"offset_devices must map device names to their ratio and sigma_vt, not {devices!r}")
        self.offset_devices = {}
        for name, device in devices.items():
            if not isinstance(device, dict) or sorted(device) != sorted(DEVICE_KEYS):
                raise ParameterError(f"offset device {name} must have exactly ratio and sigma_vt, not {device!r}")
            self.offset_devices[name] = {key: _positive(f"offset device {name} {key}", device[key])
                                         for key in DEVICE_KEYS}

        if self.recovery >= 1:
            raise ParameterError(f"recovery must lie below 1, not {self.recovery!r}")
        if not 0 < self.gm_direct() < self.gm_clocked:
            raise ParameterError(f"gm_static {self.gm_static:.4g}, gm_clocked {self.gm_clocked:.4g} and recovery "
                                 f"{self.recovery:.4g} leave a direct transconductance of {self.gm_direct():.4g}, "
                                 f"outside 0 to gm_clocked")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ParameterError(f"cannot read {path}: {error}") from error
        try:
            parameters = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from error
        try:
            return cls(parameters)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from error

    # Transconductance into the folding nodes

    def recovery_at(self, reset_time=None):
        """The share of the mirrors' signal that has returned at the decision, after a reset phase of this length."""
        if reset_time is None:
            return self.recovery
        reset_time = np.asarray(reset_time, dtype=float)
        if not np.all(np.isfinite(reset_time)) or np.any(reset_time <= 0):
            raise ParameterError(f"a reset time must be positive, not {reset_time}")
        return 1 - (1 - self.recovery) * np.exp(-(reset_time - self.reset_time) / self.recovery_time_constant)

    def gm_mirrored(self):
        """The mirrors' share of the transconductance once they have recovered, which the clocked Gm lacks in part."""
        return (self.gm_static - self.gm_clocked) / (1 - self.recovery)

    def gm_direct(self):
        """The a halves' share of the transconductance, which needs no mirror."""
        return self.gm_clocked - self.recovery * self.gm_mirrored()

    def gm_at(self, reset_time=None):
        return self.gm_direct() + self.recovery_at(reset_time) * self.gm_mirrored()

    def _scale(self):
        """The factor that makes the operating point's halves add up to gm_static."""
        return self.gm_static / (self.gm_a + self.mirror_ratio * self.gm_b)

    def recovery_from_halves(self):
        """The recovery that the halves' transconductances would give, as a check of the measured one."""
        return (self.gm_clocked / self._scale() - self.gm_a) / (self.mirror_ratio * self.gm_b)

    def gm_mirrored_from_halves(self):
        return self._scale() * self.mirror_ratio * self.gm_b

    # Trim

    def nominal_currents(self):
        """The DAC's currents, with the balancing half unit equal to the test half unit."""
        return {"fold": self.fold_currents, "sink": self.sink_currents,
                "test_fold": self.test_fold_current, "test_sink": self.test_sink_current,
                "balance_fold": self.test_fold_current, "balance_sink": self.test_sink_current}

    def unit_current_sigmas(self):
        """One fold unit's and one sink unit's relative current mismatch, one sigma."""
        return self.fold_gm_over_id * self.fold_sigma_vt, self.sink_gm_over_id * self.sink_sigma_vt

    def differential_currents(self, code, test=False, currents=None):
        """Fold current into foldn less into foldp, and sink current out of gaten less out of gatep.

        currents may carry a die's own, with the groups in the last axis of fold and sink.
        """
        currents = self.nominal_currents() if currents is None else currents
        signs = 2 * bits(code) - 1
        steered = 1 - 2 * np.asarray(test, dtype=float)
        fold = np.sum(np.asarray(currents["fold"]) * signs, axis=-1)
        sink = np.sum(np.asarray(currents["sink"]) * signs, axis=-1)
        fold = fold + steered * np.asarray(currents["test_fold"]) - np.asarray(currents["balance_fold"])
        sink = sink + steered * np.asarray(currents["test_sink"]) - np.asarray(currents["balance_sink"])
        return fold, sink

    def effective_current(self, code, test=False, reset_time=None, currents=None):
        """The DAC's DC current as it reaches a folding node at the decision, the sinks' through the mirror."""
        fold, sink = self.differential_currents(code, test, currents)
        return fold + self.recovery_at(reset_time) * self.mirror_gain * sink

    def trip(self, code, test=False, reset_time=None, currents=None):
        """The clocked trip point. A die's own DAC error at the reference code moves it there too.

        Far from the middle code the core needs a little more input than its small-signal line says. The bow adds
        the curvature times the square and the compression times the cube of the linear trip point.
        """
        recovery = self.recovery_at(reset_time)
        reference = self.effective_current(self.reference_code, reset_time=reset_time)
        offset = self.trip_reference * self.gm_clocked + (recovery - self.recovery) * self.offset_mirrored
        dac = self.dac_factor * (self.effective_current(code, test, reset_time, currents) - reference)
        linear = (offset + dac) / self.gm_at(reset_time)
        return linear * (1 + self.curvature * linear + self.compression * linear ** 2)

    def trips(self, test=False, reset_time=None):
        return self.trip(np.arange(CODES), test, reset_time)

    def step(self, reset_time=None):
        trips = self.trips(reset_time=reset_time)
        return (trips[-1] - trips[0]) / (CODES - 1)

    def test_shift(self, reset_time=None):
        """The move of every trip point in test mode."""
        shifted, normal = (self.trip(self.reference_code, test, reset_time) for test in (True, False))
        return float(shifted - normal)

    def untrimmed_offset(self):
        """Halfway between the trip points of the two middle codes, as measure/figures.py takes it."""
        return (self.trip(CODES // 2 - 1) + self.trip(CODES // 2)) / 2

    def trim_range(self):
        trips = self.trips()
        middle = self.untrimmed_offset()
        return min(trips[-1] - middle, middle - trips[0])

    # Offset

    def offset_shares(self):
        return {name: device["ratio"] * device["sigma_vt"] for name, device in self.offset_devices.items()}

    def offset_sigma(self):
        return math.sqrt(sum(share ** 2 for share in self.offset_shares().values()))

    # Noise

    def preamp_noise(self):
        return self.preamp_output_noise / self.preamp_gain

    def latch_noise(self):
        """The latch input pair's channel noise over 1/(2 T), referred through the preamplifier's gain."""
        kelvin = self.temperature + ZERO_CELSIUS
        at_latch = math.sqrt(2 * 4 * constants.k * kelvin / self.latch_gm / (2 * self.latch_integration_time))
        return at_latch / self.preamp_gain

    def noise(self):
        return math.hypot(self.preamp_noise(), self.latch_noise())

    # Decision

    def decision_time(self, overdrive):
        overdrive = np.asarray(overdrive, dtype=float)
        if not np.all(np.isfinite(overdrive)) or np.any(overdrive <= 0):
            raise ParameterError(f"the decision time needs a positive overdrive, not {overdrive}")
        return self.latch_delay + self.latch_tau * np.log(LATCH_REFERENCE_OVERDRIVE / overdrive)


def load(path):
    return Comparator.from_json(path)
