# First placement of the ring core

import os

import pya

OUTPUT = "build/layout/ring_placement.gds"

# Metal3 at 0.5 um beside the node's partner at 1 um, nominal figures of the kit's Magic
# extraction rules (aF/um^2 for area, aF/um for an edge). The partner swings the other
# way, so its sidewall coupling counts twice.
WIDTH = 0.5
SPACING = 1.0
AREA_CAP = 11.994
FRINGE_CAP = 31.352
SIDEWALL_CAP = 37.679
SIDEWALL_OFFSET = -0.045
CAP_PER_UM = (AREA_CAP * WIDTH + 2 * FRINGE_CAP
              + 2 * SIDEWALL_CAP / (SPACING + SIDEWALL_OFFSET)) * 1e-3

GAP = 2.0
STAGES = "abc"
BITS = [("4.35u", "4.35u", "4u", 1), ("4.35u", "8.7u", "8u", 2),
        ("8.7u", "8.7u", "16u", 4), ("8.7u", "17.4u", "32u", 8)]
FIXED = ("8.4u", "8.4u")


class Placement:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring_core")
        self.cells = {}
        self.pins = {}

    def device(self, pcell, params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(pcell, "SG13_dev", params)
            if self.cells[key] is None:
                raise RuntimeError(f"PCell {pcell} not found in SG13_dev")
        return self.cells[key]

    def size(self, pcell, params):
        box = self.device(pcell, params).bbox().to_dtype(self.layout.dbu)
        return box.width(), box.height()

    def place(self, pcell, params, x, y, nets):
        """Place a device with its lower left corner at (x, y) and note its nets."""
        cell = self.device(pcell, params)
        box = cell.bbox().to_dtype(self.layout.dbu)
        shift = pya.DTrans(x - box.left, y - box.bottom)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), shift))
        centre = (x + box.width() / 2, y + box.height() / 2)
        for net in nets:
            self.pins.setdefault(net, []).append(centre)
        return box.width(), box.height()


def spanning_length(points):
    """Rectilinear minimum spanning tree over the pins of a net, in um."""
    if len(points) < 2:
        return 0.0
    inside = [points[0]]
    outside = list(points[1:])
    total = 0.0
    while outside:
        best = min(((abs(a[0] - b[0]) + abs(a[1] - b[1]), b) for a in inside for b in outside),
                   key=lambda item: item[0])
        total += best[0]
        inside.append(best[1])
        outside.remove(best[1])
    return total


def stage(placement, name, x, nxt):
    """Place one stage column: loads, pair, tail, then the band block below."""
    p, n = f"{name}p", f"{name}n"
    pmos = {"w": "84u", "l": "0.45u", "ng": 6}
    load = {"w": "2u", "l": "3.0u", "b": 0}
    pw, ph = placement.size("pmosHV", pmos)
    rw, _ = placement.size("rppd", load)
    top = 60.0

    # Loads at the vcc rail, mirrored about the column's axis
    placement.place("pmosHV", pmos, x - pw - rw - 2 * GAP, top, [p])
    placement.place("rppd", load, x - rw - GAP, top, [p])
    placement.place("rppd", load, x + GAP, top, [n])
    placement.place("pmosHV", pmos, x + rw + 2 * GAP, top, [n])

    # Switching pair, each base driven by the previous stage
    qw, qh = placement.size("npn13G2", {"Nx": 1})
    y = top - GAP - qh
    placement.place("npn13G2", {"Nx": 1}, x - qw - GAP / 2, y, [p, nxt[0]])
    placement.place("npn13G2", {"Nx": 1}, x + GAP / 2, y, [n, nxt[1]])

    # Tail below the pair
    tail = {"w": "150u", "l": "0.5u", "ng": 30}
    tw, th = placement.size("nmos", tail)
    y -= GAP + th
    placement.place("nmos", tail, x - tw / 2, y, [f"e{name}"])

    # Band bits, largest first, then the fixed capacitors
    for w, l, switch, fingers in reversed(BITS):
        cw, ch = placement.size("cmim", {"w": w, "l": l})
        sw, sh = placement.size("nmos", {"w": switch, "l": "0.13u", "ng": fingers})
        y -= GAP + max(ch, sh)
        placement.place("cmim", {"w": w, "l": l}, x - sw / 2 - GAP - cw, y, [p])
        placement.place("nmos", {"w": switch, "l": "0.13u", "ng": fingers}, x - sw / 2, y, [])
        placement.place("cmim", {"w": w, "l": l}, x + sw / 2 + GAP, y, [n])
    cw, ch = placement.size("cmim", {"w": FIXED[0], "l": FIXED[1]})
    y -= GAP + ch
    placement.place("cmim", {"w": FIXED[0], "l": FIXED[1]}, x - GAP / 2 - cw, y, [p])
    placement.place("cmim", {"w": FIXED[0], "l": FIXED[1]}, x + GAP / 2, y, [n])


