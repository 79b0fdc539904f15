"""Random jitter estimate of the locked loop at one corner and ratio."""

import dataclasses
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from loopmodel import Loop  # noqa: E402
from pllbench import blocks, cli, corner, measure, modelbench, probe, ring, seed, spice, stimulus  # noqa: E402
from pllbench import phasenoise  # noqa: E402

F_REF = 100e6
F_LOW, F_HIGH = 10e3, 50e6

# Logic's gain count: fb edges over 384 reference cycles at vlo and at vhi
GAIN_WINDOW = 384
GAIN_NOMINAL_X16 = 630
TRIM_OFFSET = 8
TRIM_CODES = 32

# Frequency sensitivities: a transient pair for each
SENS_STEP = 5e-12
SENS_STOP = 8e-9
SENS_SETTLE = 3e-9
TAIL_STEP = 30e-6
GATE_STEP = 10e-3
PROP_STEP = 20e-3

# A DC current into ap moves the ring by the cycle's mean phase per charge, a check of the kicks
NODE_STEP = 20e-6

# Impulse sensitivity: 20 kicks a few cycles apart, phases spread over one cycle
KICKS = 20
KICK_SPACING = 4
KICK_START = 4e-9
KICK_WIDTH = 2e-12
KICK_CHARGES = {"h": 0.5e-15, "f": 1.0e-15}
STEPS_PER_CYCLE = 200
LINEARITY_LIMIT = 0.10

# Detector's UP and DN overlap
OVERLAP_EDGE = 2e-9

# Noise at held points of the cycle.  The ring is its own image every sixth of a cycle with
# its nodes relabelled, so points spread over one sixth and read at all six nodes give
# six phases of stage a each.  HELD_POINTS must be even, so that the former 12-phase
# sampling (every 30 degrees) is a subset and can be logged beside the estimate.
HELD_POINTS = 8
COARSE_PHASES = 12
LAG_TOLERANCE = math.radians(10)
NOISE_SWEEP = "dec 5 10k 50meg"
COPIES = ("r",) + tuple(KICK_CHARGES)
STAGES = tuple(zip(probe.RING_NODES[0::2], probe.RING_NODES[1::2]))

# Loops that shape the ring: the model's gain and a weaker one, as the ten-cycle runs fit
LOOP_GAINS = (1.0, 0.8)

# Edge allowance of the phase detector and dividers: kT/C on a 5 fF node with a 30 ps
# edge, for 12 CMOS and CML stages between the reference and fb.  Nothing simulates it.
EDGE_NODE_F = 5e-15
EDGE_TIME = 30e-12
EDGE_STAGES = 12

CATEGORIES = ("ring", "tail", "gm", "replica", "bias")


def log(message):
    print(f"noise: {message}\n", end="", flush=True)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# Operating point as the logic would pick it

class BandTable:
    """Band frequencies at vint = vref, each measured when the search first asks for it."""

    def __init__(self, measure_point):
        self.measure_point = measure_point
        self.values = {}

    def __len__(self):
        return 16

    def __getitem__(self, band):
        if band not in self.values:
            self.values[band] = self.measure_point(band)
        return self.values[band]


def gain_count(frequency, ratio_value):
    return math.floor(frequency / ratio_value / F_REF * GAIN_WINDOW)


def trim_code(difference):
    """Return the logic's trim for a gain count difference: 8 + trim = round(630 / difference)."""
    if difference <= 0:
        raise measure.MeasurementError(f"gain count difference {difference} is not positive: cal_fail")
    remainder, divisor, quotient = 2 * GAIN_NOMINAL_X16 + difference, 2 * difference, 0
    while remainder >= divisor and quotient < 40:
        remainder -= divisor
        quotient += 1
    if not TRIM_OFFSET <= quotient < TRIM_OFFSET + TRIM_CODES:
        raise measure.MeasurementError(f"gain count difference {difference} gives quotient {quotient}: cal_fail")
    return quotient - TRIM_OFFSET


def operating_point(vdd, vcc, ratio_value, bias):
    target = ratio_value * F_REF
    point = seed.bias_point(bias[1])
    vref, vlo, vhi = (point.levels[name] for name in ("vref", "vlo", "vhi"))

    # Seed vint = vref once for every step of the search, since the band code moves no DC node
    seeds = {}

    def frequencies(points, name):
        return ring.frequencies(vdd, vcc, points, name, bias, seeds=seeds)[0]

    # Binary band search at vint = vref
    table = BandTable(lambda band: frequencies([(band, vref, 0.0)], f"band{band}")[0])
    band = ring.search_band(table, target)
    log(f"band search keeps band {band} after {len(table.values)} points")

    # Gain count at vlo and vhi, preset and gains at the target
    low, high = frequencies([(band, vlo, 0.0), (band, vhi, 0.0)], "gain")
    preset, k_int = ring.preset_for([vlo, vref, vhi], [low, table[band], high], target)
    difference = gain_count(high, ratio_value) - gain_count(low, ratio_value)
    trim = trim_code(difference)
    log(f"vlo {vlo:.4f} V {low / 1e9:.4f} GHz, vhi {vhi:.4f} V {high / 1e9:.4f} GHz: gain count difference "
        f"{difference}, trim {trim}")
    log(f"preset vint {preset:.4f} V, {k_int / 1e9:.3f} GHz/V on vint")
    return dict(band=band, preset=preset, k_int=k_int, trim=trim, vref=vref, point=point)


# Decks around the probe copy of the ring

def probe_nets(ports, suffix=""):
    """Map the probe's ports to top-level nets; each copy gets its own nets by suffix."""
    fixed = {"vcc": "vcc", "vdd": "vdd", "vss": "0"}
    common = ("vint", "vprop", "vref", "band0", "band1", "band2", "band3", "preset0", "preset1")
    nets = {}
    for port in ports:
        if port in fixed:
            nets[port] = fixed[port]
        elif port in common:
            nets[port] = port
        else:
            nets[port] = port + suffix
    return nets


