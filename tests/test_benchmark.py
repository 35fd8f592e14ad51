import numpy as np
import pytest

from humsig import benchmark, design, model
from humsig.residual import ResidualTable
from conftest import REFERENCE


@pytest.fixture(scope="module")
def reference():
    return design.load(REFERENCE)


def test_plain_loop_matches_the_batched_model(reference):
    caps, conditions = benchmark.every_nonideality(reference, 3)
    u = model.sine(reference, 4000, amplitude=np.array([0.7, 0.5, 0.2]), runs=3)
    batch = model.prepare(reference, caps, u, conditions)
    batched = model.run(batch).v
    plain = benchmark.plain_loop(batch)
    assert np.array_equal(batched, plain)
    # the case must switch decisions often enough to mean something
    assert np.mean(np.abs(np.diff(plain, axis=1))) > 0.5


def test_plain_loop_refuses_a_table(reference):
    caps, _ = benchmark.every_nonideality(reference, 1)
    table = ResidualTable((-1.0, 1.0), (-1.0, 1.0), np.zeros((2, 2)), 1.0)
    batch = model.prepare(reference, caps, np.zeros((1, 10)), model.Conditions(table=table))
    with pytest.raises(model.ModelError, match="not a residual table"):
        benchmark.plain_loop(batch)


def test_plain_loop_refuses_a_settling_curve(reference):
    # a curve left out of the plain loop would settle nothing there, and the two would part
    caps, conditions = benchmark.every_nonideality(reference, 1)
    curve = model.SettlingCurve((0.0, 1.46), (27e-9, 43e-9))
    first = model.Integrator(gain=conditions.first.gain, tau_s=curve, slew_v_per_s=2.9e6)
    batch = model.prepare(reference, caps, np.zeros((1, 10)), model.Conditions(first=first))
    with pytest.raises(model.ModelError, match="not a settling curve"):
        benchmark.plain_loop(batch)
