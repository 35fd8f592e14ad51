import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from humsig import capacitors, design, loop, model, spectrum
from humsig.capacitors import BOLTZMANN
from humsig.residual import ResidualTable
from conftest import REFERENCE

NAMES = ("cin_f", "c1f_f", "c2in_f", "c2f_f", "c2dac_f")


@pytest.fixture(scope="module")
def reference():
    return design.load(REFERENCE)


@pytest.fixture(scope="module")
def sized(reference):
    return capacitors.size(reference)


def clocks_of(reference):
    return reference.start_clocks + reference.record_clocks


def figures(reference, run):
    return spectrum.sndr(run.v[:, reference.start_clocks:], reference.input_hz, reference.fs_hz, reference.osr)


def scaled(caps, factor, runs=1):
    return SimpleNamespace(**{name: np.full(runs, getattr(caps, name) * factor) for name in NAMES})


@pytest.fixture(scope="module")
def ideal(reference, sized):
    return model.simulate(reference, sized, model.sine(reference, clocks_of(reference)))


# published figures of the reference design

def test_ideal_loop_against_the_reference(reference, ideal):
    # "Behavioral Simulation of a Second Order Discrete Time Delta-Sigma ADC Using CppSim",
    # section C: 102 dB, limited by a third harmonic at -102.3 dB below the tone
    result = figures(reference, ideal)[0]
    print(result)
    assert result.sndr_psd_db == pytest.approx(102.0, abs=0.5)
    assert result.hd3_dbc == pytest.approx(-102.3, abs=1.0)
    assert abs(result.sndr_psd_db - result.sndr_fit_db) < 1.0


def test_ideal_states(reference, ideal):
    x1 = np.abs(ideal.x1[0, reference.start_clocks:])
    x2 = np.abs(ideal.x2[0, reference.start_clocks:])
    print(x1.max(), x2.max(), np.mean(x1 > 0.71), np.mean(x1 > 1.1))
    assert x1.max() == pytest.approx(1.46, abs=0.02)
    assert x2.max() == pytest.approx(0.84, abs=0.02)
    assert np.mean(x1 > 0.71) == pytest.approx(0.37, abs=0.02)
    assert np.mean(x1 > 1.1) == pytest.approx(0.10, abs=0.01)


@pytest.fixture(scope="module")
def noisy(reference, sized):
    # eight seeds at the design's 300 K, and eight with every capacitor a hundred times smaller,
    # where kT/C swamps the loop's own in-band error
    runs = 8
    caps = SimpleNamespace(**{name: np.concatenate([np.full(runs, getattr(sized, name)),
                                                    np.full(runs, getattr(sized, name) / 100)]) for name in NAMES})
    conditions = model.Conditions(temp_k=reference.temp_k)
    run = model.simulate(reference, caps, model.sine(reference, clocks_of(reference), runs=2 * runs), conditions)
    return figures(reference, run)[:runs], figures(reference, run)[runs:]


def test_ktc_against_the_reference(noisy):
    # the ideal loop's 102 dB and kT/C's 100 dB together give 97.9 dB; CppSim read 98.4 dB
    design_caps, _ = noisy
    mean = np.mean([result.sndr_psd_db for result in design_caps])
    print(mean, [round(result.sndr_psd_db, 2) for result in design_caps])
    assert mean == pytest.approx(97.9, abs=0.6)


def test_ktc_hand_calculation(reference, sized, noisy):
    # in-band noise 4kT/(Cin OSR) with Cin / 100
    _, small = noisy
    expected = 4 * BOLTZMANN * reference.temp_k / (sized.cin_f / 100 * reference.osr)
    measured = np.mean([result.inband_noise_v2 for result in small])
    print(measured, expected)
    assert measured == pytest.approx(expected, rel=0.10)


def test_ota_noise_hand_calculation(reference, sized):
    # 1 mV rms a clock at the input is 1e-6 / 500 V2 in band, far above the loop's own error
    runs = 8
    conditions = model.Conditions(ota_noise_v=1e-3)
    run = model.simulate(reference, sized, model.sine(reference, clocks_of(reference), runs=runs), conditions)
    measured = np.mean([result.inband_noise_v2 for result in figures(reference, run)])
    print(measured)
    assert measured == pytest.approx(1e-6 / reference.osr, rel=0.10)


