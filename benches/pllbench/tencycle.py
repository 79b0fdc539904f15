"""Ten transistor cycles against the linear loop."""

import dataclasses
import math

import numpy as np

from pllbench.measure import MeasurementError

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
    """Return the figures of a ten-cycle run: fitted gain, lag, offset, misfit and the decay against the model's."""
    errors = _checked(errors)
    if not math.isfinite(drift):
        raise MeasurementError("the free-running frequency error must be finite")
    gain, lag, offset, rms = fit(loop, errors, drift, period, input_capacitance)
    predicted = loop.cycle_errors(errors[0], drift, errors.size, period, input_capacitance)
    return dict(gain=gain, lag=lag, offset=offset, rms=rms, ratio=float(errors[-1] / errors[0]),
                model_ratio=float(predicted[-1] / predicted[0]), predicted=predicted)


# Below 4e-5 of the frequency, vint's move after the ten cycles is too close to a misread of
# the free run (about 2e-5) to judge the integral path by.
HOLD_MIN_EDGES = 3
HOLD_MIN_CHANGE = 4e-5


def lagged(time, values, lag):
    """Return values seen through a first-order lag that starts at the first value."""
    if lag <= 0:
        return np.asarray(values, dtype=float).copy()
    seen = np.empty(len(values))
    seen[0] = values[0]
    keep = np.exp(-np.diff(time) / lag)
    middle = 0.5 * (values[1:] + values[:-1])
    for index in range(1, len(values)):
        seen[index] = middle[index - 1] + (seen[index - 1] - middle[index - 1]) * keep[index - 1]
    return seen


def _hold_window(record, lag, name):
    """Return the fb period and the lagged vint and vprop - vref averaged between the fb edges from record['start'] on."""
    try:
        time = np.asarray(record["time"], dtype=float)
        signals = [np.asarray(record[key], dtype=float) for key in ("vint", "vprop", "vref")]
        edges = np.asarray(record["edges"], dtype=float)
        start = float(record["start"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{name} record unreadable: {error}") from None
    if time.ndim != 1 or time.size < 2 or any(signal.shape != time.shape for signal in signals):
        raise MeasurementError(f"{name} record: time and the control voltages must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and all(np.all(np.isfinite(signal)) for signal in signals)
            and np.all(np.isfinite(edges)) and math.isfinite(start)):
        raise MeasurementError(f"{name} record holds values that are not finite")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} record: time and fb edges must rise")

    edges = edges[(edges >= start) & (edges <= time[-1])]
    if edges.size < HOLD_MIN_EDGES:
        raise MeasurementError(f"{name} record has {edges.size} fb edges after {start * 1e9:.1f} ns, "
                               f"need {HOLD_MIN_EDGES}")
    period = float((edges[-1] - edges[0]) / (edges.size - 1))
    keep = (time >= edges[0]) & (time <= edges[-1])
    span = time[keep][-1] - time[keep][0]
    vint, vprop, vref = signals
    means = [float(np.trapezoid(lagged(time, signal, lag)[keep], time[keep]) / span)
             for signal in (vint, vprop - vref)]
    return period, means[0], means[1]


def judge_hold(free, hold, k_int, k_prop, ratio, lag):
    """Return the frequency change that vint left in the hold, as a fraction of k_int times its move.

    Each record holds time, vint, vprop, vref, fb edges and the start of its judged
    window.  free is the loop with its pumps never enabled, over the same window as the
    hold, so that what the ring's bias does alone falls out.  The ring is taken to follow
    vint and vprop - vref through the fitted lag, and the proportional part's decaying tail
    is taken off the measured change before it is compared with the integral part's
    prediction.
    """
    if not all(math.isfinite(value) for value in (k_int, k_prop, ratio, lag)) or lag < 0 or ratio <= 0:
        raise MeasurementError("ring gains, divider ratio and lag must be finite, the lag not negative")
    free_period, free_int, free_prop = _hold_window(free, lag, "free-run")
    hold_period, hold_int, hold_prop = _hold_window(hold, lag, "hold")
    ring = ratio / free_period

    measured = free_period / hold_period - 1
    proportional = k_prop * (hold_prop - free_prop) / ring
    predicted = k_int * (hold_int - free_int) / ring
    if abs(predicted) < HOLD_MIN_CHANGE:
        raise MeasurementError(f"vint moved {(hold_int - free_int) * 1e3:.4f} mV from the free run, "
                               f"{predicted * 1e6:.1f} ppm of the frequency, too little to judge the integral path")
    share = (measured - proportional) / predicted
    return dict(ratio=share, measured=measured, proportional=proportional, predicted=predicted,
                vint_change=hold_int - free_int, free_period=free_period, hold_period=hold_period)
