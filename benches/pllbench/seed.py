"""Node sets from block operating points."""

from dataclasses import dataclass, field
from pathlib import Path

from pllbench import spice, stimulus

BIAS_OUTPUTS = ("pump", "vco", "div", "c2c", "out")
BIAS_NETS = ("vref", "vlo", "vhi") + tuple(f"iref_{output}" for output in BIAS_OUTPUTS)
PER_LINE = 6
RAIL_MARGIN = 0.3


class SeedError(spice.SimulationError):
    """A block operating point that is missing, garbled or cannot seed the combined deck."""


@dataclass
class Block:
    """A block deck and where its nodes sit in the combined deck.

    Both maps go from a name in the block deck to its full name in the combined
    deck: instances (xvco to xpll.xvco) carry every node inside them, nets rename
    top-level nets.  Every other node of the block deck, such as its own sources
    and loads, is left out.
    """
    name: str
    body: str
    instances: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)


def read_raw(path):
    """Return the values of a one-point ASCII raw file, by vector name."""
    if not Path(path).is_file():
        raise SeedError(f"no operating point written to {path}")
    vectors = spice.read_raw(path, SeedError)
    points = len(next(iter(vectors.values()), []))
    if points != 1:
        raise SeedError(f"{path}: {points} points, expected one operating point")
    return {name: float(values[0]) for name, values in vectors.items()}


def node_voltages(values):
    """Return the voltages of netlist nodes by node name.

    Device models add internal nodes whose names hold '#'. A node set cannot name
    them, so they are dropped.
    """
    nodes = {}
    for name, value in values.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            nodes[name[2:-1]] = value
    if not nodes:
        raise SeedError("the operating point holds no node voltages")
    return nodes


def place(voltages, block):
    """Return the block's node voltages under their names in the combined deck."""
    placed = {}
    for node, value in voltages.items():
        head, dot, rest = node.partition(".")
        if dot and head in block.instances:
            placed[f"{block.instances[head]}.{rest}"] = value
        elif node in block.nets:
            placed[block.nets[node]] = value
    missing = [net for net in block.nets if net not in voltages]
    missing += [inst for inst in block.instances if not any(n.startswith(inst + ".") for n in voltages)]
    if missing:
        raise SeedError(f"block {block.name}: no voltage for {missing}")
    return placed


def nodeset_lines(voltages):
    """Return .nodeset lines for the given node voltages."""
    if not voltages:
        raise SeedError("no node voltages to seed")
    items = [f"v({node})={value:.6g}" for node, value in sorted(voltages.items())]
    lines = []
    for start in range(0, len(items), PER_LINE):
        lead = ".nodeset " if start == 0 else "+ "
        lines.append(lead + " ".join(items[start:start + PER_LINE]))
    return "\n".join(lines) + "\n"


def solve(block, options=".options rshunt=1e12\n"):
    """Solve a block's operating point and return every vector of it."""
    folder = spice.work_dir()
    raw = folder / f"{block.name}.raw"
    raw.unlink(missing_ok=True)
    deck = spice.deck_head(f"Operating point of {block.name}")
    deck += block.body + options
    deck += (".control\nset num_threads=1\nset filetype=ascii\nop\n"
             f"write {raw.name}\n.endc\n.end\n")
    text = spice.run(deck, block.name)
    if "op failed" in text.lower() or "no convergence" in text.lower():
        raise SeedError(f"block {block.name} has no operating point (see {folder / block.name}.log)")
    values = read_raw(raw)
    check_rails(values, block.name)
    return values


def check_rails(values, name):
    """Fail a solution with a node far outside the supplies, which Newton can reach and call converged."""
    top = max(values.get("v(vcc)", 0.0), values.get("v(vdd)", 0.0))
    if top <= 0:
        raise SeedError(f"block {name} has no supply node")
    outside = {node: value for node, value in node_voltages(values).items()
               if not -RAIL_MARGIN <= value <= top + RAIL_MARGIN}
    if outside:
        worst = max(outside, key=lambda node: abs(outside[node]))
        raise SeedError(f"block {name}: {len(outside)} nodes outside the rails, "
                        f"v({worst}) = {outside[worst]:.4g} V")


def merge(solved):
    """Merge (block, values) pairs into one set of combined-deck voltages.

    A node met in two blocks takes the later block's value, because later blocks
    run on the measured outputs of earlier ones and carry the real load.
    """
    merged = {}
    for block, values in solved:
        merged.update(place(node_voltages(values), block))
    return merged


def scoped(names, scope, renames=None):
    """Map block names to combined-deck names under a scope such as 'xpll.'."""
    mapping = {name: scope + name for name in names}
    mapping.update(renames or {})
    return mapping


# Bias block

@dataclass
class BiasPoint:
    """Currents of the bias outputs into their loads, and the levels of the bias nets."""
    currents: dict
    levels: dict

    def feed(self, output):
        """Return a current source for one bias output, with a node set near its load voltage.

        An ideal current source into a diode can leave Newton at a point with the diode
        off and the node far outside the rails. The node set starts it near the diode.
        """
        return (f"Iref_{output} 0 iref_{output} {self.currents[output]}\n"
                f".nodeset v(iref_{output})={self.levels[f'iref_{output}']:.6g}\n")


