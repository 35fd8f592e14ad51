import bisect
import math
from dataclasses import dataclass, field

import numpy as np

from . import spectrum
from .capacitors import BOLTZMANN
from .residual import ResidualTable, segment

# kT/C of a fully differential integrator, sampled on both phases and both sides
KTC_FACTOR = 4

# beyond the measured range the gain falls a decade every 10 mV, by 300 dB at most
SOFT_LIMIT_DB_PER_V = 2000.0
SOFT_LIMIT_MOST_DB = 300.0
GRID_STEP_V = 1e-3
GRID_MARGIN_V = 0.25
# past this summing-node error the output is held to a linear slope, to keep the grid finite
SUMMING_ERROR_CAP_V = 1.0
# a gain curve outside these is taken for a unit slip (V/V for dB, mV for V)
GAIN_RANGE_DB = (-40.0, 160.0)
OUTPUT_REACH_V = 4.0
# a settling time constant outside these is taken for a unit slip (ns for s)
TAU_RANGE_S = (1e-12, 1e-5)


class ModelError(ValueError):
    pass


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{what} holds a value that is not a finite number")
    return array


@dataclass(frozen=True)
class GainCurve:
    """Incremental OTA gain against differential output voltage."""
    vout_v: tuple
    gain_db: tuple

    def __post_init__(self):
        vout = _finite(self.vout_v, "gain curve vout_v")
        gain = _finite(self.gain_db, "gain curve gain_db")
        if vout.ndim != 1 or vout.shape != gain.shape or len(vout) < 2:
            raise ModelError("a gain curve needs at least two points with one gain each")
        if np.any(np.diff(vout) <= 0):
            raise ModelError("gain curve output voltages must rise strictly")
        if not vout[0] < 0 < vout[-1]:
            raise ModelError(f"gain curve spans {vout[0]:g} V to {vout[-1]:g} V, which must hold 0 V inside")
        if max(-vout[0], vout[-1]) > OUTPUT_REACH_V:
            raise ModelError(f"gain curve reaches {max(-vout[0], vout[-1]):g} V, past the {OUTPUT_REACH_V:g} V "
                             "that a differential output can swing")
        if gain.min() < GAIN_RANGE_DB[0] or gain.max() > GAIN_RANGE_DB[1]:
            raise ModelError(f"gain curve holds {gain.min():g} dB to {gain.max():g} dB, outside "
                             f"{GAIN_RANGE_DB[0]:g} dB to {GAIN_RANGE_DB[1]:g} dB")
        object.__setattr__(self, "vout_v", tuple(vout))
        object.__setattr__(self, "gain_db", tuple(gain))

    @classmethod
    def flat(cls, gain_db, span_v=OUTPUT_REACH_V):
        return cls((-span_v, span_v), (gain_db, gain_db))

    @property
    def reach_v(self):
        return max(-self.vout_v[0], self.vout_v[-1])

    def summing_error(self, grid):
        """Input-referred error e(V), the integral of 1/A from 0 to V, on a grid that holds 0 V."""
        low, high = self.vout_v[0], self.vout_v[-1]
        gain_db = np.interp(grid, self.vout_v, self.gain_db)
        beyond = np.maximum(grid - high, 0) + np.maximum(low - grid, 0)
        inverse = 10 ** (-(gain_db - np.minimum(SOFT_LIMIT_DB_PER_V * beyond, SOFT_LIMIT_MOST_DB)) / 20)

        zero = int(np.argmin(np.abs(grid)))
        error = _integrate_from(grid, inverse, zero)
        over = np.abs(error) > SUMMING_ERROR_CAP_V
        if np.any(over):
            right = np.flatnonzero(over & (grid > 0))
            left = np.flatnonzero(over & (grid < 0))
            if len(right):
                inverse[right[0]:] = inverse[right[0]]
            if len(left):
                inverse[:left[-1] + 1] = inverse[left[-1]]
            error = _integrate_from(grid, inverse, zero)
        return error


def _integrate_from(grid, slope, zero):
    # outward from 0 V on each side, so that the steep soft-limit region never swamps the middle
    steps = np.diff(grid) * (slope[1:] + slope[:-1]) / 2
    right = np.cumsum(steps[zero:])
    left = -np.cumsum(steps[:zero][::-1])[::-1]
    return np.concatenate([left, [0.0], right])


