"""Closed transistor loop at one corner, against the linear model."""

import argparse
import json
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from loopmodel import Loop  # noqa: E402
from pllbench import blocks, cli, corner, measure, modelbench, spice, stimulus  # noqa: E402

F_REF = 100e6
RATIO = 32
TRIM_RESET = 8
WINDOW_CYCLES = 20

# About 31 steps a ring cycle at 3.2 GHz; 6.25 ps would take 40 minutes a corner
MAX_STEP = 10e-12

FREE_STOP = 35e-9
PRESET_TRIES = 3
DRIFT_GOAL = 1e-4
PRESET_TOLERANCE = 2e-3
PRESET_STEP = 20e-3

LOOP_VECTORS = ["ref", "fb", "vint", "vprop", "ivdd", "ivcc", "ivcc_out"]

# Operating-point options, tried in this order
OPERATING_POINT_OPTIONS = ("rshunt=1e12", "rshunt=1e12 gminsteps=0", "rshunt=1e11", "rshunt=1e12 noopiter",
                           "rshunt=1e9")


def log(message):
    print(f"loop: {message}", flush=True)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def loop_deck(vdd, vcc, operating, stop, options, ref_delay=None, enable_at=None):
    """Whole transistor loop; with no reference delay the reference and pumps stay off.

    The free-running and closed runs share one deck and differ only in when the
    reference starts and the pumps are enabled, so that both solve the same
    operating point.
    """
    deck = spice.deck_head("Closed fabric clock loop", [ROOT / "analog" / "pll.spice"])
    deck += stimulus.supplies(vdd, vcc)

    # Power the output buffer up after the operating point: its latches on coupled
    # clocks give the whole loop an operating point that does not converge.  The
    # ring needs no kick here, and a kick with the preset on vint stops convergence.
    deck += f"Vvcc_out vcc_out 0 pwl(0 0 0.1n 0 1.1n {vcc})\n"
    if ref_delay is None:
        ref_delay = enable_at = stop + 1 / F_REF
    deck += stimulus.clock_driver("ref", "ref", vdd, ref_delay, 1 / F_REF)
    deck += (f"Ven en_src 0 pwl(0 0 {enable_at} 0 {enable_at + 100e-12} {vdd})\n"
             "Ren en_src en 1k\n")
    deck += stimulus.logic_input("bias", "bias_en", vdd)
    deck += stimulus.logic_input("gate", "gate_en", vdd)
    deck += stimulus.logic_input("winclr", "winclr", 0)
    deck += stimulus.code_inputs("preset", "preset", 0, 2, vdd)
    deck += stimulus.code_inputs("trim", "trim", TRIM_RESET, stimulus.TRIM_BITS, vdd)
    deck += stimulus.code_inputs("band", "band", operating["band"], stimulus.BAND_BITS, vdd)
    deck += stimulus.code_inputs("ratio", "ratio", 2, 2, vdd)
    deck += ("Xpll ref clk_outp clk_outn fb chk win winclr en bias_en gate_en preset0 preset1"
             " trim0 trim1 trim2 trim3 trim4 band0 band1 band2 band3 ratio0 ratio1 vcc vcc_out vdd 0 pll\n"
             "Cfabp clk_outp 0 100f\nCfabn clk_outn 0 100f\n"
             f".ic v(xpll.vint)={operating['preset']} v(xpll.vprop)={operating['vref']}\n"
             f".nodeset v(xpll.vint)={operating['preset']} v(xpll.vprop)={operating['vref']}\n"
             f".options {options}\n"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "save v(ref) v(fb) v(xpll.vint) v(xpll.vprop) i(vvdd) i(vvcc) i(vvcc_out)\n"
             f"tran 5p {stop} 0 {MAX_STEP}\n"
             "wrdata loop.dat v(ref) v(fb) v(xpll.vint) v(xpll.vprop) i(vvdd) i(vvcc) i(vvcc_out)\n"
             ".endc\n.end\n")
    return deck


def run_converging(make_deck, name, operating):
    """Run a loop deck and return its data, stepping through the operating-point options until one converges.

    Newton's method finds the whole loop's operating point with some of these options
    and not others, and which one works changes with small changes of the deck.  The
    last option that worked is tried first.
    """
    first = operating.get("options_index", 0)
    for index in range(first, len(OPERATING_POINT_OPTIONS)):
        options = OPERATING_POINT_OPTIONS[index]
        (spice.work_dir() / "loop.dat").unlink(missing_ok=True)
        try:
            spice.run(make_deck(options), name)
            data = spice.read_wrdata(spice.work_dir() / "loop.dat", LOOP_VECTORS)
            check_preset(data, operating)
        except spice.SimulationError as error:
            if "op failed" not in str(error) and "preset" not in str(error):
                raise
            log(f"no usable operating point with .options {options}: {str(error)[:80]}")
            continue
        operating["options_index"] = index
        if index:
            log(f"operating point found with .options {options}")
        return data
    raise spice.SimulationError(f"no operating point for {name} with any of {OPERATING_POINT_OPTIONS}")


def check_preset(data, operating):
    """Fail when the transient did not start from the preset on vint.

    ngspice can settle the operating point with the .ic line relaxed, and vint then
    starts where the bleed leaves it.
    """
    start = float(data["vint"][0])
    if abs(start - operating["preset"]) > PRESET_TOLERANCE:
        raise spice.SimulationError(f"vint starts at {start:.4f} V, not at the preset {operating['preset']:.4f} V")


