"""Clock gate through power-up, enable, disable, ratio change and reset."""

import resource

from pllbench import blocks, cli, corner, gate, measure, ring, seed, spice, stimulus

F_REF = 100e6

# Maximum step by process.  10 ps, as the loop bench's, at typical and slow: against 7 ps the
# first 0.75 us at typical took 28% less CPU and gave the same pulse counts, with the shortest
# pulse 0.3 points longer.  At fast a 10 ps step stopped at 126 ns with 'timestep too small' at
# xbias.xq1, before the ring had started, while the div4 ran free; fast keeps the 7 ps of the
# ringstart bench, which runs that combined deck at every corner and crossing.  Every step of a
# typical run is the maximum, so the run's CPU follows its length.  A larger step from 250 ns
# after bias_en, before the ring starts, also stopped at xbias.xq1 (14 and 20 ps at typical).
STEP = {"tt": 10e-12, "ss": 10e-12, "ff": 7e-12}

# The hold falls 63 to 75 ns after the ring has started. The ring starts 665, 857 and 494 ns
# after bias_en at typical, slow and fast. The logic waits the whole 2 us of its RESET state, by
# which time the ring's filtered bias has also settled; the bench opens the gate on a ring that
# is still settling, which the pulse judgment against the ring's own period allows, so that the
# run stays short.
SETTLE = {"tt": 0.73e-6, "ss": 0.92e-6, "ff": 0.565e-6}

# After the reset's 150 ns without bias the ring restarts 152, 246 and 97 ns after bias_en
# (typical, slow, fast), because its filtered bias has not run down, so the second power-up
# releases the hold after a shorter wait with about the same margin
RESTART = {"tt": 0.22e-6, "ss": 0.32e-6, "ff": 0.17e-6}

# The ring must have run at least this long when the hold falls
RING_RUN_MIN = 50e-9

# Each closed gate gets this long to stop the output after gate_en falls: three ring cycles
# through the retiming flops and the gate latch
CLOSING = 2e-9

ON = 20e-9
GAP = 5e-9
RESET = 150e-9


def log(message):
    print(f"gate: {message}\n", end="", flush=True)


def pick_bands(vdd, vcc):
    """Return the bands that the logic's search keeps for N = 32 and N = 24, as (band, GHz) pairs."""
    block = seed.bias_block(vdd, vcc, name="gate_seed_bias")
    bias = (block, seed.solve(block))
    vref = seed.bias_point(bias[1]).levels["vref"]
    table = blocks.Bands(lambda band: ring.frequencies(vdd, vcc, [(band, vref, 0.0)], f"band{band}", bias)[0][0])
    picked = []
    for ratio_value in (32, 24):
        band = ring.search_band(table, ratio_value * F_REF)
        picked.append((band, table[band]))
        log(f"N = {ratio_value}: band {band}, {table[band] / 1e9:.4f} GHz at vint = vref")
    return picked


def schedule(settle, restart, first_band, second_band):
    """Return the control lines' changes, the phases and the time of the reset.

    The hold falls settle after bias_en rises at power-up, and restart after it rises again
    at the end of the reset.

    The ratio change moves the ring from the first band to the second, and the reset
    moves the band to 15, the logic's reset code, until the search would have kept the first
    band again.
    """
    lines = {name: [] for name in ("bias", "hold", "gate", "preset", "band")}
    phases = []
    now = 10e-9

    def at(name, level):
        lines[name].append((now, level))

    # Bias on with the gate held, then release the hold and the preset and open the gate
    def power_up(name, started, wait, band=None):
        nonlocal now
        at("bias", 1)
        now += wait
        if band is not None:
            at("band", band)
        at("hold", 0)
        now += GAP
        at("preset", 0)
        now += GAP
        at("gate", 1)
        phases.append(gate.Phase(name, started, now, False))

    # Power-up with the gate held, then enable and disable
    power_up("powerup", 0.0, settle)
    opened = now
    now += ON
    at("gate", 0)
    phases.append(gate.Phase("enable", opened, now + CLOSING, True))
    closed = now + CLOSING

    # Ratio change: band search with the filters bypassed, then the gate opens on the new band
    now += 2 * GAP
    phases.append(gate.Phase("disable", closed, now, False))
    changed = now
    at("preset", 1)
    at("band", second_band)
    now += 4 * GAP
    at("preset", 0)
    now += GAP
    at("gate", 1)
    phases.append(gate.Phase("ratio_closed", changed, now, False))
    opened = now
    now += ON

    # Reset as the logic drives it: gate, hold and bias in one event
    reset = now
    for name, level in (("gate", 0), ("hold", 1), ("bias", 0), ("preset", 1), ("band", 15)):
        at(name, level)
    phases.append(gate.Phase("ratio_open", opened, now + CLOSING, True))
    closed = now + CLOSING

    # Second power-up and a final enable
    now += RESET
    phases.append(gate.Phase("reset", closed, now, False))
    power_up("powerup2", now, restart, first_band)
    opened = now
    now += ON
    phases.append(gate.Phase("final", opened, now, True))
    return lines, phases, reset