def test_noise_sigmas(sized):
    conditions = model.Conditions(temp_k=300.0, ota_noise_v=30e-6)
    first, second = model.noise_sigmas(sized, conditions, 1)
    kt = BOLTZMANN * 300.0
    assert first[0] == pytest.approx(math.sqrt(4 * kt / sized.cin_f + 30e-6 ** 2), rel=1e-12)
    # charge noise of C2in and C2dac onto C2f
    assert second[0] == pytest.approx(math.sqrt(4 * kt * (sized.c2in_f + sized.c2dac_f)) / sized.c2f_f, rel=1e-12)
    assert second[0] == pytest.approx(5.87e-4, rel=0.01)


# the residual table

A1 = 33 / 68
ENDS = (-1.46, -1.1, -0.73, 0.0, 0.73, 1.1, 1.46)
STEPS = tuple(A1 * difference for difference in (-1.71, -1.0, -0.29, 0.29, 1.0, 1.71))


def clipped_table(limit):
    # an ideal integrator clipped at the limit, measured over the ideal end on every cell within reach
    ends = np.array(ENDS)
    starts = ends[:, None] - np.array(STEPS)[None, :]
    residual = np.clip(np.broadcast_to(ends[:, None], starts.shape), -limit, limit) - ends[:, None]
    return ResidualTable(ENDS, STEPS, np.where(np.abs(starts) <= 1.46, residual, np.nan), 1.46)


def flat_table(value):
    return ResidualTable(ENDS, STEPS, np.full((len(ENDS), len(STEPS)), value), 1.46)


def test_ideal_integrator_through_the_table(reference, sized, ideal):
    # clipped at 1.5 V, just beyond the loop's reach, the table must read the ideal loop's figure;
    # clipped at 1.4 V, inside it, the clip must show
    u = model.sine(reference, clocks_of(reference), runs=2)
    run = model.simulate(reference, scaled(sized, 1.0, 2), u, model.Conditions(table=[clipped_table(1.5),
                                                                                       clipped_table(1.4)]))
    results = [result.sndr_psd_db for result in figures(reference, run)]
    print(results)
    assert results[0] == pytest.approx(figures(reference, ideal)[0].sndr_psd_db, abs=0.5)
    assert results[1] < 90


def test_table_adds_to_the_gain_curve(reference, sized):
    # one clock from x1 = 0 with u = 0.3 V and v = +1: the curve's own end plus the residual at the
    # ideal end a1 (0.3 - 1) and step a1 (0.3 - 1)
    curve = model.GainCurve.flat(60.0)
    integrator = model.Integrator(gain=curve, parasitic_ratio=0.1)
    a1 = sized.cin_f / sized.c1f_f
    step = a1 * (0.3 - 1.0)
    table = ResidualTable(ENDS, STEPS, np.outer(np.array(ENDS), np.array(STEPS)) * 1e-3, 1.46)
    run = model.simulate(reference, sized, np.full((1, 1), 0.3), model.Conditions(first=integrator, table=table))
    alone = model.Stage(integrator, a1, 1, 0.48 / reference.fs_hz).step(np.zeros(1), np.array([step]))[0]
    # the residual table is bilinear, and on one axis straight, so the product holds at any point
    assert run.x1[0, 0] == pytest.approx(alone + step * step * 1e-3, abs=1e-12)
    assert alone != pytest.approx(step, abs=1e-6)


def test_tables_of_a_batch_read_as_single_runs(reference, sized):
    # two tables in either order: each run must read as it does alone
    tables = [flat_table(2e-4), flat_table(-3e-4)]
    u = model.sine(reference, 3000, amplitude=0.5, frequency_hz=1000.0, runs=2)
    forward = model.simulate(reference, scaled(sized, 1.0, 2), u, model.Conditions(table=tables))
    backward = model.simulate(reference, scaled(sized, 1.0, 2), u, model.Conditions(table=tables[::-1]))
    for run, table in enumerate(tables):
        alone = model.simulate(reference, sized, u[:1], model.Conditions(table=table))
        assert np.array_equal(forward.x1[run], alone.x1[0])
        assert np.array_equal(backward.x1[1 - run], alone.x1[0])
    assert not np.array_equal(forward.x1[0], forward.x1[1])