def bias_block(vdd, vcc, scope="", name="seed_bias"):
    """Bias with a diode load on every current output, each through a meter."""
    body = stimulus.supplies(vdd, vcc)
    body += stimulus.logic_input("en", "bias_en", vdd)
    body += "Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
    for output in BIAS_OUTPUTS:
        body += (f"Vmeter_{output} iref_{output} load_{output} 0\n"
                 f"XDload_{output} load_{output} load_{output} 0 0 sg13_lv_nmos w=20u l=1u\n")
    return Block(name, body, scoped(("xbias",), scope), scoped(BIAS_NETS, scope))


def bias_point(values):
    """Return the bias outputs' currents and the bias nets' levels from its operating point."""
    currents = {}
    for output in BIAS_OUTPUTS:
        key = f"i(vmeter_{output})"
        if key not in values:
            raise SeedError(f"bias operating point lacks {key}")
        currents[output] = values[key]
    if not all(current > 0 for current in currents.values()):
        raise SeedError(f"bias outputs do not all source current: {currents}")
    missing = [net for net in BIAS_NETS if f"v({net})" not in values]
    if missing:
        raise SeedError(f"bias operating point lacks {missing}")
    return BiasPoint(currents, {net: values[f"v({net})"] for net in BIAS_NETS})


# Ring, div4 and output buffer

def ring_block(vdd, vcc, bias, band, vint, offset, scope="", renames=None, name="seed_ring", presets=(0, 0)):
    """Ring, div4 and output buffer on the measured bias currents and vref.

    presets gives the levels (0 or 1) of preset0 and preset1.
    """
    body = stimulus.supplies(vdd, vcc)
    body += stimulus.logic_input("gate", "gate_en", vdd)
    body += stimulus.logic_input("hold", "gate_hold", 0)
    body += stimulus.code_inputs("band", "band", band, stimulus.BAND_BITS, vdd)
    body += stimulus.preset_inputs(presets, vdd)
    body += (f"Vvref vref 0 {bias.levels['vref']}\n"
             f"Vvint vint 0 {vint}\n"
             f"Vvprop vprop vref {offset}\n")
    body += bias.feed("vco") + bias.feed("div") + bias.feed("out")
    body += ("Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_vco tap_divp tap_divn tap_outp tap_outn"
             " vcc vdd 0 vco\n"
             "Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc 0 div4\n"
             "Xout tap_outp tap_outn gate_en gate_hold outp outn iref_out vcc vdd 0 outbuf\n")
    nets = scoped(("tap_divp", "tap_divn", "tap_outp", "tap_outn", "div4p", "div4n",
                   "iref_vco", "iref_div", "iref_out", "outp", "outn"), scope, renames)
    return Block(name, body, scoped(("xvco", "xdiv4", "xout"), scope), nets)


def vco_block(vdd, vcc, bias, vint, vprop, presets, band=0, name="seed_vco"):
    """Ring alone on the measured vco current and vref, with its taps unloaded.

    vprop is a level in volts, or None for vprop at vref.  presets gives the levels (0 or 1)
    of preset0 and preset1.
    """
    body = stimulus.supplies(vdd, vcc)
    body += stimulus.code_inputs("band", "band", band, stimulus.BAND_BITS, vdd)
    body += stimulus.preset_inputs(presets, vdd)
    body += (f"Vvref vref 0 {bias.levels['vref']}\n"
             f"Vvint vint 0 {vint}\n"
             + ("Vvprop vprop vref 0\n" if vprop is None else f"Vvprop vprop 0 {vprop}\n"))
    body += bias.feed("vco")
    body += ("Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_vco tap_divp tap_divn tap_outp tap_outn"
             " vcc vdd 0 vco\n")
    nets = scoped(("tap_divp", "tap_divn", "tap_outp", "tap_outn", "iref_vco"), "")
    return Block(name, body, scoped(("xvco",), ""), nets)


# Converter and div678

def converter_block(vdd, vcc, bias, div4_levels, scope="", name="seed_converter"):
    """Converter behind the measured div4 outputs, latched with its output low.

    At DC the coupled inverters sit at their trip points and the output rests near
    mid-rail, where div678 has no operating point that Newton finds.  The weak
    cross-coupled pair makes the converter bistable, so a node set on its paths
    settles it with the output low, a state the TSPC counter solves at every corner.
    """
    body = stimulus.supplies(vdd, vcc)
    body += (f"Vdiv4p div4p 0 {div4_levels[0]}\n"
             f"Vdiv4n div4n 0 {div4_levels[1]}\n")
    body += bias.feed("c2c")
    body += ("Xc2c div4p div4n clk_div iref_c2c vcc vdd 0 cml2cmos\n"
             f".nodeset v(xc2c.bp)=0 v(xc2c.bn)={vdd} v(clk_div)=0 v(xc2c.dum)={vdd}\n")
    return Block(name, body, scoped(("xc2c",), scope), scoped(("clk_div", "iref_c2c"), scope))