def band_lines(changes, start, vdd):
    """Return the four band lines for a list of (time, code) changes."""
    text = ""
    for bit in range(stimulus.BAND_BITS):
        level = stimulus.bits(start, stimulus.BAND_BITS)[bit]
        steps = [(when, stimulus.bits(code, stimulus.BAND_BITS)[bit]) for when, code in changes]
        text += stimulus.logic_line(f"band{bit}", f"band{bit}", level, steps, vdd)
    return text


def deck(vdd, vcc, lines, first_band, stop, step):
    """Bias, ring, div4 and outbuf with the fabric load, every control line from a logic driver."""
    text = spice.deck_head("Clock gate sequence")
    text += stimulus.supplies(vdd, vcc)
    text += stimulus.logic_line("en", "bias_en", 0, lines["bias"], vdd)
    text += stimulus.logic_line("hold", "gate_hold", 1, lines["hold"], vdd)
    text += stimulus.logic_line("gate", "gate_en", 0, lines["gate"], vdd)
    text += stimulus.logic_line("preset0", "preset0", 1, lines["preset"], vdd)
    text += stimulus.logic_line("preset1", "preset1", 0, [], vdd)
    text += band_lines(lines["band"], first_band, vdd)

    # Zero-volt meters on two bias outputs give the off-delay
    text += ("Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
             "XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u\n"
             "XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u\n"
             "Vmeter_vco iref_vco vco_iref 0\n"
             "Vmeter_out iref_out out_iref 0\n"
             "Xvco vref vref vref band0 band1 band2 band3 preset0 preset1 vco_iref tap_divp tap_divn tap_outp tap_outn"
             " vcc vdd 0 vco\n"
             "Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc 0 div4\n"
             "Xout tap_outp tap_outn gate_en gate_hold outp outn out_iref vcc vdd 0 outbuf\n"
             "Cfabp outp 0 100f\nCfabn outn 0 100f\n")
    text += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "save v(outp) v(outn) v(tap_outp) v(tap_outn) i(vmeter_out) v(bias_en)\n"
             f"tran {step} {stop} 0 {step}\n"
             "let output = v(outp) - v(outn)\n"
             "let tap = v(tap_outp) - v(tap_outn)\n"
             "let iout = i(vmeter_out)\n"
             "let bias = v(bias_en)\n"
             "wrdata gate.dat output tap iout bias\n"
             ".endc\n.end\n")
    return text


def main():
    vdd, vcc = corner.supplies()
    process = corner.process(SETTLE, "settle time")
    settle, restart, step = SETTLE[process], RESTART[process], STEP[process]
    log(f"corner {corner.name()}, hold released {settle * 1e6:.3f} us after bias_en at power-up and "
        f"{restart * 1e6:.3f} us after the reset, {step * 1e12:.0f} ps step")

    # Bands for the two ratios, as the search would keep them
    (first_band, _), (second_band, _) = pick_bands(vdd, vcc)

    # One run through the whole sequence
    lines, phases, reset = schedule(settle, restart, first_band, second_band)
    stop = phases[-1].stop
    log(f"sequence of {stop * 1e6:.3f} us, reset at {reset * 1e6:.4f} us")
    folder = spice.work_dir()
    (folder / "gate.dat").unlink(missing_ok=True)
    spice.run(deck(vdd, vcc, lines, first_band, stop, step), "gate")
    data = spice.read_wrdata(folder / "gate.dat", ["output", "tap", "iout", "bias"])

    # Judge every pulse, and the bias off-delay at the reset
    result = gate.judge(data["time"], data["output"], data["tap"], phases)
    for name, count in result.counts.items():
        log(f"phase {name}: {count} pulses")
    delay, on = gate.off_delay(data["time"], data["iout"], data["bias"], reset, vdd / 2)
    log(f"outbuf reference {on * 1e6:.2f} uA before the reset")
    output_end, ring_end = gate.closing(data["time"], data["output"], data["tap"], reset)
    rises = [when for when, level in lines["bias"] if level]
    releases = [when for when, level in lines["hold"] if not level]
    runs = gate.ring_runs(data["time"], data["tap"], rises, releases)
    for run in runs:
        if run < RING_RUN_MIN:
            result.problems.append(f"the ring had run {run * 1e9:.1f} ns when the hold fell, "
                                   f"less than {RING_RUN_MIN * 1e9:.0f} ns")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"first_band = {first_band}")
    print(f"second_band = {second_band}")
    print(f"closed_pulses = {result.closed_pulses}")
    print(f"bias_off_delay_ns = {delay * 1e9:.3f}")
    print(f"ring_run_at_hold_ns = {runs[0] * 1e9:.1f}")
    print(f"ring_run_at_second_hold_ns = {runs[1] * 1e9:.1f}")
    print(f"reset_last_edge_ns = {output_end * 1e9:.3f}")
    print(f"reset_ring_stop_ns = {ring_end * 1e9:.1f}")
    print(f"time_points = {data['time'].size}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if result.problems:
        raise measure.MeasurementError("; ".join(result.problems))
    begin, end, name = result.shortest
    log(f"shortest pulse in phase {name}, {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    print(f"min_pulse_pct = {result.min_pulse_pct:.3f}")
    print(f"min_pulse_phase_pct = {result.min_phase_pct:.3f}")


if __name__ == "__main__":
    cli.guarded(main, "gate")
