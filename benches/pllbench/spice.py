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


def run(deck, name, folder=None, max_steps=None):
    """Run a deck in batch mode and return its log text; raise on any error."""
    folder = Path(folder) if folder else work_dir()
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
