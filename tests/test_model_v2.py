from types import SimpleNamespace

import numpy as np
import pytest

from humsig import capacitors, design, model, spectrum, studies
from humsig.benches.sndr import table, walk
from conftest import REFERENCE

NAMES = ("cin_f", "c1f_f", "c2in_f", "c2f_f", "c2dac_f")
LIMIT_DB = 0.5

# 27 ns to 0.73 V, rising to 43 ns at 1.46 V; at 2.9 V/us a 0.83 V step into 1.46 V slews for
# 243 ns and settles to 0.1 % in 458.7 ns, so it would pass a 500 ns settling row
SETTLING = model.SettlingCurve((0.0, 0.73, 1.46), (27e-9, 27e-9, 43e-9))
SLEW_V_PER_S = 2.9e6

CASES = ("flat 60 dB", "51 dB edge", "slewing")


@pytest.fixture(scope="module")
def reference():
    return design.load(REFERENCE)


@pytest.fixture(scope="module")
def sized(reference):
    return capacitors.size(reference)


def integrators(sized):
    parasitic = studies.PARASITIC_F / sized.c1f_f
    curves = {"flat 60 dB": model.GainCurve.flat(60.0), "51 dB edge": studies.target_curve(84.0, 51.0),
              "slewing": model.GainCurve.flat(84.0)}
    direct = {name: model.Integrator(gain=curve, parasitic_ratio=parasitic) for name, curve in curves.items()}
    direct["slewing"] = model.Integrator(gain=curves["slewing"], parasitic_ratio=parasitic, tau_s=SETTLING,
                                         slew_v_per_s=SLEW_V_PER_S)
    return curves, direct, parasitic


def walked_table(reference, sized, true, curve_only):
    # the walk stepped on the true integrator stands for the measured clocks, one chopper state a parity
    a1 = sized.cin_f / sized.c1f_f
    plan = walk.plan(a1)
    true_end = model.first_end(reference, sized, true)
    measured = []
    x1 = 0.0
    for clock in plan:
        end = true_end(x1, clock.u_v, clock.v)
        measured.append(table.Measured(clock, x1, end, clock.index % 2))
        x1 = end
    return table.analyse(measured, plan, a1, model.first_end(reference, sized, curve_only))


def batch_of(sized, runs):
    return SimpleNamespace(**{name: np.full(runs, getattr(sized, name)) for name in NAMES})


def sndr(reference, run):
    return spectrum.sndr(run.v[:, reference.start_clocks:], reference.input_hz, reference.fs_hz, reference.osr)


@pytest.fixture(scope="module")
def v2(reference, sized):
    curves, direct, parasitic = integrators(sized)
    tables = {name: walked_table(reference, sized, direct[name], model.Integrator(gain=curves[name],
                                                                                  parasitic_ratio=parasitic))
              for name in CASES}
    clocks = reference.start_clocks + reference.record_clocks

    # no noise, so that the two readings of each case differ by the table alone
    finite = model.Conditions(first=model.Integrator(gain=[curves[name] for name in CASES[:2]],
                                                     parasitic_ratio=parasitic))
    direct_figures = sndr(reference, model.simulate(reference, batch_of(sized, 2), model.sine(reference, clocks, runs=2),
                                                    finite))
    direct_figures += sndr(reference, model.simulate(reference, sized, model.sine(reference, clocks),
                                                     model.Conditions(first=direct["slewing"])))
    tabled = model.Conditions(first=model.Integrator(gain=[curves[name] for name in CASES], parasitic_ratio=parasitic),
                              table=[tables[name].table for name in CASES],
                              memory_v=[tables[name].memory_v for name in CASES])
    run = model.simulate(reference, batch_of(sized, 3), model.sine(reference, clocks, runs=3), tabled)
    results = {name: (direct_figures[index], sndr(reference, run)[index], tables[name], int(run.outside[index]))
               for index, name in enumerate(CASES)}
    for name, (direct_result, tabled_result, _, outside) in results.items():
        print(f"{name}: {direct_result.sndr_psd_db:.2f} dB directly, {tabled_result.sndr_psd_db:.2f} dB through its "
              f"table, hd3 {direct_result.hd3_dbc:.1f} and {tabled_result.hd3_dbc:.1f} dBc, {outside} clocks outside")
    return results


def compare(v2, name):
    direct, tabled, _, outside = v2[name]
    # an ideal end a few hundred uV past the outermost end takes that end's cells, which is no error
    message = (f"{name}: {direct.sndr_psd_db:.2f} dB directly and {tabled.sndr_psd_db:.2f} dB through its residual "
               f"table (limit {LIMIT_DB} dB), {outside} clocks past its ends")
    assert abs(tabled.sndr_psd_db - direct.sndr_psd_db) <= LIMIT_DB, message


@pytest.mark.parametrize("name", CASES[:2])
def test_finite_gain_through_its_residual_table(v2, name):
    # the walk over the integrator's own curve leaves nothing for the table
    assert np.max(np.abs(v2[name][2].table.residual_v)) < 1e-12
    compare(v2, name)


@pytest.mark.parametrize("name", CASES[:2] + (pytest.param(CASES[2], marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason="the slewing integrator reads a memory of 0.035 uV and a chopper "
    "part of 0.0008 uV. The two visits of a cell start up to 1.4 mV apart after the open walk drifts, and its settling "
    "error follows the start")),))
def test_a_model_integrator_without_memory_reads_none(v2, name):
    analysis = v2[name][2]
    assert abs(analysis.memory_v) < 1e-12
    assert abs(analysis.chop_v) < 1e-12


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="findings V2 and V10 of the design review: the slewing integrator reads "
                                       "91.45 dB through its 30-cell residual table against 89.47 dB directly, 1.98 dB "
                                       "off. Straight lines between the steps of 0.49 V and 0.83 V miss the error's "
                                       "exponential rise with the step")
def test_slewing_integrator_through_its_residual_table(v2):
    compare(v2, "slewing")


def test_slewing_integrator_table_holds_its_edge_error(v2):
    # 0.83 V into 1.46 V leaves 0.506 mV (the hand value of the settling curve), a small step at mid-swing almost nothing
    residuals = v2["slewing"][2].table
    edge = residuals.residual(1.46, max(residuals.steps_v))
    middle = residuals.residual(0.0, min(abs(step) for step in residuals.steps_v))
    assert edge == pytest.approx(-0.506e-3, rel=0.05)
    assert abs(middle) < 1e-5