def test_batch_reads_the_tables_by_their_own_rule():
    # inside, on the nodes and past every side, where the outermost cells are held, and a filled cell
    rng = np.random.default_rng(5)
    cells = rng.normal(0.0, 1e-3, (len(ENDS), len(STEPS)))
    cells[0, -1] = np.nan
    tables = [ResidualTable(ENDS, STEPS, cells, 1.46), ResidualTable(ENDS, STEPS, cells[::-1, ::-1], 1.46)]
    ends = np.concatenate([rng.uniform(-1.8, 1.8, 200), ENDS])
    steps = np.concatenate([rng.uniform(-1.2, 1.2, 200), STEPS + (0.0,)])
    for order in (tables, tables[::-1]):
        stack = model.Tables(order, 2)
        alone = [model.Tables(table, 1) for table in order]
        for end, step in zip(ends, steps):
            read = stack.residual(np.array([end, end]), np.array([step, step]))
            assert read == pytest.approx([order[0].residual(end, step), order[1].residual(end, step)], abs=1e-15)
            # a single run reads in plain floats and must give exactly the batch's value
            assert [table.residual(np.array([end]), np.array([step]))[0] for table in alone] == read.tolist()


def test_tables_of_a_batch_share_their_axes():
    other = ResidualTable(ENDS, tuple(step * 1.01 for step in STEPS), np.zeros((len(ENDS), len(STEPS))), 1.46)
    with pytest.raises(model.ModelError, match="share their ends and steps"):
        model.Tables([flat_table(0.0), other], 2)


def test_clocks_outside_the_table(reference, sized):
    # dropping 16 of the 68 C1f units drives the ideal end past the table's 1.46 V, the
    # reference's own units keep every clock inside
    caps = scaled(sized, 1.0, 2)
    caps.c1f_f = sized.c1f_f * np.array([1.0, 52 / 68])
    run = model.simulate(reference, caps, model.sine(reference, 20000, runs=2), model.Conditions(table=flat_table(0.0)))
    print(run.outside)
    assert run.outside[0] == 0
    assert run.outside[1] > 0


def test_no_table_counts_nothing(reference, sized):
    assert model.simulate(reference, sized, np.zeros((1, 10))).outside is None


def test_batch_reads_a_node_as_a_single_run():
    # a charge 1e-14 V past a grid node must land in the same segment for run 39 of 40 as alone
    curve = model.GainCurve((-1.5, -1.46, -0.73, 0.73, 1.46, 1.5), (58.7, 60.0, 84.0, 84.0, 60.0, 58.7))
    alone = model.Stage(model.Integrator(gain=curve, parasitic_ratio=0.128), 0.4852, 1, 480e-9)
    batch = model.Stage(model.Integrator(gain=[curve] * 40, parasitic_ratio=0.128), 0.4852, 40, 480e-9)
    node = alone.after[alone.points + 1300] - alone.before[alone.points + 1000]
    for past in np.linspace(1e-14, 4e-13, 40):
        single = alone.step(np.array([1.0]), np.array([node + past]))[0]
        assert batch.step(np.full(40, 1.0), np.full(40, node + past))[39] == single


# figures of one run for the bench

@pytest.fixture(scope="module")
def short(reference):
    # three periods of the tone after the start-up clocks
    return replace(reference, record_clocks=10000)


def test_loop_figures_of_one_run(short, sized):
    conditions = model.Conditions(temp_k=300.0, table=flat_table(0.0))
    figures_of = model.loop_figures(short, sized, conditions, seed=4)
    run = model.simulate(short, sized, model.sine(short, 12000), conditions, seeds=np.array([4]))
    expected = spectrum.sndr(run.v[0, 2000:], short.input_hz, short.fs_hz, short.osr)
    print(figures_of)
    assert figures_of.sndr_psd_db == expected.sndr_psd_db and figures_of.sndr_fit_db == expected.sndr_fit_db
    assert figures_of.hd3_dbc == expected.hd3_dbc and figures_of.dc == expected.dc
    # the peak over the kept clocks only
    assert figures_of.peak_x1_v == np.max(np.abs(run.x1[0, 2000:]))
    assert figures_of.outside == run.outside[0]


