"""Node sets from block operating points."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from pllbench import spice, stimulus

BIAS_OUTPUTS = ("pump", "vco", "div", "c2c", "out")
PER_LINE = 6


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
    path = Path(path)
    if not path.is_file():
        raise SeedError(f"no operating point written to {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SeedError(f"{path}: not an ASCII raw file ({error})") from error
    if points != 1:
        raise SeedError(f"{path}: {points} points, expected one operating point")

    # Read the names, then the values of the single point
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise SeedError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != count + 1 or numbers[0] != "0":
        raise SeedError(f"{path}: {len(numbers) - 1} values for {count} variables")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError as error:
        raise SeedError(f"{path}: garbled value ({error})") from error
    if len(names) != count or not all(math.isfinite(value) for value in values):
        raise SeedError(f"{path}: missing or non-finite values")
    return dict(zip(names, values))


def node_voltages(values):
    """Return the voltages of netlist nodes by node name.

    Device models add internal nodes whose names hold '#'; a node set cannot
    name them, so they are dropped.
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
    return read_raw(raw)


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

def bias_block(vdd, vcc, scope="", name="seed_bias"):
    """Bias with a diode load on every current output, each through a meter."""
    body = stimulus.supplies(vdd, vcc)
    body += stimulus.logic_input("en", "bias_en", vdd)
    body += "Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd 0 bias\n"
    for output in BIAS_OUTPUTS:
        body += (f"Vmeter_{output} iref_{output} load_{output} 0\n"
                 f"XDload_{output} load_{output} load_{output} 0 0 sg13_lv_nmos w=20u l=1u\n")
    nets = scoped(("vref", "vlo", "vhi") + tuple(f"iref_{output}" for output in BIAS_OUTPUTS), scope)
    return Block(name, body, scoped(("xbias",), scope), nets)


def bias_currents(values):
    """Return the current of each bias output into its load, in amperes."""
    currents = {}
    for output in BIAS_OUTPUTS:
        key = f"i(vmeter_{output})"
        if key not in values:
            raise SeedError(f"bias operating point lacks {key}")
        currents[output] = values[key]
    if not all(current > 0 for current in currents.values()):
        raise SeedError(f"bias outputs do not all source current: {currents}")
    return currents


def bias_levels(values):
    return {net: values[f"v({net})"] for net in ("vref", "vlo", "vhi")}


# Ring, div4 and output buffer

def ring_block(vdd, vcc, currents, vref, band, vint, offset, out_supply=None, scope="", renames=None,
               name="seed_ring"):
    """Ring, div4 and output buffer on the measured bias currents and vref."""
    out_supply = vcc if out_supply is None else out_supply
    body = stimulus.supplies(vdd, vcc)
    body += f"Vvcc_out vcc_out 0 {out_supply}\n"
    body += stimulus.logic_input("gate", "gate_en", vdd)
    body += stimulus.code_inputs("band", "band", band, stimulus.BAND_BITS, vdd)
    body += (f"Vvref vref 0 {vref}\n"
             f"Vvint vint 0 {vint}\n"
             f"Vvprop vprop vref {offset}\n"
             f"Iref_vco 0 iref_vco {currents['vco']}\n"
             f"Iref_div 0 iref_div {currents['div']}\n"
             f"Iref_out 0 iref_out {currents['out']}\n"
             "Xvco vint vprop vref band0 band1 band2 band3 iref_vco tap_divp tap_divn tap_outp tap_outn"
             " vcc vdd 0 vco\n"
             "Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc 0 div4\n"
             "Xout tap_outp tap_outn gate_en outp outn iref_out vcc_out vdd 0 outbuf\n")
    nets = scoped(("tap_divp", "tap_divn", "tap_outp", "tap_outn", "div4p", "div4n",
                   "iref_vco", "iref_div", "iref_out", "outp", "outn"), scope, renames)
    return Block(name, body, scoped(("xvco", "xdiv4", "xout"), scope), nets)


# Converter and div678

def divider_block(vdd, vcc, currents, div4_levels, ratio_code, scope="", name="seed_divider"):
    """Converter and div678 behind the measured div4 outputs."""
    body = stimulus.supplies(vdd, vcc)
    body += stimulus.code_inputs("ratio", "ratio", ratio_code, 2, vdd)
    body += (f"Vdiv4p div4p 0 {div4_levels[0]}\n"
             f"Vdiv4n div4n 0 {div4_levels[1]}\n"
             f"Iref_c2c 0 iref_c2c {currents['c2c']}\n"
             "Xc2c div4p div4n clk_div iref_c2c vcc vdd 0 cml2cmos\n"
             "Xdiv678 clk_div ratio0 ratio1 fb chk vdd 0 div678\n")
    nets = scoped(("clk_div", "iref_c2c"), scope, {"fb": "fb", "chk": "chk"})
    return Block(name, body, scoped(("xc2c", "xdiv678"), scope), nets)


