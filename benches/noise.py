"""Random jitter estimate of the locked loop at one corner and ratio."""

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
KICK_SPACING = 3
KICK_START = 4e-9
KICK_WIDTH = 2e-12
KICK_CHARGES = {"h": 0.5e-15, "f": 1.0e-15}
STEPS_PER_CYCLE = 200
LINEARITY_LIMIT = 0.10

# Detector's UP and DN overlap
OVERLAP_EDGE = 2e-9

# Noise at the cycle's bias points; PHASES must be even
PHASES = 12
NOISE_SWEEP = "dec 5 10k 50meg"
COPIES = ("r",) + tuple(KICK_CHARGES)

# Edge jitter of the phase detector and dividers, an estimate from kT/C on a 5 fF node
# with a 30 ps edge, for 12 CMOS and CML stages between the reference and fb
EDGE_NODE_F = 5e-15
EDGE_TIME = 30e-12
EDGE_STAGES = 12

CATEGORIES = ("ring", "gm", "replica", "bias")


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

    def frequencies(points, name):
        return ring.frequencies(vdd, vcc, points, name, bias)[0]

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


def sensing_deck(vdd, vcc, op, ports, nodeset, steps):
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
    text += ring.CONVERGENCE + f".ic v(ap)={vcc - 0.15:.4f} v(an)={vcc - 0.2:.4f}\n" + nodeset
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


def sensitivities(vdd, vcc, op, ports, bias):
    """Return the ring frequency and its change per ampere of summed tail current and per volt on the load gate."""
    block, values = probe_seed(vdd, vcc, op, ports, "sense_seed")
    nodeset = seed.nodeset_lines(seed.merge([bias, (block, values)]))
    folder = spice.work_dir()
    steps = [(0.0, 0.0, 0.0, 0.0), (TAIL_STEP, 0.0, 0.0, 0.0), (0.0, GATE_STEP, 0.0, 0.0), (0.0, 0.0, PROP_STEP, 0.0),
             (0.0, 0.0, 0.0, NODE_STEP)]
    for index in range(len(steps)):
        (folder / f"sens{index}.dat").unlink(missing_ok=True)
    text = spice.run(sensing_deck(vdd, vcc, op, ports, nodeset, steps), "sense")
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
        text += f".ic v(ap_{copy})={vcc - 0.15:.4f} v(an_{copy})={vcc - 0.2:.4f}\n"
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


def hold_levels(isf):
    """Return the ring node levels and the phase (rad after a rising crossing) at PHASES points of the last cycle."""
    edges, period = isf["edges"], isf["period"]
    start = edges[-2]
    times = start + np.arange(PHASES) * period / PHASES
    levels = [{node: float(np.interp(t, isf["time"], isf["data"][f"{node}_r"])) for node in probe.RING_NODES}
              for t in times]
    phases = 2 * math.pi * np.arange(PHASES) / PHASES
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

def noise_deck(vdd, vcc, op, ports, nodeset, levels, per_amp, per_volt, f0):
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

    # Ring node currents, and the frequency noise of the summed tails and the load gate in Hz
    text += ("Hap nap 0 Vhold_ap 1\nHd1 nd1 0 Vhold_ap 1\nHd nd nd1 Vhold_an -1\n"
             f"Hta nta 0 Vtail_ea {per_amp:.6e}\nHtb ntb nta Vtail_eb {per_amp:.6e}\n"
             f"Htc ntc ntb Vtail_ec {per_amp:.6e}\nEg nf ntc gate_net vcc {per_volt:.6e}\n")
    text += ring.CONVERGENCE + nodeset
    text += ".control\nset num_threads=1\nset filetype=ascii\n"
    for index, level in enumerate(levels):
        text += "".join(f"alter vhold_{node} dc = {level[node]:.6f}\n" for node in probe.RING_NODES)
        runs = [("ap", "nap", NOISE_SWEEP), ("f", "nf", NOISE_SWEEP),
                ("ap_w", "nap", f"lin 1 {f0:.6e} {f0:.6e}"), ("d_w", "nd", f"lin 1 {f0:.6e} {f0:.6e}")]
        for tag, output, sweep in runs:
            text += (f"noise v({output}) vvint {sweep} 1\nsetplot noise1\n"
                     f"write noise{index}_{tag}.raw\ndestroy all\n")
    return text + ".endc\n.end\n"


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
    block, values = noise_seed(vdd, vcc, op, ports, levels)
    nodeset = seed.nodeset_lines(seed.merge([bias, (block, values)]))
    folder = spice.work_dir()
    for path in folder.glob("noise*_*.raw"):
        path.unlink()
    spice.run(noise_deck(vdd, vcc, op, ports, nodeset, levels, per_amp, per_volt, f0), "device_noise")

    def grouped(index, tag):
        vectors = phasenoise.read_raw(folder / f"noise{index}_{tag}.raw")
        spectra = phasenoise.device_spectra(vectors, "xvco")
        groups = {name: np.zeros_like(vectors["frequency"]) for name in CATEGORIES + ("bench",)}
        for device, psd in spectra.items():
            if device in categories:
                category = categories[device]
                groups["bias" if category == "tail" else category] += psd
            elif device == "bench.xbias":
                groups["bias"] += psd
            else:
                groups["bench"] += psd
        return vectors["frequency"], groups

    result = []
    for index in range(len(levels)):
        entry = {}
        for tag in ("ap", "f", "ap_w", "d_w"):
            entry[tag] = grouped(index, tag)
        result.append(entry)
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

