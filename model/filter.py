import warnings
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.signal import cont2discrete
from skrf.vectorFitting import VectorFitting

from .parameters import ModelError

# Pole counts tried in order, (real, complex pairs). The first that meets the tolerance is kept.
ORDERS = [(0, 0), (1, 0), (2, 0), (0, 1), (3, 0), (1, 1), (4, 0), (2, 1), (0, 2), (3, 1), (1, 2), (2, 2), (4, 2)]
FIT_TOLERANCE = 3e-3  # largest error over the band, against the DC gain of 1


@dataclass
class FittedFilter:
    poles: np.ndarray  # rad/s, conjugates included
    state_a: np.ndarray
    state_b: np.ndarray
    state_c: np.ndarray
    state_d: float
    fit_error: float

    @property
    def order(self):
        return len(self.state_b)

    @property
    def poles_hz(self):
        return self.poles / (2 * np.pi)

    def summary(self):
        poles = ", ".join(f"{pole / 1e6:.4g}" for pole in self.poles_hz[np.argsort(-self.poles.real)])
        return f"{self.order} poles (MHz: {poles or 'none'}), fit error {self.fit_error:.2g}"

    def scaled(self, factor):
        """The same filter with every pole moved by factor and the DC gain kept."""
        return FittedFilter(self.poles * factor, self.state_a * factor, self.state_b * factor, self.state_c,
                            self.state_d, self.fit_error)

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        if self.order == 0:
            return np.full(s.shape, self.state_d, dtype=complex)
        identity = np.eye(self.order)
        solved = np.array([np.linalg.solve(point * identity - self.state_a, self.state_b) for point in s])
        return solved @ self.state_c + self.state_d

    def held(self, inputs, hold, oversample, state=None):
        """Output on a grid of hold / oversample for inputs each held over one hold period, with
        the state at the start (the DC state of the first input when not given). Returns the
        output, shape (inputs, oversample), and the state at the end."""
        inputs = np.asarray(inputs, dtype=float)
        if self.order == 0:
            return np.repeat(self.state_d * inputs[:, None], oversample, axis=1), np.zeros(0)
        if state is None:
            state = -np.linalg.solve(self.state_a, self.state_b) * inputs[0]

        powers, forced = self._propagators(hold, oversample)
        edges = self._edges(inputs, powers[-1], forced[-1], state)
        inner = np.einsum("mij,nj->nmi", powers[:-1], edges[:-1]) + inputs[:, None, None] * forced[None, :-1, :]
        return inner @ self.state_c + self.state_d * inputs[:, None], edges[-1]

    def periodic_state(self, inputs, hold):
        """State at the start of a period of held inputs repeated for ever."""
        if self.order == 0:
            return np.zeros(0)
        powers, forced = self._propagators(hold, 1)
        end = self._edges(inputs, powers[-1], forced[-1], np.zeros(self.order))[-1]
        period = np.linalg.matrix_power(powers[-1], len(inputs))
        return np.linalg.solve(np.eye(self.order) - period, end)

    def _propagators(self, hold, oversample):
        """State transition and held-input response after 0 to oversample sub-steps of one hold."""
        a_step, b_step, _, _, _ = cont2discrete((self.state_a, self.state_b[:, None], self.state_c[None, :],
                                                 np.array([[self.state_d]])), hold / oversample, method="zoh")
        powers = [np.eye(self.order)]
        forced = [np.zeros(self.order)]
        for _ in range(oversample):
            powers.append(a_step @ powers[-1])
            forced.append(a_step @ forced[-1] + b_step[:, 0])
        return np.array(powers), np.array(forced)

    @staticmethod
    def _edges(inputs, a_hold, b_hold, state):
        edges = np.empty((len(inputs) + 1, len(state)))
        edges[0] = state
        for index, value in enumerate(inputs):
            edges[index + 1] = a_hold @ edges[index] + b_hold * value
        return edges


def _state_space(poles, residues, constant):
    """Real block-diagonal state space of a sum of pole-residue terms, one real pole or one
    conjugate pair a block."""
    blocks = []
    for pole, residue in zip(poles, residues):
        if abs(pole.imag) == 0:
            blocks.append((np.array([[pole.real]]), np.array([1.0]), np.array([residue.real])))
        else:
            a, b = pole.real, abs(pole.imag)
            c, d = residue.real, residue.imag * np.sign(pole.imag)
            blocks.append((np.array([[a, b], [-b, a]]), np.array([2.0, 0.0]), np.array([c, d])))
    order = sum(len(block[1]) for block in blocks)
    state_a = np.zeros((order, order))
    state_b = np.zeros(order)
    state_c = np.zeros(order)
    start = 0
    for block_a, block_b, block_c in blocks:
        end = start + len(block_b)
        state_a[start:end, start:end] = block_a
        state_b[start:end] = block_b
        state_c[start:end] = block_c
        start = end
    return state_a, state_b, state_c, float(np.real(constant))


def fit_filter(frequency, response, name="filter"):
    """Rational fit of a path's AC response, normalised to its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)

    # Normalise by a real number, so that the phase lag at the lowest point stays in and the
    # fitted DC gain is +1 even for a path that inverts.
    normalised = response / (abs(response[0]) * np.sign(response[0].real or 1.0))
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=normalised.reshape(-1, 1, 1), z0=50)

    best = None
    for real_poles, complex_pairs in ORDERS:
        if real_poles + complex_pairs == 0:
            candidate = FittedFilter(np.zeros(0, complex), np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1.0, 0.0)
        else:
            fitting = VectorFitting(network)
            # VectorFitting warns about pole counts and conditioning as it goes; the fit is judged
            # by its error below instead.
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                try:
                    fitting.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_pairs,
                                       init_pole_spacing="log", fit_constant=True, fit_proportional=False)
                except (np.linalg.LinAlgError, ValueError):
                    continue
            poles = np.asarray(fitting.poles)
            if np.any(poles.real >= 0):
                continue
            state_a, state_b, state_c, state_d = _state_space(poles, fitting.residues[0], fitting.constant_coeff[0])

            # Scale to a DC gain of exactly 1, because the DC transfer is carried by the code currents.
            dc_gain = state_d - state_c @ np.linalg.solve(state_a, state_b)
            every_pole = np.concatenate([poles, np.conj(poles[poles.imag != 0])])
            candidate = FittedFilter(every_pole, state_a, state_b, state_c / dc_gain, state_d / dc_gain, 0.0)
        candidate.fit_error = float(np.max(np.abs(candidate.response(frequency) - normalised)))
        if best is None or candidate.fit_error < best.fit_error:
            best = candidate
        if candidate.fit_error <= FIT_TOLERANCE:
            return candidate
    most = max(real_poles + 2 * complex_pairs for real_poles, complex_pairs in ORDERS)
    raise ModelError(f"{name}: no stable fit of up to {most} poles comes within "
                     f"{FIT_TOLERANCE:g} of the AC response (best {best.fit_error:.3g})")