def probe_line(name, ports, nets):
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {probe.PROBE_NAME}\n"


def common_inputs(vdd, vcc, band, preset):
    text = stimulus.supplies(vdd, vcc)
    text += stimulus.code_inputs("band", "band", band, stimulus.BAND_BITS, vdd)
    text += "".join(stimulus.logic_input(n, n, 0) for n in ("preset0", "preset1"))
    return text + f"Vvint vint 0 dc {preset} ac 1\nVvprop vprop vref 0\n"


def sensing_deck(vdd, vcc, op, ports, nodeset, steps, options):
    """Bias, probe ring, div4 and outbuf; one transient for each step of tail current, gate, vprop and ap current."""
    nets = probe_nets(ports)
    text = spice.deck_head("Ring frequency sensitivity to tail current and load gate", [op["probe_path"]])
    text += common_inputs(vdd, vcc, op["band"], op["preset"])
    text += stimulus.logic_input("en", "bias_en", vdd) + stimulus.logic_input("gate", "gate_en", vdd)
    text += stimulus.logic_input("hold", "gate_hold", 0)
    text += ("Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
             "XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u\n"
             "XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u\n")
    nets["iref"] = "iref_vco"
    text += probe_line("Xvco", ports, nets)
    text += sense_sources() + "Inode_ap 0 ap dc 0\n"
    text += ("Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc 0 div4\n"
             "Xout tap_outp tap_outn gate_en gate_hold outp outn iref_out vcc vdd 0 outbuf\n"
             "Cfabp outp 0 100f\nCfabn outn 0 100f\n")
    text += f".options {options}\n"
    text += f".ic v(ap)={vcc - ring.KICK_HIGH:.4f} v(an)={vcc - ring.KICK_LOW:.4f}\n" + nodeset
    text += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave v(tap_divp) v(tap_divn)\n"
    for index, (tail, gate, prop, node) in enumerate(steps):
        text += "".join(f"alter iinj_{e} dc = {tail}\n" for e in probe.EMITTERS)
        text += f"alter vloadgate dc = {gate}\nalter vvprop dc = {prop}\nalter inode_ap dc = {node}\n"
        text += (f"tran {SENS_STEP} {SENS_STOP} 0 {SENS_STEP}\n"
                 f"wrdata sens{index}.dat v(tap_divp) v(tap_divn)\ndestroy all\n")
    return text + ".endc\n.end\n"


def sense_sources(suffix=""):
    text = ""
    for e in probe.EMITTERS:
        text += f"Vtail_{e}{suffix} {e}{suffix} {e}_tail{suffix} 0\nIinj_{e}{suffix} {e}{suffix} 0 dc 0\n"
    return text + f"Vloadgate{suffix} gate_load{suffix} gate_net{suffix} dc 0\n"


def probe_seed(vdd, vcc, op, ports, name):
    """Solve the probe ring with div4 and outbuf on the measured bias currents, under the sensing deck's names."""
    point = op["point"]
    nets = probe_nets(ports)
    nets["iref"] = "iref_vco"
    body = f".include {op['probe_path']}\n" + common_inputs(vdd, vcc, op["band"], op["preset"])
    body += stimulus.logic_input("gate", "gate_en", vdd)
    body += stimulus.logic_input("hold", "gate_hold", 0)
    body += f"Vvref vref 0 {point.levels['vref']}\n"
    body += point.feed("vco") + point.feed("div") + point.feed("out")
    body += probe_line("Xvco", ports, nets) + sense_sources()
    body += ("Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc 0 div4\n"
             "Xout tap_outp tap_outn gate_en gate_hold outp outn iref_out vcc vdd 0 outbuf\n")
    top = [nets[p] for p in ports if nets[p] not in ("vcc", "vdd", "0") and not p.startswith(("band", "preset"))]
    top = [net for net in top if net not in ("vint", "vprop", "vref")]
    block = seed.Block(name, body, seed.scoped(("xvco", "xdiv4", "xout"), ""),
                       seed.scoped(tuple(top) + ("div4p", "div4n", "iref_div", "iref_out"), ""))
    return block, seed.solve(block)


# The sensing deck solves a new operating point for each step.  At slow, N = 28 the load-gate
# step's point failed gmin and source stepping under the plain shunt in a deck whose vint
# differed from a converging one in the 16th digit only, and 500 Newton iterations solved it.
SENSE_OPTIONS = ("rshunt=1e12", "rshunt=1e12 itl1=500", "rshunt=1e11")


def sensitivities(vdd, vcc, op, ports, bias):
    """Return the ring frequency and its change per ampere of summed tail current and per volt on the load gate."""
    block, values = probe_seed(vdd, vcc, op, ports, "sense_seed")
    nodeset = seed.nodeset_lines(seed.merge([bias, (block, values)]))
    folder = spice.work_dir()
    steps = [(0.0, 0.0, 0.0, 0.0), (TAIL_STEP, 0.0, 0.0, 0.0), (0.0, GATE_STEP, 0.0, 0.0), (0.0, 0.0, PROP_STEP, 0.0),
             (0.0, 0.0, 0.0, NODE_STEP)]
    for index in range(len(steps)):
        (folder / f"sens{index}.dat").unlink(missing_ok=True)
    for options in SENSE_OPTIONS:
        try:
            text = spice.run(sensing_deck(vdd, vcc, op, ports, nodeset, steps, options), "sense")
            break
        except spice.SimulationError as error:
            if not any(sign in str(error).lower() for sign in ("op failed", "timestep too small")):
                raise
            log(f"sensing deck without an operating point under .options {options}: {str(error)[:80]}")
    else:
        raise spice.SimulationError(f"no operating point for the sensing deck with any of {SENSE_OPTIONS}")
    if ring.FALLBACK in text:
        raise spice.SimulationError("the sensing deck's operating point came from the transient fallback")
    result = []
    for index in range(len(steps)):
        data = spice.read_wrdata(folder / f"sens{index}.dat", ["p", "n"])
        keep = data["time"] > SENS_SETTLE
        result.append(measure.ring_frequency(data["time"][keep], data["p"][keep], data["n"][keep]))
    f0 = result[0]
    per_amp = (result[1] - f0) / (len(probe.EMITTERS) * TAIL_STEP)
    per_volt = (result[2] - f0) / GATE_STEP
    op["k_prop"] = (result[3] - f0) / PROP_STEP
    if not op["k_prop"] > 0:
        raise measure.MeasurementError(f"the ring does not speed up with vprop: {op['k_prop'] / 1e9:.3f} GHz/V")
    log(f"ring at {f0 / 1e9:.4f} GHz: {per_amp * 1e-6 / 1e6:.3f} MHz/uA of summed tail current "
        f"({(result[1] - f0) / 1e6:+.2f} MHz for {TAIL_STEP * 1e6:.0f} uA a tail), "
        f"{per_volt * 1e-9:.3f} MHz/mV on the load gate ({(result[2] - f0) / 1e6:+.2f} MHz), "
        f"{op['k_prop'] / 1e9:.3f} GHz/V on vprop")
    op["node_shift"] = result[4] - f0
    return f0, per_amp, per_volt


