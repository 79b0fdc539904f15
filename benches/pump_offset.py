"""Pump charge per reference cycle at zero phase error"""

# One-off check of the static phase offset, run through benches/offset.toml and never in CI

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from behavioural import fitted  # noqa: E402
from behavioural.swap import TRANSISTOR_PUMP  # noqa: E402
from pllbench import cli, corner, measure, spice, stimulus  # noqa: E402

F_REF = 100e6
PERIOD = 1 / F_REF
TRIM = 8
REF_DELAY = 5e-9
ENABLE_AT = fitted.ENABLE_AT
STOP = 205e-9
MAX_STEP = 10e-12
FIRST_CYCLE = 10
LATE = 0.3e-9

# Locked vint at each corner, from the loop bench's trimmed preset
PRESETS = {"typ": 0.4250, "slow": 0.4717, "fast": 0.4399}

VECTORS = ["ref", "fb", "up", "dn", "iint", "iprop", "vref"]


def log(message):
    print(f"pump_offset: {message}", flush=True)


def deck(vdd, vcc, preset, fb_delay):
    text = spice.deck_head("Pump charge per cycle, transistor pfd, pumps, filter and bias")
    text += stimulus.supplies(vdd, vcc)
    text += stimulus.clock_driver("ref", "ref", vdd, REF_DELAY, PERIOD)
    text += stimulus.clock_driver("fb", "fb", vdd, REF_DELAY + fb_delay, PERIOD)
    text += (f"Ven en_src 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 100e-12} {vdd})\n"
             "Ren en_src en 1k\n")
    text += stimulus.logic_input("bias", "bias_en", vdd)
    text += stimulus.logic_input("winclr", "winclr", 0)
    text += stimulus.logic_input("clip", "clip", 0)
    text += stimulus.code_inputs("preset", "preset", 0, 2, vdd)
    text += stimulus.code_inputs("trim", "trim", TRIM, stimulus.TRIM_BITS, vdd)
    text += "Xpfd ref fb winclr clip up upb dn dnb win vdd 0 pfd\n"
    text += TRANSISTOR_PUMP

    # Hold vint at the preset and vprop at vref, and meter the charge into each
    text += (f"Vhold_int vint 0 {preset}\n"
             "Ehold_prop prop_held 0 vref 0 1\n"
             "Vhold_prop vprop prop_held 0\n")
    text += fitted.nodeset(vdd, vcc, preset, TRIM)
    text += (".options rshunt=1e12\n"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             f"tran 5p {STOP} 0 {MAX_STEP}\n"
             "wrdata charge.dat v(ref) v(fb) v(up) v(dn) i(vhold_int) i(vhold_prop) v(vref)\n"
             ".endc\n.end\n")
    return text


def run(vdd, vcc, preset, fb_delay, name):
    path = spice.work_dir() / "charge.dat"
    path.unlink(missing_ok=True)
    spice.run(deck(vdd, vcc, preset, fb_delay), name)
    return spice.read_wrdata(path, VECTORS)


def cycle_charges(data, node):
    """Return the charge into node over each reference cycle, cut mid-cycle."""
    time = data["time"]
    charges = []
    for cycle in range(FIRST_CYCLE, int((STOP - REF_DELAY) / PERIOD)):
        start = REF_DELAY + (cycle - 0.5) * PERIOD
        stop = start + PERIOD
        if stop > time[-1]:
            break
        keep = (time >= start) & (time <= stop)
        charges.append(float(np.trapezoid(data[node][keep], time[keep])))
    if len(charges) < 5:
        raise measure.MeasurementError(f"only {len(charges)} whole cycles after the pumps settle")
    return np.array(charges)


def high_times(data, vdd):
    time = data["time"]
    start = REF_DELAY + (FIRST_CYCLE - 0.5) * PERIOD
    cycles = (time[-1] - start) // PERIOD
    stop = start + cycles * PERIOD
    up = measure.high_time(time, data["up"], vdd / 2, start, stop) / cycles
    dn = measure.high_time(time, data["dn"], vdd / 2, start, stop) / cycles
    return up, dn


def main():
    vdd, vcc = corner.supplies()
    name = corner.name()
    if name not in PRESETS:
        raise measure.MeasurementError(f"no locked vint for corner {name}")
    preset = PRESETS[name]
    log(f"corner {name}, vdd {vdd} V, vint held at {preset} V")

    # Run aligned clocks, then fb late to find the charge gain
    results = {}
    for label, fb_delay in (("aligned", 0.0), ("late", LATE)):
        log(f"{label} run")
        data = run(vdd, vcc, preset, fb_delay, f"charge_{label}")
        results[label] = {node: cycle_charges(data, node) for node in ("iint", "iprop")}
        results[label]["times"] = high_times(data, vdd)
        for node in ("iint", "iprop"):
            charges = results[label][node] * 1e15
            log(f"{label} {node}: mean {charges.mean():+.4f} fC, first half {charges[:len(charges) // 2].mean():+.4f}, "
                f"second half {charges[len(charges) // 2:].mean():+.4f}")
        up, dn = results[label]["times"]
        log(f"{label}: up high {up * 1e12:.1f} ps, dn high {dn * 1e12:.1f} ps a cycle")

    # Convert to the static offset through the measured gain
    for node, figure in (("iint", "int"), ("iprop", "prop")):
        aligned = results["aligned"][node].mean()
        late = results["late"][node].mean()
        gain = (late - aligned) / LATE
        print(f"{figure}_charge_fc = {aligned * 1e15:.4f}")
        print(f"{figure}_gain_ua = {gain * 1e6:.3f}")
        print(f"{figure}_offset_ps = {-aligned / gain * 1e12:.2f}")
    up, dn = results["aligned"]["times"]
    print(f"overlap_up_ps = {up * 1e12:.1f}")
    print(f"overlap_dn_ps = {dn * 1e12:.1f}")


if __name__ == "__main__":
    cli.guarded(main, "pump_offset")