# Pumps, phase detector and filter

def _held_levels(vdd, vcc, currents, levels, vint, trim):
    body = stimulus.supplies(vdd, vcc)
    body += stimulus.code_inputs("trim", "trim", trim, stimulus.TRIM_BITS, vdd)
    body += (f"Vvref vref 0 {levels['vref']}\n"
             f"Vvlo vlo 0 {levels['vlo']}\n"
             f"Vvhi vhi 0 {levels['vhi']}\n"
             f"Vvint vint 0 {vint}\n"
             "Vvprop vprop vref 0\n"
             f"Iref_pump 0 iref_pump {currents['pump']}\n")
    return body


def pump_block(vdd, vcc, currents, levels, vint, trim, inputs, enable, scope="", name="seed_pump"):
    """Pumps alone, with static up, upb, dn and dnb levels and vint, vprop and the bias levels held."""
    body = _held_levels(vdd, vcc, currents, levels, vint, trim)
    body += "".join(stimulus.logic_input(node, node, level) for node, level in inputs.items())
    body += stimulus.logic_input("pen", "pen", enable)
    body += "Xpump up upb dn dnb pen trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump\n"
    return Block(name, body, scoped(("xpump",), scope), scoped(("iref_pump",), scope))


def detector_block(vdd, vcc, currents, levels, vint, trim, ref, fb, scope="", name="seed_detector"):
    """Phase detector, pumps and filter with the pumps off and vint, vprop and the bias levels held."""
    body = _held_levels(vdd, vcc, currents, levels, vint, trim)
    body += "".join(stimulus.logic_input(node, node, level)
                    for node, level in (("ref", ref), ("fb", fb), ("winclr", 0), ("en", 0),
                                        ("preset0", 0), ("preset1", 0)))
    body += ("Xpfd ref fb winclr up upb dn dnb win vdd 0 pfd\n"
             "Xpump up upb dn dnb en trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd 0 pump\n"
             "Xfilter vint vprop vref vlo vhi preset0 preset1 vdd 0 filter\n")
    nets = scoped(("up", "upb", "dn", "dnb", "iref_pump"), scope, {"win": "win"})
    return Block(name, body, scoped(("xpfd", "xpump", "xfilter"), scope), nets)


# Whole loop under xpll

LOOP_SCOPE = "xpll."
_loop_seeds = {}


def loop_nodeset(vdd, vcc, operating, ratio_code, trim, out_supply=0.0):
    """Return the node sets of the whole loop deck at its band and preset, with the pumps off.

    The reference is solved low and the output buffer on out_supply, as the loop
    deck starts.  Runs of one corner at the same preset share the seed.
    """
    key = (vdd, vcc, operating["band"], round(operating["preset"], 6), ratio_code, trim, out_supply)
    if key in _loop_seeds:
        return _loop_seeds[key]
    scope = LOOP_SCOPE

    # Bias with its loads, then the ring side on the measured currents
    bias = bias_block(vdd, vcc, scope, name="loop_seed_bias")
    bias_values = solve(bias)
    currents, levels = bias_currents(bias_values), bias_levels(bias_values)
    ring = ring_block(vdd, vcc, currents, levels["vref"], operating["band"], operating["preset"], 0.0,
                      out_supply=out_supply, scope=scope, renames={"outp": "clk_outp", "outn": "clk_outn"},
                      name="loop_seed_ring")
    ring_values = solve(ring)

    # Dividers behind div4, then the detector and pumps on fb
    div4_levels = (ring_values["v(div4p)"], ring_values["v(div4n)"])
    divider = divider_block(vdd, vcc, currents, div4_levels, ratio_code, scope, name="loop_seed_divider")
    divider_values = solve(divider)
    detector = detector_block(vdd, vcc, currents, levels, operating["preset"], trim, 0.0, divider_values["v(fb)"],
                              scope, name="loop_seed_detector")
    detector_values = solve(detector)

    nodes = merge([(bias, bias_values), (ring, ring_values), (divider, divider_values),
                   (detector, detector_values)])
    _loop_seeds[key] = nodeset_lines(nodes)
    return _loop_seeds[key]
