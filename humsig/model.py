import math
from dataclasses import dataclass, field

import numpy as np

from .capacitors import BOLTZMANN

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


@dataclass(frozen=True)
class Run:
    v: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    # clocks of each run whose ideal end output fell outside the transfer table's ends
    outside: np.ndarray = None

    def peaks(self, start=0):
        return np.max(np.abs(self.x1[:, start:]), axis=1), np.max(np.abs(self.x2[:, start:]), axis=1)


class TransferTable:
    """Deviation of the first integrator's change from the ideal a1 s, over end output and step."""

    def __init__(self, ends_v, steps_v, deviation_v, measured=None):
        self.ends_v = _finite(ends_v, "transfer table ends")
        self.steps_v = _finite(steps_v, "transfer table steps")
        deviation = np.array(deviation_v, dtype=float)
        if self.ends_v.ndim != 1 or self.steps_v.ndim != 1 or len(self.ends_v) < 2 or len(self.steps_v) < 2:
            raise ModelError("a transfer table needs at least two ends and two steps")
        if np.any(np.diff(self.ends_v) <= 0) or np.any(np.diff(self.steps_v) <= 0):
            raise ModelError("transfer table ends and steps must rise strictly")
        if deviation.shape != (len(self.ends_v), len(self.steps_v)):
            raise ModelError(f"transfer table has {deviation.shape} entries for "
                             f"{len(self.ends_v)} ends and {len(self.steps_v)} steps")
        measured = ~np.isnan(deviation) if measured is None else np.asarray(measured, dtype=bool)
        if measured.shape != deviation.shape:
            raise ModelError(f"transfer table mask has {measured.shape} entries, the table {deviation.shape}")
        if np.any(measured & ~np.isfinite(deviation)):
            raise ModelError("a measured transfer table entry is not a finite number")
        self.measured = measured
        self.deviation_v = _fill_nearest(self.ends_v, deviation, measured)

    @classmethod
    def measure(cls, change, ends_v, steps_v, a1, reach_v):
        """Table of change(start, step) - a1 step, taken only where the start is reachable."""
        ends = np.asarray(ends_v, dtype=float)
        steps = np.asarray(steps_v, dtype=float)
        deviation = np.full((len(ends), len(steps)), np.nan)
        reachable = np.abs(ends[:, None] - a1 * steps[None, :]) <= reach_v
        for i, j in zip(*np.nonzero(reachable)):
            start = ends[i] - a1 * steps[j]
            deviation[i, j] = change(start, steps[j]) - a1 * steps[j]
        return cls(ends, steps, deviation, reachable)

    def deviation(self, end, step):
        i, u = _cell(self.ends_v, end)
        j, w = _cell(self.steps_v, step)
        table = self.deviation_v
        return ((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
                + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])


def _fill_nearest(ends, deviation, measured):
    filled = deviation.copy()
    for j in range(deviation.shape[1]):
        rows = np.flatnonzero(measured[:, j])
        if len(rows) == 0:
            raise ModelError(f"transfer table step column {j} holds no measured entry")
        nearest = rows[np.argmin(np.abs(ends[:, None] - ends[rows][None, :]), axis=1)]
        filled[:, j] = deviation[nearest, j]
    return filled


def _cell(axis, value):
    index = np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2)
    fraction = np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
    return index, fraction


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

        self.linear = None
        self.slew = None
        if integrator.tau_s is not None:
            tau = _per_run(integrator.tau_s, runs, "settling time constant", low=0.0, strict=True)
            self.tau = tau
            self.phase_s = phase_s
            self.linear = np.exp(-phase_s / tau)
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
        if self.linear is None:
            return settled
        return x + settle(settled - x, self.linear, self.tau, self.phase_s, self.slew)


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
    array = np.asarray(value, dtype=float)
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
    table = conditions.table
    if table is not None:
        if not isinstance(table, TransferTable):
            raise ModelError("a transfer table must be a TransferTable")
        # the table is measured on the whole integrator, so it stands for these as well
        first = conditions.first
        if first.gain is not None or first.tau_s is not None or first.slew_v_per_s is not None:
            raise ModelError("a transfer table stands for the first integrator's gain and settling, "
                             "which must then be left out")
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
        noise_first=noise_first,
        noise_second=noise_second,
    )


def simulate(design, caps, u, conditions=None, seeds=None, phase_s=None):
    return run(prepare(design, caps, u, conditions, seeds, phase_s))


def run(batch):
    runs, clocks = batch.u.shape
    vref, a1, b1, c1, a2 = batch.vref, batch.a1, batch.b1, batch.c1, batch.a2
    first, second, table, sampling = batch.first, batch.second, batch.table, batch.sampling
    offset, half_band = batch.offset, batch.half_band
    inputs = np.ascontiguousarray(batch.u.T)
    noise_first = np.ascontiguousarray(batch.noise_first.T)
    noise_second = np.ascontiguousarray(batch.noise_second.T)

    x1 = np.zeros(runs)
    x2 = np.zeros(runs)
    v = np.ones(runs)
    outside = np.zeros(runs, dtype=np.int64) if table is not None else None
    bits = np.empty((clocks, runs))
    states_first = np.empty((clocks, runs))
    states_second = np.empty((clocks, runs))
    for n in range(clocks):
        # input sampled from the previous decision's bottom-plate level
        sampled = inputs[n]
        if sampling is not None:
            sampled = sampled + (v * vref - sampled) * sampling
        sampled = sampled + noise_first[n]

        v = decide(x2 - offset, v, half_band)

        if table is not None:
            difference = sampled - v * vref
            end = x1 + a1 * difference
            outside += (end < table.ends_v[0]) | (end > table.ends_v[-1])
            x1 = end + table.deviation(end, difference)
        else:
            x1 = first.step(x1, b1 * sampled - a1 * v * vref)
        x2 = second.step(x2, c1 * x1 - a2 * v * vref + noise_second[n])

        bits[n] = v
        states_first[n] = x1
        states_second[n] = x2
    return Run(bits.T.copy(), states_first.T / vref, states_second.T / vref, outside)