@dataclass(frozen=True)
class SettlingCurve:
    """Settling time constant against the size of the output that a clock settles to."""
    output_v: tuple
    tau_s: tuple

    def __post_init__(self):
        output = _finite(self.output_v, "settling curve output_v")
        tau = _finite(self.tau_s, "settling curve tau_s")
        if output.ndim != 1 or output.shape != tau.shape or len(output) < 2:
            raise ModelError("a settling curve needs at least two outputs with one time constant each")
        if np.any(np.diff(output) <= 0):
            raise ModelError("settling curve outputs must rise strictly")
        if output[0] < 0 or output[-1] > OUTPUT_REACH_V:
            raise ModelError(f"settling curve spans {output[0]:g} V to {output[-1]:g} V, which must lie within "
                             f"0 V to {OUTPUT_REACH_V:g} V (it is read at the output's size)")
        if tau.min() < TAU_RANGE_S[0] or tau.max() > TAU_RANGE_S[1]:
            raise ModelError(f"settling curve holds {tau.min():g} s to {tau.max():g} s, outside "
                             f"{TAU_RANGE_S[0]:g} s to {TAU_RANGE_S[1]:g} s")
        object.__setattr__(self, "output_v", tuple(output))
        object.__setattr__(self, "tau_s", tuple(tau))

    def at(self, output):
        """Straight lines between the points, the end values held beyond them."""
        return np.interp(np.abs(output), self.output_v, self.tau_s)


@dataclass(frozen=True)
class Integrator:
    gain: object = None
    parasitic_ratio: float = 0.0
    tau_s: object = None
    slew_v_per_s: object = None


@dataclass(frozen=True)
class Comparator:
    offset_v: object = 0.0
    hysteresis_v: object = 0.0


@dataclass(frozen=True)
class Conditions:
    """Nonidealities of one batch. Each number may be a scalar or one value a run."""
    first: Integrator = field(default_factory=Integrator)
    second: Integrator = field(default_factory=Integrator)
    comparator: Comparator = field(default_factory=Comparator)
    temp_k: object = None
    ota_noise_v: object = 0.0
    switch_ohm: object = None
    table: object = None
    # x1 moves by this much times the previous clock's decision, as the sndr walk measures it
    memory_v: object = 0.0


@dataclass(frozen=True)
class Run:
    v: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    # clocks of each run whose ideal end fell outside the residual table's ends
    outside: np.ndarray = None

    def peaks(self, start=0):
        return np.max(np.abs(self.x1[:, start:]), axis=1), np.max(np.abs(self.x2[:, start:]), axis=1)


