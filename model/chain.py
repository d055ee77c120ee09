import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tools.codetable import read as read_code_table

from .filter import fit_filter
from .parameters import CODES, BlockParameters, ModelError

ROOT = Path(__file__).resolve().parents[1]
CODE_TABLE = ROOT / "bench" / "codetable.csv"

LOAD_OHM = 100.0
SAMPLE_RATE = 32e6
OVERSAMPLE = 32  # envelope points a code
FBB = SAMPLE_RATE / 8
DRIVER_RANGE = 1.1  # largest input against the driver's measured range


def power_dbm(peak_volts, load=LOAD_OHM):
    watts = abs(peak_volts) ** 2 / (2 * load)
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def dbc(wanted, other):
    return 20 * math.log10(abs(wanted) / abs(other)) if abs(other) > 0 else math.inf


@dataclass
class Envelope:
    step: float  # s
    driver_input: np.ndarray  # V peak, complex, at the driver input
    output: np.ndarray  # V peak, complex, at the load
    current_i: np.ndarray  # A at the quads
    current_q: np.ndarray

    @property
    def time(self):
        return self.step * np.arange(len(self.output))

    def line(self, frequency, samples=None):
        """Peak phasor of one line of a coherent window, at an offset from the carrier."""
        samples = self.output if samples is None else samples
        return np.mean(samples * np.exp(-2j * np.pi * frequency * self.time))


class Chain:
    """The chain of one corner, with both filters fitted once."""

    def __init__(self, parameters):
        if not isinstance(parameters, BlockParameters):
            raise ModelError("the chain needs BlockParameters")
        self.parameters = parameters
        self.filter_i = fit_filter(parameters.filter_frequency, parameters.filter_i, f"{parameters.corner} filter_i")
        self.filter_q = fit_filter(parameters.filter_frequency, parameters.filter_q, f"{parameters.corner} filter_q")

    def code_currents(self, codes_i, codes_q):
        codes_i, codes_q = _codes(codes_i), _codes(codes_q)
        current_i = self.parameters.code_current_i[codes_i]
        current_q = self.parameters.code_current_q[codes_q]
        if np.any(np.isnan(current_i)) or np.any(np.isnan(current_q)):
            unmeasured = sorted({int(code) for code in codes_i[np.isnan(current_i)]} | {int(code) for code in codes_q[np.isnan(current_q)]})
            raise ModelError(f"{self.parameters.corner}: codes {unmeasured} were not measured in this run")
        return current_i, current_q

    def driver(self, driver_input):
        """Output envelope at the load, the driver's gain taken at each input amplitude."""
        levels = self.parameters.driver_input_v
        gain = self.parameters.driver_gain
        magnitude = np.abs(driver_input)
        if np.max(magnitude) > DRIVER_RANGE * levels[-1]:
            raise ModelError(f"{self.parameters.corner}: the driver input reaches {np.max(magnitude):.4g} V, beyond "
                             f"the measured {levels[-1]:.4g} V by more than {100 * (DRIVER_RANGE - 1):.0f}%")
        gain_magnitude = np.interp(magnitude, levels, np.abs(gain))
        phase = np.interp(magnitude, levels, np.unwrap(np.angle(gain)))
        return gain_magnitude * np.exp(1j * phase) * driver_input

    def envelope(self, codes_i, codes_q, periodic=False):
        """Envelope of a code sequence at 32 MS/s, either as a single run from the DC state of its
        first code or as one period of the sequence repeated for ever."""
        current_i, current_q = self.code_currents(codes_i, codes_q)
        hold = 1 / SAMPLE_RATE
        paths = []
        for response, current in ((self.filter_i, current_i), (self.filter_q, current_q)):
            state = response.periodic_state(current, hold) if periodic else None
            output, _ = response.held(current, hold, OVERSAMPLE, state)
            paths.append(output.ravel())
        return self.convert(paths[0], paths[1])

    def convert(self, current_i, current_q):
        """Envelope at the driver input and the load for quad currents on the grid of the codes."""
        parameters = self.parameters
        driver_input = parameters.conversion_i * current_i + parameters.conversion_q * current_q + parameters.feedthrough
        return Envelope(1 / SAMPLE_RATE / OVERSAMPLE, driver_input, self.driver(driver_input), current_i, current_q)

    def tone(self, table=None):
        codes_i, codes_q = read_code_table(CODE_TABLE) if table is None else table
        if len(codes_i) != 8 or len(codes_q) != 8:
            raise ModelError("the tone table holds 8 codes a path")
        return self.envelope(codes_i, codes_q, periodic=True)


def _codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ModelError("codes must be a list of integers")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ModelError(f"codes lie in 0 to {CODES - 1}")
    return codes


