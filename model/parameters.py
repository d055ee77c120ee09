from dataclasses import dataclass, replace

import numpy as np

CODES = 16
MIDSCALE = (CODES - 1) / 2


class ModelError(ValueError):
    pass


def _real_array(name, values, length=None, unmeasured=False):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or (length is not None and len(array) != length):
        raise ModelError(f"{name} must be a list of {length or 'several'} numbers")
    finite = np.isfinite(array) | (np.isnan(array) if unmeasured else False)
    if not np.all(finite):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _complex_array(name, values, length):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or len(array) != length:
        raise ModelError(f"{name} must hold {length} values, one a point of its scale")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _complex(name, value):
    number = complex(value)
    if not np.isfinite(number):
        raise ModelError(f"{name} is not finite")
    return number


def _rising(name, array):
    if len(array) < 2 or np.any(np.diff(array) <= 0):
        raise ModelError(f"{name} must rise")


@dataclass
class BlockParameters:
    corner: str
    code_current_i: np.ndarray  # A, differential, codes 0 to 15, NaN where a run left a code out
    code_current_q: np.ndarray
    filter_frequency: np.ndarray  # Hz
    filter_i: np.ndarray  # quad current over DAC current, any scale
    filter_q: np.ndarray
    conversion_i: complex  # V peak at the driver input per A into the quads
    conversion_q: complex
    feedthrough: complex  # V peak at the driver input
    driver_input_v: np.ndarray  # V peak
    driver_gain: np.ndarray  # load line over input line
    noise_i: float = 0.0  # A/sqrt(Hz) at the quads
    noise_q: float = 0.0

    def __post_init__(self):
        self.code_current_i = _real_array("code_current_i", self.code_current_i, CODES, unmeasured=True)
        self.code_current_q = _real_array("code_current_q", self.code_current_q, CODES, unmeasured=True)
        self.filter_frequency = _real_array("filter_frequency", self.filter_frequency)
        _rising("filter_frequency", self.filter_frequency)
        if self.filter_frequency[0] <= 0:
            raise ModelError("filter_frequency must start above 0 Hz")
        points = len(self.filter_frequency)
        self.filter_i = _complex_array("filter_i", self.filter_i, points)
        self.filter_q = _complex_array("filter_q", self.filter_q, points)
        for name in ("filter_i", "filter_q"):
            if getattr(self, name)[0] == 0:
                raise ModelError(f"{name} is zero at its lowest frequency, so it cannot be normalised")
        self.conversion_i = _complex("conversion_i", self.conversion_i)
        self.conversion_q = _complex("conversion_q", self.conversion_q)
        self.feedthrough = _complex("feedthrough", self.feedthrough)
        self.driver_input_v = _real_array("driver_input_v", self.driver_input_v)
        _rising("driver_input_v", self.driver_input_v)
        if self.driver_input_v[0] < 0:
            raise ModelError("driver_input_v must not be negative")
        self.driver_gain = _complex_array("driver_gain", self.driver_gain, len(self.driver_input_v))
        if np.any(self.driver_gain == 0):
            raise ModelError("driver_gain holds a zero")
        self.noise_i = float(self.noise_i)
        self.noise_q = float(self.noise_q)
        if not (self.noise_i >= 0 and self.noise_q >= 0):
            raise ModelError("noise_i and noise_q must be at least 0")


# IDEAL CHAIN
# About the tt figures of the block runs: 150 uA of quad current a code, 135 V/A of conversion and
# a driver gain of 3.
IDEAL_CODE_CURRENT = 150e-6
IDEAL_CONVERSION = 135.0
IDEAL_DRIVER_GAIN = 3.0


def ideal_parameters(**overrides):
    codes = np.arange(CODES)
    frequency = np.logspace(4, 8, 81)
    parameters = BlockParameters(
        corner="ideal",
        code_current_i=IDEAL_CODE_CURRENT * (codes - MIDSCALE),
        code_current_q=IDEAL_CODE_CURRENT * (codes - MIDSCALE),
        filter_frequency=frequency,
        filter_i=np.ones(len(frequency)),
        filter_q=np.ones(len(frequency)),
        conversion_i=IDEAL_CONVERSION,
        conversion_q=1j * IDEAL_CONVERSION,
        feedthrough=0.0,
        driver_input_v=np.array([0.0, 1.0]),
        driver_gain=np.full(2, IDEAL_DRIVER_GAIN, dtype=complex),
    )
    return replace(parameters, **overrides)
