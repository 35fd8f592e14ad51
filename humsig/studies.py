from types import SimpleNamespace

import numpy as np

from . import capacitors, model, spectrum

MID_SWING_V = 0.73
EDGE_V = 1.46
CURVE_END_V = 1.5
MID_GAIN_DB = 84.0
EDGE_GAIN_DB = 60.0
# array, input pair and switches on one summing node
PARASITIC_F = 0.35e-12

# 51 dB is the edge gain of the loop in finding R1 of the design review
EDGE_GAINS_DB = (40.0, 45.0, 51.0, 55.0, 60.0, 65.0, 70.0, 84.0)
DROPPED_UNITS = (0, 2, 4, 6, 8, 10, 12, 16)
# every row runs the same noise seeds, so the rows differ by their parameter alone
SEEDS = 4


def target_curve(mid_db=MID_GAIN_DB, edge_db=EDGE_GAIN_DB):
    """Gain flat to +/-0.73 V, falling in dB along a straight line to edge_db at +/-1.46 V and on to +/-1.5 V."""
    slope = (mid_db - edge_db) / (EDGE_V - MID_SWING_V)
    end_db = edge_db - slope * (CURVE_END_V - EDGE_V)
    return model.GainCurve(
        (-CURVE_END_V, -EDGE_V, -MID_SWING_V, MID_SWING_V, EDGE_V, CURVE_END_V),
        (end_db, edge_db, mid_db, mid_db, edge_db, end_db),
    )


def _run(design, caps, conditions, rows):
    """Mean SNDR figures and the largest |x1| of each row over SEEDS runs; one value a run in caps and conditions."""
    clocks = design.start_clocks + design.record_clocks
    seeds = np.tile(design.seed + np.arange(SEEDS), rows)
    result = model.simulate(design, caps, model.sine(design, clocks, runs=rows * SEEDS), conditions, seeds=seeds)
    figures = spectrum.sndr(result.v[:, design.start_clocks:], design.input_hz, design.fs_hz, design.osr)
    return summary([[getattr(item, name) for item in figures] for name in ("sndr_psd_db", "sndr_fit_db", "hd3_dbc")]
                   + [result.peaks(design.start_clocks)[0]], rows)


def summary(columns, rows):
    """Mean and least PSD figure, mean fit figure, mean HD3 and greatest peak of each row of seeds."""
    psd, fit, hd3, peaks = (np.asarray(column, dtype=float).reshape(rows, -1) for column in columns)
    return psd.mean(axis=1), psd.min(axis=1), fit.mean(axis=1), hd3.mean(axis=1), peaks.max(axis=1)


def _repeat(values):
    return np.repeat(np.asarray(values, dtype=float), SEEDS)


def edge_gain(design, edge_gains_db=EDGE_GAINS_DB):
    """SNDR against the OTA gain at +/-1.46 V, 84 dB at mid-swing, with kT/C of Cin."""
    sized = capacitors.size(design)
    rows = len(edge_gains_db)
    caps = SimpleNamespace(**{name: _repeat([getattr(sized, name)] * rows) for name in
                              ("cin_f", "c1f_f", "c2in_f", "c2f_f", "c2dac_f")})
    curves = [target_curve(edge_db=edge) for edge in edge_gains_db for _ in range(SEEDS)]
    conditions = model.Conditions(
        first=model.Integrator(gain=curves, parasitic_ratio=PARASITIC_F / sized.c1f_f),
        temp_k=design.temp_k,
    )
    psd, least, fit, hd3, peaks = _run(design, caps, conditions, rows)
    header = ("edge gain (dB)", "sndr_psd_db", "least of the seeds", "sndr_fit_db", "hd3_dbc", "peak x1")
    return header, [(f"{edge:.0f}", f"{psd[row]:.1f}", f"{least[row]:.1f}", f"{fit[row]:.1f}", f"{hd3[row]:.1f}",
                     f"{peaks[row]:.3f}")
                    for row, edge in enumerate(edge_gains_db)]


def dropped_units(design, dropped=DROPPED_UNITS):
    """SNDR against the number of C1f units dropped, on the target gain curve, with kT/C of Cin."""
    sized = capacitors.size(design)
    choice = capacitors.choose_units(design, sized)
    dropped = np.asarray(dropped)
    if np.any(dropped < 0) or np.any(dropped >= choice.c1f_units):
        raise model.ModelError(f"units dropped must lie between 0 and {choice.c1f_units - 1}")
    rows = len(dropped)
    c1f = _repeat((choice.c1f_units - dropped) * choice.unit_f)
    caps = SimpleNamespace(
        cin_f=_repeat([choice.cin_f] * rows),
        c1f_f=c1f,
        c2in_f=_repeat([sized.c2in_f] * rows),
        c2f_f=_repeat([sized.c2f_f] * rows),
        c2dac_f=_repeat([sized.c2dac_f] * rows),
    )
    conditions = model.Conditions(
        first=model.Integrator(gain=target_curve(), parasitic_ratio=PARASITIC_F / c1f),
        temp_k=design.temp_k,
    )
    psd, least, fit, hd3, peaks = _run(design, caps, conditions, rows)
    header = ("units dropped", "a1 = b1", "sndr_psd_db", "least of the seeds", "sndr_fit_db", "hd3_dbc", "peak x1")
    return header, [(f"{count}", f"{choice.cin_units / (choice.c1f_units - count):.4f}", f"{psd[row]:.1f}",
                     f"{least[row]:.1f}", f"{fit[row]:.1f}", f"{hd3[row]:.1f}", f"{peaks[row]:.3f}")
                    for row, count in enumerate(dropped)]


STUDIES = {"edge-gain": edge_gain, "c1f-drop": dropped_units}


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines) + "\n"
