# Ring core placement and wire estimate

import os
import re
import sys

NETLIST = "analog/vco.spice"
OUTPUT = "build/layout/ring_placement.gds"
IMAGE = "doc/ring_placement.png"
GAP = 2.0
SUPPLIES = {"vcc", "vdd", "vss"}
RING_NODES = ["ap", "an", "bp", "bn", "cp", "cn"]
REPORTED = RING_NODES + ["pgate", "gsum", "tap_divp", "tap_divn", "tap_outp", "tap_outn"]
THRESHOLD = 5.0
TAP_LOAD = 5
ESTIMATE_HEADING = "* wire load estimate\n"
ESTIMATE_NOTE = ("* Written by make layout (layout/ring_placement.py) from a placement of the devices above,\n"
                 f"* with finger straps and via stacks. The taps keep {TAP_LOAD} fF for their run on to div4 and outbuf.\n")

# Nominal figures of the kit's Magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech,
# variant "()"): area in aF/um^2, fringe in aF/um of edge, sidewall in aF/um at 1 um and its
# spacing offset. Magic's metal6 is TopMetal1.
LAYERS = {
    "GatPoly": (87.433, 44.537, 11.722, -0.023),
    "Metal1": (35.015, 39.585, 28.735, -0.057),
    "Metal2": (18.180, 34.798, 40.981, -0.033),
    "Metal3": (11.994, 31.352, 37.679, -0.045),
    "Metal4": (8.948, 29.083, 49.526, 0.004),
    "Metal5": (7.136, 27.527, 53.129, 0.021),
    "TopMetal1": (5.649, 37.383, 162.172, 0.343),
}
METAL1_ON_DIFFUSION = {"lv": 58.168, "hv": 57.702}
METAL2_ON_POLY = 25.537
TOPMETAL1_ON_METAL5 = 42.708

# Routing on Metal3 at 0.5 um beside the partner node at 1 um. The partner swings the other
# way, so its sidewall coupling counts twice.
ROUTE_WIDTH = 0.5
ROUTE_SPACING = 1.0

# Drain and source straps on Metal2 across the fingers, 1 um from the other terminal's strap
STRAP_WIDTH = 0.5
STRAP_SPACING = 1.0
GATE_BAR = 0.3

# Via landing pads: Via1 to Via4 with 0.05 um end enclosure, TopVia1 with 0.1 um, and
# TopMetal1 at its minimum width. The Metal5 pad of a MIM's top-plate stack sits outside the
# bottom plate (MIM.c 0.6 um) at minimum Metal5 spacing.
VIA_PAD = 0.29
TOPVIA_PAD = 0.62
TOPMETAL_PAD = 1.64
MIM_ENCLOSURE = 0.6
METAL5_SPACING = 0.21

PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "npn13G2": "npn13G2",
    "rppd": "rppd",
    "cap_cmim": "cmim",
}
TERMINALS = {
    "nmos": ("d", "g", "s", "bulk"),
    "pmos": ("d", "g", "s", "bulk"),
    "nmosHV": ("d", "g", "s", "bulk"),
    "pmosHV": ("d", "g", "s", "bulk"),
    "npn13G2": ("c", "b", "e", "bulk"),
    "rppd": ("p", "n", "bulk"),
    "cmim": ("top", "bottom"),
}


class Device:
    def __init__(self, name, nodes, model, params):
        if model not in PCELLS:
            raise ValueError(f"{name}: model {model} has no PCell here")
        self.name = name
        self.model = model
        self.pcell = PCELLS[model]
        terminals = TERMINALS[self.pcell]
        if len(nodes) != len(terminals):
            raise ValueError(f"{name}: {len(nodes)} nodes, {model} needs {len(terminals)}")
        self.nodes = dict(zip(terminals, nodes))
        self.params = params

    def pcell_params(self):
        if self.pcell == "npn13G2":
            return {"Nx": int(self.params.get("Nx", "1"))}
        if self.pcell == "cmim":
            return {"w": self.params["w"], "l": self.params["l"]}
        if self.pcell == "rppd":
            return {"w": self.params["w"], "l": self.params["l"], "b": int(self.params.get("b", "0"))}
        return {"w": self.params["w"], "l": self.params["l"], "ng": int(self.params.get("ng", "1"))}