def test_loop_figures_take_the_seed(short, sized):
    conditions = model.Conditions(temp_k=300.0)
    default = model.loop_figures(short, sized, conditions)
    assert default == model.loop_figures(short, sized, conditions, seed=short.seed)
    assert default.sndr_psd_db != model.loop_figures(short, sized, conditions, seed=short.seed + 1).sndr_psd_db
    assert default.outside is None


@pytest.mark.parametrize("seed", [-1, 1.5, True, "1"])
def test_loop_figures_bad_seed(short, sized, seed):
    with pytest.raises(model.ModelError, match="seed"):
        model.loop_figures(short, sized, seed=seed)


def test_loop_figures_broken_periods(short, sized):
    with pytest.raises(model.ModelError, match="not a whole number"):
        model.loop_figures(replace(short, record_clocks=10001), sized)


def test_first_end_is_the_loops_own_clock(reference, sized):
    # one clock of the loop from 0 V with u = 0.3 V and v = +1, ideal and on a flat 60 dB curve
    a1 = sized.cin_f / sized.c1f_f
    assert model.first_end(reference, sized, model.Integrator())(0.2, 0.3, -1) == pytest.approx(0.2 + a1 * 1.3,
                                                                                                  abs=1e-15)
    integrator = model.Integrator(gain=model.GainCurve.flat(60.0), parasitic_ratio=0.1, tau_s=40e-9)
    run = model.simulate(reference, sized, np.full((1, 1), 0.3), model.Conditions(first=integrator))
    assert model.first_end(reference, sized, integrator)(0.0, 0.3, 1) == run.x1[0, 0]


def test_first_end_refusals(reference, sized):
    with pytest.raises(model.ModelError, match="must be an Integrator"):
        model.first_end(reference, sized, model.GainCurve.flat(60.0))
    with pytest.raises(model.ModelError, match="2 values for 1 runs"):
        model.first_end(reference, scaled(sized, 1.0, 2), model.Integrator())


# one point of each nonideality against a hand calculation

def stage(integrator, input_ratio=0.4852):
    return model.Stage(integrator, input_ratio, 1, 480e-9)


def test_finite_gain_pole_and_gain_error():
    # A = 1000, Cin/C1f = 0.4852, Cp/C1f = 0.1
    gain, ratio, parasitic = 1000.0, 0.4852, 0.1
    integrator = stage(model.Integrator(gain=model.GainCurve.flat(60.0), parasitic_ratio=parasitic), ratio)
    beta = (1 + (1 + parasitic) / gain) / (1 + (1 + ratio + parasitic) / gain)
    alpha = 1 / (1 + (1 + ratio + parasitic) / gain)
    assert integrator.step(np.array([0.5]), np.array([0.0]))[0] == pytest.approx(0.5 * beta, abs=1e-9)
    assert integrator.step(np.array([0.0]), np.array([0.2]))[0] == pytest.approx(0.2 * alpha, abs=1e-9)
    # the leak of 0.5 V is 0.24 mV a clock
    assert 0.5 - 0.5 * beta == pytest.approx(2.42e-4, rel=0.01)


def test_summing_error_hand_integral():
    # 80 dB to 0.5 V, falling 80 dB a volt to 40 dB at 1 V:
    # e(1 V) = 0.5e-4 + 1e-4 (10^2 - 1) / (4 ln 10)
    curve = model.GainCurve((-1.0, -0.5, 0.5, 1.0), (40.0, 80.0, 80.0, 40.0))
    grid = np.arange(-1000, 1001) * 1e-3
    error = curve.summing_error(grid)
    expected = 0.5e-4 + 1e-4 * 99 / (4 * math.log(10))
    assert error[-1] == pytest.approx(expected, rel=1e-3)
    assert error[0] == pytest.approx(-expected, rel=1e-3)


