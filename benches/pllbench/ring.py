"""Ring frequency at given band, vint and vprop offset, with its bias and real loads."""

import numpy as np

from pllbench import measure, seed, spice, stimulus

# A tiny shunt on every node lets the combined blocks reach their operating point
CONVERGENCE = ".options rshunt=1e12\n"

# An operating point that only the transient fallback found is not a DC point, so the ring
# would start from somewhere else than in a run of its own
FALLBACK = "Transient op started"

STEP = 5e-12
STOP = 6e-9
SETTLE = 2e-9


# Kick levels under vcc, 30 mV apart about the balanced level of the 0.45 V swing
KICK_HIGH = 0.21
KICK_LOW = 0.24


def kick(instance, vcc):
    """Start one ring stage 30 mV apart, so the ring starts at once.

    From its balanced operating point the ring grows only from numerical noise, which
    takes several nanoseconds in the slow bands.  A kick off the balanced level, or one
    of 40 mV or more, stopped the operating point of band 0 at fast from converging.
    """
    return f".ic v({instance}.ap)={vcc - KICK_HIGH:.4f} v({instance}.an)={vcc - KICK_LOW:.4f}\n"


def circuit(title, vdd, vcc, band, vint, vprop, nodeset):
    """Return the deck's head and circuit: bias, ring, div4 and outbuf with the fabric load.

    vprop is the source value of vprop above vref, a level or a transient function.
    """
    text = spice.deck_head(title)
    text += stimulus.supplies(vdd, vcc)
    text += stimulus.logic_input("en", "bias_en", vdd)
    text += stimulus.logic_input("gate", "gate_en", vdd)
    text += stimulus.logic_input("hold", "gate_hold", 0)
    text += stimulus.code_inputs("band", "band", band, stimulus.BAND_BITS, vdd)
    text += "".join(stimulus.logic_input(n, n, 0) for n in ("preset0", "preset1"))
    text += ("Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
             "XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u\n"
             "XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u\n"
             f"Vvint vint 0 {vint}\n"
             f"Vvprop vprop vref {vprop}\n"
             "Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_vco tap_divp tap_divn tap_outp tap_outn"
             " vcc vdd 0 vco\n"
             "Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc 0 div4\n"
             "Xout tap_outp tap_outn gate_en gate_hold outp outn iref_out vcc vdd 0 outbuf\n"
             "Cfabp outp 0 100f\nCfabn outn 0 100f\n")
    return text + CONVERGENCE + kick("xvco", vcc) + nodeset


def deck(vdd, vcc, point, nodeset, bands=None, data="ring"):
    """Bias, ring, div4 and outbuf with the fabric load at one (band, vint, offset) point.

    With bands given, the deck runs one transient for each band in turn, each from its own
    operating point, and writes ring0.dat, ring1.dat and so on (data names the files).
    """
    band, vint, offset = point
    bands = [band] if bands is None else list(bands)
    text = circuit("Ring frequency point", vdd, vcc, bands[0], vint, offset, nodeset)
    text += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "save v(tap_divp) v(tap_divn) v(vref)\n")
    for index, code in enumerate(bands):
        if index:
            text += "".join(f"alter vband{bit} dc = {vdd * value}\n"
                            for bit, value in enumerate(stimulus.bits(code, stimulus.BAND_BITS)))
        text += (f"tran {STEP} {STOP} 0 {STEP}\n"
                 f"wrdata {data}{index}.dat v(tap_divp) v(tap_divn) v(vref)\n"
                 "destroy all\n")
    return text + ".endc\n.end\n"


