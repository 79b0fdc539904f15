"""Probe copy of the ring, built from its netlist by connectivity."""

from dataclasses import dataclass, field

from pllbench import spice

RING_NODES = ("ap", "an", "bp", "bn", "cp", "cn")
EMITTERS = ("ea", "eb", "ec")
RAILS = ("vcc", "vdd", "vss", "0")
PROBE_NAME = "vco_probe"

# Ports that the probe adds: the ring nodes, each tail's emitter side and device side, and the
# load gate on both sides of a series source
EXTRA_PORTS = RING_NODES + EMITTERS + tuple(f"{e}_tail" for e in EMITTERS) + ("gate_net", "gate_load")


class ProbeError(spice.SimulationError):
    """A ring netlist in which the probe cannot find the nets or devices it needs."""


@dataclass
class Device:
    name: str
    nets: list
    model: str
    rest: list
    kind: str
    category: str = ""

    def pins(self):
        """Return the device's nets by role."""
        if self.kind == "mos":
            return dict(zip(("d", "g", "s", "b"), self.nets))
        if self.kind == "npn":
            return dict(zip(("c", "b", "e", "sub"), self.nets))
        return {f"t{k}": net for k, net in enumerate(self.nets)}

    def conducting(self):
        """Return the nets that carry the device's current (not gates, bases or bulk)."""
        pins = self.pins()
        if self.kind == "mos":
            return [pins["d"], pins["s"]]
        if self.kind == "npn":
            return [pins["c"], pins["e"]]
        return self.nets[:2]


@dataclass
class Ring:
    ports: list
    devices: list
    other: list = field(default_factory=list)