def test_soft_limit_starts_at_the_measured_edge():
    # flat 60 dB out to 1.5 V: a step that lands just inside follows the finite-gain formula,
    # one that lands past the edge is held back
    integrator = stage(model.Integrator(gain=model.GainCurve((-1.5, 1.5), (60.0, 60.0))), 0.4852)
    alpha = 1 / (1 + 1.4852 / 1000)
    beta = (1 + 1 / 1000) / (1 + 1.4852 / 1000)
    inside = integrator.step(np.array([1.2]), np.array([0.29]))[0]
    assert inside == pytest.approx(1.2 * beta + 0.29 * alpha, abs=1e-9)
    assert inside < 1.5
    past = integrator.step(np.array([1.2]), np.array([0.35]))[0]
    assert 1.5 < past < 1.2 * beta + 0.35 * alpha - 0.01
    far = integrator.step(np.array([1.2]), np.array([2.0]))[0]
    assert 1.5 < far < 1.56


def test_linear_settling():
    # tau 200 ns over 480 ns leaves exp(-2.4) of the step
    integrator = stage(model.Integrator(tau_s=200e-9))
    assert integrator.step(np.array([0.1]), np.array([0.4]))[0] == pytest.approx(0.1 + 0.4 * (1 - math.exp(-2.4)))


@pytest.mark.parametrize("slew, expected", [
    # still slewing at the end: 1 V/us for 480 ns
    (1e6, 0.48),
    # slewing ends at 0.8/4 - 0.04 = 0.16 us, then exp(-(0.48 - 0.16)/0.04) of SR tau remains
    (4e6, 0.8 - 4e6 * 40e-9 * math.exp(-8)),
    # SR tau above the step: linear
    (40e6, 0.8 * (1 - math.exp(-12))),
])
def test_slewing(slew, expected):
    integrator = stage(model.Integrator(tau_s=40e-9, slew_v_per_s=slew))
    assert integrator.step(np.array([0.0]), np.array([0.8]))[0] == pytest.approx(expected, rel=1e-9)
    assert integrator.step(np.array([0.0]), np.array([-0.8]))[0] == pytest.approx(-expected, rel=1e-9)


EDGE_SETTLING = model.SettlingCurve((0.0, 0.73, 1.46), (27e-9, 27e-9, 43e-9))


@pytest.mark.parametrize("start, step, tau", [
    # at mid-swing, and at and past the edge, from either side
    (0.0, 0.3, 27e-9),
    (0.63, 0.83, 43e-9),
    (-0.63, -0.83, 43e-9),
    (1.0, 0.6, 43e-9),
    # halfway up the rising part
    (-0.2, -0.895, 35e-9),
])
def test_settling_curve_at_the_settled_end(start, step, tau):
    integrator = stage(model.Integrator(tau_s=EDGE_SETTLING, slew_v_per_s=2.9e6))
    fixed = stage(model.Integrator(tau_s=tau, slew_v_per_s=2.9e6))
    assert integrator.step(np.array([start]), np.array([step]))[0] == pytest.approx(
        fixed.step(np.array([start]), np.array([step]))[0], rel=1e-12)


def test_settling_curve_hand_value():
    # 0.83 V into 1.46 V at 2.9 V/us with tau 43 ns slews for 0.83/2.9 us - 43 ns = 243.2 ns, then
    # 2.9 V/us x 43 ns = 124.7 mV decays over the remaining 236.8 ns: 124.7 mV x exp(-5.507) = 0.506 mV
    integrator = stage(model.Integrator(tau_s=EDGE_SETTLING, slew_v_per_s=2.9e6))
    error = 1.46 - integrator.step(np.array([0.63]), np.array([0.83]))[0]
    assert error == pytest.approx(0.506e-3, rel=2e-3)
    # the same slewing integrator settles 0.83 V to 0.1 % in 458.7 ns at 43 ns
    assert 0.83 / 2.9e6 - 43e-9 + 43e-9 * math.log(2.9e6 * 43e-9 / 0.83e-3) == pytest.approx(458.7e-9, abs=0.1e-9)


