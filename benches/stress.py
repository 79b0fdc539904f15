"""MOS terminal stress through power-up, idle, reset and run."""

import os
import resource
from pathlib import Path

import numpy as np

from pllbench import cli, corner, gate, measure, spice, stimulus, stress

ROOT = Path(__file__).resolve().parents[1]
TOP = ("Xpll ref clk_outp clk_outn fb chk win winclr clip en bias_en gate_en gate_hold preset0 preset1"
       " trim0 trim1 trim2 trim3 trim4 band0 band1 band2 band3 ratio0 ratio1 vcc vcc_out vdd 0 pll")

LV_LIMIT = 1.32
CYCLE = 10e-9
CLOCK_TO_Q = 0.3e-9
REF_LEAD = 10 * CYCLE

# Supplies: vcc and vcc_out lead vdd, so that every vdd-driven gate sits at 0 V under a live vcc
START = 10e-9
RAMP = 100e-9
LEAD = 2e-6
IDLE = 2e-6

# Bias on with both presets high until the ring has run a little.  The ring starts 621, 813 and
# 474 ns after bias_en at typical, slow and fast (gate bench), and the presets fall about 110 ns
# later, as there.
SETTLE = {"tt": 0.73e-6, "ss": 0.92e-6, "ff": 0.58e-6}

# Presets released this long before the logic starts its close
OPEN = 50e-9

# The logic's disable: gate_en, clip and the pumps fall on one reference edge, bias_en falls and
# the presets return to the vref code ten edges later (eight gate cycles, the disarm, IDLE)
CLOSE_CYCLES = 10
BIAS_OFF = 150e-9

# The ring restarts sooner than at power-up (168, 257 and 119 ns after bias_en), because its
# filters have not run down.  The logic waits 2 us here; the bench moves on once the ring has run
# about 100 ns, to keep the run short.
RESTART = {"tt": 0.27e-6, "ss": 0.36e-6, "ff": 0.22e-6}
RUN = 200e-9
GAP = 5e-9

# Bands that the logic's search keeps for N = 32 (gate bench: 4, 1 and 9), ratio code 2, trim at
# its reset code 8 and band 15, the logic's reset code, before the run
BAND = {"tt": 4, "ss": 1, "ff": 9}
BAND_RESET = 15
RATIO = 2
TRIM = 8

# Largest step while the bias is off
MAX_STEP = 1e-9

# Step limit from just before the reference's first edge to the end.  The deck is exactly balanced, so the ring starts
# only from rounding.  Under gear it did not start: with steps near 2.3 ps at typical and 4.7 ps
# at slow the divider tap held 18 and 12 mV peak to peak from the free-running div4 until 0.59
# and 0.95 us after bias_en, past the ring's start in the gate bench under trap (0.62 and
# 0.81 us).  Trap lets the ring grow, as in the gate and ringstart benches, but with the idle
# phase's long steps it stopped 75 to 175 ns after bias_en with 'timestep too small' at
# xpll.xvco.xqsw and xpll.xbias.xq1 at typical, slow and fast.  So trap runs with the gate
# bench's steps (10 ps at typical and slow, 7 ps at fast, where the div4 runs free near 13 GHz)
# from 20 ns before the reference's first edge, 100 ns before bias_en.  ngspice has one maximum step for the whole run, so a sine on a loop of its
# own, gated on by a PWL envelope, sets the step through its truncation error; alone under trap it
# gave steps of 6.8 ps mean and 10.1 ps longest at 20 GHz.  Its frequencies stay clear of whole
# divisions of the 1 ns step.  It touches no node of the circuit.  Before that the steps are free
# up to 1 ns.
LIMIT_BEFORE = 20e-9
LIMIT_HZ = {"tt": 19.7e9, "ss": 19.7e9, "ff": 27.3e9}
LIMIT_BOUND = {"tt": 10.5e-12, "ss": 10.5e-12, "ff": 7.5e-12}