# Impulse sensitivity

def isf_deck(vdd, vcc, op, ports, nodeset, period, stop):
    text = spice.deck_head("Ring impulse sensitivity from charge kicks", [op["probe_path"]])
    text += common_inputs(vdd, vcc, op["band"], op["preset"])
    text += f"Vvref vref 0 {op['point'].levels['vref']}\n"
    kicks = kick_times(period)
    for copy in COPIES:
        nets = probe_nets(ports, "_" + copy)
        for e in probe.EMITTERS:
            nets[f"{e}_tail"] = nets[e]
        nets["gate_load"] = nets["gate_net"]
        text += probe_line(f"X{copy}", ports, nets)
        text += f"Iref_{copy} 0 {nets['iref']} {op['point'].currents['vco']}\n"
        text += "".join(f"Ctap_{t}_{copy} {nets[t]} 0 10f\n" for t in ("tap_divp", "tap_divn", "tap_outp", "tap_outn"))
        text += f".ic v(ap_{copy})={vcc - ring.KICK_HIGH:.4f} v(an_{copy})={vcc - ring.KICK_LOW:.4f}\n"
        if copy in KICK_CHARGES:
            peak = KICK_CHARGES[copy] / KICK_WIDTH
            points = ["0 0"]
            for t in kicks:
                points.append(f"{t - KICK_WIDTH:.6e} 0 {t:.6e} {peak:.6e} {t + KICK_WIDTH:.6e} 0")
            text += f"Ikick_{copy} 0 ap_{copy} pwl({' '.join(points)})\n"
    text += ring.CONVERGENCE + nodeset
    saved = " ".join(f"v({node}_{copy})" for copy in COPIES for node in probe.RING_NODES)
    step = period / STEPS_PER_CYCLE
    text += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption method=trap\n"
             f"save {saved}\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata isf.dat {saved}\n.endc\n.end\n")
    return text, kicks


def kick_times(period):
    return KICK_START + np.arange(KICKS) * (KICK_SPACING + 1.0 / KICKS) * period


def isf_seed(vdd, vcc, op, ports):
    """Solve one copy, then place its voltages on every copy."""
    point = op["point"]
    nets = probe_nets(ports, "_r")
    for e in probe.EMITTERS:
        nets[f"{e}_tail"] = nets[e]
    nets["gate_load"] = nets["gate_net"]
    body = f".include {op['probe_path']}\n" + common_inputs(vdd, vcc, op["band"], op["preset"])
    body += f"Vvref vref 0 {point.levels['vref']}\n"
    body += probe_line("Xr", ports, nets) + f"Iref_r 0 {nets['iref']} {point.currents['vco']}\n"
    top = sorted({nets[p] for p in ports if nets[p].endswith("_r")})
    block = seed.Block("isf_seed", body, {"xr": "xr"}, {net: net for net in top})
    values = seed.solve(block)
    solved = []
    for copy in COPIES:
        renamed = seed.Block(block.name, body, {"xr": f"x{copy}"}, {net: net[:-2] + "_" + copy for net in top})
        solved.append((renamed, values))
    return seed.nodeset_lines(seed.merge(solved))


def impulse_sensitivity(vdd, vcc, op, ports, f_estimate):
    period = 1.0 / f_estimate
    stop = kick_times(period)[-1] + (KICK_SPACING + 1) * period
    nodeset = isf_seed(vdd, vcc, op, ports)
    path = spice.work_dir() / "isf.dat"
    path.unlink(missing_ok=True)
    deck, kicks = isf_deck(vdd, vcc, op, ports, nodeset, period, stop)
    started = cpu_seconds()
    spice.run(deck, "isf")
    names = [f"{node}_{copy}" for copy in COPIES for node in probe.RING_NODES]
    data = spice.read_wrdata(path, names)
    time = data["time"]
    edges = {copy: measure.crossings(time, data[f"ap_{copy}"] - data[f"an_{copy}"], 0.0, "rise") for copy in COPIES}
    reference = edges["r"]
    reference = reference[reference > KICK_START - 2 * period]
    measured = float(np.mean(np.diff(reference)))
    result = {}
    for copy, charge in KICK_CHARGES.items():
        phases, sensitivity = phasenoise.isf_from_kicks(reference, edges[copy], kicks, charge, measured)
        result[copy] = (phases, sensitivity)
    rms = {copy: phasenoise.isf_statistics(*result[copy])[0] for copy in KICK_CHARGES}
    spread = abs(rms["f"] / rms["h"] - 1)
    log(f"impulse sensitivity from {KICKS} kicks a copy at {1 / measured / 1e9:.4f} GHz "
        f"({cpu_seconds() - started:.0f} CPU-s): rms {rms['h'] * 1e-15:.4f} rad/fC at 0.5 fC, "
        f"{rms['f'] * 1e-15:.4f} rad/fC at 1 fC ({spread:.1%} apart)")
    if spread > LINEARITY_LIMIT:
        raise measure.MeasurementError(f"kicks of 0.5 and 1 fC disagree by {spread:.1%}; the kicks are not small")
    phases, sensitivity = result["f"]
    return dict(phases=phases, sensitivity=sensitivity, period=measured, time=time, data=data,
                edges=reference, linearity=spread, kicks=kicks)


