"""Phase noise from impulse sensitivity, device noise and the loop's transfers."""

import math
from pathlib import Path

import numpy as np

from pllbench import measure, spice

BOLTZMANN = 1.380649e-23
POINTS_PER_DECADE = 200


class NoiseFileError(measure.MeasurementError):
    """A noise file that is missing, garbled or short of the vectors asked for."""


# Noise files

def read_raw(path):
    """Return every vector of an ASCII raw file of one real-valued plot, by lower-case name."""
    if not Path(path).is_file():
        raise NoiseFileError(f"no noise file {path}")
    return spice.read_raw(path, NoiseFileError)


def device_spectra(vectors, scope):
    """Return each device's output noise power density (unit^2/Hz), by its name under scope.

    ngspice lists a device's total as onoise_<type>.<path>.<model> beside its parts, whose
    names extend the total's with _<part>; only totals are kept.  Devices inside a kit
    subcircuit (the npn13G2's resistors) go to that instance.  The totals must add up to
    onoise_spectrum.
    """
    if "onoise_spectrum" not in vectors:
        raise NoiseFileError("noise file has no onoise_spectrum")
    names = [n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    known = set(names)
    totals = [n for n in names if not any(n[:k] in known for k in range(1, len(n)) if n[k] == "_")]
    result = {}
    for name in totals:
        path = name[len("onoise_"):].split(".")
        key = _instance(path, scope)
        result[key] = result.get(key, 0.0) + vectors[name] ** 2
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(result.values()) if result else np.zeros_like(total)
    if not np.allclose(summed, total, rtol=0.02, atol=1e-40):
        worst = float(np.max(np.abs(summed / np.maximum(total, 1e-300) - 1)))
        raise NoiseFileError(f"device noise adds up to {worst:.1%} off the total")
    return result


def _instance(path, scope):
    if len(path) >= 3 and path[1] == scope:
        return path[2]
    if len(path) >= 2 and path[1] != scope:
        return "bench." + path[1]
    return "bench." + path[0]


# Impulse sensitivity

def isf_from_kicks(ref_edges, kicked_edges, kicks, charge, period, settle_cycles=2.0):
    """Return kick phases (rad) and the phase shift per charge (rad/C) of each kick.

    ref_edges and kicked_edges are the rising differential crossings of an unkicked and a
    kicked copy of the ring in one transient.  Kick k's shift is the change of the mean
    edge offset between the window before kick k and the window before kick k+1, each
    from settle_cycles after the kick before.  A later edge is a phase lag.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if ref_edges.size < 4 or kicked_edges.size < 4 or kicks.size < 2:
        raise measure.MeasurementError("too few edges or kicks for the impulse sensitivity")
    if not charge > 0 or not period > 0:
        raise measure.MeasurementError("charge and period must be positive")

    def offset(start, stop):
        chosen = ref_edges[(ref_edges > start) & (ref_edges < stop)]
        if chosen.size < 1:
            raise measure.MeasurementError(f"no edges between {start:.4g} and {stop:.4g} s")
        index = np.searchsorted(kicked_edges, chosen)
        pairs = []
        for edge, k in zip(chosen, index):
            near = [kicked_edges[j] for j in (k - 1, k) if 0 <= j < kicked_edges.size]
            nearest = min(near, key=lambda t: abs(t - edge))
            if abs(nearest - edge) > 0.25 * period:
                raise measure.MeasurementError(f"kicked edge {abs(nearest - edge) * 1e12:.1f} ps from the reference")
            pairs.append(nearest - edge)
        return float(np.mean(pairs))

    starts = np.concatenate([[ref_edges[0] - period / 2], kicks])
    stops = np.concatenate([kicks, [ref_edges[-1] + period / 2]])
    offsets = [offset(start + (settle_cycles * period if k else 0.0), stop - 0.05 * period)
               for k, (start, stop) in enumerate(zip(starts, stops))]
    shifts = -2 * math.pi * np.diff(offsets) / period

    # Phase of each kick after the reference copy's last rising edge
    before = np.searchsorted(ref_edges, kicks) - 1
    if np.any(before < 0):
        raise measure.MeasurementError("a kick comes before the first reference edge")
    phases = 2 * math.pi * ((kicks - ref_edges[before]) / period % 1.0)
    return phases, shifts / charge


def isf_statistics(phases, sensitivity):
    """Return the rms and mean of a sampled periodic function over one cycle (trapezoid, wrapped)."""
    order = np.argsort(phases)
    theta = np.asarray(phases, dtype=float)[order]
    values = np.asarray(sensitivity, dtype=float)[order]
    theta = np.concatenate([theta, [theta[0] + 2 * math.pi]])
    values = np.concatenate([values, [values[0]]])
    mean = np.trapezoid(values, theta) / (2 * math.pi)
    rms = math.sqrt(np.trapezoid(values ** 2, theta) / (2 * math.pi))
    return rms, mean


def periodic_interp(phases, sensitivity, at):
    order = np.argsort(phases)
    return np.interp(np.asarray(at) % (2 * math.pi), np.asarray(phases)[order], np.asarray(sensitivity)[order],
                     period=2 * math.pi)


def phase_noise_dbc(gamma_rms, current_psd, q_max, offset):
    """Return L(offset) in dBc/Hz of a white current on a node: Gamma_rms^2 (i^2/df) / (2 q_max^2 dw^2)."""
    omega = 2 * math.pi * np.asarray(offset, dtype=float)
    return 10 * np.log10(gamma_rms ** 2 * current_psd / (2 * q_max ** 2 * omega ** 2))


def white_phase_rate(weights, white, white_cross):
    """Return the cycle's mean of the weighted white power (rad^2/s^2/Hz) of the two nodes of a stage.

    weights[side][j] is the phase per charge (rad/C) of side p or n at phase sample j,
    white[side][j] its node's current density (A^2/Hz) at the ring's frequency and
    white_cross[j] the real cross density of the two sides there.
    """
    weights = np.asarray(weights, dtype=float)
    white = np.asarray(white, dtype=float)
    cross = np.asarray(white_cross, dtype=float)
    if weights.ndim != 2 or weights.shape[0] != 2 or weights.shape != white.shape or cross.shape != weights.shape[1:]:
        raise measure.MeasurementError("weights, white noise and cross density must be given for both sides at every phase")
    if weights.shape[1] < 1 or not (np.all(np.isfinite(weights)) and np.all(np.isfinite(white))
                                    and np.all(np.isfinite(cross))):
        raise measure.MeasurementError("a weight or white density is missing or not finite")
    if np.any(white < 0):
        raise measure.MeasurementError("a noise density is negative")
    power = weights[0] ** 2 * white[0] + weights[1] ** 2 * white[1] + 2 * weights[0] * weights[1] * cross
    return float(np.mean(power))


def ring_phase_rate(weights, low, white, white_cross):
    """Return the density of the phase rate (rad^2/s^2/Hz) from the two nodes of a stage.

    White noise reaches the phase through the cycle's mean square of the weighted current,
    with both sides' correlation (white_phase_rate).  Low-frequency noise, flicker above
    all, reaches it only through the cycle's mean of the signed weighted amplitude (the
    Gamma_dc term), counted for each side as the excess over its white level.  low[side][j]
    is the node's current density over the offsets.
    """
    weights = np.asarray(weights, dtype=float)
    low = np.asarray(low, dtype=float)
    white = np.asarray(white, dtype=float)
    if weights.shape != white.shape or weights.shape[0] != 2 or low.shape[:2] != weights.shape:
        raise measure.MeasurementError("weights, low and white noise must be given for both sides at every phase")
    if np.any(low < 0) or np.any(white < 0):
        raise measure.MeasurementError("a noise density is negative")
    rate = np.full(low.shape[2], white_phase_rate(weights, white, white_cross))
    for side in range(2):
        coherent = np.mean(weights[side][:, None] * np.sqrt(low[side]), axis=0) ** 2
        rate += np.maximum(0.0, coherent - np.mean(weights[side] * np.sqrt(white[side])) ** 2)
    return rate


# Ring symmetry

def node_lags(time, waves, period, start, reference="ap", cycles=2, steps=720, match=0.1):
    """Return, for each node, the lag (rad in [0, 2 pi)) at which it repeats the reference: node(t) = ref(t + lag).

    The lag is the best match of the node's waveform to the shifted reference over the
    given cycles from start.  A node that repeats no shift of the reference to within
    match of its swing fails.
    """
    time = np.asarray(time, dtype=float)
    if reference not in waves:
        raise measure.MeasurementError(f"no waveform of the reference node {reference}")
    if not period > 0 or time.size < 2 or start < time[0] or start + (cycles + 1) * period > time[-1]:
        raise measure.MeasurementError("the waveforms do not cover the cycles asked for")
    samples = start + np.arange(cycles * 200) * period / 200
    shifts = np.arange(steps) * period / steps
    reference_wave = np.asarray(waves[reference], dtype=float)
    if reference_wave.shape != time.shape:
        raise measure.MeasurementError(f"waveform {reference} does not match the time axis")
    shifted = np.interp(samples[None, :] + shifts[:, None], time, reference_wave)
    swing = float(np.ptp(shifted[0]))
    if not swing > 0:
        raise measure.MeasurementError(f"the reference node {reference} does not swing")
    lags = {}
    for node, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise measure.MeasurementError(f"waveform {node} is missing samples or not finite")
        error = np.sqrt(np.mean((shifted - np.interp(samples, time, wave)) ** 2, axis=1))
        k = int(np.argmin(error))
        if error[k] > match * swing:
            raise measure.MeasurementError(f"{node} repeats no shift of {reference} "
                                           f"(closest {error[k] / swing:.0%} of the swing)")
        # Refine between the grid points on a parabola
        before, here, after = error[k - 1], error[k], error[(k + 1) % steps]
        curvature = before - 2 * here + after
        offset = 0.5 * (before - after) / curvature if curvature > 0 else 0.0
        lags[node] = float((2 * math.pi * (k + offset) / steps) % (2 * math.pi))
    return lags


def ring_slots(lags, stages, tolerance):
    """Return each node's lag in slots of 1/(2 x stages) of a cycle; fail unless the ring repeats itself every slot.

    stages lists each stage's (p, n) nodes, stage a first.  Every node must sit within
    tolerance (rad) of a whole slot, the nodes must fill every slot once, ap must be
    slot 0 and each stage's two nodes must be half a cycle apart.
    """
    count = 2 * len(stages)
    slot = 2 * math.pi / count
    nodes = [node for stage in stages for node in stage]
    missing = [node for node in nodes if node not in lags]
    if missing:
        raise measure.MeasurementError(f"no lag measured for {missing}")
    slots = {}
    for node in nodes:
        index = int(round(lags[node] / slot)) % count
        off = (lags[node] - index * slot + math.pi) % (2 * math.pi) - math.pi
        if abs(off) > tolerance:
            raise measure.MeasurementError(f"{node} lags {math.degrees(lags[node]):.1f} deg, "
                                           f"{math.degrees(off):+.1f} deg off a whole {360 / count:.0f} deg slot")
        slots[node] = index
    if slots[stages[0][0]] != 0:
        raise measure.MeasurementError(f"the reference {stages[0][0]} is not at slot 0")
    if sorted(slots.values()) != list(range(count)):
        raise measure.MeasurementError(f"the nodes do not fill every slot once: {slots}")
    for p, n in stages:
        if (slots[n] - slots[p]) % count != len(stages):
            raise measure.MeasurementError(f"{p} and {n} are not half a cycle apart: {slots}")
    return slots


def stage_samples(held, lags, stages, white, diff, low=None):
    """Return samples of stage a over the cycle from every stage at every held point.

    held[j] is the phase (rad after ap's rising crossing) of held point j, lags[node] the
    node's lag behind ap, white[j][node] the node's white density there (A^2/Hz), diff[j][p]
    the density of p less n of the stage whose p node is p, and low[j][node] (optional) the
    node's density over the offsets.  Node p at held phase theta is stage a's p side at
    theta + lags[p]; each stage gives that sample and its mirror half a cycle on, with the
    sides swapped.  Returns the sample phases, the phases at which each side's impulse
    sensitivity is read, the white and low densities of each side, the cross density and
    the held point of every sample.
    """
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < 1 or len(white) != held.size or len(diff) != held.size:
        raise measure.MeasurementError("white and difference densities must be given at every held point")
    if low is not None and len(low) != held.size:
        raise measure.MeasurementError("low-frequency densities must be given at every held point")
    phases, weight_phases, whites, lows, cross, index = [], [[], []], [[], []], [[], []], [], []
    for j, theta in enumerate(held):
        for p, n in stages:
            try:
                density = {node: float(white[j][node]) for node in (p, n)}
                difference = float(diff[j][p])
                shift = {node: float(lags[node]) for node in (p, n)}
                spectrum = {node: np.asarray(low[j][node], dtype=float) for node in (p, n)} if low is not None else None
            except (KeyError, TypeError, ValueError) as reason:
                raise measure.MeasurementError(f"held point {j}: no density for stage {p}/{n} ({reason})") from None
            values = list(density.values()) + [difference]
            if not all(math.isfinite(v) and v >= 0 for v in values):
                raise measure.MeasurementError(f"held point {j}: a density of stage {p}/{n} is negative or not finite")

            # Take the cross density from p, n and p less n, never above full correlation
            correlated = 0.5 * (density[p] + density[n] - difference)
            bound = math.sqrt(density[p] * density[n])
            if abs(correlated) > 1.01 * bound + 1e-60:
                raise measure.MeasurementError(f"held point {j}: stage {p}/{n} correlates above 1 "
                                               f"({correlated:.3e} against {bound:.3e})")
            correlated = max(-bound, min(bound, correlated))

            for near, far in ((p, n), (n, p)):
                phases.append((theta + shift[near]) % (2 * math.pi))
                weight_phases[0].append(theta + shift[near])
                weight_phases[1].append(theta + shift[far])
                whites[0].append(density[near])
                whites[1].append(density[far])
                if spectrum is not None:
                    lows[0].append(spectrum[near])
                    lows[1].append(spectrum[far])
                cross.append(correlated)
                index.append(j)
    result = dict(phase=np.array(phases), weight_phase=np.array(weight_phases), white=np.array(whites),
                  cross=np.array(cross), held=np.array(index))
    if low is not None:
        try:
            result["low"] = np.array(lows, dtype=float)
        except ValueError:
            raise measure.MeasurementError("low-frequency densities differ in length") from None
        if result["low"].ndim != 3:
            raise measure.MeasurementError("low-frequency densities differ in length")
    return result


def subset(samples, held_points):
    """Return the samples of the given held points only."""
    keep = np.isin(samples["held"], list(held_points))
    if not np.any(keep):
        raise measure.MeasurementError(f"no samples at held points {sorted(held_points)}")
    result = {}
    for name, value in samples.items():
        if name == "low":
            result[name] = value[:, keep]
        elif name in ("weight_phase", "white"):
            result[name] = value[..., keep]
        else:
            result[name] = value[keep]
    return result


# Spectra split and gated

def split_flicker(frequencies, psd):
    """Return (a, b) of a/f + b fitted to a density by least squares on the relative error, a and b never negative."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.shape != psd.shape or frequencies.ndim != 1 or frequencies.size < 3:
        raise measure.MeasurementError("a spectrum to split needs three or more points, one density a frequency")
    if not (np.all(np.isfinite(psd)) and np.all(np.isfinite(frequencies))) or np.any(psd <= 0) or np.any(frequencies <= 0):
        raise measure.MeasurementError("a spectrum to split must be positive and finite")
    columns = np.stack([1 / (frequencies * psd), 1 / psd], axis=1)
    target = np.ones_like(psd)

    # Fit both, and one alone where the other comes out negative
    candidates = []
    for used in ((0, 1), (0,), (1,)):
        solution, *_ = np.linalg.lstsq(columns[:, used], target, rcond=None)
        if np.all(solution >= 0) and np.any(solution > 0):
            coefficients = np.zeros(2)
            coefficients[list(used)] = solution
            residual = float(np.sum((columns @ coefficients - 1) ** 2))
            candidates.append((residual, coefficients))
    if not candidates:
        raise measure.MeasurementError("no 1/f and white levels fit the spectrum")
    _, (a, b) = min(candidates, key=lambda item: item[0])
    return float(a), float(b)


def gated_psd(frequencies, psd, duty, at):
    """Return a source's density at the offsets at when it flows only a fraction duty of each cycle.

    White noise is gated as duty, slow noise (the excess over the fitted white level) as
    duty squared, because it stays nearly constant through each on-time.  Where the
    spectrum falls below the fitted white level, all of it counts as white.
    """
    if not (isinstance(duty, (int, float)) and 0 < duty <= 1):
        raise measure.MeasurementError(f"on-time fraction {duty!r} is not within (0, 1]")
    white, slow = flicker_split_at(frequencies, psd, at)
    return duty * white + duty ** 2 * slow


def flicker_split_at(frequencies, psd, at):
    """Return the white part and the slow excess over it of a density, at the offsets at."""
    _, level = split_flicker(frequencies, psd)
    total = loglog(frequencies, psd, at)
    white = np.minimum(total, level)
    return white, total - white


# Loop shaping and integration

def grid(f_low, f_high):
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high), int(round(decades * POINTS_PER_DECADE)) + 1)


