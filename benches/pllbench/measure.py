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

    In every counted cycle, positive - negative must swing at least min_swing peak
    to peak, which a dead ring or one that crosses zero on noise does not.  The
    swing of the last quarter of the window must not fall more than max_decay below
    the first quarter's, so that a ring dying out after its start gives no number.
    Over the ring bench's 4 ns window, 10% catches an envelope that decays faster
    than about 30 ns, while a running ring holds its swing within 0.2%.
    """
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    difference = positive - negative
    value = frequency(time, difference, 0.0, skip)

    # Check the swing of each counted cycle
    edges = crossings(time, difference, 0.0, "rise")[skip:]
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        swing = np.ptp(difference[inside]) if np.any(inside) else 0.0
        if swing < min_swing:
            raise MeasurementError(f"a ring cycle at {start * 1e9:.3f} ns swings {swing * 1e3:.0f} mV, "
                                   f"below {min_swing * 1e3:.0f} mV")

    # Compare the first and last quarters, each at least one cycle long
    quarter = (time[-1] - time[0]) / 4
    if quarter * value < 1:
        raise MeasurementError("a quarter of the window is shorter than one ring cycle")
    first = np.ptp(difference[time <= time[0] + quarter])
    last = np.ptp(difference[time >= time[-1] - quarter])
    if last < (1 - max_decay) * first:
        raise MeasurementError(f"ring swing decays from {first * 1e3:.0f} to {last * 1e3:.0f} mV")
    return value


def period_error(edges, start, stop, period):
    """Return the mean period of the edges from start to stop as a fraction off the given period (positive: slow)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must be finite and rising")
    if not (math.isfinite(start) and math.isfinite(stop) and period > 0):
        raise MeasurementError("window and period must be finite, the period positive")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, need 3")
    return float((edges[-1] - edges[0]) / (edges.size - 1) / period - 1)


def period_counts(clock_edges, output_edges, start):
    """Return the clock edges in each whole period of a divided output, from start on.

    Each period runs from one output edge up to the next, and counts the clock edges at
    or after its first edge and before its second.  A divider that counts right gives its
    ratio for every period; an average over many would hide a misplaced edge.  The clock
    must run from before the first counted output edge; output edges after the last clock
    edge are dropped, since their periods cannot be counted whole.
    """
    clock = np.asarray(clock_edges, dtype=float)
    output = np.asarray(output_edges, dtype=float)
    for edges in (clock, output):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError("edges must be finite and rising")
    if not math.isfinite(start):
        raise MeasurementError("start must be finite")
    if clock.size < 2:
        raise MeasurementError(f"{clock.size} clock edges, need 2")
    output = output[(output >= start) & (output <= clock[-1])]
    if output.size < 2:
        raise MeasurementError(f"{output.size} output edges from {start * 1e9:.1f} ns to the last clock edge, need 2")
    if clock[0] >= output[0]:
        raise MeasurementError("the clock edges start after the first counted output edge")
    return np.diff(np.searchsorted(clock, output, side="left"))


def phase_errors(ref_edges, fb_edges, start=None, stop=None):
    """Pair every reference edge from start to stop with its fb edge; return t_ref and t_fb - t_ref.

    Each reference edge in the span must have exactly one fb edge within half a period.
    A missing fb edge (a stalled divider) or a second one (a divider that counts short)
    fails instead of being dropped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasurementError("need two reference edges or more")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasurementError("edge times must be finite")
    period = np.median(np.diff(ref_edges))
    chosen = ref_edges
    if start is not None:
        chosen = chosen[chosen >= start]
    if stop is not None:
        chosen = chosen[chosen <= stop]
    if chosen.size == 0:
        raise MeasurementError("no reference edge in the judged span")
    errors = []
    for ref_time in chosen:
        near = fb_edges[np.abs(fb_edges - ref_time) < 0.5 * period]
        if near.size != 1:
            raise MeasurementError(f"{near.size} fb edges within half a period of the reference edge at "
                                   f"{ref_time * 1e9:.3f} ns, not one")
        errors.append(near[0] - ref_time)
    return chosen, np.array(errors)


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


def last_cycles(ref_times, errors, cycles):
    """Return the last cycles edges, which must follow one another a reference period apart."""
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_times.shape != errors.shape or ref_times.size < cycles + 1:
        raise MeasurementError(f"need more than {cycles} paired edges, got {ref_times.size}")
    period = np.median(np.diff(ref_times))
    gaps = np.diff(ref_times[-cycles:])
    if np.any(np.abs(gaps - period) > 0.1 * period):
        raise MeasurementError("the judged edges are not one reference period apart")
    return ref_times[-cycles:], errors[-cycles:]


def lock_drift(errors, edges=5):
    """Return |mean of the last edges - mean of the first edges| of a judged window."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * edges or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"need {2 * edges} finite errors or more in the window")
    return float(abs(np.mean(errors[-edges:]) - np.mean(errors[:edges])))


def settled_after(ref_times, errors, cycles, edges, limit):
    """Return the end of the first window after which every window's drift stays within limit.

    Windows of cycles edges slide one edge at a time.  The result is the time of the last
    edge of that first window, or None when the last window still drifts too much.
    """
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_times.shape != errors.shape or ref_times.size < cycles:
        raise MeasurementError(f"need {cycles} paired edges or more, got {ref_times.size}")
    drifts = np.array([lock_drift(errors[k - cycles:k], edges) for k in range(cycles, errors.size + 1)])
    over = np.nonzero(drifts > limit)[0]
    if over.size == 0:
        return float(ref_times[cycles - 1])
    if over[-1] == drifts.size - 1:
        return None
    return float(ref_times[over[-1] + cycles])