class Stage:
    """One integrator in a batch: finite gain through a shared grid, then incomplete settling."""

    def __init__(self, integrator, input_ratio, runs, phase_s):
        self.runs = runs
        self.ideal_gain = integrator.gain is None
        if not self.ideal_gain:
            curves = integrator.gain if isinstance(integrator.gain, (list, tuple)) else [integrator.gain] * runs
            if len(curves) != runs:
                raise ModelError(f"{len(curves)} gain curves for {runs} runs")
            for curve in curves:
                if not isinstance(curve, GainCurve):
                    raise ModelError("a gain curve must be a GainCurve")
            parasitic = _per_run(integrator.parasitic_ratio, runs, "parasitic ratio", low=0.0)
            input_ratio = _per_run(input_ratio, runs, "input capacitance ratio", low=0.0)
            reach = max(curve.reach_v for curve in curves) + GRID_MARGIN_V
            self.points = int(math.ceil(reach / GRID_STEP_V))
            self.grid = np.arange(-self.points, self.points + 1) * GRID_STEP_V
            self.size = len(self.grid)
            error = np.vstack([curve.summing_error(self.grid) for curve in curves])
            # charge at the summing node before and after the input capacitors join it
            self.before = self.grid + (1 + parasitic)[:, None] * error
            after = self.grid + (1 + input_ratio + parasitic)[:, None] * error
            # one sorted array for every run, each row lifted clear of the one below, finds the
            # segment; the unlifted row then gives the value, so a run reads the same in any batch
            span = np.max(after) - np.min(after) + 1.0
            self.offsets = np.arange(runs) * span
            self.lifted = (after + self.offsets[:, None]).ravel()
            self.after = after.ravel()
            self.after_slope = np.append(np.diff(self.after), 1.0)
            self.before = self.before.ravel()
            self.before_slope = np.append(np.diff(self.before), 1.0)
            self.base = np.arange(runs) * self.size
            self.top = self.base + self.size - 2

        self.settles = integrator.tau_s is not None
        self.linear = None
        self.tau_curve = None
        self.slew = None
        if integrator.tau_s is not None:
            self.phase_s = phase_s
            if isinstance(integrator.tau_s, SettlingCurve):
                self.tau_curve = integrator.tau_s
            else:
                self.tau = _per_run(integrator.tau_s, runs, "settling time constant", low=0.0, strict=True)
                self.linear = np.exp(-phase_s / self.tau)
            if integrator.slew_v_per_s is not None:
                self.slew = _per_run(integrator.slew_v_per_s, runs, "slew rate", low=0.0, strict=True)
        elif integrator.slew_v_per_s is not None:
            raise ModelError("a slew rate needs a settling time constant beside it")

    def step(self, x, charge):
        if self.ideal_gain:
            settled = x + charge
        else:
            # positions count from 0 V, so that a run reads the same on a wider grid
            scaled = x * (1 / GRID_STEP_V)
            index = np.minimum(np.floor(scaled).astype(np.int64) + self.points, self.size - 2)
            flat = self.base + index
            query = self.before.take(flat) + (scaled - (index - self.points)) * self.before_slope.take(flat) + charge

            found = np.searchsorted(self.lifted, query + self.offsets) - 1
            found = np.minimum(np.maximum(found, self.base), self.top)
            # the lift rounds the query, so settle the segment on the unlifted row; one run is not lifted
            if self.runs > 1:
                found -= (query < self.after.take(found)) & (found > self.base)
                found += (query >= self.after.take(found + 1)) & (found < self.top)
            fraction = (query - self.after.take(found)) / self.after_slope.take(found)
            fraction = np.minimum(np.maximum(fraction, 0.0), 1.0)
            settled = (found - self.base - self.points + fraction) * GRID_STEP_V
        if not self.settles:
            return settled
        if self.tau_curve is None:
            return x + settle(settled - x, self.linear, self.tau, self.phase_s, self.slew)
        tau = self.tau_curve.at(settled)
        return x + settle(settled - x, np.exp(-self.phase_s / tau), tau, self.phase_s, self.slew)


def settle(step, linear, tau, phase_s, slew=None):
    """Part of a step reached at the end of the phase, single pole with optional slewing."""
    if slew is None:
        return step * (1 - linear)
    size = np.abs(step)
    sign = np.sign(step)
    slewing = size - slew * tau
    start = size / slew - tau
    error = np.where(
        slewing <= 0,
        step * linear,
        np.where(start < phase_s, sign * slew * tau * np.exp(-(phase_s - start) / tau), step - sign * slew * phase_s),
    )
    return step - error


def _per_run(value, runs, what, low=None, strict=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what} must be a number or one number a run") from None
    if array.ndim == 0:
        array = np.full(runs, float(array))
    if array.shape != (runs,):
        raise ModelError(f"{what} has {array.size} values for {runs} runs")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{what} is not a finite number")
    if low is not None and (np.any(array <= low) if strict else np.any(array < low)):
        raise ModelError(f"{what} must be {'above' if strict else 'at least'} {low:g}, got {array.min():g}")
    return array


def coefficients(caps):
    """a1, b1, c1 and a2 realised by the capacitors; Cin is shared, so b1 equals a1."""
    for name in ("cin_f", "c1f_f", "c2in_f", "c2f_f", "c2dac_f"):
        value = np.asarray(getattr(caps, name), dtype=float)
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise ModelError(f"capacitor {name} must be a positive number, got {value}")
    a1 = np.asarray(caps.cin_f, dtype=float) / np.asarray(caps.c1f_f, dtype=float)
    c1 = np.asarray(caps.c2in_f, dtype=float) / np.asarray(caps.c2f_f, dtype=float)
    a2 = np.asarray(caps.c2dac_f, dtype=float) / np.asarray(caps.c2f_f, dtype=float)
    return a1, a1, c1, a2


