"""Ten transistor cycles against the linear loop."""

import dataclasses
import math

import numpy as np

from pllbench.measure import MeasurementError

# Loop gain fitted to the errors, as a fraction of the model's.  A loop 15% weaker than its
# model reads 0.84 and half the gain 0.49 on the model's own errors.  The lower limit leaves
# room for the pumps' offset at zero error (about 0.91 at -10.8 ps), a Gm pole near 100 MHz
# (about 0.89) and 0.3 ps of edge noise (about 0.95) on top of the weaker loop.
GAIN_LIMITS = (0.65, 1.5)

# Ring response to the measured vint and vprop, as a fraction of the ring bench's gains.  The
# integral path moves the frequency by only about 1e-4 in ten cycles, so its figure moves
# by about 0.45 for each 1e-4 of error in the free-running frequency and rises to about
# 1.4 with a Gm pole near 100 MHz.  A cut path reads near zero.
INT_LIMITS = (0.4, 2.5)
PROP_LIMITS = (0.6, 1.6)

MIN_CYCLES = 8

# Loop-gain grid of the fit, refined around its best point
GAIN_GRID = np.geomspace(0.02, 20.0, 301)
REFINE_STEPS = 60


def ring_areas(time, vint, vprop, vref, fb_edges, start):
    """Return the areas of vint and of vprop - vref over each fb period, both taken from their values at start."""
    time = np.asarray(time, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    signals = [np.asarray(vint, dtype=float), np.asarray(vprop, dtype=float) - np.asarray(vref, dtype=float)]
    if any(s.shape != time.shape for s in signals) or time.size < 2:
        raise MeasurementError("waveforms and time must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and all(np.all(np.isfinite(s)) for s in signals)
            and np.all(np.isfinite(fb_edges))):
        raise MeasurementError("waveforms and edges must be finite")
    if fb_edges.size < 2 or np.any(np.diff(fb_edges) <= 0):
        raise MeasurementError("need two rising fb edges or more, in order")
    if not (time[0] <= start <= fb_edges[0] and fb_edges[-1] <= time[-1]):
        raise MeasurementError("the fb edges lie outside the waveform or before the start")

    areas = []
    for values in signals:
        base = float(np.interp(start, time, values))
        row = []
        for begin, end in zip(fb_edges[:-1], fb_edges[1:]):
            inside = (time > begin) & (time < end)
            grid = np.concatenate([[begin], time[inside], [end]])
            row.append(float(np.trapezoid(np.interp(grid, time, values) - base, grid)))
        areas.append(np.array(row))
    return areas[0], areas[1]


def _checked(errors, cycles=None):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < MIN_CYCLES:
        raise MeasurementError(f"need {MIN_CYCLES} errors or more, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("errors must be finite")
    if abs(errors[0]) < 1e-12:
        raise MeasurementError(f"first error {errors[0] * 1e12:.3f} ps is too small to judge a decay by")
    return errors


def _scaled(loop, gain):
    return dataclasses.replace(loop, i_int=loop.i_int * gain, i_prop=loop.i_prop * gain)


def fit_gain(loop, errors, drift, period, input_capacitance=0.0):
    """Return the loop-gain scale, frequency offset and rms residual (of the first error) that fit the errors.

    The errors are linear in the free-running frequency, so for each gain the offset that
    fits best is solved directly and only the gain is searched.  The offset takes up the
    pumps' net charge at zero error and any error of the measured free-running frequency.
    """
    errors = _checked(errors)
    cycles = errors.size

    def solve(gain):
        scaled = _scaled(loop, gain)
        base, _, _ = scaled.cycle_errors(errors[0], drift, cycles, period, input_capacitance)
        unit, _, _ = scaled.cycle_errors(0.0, 1e-4, cycles, period, input_capacitance)
        residual = (errors - base)[1:]
        shape = unit[1:]
        offset = float(residual @ shape / (shape @ shape)) * 1e-4
        misfit = residual - shape * offset / 1e-4
        return float(np.sqrt(np.mean(misfit ** 2))), offset

    # Search the grid, then narrow around its best point
    costs = [solve(g)[0] for g in GAIN_GRID]
    best = int(np.argmin(costs))
    low = GAIN_GRID[max(best - 1, 0)]
    high = GAIN_GRID[min(best + 1, GAIN_GRID.size - 1)]
    for _ in range(REFINE_STEPS):
        third = (high - low) / 3
        if solve(low + third)[0] < solve(high - third)[0]:
            high -= third
        else:
            low += third
    gain = 0.5 * (low + high)
    rms, offset = solve(gain)
    return gain, offset, rms / abs(errors[0])


def path_gains(loop, errors, drift, vint_areas, vprop_areas, period):
    """Return the ring's response to the measured vint and vprop, each as a fraction of the model's gain.

    The phase that fb has gained on its free run by each edge is fitted to the ring bench's
    gains times the areas of vint and vprop up to that edge, with the free-running frequency
    taken as measured.
    """
    errors = _checked(errors)
    vint_areas = np.asarray(vint_areas, dtype=float)
    vprop_areas = np.asarray(vprop_areas, dtype=float)
    if vint_areas.shape != (errors.size - 1,) or vprop_areas.shape != vint_areas.shape:
        raise MeasurementError(f"need {errors.size - 1} areas of vint and of vprop, one for each fb period")
    if not (np.all(np.isfinite(vint_areas)) and np.all(np.isfinite(vprop_areas))):
        raise MeasurementError("areas must be finite")

    target = loop.n / period
    steps = np.arange(1, errors.size)
    gained = (errors[1:] - errors[0]) - drift * period * steps
    columns = np.column_stack([-loop.k_int * np.cumsum(vint_areas) / target,
                               -loop.k_prop * np.cumsum(vprop_areas) / target])

    # Each path must have moved the frequency by a tenth of a picosecond or more
    reach = np.max(np.abs(columns), axis=0)
    for name, value in zip(("vint", "vprop"), reach):
        if value < 0.1e-12:
            raise MeasurementError(f"{name} moved the model ring by {value * 1e12:.3f} ps in all, too little to judge")
    solution, _, rank, _ = np.linalg.lstsq(columns, gained, rcond=None)
    if rank < 2:
        raise MeasurementError("the vint and vprop areas cannot be told apart")
    return float(solution[0]), float(solution[1])


def judge(loop, errors, drift, vint_areas, vprop_areas, period, input_capacitance=0.0):
    """Return the figures of a ten-cycle run and whether each lies within its limits."""
    errors = _checked(errors)
    if not math.isfinite(drift):
        raise MeasurementError("the free-running frequency error must be finite")
    gain, offset, rms = fit_gain(loop, errors, drift, period, input_capacitance)
    int_gain, prop_gain = path_gains(loop, errors, drift, vint_areas, vprop_areas, period)
    predicted, _, _ = loop.cycle_errors(errors[0], drift, errors.size, period, input_capacitance)

    failures = []
    for name, value, (low, high) in (("loop gain", gain, GAIN_LIMITS), ("integral path", int_gain, INT_LIMITS),
                                     ("proportional path", prop_gain, PROP_LIMITS)):
        if not low <= value <= high:
            failures.append(f"{name} {value:.3f} of the model's, outside {low} to {high}")
    return dict(gain=gain, offset=offset, rms=rms, int_gain=int_gain, prop_gain=prop_gain,
                ratio=float(errors[-1] / errors[0]), model_ratio=float(predicted[-1] / predicted[0]),
                predicted=predicted, failures=failures, ok=not failures)
