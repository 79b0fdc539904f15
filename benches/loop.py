"""Closed loop at one corner: settling run, ten transistor cycles and the linear model."""

import argparse
import concurrent.futures
import json
import math
import resource
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from behavioural import fitted  # noqa: E402
from loopmodel import Loop  # noqa: E402
from pllbench import blocks, cli, corner, measure, modelbench, ring, seed, spice, stimulus, tencycle  # noqa: E402

F_REF = 100e6
RATIO = 32
TRIM_RESET = 8

# Judged window and the settling rule
WINDOW_CYCLES = 20
DRIFT_EDGES = 5
DRIFT_LIMIT = 5e-12

# Settling runs.  They last four time constants of the loop zero, because at fast the loop
# with the filtered ring bias settled only after 3.4.  No ring runs in the behavioural deck, so
# a 25 ps step limit serves.  Over the first 0.4 us it keeps every phase error within 4.2, 3.7
# and 3.3 ps of a 10 ps run at typical, slow and fast.  95% of its steps sit at the limit, but a
# longer limit with a tighter trtol lost edges: 250 ps with trtol 0.7 put one fb edge at fast
# 8.9 ps off the 10 ps run.
SETTLE_STEP = 0.3e-9
SETTLE_ZEROS = 4
SETTLE_MAX_STEP = 25e-12
WHOLE_STOP = 1.0e-6

# Ten cycles on transistors, started in lock with fb 0.2 ns early.  The net DN charge moves
# vint about 0.35 mV below the null run's, about 200 ppm of frequency in the hold; with fb
# 0.1 ns early and a 60 ns hold the change at fast was 61 ppm and read 0.41 of its prediction,
# where fb periods of the two runs differ by up to 0.3 ps for other reasons.
CHECK_STEP = -0.2e-9
CHECK_CYCLES = 10
POWER_CYCLES = 5

# Pumps off after the ten cycles, fb judged from 40 ns on, over six periods.  vprop's tail
# through R C2 (about 10 ns) seen through the ring's lag (2 ns fitted on the redesigned ring,
# 15 ns on the first) is then down to a tenth of the integral part or less, and the fitted
# lag takes the rest off.  The hold is judged against the same deck run with the pumps never
# enabled (the null run), over the same window: the filtered ring bias and the bleed on vint
# move the free ring's frequency while the run goes on, and a free run of 12 to 45 ns read
# the hold at slow 277 ppm off.
HOLD = 100e-9
HOLD_WAIT = 40e-9

# About 31 steps a ring cycle at 3.2 GHz.  At typical a 6 ps step ran the free ring 0.23%
# faster, which the preset trim took up (vint 0.4063 against 0.4095 V), and moved no ten-cycle
# figure by more than about a tenth of its distance to its limit, while the ten-cycle and null
# runs took 1.6 times the CPU.  KLU is not used.  It reaches the seeded operating point, but device evaluation takes about 85% of
# the time, and 30 ns of the loop took 81 CPU-s with KLU against 79 s without.
MAX_STEP = 10e-12

# Whole transistor settling run allowed by the specification, CPU seconds a corner
WHOLE_RUN_LIMIT = 1800

# Free runs count fb periods after the ring's start only, which at fast still moves the first
# period by 0.1%
FREE_STOP = 45e-9
FREE_START = 12e-9
PRESET_TRIES = 4
DRIFT_GOAL = 1e-4
PRESET_TOLERANCE = 2e-3
PRESET_STEP = 20e-3

LOOP_VECTORS = ["ref", "fb", "vint", "vprop", "vref", "up", "dn", "ivdd", "ivcc", "ivcc_out"]

# Operating-point options of the settling run, tried in this order
OPERATING_POINT_OPTIONS = ("rshunt=1e12", "rshunt=1e12 gminsteps=0", "rshunt=1e11", "rshunt=1e12 noopiter",
                           "rshunt=1e9", "rshunt=1e12 itl1=500", "rshunt=1e10 itl1=500")

