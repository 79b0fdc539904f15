"""Seeded DC decks of the bias and ring."""

import math
import os
import re
from pathlib import Path

from pllbench import measure, ring, seed, spice

FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")
ECHOED = re.compile(r'^\s*echo\s+"(\w+) = ', re.M)

# ngspice only warns of a node set on a node that the deck lacks, and drops it
DROPPED = "non-existent node"


def kit_cells():
    """Return the kit's standard cell netlist, which the decks' logic inverters come from."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    path = path / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise spice.SimulationError(f"no kit standard cell netlist {path}")
    return path


def seeded(template, nodesets):
    """Return the deck with the corner, the cells and the kit cells after its title, and the node sets before .control."""
    lines = template.splitlines()
    if not lines or not lines[0].strip():
        raise measure.MeasurementError("the deck has no title line")
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise measure.MeasurementError(f"the deck has {len(controls)} .control lines, expected one")
    head = spice.deck_head(lines[0].strip(), [kit_cells()])
    body = lines[1:controls[0]]
    rest = lines[controls[0]:]
    return head + "\n".join(body) + "\n" + nodesets + "\n".join(rest) + "\n"


def figures(template, text):
    """Return every figure that the deck echoes, by name, read from the run's log.

    Each name echoed as "NAME = ..." in the deck must appear once in the log with a finite
    number.
    """
    wanted = ECHOED.findall(template)
    if not wanted:
        raise measure.MeasurementError("the deck echoes no figure")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in wanted:
            if match.group(1) in found:
                raise measure.MeasurementError(f"figure {match.group(1)} printed twice")
            found[match.group(1)] = match.group(2)
    values = {}
    for name in wanted:
        if name not in found:
            raise measure.MeasurementError(f"figure {name} was not printed")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise measure.MeasurementError(f"figure {name} reads {found[name]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise measure.MeasurementError(f"figure {name} reads {found[name]}")
    return values


def check_log(text, name):
    """Fail a run whose operating point came from the transient fallback or that dropped a node set."""
    if ring.FALLBACK in text:
        raise spice.SimulationError(f"ngspice run {name}: {text.count(ring.FALLBACK)} operating point(s) "
                                    "ended in the transient fallback")
    dropped = [line.strip() for line in text.splitlines() if DROPPED in line]
    if dropped:
        raise spice.SimulationError(f"ngspice run {name}: {len(dropped)} node sets dropped, first {dropped[0]!r}")


def run(path, name, vdd, vcc, vint, vprop, presets, log):
    """Run a deck of bias and ring from node sets at its first point and return its figures.

    The bias is solved with diode loads, then the ring alone on the measured current at vint,
    vprop (None for vref) and the preset levels of the deck's first solve.
    """
    template = Path(path).read_text()

    # Seed from the bias, then the ring on its current
    bias_block = seed.bias_block(vdd, vcc, name=f"{name}_seed_bias")
    bias = (bias_block, seed.solve(bias_block))
    point = seed.bias_point(bias[1])
    vco_block = seed.vco_block(vdd, vcc, point, vint, vprop, presets, name=f"{name}_seed_vco")
    nodes = seed.merge([bias, (vco_block, seed.solve(vco_block))])
    log(f"{len(nodes)} node sets from the bias and the ring at vint {vint:.3f} V")

    # Run the deck and read what it echoes
    text = spice.run(seeded(template, seed.nodeset_lines(nodes)), name)
    check_log(text, name)
    return figures(template, text)