def ring_lags(isf):
    """Return each ring node's lag behind ap, read off the unkicked copy, after checking the ring's symmetry."""
    waves = {node: isf["data"][f"{node}_r"] for node in probe.RING_NODES}
    lags = phasenoise.node_lags(isf["time"], waves, isf["period"], isf["edges"][-5])
    slots = phasenoise.ring_slots(lags, STAGES, LAG_TOLERANCE)
    log("ring nodes lag ap by " + ", ".join(f"{node} {math.degrees(lags[node]):.1f}" for node in probe.RING_NODES)
        + f" deg (slots {slots})")
    return lags


def hold_levels(isf):
    """Return the ring node levels and the phase (rad after ap's rising crossing) at HELD_POINTS points of one sixth."""
    edges, period = isf["edges"], isf["period"]
    start = edges[-2]
    phases = 2 * math.pi / len(probe.RING_NODES) * np.arange(HELD_POINTS) / HELD_POINTS
    times = start + phases / (2 * math.pi) * period
    levels = [{node: float(np.interp(t, isf["time"], isf["data"][f"{node}_r"])) for node in probe.RING_NODES}
              for t in times]
    return levels, phases


def charge_capacity(isf, kicks, charge):
    """Return q_max of ap: its capacitance from the step of each kick times its amplitude.

    The step is read one kick width after the kick's end against the unkicked copy, before
    the node's RC (about 70 ps) has taken much of it back, so the capacitance reads a few
    percent high.  It only normalises the logged Gamma; the estimate uses the phase per
    charge directly.
    """
    time, data = isf["time"], isf["data"]
    steps = [float(np.interp(t + 2 * KICK_WIDTH, time, data["ap_f"] - data["ap_r"])
                   - np.interp(t - KICK_WIDTH, time, data["ap_f"] - data["ap_r"])) for t in kicks]
    if min(steps) <= 0:
        raise measure.MeasurementError("a charge kick into ap did not raise it")
    capacitance = charge / float(np.mean(steps))
    amplitude = 0.5 * float(np.ptp(data["ap_r"][time > isf["edges"][-3]]))
    return capacitance * amplitude, capacitance, amplitude


# Device noise

def noise_deck(vdd, vcc, op, ports, nodeset, levels, per_amp, per_volt, f0, newton=True, analyses=True):
    nets = probe_nets(ports)
    nets["iref"] = "iref_vco"
    nets["gate_load"] = "gate_net"
    text = spice.deck_head("Device noise of the ring nodes and the bias path", [op["probe_path"]])
    text += common_inputs(vdd, vcc, op["band"], op["preset"])
    text += stimulus.logic_input("en", "bias_en", vdd)
    text += "Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
    for output in ("pump", "div", "c2c", "out"):
        text += f"XDload_{output} iref_{output} iref_{output} 0 0 sg13_lv_nmos w=20u l=1u\n"
    text += probe_line("Xvco", ports, nets)
    text += "".join(f"Ctap_{t} {t} 0 10f\n" for t in ("tap_divp", "tap_divn", "tap_outp", "tap_outn"))
    text += "".join(f"Vtail_{e} {e} {e}_tail 0\n" for e in probe.EMITTERS)
    text += "".join(f"Vhold_{node} {node} 0 dc {levels[0][node]:.6f}\n" for node in probe.RING_NODES)

    # Each ring node's current, each stage's p less n, and the frequency noise of the summed
    # tails and the load gate in Hz
    text += "".join(f"Hn_{node} n_{node} 0 Vhold_{node} 1\n" for node in probe.RING_NODES)
    text += "".join(f"Hd1_{p} d1_{p} 0 Vhold_{p} 1\nHd_{p} d_{p} d1_{p} Vhold_{n} -1\n" for p, n in STAGES)
    text += (f"Hta nta 0 Vtail_ea {per_amp:.6e}\nHtb ntb nta Vtail_eb {per_amp:.6e}\n"
             f"Htc ntc ntb Vtail_ec {per_amp:.6e}\nEg nf ntc gate_net vcc {per_volt:.6e}\n")
    text += ring.CONVERGENCE + ("" if newton else NO_NEWTON) + nodeset
    text += ".control\nset num_threads=1\nset filetype=ascii\n"
    if not analyses:
        return text + "op\n.endc\n.end\n"
    single = f"lin 1 {f0:.6e} {f0:.6e}"
    runs = [(node, f"n_{node}", NOISE_SWEEP) for node in probe.RING_NODES]
    runs += [(f"{node}_w", f"n_{node}", single) for node in probe.RING_NODES]
    runs += [(f"d_{p}_w", f"d_{p}", single) for p, _ in STAGES]
    runs += [("f", "nf", NOISE_SWEEP)]
    for index, level in enumerate(levels):
        text += "".join(f"alter vhold_{node} dc = {level[node]:.6f}\n" for node in probe.RING_NODES)
        for tag, output, sweep in runs:
            text += (f"noise v({output}) vvint {sweep} 1\nsetplot noise1\n"
                     f"write noise{index}_{tag}.raw\ndestroy all\n")
    return text + ".endc\n.end\n"


GMIN_STEPPING = "Starting dynamic gmin stepping"
NO_NEWTON = ".options noopiter\n"


