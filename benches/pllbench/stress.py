"""MOS terminal stress from a transient."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pllbench.measure import MeasurementError
from pllbench.spice import listed_variables

# Differences judged on every device, as (first terminal, second terminal)
KINDS = {"vgs": ("gate", "source"), "vgd": ("gate", "drain"), "vds": ("drain", "source")}

CLASSES = {"lv": "sg13_lv_", "hv": "sg13_hv_"}

GROUND = {"0", "gnd"}

# Points read from the raw file at a time
CHUNK = 4096

# The last point may lie this far short of the asked stop
END_TOLERANCE = 1e-12


@dataclass(frozen=True)
class Device:
    """One MOS; cell_pins holds the pins of the kit library cell it lies in, None for a designed device."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    cell_pins: frozenset = None

    @property
    def rating_class(self):
        return next(label for label, key in CLASSES.items() if key in self.model)

    def nodes(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def inside_library(self, kind):
        """True where a difference of this kind reaches a node inside a kit library cell.

        Such a node is the library's, not the design's; a difference between two of
        the cell's pins is the design's, as is every difference of a designed device.
        """
        first, second = KINDS[kind]
        return self.cell_pins is not None and not {getattr(self, first), getattr(self, second)} <= self.cell_pins


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    source: Path = None


@dataclass(frozen=True)
class Pick:
    """The largest difference of one kind on one device, and its time."""
    device: Device
    kind: str
    value: float
    time: float


@dataclass
class Worst:
    """Largest difference of one device, by kind, and the time of each."""
    device: Device
    values: dict
    times: dict


@dataclass
class Reading:
    """What a raw file gave: each device's worst differences, the kept traces and the run's extent."""
    worst: list
    traces: dict
    points: int
    stop: float


# Netlist

def _sourced_lines(path, seen=None):
    """Yield (file, line) for the lines of a SPICE file, comments taken out and continuations joined.

    An .include is followed, with environment variables expanded and a relative path
    taken from the including file's folder.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    if not path.is_file():
        raise MeasurementError(f"netlist file {path} not found")
    pending = None
    for raw in path.read_text(errors="replace").splitlines():
        line = re.split(r"(?:^|\s)[$;](?=\s|$)", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise MeasurementError(f"{path}: continuation with no line before it: {raw!r}")
            pending += " " + stripped[1:]
            continue
        if pending is not None:
            yield from _expanded(pending, path, seen)
        pending = stripped
    if pending is not None:
        yield from _expanded(pending, path, seen)


def _expanded(line, path, seen):
    """Yield (file, line), following an .include."""
    words = line.split(maxsplit=1)
    if words[0].lower() in (".include", ".inc"):
        if len(words) < 2:
            raise MeasurementError(f"{path}: .include without a file")
        target = Path(os.path.expandvars(words[1].strip().strip("\"'")))
        if "$" in str(target):
            raise MeasurementError(f"{path}: unset variable in {line!r}")
        if not target.is_absolute():
            target = path.parent / target
        yield from _sourced_lines(target, seen)
    else:
        yield path, line


def _positional(words):
    """Return the words that are no name=value parameter."""
    text = re.sub(r"\s*=\s*", "=", " ".join(words))
    return [word for word in text.split() if "=" not in word and word != "params:"]


def instance(line):
    """Return (name, nodes, model) of an X or M line in lower case."""
    words = _positional(line.lower().split())
    if words[0].startswith("x"):
        if len(words) < 3:
            raise MeasurementError(f"instance line too short: {line!r}")
        return words[0], words[1:-1], words[-1]
    if words[0].startswith("m"):
        if len(words) < 6:
            raise MeasurementError(f"MOS line too short: {line!r}")
        return words[0], words[1:5], words[5]
    raise MeasurementError(f"not an instance line: {line!r}")


def subcircuits(paths):
    """Return every .subckt of the files, by lower-case name."""
    found = {}
    current = None
    for path in paths:
        for source, line in _sourced_lines(path):
            words = line.lower().split()
            keyword = words[0]
            if keyword == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{path}: .subckt {words[1]} inside {current.name}")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                current = Subcircuit(words[1], ports, source=source)
            elif keyword == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends with no .subckt")
                found[current.name] = current
                current = None
            elif current is not None and keyword[0] in "xm":
                current.instances.append(instance(line))
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current.name} has no .ends")
    return found


def mos_devices(paths, top_line, libraries=()):
    """Return every lv and hv MOS device below the top instance line, with hierarchical names.

    Node names follow ngspice's flattening: a subcircuit's own node n under instance
    path p is p.n, a port takes the node it is connected to, and 0 and gnd are ground.
    A subcircuit that one of the library files defines is a kit library cell: its
    devices carry the nodes on the cell's pins.  It must hold what the library's
    definition holds.
    """
    cells = subcircuits(paths)
    library = subcircuits(libraries) if libraries else {}
    devices = []

    def from_library(cell):
        known = library.get(cell.name)
        if known is None:
            return False
        if (known.ports, known.instances) != (cell.ports, cell.instances):
            raise MeasurementError(f"subcircuit {cell.name} differs from the library's, in {known.source}")
        return True

    def walk(name, nodes, model, prefix, mapping, depth, pins):
        path = f"{prefix}.{name}" if prefix else name
        actual = [_resolve(node, prefix, mapping) for node in nodes]
        if model in cells:
            cell = cells[model]
            if len(actual) != len(cell.ports):
                raise MeasurementError(f"{path}: {len(actual)} nodes for the {len(cell.ports)} ports of {model}")
            if depth > 50:
                raise MeasurementError(f"{path}: subcircuits nest too deep")
            inner = dict(zip(cell.ports, actual))
            if pins is None and from_library(cell):
                pins = frozenset(actual)
            for child in cell.instances:
                walk(*child, path, inner, depth + 1, pins)
        elif any(key in model for key in CLASSES.values()):
            if len(actual) != 4:
                raise MeasurementError(f"{path}: MOS {model} with {len(actual)} nodes")
            devices.append(Device(path, model, *actual, cell_pins=pins))

    walk(*instance(top_line), "", {}, 0, None)
    if not devices:
        raise MeasurementError(f"no lv or hv MOS device below {top_line.split()[0]}")
    return devices


def _resolve(node, prefix, mapping):
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return f"{prefix}.{node}" if prefix else node


def saved_nodes(devices):
    """Return every non-ground terminal node of the devices, once, in a stable order."""
    return sorted({node for device in devices for node in device.nodes() if node != "0"})


def node_aids(texts):
    """Return the node aids (rshunt, .nodeset, .ic) found in the deck and the files it includes."""
    found = []
    for name, text in texts.items():
        for line in text.splitlines():
            bare = line.strip().lower()
            if bare.startswith("*"):
                continue
            if "rshunt" in bare or re.match(r"\.(nodeset|ic)\b", bare):
                found.append(f"{name}: {line.strip()}")
    return found


# Raw file

def raw_header(handle, path):
    """Read a binary raw file's header; return the vector names, the point count and the data offset."""
    text = []
    while True:
        line = handle.readline()
        if not line:
            raise MeasurementError(f"{path}: header ends before 'Binary:'")
        line = line.decode("latin-1").rstrip("\n")
        if line.strip() == "Values:":
            raise MeasurementError(f"{path}: ASCII raw file, the bench reads binary ones")
        if line.strip() == "Binary:":
            break
        text.append(line)
    fields = {}
    for line in text:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), value.strip())
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("flags", "").lower():
        raise MeasurementError(f"{path}: complex data, expected a real transient")
    try:
        start = next(index for index, line in enumerate(text) if line.strip() == "Variables:") + 1
    except StopIteration:
        raise MeasurementError(f"{path}: no variable list") from None
    names = [vector_node(name) for name in listed_variables(text[start:start + count], path, MeasurementError)]
    if len(names) != count or count < 2 or names[0] != "time":
        raise MeasurementError(f"{path}: {len(names)} variables listed of {count}, first {names[:1]}")
    return names, points, handle.tell()