# Whole-transistor runs start at a 10 Gohm shunt with 500 Newton iterations.  With 1 Tohm the
# bias core's npn13G2 stopped some free runs at slow and fast ("timestep too small" at the
# initial point or 0.9 ns in), and which other option carried a run changed with a 1e-8 V change
# of the preset.  This option carried each of those decks.  Gear is not used, because at the
# 10 ps step it gave a 0.77% longer fb period than trap.
TRANSISTOR_OPTIONS = ("rshunt=1e10 itl1=500", "rshunt=1e9", "rshunt=1e12")


def log(message):
    print(f"loop: {message}\n", end="", flush=True)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def loop_deck(vdd, vcc, operating, stop, options, ref_delay=None, enable_at=None, disable_at=None, data="loop.dat"):
    """Whole transistor loop; with no reference delay the reference and pumps stay off.

    The free-running and closed runs share one deck and differ only in when the
    reference starts and the pumps are enabled, so that both solve the same
    operating point.
    """
    deck = spice.deck_head("Closed fabric clock loop", [ROOT / "analog" / "pll.spice"])
    deck += stimulus.supplies(vdd, vcc)

    # Keep the output buffer powered from the start. Unpowered, its input pair has both
    # junctions forward biased by the ring taps and the first time step fails at fast.
    # The ring needs no kick here, and a kick with the preset on vint stops convergence.
    deck += f"Vvcc_out vcc_out 0 {vcc}\n"
    if ref_delay is None:
        ref_delay = enable_at = stop + 1 / F_REF
    deck += stimulus.clock_driver("ref", "ref", vdd, ref_delay, 1 / F_REF)
    enable = f"0 0 {enable_at} 0 {enable_at + 100e-12} {vdd}"
    if disable_at is not None:
        enable += f" {disable_at} {vdd} {disable_at + 100e-12} 0"
    deck += f"Ven en_src 0 pwl({enable})\nRen en_src en 1k\n"
    deck += stimulus.logic_input("bias", "bias_en", vdd)
    deck += stimulus.logic_input("gate", "gate_en", vdd) + stimulus.logic_input("hold", "gate_hold", 0)
    deck += stimulus.logic_input("winclr", "winclr", 0)
    deck += stimulus.logic_input("clip", "clip", 0)
    deck += stimulus.code_inputs("preset", "preset", 0, 2, vdd)
    deck += stimulus.code_inputs("trim", "trim", TRIM_RESET, stimulus.TRIM_BITS, vdd)
    deck += stimulus.code_inputs("band", "band", operating["band"], stimulus.BAND_BITS, vdd)
    deck += stimulus.code_inputs("ratio", "ratio", 2, 2, vdd)
    vectors = ("v(ref) v(fb) v(xpll.vint) v(xpll.vprop) v(xpll.vref) v(xpll.up) v(xpll.dn)"
               " i(vvdd) i(vvcc) i(vvcc_out)")
    deck += ("Xpll ref clk_outp clk_outn fb chk win winclr clip en bias_en gate_en gate_hold preset0 preset1"
             " trim0 trim1 trim2 trim3 trim4 band0 band1 band2 band3 ratio0 ratio1 vcc vcc_out vdd 0 pll\n"
             "Cfabp clk_outp 0 100f\nCfabn clk_outn 0 100f\n")
    deck += seed.loop_nodeset(vdd, vcc, operating, 2, TRIM_RESET)
    deck += (f".ic v(xpll.vint)={operating['preset']} v(xpll.vprop)={operating['vref']}\n"
             f".nodeset v(xpll.vint)={operating['preset']} v(xpll.vprop)={operating['vref']}\n"
             f".options {options}\n"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             f"save {vectors}\n"
             f"tran 5p {stop} 0 {MAX_STEP}\n"
             f"wrdata {data} {vectors}\n"
             ".endc\n.end\n")
    return deck


