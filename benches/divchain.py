"""Divider chain behind the running ring: every period of div4, the converter and chk counted.

The ring runs on its own bias with div4, cml2cmos and div678 (ratio code 2, N = 32) on its
divider tap and outbuf with the fabric load on its output tap, wired as in the pll cell.  The
presets are at code 1 (vref), as in CHECK and band search.  Every period of each stage is counted
in periods of its input: 4 ring cycles for each period of div4's differential output, one div4
period for each of the converter's, and 8 converter periods for each of chk's, so 32 ring cycles;
an average ratio would hide a misplaced edge.  Each stage is counted against its own input because
the delay of the whole chain can sit near a whole ring period, where a drift of a picosecond moves
an edge across a ring edge without any miscount.  The points run from the slowest band the
search counts (15) to the top of band 0 (vint 0.55 V), and one run switches the band from the
reset band (15) to the check band (0) with the ring running, as CHECK does.
"""

import resource

from pllbench import cli, corner, measure, ring, seed, spice, stimulus

STEP = 5e-12
STOP = 50e-9
SETTLE = 3e-9

# Bands 8 and up run longer: at slow band 15 runs at 1.51 GHz, a chk period of 21 ns, and chk
# is counted from its second edge, so a 50 ns run held too few of its edges
SLOW_BAND = 8
SLOW_STOP = 72e-9

# Band switch run: band 15 until SWITCH, then band 0; periods count from the switch on
SWITCH = 20e-9
SWITCH_STOP = 64e-9

# (band, vint): None is vint at vref, through 10 ohm as the filter's preset holds it
POINTS = ((0, None), (0, 0.55), (2, None), (4, None), (8, None), (15, None))

RATIO_CODE = 2

# preset0 and preset1 at code 1, vint and vprop preset to vref
PRESETS = (1, 0)

# Each stage's input, and the input periods due in each of its periods
STAGES = {"div4": ("ring", 4), "c2c": ("div4", 1), "chk": ("c2c", 8)}

# Fewest whole periods of each output that a point must show
LEAST = {"div4": 8, "c2c": 8, "chk": 1}

# chk is counted from its second edge on: div678 powers up after the operating point, and its
# first period can come from any state of its flip-flops
CHK_SKIP = 1


def circuit(vdd, vcc, band, vint, nodeset, switch=None):
    """Bias, ring, div4, converter, div678 and outbuf as wired in the pll cell.

    switch is a (time, band) pair that moves the band code during the run through the
    bench's logic drivers.
    """
    text = spice.deck_head("Divider chain behind the running ring")
    text += stimulus.supplies(vdd, vcc)
    text += stimulus.logic_input("en", "bias_en", vdd)
    text += stimulus.logic_input("gate", "gate_en", vdd)
    text += stimulus.logic_input("hold", "gate_hold", 0)
    text += stimulus.preset_inputs(PRESETS, vdd)
    text += stimulus.code_inputs("ratio", "ratio", RATIO_CODE, 2, vdd)
    if switch is None:
        text += stimulus.code_inputs("band", "band", band, stimulus.BAND_BITS, vdd)
    else:
        when, code = switch
        for bit, (old, new) in enumerate(zip(stimulus.bits(band, stimulus.BAND_BITS),
                                             stimulus.bits(code, stimulus.BAND_BITS))):
            text += stimulus.logic_line(f"band{bit}", f"band{bit}", old, [(when, new)], vdd)
    if vint is None:
        text += "Vvint vint_src vref 0\nRvint vint_src vint 10\n"
    else:
        text += f"Vvint vint_src 0 {vint}\nRvint vint_src vint 10\n"
    text += ("Vvprop vprop_src vref 0\nRvprop vprop_src vprop 10\n"
             "Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
             "XDpump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u\n"
             "Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_vco tap_divp tap_divn"
             " tap_outp tap_outn vcc vdd 0 vco\n"
             "Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc 0 div4\n"
             "Xc2c div4p div4n clk_div iref_c2c vcc vdd 0 cml2cmos\n"
             f"Vvddn vddn 0 pwl(0 0 0.1n 0 0.6n {vdd})\n"
             "Xdiv678 clk_div ratio0 ratio1 fb chk vddn 0 div678\n"
             "Cfb fb 0 20f\nCchk chk 0 10f\n"
             "Xout tap_outp tap_outn gate_en gate_hold outp outn iref_out vcc vdd 0 outbuf\n"
             "Cfabp outp 0 100f\nCfabn outn 0 100f\n")
    return text + ".options rshunt=1e12\n" + nodeset


def deck(vdd, vcc, band, vint, nodeset, stop, switch=None, data="chain"):
    text = circuit(vdd, vcc, band, vint, nodeset, switch)
    text += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "save v(tap_divp) v(tap_divn) v(div4p) v(div4n) v(clk_div) v(chk)\n"
             f"tran {STEP} {stop} 0 {STEP}\n"
             f"wrdata {data}.dat v(tap_divp) v(tap_divn) v(div4p) v(div4n) v(clk_div) v(chk)\n"
             ".endc\n.end\n")
    return text


