"""Model bench: block parameters, figure testbench and loop response."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from loopmodel import Loop
from pllbench import blocks, corner, measure, ring, seed, spice, stimulus

ROOT = Path(__file__).resolve().parents[2]
F_REF = 100e6
RATIOS = (24, 28, 32)
TRIM_CODES = 32
TRIM_RESET = 8
HOT = 105.0

# Logic constants that decide which bands and codes the model can reach (rtl/pll_ctrl.sv)
RESET_BAND, CHECK_BAND = 15, 0
GAIN_WINDOW = 384
GAIN_NOMINAL_X16 = 630

# Gain counts allowed beyond the quantization of the logic's two windows
TRIM_MARGIN = 1

# Value of a band or pump code that was not measured
UNMEASURED = "none"

# Spread allowed in the integral pump's code steps
PUMP_STEP_SPREAD = 0.25

# Spread allowed in the proportional pump's code steps, as the integral's
PROP_STEP_SPREAD = 0.25

# vint window of the ring's Gm input, also the hold current points
HOLD_LOW, HOLD_HIGH, HOLD_STEP = 0.25, 0.55, 0.15
HOLD_POINTS = [round(HOLD_LOW + k * HOLD_STEP, 3) for k in range(round((HOLD_HIGH - HOLD_LOW) / HOLD_STEP) + 1)]

# Preset targets and the vint offsets that read each switch's resistance
PRESET_POINTS = {1: (0.38, 0.44), 2: (0.27, 0.33), 3: (0.47, 0.53)}

# Lone UP or DN widths that the bisections choose from
WINDOW_FIRST, WINDOW_STEP, WINDOW_CYCLES = 0.10e-9, 0.04e-9, 21
WINDOW_WIDTHS = [WINDOW_FIRST + k * WINDOW_STEP for k in range(WINDOW_CYCLES)]
PFD_PERIOD = 5e-9
PFD_FIRST_EDGE = 2e-9
PFD_READ = 2.3e-9
PFD_CLEAR = 2.5e-9
PFD_STOP = 2.4e-9

# Step and largest step of the window and clip probes.  Lone widths come from interpolated
# crossings: at typical the longest lone UP and DN read 297.6 and 298.4 ps with 20 ps against
# 298.0 and 298.6 ps with 5 ps, in a third of the CPU.  The window flag keeps its 40 ps,
# because at 20 ps a lone pulse of 0.42 ns set it at typical, N = 32, and at 40 ps it did not.
WINDOW_STEPS = (10e-12, 40e-12)
CLIP_STEPS = (5e-12, 20e-12)

# Pump output range: sweep step, and the fraction of the current at vref that marks the edge
RANGE_STEP = 0.01
RANGE_FRACTION = 0.5

# Bias turn-off run: en falls here, and the run lasts long enough for the slowest off-delay
BIAS_OFF_AT = 20e-9
BIAS_OFF_STOP = 400e-9
BIAS_OFF_STEP = 20e-12

# Feedback delay run.  The same decks at 6 ps against 4 ps read 459.68 against 459.92 ps at
# typical, N = 32, 664.84 against 664.97 ps at slow and 327.84 against 328.20 ps at fast,
# N = 24, in 71% of the points; 8 ps read 1.85 ps more at slow.
DELAY_STOP = 26e-9
DELAY_STEP = 6e-12

# Edges before this time belong to the dividers' start-up
DELAY_SETTLE = 4e-9

TESTBENCH_FIGURES = ("lock_time_us", "band", "trim", "cal_fail", "gain_count", "holdover_rise_pct",
                     "holdover_dev_pct", "locked_freq_hz", "runt_rise_pct")

PARAMETER_KEYS = (["f_ref_hz", "vdd_v", "vcc_v", "vref_v", "vlo_v", "vhi_v"]
                  + [f"band_hz_{band}" for band in range(16)]
                  + ["k_band", "k_int_hz_per_v", "k_prop_hz_per_v", "curve_hz_per_v2"]
                  + [f"i_int_a_{code}" for code in range(TRIM_CODES)]
                  + [f"i_prop_a_{code}" for code in range(TRIM_CODES)]
                  + ["pump_mismatch", "i_hold_a", "v_pump_low_v", "v_pump_high_v", "r_ohm", "c1_f", "c2_f",
                     "r_preset_ohm", "t_overlap_s", "t_window_s", "t_clip_s", "t_fb_delay_s", "t_bias_off_s"])

BIAS_LOADS = {"iref_vco": "XDvco", "iref_div": "XDdiv", "iref_c2c": "XDc2c", "iref_out": "XDout"}


def log(message):
    # One write a line, so that lines from the two threads do not run together
    print(f"model: {message}\n", end="", flush=True)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def ratio():
    value = os.environ.get("SIGNOFF_RATIO")
    if value is None:
        raise RuntimeError("SIGNOFF_RATIO is not set; the model bench runs at ratio 24, 28 and 32")
    try:
        number = float(value)
    except ValueError as error:
        raise RuntimeError(f"SIGNOFF_RATIO = {value!r} is not a number") from error
    if number not in RATIOS:
        raise RuntimeError(f"SIGNOFF_RATIO = {value} is not one of {RATIOS}")
    return int(number)


def bias_block(skip=()):
    """Return the bias cell with a diode load on every current it does not feed to a block."""
    text = "Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
    for node, name in BIAS_LOADS.items():
        if node not in skip:
            text += f"{name} {node} {node} 0 0 sg13_lv_nmos w=20u l=1u\n"
    return text


def parse_values(text, names):
    """Return the named 'name = number' values of an ngspice log; every name must be printed once."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        key = match.group(1)
        if key in values:
            raise spice.SimulationError(f"{key} printed twice")
        try:
            values[key] = float(match.group(2))
        except ValueError as error:
            raise spice.SimulationError(f"{key} = {match.group(2)!r} is not a number") from error
        if not math.isfinite(values[key]):
            raise spice.SimulationError(f"{key} = {values[key]} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"values not printed: {missing[:5]}{' ...' if len(missing) > 5 else ''}")
    return values


# Every op in ngspice starts from scratch, and one that fails Newton, gmin and source
# stepping ends in a pseudo-transient snapshot that is not a DC point (at fast it gave
# vint currents of up to 10 uA).  No value is taken from the first solve of a deck, and
# the extra Newton iterations keep most later ones off the fallback.
FIRST_OP = "op\n"
OP_OPTIONS = ".options rshunt=1e12 itl1=500\n"
FALLBACK = "Transient op started"

# Skip the plain Newton start where it fails from the seed or from scratch and costs more
# than the gmin stepping that follows
NO_NEWTON = ".options noopiter\n"

# The operating point's last resort, a transient, in steps of 10 ns for 10 us; the leading
# 0 1 1 skip the plain Newton start, as NO_NEWTON does, and keep gmin and source stepping
TRANSIENT_FALLBACK = "optran 0 1 1 10n 10u 0\n"


def echo(name, expression, deck_name):
    """Return a control line that appends 'name = value' to the deck's own values file.

    The values go to a file of their own, because ngspice's notes on stderr can land in
    the middle of a line of the log.
    """
    return f"echo \"{name} = $&{expression}\" >> {deck_name}.values\n"


def run_values(deck, name, names):
    """Run a deck and return its values; fail when any solve ended in the transient fallback."""
    path = spice.work_dir() / f"{name}.values"
    path.unlink(missing_ok=True)
    text = spice.run(deck, name)
    if not path.is_file():
        raise spice.SimulationError(f"ngspice run {name} wrote no values")
    count = text.count(FALLBACK)
    if count:
        raise spice.SimulationError(f"ngspice run {name}: {count} solves ended in the transient fallback, "
                                    "so a value may not be a DC point")
    return parse_values(path.read_text(), names)


SOLVE_MARK = "solve "


def mark(solve):
    """Return a control line that names the solve that follows in the log."""
    return f"echo \"{SOLVE_MARK}{solve}\"\n"


def fallen_solves(text):
    """Return the names of the marked solves of a log that ended in the transient fallback.

    The log must come from an ordered run, so that each fallback note follows its own mark.
    A note before the first mark belongs to no solve and fails.
    """
    fallen, current = [], None
    for line in text.splitlines():
        if line.startswith(SOLVE_MARK):
            current = line[len(SOLVE_MARK):].strip()
            if not current:
                raise spice.SimulationError("a solve mark without a name in the log")
        elif FALLBACK in line:
            if current is None:
                raise spice.SimulationError("a transient fallback before the first marked solve")
            if current not in fallen:
                fallen.append(current)
    return fallen


def neighbour(code, fallen, codes=TRIM_CODES):
    """Return the nearest code to a fallen one whose own solve did not fall back, the lower first.

    codes is the number of codes, all of them solved, or the list of the codes that were.
    """
    solved = range(codes) if isinstance(codes, int) else sorted(codes)
    candidates = [other for other in solved if other != code and other not in fallen]
    if not candidates:
        raise spice.SimulationError(f"no solve near code {code} converged without the transient fallback")
    return min(candidates, key=lambda other: (abs(other - code), other))


# Pump currents at every trim code

def pump_circuit(vdd, vcc, vint, code=0):
    deck = stimulus.supplies(vdd, vcc)
    deck += stimulus.logic_input("en", "bias_en", vdd)
    deck += stimulus.logic_input("pen", "pen", vdd)
    deck += stimulus.code_inputs("trim", "trim", code, stimulus.TRIM_BITS, vdd)
    deck += bias_block()
    deck += f"Vvint vint 0 {vint}\n" + stimulus.held_at("vprop", "vref", "vprop")
    deck += "Xpump up upb dn dnb pen trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump\n"
    return deck


PUMP_LEVELS = {"dn": (0, 1, 1, 0), "up": (1, 0, 0, 1)}


def pump_trim_deck(vdd, vcc, vint, codes=range(TRIM_CODES)):
    """Both pumps at the given trim codes, DN then UP, in one deck.

    Every solve skips the plain Newton start, which fails from scratch.  The deck took 22 s
    at slow and 46 s at fast that way against 43 s and 70 s, with the same currents at slow
    and typ and within 0.1% at fast.  The transient fallback steps 10 ns for 10 us: with
    ngspice's 100 ns step one solve at fast, N = 28, stopped with 'timestep too small'.
    Each solve is marked in the log and writes its operating point, so that one which ends
    in the fallback can be solved again from a neighbour's point.
    """
    deck = spice.deck_head("Pump currents at every trim code")
    deck += pump_circuit(vdd, vcc, vint)
    deck += "".join(stimulus.logic_input(n, n, 0) for n in ("up", "dnb"))
    deck += "".join(stimulus.logic_input(n, n, vdd) for n in ("upb", "dn"))
    deck += (OP_OPTIONS + NO_NEWTON + ".control\nset num_threads=1\nset filetype=ascii\n" + TRANSIENT_FALLBACK
             + mark("first") + FIRST_OP)

    # Step the codes with DN on, then with UP on, so that each solve starts from a nearby point
    for kind, levels in PUMP_LEVELS.items():
        deck += "".join(f"alter v{pin} dc = {vdd * level}\n" for pin, level in zip(("up", "upb", "dn", "dnb"), levels))
        for code in codes:
            for bit, value in enumerate(stimulus.bits(code, stimulus.TRIM_BITS)):
                deck += f"alter vtrim{bit} dc = {vdd * value}\n"
            deck += mark(f"{kind}_{code}") + "op\n" + f"write pump_{kind}_{code}.raw\n"
            deck += echo(f"{kind}_int_{code}", "i(vvint)", "pump_trims")
            deck += echo(f"{kind}_prop_{code}", "i(vvprop)", "pump_trims")
    deck += ".endc\n.end\n"
    return deck


def pump_retry_deck(vdd, vcc, vint, kind, code, nodesets, name):
    """One pump solve at a code, from node sets of a neighbouring code's operating point, with the Newton start."""
    deck = spice.deck_head(f"Pump currents at trim code {code} from a neighbour's point")
    deck += pump_circuit(vdd, vcc, vint, code)
    deck += "".join(stimulus.logic_input(pin, pin, vdd * level)
                    for pin, level in zip(("up", "upb", "dn", "dnb"), PUMP_LEVELS[kind]))
    deck += nodesets + OP_OPTIONS + ".control\nset num_threads=1\n" + TRANSIENT_FALLBACK + "op\n"
    deck += echo(f"{kind}_int_{code}", "i(vvint)", name) + echo(f"{kind}_prop_{code}", "i(vvprop)", name)
    deck += ".endc\n.end\n"
    return deck


def pump_currents(values, codes=range(TRIM_CODES)):
    """Return the integral and proportional currents of each code, by code, and the signed mismatch.

    A source holding vint takes in what UP pushes, so UP reads positive and DN negative.
    The codes must include the reset code and at least three codes, so that two steps
    between them can be compared.
    """
    codes = sorted(codes)
    if len(codes) < 3 or TRIM_RESET not in codes:
        raise measure.MeasurementError(f"pump codes {codes} do not hold three codes and the reset code {TRIM_RESET}")
    i_int, i_prop = {}, {}
    for code in codes:
        up_int, dn_int = values[f"up_int_{code}"], -values[f"dn_int_{code}"]
        up_prop, dn_prop = values[f"up_prop_{code}"], -values[f"dn_prop_{code}"]
        if min(up_int, dn_int, up_prop, dn_prop) <= 0:
            raise measure.MeasurementError(f"pump current of the wrong sign at trim code {code}: "
                                           f"{up_int:.3g} {dn_int:.3g} {up_prop:.3g} {dn_prop:.3g} A")
        i_int[code] = 0.5 * (up_int + dn_int)
        i_prop[code] = 0.5 * (up_prop + dn_prop)

    # Check every step of the integral pump, per code, which a solve that is not a DC point would break
    steps = np.diff([i_int[code] for code in codes]) / np.diff(codes)
    if np.any(np.abs(steps / np.mean(steps) - 1.0) > PUMP_STEP_SPREAD):
        raise measure.MeasurementError(f"integral pump step of {np.min(steps):.3g} to {np.max(steps):.3g} A "
                                       f"between codes, more than {PUMP_STEP_SPREAD:.0%} from its mean")
    steps = np.diff([i_prop[code] for code in codes]) / np.diff(codes)
    if np.any(np.abs(steps / np.mean(steps) - 1.0) > PROP_STEP_SPREAD):
        raise measure.MeasurementError(f"proportional pump step of {np.min(steps):.3g} to {np.max(steps):.3g} A "
                                       f"between codes, more than {PROP_STEP_SPREAD:.0%} from its mean")
    up, dn = values[f"up_int_{TRIM_RESET}"], -values[f"dn_int_{TRIM_RESET}"]
    mismatch = (up - dn) / (0.5 * (up + dn))
    return i_int, i_prop, mismatch


def measure_pumps(vdd, vcc, vint, codes=range(TRIM_CODES)):
    codes = sorted(codes)
    log(f"pump currents at trim codes {', '.join(str(code) for code in codes)}, vint {vint:.4f} V")
    names = [f"{kind}_{path}_{code}" for code in codes for kind in PUMP_LEVELS for path in ("int", "prop")]
    path = spice.work_dir() / "pump_trims.values"
    path.unlink(missing_ok=True)
    text = spice.run(pump_trim_deck(vdd, vcc, vint, codes), "pump_trims", ordered=True)
    if not path.is_file():
        raise spice.SimulationError("ngspice run pump_trims wrote no values")
    values = parse_values(path.read_text(), names)

    # Solve each code that fell back again from its nearest good neighbour of the same kind
    fallen = [solve for solve in fallen_solves(text) if solve != "first"]
    for solve in fallen:
        kind, code = solve.split("_")
        code = int(code)
        near = neighbour(code, [int(other.split("_")[1]) for other in fallen if other.startswith(kind + "_")], codes)
        voltages = seed.node_voltages(seed.read_raw(spice.work_dir() / f"pump_{kind}_{near}.raw"))
        name = f"pump_retry_{solve}"
        log(f"  {kind.upper()} at code {code} ended in the transient fallback; solved again from code {near}")
        retry = pump_retry_deck(vdd, vcc, vint, kind, code, seed.nodeset_lines(voltages), name)
        values.update(run_values(retry, name, [f"{kind}_int_{code}", f"{kind}_prop_{code}"]))

    i_int, i_prop, mismatch = pump_currents(values, codes)
    low, high = codes[0], codes[-1]
    log(f"  integral {i_int[low] * 1e6:.2f} to {i_int[high] * 1e6:.2f} uA, proportional {i_prop[low] * 1e6:.1f} to "
        f"{i_prop[high] * 1e6:.1f} uA, {i_int[TRIM_RESET] * 1e6:.2f} and {i_prop[TRIM_RESET] * 1e6:.2f} uA at code "
        f"{TRIM_RESET}, mismatch {mismatch * 100:+.2f}%, proportional over integral {i_prop[low] / i_int[low]:.3f} "
        f"to {i_prop[high] / i_int[high]:.3f}")
    return i_int, i_prop, mismatch


# Hold current and preset switches

def hold_circuit(vdd, vcc, band, vint):
    """Pump with en low, filter with the preset released and the ring with its loads, all on one held vint."""
    deck = stimulus.supplies(vdd, vcc)
    deck += stimulus.logic_input("en", "bias_en", vdd)
    deck += stimulus.logic_input("pen", "pen", 0)
    deck += stimulus.logic_input("gate", "gate_en", vdd)
    deck += stimulus.logic_input("hold", "gate_hold", 0)
    deck += stimulus.code_inputs("trim", "trim", TRIM_RESET, stimulus.TRIM_BITS, vdd)
    deck += stimulus.code_inputs("band", "band", band, stimulus.BAND_BITS, vdd)
    deck += "".join(stimulus.logic_input(n, n, 0) for n in ("up", "dn"))
    deck += "".join(stimulus.logic_input(n, n, vdd) for n in ("upb", "dnb"))
    deck += "".join(stimulus.logic_input(n, n, 0) for n in ("preset0", "preset1"))
    deck += bias_block(skip=("iref_vco", "iref_div", "iref_out"))
    deck += (f"Vvint vint 0 {vint}\n"
             "Xpump up upb dn dnb pen trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump\n"
             "Xfilter vint vprop vref vlo vhi preset0 preset1 vdd 0 filter\n"
             "Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_vco tap_divp tap_divn tap_outp tap_outn"
             " vcc vdd 0 vco\n"
             "Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc 0 div4\n"
             "Xout tap_outp tap_outn gate_en gate_hold outp outn iref_out vcc vdd 0 outbuf\n")
    return deck


def hold_bias(vdd, vcc, temperature):
    """Return the bias block of the hold seeds and its operating point at the given temperature."""
    block = seed.bias_block(vdd, vcc, name="hold_seed_bias")
    return block, seed.solve(block, seed_options(temperature))


def hold_seed(vdd, vcc, band, vint, temperature, bias):
    """Return node sets for the hold circuit from block operating points at its vint and temperature.

    The ring and the pump are solved at every point.  The bias does not see vint, so its
    (block, values) pair is solved once for each temperature.
    """
    options = seed_options(temperature)
    point = seed.bias_point(bias[1])
    oscillator = seed.ring_block(vdd, vcc, point, band, vint, 0.0, name="hold_seed_ring")
    off = {"up": 0.0, "dn": 0.0, "upb": vdd, "dnb": vdd}
    pump = seed.pump_block(vdd, vcc, point, vint, TRIM_RESET, off, 0.0, name="hold_seed_pump")
    solved = [bias, (oscillator, seed.solve(oscillator, options)), (pump, seed.solve(pump, options))]
    return seed.nodeset_lines(seed.merge(solved))


def seed_options(temperature):
    """Return the operating-point options, with the temperature when it is not the corner's."""
    return OP_OPTIONS + (f".temp {temperature}\n" if temperature is not None else "")


def hold_current(vdd, vcc, band, vint, temperature, name, bias):
    """Return the net vint current at one point, solved on its own from its own seed.

    At 105 C the deck skips the plain Newton start: its 500 iterations fail from the seed at
    every corner, and at slow the solve took 19 s against 3 s for gmin stepping from the
    start, which gave the same current.  Below 105 C Newton from the seed comes first: at 27 C
    it converges and gmin stepping costs 0.6 s more, and at -40 C gmin and source stepping
    ended in the fallback at two of the three points (11.6 s each) where Newton took 1.3 s.
    """
    body = hold_circuit(vdd, vcc, band, vint) + hold_seed(vdd, vcc, band, vint, temperature, bias)
    control = ".control\nset num_threads=1\nop\n"
    control += echo("hold", "i(vvint)", name) + echo("vlo", "v(vlo)", name) + echo("vhi", "v(vhi)", name)
    control += ".endc\n.end\n"
    deck = spice.deck_head("Net vint current with the pumps off") + body + seed_options(temperature)
    hot = (corner.temperature() if temperature is None else temperature) >= HOT
    first, second = (NO_NEWTON, "") if hot else ("", NO_NEWTON)
    try:
        return run_values(deck + first + control, name, ["hold", "vlo", "vhi"])

    # Solve again the other way when the first ends in the transient fallback
    except spice.SimulationError as error:
        if "transient fallback" not in str(error):
            raise
        log(f"  {name}: the solve ended in the fallback, solved again {'from the seed' if hot else 'by gmin stepping'}")
        return run_values(deck + second + control, name, ["hold", "vlo", "vhi"])


def preset_deck(vdd, vcc):
    """One filter for each preset code, its vint held near that code's target."""
    deck = spice.deck_head("Preset switch resistance")
    deck += stimulus.supplies(vdd, vcc)
    deck += stimulus.logic_input("en", "bias_en", vdd)
    deck += bias_block()
    deck += "XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u\n"
    for code, points in PRESET_POINTS.items():
        deck += stimulus.code_inputs(f"preset{code}_", f"preset{code}_", code, 2, vdd)
        deck += (f"Vvint{code} vint{code} 0 {points[0]}\n"
                 f"Xfilter{code} vint{code} vprop{code} vref vlo vhi preset{code}_0 preset{code}_1 vdd 0 filter\n")
    deck += OP_OPTIONS + ".control\nset num_threads=1\n" + FIRST_OP
    for index in (0, 1):
        deck += "".join(f"alter vvint{code} dc = {points[index]}\n" for code, points in PRESET_POINTS.items())
        deck += "op\n" + "".join(echo(f"preset{code}_{index}", f"i(vvint{code})", "preset") for code in PRESET_POINTS)
    deck += ".endc\n.end\n"
    return deck


def worst_hold(sweeps):
    """Return the most upward and the most downward net vint current over the given sweeps."""
    currents = np.concatenate([np.asarray(current, dtype=float) for current in sweeps])
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise measure.MeasurementError("no finite hold current")
    return float(np.max(currents)), float(np.min(currents))


def preset_resistance(values):
    """Return the largest preset on-resistance and each code's, from two held points a switch."""
    resistances = {}
    for code, (low, high) in PRESET_POINTS.items():
        # The source takes in what the switch pushes, so the current falls as vint rises
        slope = (values[f"preset{code}_0"] - values[f"preset{code}_1"]) / (high - low)
        if not slope > 0:
            raise measure.MeasurementError(f"preset code {code} does not pull vint toward its target")
        resistances[code] = 1.0 / slope
    return max(resistances.values()), resistances


def measure_hold(vdd, vcc, band):
    log(f"net vint current with the pumps off, {HOLD_LOW} to {HOLD_HIGH} V, at the corner and at {HOT:.0f} C")

    # Solve every point in its own run, because one seed did not carry the ring over the window at fast
    sweeps = {}
    levels = None
    for label, temperature in (("corner", None), ("hot", HOT)):
        if label == "hot" and corner.temperature() == HOT:
            log(f"  the corner runs at {HOT:.0f} C, so its points are also the hot ones")
            sweeps[label] = list(sweeps["corner"])
            continue
        bias = hold_bias(vdd, vcc, temperature)
        sweeps[label] = []
        for index, point in enumerate(HOLD_POINTS):
            values = hold_current(vdd, vcc, band, point, temperature, f"hold_{label}_{index}", bias)
            sweeps[label].append(values["hold"])
            if label == "corner" and levels is None:
                levels = values
    names = [f"preset{code}_{index}" for code in PRESET_POINTS for index in (0, 1)]
    values = run_values(preset_deck(vdd, vcc), "preset", names)
    for v, a, b in zip(HOLD_POINTS, sweeps["corner"], sweeps["hot"]):
        log(f"  vint {v:.2f} V: {a * 1e9:+8.2f} nA at the corner, {b * 1e9:+8.2f} nA at {HOT:.0f} C")
    upward, downward = worst_hold([sweeps["corner"], sweeps["hot"]])
    r_preset, resistances = preset_resistance(values)
    log(f"  most upward {upward * 1e9:+.2f} nA, most downward {downward * 1e9:+.2f} nA; preset switches "
        + ", ".join(f"code {code} {value:.0f} ohm" for code, value in resistances.items()))
    return dict(upward=upward, downward=downward, r_preset=r_preset, vlo=levels["vlo"], vhi=levels["vhi"])


# PFD overlap, window threshold and clip

def judged_cycle(index):
    """Return the cycle of a probe run that judges width index: the first width in the first cycle, any other in the second."""
    return min(index, 1)


def probe_deck(vdd, probes, clip):
    """One PFD a probe, each judging a lone UP or DN pulse of one of the widths.

    probes holds (side, index) pairs, and every PFD of the deck has clip high or low.  The
    first width is judged in the first cycle from the operating point.  Any other width is
    judged in the second cycle, after a first cycle at the width before it, because the
    clip's onset at slow moved by a width with and without that cycle.  The flag is cleared
    in the middle of every cycle and read just before, as in a sweep of the widths.
    """
    step, largest = CLIP_STEPS if clip else WINDOW_STEPS
    cycles = max(judged_cycle(index) for _, index in probes) + 1
    deck = spice.deck_head("PFD lone pulses at probed widths")
    deck += f"Vvdd vdd 0 {vdd}\nVvbench vbench 0 {vdd}\n"
    deck += (f"Vclr winclr_src 0 pulse(0 {vdd} {PFD_FIRST_EDGE + PFD_CLEAR} 50p 50p 0.45n {PFD_PERIOD})\n"
             "Rclr winclr_src winclr 1k\n"
             f"Vclip clip 0 {vdd if clip else 0}\n")
    vectors = []
    for index, (side, width_index) in enumerate(probes):
        # Delay the late input by one width step a cycle, so that its second cycle reaches the width
        late = PFD_FIRST_EDGE + WINDOW_WIDTHS[width_index - judged_cycle(width_index)]
        late_period = PFD_PERIOD + WINDOW_STEP
        ref_delay, fb_delay = (PFD_FIRST_EDGE, late) if side == "up" else (late, PFD_FIRST_EDGE)
        ref_period, fb_period = (PFD_PERIOD, late_period) if side == "up" else (late_period, PFD_PERIOD)
        deck += stimulus.clock_driver(f"r{index}", f"ref_{index}", vdd, ref_delay, ref_period)
        deck += stimulus.clock_driver(f"f{index}", f"fb_{index}", vdd, fb_delay, fb_period)
        deck += (f"Xpfd_{index} ref_{index} fb_{index} winclr clip up_{index} upb_{index} dn_{index} dnb_{index}"
                 f" win_{index} vdd 0 pfd\n")

        # pump switch gates and the logic input
        for pin in ("up", "upb", "dn", "dnb"):
            deck += f"C{pin}_{index} {pin}_{index} 0 20f\n"
        deck += f"Cwin_{index} win_{index} 0 5f\n"
        vectors += [f"v(up_{index})", f"v(dn_{index})", f"v(win_{index})"]
    deck += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption method=trap\n"
             f"tran {step} {PFD_FIRST_EDGE + (cycles - 1) * PFD_PERIOD + PFD_STOP} 0 {largest}\n"
             f"wrdata pfd_probe.dat {' '.join(vectors)}\n"
             ".endc\n.end\n")
    return deck