def run_converging(run_once, name, operating, ladder=OPERATING_POINT_OPTIONS):
    """Run a deck and return its data, stepping through the operating-point options until one converges.

    Newton's method finds the operating point with some of these options and not
    others, and which one works changes with small changes of the deck.  The last
    option that worked is tried first, then every other in turn.  A run that stops with
    "timestep too small" is tried again the same way, because such stops of the npn13G2
    model under trap integration came and went with small changes of the deck.
    """
    first = operating.get("options_index", 0)
    count = len(ladder)
    for index in [(first + step) % count for step in range(count)]:
        options = ladder[index]
        try:
            data = run_once(options)
            check_preset(data, operating["preset"])
        except seed.SeedError:
            raise
        except spice.SimulationError as error:
            if not any(sign in str(error).lower() for sign in ("op failed", "initial timepoint", "timestep too small", "preset")):
                raise
            log(f"no usable operating point with .options {options}: {str(error)[:80]}")
            continue
        operating["options_index"] = index
        if index:
            log(f"operating point found with .options {options}")
        return data
    raise spice.SimulationError(f"no operating point for {name} with any of {ladder}")


def check_preset(data, preset):
    """Fail when the transient did not start from the preset on vint.

    ngspice can settle the operating point with the .ic line relaxed, and vint then
    starts where the bleed leaves it.
    """
    start = float(data["vint"][0])
    if abs(start - preset) > PRESET_TOLERANCE:
        raise spice.SimulationError(f"vint starts at {start:.4f} V, not at the preset {preset:.4f} V")


# The seed decks that a loop deck's nodesets come from share their file names, so two runs
# in parallel write their decks one at a time
_DECK_LOCK = threading.Lock()


def transistor_run(vdd, vcc, operating, stop, name, ref_delay=None, enable_at=None, disable_at=None,
                   ladder=TRANSISTOR_OPTIONS):
    data = f"{name}.dat"

    def run_once(options):
        (spice.work_dir() / data).unlink(missing_ok=True)
        with _DECK_LOCK:
            deck = loop_deck(vdd, vcc, operating, stop, options, ref_delay, enable_at, disable_at, data)
        spice.run(deck, name)
        return spice.read_wrdata(spice.work_dir() / data, LOOP_VECTORS)

    return run_converging(run_once, name, operating, ladder)


def free_run(vdd, vcc, operating, name):
    """Return the fb rising edges of the loop with its pumps off, and the run's data."""
    free = transistor_run(vdd, vcc, operating, FREE_STOP, name)
    edges = measure.crossings(free["time"], free["fb"], vdd / 2, "rise")
    edges = edges[edges >= FREE_START]
    if edges.size < 3:
        raise measure.MeasurementError(f"the free-running loop gives {edges.size} fb edges from "
                                       f"{FREE_START * 1e9:.0f} to {FREE_STOP * 1e9:.0f} ns")
    return edges, free


def next_preset(runs, curve, target):
    """Return the vint for the next free run from the runs so far, each (vint, frequency, options index).

    The loop's tuning curve is the ring bench's three-point curve shifted to the last run.
    The last two runs give the slope instead when they ran with the same operating-point
    options and their slope lies within 0.5 to 3 of the curve's, because the 1 Gohm and
    10 Gohm shunts alone moved fb by 0.17% at typical.
    """
    vint, frequency, options = runs[-1]
    fit = np.polyfit(fitted.CURVE_VINTS, curve, 2)
    slope = float(np.polyval(np.polyder(fit), vint))
    if slope <= 0:
        raise measure.MeasurementError(f"the tuning curve falls at vint {vint:.4f} V")
    if len(runs) > 1 and runs[-2][2] == options and runs[-2][0] != vint:
        measured = (frequency - runs[-2][1]) / (vint - runs[-2][0])
        if 0.5 * slope < measured < 3 * slope:
            log(f"preset from the last two free runs, {measured / 1e9:.3f} GHz/V")
            change = (target - frequency) / measured
            return vint + max(-PRESET_STEP, min(PRESET_STEP, change))
    shift = frequency - float(np.polyval(fit, vint))
    solved, _ = ring.preset_for(fitted.CURVE_VINTS, list(curve), target - shift)
    log(f"preset from the tuning curve shifted by {shift / 1e6:+.2f} MHz")
    return vint + max(-PRESET_STEP, min(PRESET_STEP, solved - vint))


