import bisect
import math
import time
from types import SimpleNamespace

import numpy as np

from . import capacitors, model, studies


def _plain_stage(stage, run):
    if stage.ideal_gain:
        gain = None
    else:
        rows = slice(run * stage.size, (run + 1) * stage.size)
        gain = SimpleNamespace(
            points=stage.points,
            size=stage.size,
            before=stage.before[rows].tolist(),
            before_slope=stage.before_slope[rows].tolist(),
            lifted=stage.lifted[rows].tolist(),
            after=stage.after[rows].tolist(),
            after_slope=stage.after_slope[rows].tolist(),
            offset=float(stage.offsets[run]),
        )
    if stage.tau_curve is not None:
        raise model.ModelError("the plain loop steps a fixed settling time constant only, not a settling curve")
    settling = None
    if stage.linear is not None:
        settling = SimpleNamespace(
            linear=float(stage.linear[run]),
            tau=float(stage.tau[run]),
            phase=stage.phase_s,
            slew=None if stage.slew is None else float(stage.slew[run]),
        )
    return gain, settling


def _plain_step(gain, settling, x, charge):
    if gain is None:
        settled = x + charge
    else:
        scaled = x * (1 / model.GRID_STEP_V)
        index = min(math.floor(scaled) + gain.points, gain.size - 2)
        query = gain.before[index] + (scaled - (index - gain.points)) * gain.before_slope[index] + charge
        found = min(max(bisect.bisect_left(gain.lifted, query + gain.offset) - 1, 0), gain.size - 2)
        if query < gain.after[found] and found > 0:
            found -= 1
        if query >= gain.after[found + 1] and found < gain.size - 2:
            found += 1
        fraction = (query - gain.after[found]) / gain.after_slope[found]
        fraction = min(max(fraction, 0.0), 1.0)
        settled = (found - gain.points + fraction) * model.GRID_STEP_V
    if settling is None:
        return settled

    step = settled - x
    if settling.slew is None:
        return x + step * (1 - settling.linear)
    size = abs(step)
    sign = math.copysign(1.0, step) if step else 0.0
    start = size / settling.slew - settling.tau
    if size - settling.slew * settling.tau <= 0:
        error = step * settling.linear
    elif start < settling.phase:
        error = sign * settling.slew * settling.tau * math.exp(-(settling.phase - start) / settling.tau)
    else:
        error = step - sign * settling.slew * settling.phase
    return x + (step - error)


def plain_loop(batch):
    """The loop of model.run, one run and one clock at a time in plain Python."""
    if batch.table is not None:
        raise model.ModelError("the plain loop steps the DAISY nonidealities only, not a residual table")
    runs, clocks = batch.u.shape
    vref = batch.vref
    bits = []
    for run in range(runs):
        a1, b1, c1, a2 = (float(value[run]) for value in (batch.a1, batch.b1, batch.c1, batch.a2))
        first_gain, first_settling = _plain_stage(batch.first, run)
        second_gain, second_settling = _plain_stage(batch.second, run)
        offset = float(batch.offset[run])
        half_band = float(batch.half_band[run])
        sampling = None if batch.sampling is None else float(batch.sampling[run])
        inputs = batch.u[run].tolist()
        noise_first = batch.noise_first[run].tolist()
        noise_second = batch.noise_second[run].tolist()

        x1 = x2 = 0.0
        v = 1.0
        row = []
        for n in range(clocks):
            sampled = inputs[n]
            if sampling is not None:
                sampled = sampled + (v * vref - sampled) * sampling
            sampled = sampled + noise_first[n]
            level = x2 - offset
            if level > half_band:
                v = 1.0
            elif level < -half_band:
                v = -1.0
            x1 = _plain_step(first_gain, first_settling, x1, b1 * sampled - a1 * v * vref)
            x2 = _plain_step(second_gain, second_settling, x2, c1 * x1 - a2 * v * vref + noise_second[n])
            row.append(v)
        bits.append(row)
    return np.array(bits)


def every_nonideality(design, runs):
    """Capacitors with 0.1 % mismatch and every nonideality of the model switched on."""
    sized = capacitors.size(design)
    spread = np.random.default_rng(design.seed).normal(1.0, 1e-3, (5, runs))
    names = ("cin_f", "c1f_f", "c2in_f", "c2f_f", "c2dac_f")
    caps = SimpleNamespace(**{name: getattr(sized, name) * spread[index] for index, name in enumerate(names)})
    conditions = model.Conditions(
        first=model.Integrator(gain=studies.target_curve(), parasitic_ratio=studies.PARASITIC_F / sized.c1f_f,
                               tau_s=43e-9, slew_v_per_s=10e6),
        second=model.Integrator(gain=model.GainCurve.flat(60.0), tau_s=20e-9),
        comparator=model.Comparator(offset_v=10e-3, hysteresis_v=5e-3),
        temp_k=design.temp_k,
        ota_noise_v=50e-6,
        switch_ohm=1e3,
    )
    return caps, conditions


def measure(design, runs=(1, 40)):
    """Clocks a second of the batched model and of the plain loop, for each batch size."""
    clocks = design.start_clocks + design.record_clocks
    rows = []
    for count in runs:
        caps, conditions = every_nonideality(design, count)
        batch = model.prepare(design, caps, model.sine(design, clocks, runs=count), conditions)

        start = time.perf_counter()
        batched = model.run(batch).v
        batched_s = time.perf_counter() - start

        start = time.perf_counter()
        plain = plain_loop(batch)
        plain_s = time.perf_counter() - start

        if not np.array_equal(batched, plain):
            raise model.ModelError(f"the batched model and the plain loop part at {count} runs")
        rows.append((count, clocks, count * clocks / batched_s, count * clocks / plain_s, plain_s / batched_s))
    return rows
