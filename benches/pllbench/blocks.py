"""Block measurements at one corner: band table, ring gains, pump currents and filter."""

import math

from pllbench import measure, ring, seed, spice, stimulus

F_REF = 100e6
VINT_LOW, VINT_HIGH = 0.3, 0.5

# Gate capacitance of one Gm input (XMI1b on vint, XMI2b on vprop: lv PMOS 16u/1u, four fingers).
# From an ngspice .op of the lone device at typical, 27 C, with its source and well fed by 20 uA,
# gate at 0.4 V and drain on a 4u/1u diode NMOS: PSP's cgg of 116.6 fF plus the source and drain
# overlaps of 7.0 and 6.6 fF.  The same deck gives 124 fF at ss, 105 C and 137 fF at ff, -40 C.
# In the vco the source partly follows the gate, so this is the most the input can load its node
# with.  Recompute it whenever the Gm input devices change.
GM_INPUT_CAPACITANCE = 130e-15


def log(message):
    print(f"blocks: {message}\n", end="", flush=True)


class Bands(dict):
    """Band frequencies at one vint, each measured when the search first asks for it."""

    def __init__(self, measure_point):
        super().__init__()
        self.measure_point = measure_point

    def __len__(self):
        return 16

    def __missing__(self, band):
        self[band] = self.measure_point(band)
        return self[band]


def measure_ring(vdd, vcc, ratio):
    """Pick the band and preset as the logic would, and measure the ring gains there.

    Only the bands that the search asks for (four or five of the sixteen) are counted, each in a
    run of its own, and the returned table holds only those.
    """
    target = ratio * F_REF

    # Solve the bias once for the three point sets
    bias_block = seed.bias_block(vdd, vcc, name="ring_seed_bias")
    bias = (bias_block, seed.solve(bias_block))

    def frequencies(points, name):
        return ring.frequencies(vdd, vcc, points, name, bias)

    # Count the bands at vint = vref as the logic's search asks for them
    log("bands at vint = vref as the search asks for them")
    levels = {}

    def one_band(code):
        values, levels["vref"] = frequencies([(code, 0.4, 0.0)], f"ring_band{code}")
        return values[0]

    table = Bands(one_band)
    band = ring.search_band(table, target)
    vref = levels["vref"]
    for code, value in sorted(table.items()):
        log(f"  band {code:2d}: {value / 1e9:.4f} GHz")
    log(f"search keeps band {band} ({table[band] / 1e9:.4f} GHz at vref = {vref:.4f} V)")

    # Tuning curve of the chosen band and the proportional gain.  The middle point is the
    # band's own count from the search, the same deck at the same vint.
    ends, _ = frequencies([(band, v, 0.0) for v in (VINT_LOW, VINT_HIGH)], "ring_curve")
    curve = [ends[0], table[band], ends[1]]
    preset, k_int = ring.preset_for([VINT_LOW, 0.4, VINT_HIGH], curve, target)
    offsets = (-0.05, 0.05)
    prop, _ = frequencies([(band, preset, o) for o in offsets], "ring_prop")
    k_prop = (prop[1] - prop[0]) / (offsets[1] - offsets[0])
    log(f"preset vint = {preset:.4f} V, ring gain {k_int / 1e9:.3f} GHz/V on vint, "
        f"{k_prop / 1e9:.3f} GHz/V on vprop")
    return dict(band=band, preset=preset, k_int=k_int, k_prop=k_prop, vref=vref, table=table, curve=curve)


def pump_filter_seed(vdd, vcc, preset, trim):
    """Return node sets for the pump and filter deck from the bias and the pumps solved alone."""
    bias = seed.bias_block(vdd, vcc, name="pump_filter_seed_bias")
    bias_values = seed.solve(bias)
    down = {"up": 0, "upb": vdd, "dn": vdd, "dnb": 0}
    pump = seed.pump_block(vdd, vcc, seed.bias_point(bias_values), preset, trim, down, vdd,
                           name="pump_filter_seed_pump")
    return seed.nodeset_lines(seed.merge([(bias, bias_values), (pump, seed.solve(pump))]))