def read_netlist(path):
    """Devices, ports and wire capacitors (fF) of subcircuit vco."""
    with open(path) as deck:
        text = deck.read()
    match = re.search(r"^\.subckt\s+vco\b(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"{path}: no subcircuit vco")
    ports = set(match.group(1).split())

    # Join continuation lines and drop comments
    lines = []
    for raw in match.group(2).splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation without a device: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, wires = {}, {}
    for line in lines:
        tokens = line.split()
        name = tokens[0]
        if name.lower().startswith("cw_"):
            if len(tokens) != 4 or not tokens[3].lower().endswith("f"):
                raise ValueError(f"{path}: unreadable wire capacitor: {line}")
            wires[tokens[1]] = float(tokens[3][:-1])
        elif name[0] in "Xx":
            words = [token for token in tokens[1:] if "=" not in token]
            pairs = [token.split("=", 1) for token in tokens[1:] if "=" in token]
            if len(words) < 2 or tokens.index(words[-1]) != len(words):
                raise ValueError(f"{path}: unreadable instance: {line}")
            if name in devices:
                raise ValueError(f"{path}: {name} appears twice")
            devices[name] = Device(name, words[:-1], words[-1], dict(pairs))
        else:
            raise ValueError(f"{path}: unexpected line in vco: {line}")
    if not devices:
        raise ValueError(f"{path}: vco has no devices")
    return devices, ports, wires


def wire_per_um(layer, width, spacing):
    area, fringe, sidewall, offset = LAYERS[layer]
    return area * width + 2 * fringe + 2 * sidewall / (spacing + offset)


def pad(layer, width, length=None):
    length = width if length is None else length
    area, fringe, _, _ = LAYERS[layer]
    return area * width * length + 2 * fringe * (width + length)


def sidewall(layer, length, spacing):
    _, _, cap, offset = LAYERS[layer]
    return cap * length / (spacing + offset)


def stack_to(layer):
    """Landing pads between the Metal3 route and a terminal on the given layer, in aF."""
    if layer in ("Metal3", "Metal2"):
        return 0.0
    if layer == "Metal1":
        return pad("Metal2", VIA_PAD)
    if layer == "Metal5":
        return pad("Metal4", VIA_PAD)

    # The top-plate pad reaches from the plate edge past the bottom plate's rim. The MIM's own
    # edge is left out because cap_cmim already carries 40 aF/um of perimeter in its model.
    reach = MIM_ENCLOSURE + METAL5_SPACING + TOPVIA_PAD / 2 + TOPMETAL_PAD / 2
    area, fringe, _, _ = LAYERS["TopMetal1"]
    topmetal = (TOPMETAL1_ON_METAL5 * MIM_ENCLOSURE * TOPMETAL_PAD
                + area * (reach - MIM_ENCLOSURE) * TOPMETAL_PAD
                + fringe * (2 * reach + TOPMETAL_PAD))
    beside_plate = sidewall("Metal5", TOPVIA_PAD, METAL5_SPACING)
    return topmetal + pad("Metal5", TOPVIA_PAD) + beside_plate + pad("Metal4", VIA_PAD)


def finger_metal(stripes, mine, kind):
    """Metal1 of one terminal's fingers and the strap tying them, in aF.

    stripes holds the PCell's source/drain stripes as (left, right, length), left to right,
    and mine the indices of this terminal's stripes.
    """
    total = 0.0
    for index in mine:
        left, right, length = stripes[index]
        total += METAL1_ON_DIFFUSION[kind] * (right - left) * length
        for other in (index - 1, index + 1):
            if 0 <= other < len(stripes) and other not in mine:
                gap = max(stripes[other][0] - right, left - stripes[other][1])
                total += sidewall("Metal1", length, gap)
    if len(mine) > 1:
        span = stripes[mine[-1]][1] - stripes[mine[0]][0]
        _, fringe, _, _ = LAYERS["Metal2"]
        total += span * (METAL2_ON_POLY * STRAP_WIDTH + 2 * fringe)
        total += sidewall("Metal2", span, STRAP_SPACING)
    return total


def terminal_load(device, terminal, stripes):
    """(strap, via) capacitance in aF that one device terminal adds to its net."""
    if device.pcell == "cmim":
        return 0.0, stack_to("TopMetal1" if terminal == "top" else "Metal5")
    if device.pcell == "npn13G2":
        return 0.0, stack_to("Metal2" if terminal == "e" else "Metal1")
    if device.pcell == "rppd":
        return 0.0, stack_to("Metal1")

    # MOS: stripes alternate source, drain, source from the left
    kind = "hv" if "HV" in device.pcell else "lv"
    if terminal == "g":
        span = stripes[-1][1] - stripes[0][0]
        area, fringe, _, _ = LAYERS["GatPoly"]
        bar = span * (area * GATE_BAR + 2 * fringe) if len(stripes) > 2 else 0.0
        return bar, pad("Metal1", GATE_BAR) + stack_to("Metal1")
    first = 0 if terminal == "s" else 1
    mine = list(range(first, len(stripes), 2))
    strap = finger_metal(stripes, mine, kind)
    return strap, stack_to("Metal2" if len(mine) > 1 else "Metal1")


def spanning_length(points):
    """Rectilinear minimum spanning tree over the pins of a net, in um."""
    if len(points) < 2:
        return 0.0
    inside = [points[0]]
    outside = list(points[1:])
    total = 0.0
    while outside:
        length, point = min(((abs(a[0] - b[0]) + abs(a[1] - b[1]), b) for a in inside for b in outside),
                            key=lambda item: item[0])
        total += length
        inside.append(point)
        outside.remove(point)
    return total


def estimate(pins, loads, ports, core):
    """Route, strap and via capacitance of every signal net, in fF."""
    per_um = wire_per_um("Metal3", ROUTE_WIDTH, ROUTE_SPACING)
    table = {}
    for net in sorted(pins):
        if net in SUPPLIES:
            continue
        points = list(pins[net])

        # Ports leave the core at its nearest edge
        if net in ports:
            x = sum(p[0] for p in points) / len(points)
            y = sum(p[1] for p in points) / len(points)
            left, bottom, right, top = core
            exits = [(left, y), (right, y), (x, bottom), (x, top)]
            points.append(min(exits, key=lambda e: abs(e[0] - x) + abs(e[1] - y)))

        length = spanning_length(points)
        strap = sum(load[0] for load in loads[net]) * 1e-3
        via = sum(load[1] for load in loads[net]) * 1e-3
        table[net] = (len(pins[net]), length, length * per_um * 1e-3, strap, via)
    return table


class Placement:
    def __init__(self, devices):
        self.devices = devices
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring_core")
        self.cells = {}
        self.boxes = {}

    def cell(self, name):
        device = self.devices.get(name)
        if device is None:
            raise ValueError(f"the floorplan names {name}, which {NETLIST} no longer has")
        params = device.pcell_params()
        key = (device.pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(device.pcell, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {device.pcell} not found in SG13_dev")
            self.cells[key] = cell
        return self.cells[key]

    def size(self, name):
        box = self.cell(name).dbbox()
        return box.width(), box.height()

    def place(self, name, x, y, frame, mirror=False):
        """Place a device with its local lower left corner at (x, y) inside frame."""
        if name in self.boxes:
            raise ValueError(f"{name} is placed twice")
        cell = self.cell(name)
        flip = pya.DTrans(pya.DTrans.M90) if mirror else pya.DTrans()
        box = flip * cell.dbbox()
        trans = frame * pya.DTrans(x - box.left, y - box.bottom) * flip
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.boxes[name] = (trans * cell.dbbox(), trans)

    def stripes(self, name):
        """Source and drain stripes of a MOS PCell as (left, right, length), left to right."""
        metal1 = self.layout.layer(8, 0)
        # Some PCells draw each stripe twice
        boxes = {(box.left, box.right, box.bottom, box.top)
                 for box in (shape.dbbox() for shape in self.cell(name).shapes(metal1).each())}
        stripes = sorted((left, right, top - bottom) for left, right, bottom, top in boxes)
        fingers = self.devices[name].pcell_params()["ng"]
        if len(stripes) != fingers + 1:
            raise RuntimeError(f"{name}: {len(stripes)} Metal1 stripes for {fingers} fingers")
        return stripes


def row_size(placement, names):
    if not names:
        return 0.0, 0.0
    sizes = [placement.size(name) for name in names]
    return sum(w for w, _ in sizes) + GAP * (len(sizes) - 1), max(h for _, h in sizes)


def place_row(placement, names, x, y, frame, direction=1, mirror=False):
    for name in names:
        width, _ = placement.size(name)
        placement.place(name, x if direction > 0 else x - width, y, frame, mirror)
        x += direction * (width + GAP)


def arm_rows(stage):
    """Rows of a stage arm from the core outward as (centre, left side, right side)."""
    rows = [([], [f"XML{stage}p", f"XRL{stage}p"], [f"XML{stage}n", f"XRL{stage}n"])]
    for bit in range(4):
        rows.append(([f"XMC{stage}p{bit}", f"XMK{stage}p{bit}", f"XMS{stage}{bit}",
                      f"XMK{stage}n{bit}", f"XMC{stage}n{bit}"],
                     [f"XC{stage}p{bit}"], [f"XC{stage}n{bit}"]))
    rows.append(([], [f"XCF{stage}p"], [f"XCF{stage}n"]))
    if stage == "a":
        rows.append((["XMBD"], ["XQdivp", "XRdivn"], ["XQdivn", "XRdivp"]))
    if stage == "b":
        rows.append((["XMBO"], ["XQoutp", "XRoutn"], ["XQoutn", "XRoutp"]))

    # Arm b has its n side on the west, so that each node reaches its two cluster transistors
    # in about the same length
    if stage == "b":
        rows = [(centre, right, left) for centre, left, right in rows]
    return rows


def row_extent(placement, row):
    """Half width, height and inner edge of the sides of a mirrored row."""
    centre, left, _ = row
    middle, middle_height = row_size(placement, centre)
    side, side_height = row_size(placement, left)
    inner = middle / 2 + GAP if centre else GAP / 2
    return max(middle / 2, inner + side), max(middle_height, side_height), inner


def place_arm(placement, rows, frame):
    y = 0.0
    for centre, left, right in rows:
        _, height, inner = row_extent(placement, (centre, left, right))
        middle, _ = row_size(placement, centre)
        place_row(placement, centre, -middle / 2, y, frame)
        place_row(placement, left, -inner, y, frame, direction=-1)
        place_row(placement, right, inner, y, frame, direction=1, mirror=True)
        y += height + GAP


# Pair cluster at the core's centre. Of the 3 x 2, 2 x 3, ring and 4 + 2 clusters with either
# side of each arm, this order gives the shortest longest ring-node route, and the six routes
# lie within 4 um of each other.
CLUSTER = [["XQan", "XQcp", "XQbp", "XQcn"], ["XQbn", "XQap"]]

# Below the cluster: tails with the load drivers and the replica beside them, the Gm cell, the
# rest of the replica amplifier, the bias, and the filters at the edge
SOUTH = [
    ["XMA8", "XMTFa", "XMTTa", "XMA6"],
    ["XMA7", "XMTFb", "XMTTb", "XMA5"],
    ["XQR", "XMRL", "XRRL", "XMTFc", "XMTTc", "XMRT", "XMRF"],
    ["XMG", "XMGM", "XMM", "XMF"],
    ["XMI1a", "XMI1b", "XRS1", "XMI2a", "XMI2b", "XRS2"],
    ["XMT1a", "XMT1b", "XMT2a", "XMT2b"],
    ["XMA1", "XMA2", "XMOT", "XMTC", "XMA3", "XMA4"],
    ["XRU1", "XRU2", "XRD", "XCC"],
    ["XMAB", "XMAD", "XMFS", "XMFD", "XMCS", "XMCD", "XRCS", "XRCB", "XSA"],
    ["XMSW", "XMM2", "XMSW2", "XQSW", "XRSW", "XRSE", "XSW", "XMF2"],
    ["XMD", "XMPB", "XMPC", "XMPD", "XMFX", "XMX"],
    ["XMRN0", "XMRN1", "XMRP0", "XMRP1", "XMBY",
     "XSP1", "XSN1", "XSP2", "XSN2", "XSN1a", "XSN1b", "XSN2a", "XSN2b", "XSVa", "XSVb"],
    ["XRP1", "XRP2", "XRN1", "XRN2", "XRVF", "XRWF", "XRAF"],
    ["XRK1", "XRK3", "XRB1", "XRB2"],
    ["XCP1", "XCP2"],
    ["XCN1", "XCN2"],
    ["XCVF", "XCWF"],
    ["XCAF"],
]


def floorplan(placement):
    """Place the core and return its box as (left, bottom, right, top)."""
    stages = {stage: arm_rows(stage) for stage in "abc"}

    # Size the cluster
    cluster_width = max(row_size(placement, row)[0] for row in CLUSTER)
    cluster_height = sum(row_size(placement, row)[1] for row in CLUSTER) + GAP
    radius = max(cluster_width, cluster_height) / 2 + GAP

    # Pull the arms in until neighbouring arms would touch
    reach = 0.0
    widest = 0.0
    for rows in stages.values():
        y = 0.0
        for row in rows:
            half, height, _ = row_extent(placement, row)
            radius = max(radius, half + GAP - y)
            widest = max(widest, half)
            y += height + GAP
        reach = max(reach, y)
    print(f"ring_placement: arms start {radius:.1f} um from the centre and reach {reach:.1f} um",
          flush=True)

    # Place the cluster
    y = cluster_height / 2
    for row in CLUSTER:
        width, height = row_size(placement, row)
        place_row(placement, row, -width / 2, y - height, pya.DTrans())
        y -= height + GAP

    # Place a west, b north, c east, so the ring runs around the cluster
    place_arm(placement, stages["a"], pya.DTrans(pya.DTrans.R90, pya.DVector(-radius, 0)))
    place_arm(placement, stages["b"], pya.DTrans(pya.DTrans.R0, pya.DVector(0, radius)))
    place_arm(placement, stages["c"], pya.DTrans(pya.DTrans.R270, pya.DVector(radius, 0)))

    # Place the south rows, clear of arms a and c once wider than the cluster
    y = -radius
    for row in SOUTH:
        width, height = row_size(placement, row)
        if width / 2 + GAP > radius:
            y = min(y, -(widest + GAP))
        place_row(placement, row, -width / 2, y - height, pya.DTrans())
        y -= height + GAP

    box = placement.top.dbbox()
    return box.left, box.bottom, box.right, box.top


def check_overlaps(placement):
    boxes = sorted(placement.boxes.items(), key=lambda item: item[1][0].left)
    for index, (name, (box, _)) in enumerate(boxes):
        for other, (other_box, _) in boxes[index + 1:]:
            if other_box.left >= box.right:
                break
            if box.overlaps(other_box):
                raise RuntimeError(f"{name} overlaps {other}")


def draw(placement, names, image):
    """Save a picture of the ring and its nearest rows."""
    view = pya.LayoutView()
    view.load_layout(OUTPUT, True)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    box = pya.DBox()
    for name in names:
        box += placement.boxes[name][0]
    box = box.enlarged(GAP, GAP)
    view.resize(720, round(720 * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(image, 720, round(720 * box.height() / box.width()))


def main():
    devices, ports, old = read_netlist(NETLIST)
    print(f"ring_placement: {len(devices)} devices read from {NETLIST}", flush=True)
    placement = Placement(devices)
    core = floorplan(placement)

    # Every device of the netlist must have a place
    missing = sorted(set(devices) - set(placement.boxes))
    if missing:
        raise RuntimeError(f"no place for {', '.join(missing)}")
    check_overlaps(placement)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    placement.layout.write(OUTPUT)
    ring = [name for stage in "abc" for row in arm_rows(stage) for side in row for name in side]
    ring += [name for row in CLUSTER + SOUTH[:4] for name in row]
    draw(placement, ring, IMAGE)
    print(f"ring_placement: core {core[2] - core[0]:.1f} x {core[3] - core[1]:.1f} um, "
          f"written to {OUTPUT} and {IMAGE}", flush=True)

    # Collect pins and terminal loads of every net
    pins, loads = {}, {}
    for name, device in devices.items():
        box, _ = placement.boxes[name]
        stripes = placement.stripes(name) if device.pcell in ("nmos", "pmos", "nmosHV", "pmosHV") else []
        for terminal, net in device.nodes.items():
            if terminal == "bulk":
                continue
            pins.setdefault(net, []).append((box.center().x, box.center().y))
            loads.setdefault(net, []).append(terminal_load(device, terminal, stripes))

    # Report the estimate
    table = estimate(pins, loads, ports, core)
    print(f"ring_placement: route on Metal3 at {wire_per_um('Metal3', ROUTE_WIDTH, ROUTE_SPACING):.1f} aF/um",
          flush=True)
    print(f"ring_placement: {'net':9s} pins  route um  route fF  straps fF  vias fF  total fF  old fF",
          flush=True)
    shown = REPORTED + sorted(net for net in table if net not in REPORTED
                              and sum(table[net][2:]) > THRESHOLD)
    for net in shown:
        count, length, route, strap, via = table[net]
        before = f"{old[net]:6.0f}" if net in old else "     -"
        print(f"ring_placement: {net:9s} {count:4d}  {length:8.1f}  {route:8.1f}  {strap:9.1f}  "
              f"{via:7.1f}  {route + strap + via:8.1f}  {before}", flush=True)
    lines = [f"Cw_{net} {net} vss {wire_load(net, sum(table[net][2:]))}f" for net in shown]
    write_estimate(NETLIST, lines)
    print(f"ring_placement: {len(lines)} wire capacitors written to {NETLIST}", flush=True)


def wire_load(net, estimate):
    """Return a net's wire capacitor in fF; a tap keeps TAP_LOAD for its run on out of the cell."""
    value = round(estimate)
    return max(value, TAP_LOAD) if net.startswith("tap_") else value


def write_estimate(path, lines):
    """Replace the netlist's wire load block, which runs from its heading to .ends."""
    with open(path) as handle:
        text = handle.read()
    start = text.find(ESTIMATE_HEADING)
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise RuntimeError(f"no wire load block in {path}")
    block = ESTIMATE_HEADING + ESTIMATE_NOTE + "\n".join(lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text[:start] + block + text[end:])


if __name__ == "__main__":
    import pya
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print(f"ring_placement: {error}", flush=True)
        sys.exit(1)
