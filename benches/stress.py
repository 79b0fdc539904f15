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

# Step limit where the ring must start and run.  The deck is exactly balanced, so the ring starts
# only from rounding, and with steps of 24 ps or more gear damps that growth: at 24 ps the ring had
# not started 0.89 us after bias_en at typical.  Steps small enough for the ring also follow the
# div4, which runs free near 13 GHz at typical on its balanced input while the ring is still, and
# at 16 ps the run stopped 5 ns after the steps fell, at default and at 1e-4 reltol.  Steps of 3 to
# 4 ps ran through on the ring before its replica amplifier was folded, so the limit is set there,
# but only in these windows: ngspice has one
# maximum step for the whole run, so a sine on a loop of its own, gated on by a PWL envelope, sets
# the step through its truncation error.  It touches no node of the circuit.
LIMIT_LEAD = {"tt": 0.4e-6, "ss": 0.55e-6, "ff": 0.3e-6}
LIMIT_HZ = {"tt": 40e9, "ss": 20e9, "ff": 30e9}
LIMIT_AFTER_OFF = 60e-9
LIMIT_BOUND = 10e-12

# Gear, because trap rang at the logic edges of the idle phase (steps of 0.1 ns alternating by
# 3 mV on ref) and wrote 0.4 V excursions into the phase detector's flops, which a peak reading
# takes for stress
OPTIONS = ".options method=gear\n"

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
    """Return the (start, stop) windows of the step limit."""
    return [(marks["bias_on"] + LIMIT_LEAD[process], marks["off"] + LIMIT_AFTER_OFF), (marks["restarted"], stop)]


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
    first = marks["bias_on"] - CLOCK_TO_Q - REF_LEAD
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
    # Step limit, gated on only where the ring starts and runs
    windows = limit_windows(process, marks, stop)
    gate_points = [(0.0, 0)]
    for first, last in windows:
        gate_points += [(first, 0), (first + 1e-9, 1), (last, 1), (last + 1e-9, 0)]
    envelope = " ".join(f"{when:.9g} {level}" for when, level in gate_points)
    text += (f"Vsteps_on steps_on 0 pwl({envelope})\n"
             f"Bsteps steps 0 v=v(steps_on)*sin({2 * np.pi * LIMIT_HZ[process]:.9g}*time)\n"
             "Rsteps steps steps_cap 1\nCsteps steps_cap 0 1p\n")
    text += f"{OPTIONS}.tran 100p {stop:.9g} 0 {MAX_STEP:.9g} uic\n.end\n"
    return text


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
    devices = stress.mos_devices([netlist, top], TOP)
    nodes = stress.saved_nodes(devices)
    counts = {label: sum(device.rating_class == label for device in devices) for label in stress.CLASSES}
    log(f"{len(devices)} MOS devices ({counts['lv']} lv, {counts['hv']} hv) on {len(nodes)} nodes")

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

    # Worst device of each class
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    worst_lv = stress.worst_of(reading.worst, "lv")
    worst_hv = stress.worst_of(reading.worst, "hv")
    print(f"devices = {len(devices)}")
    print(f"lv_max_v = {worst_lv.value:.4f}")
    print(f"hv_max_v = {worst_hv.value:.4f}")
    for kind in stress.KINDS:
        print(f"lv_{kind}_max_v = {stress.worst_of(reading.worst, 'lv', kind).values[kind]:.4f}")
    for label, record in (("lv", worst_lv), ("hv", worst_hv)):
        when = record.times[record.kind]
        log(f"worst {label}: {record.device.name} ({record.device.model}) {record.kind} {record.value:.4f} V "
            f"at {when * 1e6:.4f} us, {stress.phase_at(when, phases)}")

    # Every lv device over its rating, for the designers
    violators = stress.over(reading.worst, "lv", LV_LIMIT)
    log(f"{len(violators)} lv devices over {LV_LIMIT} V")
    for record in violators:
        parts = ", ".join(f"{kind} {record.values[kind]:.4f} V at {record.times[kind] * 1e6:.4f} us "
                          f"({stress.phase_at(record.times[kind], phases)})" for kind in stress.KINDS)
        log(f"over {LV_LIMIT} V: {record.device.name} worst {record.kind}, {parts}")

    # The ring must have run before each release
    time = reading.traces["time"]
    tap = reading.traces[TAPS[0]] - reading.traces[TAPS[1]]
    runs = gate.ring_runs(time, tap, [marks["bias_on"], marks["restarted"]], [marks["opened"], marks["run"]])
    log(f"ring ran {runs[0] * 1e9:.1f} ns before the presets fell and {runs[1] * 1e9:.1f} ns before the run")

    # Steps inside the limit's windows
    longest = 0.0
    for first, last in limit_windows(process, marks, stop):
        inside = time[(time >= first + 2e-9) & (time <= last)]
        longest = max(longest, float(np.max(np.diff(inside))))
    log(f"longest step inside the limit's windows {longest * 1e12:.1f} ps")

    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if min(runs) <= 0:
        raise measure.MeasurementError("the ring had not started when a phase that needs it began")
    if longest > LIMIT_BOUND:
        raise measure.MeasurementError(f"a step of {longest * 1e12:.1f} ps inside the limit's windows")

if __name__ == "__main__":
    cli.guarded(main, "stress")