def frequencies(vdd, vcc, points, name, bias=None, data="ring", seeds=None):
    """Return the frequency of each (band, vint, vprop - vref) point and the bias's vref.

    Points of one vint and offset share a seed and one ngspice run, in which every band
    starts from its own operating point, because the band code moves no DC node but the
    band inputs (28 uV at most at slow).  Each vint and offset has a seed of its own,
    because the combined blocks fail Newton at slow and fast from the plain start and a
    seed from another vint is not close enough.  bias is a (block, values) pair of a bias
    solved at this corner, which callers with several point sets can share.  data names the
    runs' data files, so that two calls with other names and data may run at once.  seeds is a
    dict that keeps each vint and offset's node sets for the caller's later calls at this
    corner, such as the steps of a band search.
    """
    folder = spice.work_dir()
    if bias is None:
        block = seed.bias_block(vdd, vcc, name=f"{name}_seed_bias")
        bias = (block, seed.solve(block))
    bias_point = seed.bias_point(bias[1])

    # Group the points by vint and offset, keeping their order
    groups = {}
    for index, (band, vint, offset) in enumerate(points):
        groups.setdefault((vint, offset), []).append(index)

    result = [None] * len(points)
    vref = None
    count = 0
    for number, ((vint, offset), members) in enumerate(groups.items()):
        bands = [points[index][0] for index in members]

        # Seed the group from the bias and from the ring on the measured currents
        if seeds is not None and (vint, offset) in seeds:
            nodes = seeds[(vint, offset)]
        else:
            block = seed.ring_block(vdd, vcc, bias_point, bands[0], vint, offset, name=f"{name}_seed{number}")
            nodes = seed.merge([bias, (block, seed.solve(block))])
            if seeds is not None:
                seeds[(vint, offset)] = nodes

        # Run every band of the group and read the ring taps
        paths = [folder / f"{data}{k}.dat" for k in range(len(bands))]
        for path in paths:
            path.unlink(missing_ok=True)
        text = spice.run(deck(vdd, vcc, points[members[0]], seed.nodeset_lines(nodes), bands, data), f"{name}{number}")
        if FALLBACK in text:
            raise spice.SimulationError(f"ngspice run {name}{number}: {text.count(FALLBACK)} operating point(s) "
                                        "ended in the transient fallback")
        for path, index in zip(paths, members):
            wave = spice.read_wrdata(path, ["p", "n", "vref"])
            keep = wave["time"] > SETTLE
            result[index] = measure.ring_frequency(wave["time"][keep], wave["p"][keep], wave["n"][keep])
            vref = float(wave["vref"][-1])
            count += 1
            band, vint, offset = points[index]
            print(f"{name}: point {count}/{len(points)} band {band} vint {vint:.3f} V "
                  f"offset {offset:+.3f} V: {result[index] / 1e9:.4f} GHz\n", end="", flush=True)
    return result, vref


def search_band(table, target):
    """Return the band that the logic's search keeps for a table of frequencies at vint = vref.

    A binary search over band[3:0] keeps a bit while the band is still at or above the
    target (higher codes are slower), then the next slower code is counted too and the
    nearer of the two is kept.
    """
    if len(table) != 16:
        raise measure.MeasurementError(f"need 16 band frequencies, got {len(table)}")
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if table[trial] >= target:
            code = trial
    neighbour = min(code + 1, 15)
    return min((code, neighbour), key=lambda c: abs(table[c] - target))


# A band within this fraction of the target can count either side of it: one count of the
# 64-cycle window for the count's phase, and one more for the model's table against the run's
SEARCH_MARGIN = 2 / 64


class Unmeasured(Exception):
    """Bands that the search may ask for have no frequency yet."""

    def __init__(self, bands):
        super().__init__(f"bands {sorted(bands)} are not measured")
        self.bands = set(bands)


def search_outcomes(table, target, margin=SEARCH_MARGIN):
    """Return every band the logic's search may count and every band it may keep.

    The search is followed down both sides of a comparison whenever the band lies within
    margin of the target, and both neighbours may be kept when their distances to the
    target differ by less than twice that.  table maps a band to its frequency.  The
    bands it lacks on any path are raised together as Unmeasured.
    """
    missing = set()

    def frequency(band):
        value = table.get(band)
        if value is None:
            missing.add(band)
        return value

    def sides(band):
        value = frequency(band)
        if value is None:
            return []
        return [above for above in (True, False)
                if (above and value > target * (1 - margin)) or (not above and value < target * (1 + margin))]

    counted, kept = set(), set()
    codes = {0}
    for bit in (3, 2, 1, 0):
        following = set()
        for code in codes:
            trial = code | (1 << bit)
            counted.add(trial)
            following.update(trial if above else code for above in sides(trial))
        codes = following
    for code in codes:
        neighbour = min(code + 1, 15)
        counted.update((code, neighbour))
        low, high = frequency(code), frequency(neighbour)
        if low is None or high is None:
            continue
        low, high = abs(low - target), abs(high - target)
        if low <= high + 2 * margin * target:
            kept.add(code)
        if high <= low + 2 * margin * target:
            kept.add(neighbour)
    if missing:
        raise Unmeasured(missing)
    return counted, kept


def preset_for(vints, freqs, target):
    """Return the vint that gives the target on a three-point tuning curve, and the gain there."""
    if len(vints) != 3 or len(freqs) != 3:
        raise measure.MeasurementError("need three points of the tuning curve")
    fit = np.polyfit(vints, freqs, 2)
    roots = [r.real for r in np.roots(np.polysub(fit, [0, 0, target])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if min(vints) - 0.1 <= r <= max(vints) + 0.1]
    if not roots:
        raise measure.MeasurementError(f"the band does not reach {target / 1e9:.3f} GHz near its window")
    middle = vints[1]
    preset = min(roots, key=lambda r: abs(r - middle))
    return float(preset), float(np.polyval(np.polyder(fit), preset))