def seed_nodes(vdd, vcc, bias, band, vint, name):
    """Node sets from the bias, the ring with div4 and outbuf, and the converter.

    div678 has no seed: with the converter's output near mid-rail on its gates the
    combined operating point failed at ss with bcs passives, so its supply rises
    after the operating point, as in the divider bench.
    """
    point = seed.bias_point(bias[1])
    level = point.levels["vref"] if vint is None else vint
    block = seed.ring_block(vdd, vcc, point, band, level, 0.0, name=f"{name}_ring", presets=PRESETS)
    solved = [bias, (block, seed.solve(block))]
    levels = (solved[-1][1]["v(div4p)"], solved[-1][1]["v(div4n)"])
    converter = seed.converter_block(vdd, vcc, point, levels, name=f"{name}_converter")
    solved.append((converter, seed.solve(converter)))
    nodes = seed.merge(solved)
    # The kick of the ring bench starts the ring at once
    return seed.nodeset_lines(nodes), ring.kick("xvco", vcc)


def count_point(wave, start, vdd, label):
    """Count every period of div4, the converter and chk in periods of its input after start."""
    time = wave["time"]
    edges = {"ring": measure.crossings(time, wave["tp"] - wave["tn"], 0.0, "rise"),
             "div4": measure.crossings(time, wave["dp"] - wave["dn"], 0.0, "rise"),
             "c2c": measure.crossings(time, wave["clk"], vdd / 2, "rise"),
             "chk": measure.crossings(time, wave["chk"], vdd / 2, "rise")}
    result = {}
    for name, (source, due) in STAGES.items():
        first = start
        if name == "chk":
            later = edges[name][edges[name] >= start]
            if later.size <= CHK_SKIP:
                raise measure.MeasurementError(f"{label}: {later.size} chk edges after {start * 1e9:.1f} ns")
            first = later[CHK_SKIP]
        counts = measure.period_counts(edges[source], edges[name], first)
        if counts.size < LEAST[name]:
            raise measure.MeasurementError(f"{label}: {counts.size} whole {name} periods after "
                                           f"{first * 1e9:.1f} ns, need {LEAST[name]}")
        wrong = counts[counts != due]
        result[name] = (counts.size, wrong.size, int(counts.min()), int(counts.max()))
    window = edges["ring"][edges["ring"] > start]
    ghz = (window.size - 1) / (window[-1] - window[0]) / 1e9
    return ghz, result


def main():
    vdd, vcc = corner.supplies()
    folder = spice.work_dir()
    print(f"divchain: corner {corner.name()}, {len(POINTS)} points and one band switch", flush=True)
    block = seed.bias_block(vdd, vcc, name="divchain_seed_bias")
    bias = (block, seed.solve(block))

    runs = [(f"b{band}_{'vref' if vint is None else f'{vint:.2f}'}", band, vint, None,
             SLOW_STOP if band >= SLOW_BAND else STOP, SETTLE) for band, vint in POINTS]
    runs.append(("switch_15_0", 15, None, (SWITCH, 0), SWITCH_STOP, SWITCH))
    totals = {name: [0, 0] for name in STAGES}
    fewest, most = {}, {}
    for label, band, vint, switch, stop, start in runs:
        nodeset, kick = seed_nodes(vdd, vcc, bias, band, vint, f"divchain_{label}")
        path = folder / f"{label}.dat"
        path.unlink(missing_ok=True)
        text = spice.run(deck(vdd, vcc, band, vint, nodeset + kick, stop, switch, label), f"divchain_{label}")
        if ring.FALLBACK in text:
            raise spice.SimulationError(f"divchain_{label}: the operating point ended in the transient fallback")
        wave = spice.read_wrdata(path, ["tp", "tn", "dp", "dn", "clk", "chk"])
        ghz, result = count_point(wave, start, vdd, label)
        parts = []
        for name, (periods, wrong, low, high) in result.items():
            totals[name][0] += periods
            totals[name][1] += wrong
            fewest[name] = min(fewest.get(name, low), low)
            most[name] = max(most.get(name, high), high)
            parts.append(f"{name} {periods} periods, {wrong} wrong, {low} to {high} {STAGES[name][0]} periods each")
        print(f"divchain: {label}: ring {ghz:.4f} GHz; " + "; ".join(parts), flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in STAGES:
        print(f"{name}_periods = {totals[name][0]}")
        print(f"{name}_wrong = {totals[name][1]}")
        print(f"{name}_fewest_inputs = {fewest[name]}")
        print(f"{name}_most_inputs = {most[name]}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    cli.guarded(main, "divchain")