def newton_failed(log_text):
    """Return whether an operating point of the log needed gmin stepping after the plain Newton start."""
    if "Doing analysis" not in log_text and "No. of Data Rows" not in log_text:
        raise spice.SimulationError("the operating-point log shows no analysis")
    return GMIN_STEPPING in log_text


def noise_seed(vdd, vcc, op, ports, levels):
    point = op["point"]
    nets = probe_nets(ports)
    nets["iref"] = "iref_vco"
    nets["gate_load"] = "gate_net"
    body = f".include {op['probe_path']}\n" + common_inputs(vdd, vcc, op["band"], op["preset"])
    body += f"Vvref vref 0 {point.levels['vref']}\n" + point.feed("vco")
    body += probe_line("Xvco", ports, nets)
    body += "".join(f"Vtail_{e} {e} {e}_tail 0\n" for e in probe.EMITTERS)
    body += "".join(f"Vhold_{node} {node} 0 dc {levels[0][node]:.6f}\n" for node in probe.RING_NODES)
    top = ["gate_net"] + [f"{e}_tail" for e in probe.EMITTERS]
    block = seed.Block("noise_seed", body, {"xvco": "xvco"}, {net: net for net in top})
    return block, seed.solve(block)


def device_noise(vdd, vcc, op, ports, bias, categories, levels, per_amp, per_volt, f0):
    """Return, at every held point, each node's and each stage's noise by part, and the bias path's frequency noise."""
    block, values = noise_seed(vdd, vcc, op, ports, levels)
    nodeset = seed.nodeset_lines(seed.merge([bias, (block, values)]))
    folder = spice.work_dir()
    for path in folder.glob("noise*_*.raw"):
        path.unlink()
    started = cpu_seconds()

    # Skip the plain Newton start of every analysis where it fails at the first held point.  At slow
    # (105 C) it failed at all 128 operating points of the deck and cost three quarters of its CPU
    # before the gmin stepping that found each point.
    probe_text = spice.run(noise_deck(vdd, vcc, op, ports, nodeset, levels, per_amp, per_volt, f0, analyses=False),
                           "device_noise_start")
    newton = not newton_failed(probe_text)
    if not newton:
        log("the plain Newton start failed at the first held point, so every analysis starts with gmin stepping")
    spice.run(noise_deck(vdd, vcc, op, ports, nodeset, levels, per_amp, per_volt, f0, newton), "device_noise")
    simulated = cpu_seconds()

    def grouped(index, tag):
        vectors = phasenoise.read_raw(folder / f"noise{index}_{tag}.raw")
        spectra = phasenoise.device_spectra(vectors, "xvco")
        groups = {name: np.zeros_like(vectors["frequency"]) for name in CATEGORIES + ("bench",)}
        for device, psd in spectra.items():
            if device in categories:
                groups[categories[device]] += psd
            elif device == "bench.xbias":
                groups["bias"] += psd
            else:
                groups["bench"] += psd
        return vectors["frequency"], groups

    def at_carrier(index, tag):
        return {name: float(psd[0]) for name, psd in grouped(index, tag)[1].items()}

    result = []
    for index in range(len(levels)):
        entry = dict(low={}, white={}, diff={})
        for node in probe.RING_NODES:
            entry["sweep"], entry["low"][node] = grouped(index, node)
            entry["white"][node] = at_carrier(index, f"{node}_w")
        for p, _ in STAGES:
            entry["diff"][p] = at_carrier(index, f"d_{p}_w")
        entry["f"] = grouped(index, "f")
        result.append(entry)
    log(f"device noise at {len(levels)} held points: {simulated - started:.0f} CPU-s in ngspice, "
        f"{cpu_seconds() - simulated:.0f} CPU-s reading")
    return result


# In-band sources

def pump_noise_deck(vdd, vcc, preset, trim, nodeset):
    deck = spice.deck_head("Pump output noise with UP and DN on")
    deck += stimulus.supplies(vdd, vcc)
    deck += stimulus.logic_input("en", "bias_en", vdd) + stimulus.logic_input("pen", "pen", vdd)
    deck += stimulus.code_inputs("trim", "trim", trim, stimulus.TRIM_BITS, vdd)
    deck += "".join(stimulus.logic_input(n, n, vdd) for n in ("up", "dn"))
    deck += "".join(stimulus.logic_input(n, n, 0) for n in ("upb", "dnb"))
    deck += ("Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
             + "".join(f"XD{o} iref_{o} iref_{o} 0 0 sg13_lv_nmos w=20u l=1u\n" for o in ("vco", "div", "out", "c2c"))
             + f"Vvint vint 0 dc {preset} ac 1\nVvprop vprop vref 0\n"
             "Xpump up upb dn dnb pen trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump\n"
             "Hint nint 0 Vvint 1\nHprop nprop 0 Vvprop 1\n")
    deck += ring.CONVERGENCE + nodeset
    deck += ".control\nset num_threads=1\nset filetype=ascii\n"
    for tag in ("int", "prop"):
        deck += f"noise v(n{tag}) vvint {NOISE_SWEEP} 1\nsetplot noise1\nwrite pump_{tag}.raw\ndestroy all\n"
    return deck + ".endc\n.end\n"


def pump_noise(vdd, vcc, preset, trim):
    folder = spice.work_dir()
    for tag in ("int", "prop"):
        (folder / f"pump_{tag}.raw").unlink(missing_ok=True)
    nodeset = blocks.pump_filter_seed(vdd, vcc, preset, trim)
    spice.run(pump_noise_deck(vdd, vcc, preset, trim, nodeset), "pump_noise")
    result = {}
    for tag in ("int", "prop"):
        vectors = phasenoise.read_raw(folder / f"pump_{tag}.raw")
        result[tag] = (vectors["frequency"], vectors["onoise_spectrum"] ** 2)
    return result


