"""Measurements on simulated waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the asked figure."""


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds non-finite samples")
    # ngspice repeats a time point at breakpoints, so equal times are allowed
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not fall")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Return the interpolated times where values cross level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, values = _checked(time, values)
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, values, level, skip=2, edge="rise"):
    """Return the mean frequency over whole periods after skipping the first edges."""
    edges = crossings(time, values, level, edge)[skip:]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} usable {edge} edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(time, positive, negative, skip=2):
    """Return the frequency of a differential signal from its zero crossings."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    return frequency(time, positive - negative, 0.0, skip)


def ring_frequency(time, positive, negative, skip=2, min_swing=0.2, max_decay=0.1):
    """Return a ring's frequency from its differential zero crossings, only while it really oscillates.

    Every whole cycle counted must swing at least min_swing peak to peak, which a
    dead ring or one that crosses zero on noise does not.  The peak-to-peak swing
    of the last quarter of the window must not fall more than max_decay below the
    first quarter's, so that a ring dying out after its start gives no number.
    """
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    difference = positive - negative
    value = frequency(time, difference, 0.0, skip)

    # Swing of each counted cycle
    edges = crossings(time, difference, 0.0, "rise")[skip:]
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        swing = np.ptp(difference[inside]) if np.any(inside) else 0.0
        if swing < min_swing:
            raise MeasurementError(f"a ring cycle at {start * 1e9:.3f} ns swings {swing * 1e3:.0f} mV, "
                                   f"below {min_swing * 1e3:.0f} mV")

    # Swing of the first and last quarters; each must hold a whole cycle
    quarter = (time[-1] - time[0]) / 4
    if quarter * value < 1:
        raise MeasurementError("a quarter of the window is shorter than one ring cycle")
    first = np.ptp(difference[time <= time[0] + quarter])
    last = np.ptp(difference[time >= time[-1] - quarter])
    if last < (1 - max_decay) * first:
        raise MeasurementError(f"ring swing decays from {first * 1e3:.0f} to {last * 1e3:.0f} mV")
    return value


def phase_errors(ref_edges, fb_edges):
    """Pair each reference edge with the nearest feedback edge; return t_ref and t_fb - t_ref."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise MeasurementError("need two edges or more on each input")
    period = np.median(np.diff(ref_edges))
    nearest = np.searchsorted(fb_edges, ref_edges)
    times, errors = [], []
    for ref_time, index in zip(ref_edges, nearest):
        candidates = [fb_edges[i] for i in (index - 1, index) if 0 <= i < fb_edges.size]
        best = min(candidates, key=lambda t: abs(t - ref_time))
        # An edge further than half a period away belongs to another cycle
        if abs(best - ref_time) < 0.5 * period:
            times.append(ref_time)
            errors.append(best - ref_time)
    if not times:
        raise MeasurementError("no feedback edge lies within half a period of a reference edge")
    return np.array(times), np.array(errors)


def worst_phase_error(ref_times, errors, start):
    """Return the largest |t_fb - t_ref| of the reference edges at or after start."""
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    chosen = errors[ref_times >= start]
    if chosen.size == 0:
        raise MeasurementError("no reference edge after the start of the window")
    return float(np.max(np.abs(chosen)))


def band_overlap_pct(bottoms, tops):
    """Return the smallest overlap of adjacent bands, in % of the faster band's bottom.

    Band code k+1 is slower than code k.  The overlap of a pair is how far the top of
    the slower band lies above the bottom of the faster one.
    """
    bottoms = np.asarray(bottoms, dtype=float)
    tops = np.asarray(tops, dtype=float)
    if bottoms.shape != tops.shape or bottoms.ndim != 1 or bottoms.size < 2:
        raise MeasurementError("need equal lists of two bands or more")
    if not (np.all(np.isfinite(bottoms)) and np.all(np.isfinite(tops))):
        raise MeasurementError("band edges must be finite")
    if np.any(tops <= bottoms):
        raise MeasurementError("every band's top must lie above its bottom")
    overlaps = (tops[1:] - bottoms[:-1]) / bottoms[:-1] * 100.0
    return float(np.min(overlaps))


def tone(time, values, freq, cycles):
    """Return the complex amplitude of one tone over the last whole cycles, trend removed."""
    time, values = _checked(time, values)
    start = time[-1] - cycles / freq
    if start < time[0]:
        raise MeasurementError("waveform is shorter than the asked number of cycles")
    grid = np.linspace(start, time[-1], 64 * cycles, endpoint=False)
    samples = np.interp(grid, time, values)
    slope, offset = np.polyfit(grid - start, samples, 1)
    samples = samples - (offset + slope * (grid - start))
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * freq * (grid - start)))


def spur_dbc(deviation_hz, reference_hz):
    """Return the reference spur of a narrow-band FM with peak deviation deviation_hz."""
    if not (deviation_hz > 0 and reference_hz > 0):
        raise MeasurementError("deviation and reference must be positive")
    return 20.0 * math.log10(deviation_hz / (2.0 * reference_hz))


def average_power(time, voltage, current, start):
    """Return the mean power delivered by a supply from start to the end.

    ngspice reports a source's current flowing into its positive node, so a supply
    that delivers power shows a negative current.
    """
    time, voltage = _checked(time, voltage)
    _, current = _checked(time, current)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("too few samples in the power window")
    power = -voltage[keep] * current[keep]
    return float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0]))


def step_error_pct(ref_times, measured, model_times, model, step):
    """Return the largest gap between measured and model phase error, in % of the step."""
    if step == 0:
        raise MeasurementError("step must not be zero")
    ref_times = np.asarray(ref_times, dtype=float)
    measured = np.asarray(measured, dtype=float)
    model_times = np.asarray(model_times, dtype=float)
    model = np.asarray(model, dtype=float)
    if ref_times.size == 0 or ref_times.shape != measured.shape or model_times.shape != model.shape:
        raise MeasurementError("curves must be non-empty and of equal length")
    if ref_times[0] < model_times[0] or ref_times[-1] > model_times[-1]:
        raise MeasurementError("model curve does not span the measured edges")
    predicted = np.interp(ref_times, model_times, model)
    return float(np.max(np.abs(measured - predicted)) / abs(step) * 100.0)
