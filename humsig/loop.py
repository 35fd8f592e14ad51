from dataclasses import dataclass

import numpy as np

# the realised NTF must keep the peak gain it was synthesised for
PEAK_TOLERANCE = 0.005
PEAK_POINTS = 1 << 16


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    a: tuple
    b: tuple
    c: tuple
    g: float
    second_delaying: bool
    abcd: np.ndarray

    @property
    def state_matrix(self):
        return self.abcd[:2, :2]

    @property
    def input_column(self):
        return self.abcd[:2, 2]

    @property
    def feedback_column(self):
        return self.abcd[:2, 3]

    @property
    def output_row(self):
        return self.abcd[2, :2]

    def _denominators(self):
        # closed-loop polynomials from det(zI - A + B C) and det(zI - A)
        a = self.state_matrix
        c = self.output_row
        open_loop = np.poly(a)
        feedback = np.poly(a - np.outer(self.feedback_column, c)) + (self.abcd[2, 3] - 1) * open_loop
        forward = np.poly(a - np.outer(self.input_column, c)) + (self.abcd[2, 2] - 1) * open_loop
        return open_loop, open_loop - feedback, forward

    def ntf(self):
        """NTF as (numerator, denominator) polynomials in z, highest power first."""
        open_loop, closed, _ = self._denominators()
        return open_loop, closed

    def stf(self):
        _, closed, forward = self._denominators()
        return forward, closed

    def poles(self):
        return np.roots(self.ntf()[1])

    def zeros(self):
        return np.roots(self.ntf()[0])

    def ntf_peak(self):
        numerator, denominator = self.ntf()
        z = np.exp(1j * np.linspace(0, np.pi, PEAK_POINTS + 1))
        return float(np.max(np.abs(np.polyval(numerator, z) / np.polyval(denominator, z))))

    def stf_gain(self, frequency, fs):
        numerator, denominator = self.stf()
        z = np.exp(2j * np.pi * frequency / fs)
        return complex(np.polyval(numerator, z) / np.polyval(denominator, z))


def build(design, second_delaying=False):
    """ABCD matrix of the second-order CRFB loop, states x1 and x2, inputs u and v."""
    a1, a2 = design.a
    b1, b2, b3 = design.b
    c1, c2 = design.c
    g = design.g

    # x1[n+1] = x1[n] - g x2[n] + b1 u - a1 v
    first = np.array([1.0, -g, b1, -a1])
    if second_delaying:
        # x2[n+1] = x2[n] + c1 x1[n] + b2 u - a2 v
        second = np.array([c1, 1.0, b2, -a2])
    else:
        # x2[n+1] = x2[n] + c1 x1[n+1] + b2 u - a2 v
        second = np.array([0.0, 1.0, b2, -a2]) + c1 * first
    output = np.array([0.0, c2, b3, 0.0])
    return Loop(tuple(design.a), tuple(design.b), tuple(design.c), g, second_delaying,
                np.vstack([first, second, output]))


def check(loop, h_inf):
    peak = loop.ntf_peak()
    if abs(peak - h_inf) > PEAK_TOLERANCE:
        timing = "both integrators delaying" if loop.second_delaying else "the second integrator delay-free"
        raise LoopError(
            f"NTF peak gain {peak:.4f} with {timing}, but the design asks for {h_inf} +/- {PEAK_TOLERANCE}"
        )
    return peak
