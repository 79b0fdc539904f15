"""Settling loop with a fitted behavioural ring and dividers."""

import functools
import math

import numpy as np

from behavioural.swap import TRANSISTOR_PUMP
from pllbench import blocks, measure, seed, spice, stimulus

F_REF = 100e6

# Ring bench points of the chosen band's tuning curve
CURVE_VINTS = (blocks.VINT_LOW, 0.4, blocks.VINT_HIGH)

# Edge steepness of the behavioural fb source, about 50 ps from 10 to 90%
SHARPNESS = 70

# The pumps idle for three reference cycles and are enabled mid-cycle, as in the transistor loop
REF_DELAY = 5e-9
ENABLE_AT = REF_DELAY + 3 / F_REF - 4e-9


class Ring:
    """Ring and dividers as one phase integrator, fitted to the blocks at one corner.

    The delay from the ring to fb is left out.  It is under 1 ns and costs about half
    a degree of phase at the 2.9 MHz crossover.
    """

    def __init__(self, operating, ratio):
        fit = np.polyfit(CURVE_VINTS, operating["curve"], 2)
        self.ratio = ratio
        self.preset = operating["preset"]
        self.k_int = float(np.polyval(np.polyder(fit), self.preset))
        self.curvature = float(fit[0])
        self.k_prop = operating["k_prop"]
        self.vref = operating["vref"]
        self.target = ratio * F_REF
        self.offset = float(np.polyval(fit, self.preset)) - self.target
        if abs(self.offset) > 1e-6 * self.target:
            raise measure.MeasurementError(f"the fitted curve misses the target by {self.offset:.0f} Hz at the preset")

    def lines(self, vdd, first_edge):
        """Return the phase integrator and the fb driver, with fb rising first at first_edge."""
        x = f"(v(vint) - {self.preset:.9f})"
        deviation = (f"{self.k_int:.6e} * {x} + {self.curvature:.6e} * {x} * {x}"
                     f" + {self.k_prop:.6e} * (v(vprop) - v(vref))")

        # Integrate only the phase that fb gains on the reference, in fb cycles on 1 nF, so that
        # the node stays near zero and the solver's relative tolerance does not blur it
        text = f"Bphase 0 dphase I = 1e-9 * ({deviation}) / {self.ratio}\nCphase dphase 0 1n\n"
        phase = f"({F_REF:.6e} * time + v(dphase) - {F_REF * first_edge:.9f})"
        driver = stimulus.clock_driver("fb", "fb", vdd, 0, 1 / F_REF).splitlines()
        driver[0] = f"Bfb fb_src 0 V = {vdd / 2} * (1 + tanh({SHARPNESS} * sin({2 * math.pi:.12f} * {phase})))"
        text += "\n".join(driver) + "\n"

        # Gm inputs of the ring
        text += f"Cgm_int vint 0 {blocks.GM_INPUT_CAPACITANCE}\nCgm_prop vprop 0 {blocks.GM_INPUT_CAPACITANCE}\n"
        return text


@functools.lru_cache
def nodeset(vdd, vcc, preset, trim):
    """Return node sets from the operating points of the bias and of the detector, pumps and filter."""
    bias = seed.bias_block(vdd, vcc, name="settle_seed_bias")
    bias_values = seed.solve(bias)
    point = seed.bias_point(bias_values)
    detector = seed.detector_block(vdd, vcc, point, preset, trim, 0.0, vdd, name="settle_seed_detector")
    return seed.nodeset_lines(seed.merge([(bias, bias_values), (detector, seed.solve(detector))]))


def deck(vdd, vcc, ring, trim, ref_delay, fb_first, enable_at, stop, max_step, options):
    text = spice.deck_head("Settling loop, transistor pfd, pumps, filter and bias, fitted behavioural ring")
    text += stimulus.supplies(vdd, vcc)
    text += stimulus.clock_driver("ref", "ref", vdd, ref_delay, 1 / F_REF)
    text += (f"Ven en_src 0 pwl(0 0 {enable_at} 0 {enable_at + 100e-12} {vdd})\n"
             "Ren en_src en 1k\n")
    text += stimulus.logic_input("bias", "bias_en", vdd)
    text += stimulus.logic_input("winclr", "winclr", 0)
    text += stimulus.logic_input("clip", "clip", 0)
    text += stimulus.code_inputs("preset", "preset", 0, 2, vdd)
    text += stimulus.code_inputs("trim", "trim", trim, stimulus.TRIM_BITS, vdd)
    text += "Xpfd ref fb winclr clip up upb dn dnb win vdd 0 pfd\n"
    text += TRANSISTOR_PUMP
    text += ring.lines(vdd, fb_first)
    text += nodeset(vdd, vcc, ring.preset, trim)

    # Hold vprop at vref too: with vint alone held the bias does not reach its operating point
    text += (f".ic v(vint)={ring.preset} v(vprop)={ring.vref} v(dphase)=0\n"
             f".nodeset v(vint)={ring.preset}\n"
             f".options {options}\n"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "save v(ref) v(fb) v(vint) v(vprop) v(vref) v(dphase)\n"
             f"tran 5p {stop} 0 {max_step}\n"
             "wrdata settle.dat v(ref) v(fb) v(vint) v(vprop) v(vref) v(dphase)\n"
             ".endc\n.end\n")
    return text


def run(vdd, vcc, ring, trim, step, stop, max_step, options="rshunt=1e12", name="settle"):
    """Run the settling loop with the reference step ahead of fb and return its waveforms."""
    (spice.work_dir() / "settle.dat").unlink(missing_ok=True)
    spice.run(deck(vdd, vcc, ring, trim, REF_DELAY, REF_DELAY + step, ENABLE_AT, stop, max_step, options), name)
    return spice.read_wrdata(spice.work_dir() / "settle.dat", ["ref", "fb", "vint", "vprop", "vref", "dphase"])