def test_settling_curve_with_a_gain_curve():
    # the time constant is read at the end that the gain curve settles to, not the ideal end
    curve = model.GainCurve((-1.5, 1.5), (30.0, 30.0))
    integrator = stage(model.Integrator(gain=curve, tau_s=model.SettlingCurve((0.0, 1.46), (20e-9, 200e-9))))
    settled = stage(model.Integrator(gain=curve)).step(np.array([0.0]), np.array([1.0]))[0]
    tau = 20e-9 + 180e-9 * settled / 1.46
    assert settled < 0.96
    assert integrator.step(np.array([0.0]), np.array([1.0]))[0] == pytest.approx(
        settled * (1 - math.exp(-480e-9 / tau)), rel=1e-12)


def test_settling_curve_in_a_batch():
    curve = model.SettlingCurve((0.0, 1.46), (20e-9, 90e-9))
    batch = model.Stage(model.Integrator(tau_s=curve, slew_v_per_s=5e6), 0.4852, 3, 480e-9)
    starts, steps = np.array([0.9, -0.1, 0.3]), np.array([0.5, -0.8, 0.1])
    together = batch.step(starts, steps)
    for run in range(3):
        alone = stage(model.Integrator(tau_s=curve, slew_v_per_s=5e6)).step(starts[run:run + 1], steps[run:run + 1])
        assert together[run] == alone[0]


@pytest.mark.parametrize("output, tau, message", [
    ((0.0, 1.46), (27e-9,), "one time constant each"),
    ((0.0,), (27e-9,), "at least two"),
    ((0.0, 0.73, 0.5), (27e-9, 30e-9, 43e-9), "rise strictly"),
    ((0.0, 1.46), (27e-9, float("nan")), "not a finite number"),
    ((-1e-3, 1.46), (27e-9, 43e-9), "within 0 V"),
    ((0.0, 4.001), (27e-9, 43e-9), "within 0 V"),
    # in ns rather than s, and just past either end of the range
    ((0.0, 1.46), (27.0, 43.0), "outside"),
    ((0.0, 1.46), (0.99e-12, 43e-9), "outside"),
    ((0.0, 1.46), (27e-9, 1.01e-5), "outside"),
])
def test_bad_settling_curve(output, tau, message):
    with pytest.raises(model.ModelError, match=message):
        model.SettlingCurve(output, tau)


def test_settling_curve_limits_themselves():
    # the limits are inclusive
    model.SettlingCurve((0.0, 4.0), (1e-12, 1e-5))


def test_incomplete_sampling(reference, sized):
    # 100 kohm with Cin: 0.3 V sampled from the bottom-plate level of the previous decision,
    # +1 V before the first clock
    remains = math.exp(-480e-9 / (100e3 * sized.cin_f))
    run = model.simulate(reference, sized, np.full((1, 3), 0.3), model.Conditions(switch_ohm=100e3))
    decisions = run.v[0]
    assert decisions[0] != decisions[1]
    x1, previous = 0.0, 1.0
    for clock in range(3):
        sampled = 0.3 + (previous - 0.3) * remains
        x1 += reference.a[0] * (sampled - decisions[clock])
        assert run.x1[0, clock] == pytest.approx(x1, rel=1e-9)
        previous = decisions[clock]


@pytest.mark.parametrize("memory_v", (240e-6, -240e-6))
def test_memory_of_the_previous_decision(reference, sized, memory_v):
    # x1 moves by the memory times the decision of the clock before, +1 before the first clock
    run = model.simulate(reference, sized, np.full((1, 4), 0.3), model.Conditions(memory_v=memory_v))
    decisions = run.v[0]
    x1, previous = 0.0, 1.0
    for clock in range(4):
        x1 += reference.a[0] * (0.3 - decisions[clock]) + memory_v * previous
        assert run.x1[0, clock] == pytest.approx(x1, rel=1e-9)
        previous = decisions[clock]


@pytest.mark.parametrize("memory_v", (math.nan, math.inf, "a"))
def test_a_garbled_memory_is_refused(reference, sized, memory_v):
    with pytest.raises((model.ModelError, ValueError)):
        model.simulate(reference, sized, np.full((1, 4), 0.3), model.Conditions(memory_v=memory_v))


