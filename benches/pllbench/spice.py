"""ngspice runs for the command benches."""

import os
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


def listed_variables(lines, path, error):
    """Return the lower-case vector names of a raw file's variable lines, each "index name type"."""
    names = []
    for line in lines:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise error(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    return names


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
    names = listed_variables(lines[start:start + count], path, error)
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


def run(deck, name, folder=None, ordered=False, raw=None):
    """Run a deck in ngspice in folder and return its log text; raise on any error.

    ngspice writes its notes to stderr unbuffered and echo lines to a buffered stdout, so
    ordered runs it with stdout line-buffered where a note must be placed between echoes.
    A raw file name streams the deck's own analyses to that file in batch mode.
    """
    folder = Path(folder) if folder else work_dir()
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    # Keep to one thread so that parallel corners do not share cores
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with log_path.open("w") as log:
        command = (["stdbuf", "-oL"] if ordered else []) + ["ngspice", "-b"]
        command += (["-r", str(raw)] if raw else []) + [deck_path.name]
        process = subprocess.Popen(command, cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    _usage.seconds = thread_cpu() + seconds
    print(f"spice: {name} took {seconds:.1f} CPU-s\n", end="", flush=True)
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
