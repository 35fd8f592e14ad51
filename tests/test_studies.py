import math

import numpy as np
import pytest

from humsig import design, model, studies
from conftest import REFERENCE


@pytest.fixture(scope="module")
def reference():
    return design.load(REFERENCE)


def test_target_curve():
    curve = studies.target_curve(84.0, 51.0)
    grid = np.arange(-1600, 1601) * 1e-3
    gain = np.interp(grid, curve.vout_v, curve.gain_db)
    assert gain[grid.tolist().index(0.0)] == 84.0
    assert np.interp(1.46, curve.vout_v, curve.gain_db) == pytest.approx(51.0)
    assert np.interp(-1.46, curve.vout_v, curve.gain_db) == pytest.approx(51.0)
    # 33 dB over 0.73 V, on to 1.5 V
    assert curve.gain_db[-1] == pytest.approx(51.0 - 33.0 / 0.73 * 0.04)


def test_dropped_units(reference):
    header, rows = studies.dropped_units(reference, dropped=(0, 16))
    print(rows)
    assert header[1] == "a1 = b1"
    assert [row[1] for row in rows] == [f"{33 / 68:.4f}", f"{33 / 52:.4f}"]
    # 16 units push x1 past the end of the measured curve at 1.5 V, into the soft limit
    assert float(rows[0][6]) < 1.5 < float(rows[1][6])
    assert float(rows[1][2]) < float(rows[0][2]) - 10


@pytest.mark.parametrize("dropped", [(-1,), (68,)])
def test_dropped_units_range(reference, dropped):
    with pytest.raises(model.ModelError, match="between 0 and 67"):
        studies.dropped_units(reference, dropped=dropped)


def test_edge_gain(reference):
    header, rows = studies.edge_gain(reference, edge_gains_db=(84.0, 35.0))
    print(rows)
    assert header[0] == "edge gain (dB)"
    assert float(rows[1][1]) < float(rows[0][1]) - 5


def test_table():
    text = studies.table(("a", "long name"), [("1", "2"), ("333", "4")])
    assert text.splitlines() == ["===  =========", "a    long name", "===  =========", "1    2", "333  4",
                                 "===  ========="]


def test_summary_picks_least_and_greatest_in_either_order():
    psd = [90.0, 80.0, 70.0, 75.0]
    peaks = [1.2, 1.5, 1.4, 1.1]
    mean, least, fit, hd3, peak = studies.summary([psd, psd, [-100.0] * 4, peaks], 2)
    assert mean.tolist() == [85.0, 72.5] and least.tolist() == [80.0, 70.0]
    assert fit.tolist() == [85.0, 72.5] and hd3.tolist() == [-100.0, -100.0]
    assert peak.tolist() == [1.5, 1.4]