# Finer steps as the bias starts.  With the steps above, trap stopped 115 to 135 ns after bias_en
# at typical ('timestep too small' at xpll.xvco.xqsw, then at xpll.xbias.xq1 with xmu 0.45 and
# 0.40).  Alone under trap the pacer at 41.3 GHz steps about 3.3 ps.
FINE = 200e-9
FINE_HZ = 41.3e9
FINE_BOUND = 5.5e-12

OPTIONS = ".options method=trap\n"

TAPS = ("xpll.tap_divp", "xpll.tap_divn")


def log(message):
    print(f"stress: {message}\n", end="", flush=True)


def edge_after(when):
    """Return the time at which the logic's outputs change on the first reference edge after when."""
    return (int(when / CYCLE) + 1) * CYCLE + CLOCK_TO_Q


def schedule(process):
    """Return the supply times, the line changes and the phases as (name, start, stop)."""
    vdd_start = START + LEAD
    vdd_flat = vdd_start + RAMP
    lines = {name: [] for name in ("bias_en", "en", "gate_en", "clip", "gate_hold", "winclr",
                                   "preset0", "preset1", "band")}

    def at(when, **levels):
        for name, level in levels.items():
            lines[name].append((when, level))

    # Bias on with both presets high, then release them
    bias_on = edge_after(vdd_flat + IDLE)
    at(bias_on, bias_en=1)
    opened = edge_after(bias_on + SETTLE[process])
    at(opened, preset0=0, preset1=0)

    # Reset as the logic drives it, then enable again
    closed = edge_after(opened + OPEN)
    at(closed, gate_en=0, clip=0, en=0, winclr=1)
    off = closed + CLOSE_CYCLES * CYCLE
    at(off, bias_en=0, preset0=1, gate_hold=1)
    restarted = off + BIAS_OFF
    at(restarted, bias_en=1)

    # Run: hold released with the band, presets off and pumps on, window cleared, gate open
    run = edge_after(restarted + RESTART[process])
    at(run, gate_hold=0, band=BAND[process])
    at(run + GAP, preset0=0, en=1)
    at(run + 2 * GAP, winclr=0)
    at(run + 3 * GAP, gate_en=1, clip=1)
    stop = run + RUN

    phases = [("power-up", 0.0, vdd_flat), ("idle", vdd_flat, bias_on), ("bias on", bias_on, closed),
              ("reset", closed, run), ("run", run, stop)]
    marks = {"vdd_start": vdd_start, "bias_on": bias_on, "opened": opened, "off": off, "restarted": restarted,
             "run": run}
    return lines, phases, marks


def limit_windows(process, marks, stop):
    """Return the step limit's windows as (start, stop, pacer frequency, longest step allowed).

    They run from before the reference's first edge to the end, finer as each bias_en rises.
    """
    coarse, fine = (LIMIT_HZ[process], LIMIT_BOUND[process]), (FINE_HZ, FINE_BOUND)
    edges = [reference_start(marks), marks["bias_on"], marks["bias_on"] + FINE + LIMIT_BEFORE,
             marks["restarted"], marks["restarted"] + FINE + LIMIT_BEFORE]
    edges = [edge - LIMIT_BEFORE for edge in edges] + [stop]
    return [(first, last, *limit) for first, last, limit in zip(edges, edges[1:], [coarse, fine, coarse, fine, coarse])]


def reference_start(marks):
    """Return the time of the reference's first edge."""
    return marks["bias_on"] - CLOCK_TO_Q - REF_LEAD