def free_run(vdd, vcc, operating, name):
    """Return the fb rising edges of the loop with its pumps off."""
    free = run_converging(lambda options: loop_deck(vdd, vcc, operating, FREE_STOP, options), name,
                          operating)
    edges = measure.crossings(free["time"], free["fb"], vdd / 2, "rise")
    if edges.size < 3:
        raise measure.MeasurementError(f"the free-running loop gives {edges.size} fb edges in {FREE_STOP * 1e9:.0f} ns")
    return edges


def run_loop(vdd, vcc, operating, step, stop, name):
    """Close the loop on transistors after trimming the preset to the reference frequency."""
    target = RATIO * F_REF

    # Trim the preset until fb runs at the reference, because a frequency error
    # leaves a tail that the integral path takes microseconds to remove
    for attempt in range(PRESET_TRIES):
        fb_free = free_run(vdd, vcc, operating, f"{name}_free{attempt}")
        period = float(np.mean(np.diff(fb_free[-3:])))
        drift = (period - 1 / F_REF) * F_REF
        log(f"free-running fb period {period * 1e9:.4f} ns at vint {operating['preset']:.5f} V")
        if abs(drift) < DRIFT_GOAL or attempt == PRESET_TRIES - 1:
            break
        correction = (target - RATIO / period) / operating["k_int"]
        operating["preset"] += max(-PRESET_STEP, min(PRESET_STEP, correction))

    # Reference edges lead the extrapolated fb edges by the step.  They start before
    # the first fb edge, so the detector cycles normally while the pumps are off,
    # and the pumps are enabled mid-cycle before the first judged edge.
    first_fb = fb_free[-1]
    while first_fb - 1 / F_REF > 12e-9:
        first_fb -= 1 / F_REF
    driver_delay = 70e-12
    ref_delay = (first_fb - step - driver_delay) % (1 / F_REF)
    enable_at = first_fb + 4e-9 - 1 / F_REF
    log(f"closed run to {stop * 1e6:.2f} us, step {step * 1e9:.2f} ns")
    started = clock.time()
    data = run_converging(lambda options: loop_deck(vdd, vcc, operating, stop, options, ref_delay, enable_at),
                          name, operating)
    log(f"closed run took {clock.time() - started:.0f} s")
    return data, drift, enable_at


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["loop", "model"], default="loop")
    parser.add_argument("--step", type=float, default=0.3e-9)
    parser.add_argument("--stop", type=float, default=0.6e-6)
    args = parser.parse_args()
    if args.mode == "model":
        modelbench.main()
        return

    vdd, vcc = corner.supplies()
    log(f"corner {corner.name()}, vdd {vdd} V, vcc {vcc} V, N = {RATIO}, trim {TRIM_RESET}")
    operating = blocks.measure_ring(vdd, vcc, RATIO)
    measured = blocks.measure_pump_filter(vdd, vcc, operating["preset"], TRIM_RESET)
    model = Loop(i_int=measured["i_int"], i_prop=measured["i_prop"], k_int=operating["k_int"], k_prop=operating["k_prop"],
                 r=measured["r"], c1=measured["c1"], c2=measured["c2"], n=RATIO)
    bandwidth, peaking = model.bandwidth_and_peaking()
    log(f"model: bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB, zero {model.zero_hz() / 1e6:.3f} MHz")

    data, drift, enable_at = run_loop(vdd, vcc, operating, args.step, args.stop, "loop")
    time = data["time"]
    ref_edges = measure.crossings(time, data["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(time, data["fb"], vdd / 2, "rise")
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges)
    keep = ref_times > enable_at
    ref_times, errors = ref_times[keep], errors[keep]

    # Judge the last reference cycles
    window_start = time[-1] - WINDOW_CYCLES / F_REF
    phase_error = measure.worst_phase_error(ref_times, errors, window_start)

    # Ripple at the reference through both ring inputs
    ripple_int = measure.tone(time, data["vint"], F_REF, WINDOW_CYCLES)
    ripple_prop = measure.tone(time, data["vprop"], F_REF, WINDOW_CYCLES)
    deviation = abs(operating["k_int"] * ripple_int + operating["k_prop"] * ripple_prop)
    spur = measure.spur_dbc(deviation, F_REF)

    power = (measure.average_power(time, np.full_like(time, vdd), data["ivdd"], window_start)
             + measure.average_power(time, np.full_like(time, vcc), data["ivcc"], window_start)
             + measure.average_power(time, np.full_like(time, vcc), data["ivcc_out"], window_start))

    # Model from the first judged edge, with the measured start error and drift
    start = ref_times[0]
    model_times = np.linspace(0.0, ref_times[-1] - start, 4001)
    model_error = model.phase_response(errors[0], drift, model_times)
    step_error = measure.step_error_pct(ref_times - start, errors, model_times, model_error, errors[0])

    record = dict(ref_times=ref_times.tolist(), errors=errors.tolist(), model_times=(model_times + start).tolist(),
                  model=model_error.tolist(), band=operating["band"], preset=operating["preset"])
    (spice.work_dir() / "loop_result.json").write_text(json.dumps(record))

    print(f"band = {operating['band']}")
    print(f"vint_preset_v = {operating['preset']:.4f}")
    print(f"kvco_int_ghz_per_v = {operating['k_int'] / 1e9:.4f}")
    print(f"kvco_prop_ghz_per_v = {operating['k_prop'] / 1e9:.4f}")
    print(f"i_int_ua = {measured['i_int'] * 1e6:.3f}")
    print(f"i_prop_ua = {measured['i_prop'] * 1e6:.3f}")
    print(f"model_bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"model_peaking_db = {peaking:.3f}")
    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"step_error_pct = {step_error:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    cli.guarded(main, "loop")