def as_chain(source):
    return source if isinstance(source, Chain) else Chain(source)


# FIGURES
def tone_figures(source, table=None):
    """Lines of the 4 MHz tone in its periodic steady state, over one coherent 250 ns window."""
    envelope = as_chain(source).tone(table)
    wanted = envelope.line(FBB)
    complex_current = envelope.current_i + 1j * envelope.current_q
    return {
        "pout_dbm": power_dbm(wanted),
        "irr_dbc": dbc(wanted, envelope.line(-FBB)),
        "lo_leakage_dbc": dbc(wanted, envelope.line(0.0)),
        "cim3_dbc": dbc(wanted, envelope.line(-3 * FBB)),
        "tone_ua": float(1e6 * abs(envelope.line(FBB, complex_current))),
    }


def tone_sequence(lead, table=None):
    """Codes for a clocked run from rest: the table's last code held from the start, then lead
    codes and one whole period of the table."""
    codes_i, codes_q = read_code_table(CODE_TABLE) if table is None else table
    order = [len(codes_i) - 1] + [index % len(codes_i) for index in range(lead + len(codes_i))]
    return [int(codes_i[index]) for index in order], [int(codes_q[index]) for index in order]


def tone_agreement(source, codes_i, codes_q, current_i, current_q, lead):
    """Output power of the tone over the sequence's last period, from the model's own baseband and
    from quad currents measured on the same grid, both taken through the model's conversion and
    driver. Only the baseband differs, so tone_error_db is the error of the codes, the hold and the
    fitted filters."""
    chain = as_chain(source)
    points = len(codes_i) * OVERSAMPLE
    current_i, current_q = np.asarray(current_i)[:points], np.asarray(current_q)[:points]
    if len(current_i) != points or len(current_q) != points:
        raise ModelError(f"the measured tone holds {len(current_i)} points where the codes need {points}")
    start = (1 + lead) * OVERSAMPLE
    powers = {}
    for name, envelope in (("model", chain.envelope(codes_i, codes_q)), ("transistor", chain.convert(current_i, current_q))):
        window = Envelope(envelope.step, envelope.driver_input[start:], envelope.output[start:],
                          envelope.current_i[start:], envelope.current_q[start:])
        powers[name] = power_dbm(window.line(FBB))
    return {"tone_model_dbm": powers["model"], "tone_transistor_dbm": powers["transistor"],
            "tone_error_db": powers["model"] - powers["transistor"]}


def cw_pout_dbm(source, code_i, code_q):
    """Output power of the carrier line for static codes."""
    chain = as_chain(source)
    current_i, current_q = chain.code_currents([code_i], [code_q])
    parameters = chain.parameters
    driver_input = parameters.conversion_i * current_i + parameters.conversion_q * current_q + parameters.feedthrough
    return power_dbm(chain.driver(driver_input)[0])


def imbalance(source, frequency=FBB):
    """Gain ratio and phase error of the Q path against the I path at a baseband frequency. Each
    path's gain is the slope of its code transfer, times its filter there, times its conversion
    into the carrier line, so the ratio is near +j for the upper sideband."""
    chain = as_chain(source)
    parameters = chain.parameters
    gains = []
    for currents, response, conversion in (
            (parameters.code_current_i, chain.filter_i, parameters.conversion_i),
            (parameters.code_current_q, chain.filter_q, parameters.conversion_q)):
        codes = np.flatnonzero(~np.isnan(currents))
        slope = np.polyfit(codes, currents[codes], 1)[0]
        gains.append(slope * response.response([frequency])[0] * conversion)
    ratio = gains[1] / gains[0]
    return float(abs(ratio)), float(np.degrees(np.angle(ratio)) - 90)


def irr_dbc(source):
    """Image rejection of the modulator from its I/Q gain and phase error at the tone, without the
    image that the code table's own quantisation leaves."""
    return irr_textbook_db(*imbalance(source))


def irr_textbook_db(gain_ratio, phase_error_deg):
    g = gain_ratio
    cosine = math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + g * g + 2 * g * cosine) / (1 + g * g - 2 * g * cosine))


def worst(values_by_corner, sense):
    """The corner and value nearest to failing a limit that the values must stay above ('min') or
    below ('max')."""
    if sense not in ("min", "max"):
        raise ModelError(f"a limit is 'min' or 'max', not {sense!r}")
    if not values_by_corner:
        raise ModelError("no corner has a value")
    values = {}
    for corner, value in values_by_corner.items():
        try:
            values[corner] = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{corner} has no value ({value!r})") from None
        if math.isnan(values[corner]):
            raise ModelError(f"{corner} has no value ({value!r})")
    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]