def deck(vdd, vcc, process, lines, marks, nodes, stop):
    """Whole PLL from 0 V, every pin from a kit cell on vdd, saving every MOS terminal."""
    text = spice.deck_head("MOS terminal stress", [ROOT / "analog" / "pll.spice"])

    # Supplies from 0 V, vcc first
    vcc_ramp = f"pwl(0 0 {START:.9g} 0 {START + RAMP:.9g} {vcc})"
    vdd_start = marks["vdd_start"]
    text += (f"Vvcc vcc 0 {vcc_ramp}\n"
             f"Vvcc_out vcc_out 0 {vcc_ramp}\n"
             f"Vvdd vdd 0 pwl(0 0 {vdd_start:.9g} 0 {vdd_start + RAMP:.9g} {vdd})\n"
             "Vlow low 0 0\n")

    # Reference from shortly before bias_en, rising on multiples of the cycle.  It clocks only
    # logic on vdd while the bias is off, and its edges would cost steps through the idle phases.
    half = CYCLE / 2 - 50e-12
    first = reference_start(marks)
    text += (f"Vref ref_src 0 pulse({vdd} 0 {first:.9g} 50p 50p {half:.9g} {CYCLE:.9g})\n"
             "Xinv_ref ref ref_src vdd 0 sg13g2_inv_1\n")

    # Control lines at their reset levels
    starts = {"bias_en": 0, "en": 0, "gate_en": 0, "clip": 0, "gate_hold": 1, "winclr": 1,
              "preset0": 1, "preset1": 1}
    for name, level in starts.items():
        text += stimulus.kit_line(name, name, level, lines[name], vdd)
    reset_bits = stimulus.bits(BAND_RESET, stimulus.BAND_BITS)
    for bit in range(stimulus.BAND_BITS):
        changes = [(when, stimulus.bits(code, stimulus.BAND_BITS)[bit]) for when, code in lines["band"]]
        text += stimulus.kit_line(f"band{bit}", f"band{bit}", reset_bits[bit], changes, vdd)

    # Static codes from inverters: input low gives a high pin
    for prefix, code, width in (("trim", TRIM, stimulus.TRIM_BITS), ("ratio", RATIO, 2)):
        for bit, level in enumerate(stimulus.bits(code, width)):
            text += f"Xinv_{prefix}{bit} {prefix}{bit} {'low' if level else 'vdd'} vdd 0 sg13g2_inv_1\n"

    text += TOP + "\nCfabp clk_outp 0 100f\nCfabn clk_outn 0 100f\n"

    # Save the terminals and supplies, nothing else
    saved = ["vdd", "vcc", "vcc_out", *TAPS, *nodes]
    saved = list(dict.fromkeys(saved))
    for first in range(0, len(saved), 8):
        text += ".save " + " ".join(f"v({node})" for node in saved[first:first + 8]) + "\n"
    # Step limit from before the reference's first edge, one pacer term a window
    terms = []
    for index, (first, last, hertz, _) in enumerate(limit_windows(process, marks, stop)):
        envelope = f"0 0 {first:.9g} 0 {first + 1e-9:.9g} 1 {last:.9g} 1 {last + 1e-9:.9g} 0"
        text += f"Vsteps_on{index} steps_on{index} 0 pwl({envelope})\n"
        terms.append(f"v(steps_on{index})*sin({2 * np.pi * hertz:.9g}*time)")
    text += f"Bsteps steps 0 v={' + '.join(terms)}\nRsteps steps steps_cap 1\nCsteps steps_cap 0 1p\n"
    text += f"{OPTIONS}.tran 100p {stop:.9g} 0 {MAX_STEP:.9g} uic\n.end\n"
    return text


def kit_cells():
    """Return the kit's standard cell netlist, whose cells' inner nodes the kit answers for."""
    cells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    path = cells / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise RuntimeError(f"no kit standard cell netlist {path}")
    return path