def test_mismatch_follows_the_abcd_matrix(reference, sized):
    # Cin 1 % high and C2dac 2 % low: each ideal clock must follow the ABCD matrix of the realised coefficients
    caps = SimpleNamespace(cin_f=sized.cin_f * 1.01, c1f_f=sized.c1f_f, c2in_f=sized.c2in_f, c2f_f=sized.c2f_f,
                           c2dac_f=sized.c2dac_f * 0.98)
    u = model.sine(reference, 400, amplitude=0.5, frequency_hz=3000.0)
    run = model.simulate(reference, caps, u)
    a1 = reference.a[0] * 1.01
    realised = replace(reference, a=[a1, reference.a[1] * 0.98], b=[a1, 0.0, 0.0])
    matrix = loop.build(realised).abcd[:2]
    states = np.vstack([np.zeros((1, 2)), np.column_stack([run.x1[0], run.x2[0]])[:-1]])
    expected = (matrix @ np.column_stack([states, u[0], run.v[0]]).T).T
    assert np.allclose(np.column_stack([run.x1[0], run.x2[0]]), expected, atol=1e-12)


@pytest.mark.parametrize("level, previous, expected", [
    (0.011, -1.0, 1.0),
    (0.009, -1.0, -1.0),
    (-0.009, 1.0, 1.0),
    (-0.011, 1.0, -1.0),
    (0.0, 1.0, 1.0),
    (0.0, -1.0, -1.0),
])
def test_hysteresis(level, previous, expected):
    # 20 mV of hysteresis: the decision changes only past +/-10 mV
    assert model.decide(np.array([level]), np.array([previous]), 0.01)[0] == expected


def test_comparator_offset_moves_x2(reference, sized):
    # the loop holds x2 about the comparator's threshold, so 50 mV of offset moves its mean by 50 mV
    u = np.full((2, 20000), 0.1)
    conditions = model.Conditions(comparator=model.Comparator(offset_v=np.array([0.0, 0.05])))
    run = model.simulate(reference, sized, u, conditions)
    shift = run.x2[1, 2000:].mean() - run.x2[0, 2000:].mean()
    print(shift)
    assert shift == pytest.approx(0.05, abs=0.005)


def test_small_input_is_measured(reference, sized):
    # at -40 dBFS the shaped noise near fs/2 passes the tone, which must not stop the in-band figure
    u = model.sine(reference, clocks_of(reference), amplitude=0.01)
    result = figures(reference, model.simulate(reference, sized, u))[0]
    print(result)
    assert result.signal_dbfs == pytest.approx(-40.0, abs=0.01)
    assert 60 < result.sndr_psd_db < 90


def test_batch_equals_single_runs(reference, sized):
    # a run must read the same alone as in any batch
    caps = scaled(sized, 1.0, 3)
    caps.c1f_f = caps.c1f_f * np.array([1.0, 1.02, 0.97])
    u = model.sine(reference, 3000, amplitude=np.array([0.7, 0.3, 0.5]), frequency_hz=1000.0, runs=3)
    curves = [model.GainCurve((-1.5, 0.0, 1.5), (50.0, 84.0, 50.0)), model.GainCurve((-1.4, 1.6), (60.0, 70.0)),
              model.GainCurve.flat(70.0)]
    first = model.Integrator(gain=curves, parasitic_ratio=0.1, tau_s=np.array([30e-9, 60e-9, 90e-9]))
    conditions = model.Conditions(first=first, temp_k=np.array([300.0, 250.0, 400.0]),
                                  switch_ohm=np.array([1e3, 2e3, 5e3]))
    seeds = np.array([7, 8, 9])
    batch = model.simulate(reference, caps, u, conditions, seeds=seeds)
    for run in range(3):
        alone_caps = SimpleNamespace(**{name: getattr(caps, name)[run] for name in NAMES})
        alone_first = model.Integrator(gain=curves[run], parasitic_ratio=0.1, tau_s=first.tau_s[run])
        alone_conditions = model.Conditions(first=alone_first, temp_k=conditions.temp_k[run],
                                            switch_ohm=conditions.switch_ohm[run])
        alone = model.simulate(reference, alone_caps, u[run:run + 1], alone_conditions, seeds=seeds[run:run + 1])
        assert np.array_equal(alone.v[0], batch.v[run])
        assert np.array_equal(alone.x1[0], batch.x1[run])