def sine(design, clocks, amplitude=None, frequency_hz=None, runs=1):
    amplitude = design.input_amplitude if amplitude is None else amplitude
    frequency_hz = design.input_hz if frequency_hz is None else frequency_hz
    amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), (runs,))
    frequency = np.broadcast_to(np.asarray(frequency_hz, dtype=float), (runs,))
    phase = 2 * np.pi * frequency[:, None] * np.arange(clocks)[None, :] / design.fs_hz
    return amplitude[:, None] * design.full_scale_v * np.sin(phase)


def noise_draws(seeds, clocks, sigma_first, sigma_second):
    """Gaussian noise at the inputs of both integrators, one stream a run and source."""
    runs = len(seeds)
    first = np.zeros((runs, clocks))
    second = np.zeros((runs, clocks))
    for run, seed in enumerate(seeds):
        streams = np.random.SeedSequence(int(seed)).spawn(2)
        if sigma_first[run] > 0:
            first[run] = np.random.default_rng(streams[0]).standard_normal(clocks) * sigma_first[run]
        if sigma_second[run] > 0:
            second[run] = np.random.default_rng(streams[1]).standard_normal(clocks) * sigma_second[run]
    return first, second


def noise_sigmas(caps, conditions, runs):
    """rms noise a clock at the first integrator's input and at the second integrator's output."""
    ota = _per_run(conditions.ota_noise_v, runs, "OTA noise", low=0.0)
    if conditions.temp_k is None:
        return ota, np.zeros(runs)
    temp = _per_run(conditions.temp_k, runs, "temperature", low=0.0, strict=True)
    kt = BOLTZMANN * temp
    cin = _per_run(caps.cin_f, runs, "Cin", low=0.0, strict=True)
    c2 = (_per_run(caps.c2in_f, runs, "C2in", low=0.0, strict=True)
          + _per_run(caps.c2dac_f, runs, "C2dac", low=0.0, strict=True))
    c2f = _per_run(caps.c2f_f, runs, "C2f", low=0.0, strict=True)
    first = np.sqrt(KTC_FACTOR * kt / cin + ota ** 2)
    second = np.sqrt(KTC_FACTOR * kt * c2) / c2f
    return first, second


def check_structure(design):
    if design.g != 0 or design.b[1] != 0 or design.b[2] != 0:
        raise ModelError("the modelled circuit has no resonator and feeds the input to the first integrator only "
                         "(g = 0, b2 = b3 = 0)")
    if design.c[1] <= 0:
        raise ModelError("c2 only scales x2 ahead of the one-bit quantizer and must be positive")


def decide(level, previous, half_band):
    """One-bit decision with hysteresis: inside the band the previous decision stands."""
    return np.where(level > half_band, 1.0, np.where(level < -half_band, -1.0, previous))


class Tables:
    """Residual tables of a batch, one for every run or one a run, read together each clock."""

    # ResidualTable.residual costs several loop clocks a call, so a batch reads the cells of
    # its tables here by the same straight-line rule

    def __init__(self, table, runs):
        tables = list(table) if isinstance(table, (list, tuple)) else [table]
        for each in tables:
            if not isinstance(each, ResidualTable):
                raise ModelError("a residual table must be a ResidualTable")
        if len(tables) not in (1, runs):
            raise ModelError(f"{len(tables)} residual tables for {runs} runs")
        first = tables[0]
        for each in tables[1:]:
            if not (np.array_equal(each.ends_v, first.ends_v) and np.array_equal(each.steps_v, first.steps_v)):
                raise ModelError("the residual tables of one batch must share their ends and steps")
        self.tables = tables
        self.ends_v = np.asarray(first.ends_v, dtype=float)
        self.steps_v = np.asarray(first.steps_v, dtype=float)
        self.cells = np.concatenate([np.asarray(each.residual_v, dtype=float).ravel() for each in tables])
        size = len(self.ends_v) * len(self.steps_v)
        self.base = np.arange(runs) * size if len(tables) == runs else np.zeros(runs, dtype=np.int64)
        # a single run is read in plain floats, in the same order of operations as the batch
        self.single = runs == 1
        self.ends_list = self.ends_v.tolist()
        self.steps_list = self.steps_v.tolist()
        self.cells_list = self.cells.tolist()

    def outside(self, end):
        return (end < self.ends_v[0]) | (end > self.ends_v[-1])

    def residual(self, end, step):
        if self.single:
            return np.array([self._one(float(end[0]), float(step[0]))])
        i, u = segment(self.ends_v, end)
        j, w = segment(self.steps_v, step)
        columns = len(self.steps_v)
        corner = self.base + i * columns + j
        cells = self.cells
        return ((1 - u) * (1 - w) * cells.take(corner) + u * (1 - w) * cells.take(corner + columns)
                + (1 - u) * w * cells.take(corner + 1) + u * w * cells.take(corner + columns + 1))

    def _one(self, end, step):
        i, u = _plain_segment(self.ends_list, end)
        j, w = _plain_segment(self.steps_list, step)
        columns = len(self.steps_list)
        corner = i * columns + j
        cells = self.cells_list
        return ((1 - u) * (1 - w) * cells[corner] + u * (1 - w) * cells[corner + columns]
                + (1 - u) * w * cells[corner + 1] + u * w * cells[corner + columns + 1])


