import numpy as np

# a start this close past the reach still counts as reachable, to absorb rounding of end less step
REACH_SLACK_V = 1e-9


def _refusal(message):
    # model.py imports this module, so ModelError is looked up only when a table is refused
    from .model import ModelError
    return ModelError(message)


def _axis(values, what):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or len(axis) < 2:
        raise _refusal(f"residual table {what} must be a list of at least two values")
    if not np.all(np.isfinite(axis)):
        raise _refusal(f"residual table {what} hold a value that is not a finite number")
    if np.any(np.diff(axis) <= 0):
        raise _refusal(f"residual table {what} must rise strictly")
    return axis


def reachable(ends_v, steps_v, reach_v):
    """Mask of the cells whose start (end less step) lies within the reach."""
    ends = np.asarray(ends_v, dtype=float)
    steps = np.asarray(steps_v, dtype=float)
    return np.abs(ends[:, None] - steps[None, :]) <= reach_v + REACH_SLACK_V


def cell_name(end_v, step_v):
    return f"end {end_v:+.4f} V, step {step_v:+.4f} V"


class ResidualTable:
    """Measured end of one p2 less the model's end from the gain curve, over ideal end and step.

    Cells beyond the reach that were not measured take the value of the nearest measured cell
    of the same step, by end, so that the outermost measured end of each step is held beyond
    it. Where two measured cells are equally near, the one with the smaller end is taken, and
    between ends of equal size the negative one.
    """

    def __init__(self, ends_v, steps_v, residual_v, reach_v):
        self.ends_v = _axis(ends_v, "ends")
        self.steps_v = _axis(steps_v, "steps")
        residual = np.array(residual_v, dtype=float)
        shape = (len(self.ends_v), len(self.steps_v))
        if residual.shape != shape:
            raise _refusal(f"residual table has {residual.shape} cells for {shape[0]} ends and {shape[1]} steps")
        reach = float(reach_v)
        if not np.isfinite(reach) or reach <= 0:
            raise _refusal(f"residual table reach must be a positive number of volts, got {reach_v}")
        self.reach_v = reach

        if np.any(np.isinf(residual)):
            i, j = np.argwhere(np.isinf(residual))[0]
            raise _refusal(f"residual table cell at {cell_name(self.ends_v[i], self.steps_v[j])} "
                           "is not a finite number")
        self.measured = np.isfinite(residual)
        self.reachable = reachable(self.ends_v, self.steps_v, reach)
        missing = self.reachable & ~self.measured
        if np.any(missing):
            names = [cell_name(self.ends_v[i], self.steps_v[j]) for i, j in np.argwhere(missing)]
            raise _refusal(f"residual table misses {len(names)} cell(s) within the {reach:g} V reach: "
                           + "; ".join(names))

        # source[i, j] is the end index whose value cell (i, j) holds
        self.source = np.tile(np.arange(shape[0])[:, None], (1, shape[1]))
        for j in range(shape[1]):
            rows = np.flatnonzero(self.measured[:, j])
            if len(rows) == 0:
                raise _refusal(f"residual table column at step {self.steps_v[j]:+.4f} V holds no measured cell")
            for i in np.flatnonzero(~self.measured[:, j]):
                ends = self.ends_v[rows]
                # distances rounded to the slack, so that a tie is not broken by float rounding
                distance = np.round(np.abs(ends - self.ends_v[i]) / REACH_SLACK_V)
                order = np.lexsort((ends, np.abs(ends), distance))
                self.source[i, j] = rows[order[0]]
        self.filled = ~self.measured
        self.residual_v = np.take_along_axis(residual, self.source, axis=0)

    def residual(self, end, step):
        """Bilinear in end and step, with the outermost cells held beyond the axes."""
        end = np.asarray(end, dtype=float)
        step = np.asarray(step, dtype=float)
        if not (np.all(np.isfinite(end)) and np.all(np.isfinite(step))):
            raise _refusal("a residual is asked for at an end or step that is not a finite number")
        i, u = segment(self.ends_v, end)
        j, w = segment(self.steps_v, step)
        table = self.residual_v
        value = ((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
                 + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])
        return float(value) if value.ndim == 0 else value

    def filled_cells(self):
        """(end, step, source end) of every filled cell."""
        return [(self.ends_v[i], self.steps_v[j], self.ends_v[self.source[i, j]])
                for i, j in np.argwhere(self.filled)]


def segment(axis, value):
    """Index of the axis segment that holds each value and the fraction along it, clipped to the ends."""
    index = np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2)
    fraction = np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
    return index, fraction