def high_time(time, values, level, start, stop):
    """Return how long values stay above level between start and stop."""
    time, values = _checked(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the span lies outside the waveform")
    grid = np.linspace(start, stop, int(math.ceil((stop - start) / 1e-12)) + 1)
    above = np.interp(grid, time, values) > level
    return float(np.count_nonzero(above[:-1]) * (grid[1] - grid[0]))


def fb_edge_faults(ref_edges, fb_edges, start, stop):
    """Return the reference edges from start to stop with no fb edge within half a period, and the fb edges beyond one."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.ndim != 1 or fb_edges.ndim != 1 or ref_edges.size < 2:
        raise MeasurementError("need two reference edges or more, and the fb edges, as lists")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasurementError("edge times must be finite")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError("the span must be finite and end after it starts")
    period = np.median(np.diff(ref_edges))
    chosen = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if chosen.size == 0:
        raise MeasurementError("no reference edge in the judged span")
    counts = np.array([np.count_nonzero(np.abs(fb_edges - edge) < 0.5 * period) for edge in chosen])
    return int(np.count_nonzero(counts == 0)), int(np.sum(np.maximum(counts - 1, 0)))


def correction_figures(errors, net_up, vint_change, vprop_offset):
    """Return the loop's correction of a phase error, each part signed so that a correction is positive.

    A positive error (fb late) must give more UP than DN, which raises vint and holds vprop
    above vref.  net_up holds each cycle's UP minus DN time.  The pump time ratio is the
    slope of a straight-line fit of net_up against the errors over the cycles, which a
    linear detector makes 1 whatever the errors' signs and whatever its static offset (the
    fit's intercept, returned as pump_offset in seconds).  vint's move and vprop's mean
    offset from vref are returned in volts, in the direction that corrects the first error.
    """
    errors = np.asarray(errors, dtype=float)
    net_up = np.asarray(net_up, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise MeasurementError("need three finite errors or more")
    if net_up.shape != errors.shape or not np.all(np.isfinite(net_up)):
        raise MeasurementError("need one finite net UP time for each error")
    if not all(math.isfinite(v) for v in (vint_change, vprop_offset)):
        raise MeasurementError("correction figures must be finite")
    spread = errors - np.mean(errors)
    if errors[0] == 0 or np.sqrt(np.mean(spread ** 2)) < 1e-12:
        raise MeasurementError("the errors spread too little to judge the correction by")
    slope = float(np.sum(spread * (net_up - np.mean(net_up))) / np.sum(spread ** 2))
    sign = math.copysign(1.0, errors[0])
    return dict(pump_ratio=slope, pump_offset=float(np.mean(net_up) - slope * np.mean(errors)),
                vint_move=vint_change * sign, vprop_offset=vprop_offset * sign)


def cycle_high_times(time, values, level, centres, start, stop):
    """Return how long values stay above level in each cycle, a window of one period around each centre.

    The windows are clipped to start and stop, so that together they cover the span once.
    """
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size < 2 or not np.all(np.isfinite(centres)):
        raise MeasurementError("need two finite cycle centres or more")
    if np.any(np.diff(centres) <= 0):
        raise MeasurementError("cycle centres must rise")
    if centres[0] <= start or centres[-1] >= stop:
        raise MeasurementError("a cycle centre lies outside the span")
    bounds = np.concatenate([[start], 0.5 * (centres[:-1] + centres[1:]), [stop]])
    return np.array([high_time(time, values, level, low, high) for low, high in zip(bounds[:-1], bounds[1:])])


def band_steps_pct(centres):
    """Return the step from each band's centre to the next slower band's, in % of the faster one.

    Band code k+1 must be slower than code k, so every step is positive for a table that the band
    search can use.
    """
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size < 2:
        raise MeasurementError("need a list of two band centres or more")
    if not (np.all(np.isfinite(centres)) and np.all(centres > 0)):
        raise MeasurementError("band centres must be finite and positive")
    return (centres[:-1] - centres[1:]) / centres[:-1] * 100.0


def cycle_frequencies(time, positive, negative):
    """Return the centre time and frequency of every whole cycle of a differential signal."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    edges = crossings(time, positive - negative, 0.0, "rise")
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising zero crossings")
    return (edges[:-1] + edges[1:]) / 2, 1 / np.diff(edges)


def step_lag(centres, frequencies, step_at, end, window, fraction=0.9, least=0.002):
    """Return the time from a control step until the cycle frequency first completes a fraction of its change.

    The level before is the mean of the cycles centred within window before step_at, the level
    after the mean of those within window before end.  A change under least of the level before
    is no step response and fails.
    """
    centres = np.asarray(centres, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if centres.ndim != 1 or centres.shape != frequencies.shape or centres.size < 2:
        raise MeasurementError("centres and frequencies must be equal 1-D arrays")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("cycle data holds non-finite values")
    if not step_at + window < end:
        raise MeasurementError("the window after the step is longer than the run after it")
    before = frequencies[(centres >= step_at - window) & (centres < step_at)]
    after = frequencies[(centres >= end - window) & (centres < end)]
    if before.size < 3 or after.size < 3:
        raise MeasurementError(f"{before.size} cycles before and {after.size} after the step, need 3 each")
    start, final = before.mean(), after.mean()
    change = final - start
    if abs(change) < least * start:
        raise MeasurementError(f"frequency moves {change / start:+.2%}, no step to time")
    following = (centres >= step_at) & (centres < end)
    progress = (frequencies[following] - start) / change
    reached = np.nonzero(progress >= fraction)[0]
    if reached.size == 0:
        raise MeasurementError(f"the cycle frequency never completes {fraction:.0%} of its change")
    return float(centres[following][reached[0]] - step_at)