def test_peaks_in_either_order():
    run = model.Run(np.zeros((2, 4)), np.array([[0.1, -0.9, 0.5, 0.2], [0.3, 0.2, -0.1, 0.8]]),
                    np.array([[0.4, 0.1, -0.2, 0.0], [-0.1, 0.6, 0.2, 0.3]]))
    first, second = run.peaks()
    assert first.tolist() == [0.9, 0.8] and second.tolist() == [0.4, 0.6]
    first, _ = run.peaks(start=2)
    assert first.tolist() == [0.5, 0.8]


# bad input

@pytest.mark.parametrize("vout, gain, message", [
    ((-1.0, 0.5, 0.2, 1.0), (60, 60, 60, 60), "rise strictly"),
    ((-1.0, 1.0), (60, float("nan")), "not a finite number"),
    ((0.1, 1.0), (60, 60), "0 V inside"),
    ((-1.0, 1.0), (60,), "one gain each"),
])
def test_bad_gain_curve(vout, gain, message):
    with pytest.raises(model.ModelError, match=message):
        model.GainCurve(vout, gain)


def test_negative_capacitance(reference, sized):
    caps = SimpleNamespace(**{name: getattr(sized, name) for name in NAMES})
    caps.c2f_f = -caps.c2f_f
    with pytest.raises(model.ModelError, match="c2f_f must be a positive"):
        model.simulate(reference, caps, np.zeros((1, 10)))


@pytest.mark.parametrize("u, conditions, message", [
    (np.zeros(10), model.Conditions(), "runs by clocks"),
    (np.full((1, 10), np.nan), model.Conditions(), "not a finite number"),
    (np.zeros((2, 10)), model.Conditions(temp_k=np.array([300.0, 300.0, 300.0])), "3 values for 2 runs"),
    (np.zeros((1, 10)), model.Conditions(first=model.Integrator(slew_v_per_s=1e7)), "slew rate needs"),
    (np.zeros((1, 10)), model.Conditions(first=model.Integrator(tau_s=0.0)), "above 0"),
    (np.zeros((1, 10)), model.Conditions(temp_k=-1.0), "temperature must be above 0"),
    (np.zeros((1, 10)), model.Conditions(table=[[0.0]]), "ResidualTable"),
    (np.zeros((1, 10)), model.Conditions(table=flat_table(0.0), first=model.Integrator(tau_s=40e-9)),
     "must then be left out"),
    (np.zeros((1, 10)), model.Conditions(table=flat_table(0.0), first=model.Integrator(
        tau_s=model.SettlingCurve((0.0, 1.46), (27e-9, 43e-9)))), "must then be left out"),
    (np.zeros((1, 10)), model.Conditions(table=[flat_table(0.0)] * 3), "3 residual tables for 1 runs"),
    (np.zeros((1, 10)), model.Conditions(first=model.Integrator(tau_s="fast")), "one number a run"),
    (np.zeros((1, 10)), model.Conditions(switch_ohm=0.0), "switch resistance must be above 0"),
])
def test_bad_input(reference, sized, u, conditions, message):
    with pytest.raises(model.ModelError, match=message):
        model.simulate(reference, sized, u, conditions)


def test_circuit_structure(reference, sized):
    with pytest.raises(model.ModelError, match="no resonator"):
        model.simulate(replace(reference, g=0.01), sized, np.zeros((1, 10)))
    with pytest.raises(model.ModelError, match="no resonator"):
        model.simulate(replace(reference, b=[0.4852, 0.3807, 0.0]), sized, np.zeros((1, 10)))
    with pytest.raises(model.ModelError, match="c2 only scales"):
        model.simulate(replace(reference, c=[0.3039, -1.4671]), sized, np.zeros((1, 10)))
