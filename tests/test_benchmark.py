import numpy as np
import pytest

from humsig import benchmark, design, model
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
    table = model.TransferTable((-1.0, 1.0), (-1.0, 1.0), np.zeros((2, 2)))
    batch = model.prepare(reference, caps, np.zeros((1, 10)), model.Conditions(table=table))
    with pytest.raises(model.ModelError, match="not a transfer table"):
        benchmark.plain_loop(batch)