def trim_preset(vdd, vcc, operating):
    """Trim the preset on free-running runs until fb runs at the reference; return the fb edges, drift and last run.

    A frequency error leaves a tail that the integral path takes microseconds to remove, so
    a missed goal fails.
    """
    target = RATIO * F_REF
    runs = []
    for attempt in range(PRESET_TRIES):
        edges, free = free_run(vdd, vcc, operating, f"loop_free{attempt}")
        period = float((edges[-1] - edges[0]) / (edges.size - 1))
        drift = (period - 1 / F_REF) * F_REF
        log(f"free-running fb period {period * 1e9:.4f} ns at vint {operating['preset']:.5f} V")
        if abs(drift) < DRIFT_GOAL:
            return edges, drift, free
        runs.append((operating["preset"], RATIO / period, operating.get("options_index", 0)))
        if attempt < PRESET_TRIES - 1:
            operating["preset"] = next_preset(runs, operating["curve"], target)
    raise measure.MeasurementError(f"free-running fb still {drift * 100:.4f}% off the reference after "
                                   f"{PRESET_TRIES} runs, goal {DRIFT_GOAL * 100:.2f}%")


def paired_edges(data, vdd, start, last=None):
    ref_edges = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    last = data["time"][-1] - 0.5 / F_REF if last is None else last
    return measure.phase_errors(ref_edges, fb_edges, start, last)


def judge(data, vdd, enable_at, operating, model, frequency_error):
    """Return the lock figures of a closed run from its first judged edge to its end."""
    ref_times, errors = paired_edges(data, vdd, enable_at)
    _, window = measure.last_cycles(ref_times, errors, WINDOW_CYCLES)
    settled = measure.settled_after(ref_times, errors, WINDOW_CYCLES, DRIFT_EDGES, DRIFT_LIMIT)

    # Ripple at the reference through both ring inputs
    ripple_int = measure.tone(data["time"], data["vint"], F_REF, WINDOW_CYCLES)
    ripple_prop = measure.tone(data["time"], data["vprop"], F_REF, WINDOW_CYCLES)
    deviation = abs(operating["k_int"] * ripple_int + operating["k_prop"] * ripple_prop)

    # Model from the first judged edge with the measured start error and frequency error
    start = ref_times[0]
    model_times = np.linspace(0.0, ref_times[-1] - start, 4001)
    model_error = model.phase_response(errors[0], frequency_error, model_times)
    step_error = measure.step_error_pct(ref_times - start, errors, model_times, model_error, errors[0])

    return dict(ref_times=ref_times, errors=errors, model_times=model_times + start, model=model_error,
                phase_error=float(np.max(np.abs(window))), drift=measure.lock_drift(window, DRIFT_EDGES),
                spur=measure.spur_dbc(deviation, F_REF), step_error=step_error, settled=settled)


def settling_run(vdd, vcc, operating, model, stop):
    """Settle a phase step with transistor pfd, pumps, filter and bias around the fitted ring."""
    fitted_ring = fitted.Ring(operating, RATIO)
    log(f"settling run: fitted ring {fitted_ring.k_int / 1e9:.3f} GHz/V on vint, curvature "
        f"{fitted_ring.curvature / 1e9:.3f} GHz/V^2, {fitted_ring.k_prop / 1e9:.3f} GHz/V on vprop, "
        f"{SETTLE_STEP * 1e9:.2f} ns step, {stop * 1e6:.2f} us")
    started = spice.thread_cpu()

    def run_once(options):
        return fitted.run(vdd, vcc, fitted_ring, TRIM_RESET, SETTLE_STEP, stop, SETTLE_MAX_STEP, options)

    data = run_converging(run_once, "settle", dict(preset=fitted_ring.preset))
    log(f"settling run took {spice.thread_cpu() - started:.0f} CPU-s")
    return judge(data, vdd, fitted.ENABLE_AT, operating, model, 0.0)


