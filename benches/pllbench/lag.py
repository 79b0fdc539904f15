"""Ring frequency step response to vprop."""

from pllbench import measure, ring, seed, spice

STEP = 5e-12
UP_AT = 12e-9
DOWN_AT = 20e-9
STOP = 28e-9
EDGE = 20e-12
WINDOW = 1.5e-9


def deck(vdd, vcc, band, vint, size, nodeset):
    """Bias, ring, div4 and outbuf as the ring bench has them, with vprop stepped up by size and back."""
    steps = (f"0 0 {UP_AT} 0 {UP_AT + EDGE} {size} {DOWN_AT} {size} {DOWN_AT + EDGE} 0")
    text = ring.circuit("Ring frequency step response to vprop", vdd, vcc, band, vint, f"pwl({steps})", nodeset)
    text += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "save v(tap_divp) v(tap_divn) v(vprop) v(vref)\n"
             f"tran {STEP} {STOP} 0 {STEP}\n"
             "wrdata step.dat v(tap_divp) v(tap_divn) v(vprop) v(vref)\n"
             ".endc\n.end\n")
    return text


def run(vdd, vcc, band, size):
    """Return the cycle centres and frequencies of a run at vint = vref with vprop stepped by size."""
    block = seed.bias_block(vdd, vcc, name="step_seed_bias")
    bias = (block, seed.solve(block))
    point = seed.bias_point(bias[1])
    vint = point.levels["vref"]
    ring_block = seed.ring_block(vdd, vcc, point, band, vint, 0.0, name="step_seed_ring")
    nodes = seed.merge([bias, (ring_block, seed.solve(ring_block))])
    path = spice.work_dir() / "step.dat"
    path.unlink(missing_ok=True)
    text = spice.run(deck(vdd, vcc, band, vint, size, seed.nodeset_lines(nodes)), "step")
    if ring.FALLBACK in text:
        raise spice.SimulationError("the step run's operating point ended in the transient fallback")
    wave = spice.read_wrdata(path, ["p", "n", "vprop", "vref"])
    return vint, measure.cycle_frequencies(wave["time"], wave["p"], wave["n"])


def worst(lags):
    """Return the name and value of the longest lag."""
    if not lags:
        raise measure.MeasurementError("no lag measured")
    name = max(lags, key=lambda key: lags[key])
    return name, lags[name]