def main():
    placement = Placement()
    pitch = 48.0
    print("ring_placement: placing three stages", flush=True)

    # Stage a drives b, b drives c, c drives a crossed
    stage(placement, "a", 0 * pitch, ("cn", "cp"))
    stage(placement, "b", 1 * pitch, ("an", "ap"))
    stage(placement, "c", 2 * pitch, ("bn", "bp"))

    # Tap buffers beside stages a and b, outside the columns
    q = {"Nx": 1}
    qw, qh = placement.size("npn13G2", q)
    placement.place("npn13G2", q, -pitch / 2 - qw, 48.0, ["ap"])
    placement.place("npn13G2", q, -pitch / 2 - qw, 48.0 - qh - GAP, ["an"])
    placement.place("npn13G2", q, 1.5 * pitch - qw / 2, 48.0, ["bp"])
    placement.place("npn13G2", q, 1.5 * pitch - qw / 2, 48.0 - qh - GAP, ["bn"])

    # Replica, amplifier and Gm in a row above the loads, on pgate and gsum
    row = 80.0
    placement.place("npn13G2", q, 0.0, row, ["crep"])
    placement.place("pmosHV", {"w": "14u", "l": "0.45u", "ng": 1}, 8.0, row, ["crep", "pgate"])
    placement.place("pmosHV", {"w": "40u", "l": "0.5u", "ng": 4}, 16.0, row, ["pgate"])
    placement.place("nmos", {"w": "25u", "l": "0.5u", "ng": 5}, 30.0, row, ["gsum"])
    placement.place("nmos", {"w": "10u", "l": "0.5u", "ng": 2}, 44.0, row, ["gsum"])
    placement.place("pmosHV", {"w": "200u", "l": "2u", "ng": 20}, 54.0, row, ["gsum"])
    for k in range(4):
        placement.place("pmos", {"w": "16u", "l": "1u", "ng": 4}, 106.0 + 8.0 * k, row, ["gsum"] if k % 2 == 0 else [])
    for name in STAGES:
        placement.pins["pgate"] += [pin for pin in placement.pins[f"{name}p"][:1] + placement.pins[f"{name}n"][-1:]]
    placement.pins["gsum"] += [placement.pins[f"e{name}"][0] for name in STAGES]

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    placement.layout.write(OUTPUT)
    box = placement.top.dbbox()
    print(f"ring_placement: core {box.width():.1f} x {box.height():.1f} um, written to {OUTPUT}", flush=True)

    # Report wire length and capacitance of every ring node
    print(f"ring_placement: {CAP_PER_UM * 1e3:.1f} aF/um on Metal3", flush=True)
    for net in ["ap", "an", "bp", "bn", "cp", "cn", "pgate", "gsum"]:
        length = spanning_length(placement.pins[net])
        print(f"ring_placement: {net:6s} {len(placement.pins[net]):2d} pins "
              f"{length:6.1f} um {length * CAP_PER_UM:5.1f} fF", flush=True)


main()
