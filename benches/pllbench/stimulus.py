"""Bench sources around the PLL's cells."""

BAND_BITS = 4
TRIM_BITS = 5


def bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def supplies(vdd, vcc):
    """Return the supply sources; the bench's own drivers have a separate vdd."""
    return (f"Vvdd vdd 0 {vdd}\n"
            f"Vvcc vcc 0 {vcc}\n"
            f"Vvbench vbench 0 {vdd}\n")


def logic_input(name, node, level):
    """Return a static logic input driven through 1 kohm, as a logic cell would."""
    return (f"V{name} {node}_src 0 {level}\n"
            f"R{name} {node}_src {node} 1k\n")


def held_at(node, reference, name):
    """Return a 0 V source V{name} that holds node at the reference's voltage through a follower.

    The follower keeps the held node's current out of the reference, so that a bias output
    such as vref is not loaded by a pump.
    """
    return (f"E{name} {node}_hold 0 {reference} 0 1\n"
            f"V{name} {node} {node}_hold 0\n")


def preset_inputs(levels, vdd):
    """Return preset0 and preset1 as static logic inputs at the given levels (0 or 1)."""
    return "".join(logic_input(f"preset{index}", f"preset{index}", vdd * level)
                   for index, level in enumerate(levels))


def code_inputs(prefix, node, code, width, vdd):
    return "".join(logic_input(f"{prefix}{bit}", f"{node}{bit}", vdd * value)
                   for bit, value in enumerate(bits(code, width)))


def clock_driver(name, node, vdd, delay, period, edge=50e-12):
    """Return a clock through two inverters of kit devices on the bench supply.

    The source has 50 ps edges and 50 ohm; the inverters give the node a real
    edge and output impedance.  Their delay is common to every edge.
    """
    high = period / 2 - edge
    return (f"V{name} {name}_src 0 pulse(0 {vdd} {delay} {edge} {edge} {high} {period})\n"
            f"R{name} {name}_src {name}_a 50\n"
            f"X{name}n1 {name}_b {name}_a 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            f"X{name}p1 {name}_b {name}_a vbench vbench sg13_lv_pmos w=2u l=0.13u\n"
            f"X{name}n2 {node} {name}_b 0 0 sg13_lv_nmos w=2u l=0.13u\n"
            f"X{name}p2 {node} {name}_b vbench vbench sg13_lv_pmos w=4u l=0.13u\n")


def inverted_source(name, start, changes, vdd, edge=100e-12):
    """Return a PWL source V{name} at {name}_src that an inverter turns into the wanted line.

    start is the line's level at time zero (0 or 1) and changes a list of (time, level)
    pairs in rising time.
    """
    points = [(0.0, 1 - start)]
    level = start
    for when, new in changes:
        if new not in (0, 1) or when <= points[-1][0] + edge:
            raise ValueError(f"line {name}: change to {new!r} at {when} s is not a logic level in rising time")
        if new != level:
            points += [(when, 1 - level), (when + edge, 1 - new)]
            level = new
    if len(points) == 1:
        return f"V{name} {name}_src 0 {vdd * points[0][1]:.6g}\n"
    source = " ".join(f"{when:.9g} {vdd * value:.6g}" for when, value in points)
    return f"V{name} {name}_src 0 pwl({source})\n"


def logic_line(name, node, start, changes, vdd, edge=100e-12):
    """Return a control line that steps through its changes, driven as a logic cell would drive it.

    The source has 100 ps edges and feeds an inverter of kit devices on the bench supply,
    so the line has a real edge and output impedance.
    """
    return (inverted_source(name, start, changes, vdd, edge)
            + f"X{name}n {node} {name}_src 0 0 sg13_lv_nmos w=2u l=0.13u\n"
            + f"X{name}p {node} {name}_src vbench vbench sg13_lv_pmos w=4u l=0.13u\n")


def kit_line(name, node, start, changes, vdd, edge=100e-12):
    """Return a control line from a kit inverter on vdd, which holds it at 0 V while vdd is absent."""
    return (inverted_source(name, start, changes, vdd, edge)
            + f"Xinv_{name} {node} {name}_src vdd 0 sg13g2_inv_1\n")
