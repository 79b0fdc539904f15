"""ngspice runs for the command benches."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """An ngspice run that failed, did not converge or wrote no data."""


# CPU seconds of the ngspice runs that each thread has made
_usage = threading.local()


def thread_cpu():
    """Return the CPU seconds of the ngspice runs made so far by the calling thread."""
    return getattr(_usage, "seconds", 0.0)


def corner_files():
    """Return the corner header and cell netlist that signoff hands a command."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{name} is not set to a readable file")
        paths.append(Path(value).resolve())
    return paths


def work_dir():
    """Return the run folder of this corner, creating it if needed."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pllbench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def deck_head(title, extra_includes=()):
    """Return the first lines of a deck: title, corner, cells and our own top levels."""
    header, netlist = corner_files()
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in extra_includes]
    return "\n".join(lines) + "\n"


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one scale column and named vectors."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no data written to {path}")
    with path.open() as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) != len(names) + 1:
        raise SimulationError(f"{path}: expected {len(names) + 1} columns, found {header}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path}: garbled data ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: too few or non-finite samples")
    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, index + 1]
    return result


def read_raw(path, error=SimulationError):
    """Return every vector of an ASCII raw file of one real-valued plot, by lower-case name.

    Any fault of the file raises error with the reason.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as reason:
        raise error(f"{path}: not an ASCII raw file ({reason})") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise error(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    numbers = " ".join(lines[values_at:]).split()
    if len(names) != count or points < 1 or len(numbers) != points * (count + 1):
        raise error(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError as reason:
        raise error(f"{path}: garbled value ({reason})") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table[:, 1:])):
        raise error(f"{path}: bad point index or non-finite values")
    return {name: table[:, k + 1] for k, name in enumerate(names)}


# Runs shared within one signoff run.  The model bench runs at every ratio of a corner, and the
# loop bench at that corner too, and each measures the same sixteen ring bands on the same
# deck; the ratio reaches those decks only through an unused parameter of the corner header.
# A deck whose text, with its includes read in, its comments dropped and that parameter taken
# out where nothing uses it, equals one already run in this signoff run gets that run's log and
# output files instead of a second ngspice run.  The shared folder lies in the run's own output
# tree, which signoff empties at the start of each run, so nothing is shared between runs.
SHARED_FOLDER = "shared_runs"
_RATIO_PARAM = re.compile(r"^\.param\s+ratio\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
_RATIO_USE = re.compile(r"\bratio\b", re.IGNORECASE)
_OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)|>>?\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
_FILE_NAME = re.compile(r"^[A-Za-z_][\w-]*\.[A-Za-z]\w*$")
# Outputs larger than this in all are not kept for sharing: the loop bench's settling run
# writes about 14 MB and is never repeated
SHARED_MAX_BYTES = 8_000_000


def _expanded(text, folder, within=()):
    """Return the deck text with every .include read in and comment lines dropped, or None if an include is missing."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                return None
            path = Path(fields[1].strip("\"'"))
            path = path if path.is_absolute() else folder / path
            if not path.is_file() or path in within:
                return None
            inner = _expanded(path.read_text(errors="replace"), path.parent, within + (path,))
            if inner is None:
                return None
            lines.append(inner)
        elif not line.lstrip().startswith("*"):
            lines.append(line)
    return "\n".join(lines)


def deck_key(deck, folder):
    """Return the key under which a deck's run is shared, or None if it cannot be shared."""
    text = _expanded(deck, Path(folder))
    if text is None:
        return None
    unused = _RATIO_PARAM.sub("", text)
    if not _RATIO_USE.search(unused):
        text = unused
    return hashlib.sha256(text.encode()).hexdigest()


def deck_outputs(deck):
    """Return the names of the files a deck writes into its folder, or None if one is not a plain file name there."""
    names = {first or second for first, second in _OUTPUT.findall(deck)}
    if not all(_FILE_NAME.match(name) for name in names):
        return None
    return sorted(names)


def _shared_root(folder):
    """Return the shared folder of this signoff run, or None outside one."""
    if "SIGNOFF_DIR" not in os.environ:
        return None
    spec = Path(os.environ["SIGNOFF_DIR"]).resolve().parent.parent
    if spec.name != "spec" or not Path(folder).resolve().is_relative_to(spec):
        return None
    return spec / SHARED_FOLDER


def run(deck, name, folder=None, max_steps=None):
    """Run a deck in batch mode and return its log text; raise on any error.

    Within a signoff run, a deck equal to one already run there is not run again (see
    SHARED_FOLDER above).
    """
    folder = Path(folder) if folder else work_dir()
    root = _shared_root(folder)
    key = deck_key(deck, folder) if root else None
    outputs = deck_outputs(deck) if key else None
    if outputs is None:
        return _run(deck, name, folder)

    entry = root / key
    root.mkdir(parents=True, exist_ok=True)
    with open(root / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "done").is_file():
            (folder / f"{name}.sp").write_text(deck)
            for output in outputs:
                shutil.copyfile(entry / output, folder / output)
            shutil.copyfile(entry / "run.log", folder / f"{name}.log")
            return (folder / f"{name}.log").read_text(errors="replace")
        text = _run(deck, name, folder)
        written = [folder / output for output in outputs]
        if all(path.is_file() for path in written) and sum(path.stat().st_size for path in written) <= SHARED_MAX_BYTES:
            staging = root / f"{key}.{os.getpid()}.{threading.get_ident()}"
            staging.mkdir()
            for output in outputs:
                shutil.copyfile(folder / output, staging / output)
            shutil.copyfile(folder / f"{name}.log", staging / "run.log")
            (staging / "done").touch()
            staging.rename(entry)
        return text


def _run(deck, name, folder):
    """Run a deck in ngspice in folder and return its log text; raise on any error."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    # Keep to one thread so that parallel corners do not share cores
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    _usage.seconds = thread_cpu() + usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal"))
           or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()
           or "no such vector" in line.lower()]
    if process.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {process.returncode}"
        raise SimulationError(f"ngspice run {name} failed: {reason} (see {log_path})")
    return text