def vector_node(name):
    """Return the node of a voltage vector name, v(n) or n, in lower case."""
    name = name.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match[1] if match else name


def read(path, devices, stop, keep=(), chunk=CHUNK):
    """Stream a binary raw file and return each device's worst differences.

    Raises MeasurementError when the file is missing, short, too long or not finite, when
    a device's node was not saved, or when the run ended before stop.  keep names nodes
    whose whole traces are returned.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no raw file {path}")
    size = path.stat().st_size
    with path.open("rb") as handle:
        names, points, offset = raw_header(handle, path)
        count = len(names)
        expected = offset + points * count * 8
        if points < 2:
            raise MeasurementError(f"{path}: {points} points")
        if size < expected:
            raise MeasurementError(f"{path}: truncated, {size} bytes of {expected}")
        if size > expected:
            raise MeasurementError(f"{path}: {size - expected} bytes past the {points} points of the header")

        # Map every terminal to a column, ground to an extra zero column
        column = {name: index for index, name in enumerate(names)}
        column["0"] = count
        missing = [(device.name, node) for device in devices for node in device.nodes() if node not in column]
        if missing:
            shown = ", ".join(f"{name} ({node})" for name, node in missing[:5])
            raise MeasurementError(f"{len(missing)} device terminals have no saved voltage: {shown}")
        absent = [node for node in keep if node not in column]
        if absent:
            raise MeasurementError(f"kept nodes not saved: {', '.join(absent)}")
        pairs = {kind: (np.array([column[getattr(device, first)] for device in devices]),
                        np.array([column[getattr(device, second)] for device in devices]))
                 for kind, (first, second) in KINDS.items()}
        largest = {kind: np.full(len(devices), -1.0) for kind in KINDS}
        when = {kind: np.zeros(len(devices)) for kind in KINDS}
        traces = {node: [] for node in ("time", *keep)}

        # Keep running maxima chunk by chunk
        read_points = 0
        last_time = -np.inf
        while read_points < points:
            take = min(chunk, points - read_points)
            block = np.fromfile(handle, dtype="<f8", count=take * count)
            if block.size != take * count:
                raise MeasurementError(f"{path}: truncated at point {read_points}")
            block = block.reshape(take, count)
            if not np.all(np.isfinite(block)):
                raise MeasurementError(f"{path}: non-finite values near point {read_points}")
            time = block[:, 0]
            if time[0] < last_time or np.any(np.diff(time) < 0):
                raise MeasurementError(f"{path}: time falls near point {read_points}")
            last_time = time[-1]
            block = np.hstack([block, np.zeros((take, 1))])
            for kind, (first, second) in pairs.items():
                difference = np.abs(block[:, first] - block[:, second])
                index = np.argmax(difference, axis=0)
                value = difference[index, np.arange(len(devices))]
                better = value > largest[kind]
                largest[kind][better] = value[better]
                when[kind][better] = time[index[better]]
            for node in traces:
                traces[node].append(block[:, column[node]])
            read_points += take

    if last_time < stop - END_TOLERANCE:
        raise MeasurementError(f"the transient stopped at {last_time * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    worst = [Worst(device, {kind: float(largest[kind][k]) for kind in KINDS},
                   {kind: float(when[kind][k]) for kind in KINDS})
             for k, device in enumerate(devices)]
    return Reading(worst, {node: np.concatenate(parts) for node, parts in traces.items()}, points, float(last_time))


def picks(record, library=False):
    """Return the record's differences of the design (library False) or inside a kit library cell, by kind."""
    return [Pick(record.device, kind, record.values[kind], record.times[kind])
            for kind in KINDS if record.device.inside_library(kind) == library]