def run_probes(vdd, probes, name, clip):
    """Run one probe deck and return the time and each probe's UP, DN and flag levels."""
    path = spice.work_dir() / "pfd_probe.dat"
    path.unlink(missing_ok=True)
    text = spice.run(probe_deck(vdd, probes, clip), name)
    if FALLBACK in text:
        raise spice.SimulationError(f"ngspice run {name}: the operating point ended in the transient fallback")
    names = [f"{pin}_{index}" for index in range(len(probes)) for pin in ("up", "dn", "win")]
    data = spice.read_wrdata(path, names)
    return data["time"], [(data[f"up_{index}"], data[f"dn_{index}"], data[f"win_{index}"])
                          for index in range(len(probes))]


def bisect(probe, keys, count):
    """Find, for each key, the first of count ordered widths whose probe passes.

    probe takes a list of (key, index) pairs and returns a pass flag for each.  Every key's
    interval is halved in each call, all keys in the same call.  An end of the widths is
    probed only where the bisection stops next to it, and the first width must fail and the
    last pass.  Return each key's (last failing, first passing) index pair and every flag.
    """
    flags = {}
    low, high = {key: 0 for key in keys}, {key: count - 1 for key in keys}
    while True:
        pairs = [(key, (low[key] + high[key]) // 2) for key in keys if high[key] - low[key] > 1]
        if not pairs:
            break
        for (key, index), passed in zip(pairs, probe(pairs)):
            flags[key, index] = passed
            if passed:
                high[key] = index
            else:
                low[key] = index

    # Probe the ends that the bisection did not reach
    ends = [(key, index) for key in keys for index in (0, count - 1)
            if (key, index) not in flags and index in (low[key], high[key])]
    if ends:
        flags.update(zip(ends, probe(ends)))
    for key in keys:
        if flags.get((key, 0)) or flags.get((key, count - 1)) is False:
            raise measure.MeasurementError(f"the threshold of {key} lies outside the widths tried")
    return {key: (low[key], high[key]) for key in keys}, flags


def overlap_of(time, up, dn, level):
    """Return the time both UP and DN are high in the first cycle after the first edge."""
    first = PFD_FIRST_EDGE - 0.5e-9
    edges = []
    for wave, kind in ((up, "rise"), (dn, "rise"), (up, "fall"), (dn, "fall")):
        found = measure.crossings(time, wave, level, kind)
        found = found[found > first]
        if found.size == 0:
            raise measure.MeasurementError("an UP or DN edge at zero phase error was not found")
        edges.append(float(found[0]))
    return min(edges[2], edges[3]) - max(edges[0], edges[1])


def measure_pfd(vdd):
    """Return the overlap, the window threshold and the longest lone pulse with clip high.

    The window flag and the clip's onset are each found by bisection over the widths.
    A lone pulse narrower than the onset passes whole and a wider one is cut, so the longest
    lone part lies next to the onset, and the clip figure is the longest over every probe.
    """
    log("PFD overlap, window threshold and clip onset by bisection")
    keys = [(kind, side) for kind in ("window", "clip") for side in ("up", "dn")]
    lone, overlaps, runs = {key: [] for key in keys}, [], []

    def probe(pairs):
        passed = {}

        # Run the window probes with clip low and the clip probes with clip high, each at its own step
        for kind in ("window", "clip"):
            chosen = [((name, side), index) for (name, side), index in pairs if name == kind]
            probes = [(side, index) for (_, side), index in chosen]

            # The first window run also reads the overlap from the narrowest UP pulse
            if kind == "window" and not overlaps:
                probes.append(("up", 0))
            if not probes:
                continue
            time, waves = run_probes(vdd, probes, f"pfd_{kind}{len(runs)}", kind == "clip")
            runs.append(len(probes))
            if len(probes) > len(chosen):
                up, dn, _ = waves[-1]
                overlaps.append(overlap_of(time, up, dn, vdd / 2))
            for ((_, side), index), (up, dn, win) in zip(chosen, waves):
                edge = PFD_FIRST_EDGE + judged_cycle(index) * PFD_PERIOD
                if kind == "window":
                    level = float(np.interp(edge + PFD_READ, time, win))
                    passed[(kind, side), index] = level > vdd / 2
                else:
                    lone_gate, other = (up, dn) if side == "up" else (dn, up)
                    cycle = time > edge - 0.5e-9
                    width = longest_lone(time[cycle], lone_gate[cycle], other[cycle], vdd / 2)
                    lone[kind, side].append(width)
                    passed[(kind, side), index] = width < WINDOW_WIDTHS[index] - WINDOW_STEP / 2
        return [passed[pair] for pair in pairs]

    bounds, flags = bisect(probe, keys, WINDOW_CYCLES)
    overlap = overlaps[0]
    if not 0 < overlap < 5e-9:
        raise measure.MeasurementError(f"UP and DN overlap {overlap * 1e9:.3f} ns")
    thresholds = []
    for side in ("up", "dn"):
        probed = sorted(index for key, index in flags if key == ("window", side))
        thresholds.append(window_threshold([WINDOW_WIDTHS[index] for index in probed],
                                           [flags[("window", side), index] for index in probed]))
    longest = {side: max(lone["clip", side]) for side in ("up", "dn")}
    log(f"  {len(runs)} runs of {sum(runs)} probes; overlap {overlap * 1e9:.3f} ns, window threshold "
        f"{thresholds[0] * 1e9:.3f} ns (UP) and {thresholds[1] * 1e9:.3f} ns (DN); clip onset between "
        + " and ".join(f"{WINDOW_WIDTHS[bounds['clip', side][0]] * 1e9:.2f} and "
                       f"{WINDOW_WIDTHS[bounds['clip', side][1]] * 1e9:.2f} ns ({side.upper()})" for side in ("up", "dn"))
        + f"; longest lone UP {longest['up'] * 1e9:.3f} ns, lone DN {longest['dn'] * 1e9:.3f} ns")

    # The flag sets on either side, so the narrower threshold is the one that trips first
    return overlap, min(thresholds), max(longest.values())


def window_threshold(widths, flags):
    """Return the width halfway between the widest lone pulse that leaves the flag low and the narrowest that sets it."""
    widths = np.asarray(widths, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if widths.size < 2 or widths.shape != flags.shape or np.any(np.diff(widths) <= 0):
        raise measure.MeasurementError("need rising widths, one flag each")
    if flags[0] or not flags[-1]:
        raise measure.MeasurementError("the window threshold lies outside the widths tried")
    first = int(np.argmax(flags))
    if not np.all(flags[first:]):
        raise measure.MeasurementError("the window flag does not rise once and stay set with the width")
    return 0.5 * (widths[first - 1] + widths[first])


def longest_lone(time, lone, other, level):
    """Return the longest span in which lone is above level while other is below it.

    Each span begins and ends at interpolated crossings of level, so the run's time step
    does not set the resolution.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 3 or np.shape(lone) != time.shape or np.shape(other) != time.shape or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("lone pulse needs rising times, one level of each gate each")

    # Crossings of both gates in time order, with the state each one leaves
    events = [(when, "lone", edge == "rise") for edge in ("rise", "fall")
              for when in measure.crossings(time, lone, level, edge)]
    events += [(when, "other", edge == "rise") for edge in ("rise", "fall")
               for when in measure.crossings(time, other, level, edge)]
    state = {"lone": float(lone[0]) > level, "other": float(other[0]) > level}

    # A span already open at the first sample has no start, so it is left out
    before = state["lone"] and not state["other"]
    started, widths = None, []
    for when, name, high in sorted(events):
        state[name] = high
        inside = state["lone"] and not state["other"]
        if inside and started is None and not before:
            started = when
        elif not inside:
            if started is not None:
                widths.append(when - started)
            started, before = None, False
    if not widths:
        raise measure.MeasurementError("no lone pulse starts and ends within the run")
    return float(max(widths))


# Pump output range

def pump_range_deck(vdd, vcc, side):
    """Both pumps at the reset code with UP or DN on; vint swept with vprop at vref, then vprop with vint at vref.

    Each sweep runs from about 50 mV below ground to 50 mV above vdd, because the pumps keep most of
    their current to within a few tens of millivolts of either rail.
    """
    deck = spice.deck_head(f"Pump output range with {side.upper()} on")
    deck += stimulus.supplies(vdd, vcc)
    deck += stimulus.logic_input("en", "bias_en", vdd)
    deck += stimulus.logic_input("pen", "pen", vdd)
    deck += stimulus.code_inputs("trim", "trim", TRIM_RESET, stimulus.TRIM_BITS, vdd)
    levels = (vdd, 0, 0, vdd) if side == "up" else (0, vdd, vdd, 0)
    deck += "".join(stimulus.logic_input(pin, pin, level) for pin, level in zip(("up", "upb", "dn", "dnb"), levels))
    deck += bias_block()
    deck += ("Vvint vint vref 0\n"
             "Vvprop vprop vref 0\n"
             "Xpump up upb dn dnb pen trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump\n"
             + OP_OPTIONS + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             f"dc vvint -0.45 {vdd - 0.35} {RANGE_STEP}\n"
             f"wrdata range_{side}_int.dat v(vint) i(vvint) v(vref)\n"
             f"dc vvprop -0.45 {vdd - 0.35} {RANGE_STEP}\n"
             f"wrdata range_{side}_prop.dat v(vprop) i(vvprop) v(vref)\n"
             ".endc\n.end\n")
    return deck


def output_range_edge(voltage, current, centre, side):
    """Return where a pump's current falls to RANGE_FRACTION of its value at centre.

    UP is judged above centre and DN below it.  The sweep must reach the edge.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if voltage.size < 3 or voltage.shape != current.shape or np.any(np.diff(voltage) <= 0):
        raise measure.MeasurementError("pump range sweep needs rising voltages, one current each")
    if not voltage[0] < centre < voltage[-1]:
        raise measure.MeasurementError(f"pump range sweep does not span {centre:.3f} V")
    middle = float(np.interp(centre, voltage, current))
    if middle <= 0:
        raise measure.MeasurementError(f"no pump current at {centre:.3f} V")
    level = RANGE_FRACTION * middle
    if side == "up":
        outside = np.nonzero((voltage > centre) & (current < level))[0]
        if outside.size == 0:
            raise measure.MeasurementError("UP current stays above the range edge to the end of the sweep")
        k = outside[0]
    else:
        outside = np.nonzero((voltage < centre) & (current < level))[0]
        if outside.size == 0:
            raise measure.MeasurementError("DN current stays above the range edge to the start of the sweep")
        k = outside[-1] + 1
    # Interpolate between the last point inside and the first outside
    return float(np.interp(level, sorted([current[k - 1], current[k]]),
                           [voltage[k - 1], voltage[k]] if current[k - 1] < current[k] else [voltage[k], voltage[k - 1]]))


def measure_pump_range(vdd, vcc):
    """Return the lowest and highest voltage that both pumps drive their nodes to."""
    log("pump output range")
    edges = {}
    for side in ("up", "dn"):
        for path in ("int", "prop"):
            (spice.work_dir() / f"range_{side}_{path}.dat").unlink(missing_ok=True)
        spice.run(pump_range_deck(vdd, vcc, side), f"pump_range_{side}")
        for path in ("int", "prop"):
            data = spice.read_wrdata(spice.work_dir() / f"range_{side}_{path}.dat", ["node", "current", "vref"])
            edges[side, path] = output_range_edge(data["node"], data["current"], float(np.median(data["vref"])), side)
    low = max(edges["dn", "int"], edges["dn", "prop"])
    high = min(edges["up", "int"], edges["up", "prop"])
    log(f"  DN to {edges['dn', 'int']:.3f} and {edges['dn', 'prop']:.3f} V, UP to {edges['up', 'int']:.3f} and "
        f"{edges['up', 'prop']:.3f} V (integral and proportional)")
    return low, high


# Bias turn-off

def bias_off_deck(vdd, vcc):
    """The bias with a diode on every current, started on, with en falling at BIAS_OFF_AT."""
    deck = spice.deck_head("Bias turn-off after en falls")
    deck += stimulus.supplies(vdd, vcc)
    deck += (f"Ven bias_en_src 0 pwl(0 {vdd} {BIAS_OFF_AT} {vdd} {BIAS_OFF_AT + 50e-12} 0)\n"
             "Ren bias_en_src bias_en 1k\n"
             "Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
             "XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u\n")
    for node, name in BIAS_LOADS.items():
        deck += f"V{node} {node} {node}_load 0\n{name} {node}_load {node}_load 0 0 sg13_lv_nmos w=20u l=1u\n"
    deck += (OP_OPTIONS + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption method=trap\n"
             f"tran {BIAS_OFF_STEP} {BIAS_OFF_STOP} 0 {BIAS_OFF_STEP}\n"
             "wrdata bias_off.dat v(bias_en) i(viref_vco) i(viref_out)\n"
             ".endc\n.end\n")
    return deck


def turn_off_time(time, current, start):
    """Return the first time after start when the current falls to half its value at start."""
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if time.size < 3 or time.shape != current.shape or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("turn-off needs rising times, one current each")
    if not time[0] < start < time[-1]:
        raise measure.MeasurementError("turn-off start lies outside the run")
    initial = float(np.interp(start, time, current))
    if initial <= 0:
        raise measure.MeasurementError("no current before the turn-off")
    after = np.nonzero((time > start) & (current < 0.5 * initial))[0]
    if after.size == 0:
        raise measure.MeasurementError("current did not fall to half within the run")
    k = after[0]
    return float(np.interp(0.5 * initial, [current[k], current[k - 1]], [time[k], time[k - 1]]))


def measure_bias_off(vdd, vcc):
    """Return the delay from en falling to the earlier of the ring's and the buffer's current halving."""
    log("bias turn-off")
    path = spice.work_dir() / "bias_off.dat"
    path.unlink(missing_ok=True)
    spice.run(bias_off_deck(vdd, vcc), "bias_off")
    data = spice.read_wrdata(path, ["en", "vco", "out"])
    falls = measure.crossings(data["time"], data["en"], vdd / 2, "fall")
    if falls.size != 1:
        raise measure.MeasurementError(f"en fell {falls.size} times in the turn-off run")
    delays = [turn_off_time(data["time"], data[name], falls[0]) - falls[0] for name in ("vco", "out")]
    log(f"  ring current halves {delays[0] * 1e9:.1f} ns and buffer current {delays[1] * 1e9:.1f} ns after en")
    return min(delays)


# Delay from a ring edge to fb

def drive_stage(vcc, half):
    """Return an npn CML stage like the ring tap, switching 1 mA into 264 ohm.

    That is about 260 mV a side with its high level at vcc.
    """
    return (f"Vga ga 0 pulse({vcc - 0.3} {vcc} 0.2n 30p 30p {half - 30e-12} {2 * half})\n"
            f"Vgb gb 0 pulse({vcc} {vcc - 0.3} 0.2n 30p 30p {half - 30e-12} {2 * half})\n"
            "XRd1 vcc tapn 0 rppd w=2u l=2u\nXRd2 vcc tapp 0 rppd w=2u l=2u\n"
            "XQd1 tapp ga tail 0 npn13G2 Nx=2 selft=0\nXQd2 tapn gb tail 0 npn13G2 Nx=2 selft=0\n"
            "Itail tail 0 1m\n")


# Power div678 up after the operating point, as the div4 bench does: with the converter's
# mid-rail output on its gates the operating point does not converge at slow
DIVIDER_CHAIN = ("Xdiv4 tapp tapn div4p div4n iref_div vcc 0 div4\n"
                 "Xc2c div4p div4n clk_div iref_c2c vcc vdd 0 cml2cmos\n"
                 "Xdiv678 clk_div ratio0 ratio1 fb chk vdd_div 0 div678\n"
                 "Cfb fb 0 20f\nCchk chk 0 10f\n")


def delay_deck(vdd, vcc, ratio_value):
    """div4, converter and div678 on the bias, behind a drive like the ring tap, at N times the reference."""
    frequency = ratio_value * F_REF
    code = ratio_value // 4 - 6
    deck = spice.deck_head("Delay from a ring edge to fb")
    deck += stimulus.supplies(vdd, vcc)
    deck += stimulus.logic_input("en", "bias_en", vdd)
    deck += stimulus.code_inputs("ratio", "ratio", code, 2, vdd)
    deck += bias_block(skip=("iref_div", "iref_c2c"))
    deck += "XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u\n"
    deck += f"Vvdd_div vdd_div 0 pwl(0 0 0.1n 0 0.6n {vdd})\n"
    deck += drive_stage(vcc, 0.5 / frequency) + DIVIDER_CHAIN
    deck += (".options rshunt=1e12\n"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption method=trap\n"
             f"tran {DELAY_STEP} {DELAY_STOP} 0 {DELAY_STEP}\n"
             "wrdata delay.dat v(tapp) v(tapn) v(div4p) v(div4n) v(clk_div) v(fb)\n"
             ".endc\n.end\n")
    return deck


def stage_delay(input_edges, output_edges):
    """Return the median time from the last input edge before each output edge to that edge."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    delays = []
    for edge in output_edges:
        index = np.searchsorted(input_edges, edge) - 1
        if index >= 0:
            delays.append(edge - input_edges[index])
    if len(delays) < 2:
        raise measure.MeasurementError(f"only {len(delays)} output edges follow an input edge")
    return float(np.median(delays))


def chain_delay(time, tap, div4_out, clk_div, fb, vdd, settle):
    """Return the delay from a ring edge through div4, the converter and div678 to a rising fb edge.

    Each stage is timed from the last edge of its input, of either sign, because every
    stage's delay is shorter than half its input period.
    """
    def both(values, level):
        edges = np.concatenate([measure.crossings(time, values, level, "rise"),
                                measure.crossings(time, values, level, "fall")])
        return np.sort(edges[edges > settle])

    ring_edges = both(tap, 0.0)
    div4_edges = both(div4_out, 0.0)
    clk_edges = both(clk_div, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > settle]
    delays = [stage_delay(ring_edges, div4_edges), stage_delay(div4_edges, clk_edges),
              stage_delay(clk_edges, fb_edges)]
    return sum(delays), delays


def measure_delay(vdd, vcc, ratio_value):
    log(f"delay from a ring edge to fb at {ratio_value * F_REF / 1e9:.1f} GHz")
    path = spice.work_dir() / "delay.dat"
    path.unlink(missing_ok=True)
    spice.run(delay_deck(vdd, vcc, ratio_value), "fb_delay")
    data = spice.read_wrdata(path, ["tapp", "tapn", "div4p", "div4n", "clk", "fb"])
    fb_edges = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    periods = np.diff(fb_edges[fb_edges > DELAY_SETTLE])
    expected = ratio_value / (ratio_value * F_REF)
    if periods.size < 1 or np.max(np.abs(periods - expected)) > 0.01 * expected:
        raise measure.MeasurementError(f"fb does not divide by {ratio_value}: periods {periods * 1e9} ns")
    total, stages = chain_delay(data["time"], data["tapp"] - data["tapn"], data["div4p"] - data["div4n"],
                                data["clk"], data["fb"], vdd, DELAY_SETTLE)
    log(f"  {total * 1e12:.0f} ps (div4 {stages[0] * 1e12:.0f}, converter {stages[1] * 1e12:.0f}, "
        f"div678 {stages[2] * 1e12:.0f} ps)")
    return total


# Ring table and gains in the contract's form

def ring_parameters(operating, vints=(blocks.VINT_LOW, 0.4, blocks.VINT_HIGH)):
    """Return the band table at vint = vref and the gains of the kept band about vref.

    The table is counted at vint = 0.4 V, and a band that was not counted stays None.  The tuning curve of the kept band is fitted
    about the bias's vref, and every band is moved to vref in the ratio that the kept
    band moves, as the ring model scales its gains with the band.
    """
    vref = operating["vref"]
    curve = np.asarray(operating["curve"], dtype=float)
    counted = operating["table"]
    counted = dict(counted) if isinstance(counted, dict) else dict(enumerate(counted))
    if curve.size != 3 or not set(counted) <= set(range(16)):
        raise measure.MeasurementError("need a three-point tuning curve and bands 0 to 15")
    if counted.get(operating["band"]) is None:
        raise measure.MeasurementError(f"the kept band {operating['band']} was not counted")
    offsets = np.asarray(vints, dtype=float) - vref
    second, first, at_vref = np.polyfit(offsets, curve, 2)
    at_table = curve[list(vints).index(0.4)]
    table = [None if counted.get(band) is None else float(counted[band]) * at_vref / at_table for band in range(16)]
    return dict(band_hz=table, k_band=operating["band"], k_int=float(first), curve=float(second),
                k_prop=float(operating["k_prop"]), vref=vref)


def locked_gains(ring_model, band, ratio_value):
    """Return vint - vref at lock and both ring gains there, for the band in use.

    The ring model is f = band_hz[band] (1 + (k_int d + curve d^2 + k_prop e) / band_hz[k_band])
    with d = vint - vref and e = vprop - vref.
    """
    target = ratio_value * F_REF
    table = ring_model["band_hz"]
    scale = table[band] / table[ring_model["k_band"]]
    k_int, curve = ring_model["k_int"], ring_model["curve"]
    needed = (target / table[band] - 1.0) * table[ring_model["k_band"]]
    if abs(curve) < 1e-6 * abs(k_int):
        offset = needed / k_int
    else:
        roots = np.roots([curve, k_int, -needed])
        roots = [r.real for r in roots if abs(r.imag) < 1e-9]
        if not roots:
            raise measure.MeasurementError(f"band {band} does not reach {target / 1e9:.2f} GHz")
        offset = min(roots, key=abs)
    gain_int = scale * (k_int + 2.0 * curve * offset)
    gain_prop = scale * ring_model["k_prop"]
    if not (gain_int > 0 and gain_prop > 0):
        raise measure.MeasurementError(f"ring gain not positive at lock: {gain_int:.3g}, {gain_prop:.3g} Hz/V")
    return float(offset), float(gain_int), float(gain_prop)


# Bands and trim codes that the logic can reach

def measure_bands(vdd, vcc, operating, target):
    """Count the bands that the model's logic can run the ring at, and return the ring model.

    Besides the search's own bands these are the reset band, the check band and every band
    that a search on the model's table can count when a comparison goes either way.  Return
    the ring model and the bands that the search can keep.
    """
    counted = dict(operating["table"])
    wanted = {RESET_BAND, CHECK_BAND} - set(counted)
    for round_number in range(16):
        if wanted:
            bands = sorted(wanted)
            log(f"bands {', '.join(str(band) for band in bands)} at vint = 0.4 V, which the model can reach")
            values, _ = ring.frequencies(vdd, vcc, [(band, 0.4, 0.0) for band in bands], f"ring_more{round_number}",
                                         data="more")
            counted.update(zip(bands, values))
        ring_model = ring_parameters(dict(operating, table=counted))
        table = {band: value for band, value in enumerate(ring_model["band_hz"]) if value is not None}
        try:
            searched, kept = ring.search_outcomes(table, target)
        except ring.Unmeasured as error:
            wanted = error.bands
            continue
        log(f"  counted bands {', '.join(str(band) for band in sorted(counted))}; the search can count "
            f"{', '.join(str(band) for band in sorted(searched))} and keep {', '.join(str(band) for band in sorted(kept))}")
        return ring_model, kept
    raise measure.MeasurementError("the bands that the search can reach did not close")


def model_frequency(ring_model, band, vint):
    """Return the model's ring frequency at a band and vint, with vprop at vref."""
    table = ring_model["band_hz"]
    offset = vint - ring_model["vref"]
    return table[band] * (1.0 + (ring_model["k_int"] * offset + ring_model["curve"] * offset ** 2)
                          / table[ring_model["k_band"]])


def gain_count(ring_model, band, vlo, vhi, ratio_value):
    """Return the ideal difference of the logic's fb counts at vhi and vlo, each over GAIN_WINDOW cycles."""
    return GAIN_WINDOW * (model_frequency(ring_model, band, vhi) - model_frequency(ring_model, band, vlo)) / (
        ratio_value * F_REF)


def trim_for_count(count):
    """Return the trim code that the logic sets for a gain count, or None where calibration fails."""
    if count <= 0:
        return None
    quotient = min((2 * GAIN_NOMINAL_X16 + count) // (2 * count), 40)
    if not 8 <= quotient <= 39:
        return None
    return quotient - 8


def reachable_trims(ring_model, bands, vlo, vhi, ratio_value):
    """Return every trim code that the logic can set at any of the given bands.

    Each count lies within one count of its ideal, so their difference lies strictly within
    two counts of the ideal difference; TRIM_MARGIN more counts are allowed either side.
    """
    codes = set()
    spread = 2 + TRIM_MARGIN
    for band in bands:
        ideal = gain_count(ring_model, band, vlo, vhi, ratio_value)
        for count in range(math.floor(ideal - spread) + 1, math.ceil(ideal + spread)):
            code = trim_for_count(count)
            if code is not None:
                codes.add(code)
    return codes


def pump_codes(trims):
    """Return the pump codes to measure: the reachable trims, the reset code, and the codes
    nearest the reset code until there are three."""
    codes = set(trims) | {TRIM_RESET}
    for distance in range(1, TRIM_CODES):
        for code in (TRIM_RESET - distance, TRIM_RESET + distance):
            if len(codes) < 3 and 0 <= code < TRIM_CODES:
                codes.add(code)
    return sorted(codes)


# Parameter file

def may_be_unmeasured(key):
    return key.startswith(("band_hz_", "i_int_a_", "i_prop_a_"))


def write_parameters(path, values, comment=""):
    """Write the model's parameter file, one 'name value' a line; every key exactly once.

    A band or pump code that was not measured is None and written as none, which the
    models stop on if the logic ever selects it.
    """
    unknown = sorted(set(values) - set(PARAMETER_KEYS))
    missing = [key for key in PARAMETER_KEYS if key not in values]
    if unknown or missing:
        raise measure.MeasurementError(f"parameter file: missing {missing}, unknown {unknown}")
    check_measured(values)
    lines = [f"# {line}" for line in comment.splitlines()]
    if any(values[key] is None for key in PARAMETER_KEYS):
        lines.append(f"# {UNMEASURED}: not measured at this corner and ratio; the model stops if the logic selects it")
    for key in PARAMETER_KEYS:
        if values[key] is None and may_be_unmeasured(key):
            lines.append(f"{key} {UNMEASURED}")
            continue
        if values[key] is None:
            raise measure.MeasurementError(f"parameter {key} must be measured")
        value = float(values[key])
        if not math.isfinite(value):
            raise measure.MeasurementError(f"parameter {key} = {value} is not finite")
        lines.append(f"{key} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file back; a missing, repeated, unknown or unparsable key fails."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise measure.MeasurementError(f"{path}:{number}: expected 'name value', got {line!r}")
        key, value = fields
        if key not in PARAMETER_KEYS:
            raise measure.MeasurementError(f"{path}:{number}: unknown key {key}")
        if key in values:
            raise measure.MeasurementError(f"{path}:{number}: {key} given twice")
        if value == UNMEASURED and may_be_unmeasured(key):
            values[key] = None
            continue
        try:
            values[key] = float(value)
        except ValueError as error:
            raise measure.MeasurementError(f"{path}:{number}: {value!r} is not a number") from error
    missing = [key for key in PARAMETER_KEYS if key not in values]
    if missing:
        raise measure.MeasurementError(f"{path}: missing {missing}")
    check_measured(values, path)
    return values


def check_measured(values, source="parameter file"):
    """Fail unless the kept band and the reset code are measured and each code has both pumps or neither."""
    band = values["k_band"]
    if band is None or band != int(band) or not 0 <= band <= 15 or values[f"band_hz_{int(band)}"] is None:
        raise measure.MeasurementError(f"{source}: k_band {band} is not a measured band")
    for code in range(TRIM_CODES):
        if (values[f"i_int_a_{code}"] is None) != (values[f"i_prop_a_{code}"] is None):
            raise measure.MeasurementError(f"{source}: trim code {code} has one pump measured and not the other")
    if values[f"i_int_a_{TRIM_RESET}"] is None:
        raise measure.MeasurementError(f"{source}: the reset code {TRIM_RESET} is not measured")


# Figure testbench

def parse_testbench(text):
    """Return the testbench's figures; each must be printed exactly once as 'name = number'."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in TESTBENCH_FIGURES:
            continue
        name = match.group(1)
        if name in figures:
            raise measure.MeasurementError(f"testbench printed {name} twice")
        try:
            figures[name] = float(match.group(2))
        except ValueError as error:
            raise measure.MeasurementError(f"testbench printed {name} = {match.group(2)!r}") from error
        if not math.isfinite(figures[name]):
            raise measure.MeasurementError(f"testbench printed {name} = {figures[name]}")
    missing = [name for name in TESTBENCH_FIGURES if name not in figures]
    if missing:
        raise measure.MeasurementError(f"testbench did not print {missing}")
    return figures


def build_testbench(folder):
    if not (ROOT / "model" / "model.f").is_file():
        raise RuntimeError("model/model.f is missing: the figure testbench cannot be built")
    output = Path(folder).resolve() / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-f", "model/model.f"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:400]}")
    return output


def run_testbench(program, params, ratio_value, name):
    result = subprocess.run(["vvp", "-n", str(program), f"+params={params}", f"+ratio={ratio_value}"],
                            cwd=ROOT, capture_output=True, text=True)
    (spice.work_dir() / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise RuntimeError(f"figure testbench {name} failed (exit {result.returncode}): {' | '.join(tail)}")
    return parse_testbench(result.stdout)


# Bench

def main():
    ratio_value = ratio()
    vdd, vcc = corner.supplies()
    log(f"corner {corner.name()}, vdd {vdd} V, vcc {vcc} V, N = {ratio_value}")

    # Measure the blocks at this corner, one ngspice run at a time.  signoff already keeps one
    # bench run on every core, and runs beside each other on a full machine each took about 1.6
    # times the CPU.  Each run solves its own deck.
    overlap, window, clip = measure_pfd(vdd)
    delay = measure_delay(vdd, vcc, ratio_value)
    v_low, v_high = measure_pump_range(vdd, vcc)
    bias_off = measure_bias_off(vdd, vcc)
    operating = blocks.measure_ring(vdd, vcc, ratio_value)
    hold = measure_hold(vdd, vcc, operating["band"])
    ring_model, kept = measure_bands(vdd, vcc, operating, ratio_value * F_REF)
    log(f"ring about vref {ring_model['vref']:.4f} V: {ring_model['k_int'] / 1e9:.3f} GHz/V, "
        f"{ring_model['curve'] / 1e9:+.3f} GHz/V^2, {ring_model['k_prop'] / 1e9:.3f} GHz/V through vprop")
    filter_values = blocks.measure_pump_filter(vdd, vcc, operating["preset"], TRIM_RESET)

    # Measure the codes that the trim can set at the bands it can keep, with the reset code
    trims = reachable_trims(ring_model, kept, hold["vlo"], hold["vhi"], ratio_value)
    log(f"the trim can set codes {', '.join(str(code) for code in sorted(trims)) or 'none'}")
    i_int, i_prop, mismatch = measure_pumps(vdd, vcc, operating["preset"], pump_codes(trims))
    if abs(i_int[TRIM_RESET] / filter_values["i_int"] - 1) > 0.01:
        raise measure.MeasurementError("pump current at the reset code differs between the two pump decks")
    upward, downward = hold["upward"], hold["downward"]

    # Write the parameter file
    values = dict(f_ref_hz=F_REF, vdd_v=vdd, vcc_v=vcc, vref_v=ring_model["vref"], vlo_v=hold["vlo"],
                  vhi_v=hold["vhi"], k_band=ring_model["k_band"], k_int_hz_per_v=ring_model["k_int"],
                  k_prop_hz_per_v=ring_model["k_prop"], curve_hz_per_v2=ring_model["curve"],
                  pump_mismatch=mismatch, i_hold_a=upward, r_ohm=filter_values["r"], c1_f=filter_values["c1"],
                  c2_f=filter_values["c2"], r_preset_ohm=hold["r_preset"], t_overlap_s=overlap, t_window_s=window,
                  t_fb_delay_s=delay, v_pump_low_v=v_low, v_pump_high_v=v_high, t_clip_s=clip,
                  t_bias_off_s=bias_off)
    values.update({f"band_hz_{band}": value for band, value in enumerate(ring_model["band_hz"])})
    values.update({f"i_int_a_{code}": i_int.get(code) for code in range(TRIM_CODES)})
    values.update({f"i_prop_a_{code}": i_prop.get(code) for code in range(TRIM_CODES)})
    params = spice.work_dir() / "model.params"
    write_parameters(params, values, f"Model parameters at corner {corner.name()}, N = {ratio_value}")
    read_parameters(params)
    log(f"parameters written to {params}")

    # Cold start and holdover in the figure testbench, with both extremes of the hold current
    program = build_testbench(spice.work_dir())
    figures = run_testbench(program, params, ratio_value, "testbench")
    values["i_hold_a"] = downward
    params_down = spice.work_dir() / "model_downward.params"
    write_parameters(params_down, values, "As model.params with the most downward hold current")
    down = run_testbench(program, params_down, ratio_value, "testbench_downward")
    if figures["cal_fail"] != 0:
        raise measure.MeasurementError(f"calibration failed at band {figures['band']:.0f}")
    band, trim = int(figures["band"]), int(figures["trim"])
    if band not in kept or trim not in trims:
        raise measure.MeasurementError(f"the logic kept band {band} and trim {trim}, outside the bands "
                                       f"{sorted(kept)} and codes {sorted(trims)} found reachable")
    log(f"testbench: band {band}, trim {trim}, gain count {figures['gain_count']:.0f}, lock "
        f"{figures['lock_time_us']:.2f} us; holdover rise {figures['holdover_rise_pct']:+.3f}% and "
        f"{down['holdover_rise_pct']:+.3f}%, deviation {figures['holdover_dev_pct']:.3f}% and "
        f"{down['holdover_dev_pct']:.3f}% with the most upward and most downward hold current")

    # Loop response at the logic's band and trim
    offset, gain_int, gain_prop = locked_gains(ring_model, band, ratio_value)
    if not HOLD_LOW <= ring_model["vref"] + offset <= HOLD_HIGH:
        raise measure.MeasurementError(f"band {band} locks at vint {ring_model['vref'] + offset:.3f} V, outside the "
                                       f"{HOLD_LOW} to {HOLD_HIGH} V window of the ring's Gm input")
    loop = Loop(i_int=i_int[trim], i_prop=i_prop[trim], k_int=gain_int, k_prop=gain_prop, r=filter_values["r"],
                c1=filter_values["c1"], c2=filter_values["c2"], n=ratio_value)
    bandwidth, peaking = loop.bandwidth_and_peaking()
    crossover, margin = loop.crossover_and_margin()
    log(f"loop at band {band}, trim {trim}: vint {ring_model['vref'] + offset:.4f} V, {gain_int / 1e9:.3f} and "
        f"{gain_prop / 1e9:.3f} GHz/V, {i_int[trim] * 1e6:.2f} uA; crossover {crossover / 1e6:.2f} MHz, "
        f"margin {margin:.1f} deg")

    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"peaking_db = {peaking:.4f}")
    print(f"lock_time_us = {figures['lock_time_us']:.3f}")
    print(f"holdover_rise_pct = {max(figures['holdover_rise_pct'], down['holdover_rise_pct']):.4f}")
    print(f"holdover_dev_pct = {max(figures['holdover_dev_pct'], down['holdover_dev_pct']):.4f}")
    print(f"runt_rise_pct = {max(figures['runt_rise_pct'], down['runt_rise_pct']):.4f}")
    print(f"hold_current_na = {upward * 1e9:.3f}")
    print(f"hold_current_min_na = {downward * 1e9:.3f}")
    print(f"cpu_s = {cpu_seconds():.0f}")