def counter_block(vdd, vcc, clock, ratio_code, scope="", name="seed_counter"):
    """div678 with its clock held at the converter's level."""
    body = stimulus.supplies(vdd, vcc)
    body += stimulus.code_inputs("ratio", "ratio", ratio_code, 2, vdd)
    body += (f"Vclk_div clk_div 0 {clock}\n"
             "Xdiv678 clk_div ratio0 ratio1 fb chk vdd 0 div678\n")
    return Block(name, body, scoped(("xdiv678",), scope), {"fb": "fb", "chk": "chk"})


# Pumps, phase detector and filter

def _held_levels(vdd, vcc, bias, vint, trim):
    body = stimulus.supplies(vdd, vcc)
    body += stimulus.code_inputs("trim", "trim", trim, stimulus.TRIM_BITS, vdd)
    body += (f"Vvref vref 0 {bias.levels['vref']}\n"
             f"Vvlo vlo 0 {bias.levels['vlo']}\n"
             f"Vvhi vhi 0 {bias.levels['vhi']}\n"
             f"Vvint vint 0 {vint}\n"
             "Vvprop vprop vref 0\n")
    return body + bias.feed("pump")


def pump_block(vdd, vcc, bias, vint, trim, inputs, enable, scope="", name="seed_pump"):
    """Pumps alone, with static up, upb, dn and dnb levels and vint, vprop and the bias levels held."""
    body = _held_levels(vdd, vcc, bias, vint, trim)
    body += "".join(stimulus.logic_input(node, node, level) for node, level in inputs.items())
    body += stimulus.logic_input("pen", "pen", enable)
    body += "Xpump up upb dn dnb pen trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump\n"
    return Block(name, body, scoped(("xpump",), scope), scoped(("iref_pump",), scope))


def detector_block(vdd, vcc, bias, vint, trim, ref, fb, scope="", name="seed_detector"):
    """Phase detector, pumps and filter with the pumps off and vint, vprop and the bias levels held."""
    body = _held_levels(vdd, vcc, bias, vint, trim)
    body += "".join(stimulus.logic_input(node, node, level)
                    for node, level in (("ref", ref), ("fb", fb), ("winclr", 0), ("clip", 0), ("en", 0),
                                        ("preset0", 0), ("preset1", 0)))
    body += ("Xpfd ref fb winclr clip up upb dn dnb win vdd 0 pfd\n"
             "Xpump up upb dn dnb en trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump\n"
             "Xfilter vint vprop vref vlo vhi preset0 preset1 vdd 0 filter\n")
    nets = scoped(("up", "upb", "dn", "dnb", "iref_pump"), scope, {"win": "win"})
    return Block(name, body, scoped(("xpfd", "xpump", "xfilter"), scope), nets)


# Whole loop under xpll

LOOP_SCOPE = "xpll."
_loop_seeds = {}


def loop_nodeset(vdd, vcc, operating, ratio_code, trim):
    """Return the node sets of the whole loop deck at its band and preset, with the pumps off.

    The reference is solved low, as the loop deck starts.  Runs of one corner at the
    same preset share the seed.
    """
    key = (vdd, vcc, operating["band"], round(operating["preset"], 6), ratio_code, trim)
    if key in _loop_seeds:
        return _loop_seeds[key]
    scope = LOOP_SCOPE
    solved = []

    # Solve the bias with its loads, then the ring side on the measured currents
    bias = bias_block(vdd, vcc, scope, name="loop_seed_bias")
    solved.append((bias, solve(bias)))
    point = bias_point(solved[-1][1])
    ring = ring_block(vdd, vcc, point, operating["band"], operating["preset"], 0.0, scope=scope,
                      renames={"outp": "clk_outp", "outn": "clk_outn"}, name="loop_seed_ring")
    solved.append((ring, solve(ring)))

    # Solve the dividers behind div4, then the detector and pumps on fb
    div4_levels = (solved[-1][1]["v(div4p)"], solved[-1][1]["v(div4n)"])
    converter = converter_block(vdd, vcc, point, div4_levels, scope, name="loop_seed_converter")
    solved.append((converter, solve(converter)))
    counter = counter_block(vdd, vcc, solved[-1][1]["v(clk_div)"], ratio_code, scope, name="loop_seed_counter")
    solved.append((counter, solve(counter)))
    detector = detector_block(vdd, vcc, point, operating["preset"], trim, 0.0, solved[-1][1]["v(fb)"], scope,
                              name="loop_seed_detector")
    solved.append((detector, solve(detector)))

    nodes = merge(solved)
    print(f"seed: {len(nodes)} node sets for the loop deck from {len(solved)} blocks\n", end="", flush=True)
    _loop_seeds[key] = nodeset_lines(nodes)
    return _loop_seeds[key]