def overlap_deck(vdd):
    deck = spice.deck_head("UP and DN overlap at zero phase error")
    deck += f"Vvdd vdd 0 {vdd}\nVvbench vbench 0 {vdd}\nVclr winclr 0 0\nVclip clip 0 0\n"
    deck += stimulus.clock_driver("r", "ref", vdd, OVERLAP_EDGE, 1 / F_REF)
    deck += stimulus.clock_driver("f", "fb", vdd, OVERLAP_EDGE, 1 / F_REF)
    deck += "Xpfd ref fb winclr clip up upb dn dnb win vdd 0 pfd\n"
    deck += "".join(f"C{pin} {pin} 0 20f\n" for pin in ("up", "upb", "dn", "dnb")) + "Cwin win 0 5f\n"
    names = ("uprise", "upfall", "dnrise", "dnfall")
    deck += ".control\nset num_threads=1\n" + "".join(f"let {name} = -1\n" for name in names)
    deck += f"tran 5p {OVERLAP_EDGE + 3e-9}\n"
    for name in names:
        signal, edge = name[:2], name[2:]
        deck += f"meas tran {name} when v({signal})={vdd / 2} {edge}=1 td={OVERLAP_EDGE - 0.5e-9}\n"
    deck += "".join(f'echo "{name} = $&{name}"\n' for name in names)
    return deck + ".endc\n.end\n", names


def detector_overlap(vdd):
    """Return the time UP and DN are both high at zero phase error, the pumps' on time in lock."""
    deck, names = overlap_deck(vdd)
    values = blocks.parse_echo(spice.run(deck, "overlap"), names)
    if min(values.values()) < 0:
        raise measure.MeasurementError(f"an UP or DN edge at zero phase error was not found: {values}")
    overlap = min(values["upfall"], values["dnfall"]) - max(values["uprise"], values["dnrise"])
    if not 0 < overlap < 5e-9:
        raise measure.MeasurementError(f"UP and DN overlap {overlap * 1e9:.3f} ns")
    log(f"UP and DN overlap {overlap * 1e9:.3f} ns at zero phase error")
    return overlap


# Budget

def node_samples(noise, held, lags, group, frequencies=None):
    """Return stage a's samples of one part's node noise; with frequencies, its low-frequency noise too."""
    white = [{node: entry["white"][node][group] for node in probe.RING_NODES} for entry in noise]
    diff = [{p: entry["diff"][p][group] for p, _ in STAGES} for entry in noise]
    low = None
    if frequencies is not None:
        low = [{node: phasenoise.loglog(entry["sweep"], entry["low"][node][group], frequencies)
                for node in probe.RING_NODES} for entry in noise]
    return phasenoise.stage_samples(held, lags, STAGES, white, diff, low)


def node_phase_noise(isf, samples, frequencies, stages=len(STAGES)):
    """Return the free-running phase density (rad^2/Hz) of node sources through the impulse sensitivity.

    Samples with low-frequency densities also reach the phase through the mean weight;
    without them only the white level counts.
    """
    weights = [phasenoise.periodic_interp(isf["phases"], isf["sensitivity"], samples["weight_phase"][side])
               for side in range(2)]
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    if "low" in samples:
        rate = phasenoise.ring_phase_rate(weights, samples["low"], samples["white"], samples["cross"])
    else:
        rate = phasenoise.white_phase_rate(weights, samples["white"], samples["cross"])
    return stages * rate / omega ** 2


def bias_path_noise(frequencies, noise):
    """Return the bias path's free-running phase densities, and the tails' mean frequency noise and white fit.

    The tails' white noise is a ring-node source, so only their excess over the fitted
    white level goes through the frequency sensitivity, filed with the bias.
    """
    sweep = noise[0]["f"][0]
    if any(not np.array_equal(entry["f"][0], sweep) for entry in noise):
        raise measure.MeasurementError("the held points' frequency-noise sweeps differ")
    free = {}
    for category in ("gm", "replica", "bias"):
        spectra = [phasenoise.loglog(sweep, np.maximum(entry["f"][1][category], 1e-300), frequencies)
                   for entry in noise]
        free[category] = np.mean(spectra, axis=0) / frequencies ** 2
    tails = np.mean([entry["f"][1]["tail"] for entry in noise], axis=0)
    _, slow = phasenoise.flicker_split_at(sweep, tails, frequencies)
    free["bias"] = free["bias"] + slow / frequencies ** 2
    return free, (sweep, tails)


def scaled_loop(loop, gain):
    """Return the loop with both pump currents scaled by gain."""
    return dataclasses.replace(loop, i_int=loop.i_int * gain, i_prop=loop.i_prop * gain)


def locked(loop, frequencies, free, pumps, edge_sigma, kelvin, ratio_value, f0):
    """Return each source's locked phase density, its jitter and the total, for one loop."""
    error, closed = phasenoise.transfers(loop, frequencies)
    shaped = {name: psd * np.abs(error) ** 2 for name, psd in free.items()}

    # Gated pumps, the filter resistor and the edge allowance
    to_int, to_prop = phasenoise.pump_transfers(loop, frequencies)
    shaped["pump"] = pumps["int"] * np.abs(to_int) ** 2 + pumps["prop"] * np.abs(to_prop) ** 2
    shaped["resistor"] = (4 * phasenoise.BOLTZMANN * kelvin * loop.r
                          * np.abs(phasenoise.resistor_transfer(loop, frequencies)) ** 2)
    shaped["edge_allowance"] = phasenoise.sampled_edge_psd(edge_sigma, F_REF) * ratio_value ** 2 * np.abs(closed) ** 2
    jitter = {name: phasenoise.jitter_seconds(frequencies, psd, f0) for name, psd in shaped.items()}
    total = phasenoise.jitter_seconds(frequencies, sum(shaped.values()), f0)
    return dict(shaped=shaped, jitter=jitter, total=total)