def worst_of(worst, rating_class, kind=None, library=False):
    """Return the Pick with the largest difference in one class, of one kind or of any.

    library False judges designed devices and the pins of kit library cells; True
    judges the differences that reach inside a kit library cell.
    """
    chosen = [pick for record in worst if record.device.rating_class == rating_class
              for pick in picks(record, library) if kind is None or pick.kind == kind]
    if not chosen:
        where = "inside kit library cells" if library else "of the design"
        raise MeasurementError(f"no {rating_class} {kind or 'difference'} {where}")
    return max(chosen, key=lambda pick: pick.value)


def over(worst, rating_class, limit, library=False):
    """Return each device's largest Pick over limit in one class, worst first."""
    found = []
    for record in worst:
        if record.device.rating_class != rating_class:
            continue
        chosen = picks(record, library)
        if chosen:
            largest = max(chosen, key=lambda pick: pick.value)
            if largest.value > limit:
                found.append(largest)
    return sorted(found, key=lambda pick: -pick.value)


def phase_at(time, phases):
    """Return the name of the phase, given as (name, start, stop), that holds time."""
    for name, start, stop in phases:
        if start <= time < stop:
            return name
    if phases and 0 <= time - phases[-1][2] <= END_TOLERANCE:
        return phases[-1][0]
    raise MeasurementError(f"{time * 1e9:.3f} ns lies in no phase")
