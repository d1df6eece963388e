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

POSITIVE = ("vdd", "vcm", "gm_static", "gm_clocked", "gm_a", "gm_b", "mirror_ratio", "unit_gm_over_id",
            "unit_sigma_vt", "preamp_output_noise", "preamp_gain", "latch_gm", "latch_integration_time",
            "latch_delay", "latch_tau")
KEYS = ("corner", "temperature", "trip_reference", "reference_code", "group_currents", "offset_devices") + POSITIVE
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

        self.reference_code = parameters["reference_code"]
        if isinstance(self.reference_code, bool) or not isinstance(self.reference_code, int):
            raise ParameterError(f"reference_code must be an integer, not {self.reference_code!r}")
        if not 0 <= self.reference_code < CODES:
            raise ParameterError(f"reference_code must lie in 0 to {CODES - 1}, not {self.reference_code}")

        currents = parameters["group_currents"]
        if not isinstance(currents, (list, tuple)) or len(currents) != BITS:
            raise ParameterError(f"group_currents must be a list of {BITS} currents, group 0 first, not {currents!r}")
        self.group_currents = np.array([_positive(f"group_currents[{k}]", value) for k, value in enumerate(currents)])

        devices = parameters["offset_devices"]
        if not isinstance(devices, dict) or not devices:
            raise ParameterError(f"offset_devices must map device names to their ratio and sigma_vt, not {devices!r}")
        self.offset_devices = {}
        for name, device in devices.items():
            if not isinstance(device, dict) or sorted(device) != sorted(DEVICE_KEYS):
                raise ParameterError(f"offset device {name} must have exactly ratio and sigma_vt, not {device!r}")
            self.offset_devices[name] = {key: _positive(f"offset device {name} {key}", device[key])
                                         for key in DEVICE_KEYS}

        recovery = self.recovery()
        if not 0 <= recovery <= 1:
            raise ParameterError(f"gm_clocked {self.gm_clocked:.4g}, gm_static {self.gm_static:.4g}, gm_a "
                                 f"{self.gm_a:.4g} and gm_b {self.gm_b:.4g} give a recovery of {recovery:.4g}, "
                                 f"outside 0 to 1, so they disagree")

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

    def _scale(self):
        """The factor that makes the operating point's halves add up to gm_static."""
        return self.gm_static / (self.gm_a + self.mirror_ratio * self.gm_b)

    def recovery(self):
        """The share of the mirrors' transconductance that has returned at the latch's sampling instant."""
        direct = self._scale() * self.gm_a
        mirrored = self._scale() * self.mirror_ratio * self.gm_b
        return (self.gm_clocked - direct) / mirrored

    def gm_clocked_from_halves(self):
        return self._scale() * (self.gm_a + self.recovery() * self.mirror_ratio * self.gm_b)

    # Trim

    def unit_currents(self):
        """The current of one unit source in each group, group 0 first."""
        return self.group_currents / 2.0 ** np.arange(BITS)

    def unit_current_sigma(self):
        """One unit source's relative current mismatch, one sigma."""
        return self.unit_gm_over_id * self.unit_sigma_vt

    def differential_current(self, code, group_currents=None):
        """Current into foldn less current into foldp. group_currents may carry a die's own, in its last axis."""
        currents = self.group_currents if group_currents is None else np.asarray(group_currents, dtype=float)
        return np.sum(currents * (2 * bits(code) - 1), axis=-1)

    def trip(self, code, group_currents=None):
        """The clocked trip point. A die's own DAC error at the reference code moves it there too."""
        reference = self.differential_current(self.reference_code)
        return self.trip_reference + (self.differential_current(code, group_currents) - reference) / self.gm_clocked

    def trips(self):
        return self.trip(np.arange(CODES))

    def step(self):
        trips = self.trips()
        return (trips[-1] - trips[0]) / (CODES - 1)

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
