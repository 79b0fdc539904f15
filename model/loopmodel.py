"""Linear model of the dual-path charge-pump loop."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal


@dataclass
class Loop:
    """Loop parameters in SI units.

    i_int, i_prop   integral and proportional pump currents (A)
    k_int, k_prop   ring gain through vint and through vprop (Hz/V)
    r, c1, c2       filter resistor (ohm) and capacitors (F)
    n               feedback ratio
    """

    i_int: float
    i_prop: float
    k_int: float
    k_prop: float
    r: float
    c1: float
    c2: float
    n: int

    def __post_init__(self):
        for name in ("i_int", "i_prop", "k_int", "k_prop", "r", "c1", "c2", "n"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive finite number, got {value!r}")

    def open_loop(self):
        """Return numerator and denominator of G(s) = theta_fb / theta_error.

        The PFD and pumps give i/(2 pi) per radian.  vint integrates the integral
        current on C1; vprop sees the proportional current on R parallel C2.  The
        ring turns volts into 2 pi K/s radians, and the divider takes 1/N:

            G(s) = [i_int k_int / (s C1) + i_prop k_prop R / (1 + s R C2)] / (N s)
        """
        a_int = self.i_int * self.k_int / self.c1
        a_prop = self.i_prop * self.k_prop * self.r
        tau2 = self.r * self.c2
        numerator = np.array([a_prop + a_int * tau2, a_int]) / self.n
        denominator = np.array([tau2, 1.0, 0.0, 0.0])
        return numerator, denominator

    def zero_hz(self):
        """Return the loop zero, 1/(R (C2 + K C1)) for equal ring gains."""
        a_int = self.i_int * self.k_int / self.c1
        a_prop = self.i_prop * self.k_prop * self.r
        return a_int / (a_prop + a_int * self.r * self.c2) / (2 * math.pi)

    def pole_hz(self):
        """Return the second pole, 1/(R C2)."""
        return 1.0 / (2 * math.pi * self.r * self.c2)

    def closed_loop(self):
        """Return H(s) = G/(1+G), output phase over reference phase divided by N."""
        numerator, denominator = self.open_loop()
        return numerator, np.polyadd(denominator, numerator)

    def error_transfer(self):
        """Return E(s) = 1/(1+G), phase error over reference phase."""
        numerator, denominator = self.open_loop()
        return denominator, np.polyadd(denominator, numerator)

    def response(self, frequencies):
        """Return |H| in dB at the given frequencies (Hz)."""
        numerator, denominator = self.closed_loop()
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        return 20 * np.log10(np.abs(np.polyval(numerator, s) / np.polyval(denominator, s)))

    def frequency_grid(self, points_per_decade=1000):
        """Return a frequency grid (Hz) from the loop's own poles and zeros.

        A fixed grid misses a loop that is scaled far from the plan's numbers, and the
        -3 dB search then wraps to the wrong end, so the grid spans three decades
        either side of every open- and closed-loop root.
        """
        numerator, denominator = self.closed_loop()
        roots = np.concatenate([np.roots(numerator), np.roots(denominator)])
        corners = np.abs(roots[np.abs(roots) > 0]) / (2 * math.pi)
        corners = np.append(corners, [self.zero_hz(), self.pole_hz()])
        if corners.size == 0 or not np.all(np.isfinite(corners)):
            raise ValueError("the loop has no finite corner frequency to build a grid on")
        low = math.floor(math.log10(corners.min())) - 3
        high = math.ceil(math.log10(corners.max())) + 3
        return np.logspace(low, high, (high - low) * points_per_decade + 1)

    def bandwidth_and_peaking(self):
        """Return the closed-loop -3 dB frequency (Hz) and the peaking (dB)."""
        frequencies = self.frequency_grid()
        gain = self.response(frequencies)
        if abs(gain[0]) > 0.01:
            raise ValueError(f"closed loop starts at {gain[0]:.3f} dB, not 0 dB, at the grid's low end")
        below = np.nonzero(gain < -3.0)[0]
        if below.size == 0:
            raise ValueError("closed loop never falls 3 dB below its low-frequency gain")
        k = below[0]
        f0, f1 = math.log10(frequencies[k - 1]), math.log10(frequencies[k])
        g0, g1 = gain[k - 1], gain[k]
        bandwidth = 10 ** (f0 + (-3.0 - g0) * (f1 - f0) / (g1 - g0))
        return bandwidth, max(0.0, float(np.max(gain)))

    def crossover_and_margin(self):
        """Return the unity-gain frequency of G (Hz) and its phase margin (degrees)."""
        numerator, denominator = self.open_loop()
        frequencies = self.frequency_grid()
        s = 2j * math.pi * frequencies
        g = np.polyval(numerator, s) / np.polyval(denominator, s)
        below = np.nonzero(np.abs(g) < 1.0)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("open-loop gain does not cross unity inside the grid")
        k = below[0]
        return frequencies[k], 180.0 + math.degrees(np.angle(g[k]))

    def phase_response(self, start, drift, times):
        """Return the phase error t_fb - t_ref when the loop closes at time zero.

        Without the loop the error would start at start (s) and grow by drift
        (s per s, from a free-running fb period that differs from the reference's).
        The loop passes that open error through E(s).
        """
        times = np.asarray(times, dtype=float)
        numerator, denominator = self.error_transfer()
        open_error = start + drift * times
        _, response, _ = signal.lsim(signal.lti(numerator, denominator), open_error, times)
        return response

    def phase_step(self, step, times):
        """Return the phase error t_fb - t_ref after the reference moves earlier by step (s)."""
        return self.phase_response(step, 0.0, times)

    def cycle_errors(self, first, drift, cycles, period, input_capacitance=0.0, lag=0.0):
        """Return the errors t_fb - t_ref of cycles reference edges.

        The loop closes at the first edge, with vint and vprop where the free run left them,
        and drift is the free-running fb period's error (s per s).  Each edge's pump pulse
        is short against R C2, so its charge lands at the fb edge: the integral part steps
        vint and holds, the proportional part steps vprop and decays through R.  The ring
        input capacitance loads both nodes, and the ring's frequency follows its inputs
        through a first-order lag (s).
        """
        if cycles < 2 or not (period > 0 and lag >= 0 and math.isfinite(first) and math.isfinite(drift)):
            raise ValueError("need two cycles or more, a positive period, no negative lag and finite start values")
        c_int = self.c1 + input_capacitance
        c_prop = self.c2 + input_capacitance
        tau = self.r * c_prop
        decay = math.exp(-period / tau)
        target = self.n / period

        # Keep the lag off the filter's own time constant, where the two exponentials merge
        if lag and abs(lag - tau) < 1e-3 * tau:
            lag = tau * 1.001
        lag_decay = math.exp(-period / lag) if lag else 0.0

        errors = [first]
        vint = vprop = 0.0
        seen_int = seen_prop = 0.0
        for _ in range(cycles - 1):
            error = errors[-1]
            vint += self.i_int * error / c_int
            vprop += self.i_prop * error / c_prop

            # Areas of what the ring follows over this period, and where its inputs end up
            if lag:
                seen_int_area = vint * period + (seen_int - vint) * lag * (1.0 - lag_decay)
                seen_int = vint + (seen_int - vint) * lag_decay
                forced = vprop * tau / (tau - lag)
                seen_prop_area = forced * tau * (1.0 - decay) + (seen_prop - forced) * lag * (1.0 - lag_decay)
                seen_prop = forced * decay + (seen_prop - forced) * lag_decay
            else:
                seen_int_area, seen_prop_area = vint * period, vprop * tau * (1.0 - decay)
            errors.append(error + drift * period - (self.k_int * seen_int_area + self.k_prop * seen_prop_area) / target)
            vprop *= decay
        return np.array(errors)


def plan_loop(n=32):
    """Return the loop with the numbers of the plan at typical."""
    return Loop(i_int=12e-6, i_prop=96e-6, k_int=1.7e9, k_prop=1.7e9,
                r=2.7e3, c1=28.8e-12, c2=3.6e-12, n=n)
