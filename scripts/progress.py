"""Progress of a long sign-off command"""

import argparse
import os
import subprocess
import sys
import threading
import time
from pathlib import Path


def ngspice_runs(proc=Path("/proc")):
    """Return (folder, deck, CPU seconds) of every ngspice process on the machine."""
    ticks = os.sysconf("SC_CLK_TCK")
    runs = []
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")
            if not command or Path(command[0].decode()).name != "ngspice":
                continue
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            seconds = (int(fields[11]) + int(fields[12])) / ticks
            folder = Path(os.readlink(entry / "cwd"))
        except (OSError, IndexError, ValueError):
            continue
        deck = next((Path(part.decode()).name for part in command[1:] if part.endswith(b".sp")), "?")
        runs.append((folder, deck, seconds))
    return runs


def last_line(path):
    """Return the last non-empty line of a text file, or an empty string."""
    try:
        lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return ""
    return lines[-1].strip() if lines else ""


def status(runs, root, elapsed):
    """Return the status lines: each running deck under root and its bench's last log line."""
    root = Path(root).resolve()
    mine = sorted((folder, deck, seconds) for folder, deck, seconds in runs
                  if folder == root or root in folder.parents)
    lines = [f"progress: {elapsed / 60:.1f} min, {len(mine)} ngspice runs going"]
    for folder, deck, seconds in mine:
        where = folder.relative_to(root)
        lines.append(f"progress:   {where}/{deck} {seconds:.0f} CPU-s")
        note = last_line(folder / "command.log")
        if note:
            lines.append(f"progress:     {note[:150]}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--every", type=float, default=120, help="seconds between status reports")
    parser.add_argument("--root", default="build", help="folder whose ngspice runs are reported")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")

    started = time.monotonic()
    process = subprocess.Popen(command)
    done = threading.Event()

    # Report every few minutes until the command ends
    def report():
        while not done.wait(args.every):
            text = "\n".join(status(ngspice_runs(), args.root, time.monotonic() - started))
            print(text, flush=True)

    threading.Thread(target=report, daemon=True).start()
    code = process.wait()
    done.set()
    print(f"progress: {' '.join(command)} ended after {(time.monotonic() - started) / 60:.1f} min "
          f"with exit code {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