def loglog(frequencies, values, at):
    """Interpolate a positive spectrum on log-log axes; outside the points the ends are held."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.size < 2 or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a spectrum needs two or more positive finite points")
    order = np.argsort(frequencies)
    return np.exp(np.interp(np.log(at), np.log(frequencies[order]), np.log(values[order])))


def jitter_seconds(frequencies, phase_psd, carrier):
    """Return the rms jitter of a one-sided phase spectrum (rad^2/Hz) integrated over its grid."""
    power = np.trapezoid(np.asarray(phase_psd, dtype=float), np.asarray(frequencies, dtype=float))
    if not (power >= 0 and math.isfinite(power)):
        raise measure.MeasurementError(f"integrated phase noise is {power}")
    return math.sqrt(power) / (2 * math.pi * carrier)


def transfers(loop, frequencies):
    """Return the loop's error transfer 1/(1+G) and closed transfer G/(1+G) at frequencies."""
    numerator, denominator = loop.open_loop()
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    g = np.polyval(numerator, s) / np.polyval(denominator, s)
    return 1 / (1 + g), g / (1 + g)


def pump_transfers(loop, frequencies):
    """Return the output phase per pump noise current (rad/A), integral and proportional path."""
    error, _ = transfers(loop, frequencies)
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    integral = 2 * math.pi * loop.k_int / (s ** 2 * loop.c1) * error
    proportional = 2 * math.pi * loop.k_prop * loop.r / ((1 + s * loop.r * loop.c2) * s) * error
    return integral, proportional


def resistor_transfer(loop, frequencies):
    """Return the output phase per volt of noise in series with the filter resistor (rad/V)."""
    error, _ = transfers(loop, frequencies)
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    return 2 * math.pi * loop.k_prop / ((1 + s * loop.r * loop.c2) * s) * error


def sampled_edge_psd(sigma, rate):
    """Return the one-sided phase density (rad^2/Hz) of white edge jitter sigma (s) sampled at rate."""
    return 2 * (2 * math.pi * rate * sigma) ** 2 / rate


def larger_jitter(by_gain):
    """Return (gain, jitter) of the loop gain whose jitter is the larger."""
    if not by_gain:
        raise measure.MeasurementError("no loop's jitter to compare")
    for gain, value in by_gain.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise measure.MeasurementError(f"jitter {value!r} at loop gain {gain} is not a measurement")
    gain = max(by_gain, key=lambda key: by_gain[key])
    return gain, by_gain[gain]