def main():
    vdd, vcc = corner.supplies()
    process = corner.process(SETTLE, "sequence times")
    lines, phases, marks = schedule(process)
    stop = phases[-1][2]
    log(f"corner {corner.name()}, band {BAND[process]}, sequence of {stop * 1e6:.3f} us")
    for name, start, end in phases:
        log(f"phase {name} from {start * 1e6:.4f} to {end * 1e6:.4f} us")

    # Devices of the whole IP, from the cells signoff hands over and the top level
    header, netlist = spice.corner_files()
    top = ROOT / "analog" / "pll.spice"
    devices = stress.mos_devices([netlist, top], TOP, libraries=[kit_cells()])
    nodes = stress.saved_nodes(devices)
    counts = {label: sum(device.rating_class == label for device in devices) for label in stress.CLASSES}
    inside = sum(device.cell_pins is not None for device in devices)
    log(f"{len(devices)} MOS devices ({counts['lv']} lv, {counts['hv']} hv, {inside} inside kit standard cells)"
        f" on {len(nodes)} nodes")

    # Refuse any deck that gives a node a path silicon lacks
    text = deck(vdd, vcc, process, lines, marks, nodes, stop)
    texts = {"deck": text, "header": header.read_text(), "netlist": netlist.read_text(), "pll.spice": top.read_text()}
    start_file = Path(os.environ.get("SPICE_USERINIT_DIR", spice.work_dir())) / ".spiceinit"
    if start_file.is_file():
        texts[".spiceinit"] = start_file.read_text()
    aids = stress.node_aids(texts)
    if aids:
        raise RuntimeError(f"the deck holds node aids: {'; '.join(aids[:3])}")

    # Run, read and delete the raw file
    folder = spice.work_dir()
    raw = folder / "stress.raw"
    raw.unlink(missing_ok=True)
    try:
        spice.run(text, "stress", raw=raw.name)
        log(f"raw file of {raw.stat().st_size / 1e6:.0f} MB" if raw.is_file() else "no raw file written")
        reading = stress.read(raw, devices, stop, keep=TAPS)
    finally:
        raw.unlink(missing_ok=True)
    log(f"read {reading.points} points to {reading.stop * 1e6:.4f} us")

    # Worst difference of each class: the design's (its own devices and the kit cells' pins), and
    # the kit standard cells' inner nodes apart
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    worst_lv = stress.worst_of(reading.worst, "lv")
    worst_hv = stress.worst_of(reading.worst, "hv")
    worst_kit = stress.worst_of(reading.worst, "lv", library=True)
    print(f"devices = {len(devices)}")
    print(f"lv_max_v = {worst_lv.value:.4f}")
    print(f"hv_max_v = {worst_hv.value:.4f}")
    print(f"lv_kit_cells_max_v = {worst_kit.value:.4f}")
    for kind in stress.KINDS:
        print(f"lv_{kind}_max_v = {stress.worst_of(reading.worst, 'lv', kind).value:.4f}")
    for label, pick in (("lv", worst_lv), ("hv", worst_hv), ("lv inside kit cells", worst_kit)):
        log(f"worst {label}: {pick.device.name} ({pick.device.model}) {pick.kind} {pick.value:.4f} V "
            f"at {pick.time * 1e6:.4f} us, {stress.phase_at(pick.time, phases)}")

    # Every lv device over its rating, for the designers, then the kit cells' inner nodes
    for library, what in ((False, "lv devices"), (True, "lv devices inside kit cells")):
        violators = stress.over(reading.worst, "lv", LV_LIMIT, library=library)
        log(f"{len(violators)} {what} over {LV_LIMIT} V")
        for pick in violators:
            log(f"over {LV_LIMIT} V: {pick.device.name} {pick.kind} {pick.value:.4f} V at {pick.time * 1e6:.4f} us "
                f"({stress.phase_at(pick.time, phases)})")

    # The ring must have run before each release
    time = reading.traces["time"]
    tap = reading.traces[TAPS[0]] - reading.traces[TAPS[1]]
    runs = gate.ring_runs(time, tap, [marks["bias_on"], marks["restarted"]], [marks["opened"], marks["run"]])
    log(f"ring ran {runs[0] * 1e9:.1f} ns before the presets fell and {runs[1] * 1e9:.1f} ns before the run")

    # Steps inside the limit's windows, each against its own bound
    too_long = []
    for first, last, _, bound in limit_windows(process, marks, stop):
        inside = time[(time >= first + 2e-9) & (time <= last)]
        longest = float(np.max(np.diff(inside)))
        log(f"longest step from {first * 1e6:.4f} to {last * 1e6:.4f} us: {longest * 1e12:.2f} ps "
            f"(bound {bound * 1e12:.1f} ps)")
        if longest > bound:
            too_long.append(f"{longest * 1e12:.2f} ps from {first * 1e6:.4f} us")

    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if min(runs) <= 0:
        raise measure.MeasurementError("the ring had not started when a phase that needs it began")
    if too_long:
        raise measure.MeasurementError(f"steps over the limit's bound: {'; '.join(too_long)}")

if __name__ == "__main__":
    cli.guarded(main, "stress")