def joined_lines(text):
    """Return the netlist's logical lines, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ProbeError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _kind(model):
    lowered = model.lower()
    if "nmos" in lowered or "pmos" in lowered:
        return "mos"
    if "npn" in lowered:
        return "npn"
    if lowered.startswith(("rppd", "rsil", "rhigh")):
        return "resistor"
    if lowered.startswith("cap_"):
        return "capacitor"
    return ""


def parse(text, name="vco"):
    """Return the ports and devices of one subcircuit of a netlist."""
    lines = joined_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise ProbeError(f"subcircuit {name} not found in the netlist")
    ports = [port.lower() for port in lines[start].split()[2:]]
    devices, other = [], []
    for line in lines[start + 1:]:
        tokens = line.split()
        if tokens[0].lower().startswith(".ends"):
            return Ring(ports, devices, other)
        head = tokens[0].lower()
        if head.startswith("x"):
            params = [k for k, token in enumerate(tokens) if "=" in token]
            end = params[0] if params else len(tokens)
            model = tokens[end - 1]
            kind = _kind(model)
            if not kind:
                raise ProbeError(f"instance {tokens[0]} of unknown model {model} in {name}")
            devices.append(Device(head, [n.lower() for n in tokens[1:end - 1]], model, tokens[end:], kind))
        elif head[0] in "rcl":
            devices.append(Device(head, [n.lower() for n in tokens[1:3]], "", tokens[3:], "primitive"))
        else:
            other.append(line)
    raise ProbeError(f"subcircuit {name} has no .ends")


def nets_of(devices):
    nets = {}
    for device in devices:
        for net in device.nets:
            nets.setdefault(net, []).append(device)
    return nets


def classify(ring):
    """Sort every device of the ring into tail, ring, gm, replica or bias by connectivity.

    Tails are the devices whose drain (or collector) sits on a stage's emitter node. The
    ring core is what conducts to the ring nodes, with every device whose gate or base is
    on one. The Gm cell is what conducts to a gate on vint or vprop. The replica is the
    fan-in of the load gate through devices that drive it. The rest is bias and mirrors.
    """
    devices = ring.devices
    nets = nets_of(devices)
    missing = [net for net in RING_NODES + EMITTERS if net not in nets]
    if missing:
        raise ProbeError(f"ring nets {missing} not found in the vco netlist")
    stops = set(RAILS) | set(ring.ports)

    # Tails on each emitter node
    for device in devices:
        pins = device.pins()
        if (device.kind == "mos" and pins["d"] in EMITTERS) or (device.kind == "npn" and pins["c"] in EMITTERS):
            device.category = "tail"
    for emitter in EMITTERS:
        if not any(d.category == "tail" and emitter in d.nets for d in devices):
            raise ProbeError(f"no tail device with its drain on {emitter}")

    def spread(seeds, category, through):
        frontier = list(seeds)
        seen = set()
        while frontier:
            net = frontier.pop()
            if net in seen or net in stops:
                continue
            seen.add(net)
            for device in nets.get(net, []):
                if device.category:
                    continue
                if net not in device.conducting() and not (category == "ring" and net in RING_NODES):
                    continue
                device.category = category
                frontier += through(device)

    # Ring core
    spread(RING_NODES, "ring", lambda d: d.nets if d.kind in ("capacitor", "primitive") else d.conducting())

    # Gm cell from its input gates
    inputs = [d for d in devices if d.kind == "mos" and not d.category and d.pins()["g"] in ("vint", "vprop")]
    if not inputs:
        raise ProbeError("no Gm input device with its gate on vint or vprop")
    seeds = []
    for device in inputs:
        device.category = "gm"
        seeds += device.conducting()
    spread(seeds, "gm", lambda d: d.conducting())

    # Replica, swing reference and amplifier: the fan-in of the load gate
    gate = load_gate(ring)
    owned = set()
    for device in devices:
        if device.category in ("gm", "tail"):
            owned.update(device.nets)
        elif device.category == "ring":
            owned.update(device.conducting())
    owned.discard(gate)
    spread([gate], "replica", lambda d: [n for n in d.nets if n not in owned])

    for device in devices:
        if not device.category:
            device.category = "bias"
    return {d.name: d.category for d in devices}


def load_gate(ring):
    """Return the gate net of the load PMOS whose drain is ap; every ring load must share it."""
    loads = [d for d in ring.devices if d.kind == "mos" and "pmos" in d.model.lower() and d.pins()["d"] in RING_NODES]
    on_ap = [d for d in loads if d.pins()["d"] == "ap"]
    if not on_ap:
        raise ProbeError("no load PMOS with its drain on ap")
    gate = on_ap[0].pins()["g"]
    if any(d.pins()["g"] != gate for d in loads):
        raise ProbeError(f"ring loads do not share one gate net: {sorted({d.pins()['g'] for d in loads})}")
    if not all(any(d.pins()["d"] == node for d in loads) for node in RING_NODES):
        raise ProbeError("not every ring node has a load PMOS")
    return gate


def probe_subckt(text):
    """Return the probe copy of the vco and its device categories.

    Every tail's drain moves to <emitter>_tail and every ring load's gate to gate_load,
    and the ring nodes, emitters and both sides of each cut are added as ports, so that
    a deck can sense the tail currents, shift the load gate and hold the ring nodes.
    """
    ring = parse(text)
    categories = classify(ring)
    gate = load_gate(ring)
    body = []
    for device in ring.devices:
        nets = ["gate_net" if net == gate else net for net in device.nets]
        pins = device.pins()
        if device.category == "tail":
            index = 0
            nets[index] = f"{nets[index]}_tail"
        elif device.kind == "mos" and "pmos" in device.model.lower() and pins["d"] in RING_NODES:
            nets[1] = "gate_load"
        body.append(" ".join([device.name] + nets + ([device.model] if device.model else []) + device.rest))
    ports = ring.ports + list(EXTRA_PORTS)
    clash = [port for port in EXTRA_PORTS if port in ring.ports]
    if clash:
        raise ProbeError(f"vco ports {clash} clash with the probe's added ports")
    head = f".subckt {PROBE_NAME} " + " ".join(ports)
    return "\n".join([head] + ring.other + body + [".ends"]) + "\n", categories, gate