def closed_timing(fb_free, step, stop=None, cycles=None):
    """Return the reference delay, enable time and stop of a closed run after a free run.

    Reference edges lead a free-running fb edge by the step, or follow it for a negative
    step.  They start before that edge, so the detector cycles normally while the pumps
    are off, and the pumps are enabled mid-cycle before the first judged edge.
    """
    first_fb = float(fb_free[0])
    driver_delay = 70e-12
    ref_delay = (first_fb - step - driver_delay) % (1 / F_REF)
    enable_at = first_fb + 4e-9 - 1 / F_REF
    if cycles is not None:
        stop = first_fb + (cycles - 0.5) / F_REF
    return ref_delay, enable_at, stop


def whole_run(vdd, vcc, operating, model, stop):
    """Settle a phase step on the whole transistor loop."""
    started = cpu_seconds()
    fb_free, frequency_error, _ = trim_preset(vdd, vcc, operating)
    ref_delay, enable_at, stop = closed_timing(fb_free, SETTLE_STEP, stop)
    log(f"whole transistor settling run to {stop * 1e6:.2f} us, {SETTLE_STEP * 1e9:.2f} ns step")
    data = transistor_run(vdd, vcc, operating, stop, "loop_whole", ref_delay, enable_at)
    log(f"whole transistor settling run took {cpu_seconds() - started:.0f} CPU-s with its free runs")
    result = judge(data, vdd, enable_at, operating, model, frequency_error)
    result["power"] = supply_power(data, vdd, vcc, data["time"][-1] - WINDOW_CYCLES / F_REF)
    return result


def supply_power(data, vdd, vcc, start):
    time = data["time"]
    return sum(measure.average_power(time, np.full_like(time, supply), data[current], start)
               for supply, current in ((vdd, "ivdd"), (vcc, "ivcc"), (vcc, "ivcc_out")))


