"""Ten transistor cycles against the linear loop."""

import dataclasses
import math

import numpy as np

from pllbench.measure import MeasurementError

# Loop gain fitted to the errors, as a fraction of the model's.  On the model's own errors a
# loop 15% weaker reads 0.85, half the gain 0.50 and a ring whose proportional input is cut
# 0.13 to 0.14, with or without a ring lag.  The typical transistor loop read 1.155.
GAIN_LIMITS = (0.65, 1.5)

MIN_CYCLES = 8

# Fit grids.  The ring's lag behind its control inputs is not measured by any block bench,
# so it is fitted with the gain.
GAIN_GRID = np.geomspace(0.02, 20.0, 101)
LAG_GRID = np.arange(0.0, 40.5e-9, 1e-9)
REFINE_ROUNDS = 4
REFINE_STEPS = 30


def _checked(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < MIN_CYCLES:
        raise MeasurementError(f"need {MIN_CYCLES} errors or more, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("errors must be finite")
    if abs(errors[0]) < 1e-12:
        raise MeasurementError(f"first error {errors[0] * 1e12:.3f} ps is too small to judge a decay by")
    return errors


def _narrow(cost, low, high):
    for _ in range(REFINE_STEPS):
        third = (high - low) / 3
        if cost(low + third) < cost(high - third):
            high -= third
        else:
            low += third
    return 0.5 * (low + high)


def fit(loop, errors, drift, period, input_capacitance=0.0):
    """Return the loop-gain scale, ring lag, frequency offset and rms misfit (of the first error) that fit the errors.

    The errors are linear in the free-running frequency, so for each gain and lag the
    offset that fits best is solved directly and only gain and lag are searched.  The
    offset takes up the pumps' net charge at zero error and any error of the measured
    free-running frequency.
    """
    errors = _checked(errors)
    cycles = errors.size

    def solve(gain, lag):
        scaled = dataclasses.replace(loop, i_int=loop.i_int * gain, i_prop=loop.i_prop * gain)
        base = scaled.cycle_errors(errors[0], drift, cycles, period, input_capacitance, lag)
        unit = scaled.cycle_errors(0.0, 1e-4, cycles, period, input_capacitance, lag)
        residual = (errors - base)[1:]
        shape = unit[1:]
        offset = float(residual @ shape / (shape @ shape))
        misfit = residual - shape * offset
        return float(np.sqrt(np.mean(misfit ** 2))), offset * 1e-4

    # Search both grids, then narrow gain and lag in turn around the best point
    costs = np.array([[solve(g, lag)[0] for g in GAIN_GRID] for lag in LAG_GRID])
    lag_index, gain_index = np.unravel_index(int(np.argmin(costs)), costs.shape)
    gain, lag = GAIN_GRID[gain_index], LAG_GRID[lag_index]
    gain_span = (GAIN_GRID[max(gain_index - 1, 0)], GAIN_GRID[min(gain_index + 1, GAIN_GRID.size - 1)])
    lag_span = (LAG_GRID[max(lag_index - 1, 0)], LAG_GRID[min(lag_index + 1, LAG_GRID.size - 1)])
    for _ in range(REFINE_ROUNDS):
        gain = _narrow(lambda g: solve(g, lag)[0], *gain_span)
        lag = _narrow(lambda t: solve(gain, t)[0], *lag_span)
    rms, offset = solve(gain, lag)
    return gain, lag, offset, rms / abs(errors[0])


def judge(loop, errors, drift, period, input_capacitance=0.0):
    """Return the figures of a ten-cycle run and whether the fitted loop gain lies within its limits."""
    errors = _checked(errors)
    if not math.isfinite(drift):
        raise MeasurementError("the free-running frequency error must be finite")
    gain, lag, offset, rms = fit(loop, errors, drift, period, input_capacitance)
    predicted = loop.cycle_errors(errors[0], drift, errors.size, period, input_capacitance)

    failures = []
    low, high = GAIN_LIMITS
    if not low <= gain <= high:
        failures.append(f"loop gain {gain:.3f} of the model's, outside {low} to {high}")
    return dict(gain=gain, lag=lag, offset=offset, rms=rms, ratio=float(errors[-1] / errors[0]),
                model_ratio=float(predicted[-1] / predicted[0]), predicted=predicted,
                failures=failures, ok=not failures)