def _ring(entry):
    return entry[0], entry[1]["ring"]


def budget(op, loop, f0, isf, phases, noise, pumps, overlap, temperature, ratio_value):
    frequencies = phasenoise.grid(F_LOW, F_HIGH)
    error, closed = phasenoise.transfers(loop, frequencies)
    omega = 2 * math.pi * frequencies
    kelvin = temperature + 273.15
    weight_ap = phasenoise.periodic_interp(isf["phases"], isf["sensitivity"], phases)
    weight_an = phasenoise.periodic_interp(isf["phases"], isf["sensitivity"], phases + math.pi)

    # Ring core through the impulse sensitivity, three stages alike.  Half a cycle on, the ring is
    # the mirror image of itself, so an's noise at phase j is ap's at phase j + PHASES / 2.
    half = [(j + PHASES // 2) % PHASES for j in range(PHASES)]
    low_ap = [phasenoise.loglog(*_ring(entry["ap"]), frequencies) for entry in noise]
    white_ap = [entry["ap_w"][1]["ring"][0] for entry in noise]
    low = [low_ap, [low_ap[j] for j in half]]
    white = [white_ap, [white_ap[j] for j in half]]
    diff = [entry["d_w"][1]["ring"][0] for entry in noise]
    cross = [0.5 * (white[0][j] + white[1][j] - diff[j]) for j in range(PHASES)]
    rate = phasenoise.ring_phase_rate([weight_ap, weight_an], low, white, cross)
    free = {"ring": 3 * rate / omega ** 2}

    # Bias path as frequency noise, averaged over the cycle
    for category in ("gm", "replica", "bias"):
        spectra = [phasenoise.loglog(entry["f"][0], np.maximum(entry["f"][1][category], 1e-300), frequencies)
                   for entry in noise]
        free[category] = np.mean(spectra, axis=0) / frequencies ** 2
    shaped = {name: psd * np.abs(error) ** 2 for name, psd in free.items()}

    # Pumps during their on time, the filter resistor and the edges of the detector and dividers
    duty = overlap * F_REF
    to_int, to_prop = phasenoise.pump_transfers(loop, frequencies)
    shaped["pump"] = duty * (phasenoise.loglog(*pumps["int"], frequencies) * np.abs(to_int) ** 2
                             + phasenoise.loglog(*pumps["prop"], frequencies) * np.abs(to_prop) ** 2)
    shaped["resistor"] = 4 * phasenoise.BOLTZMANN * kelvin * loop.r * np.abs(phasenoise.resistor_transfer(loop, frequencies)) ** 2
    sigma = math.sqrt(phasenoise.BOLTZMANN * kelvin / EDGE_NODE_F) / (op["vdd"] / EDGE_TIME) * math.sqrt(EDGE_STAGES)
    shaped["edges"] = phasenoise.sampled_edge_psd(sigma, F_REF) * ratio_value ** 2 * np.abs(closed) ** 2
    jitter = {name: phasenoise.jitter_seconds(frequencies, psd, f0) for name, psd in shaped.items()}
    total = phasenoise.jitter_seconds(frequencies, sum(shaped.values()), f0)
    return dict(frequencies=frequencies, free=free, shaped=shaped, jitter=jitter, total=total, edge_sigma=sigma)


def main():
    ratio_value = modelbench.ratio()
    vdd, vcc = corner.supplies()
    temperature = corner.temperature()
    log(f"corner {corner.name()}, vdd {vdd} V, vcc {vcc} V, {temperature} C, N = {ratio_value}")
    log("every figure here is an estimate: ngspice has no periodic noise analysis, so the ring's device noise "
        "is read at held bias points of its cycle and mapped through its impulse sensitivity")

    # Probe copy of the ring from the corner's netlist
    netlist = Path(spice.corner_files()[1]).read_text()
    text, categories, gate = probe.probe_subckt(netlist)
    probe_path = spice.work_dir() / "vco_probe.spice"
    probe_path.write_text(text)
    ports = text.splitlines()[0].split()[2:]
    counts = {c: sum(1 for v in categories.values() if v == c) for c in CATEGORIES + ("tail",)}
    log(f"probe ring: load gate {gate}, devices by part {counts}")

    # Band, preset, gains and trim as the logic would pick them
    bias_block = seed.bias_block(vdd, vcc, name="noise_seed_bias")
    bias = (bias_block, seed.solve(bias_block))
    op = operating_point(vdd, vcc, ratio_value, bias)
    op.update(probe_path=probe_path, vdd=vdd)
    pumps_filter = blocks.measure_pump_filter(vdd, vcc, op["preset"], op["trim"])
    setup_cpu = cpu_seconds()

    # Ring sensitivities, the gain through vprop among them
    f0, per_amp, per_volt = sensitivities(vdd, vcc, op, ports, bias)
    loop = Loop(i_int=pumps_filter["i_int"], i_prop=pumps_filter["i_prop"], k_int=op["k_int"], k_prop=op["k_prop"],
                r=pumps_filter["r"], c1=pumps_filter["c1"], c2=pumps_filter["c2"], n=ratio_value)
    bandwidth, peaking = loop.bandwidth_and_peaking()
    log(f"loop at trim {op['trim']}: bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB")

    # Impulse sensitivity and device noise
    isf = impulse_sensitivity(vdd, vcc, op, ports, f0)
    levels, phases = hold_levels(isf)
    noise = device_noise(vdd, vcc, op, ports, bias, categories, levels, per_amp, per_volt, f0)
    pumps = pump_noise(vdd, vcc, op["preset"], op["trim"])
    overlap = detector_overlap(vdd)
    result = budget(op, loop, f0, isf, phases, noise, pumps, overlap, temperature, ratio_value)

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
    white = float(np.mean([entry["ap_w"][1]["ring"][0] for entry in noise]))
    hand = float(phasenoise.phase_noise_dbc(rms * q_max, 6 * white, q_max, 1e6))
    at = int(np.argmin(np.abs(result["frequencies"] - 1e6)))
    log(f"ring core alone at 1 MHz: {10 * math.log10(result['free']['ring'][at] / 2):.1f} dBc/Hz, "
        f"{hand:.1f} dBc/Hz by the hand form with {white * 1e24:.2f} pA^2/Hz a node")

    offsets = (1e5, 1e6, 1e7)
    for offset in offsets:
        at = int(np.argmin(np.abs(result["frequencies"] - offset)))
        free = 10 * math.log10(sum(psd[at] for psd in result["free"].values()) / 2)
        log(f"free-running ring at {offset / 1e6:g} MHz: {free:.1f} dBc/Hz")
    for name, value in result["jitter"].items():
        log(f"  {name}: {value * 1e12:.3f} ps rms")
    record = dict(corner=corner.name(), ratio=ratio_value, band=op["band"], trim=op["trim"], f0_hz=f0,
                  frequencies=result["frequencies"].tolist(),
                  free={k: v.tolist() for k, v in result["free"].items()},
                  shaped={k: v.tolist() for k, v in result["shaped"].items()},
                  jitter_ps={k: v * 1e12 for k, v in result["jitter"].items()},
                  isf_phases=isf["phases"].tolist(), isf_rad_per_c=isf["sensitivity"].tolist())
    (spice.work_dir() / "noise_result.json").write_text(json.dumps(record))

    jitter = {k: v * 1e12 for k, v in result["jitter"].items()}
    print(f"band = {op['band']}")
    print(f"trim = {op['trim']}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"isf_rms_rad_per_fc = {rms * 1e-15:.5f}")
    print(f"isf_dc_rad_per_fc = {mean * 1e-15:.6f}")
    print(f"isf_linearity_pct = {isf['linearity'] * 100:.2f}")
    print(f"isf_dc_check_ratio = {op['node_shift'] / predicted:.3f}")
    print(f"df_dtail_mhz_per_ua = {per_amp * 1e-12:.5f}")
    print(f"df_dgate_mhz_per_mv = {per_volt * 1e-9:.5f}")
    print(f"jitter_ring_ps = {jitter['ring']:.4f}")
    print(f"jitter_gm_ps = {jitter['gm']:.4f}")
    print(f"jitter_replica_ps = {jitter['replica']:.4f}")
    print(f"jitter_bias_ps = {jitter['bias']:.4f}")
    inband = math.sqrt(sum(jitter[k] ** 2 for k in ("pump", "resistor", "edges")))
    print(f"jitter_inband_ps = {inband:.4f}")
    print(f"jitter_ps = {result['total'] * 1e12:.4f}")
    log(f"setup took {setup_cpu:.0f} CPU-s")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    cli.guarded(main, "noise")