def pump_filter_deck(vdd, vcc, preset, trim, nodeset):
    """Pump currents at the operating point and the filter's impedances."""
    deck = spice.deck_head("Pump currents and filter impedance")
    deck += stimulus.supplies(vdd, vcc)
    deck += stimulus.logic_input("en", "bias_en", vdd)
    deck += stimulus.logic_input("pen", "pen", vdd)
    deck += stimulus.code_inputs("trim", "trim", trim, stimulus.TRIM_BITS, vdd)
    deck += "".join(stimulus.logic_input(n, n, 0) for n in ("up", "dnb"))
    deck += "".join(stimulus.logic_input(n, n, vdd) for n in ("upb", "dn"))
    deck += "".join(stimulus.logic_input(n, n, 0) for n in ("preset0", "preset1"))
    deck += ("Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
             "XDvco iref_vco iref_vco 0 0 sg13_lv_nmos w=20u l=1u\n"
             "XDdiv iref_div iref_div 0 0 sg13_lv_nmos w=20u l=1u\n"
             "XDout iref_out iref_out 0 0 sg13_lv_nmos w=20u l=1u\n"
             "XDc2c iref_c2c iref_c2c 0 0 sg13_lv_nmos w=20u l=1u\n"
             f"Vvint vint 0 {preset}\n"
             + stimulus.held_at("vprop", "vref", "vprop") +
             "Xpump up upb dn dnb pen trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump\n"
             "* filter impedances, each node on its own copy\n"
             "Xfint fint fint_p vref vlo vhi preset0 preset1 vdd 0 filter\n"
             "Xfprop fprop_i fprop vref vlo vhi preset0 preset1 vdd 0 filter\n"
             "Iint 0 fint dc 0 ac 1\nIprop 0 fprop dc 0 ac 1\n"
             + ring.CONVERGENCE + nodeset +
             ".control\nset num_threads=1\n"
             "op\necho \"pump_dn_int = $&i(vvint)\"\necho \"pump_dn_prop = $&i(vvprop)\"\n"
             f"alter vup dc = {vdd}\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = {vdd}\n"
             "op\n"
             "echo \"pump_up_int = $&i(vvint)\"\necho \"pump_up_prop = $&i(vvprop)\"\n"
             "ac lin 1 10k 10k\n"
             "let zint = abs(v(fint))\nlet zr = abs(v(fprop))\n"
             "echo \"z_int_10k = $&zint\"\necho \"z_prop_10k = $&zr\"\n"
             "ac lin 1 30meg 30meg\n"
             "let zp = abs(v(fprop))\n"
             "echo \"z_prop_30m = $&zp\"\n"
             ".endc\n.end\n")
    return deck


def parse_echo(text, names):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            key, _, value = line.partition(" = ")
            if key.strip() in names:
                values[key.strip()] = float(value.split()[0])
    missing = [n for n in names if n not in values]
    if missing:
        raise spice.SimulationError(f"values not printed: {missing}")
    return values


def measure_pump_filter(vdd, vcc, preset, trim):
    log("pump currents and filter impedances")
    names = ["pump_up_int", "pump_up_prop", "pump_dn_int", "pump_dn_prop", "z_int_10k", "z_prop_10k", "z_prop_30m"]
    nodeset = pump_filter_seed(vdd, vcc, preset, trim)
    values = parse_echo(spice.run(pump_filter_deck(vdd, vcc, preset, trim, nodeset), "pump_filter"), names)

    # UP pushes current into the held node, which the source takes in: positive
    i_int = 0.5 * (values["pump_up_int"] - values["pump_dn_int"])
    i_prop = 0.5 * (values["pump_up_prop"] - values["pump_dn_prop"])
    if values["pump_up_int"] <= 0 or values["pump_dn_int"] >= 0 or i_prop <= 0:
        raise measure.MeasurementError(f"pump currents have the wrong sign: {values}")
    c1 = 1.0 / (2 * math.pi * 10e3 * values["z_int_10k"])
    r = values["z_prop_10k"]
    omega = 2 * math.pi * 30e6
    c2 = math.sqrt(max((r / values["z_prop_30m"]) ** 2 - 1.0, 0.0)) / (omega * r)
    log(f"pumps {i_int * 1e6:.2f} uA and {i_prop * 1e6:.2f} uA "
        f"(up/dn {values['pump_up_int'] * 1e6:.2f}/{-values['pump_dn_int'] * 1e6:.2f} uA), "
        f"R = {r:.0f} ohm, C1 = {c1 * 1e12:.2f} pF, C2 = {c2 * 1e12:.2f} pF")
    return dict(i_int=i_int, i_prop=i_prop, r=r, c1=c1, c2=c2, raw=values)
