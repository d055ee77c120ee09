import copy
from dataclasses import dataclass, replace

import numpy as np

from model.chain import Chain, tone_figures
from model.oqpsk import evm_pct, frame_envelope
from model.parameters import ModelError
from model.runs import TOP_WIDTH, TRIM_PAIR, TRIM_WORDS, CorePoint, code_currents, line_through

PATHS = ("i", "q")
UNITS = {0: 1, 1: 2, 3: 4, 7: 8}  # mirror width pins MW2..MW0 against array units
RESIDUAL_SIGMA_V = 0.25e-3 / 3  # comparator residual at the chop difference, 0.25 mV at 3 sigma


# SEARCH

def level(word):
    """Trim current of a 6-bit word in LSB: m + 1/2 on the P side for sign 0, on the N side for
    sign 1. There is no zero code."""
    if not 0 <= word < 64:
        raise ModelError(f"a trim word lies in 0 to 63, not {word}")
    return (word % 32 + 0.5) * (-1 if word >= 32 else 1)


def tested(word):
    """The level that a decision tests, in LSB. State A holds the word's level and state B the level
    one LSB below it (the sign flipped at magnitude 0), so the chop difference reads the integer
    between them."""
    if not 0 <= word < 64:
        raise ModelError(f"a trim word lies in 0 to 63, not {word}")
    return (word % 32) * (-1 if word >= 32 else 1)


def search(offset, lsb, residual=0.0):
    """The start-up SAR on one path. offset is the path's differential current (P minus N) at the
    mean of codes 7 and 8 without trim, residual the comparator's error referred to the same
    current. The comparator gives 1 while the path is short of current on the P side at the tested
    level. The first decision, at word 0, sets the sign, and each magnitude bit from 4 down to 0 is
    kept when the decision equals 1 for sign 0 or 0 for sign 1. The kept word's level then lies
    within half an LSB of the offset."""
    def short(word):
        return offset + tested(word) * lsb + residual < 0

    sign = 0 if short(0) else 1
    magnitude = 0
    for bit in range(4, -1, -1):
        trial = magnitude | 1 << bit
        if short(32 * sign + trial) == (sign == 0):
            magnitude = trial
    return 32 * sign + magnitude


def comparator_residual(seed, path):
    """The comparator's residual offset at the chop difference (V) for one sample and path."""
    if seed is None or int(seed) < 0:
        raise ModelError(f"the comparator residual needs a sample's seed, not {seed!r}")
    generator = np.random.default_rng([int(seed), PATHS.index(path)])
    return float(generator.normal(0.0, RESIDUAL_SIGMA_V))


# TRIM DAC AND LOAD FROM THE CORE RUN

@dataclass
class TrimDac:
    lsb: float  # A at the quads a trim LSB, top width
    code0_step: float  # LSB between the two code-0 words
    base: float  # A that word 0 adds at the quads against no trim


def trim_dac(readings, path):
    """The trim DAC's transfer into one path's quads at the 7/8 pattern, read at words 0, 31 and 63.
    The magnitude bits are the same sources for either sign, so word 32 lies 31 LSB above word 63,
    and the midpoint of the two code-0 words is the path without trim current."""
    currents = {}
    for word in (0, *TRIM_WORDS):
        point = CorePoint(*TRIM_PAIR, word, word)
        if point not in readings:
            raise ModelError(f"the core run holds no reading at trim word {word}")
        currents[word] = readings[point][f"current_{path}"]
    lsb = (currents[31] - currents[0]) / 31
    if not (lsb > 0 and currents[63] < currents[0] - 16 * lsb):
        raise ModelError(f"the {path.upper()} trim DAC moves the quad current by {1e6 * (currents[31] - currents[0]):.4g} "
                         f"and {1e6 * (currents[63] - currents[0]):.4g} uA at words 31 and 63, against its sign convention")
    step = currents[0] - (currents[63] + 31 * lsb)
    return TrimDac(lsb, step / lsb, step / 2)


def point_reading(readings, width, name):
    point = CorePoint(*TRIM_PAIR, width=width)
    if point not in readings:
        raise ModelError(f"the core run holds no reading at width {width}")
    return readings[point][name]


def load_ohm(readings):
    """The mixer's DC load a side at the top setting: the drop across both loads over the four quad
    currents."""
    load = point_reading(readings, TOP_WIDTH, "drop") / point_reading(readings, TOP_WIDTH, "common")
    if not 10 < load < 10e3:
        raise ModelError(f"the mixer's load reads {load:.4g} ohm")
    return load


# FIGURES