def check_run(vdd, vcc, operating, model, pool):
    """Run ten reference cycles on the whole transistor loop, started in lock with a small error, then a hold with the pumps off.

    The null run goes to pool, whose one worker runs it after the settling run.
    """
    started = spice.thread_cpu()
    fb_free, drift, _ = trim_preset(vdd, vcc, operating)
    free_cpu = spice.thread_cpu() - started
    ref_delay, enable_at, hold_at = closed_timing(fb_free, CHECK_STEP, cycles=CHECK_CYCLES)
    stop = hold_at + HOLD
    log(f"ten-cycle run to {hold_at * 1e9:.1f} ns, {CHECK_STEP * 1e9:.2f} ns error, "
        f"then pumps off to {stop * 1e9:.1f} ns")

    # Run the same deck with the pumps never enabled beside it, as the hold's reference
    null_state = dict(operating)
    null_run = pool.submit(transistor_run, vdd, vcc, null_state, stop, "loop_null", ref_delay, stop + 1 / F_REF)
    started = spice.thread_cpu()
    data = transistor_run(vdd, vcc, operating, stop, "loop_check", ref_delay, enable_at, hold_at)
    run_cpu = spice.thread_cpu() - started
    null = null_run.result()

    # Repeat the null run on the ten-cycle run's options when the two took different ones.
    # The shunt alone moved the free-running fb by 0.17% between 1 and 10 Gohm.
    check_options = operating.get("options_index", 0)
    if null_state.get("options_index", 0) != check_options:
        log(f"null run with .options {TRANSISTOR_OPTIONS[null_state.get('options_index', 0)]}, ten-cycle run with "
            f".options {TRANSISTOR_OPTIONS[check_options]}; null run repeated with the latter")
        null = transistor_run(vdd, vcc, dict(operating), stop, "loop_null_again", ref_delay, stop + 1 / F_REF,
                              ladder=(TRANSISTOR_OPTIONS[check_options],))
    log(f"ten-cycle run with its hold took {run_cpu:.0f} CPU-s, {run_cpu / (stop * 1e9):.2f} CPU-s a ns")

    # Ten cycles only, up to the hold
    closed = {name: values[data["time"] <= hold_at] for name, values in data.items()}

    # Count fb edges missing or extra against the reference edges.  The span ends a quarter
    # period before the hold, because with fb early the tenth reference edge falls a little
    # after the ten-cycle run's half-period mark.
    span = (enable_at, hold_at - 0.25 / F_REF)
    edges = [measure.crossings(closed["time"], closed[name], vdd / 2, "rise") for name in ("ref", "fb")]
    missing, extra = measure.fb_edge_faults(*edges, *span)
    if missing or extra:
        log(f"ten-cycle run: {missing} reference edges without an fb edge, {extra} fb edges extra")
        return dict(missing=missing, extra=extra)
    ref_times, errors = paired_edges(closed, vdd, *span)
    if ref_times.size != CHECK_CYCLES:
        raise measure.MeasurementError(f"{ref_times.size} reference edges in the ten-cycle run, not {CHECK_CYCLES}")

    # Correction of the first error by the pumps, vint and vprop
    time = closed["time"]
    up = measure.cycle_high_times(time, closed["up"], vdd / 2, ref_times, enable_at, time[-1])
    dn = measure.cycle_high_times(time, closed["dn"], vdd / 2, ref_times, enable_at, time[-1])
    keep = time >= enable_at
    vint_change = float(closed["vint"][-1] - np.interp(enable_at, time, closed["vint"]))
    offset = closed["vprop"][keep] - closed["vref"][keep]
    vprop_offset = float(np.trapezoid(offset, time[keep]) / (time[-1] - enable_at))
    log(f"errors {', '.join(f'{e * 1e12:.1f}' for e in errors)} ps")
    log(f"net UP time by cycle {', '.join(f'{n * 1e12:.1f}' for n in up - dn)} ps, "
        f"{np.sum(up - dn) * 1e12:.1f} ps in all")
    log(f"vint moved {vint_change * 1e3:.3f} mV, vprop {vprop_offset * 1e3:.3f} mV from vref")
    correction = measure.correction_figures(errors, up - dn, vint_change, vprop_offset)
    log(f"net UP time against the errors: slope {correction['pump_ratio']:.3f}, "
        f"{correction['pump_offset'] * 1e12:.1f} ps at zero error")

    # fb edges of the null run and of the ten-cycle run with its hold
    null_edges, check_edges = (measure.crossings(run["time"], run["fb"], vdd / 2, "rise") for run in (null, data))

    # Decay against the charge model, from the ring's frequency error over the same ten
    # cycles in the null run: the filtered ring bias still moves it after the free runs
    null_drift = measure.period_error(null_edges, enable_at, hold_at, 1 / F_REF)
    log(f"with the pumps never on, fb runs {null_drift * 1e6:.1f} ppm off over the ten cycles "
        f"against {drift * 1e6:.1f} ppm in the last free run")
    drift = null_drift
    judged = tencycle.judge(model, errors, drift, 1 / F_REF, blocks.GM_INPUT_CAPACITANCE)
    log(f"model errors {', '.join(f'{e * 1e12:.1f}' for e in judged['predicted'])} ps "
        f"from the first error and a free-running error of {drift * 1e6:.1f} ppm")
    log(f"fitted loop gain {judged['gain']:.3f} of the model's, ring lag {judged['lag'] * 1e9:.1f} ns, "
        f"{judged['offset'] * 1e6:.1f} ppm of frequency offset, {judged['rms'] * 100:.2f}% of the first error rms left")

    # Frequency that vint leaves in the hold, against the null run over the same window
    records = [dict(time=run["time"], vint=run["vint"], vprop=run["vprop"], vref=run["vref"],
                    edges=run_edges, start=hold_at + HOLD_WAIT)
               for run, run_edges in ((null, null_edges), (data, check_edges))]
    hold = tencycle.judge_hold(*records, operating["k_int"], operating["k_prop"], RATIO, judged["lag"])
    log(f"hold: fb period {hold['hold_period'] * 1e9:.5f} ns against {hold['free_period'] * 1e9:.5f} ns "
        "with the pumps never on, "
        f"{hold['measured'] * 1e6:.1f} ppm of frequency, of which {hold['proportional'] * 1e6:.1f} ppm from vprop's tail; "
        f"vint {hold['vint_change'] * 1e3:.4f} mV above it, {hold['predicted'] * 1e6:.1f} ppm through k_int; "
        f"ratio {hold['ratio']:.3f}")

    power = supply_power(closed, vdd, vcc, time[-1] - POWER_CYCLES / F_REF)
    return dict(missing=missing, extra=extra, ref_times=ref_times, errors=errors, power=power, free_cpu=free_cpu,
                cpu_per_s=run_cpu / stop, judged=judged, drift=drift, hold=hold, correction=correction)


