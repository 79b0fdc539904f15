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
    totals = [n for n in names if not any(n.startswith(other + "_") for other in names if other != n)]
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


def ring_phase_rate(weights, low, white, white_cross):
    """Return the density of the phase rate (rad^2/s^2/Hz) from the two nodes of a stage.

    weights[side][j] is the phase per charge (rad/C) of side p or n at phase sample j,
    low[side][j] its node's current noise density (A^2/Hz) over the offsets, white[side][j]
    the density at the ring's frequency, and white_cross[j] the real cross density of the
    two sides there.  White noise reaches the phase through the cycle's mean square of the
    weighted current, with both sides' correlation.  Low-frequency noise, flicker above
    all, reaches it only through the cycle's mean of the signed weighted amplitude (the
    Gamma_dc term), counted for each side as the excess over its white level.
    """
    weights = np.asarray(weights, dtype=float)
    low = np.asarray(low, dtype=float)
    white = np.asarray(white, dtype=float)
    cross = np.asarray(white_cross, dtype=float)
    if weights.shape != white.shape or weights.shape[0] != 2 or low.shape[:2] != weights.shape:
        raise measure.MeasurementError("weights, low and white noise must be given for both sides at every phase")
    if np.any(low < 0) or np.any(white < 0):
        raise measure.MeasurementError("a noise density is negative")
    power = weights[0] ** 2 * white[0] + weights[1] ** 2 * white[1] + 2 * weights[0] * weights[1] * cross
    rate = np.full(low.shape[2], float(np.mean(power)))
    for side in range(2):
        coherent = np.mean(weights[side][:, None] * np.sqrt(low[side]), axis=0) ** 2
        rate += np.maximum(0.0, coherent - np.mean(weights[side] * np.sqrt(white[side])) ** 2)
    return rate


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