class Trim:
    """Each path's offset and trim at every mirror width from one core run. full: the nominal run,
    whose top width holds all 16 codes, which are kept as measured. A sample's top width is the line
    through its four codes. Each other width is read at codes 7 and 8 only: its transfer is the top
    width's, scaled by the ratio of the 7 to 8 steps and moved onto the width's own 7/8 average."""

    def __init__(self, readings, full):
        self.readings = readings
        self.dacs = {path: trim_dac(readings, path) for path in PATHS}
        self.load = load_ohm(readings)
        self.currents, self.ratios, self.offsets = {}, {}, {}
        self.widths = sorted({point.width for point in readings if (point.code_i, point.code_q) == TRIM_PAIR})
        top = dict(zip(PATHS, code_currents(readings, TOP_WIDTH)))
        for path in PATHS:
            base = self.dacs[path].base
            untrimmed = top[path] - base
            if not full:
                untrimmed = line_through(untrimmed, path)
            centre = self.centre(top[path], path) - base
            for width in self.widths:
                measured = code_currents(readings, width)[PATHS.index(path)]
                ratio = (measured[TRIM_PAIR[1]] - measured[TRIM_PAIR[0]]) / (top[path][TRIM_PAIR[1]] - top[path][TRIM_PAIR[0]])
                # word 0 adds its current through the mirror of this width
                width_centre = self.centre(measured, path) - base * ratio
                self.currents[width, path] = width_centre + ratio * (untrimmed - centre)
                self.ratios[width, path] = ratio
                self.offsets[width, path] = width_centre

    @staticmethod
    def centre(currents, path):
        """A path's current at the 7/8 pattern, the average of codes 7 and 8."""
        pair = currents[list(TRIM_PAIR)]
        if np.any(np.isnan(pair)):
            raise ModelError(f"the core run holds no {path.upper()} current at codes {TRIM_PAIR}")
        return float(np.mean(pair))

    def words(self, seed):
        """The search's result on each path. The nominal run has no mismatch and takes a comparator
        without residual, a sample draws its residual from its seed."""
        words, residuals = {}, {}
        for path in PATHS:
            residuals[path] = 0.0 if seed is None else comparator_residual(seed, path)
            words[path] = search(self.offsets[TOP_WIDTH, path], self.dacs[path].lsb, residuals[path] / (2 * self.load))
        return words, residuals

    def parameters(self, parameters, responses, width, words=None):
        """The top width's block parameters moved to another width, without trim or with the given
        words."""
        currents = {}
        for path in PATHS:
            shift = 0.0 if words is None else level(words[path]) * self.dacs[path].lsb * self.ratios[width, path]
            currents[path] = self.currents[width, path] + shift
        # The mixer's own feedthrough is taken to scale with the quads' DC current.
        scale = point_reading(self.readings, width, "common") / point_reading(self.readings, TOP_WIDTH, "common")
        frequency, filter_i, filter_q = responses[width]
        return replace(parameters, code_current_i=currents["i"], code_current_q=currents["q"],
                       feedthrough=parameters.feedthrough * scale, filter_frequency=frequency,
                       filter_i=filter_i, filter_q=filter_q)


def with_parameters(chain, parameters):
    """A copy of a fitted chain with other codes or feedthrough, so the filters are not refitted."""
    other = copy.copy(chain)
    other.parameters = parameters
    return other


def trim_figures(trim, chain, responses, seed):
    """LO leakage without and after trim at every width, the search's words and EVM without and
    after trim at the top width. chain is the top width's chain without trim, whose parameters the
    other widths start from."""
    words, residuals = trim.words(seed)
    figures = {}
    for path in PATHS:
        dac = trim.dacs[path]
        figures[f"trim_code_{path}"] = words[path]
        figures[f"trim_lsb_{path}_ua"] = 1e6 * dac.lsb
        figures[f"trim_code0_step_{path}_lsb"] = dac.code0_step
        figures[f"trim_offset_{path}_lsb"] = trim.offsets[TOP_WIDTH, path] / dac.lsb
        figures[f"trim_left_{path}_lsb"] = trim.offsets[TOP_WIDTH, path] / dac.lsb + level(words[path])
        figures[f"trim_residual_{path}_mv"] = 1e3 * residuals[path]
    figures["trim_load_ohm"] = trim.load

    top = chain.parameters
    for width in trim.widths:
        units = UNITS[width]
        untrimmed = chain if width == TOP_WIDTH else Chain(trim.parameters(top, responses, width))
        trimmed = with_parameters(untrimmed, trim.parameters(top, responses, width, words))
        figures[f"lo_leakage_w{units}_dbc"] = tone_figures(untrimmed)["lo_leakage_dbc"]
        figures[f"lo_leakage_trimmed_w{units}_dbc"] = tone_figures(trimmed)["lo_leakage_dbc"]
        if width == TOP_WIDTH:
            # The filters have a DC gain of 1 and start from the DC state of the first code, so the
            # trim moves the frame's filtered currents by exactly its own current.
            envelope = frame_envelope(untrimmed)
            shift = [trimmed.parameters.code_current_i[0] - top.code_current_i[0],
                     trimmed.parameters.code_current_q[0] - top.code_current_q[0]]
            shifted = trimmed.convert(envelope.current_i + shift[0], envelope.current_q + shift[1])
            figures["evm_untrimmed_pct"] = evm_pct(untrimmed, envelope)["evm_pct"]
            figures["evm_trimmed_pct"] = evm_pct(trimmed, shifted)["evm_pct"]
    figures["lo_leakage_trimmed_dbc"] = figures[f"lo_leakage_trimmed_w{UNITS[TOP_WIDTH]}_dbc"]
    return figures