def gated_pumps(pumps, overlap, frequencies):
    """Return both pumps' noise as it reaches the filter, gated by the detector's overlap in each cycle."""
    duty = overlap * F_REF
    result = {}
    for tag in ("int", "prop"):
        slope, white = phasenoise.split_flicker(*pumps[tag])
        corner = slope / white / 1e6 if white > 0 else math.inf
        log(f"{tag} pump: white {white * 1e24:.3f} pA^2/Hz with its 1/f corner at {corner:.3f} MHz; "
            f"white gated by {duty:.4f}, the rest by {duty ** 2:.6f}")
        result[tag] = phasenoise.gated_psd(*pumps[tag], duty, frequencies)
    return result


def edge_allowance_sigma(vdd, kelvin):
    return math.sqrt(phasenoise.BOLTZMANN * kelvin / EDGE_NODE_F) / (vdd / EDGE_TIME) * math.sqrt(EDGE_STAGES)


def main():
    ratio_value = modelbench.ratio()
    vdd, vcc = corner.supplies()
    temperature = corner.temperature()
    kelvin = temperature + 273.15
    log(f"corner {corner.name()}, vdd {vdd} V, vcc {vcc} V, {temperature} C, N = {ratio_value}")
    log("every figure here is an estimate: ngspice has no periodic noise analysis, so the ring's device noise "
        "is read at held bias points of its cycle and mapped through its impulse sensitivity")
    steps_cpu = {}

    def lap(step, since):
        now = cpu_seconds()
        steps_cpu[step] = now - since
        return now

    # Probe copy of the ring from the corner's netlist
    netlist = Path(spice.corner_files()[1]).read_text()
    text, categories, gate = probe.probe_subckt(netlist)
    probe_path = spice.work_dir() / "vco_probe.spice"
    probe_path.write_text(text)
    ports = text.splitlines()[0].split()[2:]
    counts = {c: sum(1 for v in categories.values() if v == c) for c in CATEGORIES}
    log(f"probe ring: load gate {gate}, devices by part {counts}")

    # Band, preset, gains and trim as the logic would pick them
    bias_block = seed.bias_block(vdd, vcc, name="noise_seed_bias")
    bias = (bias_block, seed.solve(bias_block))
    op = operating_point(vdd, vcc, ratio_value, bias)
    op.update(probe_path=probe_path, vdd=vdd)
    pumps_filter = blocks.measure_pump_filter(vdd, vcc, op["preset"], op["trim"])
    mark = lap("operating point, pumps and filter", 0.0)

    # Ring sensitivities, the gain through vprop among them
    f0, per_amp, per_volt = sensitivities(vdd, vcc, op, ports, bias)
    loop = Loop(i_int=pumps_filter["i_int"], i_prop=pumps_filter["i_prop"], k_int=op["k_int"], k_prop=op["k_prop"],
                r=pumps_filter["r"], c1=pumps_filter["c1"], c2=pumps_filter["c2"], n=ratio_value)
    loops = {gain: scaled_loop(loop, gain) for gain in LOOP_GAINS}
    for gain, each in loops.items():
        bandwidth, peaking = each.bandwidth_and_peaking()
        log(f"loop at trim {op['trim']} and {gain:.2f} of the model's gain: bandwidth {bandwidth / 1e6:.2f} MHz, "
            f"peaking {peaking:.2f} dB")
    bandwidth, _ = loop.bandwidth_and_peaking()
    mark = lap("frequency sensitivities", mark)

    # Impulse sensitivity, the ring's symmetry and device noise
    isf = impulse_sensitivity(vdd, vcc, op, ports, f0)
    lags = ring_lags(isf)
    mark = lap("impulse sensitivity", mark)
    levels, held = hold_levels(isf)
    noise = device_noise(vdd, vcc, op, ports, bias, categories, levels, per_amp, per_volt, f0)
    mark = lap("device noise", mark)
    pumps = pump_noise(vdd, vcc, op["preset"], op["trim"])
    overlap = detector_overlap(vdd)
    mark = lap("pump noise and overlap", mark)

    # Free-running sources: the ring nodes at every held point and at the former 12 phases
    frequencies = phasenoise.grid(F_LOW, F_HIGH)
    bias_free, (sweep, tails) = bias_path_noise(frequencies, noise)
    samples = {group: node_samples(noise, held, lags, group, frequencies if group == "ring" else None)
               for group in ("ring", "tail")}
    coarse_points = set(range(0, HELD_POINTS, HELD_POINTS * len(probe.RING_NODES) // COARSE_PHASES))
    free = {group: node_phase_noise(isf, samples[group], frequencies) for group in samples}
    coarse = {group: node_phase_noise(isf, phasenoise.subset(samples[group], coarse_points), frequencies)
              for group in samples}
    free.update(bias_free)
    coarse.update(bias_free)
    log(f"ring nodes sampled at {samples['ring']['phase'].size} phases of stage a "
        f"({HELD_POINTS} held points over a sixth of the cycle, six nodes each); "
        f"the former sampling uses {COARSE_PHASES} of them")

    # Locked, at the model's loop gain and at 0.8 of it
    pumps_gated = gated_pumps(pumps, overlap, frequencies)
    sigma = edge_allowance_sigma(vdd, kelvin)
    results = {gain: locked(each, frequencies, free, pumps_gated, sigma, kelvin, ratio_value, f0)
               for gain, each in loops.items()}
    coarse_results = {gain: locked(each, frequencies, coarse, pumps_gated, sigma, kelvin, ratio_value, f0)
                      for gain, each in loops.items()}
    coarse_totals = {gain: result["total"] for gain, result in coarse_results.items()}
    held_gain, total = phasenoise.larger_jitter({gain: result["total"] for gain, result in results.items()})
    _, coarse_total = phasenoise.larger_jitter(coarse_totals)
    result = results[held_gain]
    lap("budget", mark)

    # Log the impulse sensitivity in the usual normalisation
    q_max, capacitance, amplitude = charge_capacity(isf, isf["kicks"], KICK_CHARGES["f"])
    rms, mean = phasenoise.isf_statistics(isf["phases"], isf["sensitivity"])
    log(f"impulse sensitivity of ap: {rms * 1e-15:.4f} rad/fC rms, {mean * 1e-15:+.5f} rad/fC mean; with "
        f"{capacitance * 1e15:.0f} fF and {amplitude * 1e3:.0f} mV of amplitude, q_max {q_max * 1e15:.1f} fC, "
        f"Gamma_rms {rms * q_max:.3f}, Gamma_dc {mean * q_max:+.4f}")

    # Check the kicks' mean against a DC current into ap
    predicted = mean * NODE_STEP / (2 * math.pi)
    log(f"{NODE_STEP * 1e6:.0f} uA into ap moves the ring by {op['node_shift'] / 1e6:+.2f} MHz; the kicks' mean "
        f"predicts {predicted / 1e6:+.2f} MHz")

    # Compare the ring core with the hand form: six nodes alike, uncorrelated, at the mean node noise
    white = float(np.mean(samples["ring"]["white"]))
    hand = float(phasenoise.phase_noise_dbc(rms * q_max, 6 * white, q_max, 1e6))
    at = int(np.argmin(np.abs(frequencies - 1e6)))
    log(f"ring core alone at 1 MHz: {10 * math.log10(free['ring'][at] / 2):.1f} dBc/Hz, "
        f"{hand:.1f} dBc/Hz by the hand form with {white * 1e24:.2f} pA^2/Hz a node")

    # White noise into the ring nodes by part, and the tails' split
    into_nodes = {group: float(np.mean([[entry["white"][node][group] for node in probe.RING_NODES]
                                        for entry in noise])) for group in CATEGORIES}
    log("white noise into a ring node at the carrier, mean over nodes and held points: "
        + ", ".join(f"{group} {value * 1e24:.3f}" for group, value in into_nodes.items()) + " pA^2/Hz")
    slope, level = phasenoise.split_flicker(sweep, tails)
    log(f"tails through the frequency sensitivity: white {level:.4g} Hz^2/Hz (counted as ring-node noise instead), "
        f"1/f corner {slope / level / 1e6 if level > 0 else math.inf:.3f} MHz (the excess is filed with the bias)")

    offsets = (1e5, 1e6, 1e7)
    for offset in offsets:
        at = int(np.argmin(np.abs(frequencies - offset)))
        level_dbc = 10 * math.log10(sum(psd[at] for psd in free.values()) / 2)
        log(f"free-running ring at {offset / 1e6:g} MHz: {level_dbc:.1f} dBc/Hz")
    for gain in LOOP_GAINS:
        log(f"at {gain:.2f} of the model's loop gain: random jitter estimate {results[gain]['total'] * 1e12:.3f} ps "
            f"rms, {coarse_totals[gain] * 1e12:.3f} ps from the former {COARSE_PHASES} phases")
        for name, value in results[gain]["jitter"].items():
            log(f"  {name}: {value * 1e12:.3f} ps rms")
        log(f"  at the former {COARSE_PHASES} phases: ring {coarse_results[gain]['jitter']['ring'] * 1e12:.3f} ps rms, "
            f"tail {coarse_results[gain]['jitter']['tail'] * 1e12:.3f} ps rms")
    for step, seconds in steps_cpu.items():
        log(f"{step}: {seconds:.0f} CPU-s")

    jitter = {k: v * 1e12 for k, v in result["jitter"].items()}
    record = dict(corner=corner.name(), ratio=ratio_value, band=op["band"], trim=op["trim"], f0_hz=f0,
                  loop_gain=held_gain, frequencies=frequencies.tolist(),
                  free={k: v.tolist() for k, v in free.items()},
                  shaped={k: v.tolist() for k, v in result["shaped"].items()},
                  jitter_ps=jitter,
                  total_ps={str(gain): r["total"] * 1e12 for gain, r in results.items()},
                  coarse_total_ps={str(gain): value * 1e12 for gain, value in coarse_totals.items()},
                  isf_phases=isf["phases"].tolist(), isf_rad_per_c=isf["sensitivity"].tolist())
    (spice.work_dir() / "noise_result.json").write_text(json.dumps(record))

    print(f"band = {op['band']}")
    print(f"trim = {op['trim']}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"isf_rms_rad_per_fc = {rms * 1e-15:.5f}")
    print(f"isf_dc_rad_per_fc = {mean * 1e-15:.6f}")
    print(f"isf_linearity_pct = {isf['linearity'] * 100:.2f}")
    print(f"isf_dc_check_ratio = {op['node_shift'] / predicted:.3f}")
    print(f"df_dtail_mhz_per_ua = {per_amp * 1e-12:.5f}")
    print(f"df_dgate_mhz_per_mv = {per_volt * 1e-9:.5f}")
    for name in ("ring", "tail", "gm", "replica", "bias", "pump", "resistor", "edge_allowance"):
        print(f"jitter_{name}_ps = {jitter[name]:.4f}")
    inband = math.sqrt(sum(jitter[k] ** 2 for k in ("pump", "resistor", "edge_allowance")))
    print(f"jitter_inband_ps = {inband:.4f}")
    print(f"jitter_model_gain_ps = {results[1.0]['total'] * 1e12:.4f}")
    print(f"jitter_0p8_gain_ps = {results[0.8]['total'] * 1e12:.4f}")
    print(f"jitter_12_phase_ps = {coarse_total * 1e12:.4f}")
    print(f"loop_gain_held = {held_gain:.2f}")
    log(f"random jitter estimate {total * 1e12:.3f} ps rms, the larger of the model's loop gain "
        f"({results[1.0]['total'] * 1e12:.3f} ps) and 0.8 of it ({results[0.8]['total'] * 1e12:.3f} ps); "
        f"the former {COARSE_PHASES} phases give {coarse_total * 1e12:.3f} ps")
    print(f"jitter_ps = {total * 1e12:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    cli.guarded(main, "noise")