def _plain_segment(axis, value):
    index = min(max(bisect.bisect_left(axis, value) - 1, 0), len(axis) - 2)
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(fraction, 0.0), 1.0)


@dataclass
class Batch:
    vref: float
    u: np.ndarray
    a1: np.ndarray
    b1: np.ndarray
    c1: np.ndarray
    a2: np.ndarray
    first: Stage
    second: Stage
    table: object
    offset: np.ndarray
    half_band: np.ndarray
    sampling: object
    memory: np.ndarray
    noise_first: np.ndarray
    noise_second: np.ndarray


def prepare(design, caps, u, conditions=None, seeds=None, phase_s=None):
    """Checks the inputs and sets up one batch (u is runs by clocks, in volts differential)."""
    conditions = conditions or Conditions()
    check_structure(design)
    u = np.asarray(u, dtype=float)
    if u.ndim != 2:
        raise ModelError("the input must be an array of runs by clocks")
    runs, clocks = u.shape
    if not np.all(np.isfinite(u)):
        raise ModelError("the input holds a value that is not a finite number")
    seeds = np.arange(runs) + design.seed if seeds is None else np.asarray(seeds)
    if len(seeds) != runs:
        raise ModelError(f"{len(seeds)} seeds for {runs} runs")
    phase_s = 0.48 / design.fs_hz if phase_s is None else phase_s

    a1, b1, c1, a2 = (_per_run(value, runs, name) for value, name in zip(coefficients(caps), ("a1", "b1", "c1", "a2")))
    table = None if conditions.table is None else Tables(conditions.table, runs)
    if table is not None and (conditions.first.tau_s is not None or conditions.first.slew_v_per_s is not None):
        raise ModelError("a residual table stands for the first integrator's settling and slewing, "
                         "which must then be left out (its gain curve stays)")
    comparator = conditions.comparator
    sampling = None
    if conditions.switch_ohm is not None:
        ohm = _per_run(conditions.switch_ohm, runs, "switch resistance", low=0.0, strict=True)
        sampling = np.exp(-phase_s / (ohm * _per_run(caps.cin_f, runs, "Cin", low=0.0, strict=True)))
    sigma_first, sigma_second = noise_sigmas(caps, conditions, runs)
    noise_first, noise_second = noise_draws(seeds, clocks, sigma_first, sigma_second)
    return Batch(
        vref=design.full_scale_v,
        u=u,
        a1=a1, b1=b1, c1=c1, a2=a2,
        first=Stage(conditions.first, a1, runs, phase_s),
        second=Stage(conditions.second, c1 + a2, runs, phase_s),
        table=table,
        offset=_per_run(comparator.offset_v, runs, "comparator offset"),
        half_band=_per_run(comparator.hysteresis_v, runs, "comparator hysteresis", low=0.0) / 2,
        sampling=sampling,
        memory=_per_run(conditions.memory_v, runs, "decision memory"),
        noise_first=noise_first,
        noise_second=noise_second,
    )


def simulate(design, caps, u, conditions=None, seeds=None, phase_s=None):
    return run(prepare(design, caps, u, conditions, seeds, phase_s))