def print_figures(operating, measured, bandwidth, peaking, settle):
    print(f"band = {operating['band']}")
    print(f"vint_preset_v = {operating['preset']:.4f}")
    print(f"kvco_int_ghz_per_v = {operating['k_int'] / 1e9:.4f}")
    print(f"kvco_prop_ghz_per_v = {operating['k_prop'] / 1e9:.4f}")
    print(f"i_int_ua = {measured['i_int'] * 1e6:.3f}")
    print(f"i_prop_ua = {measured['i_prop'] * 1e6:.3f}")
    print(f"model_bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"model_peaking_db = {peaking:.3f}")
    print(f"phase_error_ps = {settle['phase_error'] * 1e12:.2f}")
    print(f"lock_drift_ps = {settle['drift'] * 1e12:.2f}")
    print(f"step_error_pct = {settle['step_error']:.2f}")
    print(f"spur_dbc = {settle['spur']:.2f}")
    if settle["settled"] is not None:
        print(f"settled_us = {settle['settled'] * 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["loop", "model"], default="loop")
    parser.add_argument("--settling", choices=["behavioural", "transistor"], default="behavioural")
    parser.add_argument("--stop", type=float, help="length of the settling run (s)")
    args = parser.parse_args()
    if args.mode == "model":
        modelbench.main()
        return

    vdd, vcc = corner.supplies()
    log(f"corner {corner.name()}, vdd {vdd} V, vcc {vcc} V, N = {RATIO}, trim {TRIM_RESET}")
    # The loop needs only the band that the search keeps, not the whole table
    operating = blocks.measure_ring(vdd, vcc, RATIO)
    measured = blocks.measure_pump_filter(vdd, vcc, operating["preset"], TRIM_RESET)
    blocks_cpu = cpu_seconds()
    model = Loop(i_int=measured["i_int"], i_prop=measured["i_prop"], k_int=operating["k_int"], k_prop=operating["k_prop"],
                 r=measured["r"], c1=measured["c1"], c2=measured["c2"], n=RATIO)
    bandwidth, peaking = model.bandwidth_and_peaking()
    log(f"model: bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB, zero {model.zero_hz() / 1e6:.3f} MHz")
    log(f"block measurements took {blocks_cpu:.0f} CPU-s")

    if args.settling == "transistor":
        settle = whole_run(vdd, vcc, operating, model, args.stop or WHOLE_STOP)
        record = dict(ref_times=settle["ref_times"].tolist(), errors=settle["errors"].tolist(),
                      model_times=settle["model_times"].tolist(), model=settle["model"].tolist(),
                      band=operating["band"], preset=operating["preset"], corner=corner.name())
        (spice.work_dir() / "loop_result.json").write_text(json.dumps(record))
        log("every figure from the whole transistor settling run")
        print_figures(operating, measured, bandwidth, peaking, settle)
        print(f"power_mw = {settle['power'] * 1e3:.3f}")
        print(f"cpu_s = {cpu_seconds():.0f}")
        return

    # Run the settling run and then the null run beside the free and ten-cycle runs, so that
    # the bench never has more than two ngspice runs at once
    stop = args.stop or fitted.ENABLE_AT + SETTLE_ZEROS / (2 * math.pi * model.zero_hz())
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settling_run, vdd, vcc, dict(operating), model, stop)
        check = check_run(vdd, vcc, operating, model, pool)
        settle = settling.result()

    # Without one fb edge for each reference edge the ten cycles cannot be fitted, so only the
    # edge counts stand for them and the check_ rows find no figure
    if check["missing"] or check["extra"]:
        print_figures(operating, measured, bandwidth, peaking, settle)
        print(f"check_fb_missing = {check['missing']}")
        print(f"check_fb_extra = {check['extra']}")
        print(f"cpu_s = {cpu_seconds():.0f}")
        return

    # Whole transistor loop as long as the settling run needed
    if settle["settled"] is None:
        raise measure.MeasurementError("the settling run has not settled by its end")
    whole_estimate = blocks_cpu + check["free_cpu"] + check["cpu_per_s"] * settle["settled"]
    log(f"settling run within {DRIFT_LIMIT * 1e12:.0f} ps of drift after {settle['settled'] * 1e6:.2f} us; "
        f"the whole transistor loop would take about {whole_estimate:.0f} CPU-s to get there")
    if whole_estimate > WHOLE_RUN_LIMIT:
        log(f"that is over {WHOLE_RUN_LIMIT / 60:.0f} minutes, so the settling run and the ten-cycle run serve")
    else:
        # The estimate takes the ten-cycle run's rate, which read 20% low against a measured whole run
        log(f"note: the estimate is within {WHOLE_RUN_LIMIT / 60:.0f} minutes; the measured whole transistor run "
            "(make whole_loop) is what decides, and it took 2055 CPU-s to 1.0 us at typical")

    record = dict(ref_times=settle["ref_times"].tolist(), errors=settle["errors"].tolist(),
                  model_times=settle["model_times"].tolist(), model=settle["model"].tolist(),
                  check_times=check["ref_times"].tolist(), check_errors=check["errors"].tolist(),
                  check_model=check["judged"]["predicted"].tolist(), check_drift=check["drift"],
                  band=operating["band"], preset=operating["preset"], corner=corner.name())
    (spice.work_dir() / "loop_result.json").write_text(json.dumps(record))

    settling = "from the settling run, behavioural ring and dividers"
    for name in ("phase_error_ps", "lock_drift_ps", "step_error_pct", "spur_dbc"):
        log(f"{name} {settling}")
    log("power_mw and the first_error_ps and check_ figures from the ten-cycle run, whole transistor loop")
    print_figures(operating, measured, bandwidth, peaking, settle)
    print(f"first_error_ps = {check['errors'][0] * 1e12:.1f}")
    print(f"check_fb_missing = {check['missing']}")
    print(f"check_fb_extra = {check['extra']}")
    correction = check["correction"]
    print(f"check_pump_time_ratio = {correction['pump_ratio']:.4f}")
    print(f"check_vint_move_mv = {correction['vint_move'] * 1e3:.4f}")
    print(f"check_vprop_offset_mv = {correction['vprop_offset'] * 1e3:.4f}")
    judged = check["judged"]
    print(f"check_decay_ratio = {judged['ratio']:.4f}")
    print(f"check_decay_model = {judged['model_ratio']:.4f}")
    print(f"check_gain = {judged['gain']:.4f}")
    print(f"check_lag_ns = {judged['lag'] * 1e9:.2f}")
    print(f"check_offset_ppm = {judged['offset'] * 1e6:.2f}")
    print(f"check_fit_rms_pct = {judged['rms'] * 100:.3f}")
    hold = check["hold"]
    print(f"check_integral_ppm = {(hold['measured'] - hold['proportional']) * 1e6:.2f}")
    print(f"check_integral_model_ppm = {hold['predicted'] * 1e6:.2f}")
    print(f"check_integral_ratio = {hold['ratio']:.4f}")
    print(f"power_mw = {check['power'] * 1e3:.3f}")
    print(f"whole_run_cpu_estimate_s = {whole_estimate:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")

if __name__ == "__main__":
    cli.guarded(main, "loop")
