from dataclasses import replace

import numpy as np
import pytest

from humsig import design, loop
from conftest import REFERENCE


@pytest.fixture(scope="module")
def reference():
    return design.load(REFERENCE)


@pytest.fixture(scope="module")
def realised(reference):
    return loop.build(reference)


def test_ntf_peak(realised, reference):
    assert realised.ntf_peak() == pytest.approx(1.500, abs=0.005)
    assert loop.check(realised, reference.h_inf) == pytest.approx(1.500, abs=0.005)


def test_poles_and_zeros(realised):
    poles = sorted(realised.poles(), key=lambda pole: pole.imag)
    assert poles[0] == pytest.approx(0.6126 - 0.2574j, abs=2e-4)
    assert poles[1] == pytest.approx(0.6126 + 0.2574j, abs=2e-4)
    assert np.allclose(realised.zeros(), [1.0, 1.0], atol=1e-6)


def test_hand_calculation_of_the_denominator(reference, realised):
    # (z - 1)^2 + c2 (c1 a1 z + a2 (z - 1)) with the second integrator delay-free
    (a1, a2), (c1, c2) = reference.a, reference.c
    expected = [1.0, c2 * (c1 * a1 + a2) - 2, 1 - c2 * a2]
    assert np.allclose(realised.ntf()[1], expected, atol=1e-12)
    # peak at z = -1: 4 over the denominator there
    assert realised.ntf_peak() == pytest.approx(4 / np.polyval(expected, -1.0), rel=1e-6)


def test_both_delaying_is_refused(reference):
    both = loop.build(reference, second_delaying=True)
    assert both.ntf_peak() == pytest.approx(1.70, abs=0.01)
    with pytest.raises(loop.LoopError, match="both integrators delaying"):
        loop.check(both, reference.h_inf)


@pytest.mark.parametrize("h_inf, accepted", [
    (1.5049, True),
    (1.5051, False),
    (1.4951, True),
    (1.4949, False),
])
def test_peak_tolerance_either_side(realised, h_inf, accepted):
    # the realised peak is 1.50002
    if accepted:
        loop.check(realised, h_inf)
    else:
        with pytest.raises(loop.LoopError, match="NTF peak gain"):
            loop.check(realised, h_inf)


def test_state_equations(reference, realised):
    (a1, a2), (b1, _, _), (c1, c2) = reference.a, reference.b, reference.c
    x1, x2, u, v = 0.3, -0.2, 0.5, -1.0
    first = x1 + b1 * u - a1 * v
    second = x2 + c1 * first - a2 * v
    assert realised.abcd[:2] @ np.array([x1, x2, u, v]) == pytest.approx([first, second])
    assert realised.abcd[2] @ np.array([x1, x2, u, v]) == pytest.approx(c2 * x2)


def test_stf_in_band(realised):
    # b1 = a1, so the STF is close to one across the band
    assert abs(realised.stf_gain(300.0, 1e6)) == pytest.approx(1.0, abs=1e-3)
    assert abs(realised.stf_gain(1000.0, 1e6)) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("dropped, peak", [(8, 1.5174), (10, 1.5245), (16, 1.5565)])
def test_dropped_c1f_units_move_the_ntf(reference, dropped, peak):
    # Cin is shared, so a1 and b1 rise together to 33/(68 - dropped), and a1 enters the denominator
    a1 = 33 / (68 - dropped)
    realised = loop.build(replace(reference, a=[a1, reference.a[1]], b=[a1, 0.0, 0.0]))
    assert realised.ntf_peak() == pytest.approx(peak, abs=1e-4)
    with pytest.raises(loop.LoopError):
        loop.check(realised, reference.h_inf)