def run(batch):
    runs, clocks = batch.u.shape
    vref, a1, b1, c1, a2 = batch.vref, batch.a1, batch.b1, batch.c1, batch.a2
    first, second, table, sampling = batch.first, batch.second, batch.table, batch.sampling
    offset, half_band, memory = batch.offset, batch.half_band, batch.memory
    remembers = bool(np.any(memory != 0))
    inputs = np.ascontiguousarray(batch.u.T)
    noise_first = np.ascontiguousarray(batch.noise_first.T)
    noise_second = np.ascontiguousarray(batch.noise_second.T)

    x1 = np.zeros(runs)
    x2 = np.zeros(runs)
    v = np.ones(runs)
    clocks_outside = np.zeros(runs, dtype=np.int64) if table is not None else None
    bits = np.empty((clocks, runs))
    states_first = np.empty((clocks, runs))
    states_second = np.empty((clocks, runs))
    for n in range(clocks):
        # input sampled from the previous decision's bottom-plate level
        sampled = inputs[n]
        if sampling is not None:
            sampled = sampled + (v * vref - sampled) * sampling
        sampled = sampled + noise_first[n]

        previous = v
        v = decide(x2 - offset, v, half_band)

        charge = b1 * sampled - a1 * v * vref
        if table is None:
            x1 = first.step(x1, charge)
        else:
            # the table is indexed by the ideal end and step, the curve's own end taken as its base
            step = a1 * (sampled - v * vref)
            end = x1 + step
            clocks_outside += table.outside(end)
            x1 = first.step(x1, charge) + table.residual(end, step)
        if remembers:
            x1 = x1 + memory * previous
        x2 = second.step(x2, c1 * x1 - a2 * v * vref + noise_second[n])

        bits[n] = v
        states_first[n] = x1
        states_second[n] = x2
    return Run(bits.T.copy(), states_first.T / vref, states_second.T / vref, clocks_outside)


def first_end(design, caps, integrator, phase_s=None):
    """End of one p2 of the first integrator as the loop steps it, a function of start, input and decision."""
    if not isinstance(integrator, Integrator):
        raise ModelError("the first integrator must be an Integrator")
    a1, b1, _, _ = (float(_per_run(value, 1, name)[0]) for value, name in zip(coefficients(caps), ("a1", "b1", "c1", "a2")))
    stage = Stage(integrator, a1, 1, 0.48 / design.fs_hz if phase_s is None else phase_s)
    vref = design.full_scale_v

    def end(start_v, u_v, v):
        return float(stage.step(np.array([float(start_v)]), np.array([b1 * u_v - a1 * v * vref]))[0])
    return end


@dataclass(frozen=True)
class LoopFigures:
    sndr_psd_db: float
    sndr_fit_db: float
    hd3_dbc: float
    dc: float
    peak_x1_v: float
    # None without a residual table
    outside: object
    # the kept decisions, for the PSD plot
    bits: tuple = ()


def loop_figures(design, caps, conditions=None, seed=None):
    """Figures of one run of the design's own tone, its start-up clocks dropped."""
    seed = design.seed if seed is None else seed
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ModelError(f"the seed must be a whole number of at least 0, got {seed!r}")
    # a record of broken periods is refused before the run rather than after it
    try:
        spectrum.check_record(np.zeros(design.record_clocks), design.input_hz, design.fs_hz)
    except spectrum.SpectrumError as error:
        raise ModelError(f"the design's record gives no figure: {error}") from None
    clocks = design.start_clocks + design.record_clocks
    run = simulate(design, caps, sine(design, clocks), conditions, seeds=np.array([seed]))

    kept = run.v[0, design.start_clocks:]
    try:
        figures = spectrum.sndr(kept, design.input_hz, design.fs_hz, design.osr)
    except spectrum.SpectrumError as error:
        raise ModelError(f"the loop's record gives no figure: {error}") from None
    return LoopFigures(
        sndr_psd_db=figures.sndr_psd_db,
        sndr_fit_db=figures.sndr_fit_db,
        hd3_dbc=figures.hd3_dbc,
        dc=figures.dc,
        peak_x1_v=float(np.max(np.abs(run.x1[0, design.start_clocks:]))) * design.full_scale_v,
        outside=None if run.outside is None else int(run.outside[0]),
        bits=tuple(int(value) for value in kept),
    )
