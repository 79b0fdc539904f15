"""CPU table of a sign-off run"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

RUN_LINE = re.compile(r"^spice: (\S+) took ([0-9.]+) CPU-s$")
TOTAL_LINE = re.compile(r"^cpu_s = ([0-9.]+)$")


class LogError(ValueError):
    """A bench log without its CPU figure, or with a garbled one."""


def run_group(name):
    """Return a deck's group name: its name without run numbers (ring_band12 and ring_band3 are ring_band)."""
    return re.sub(r"\d+", "", name).strip("_") or name


def read_log(path):
    """Return the bench's own CPU figure and the CPU of its ngspice runs by group."""
    total = None
    groups = defaultdict(float)
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith("spice: ") and " took " in line:
            match = RUN_LINE.match(line)
            if not match:
                raise LogError(f"{path}: garbled run line {line!r}")
            groups[run_group(match.group(1))] += float(match.group(2))
        elif line.startswith("cpu_s"):
            match = TOTAL_LINE.match(line)
            if not match or total is not None:
                raise LogError(f"{path}: garbled or repeated {line!r}")
            total = float(match.group(1))
    if total is None:
        raise LogError(f"{path}: no cpu_s line")
    return total, dict(groups)


def collect(spec):
    """Return {bench: {point: (total, groups)}} for every command bench log under spec."""
    benches = defaultdict(dict)
    for path in sorted(Path(spec).glob("*/*/command.log")):
        benches[path.parent.parent.name][path.parent.name] = read_log(path)
    if not benches:
        raise LogError(f"no command.log under {spec}")
    return benches


def table(benches, largest=3):
    """Return Markdown lines: each bench's CPU a point, its sum, and its largest run groups over all points."""
    lines = ["| Bench | CPU a point (s) | Sum (s) | Largest runs, summed over the points (s) |",
             "|---|---|---|---|"]
    for bench, points in sorted(benches.items(), key=lambda item: -sum(p[0] for p in item[1].values())):
        groups = defaultdict(float)
        for _, runs in points.values():
            for name, seconds in runs.items():
                groups[name] += seconds
        each = ", ".join(f"{point} {total:.0f}" for point, (total, _) in sorted(points.items()))
        top = ", ".join(f"{name} {seconds:.0f}" for name, seconds in
                        sorted(groups.items(), key=lambda item: -item[1])[:largest])
        lines.append(f"| `{bench}` | {each} | {sum(p[0] for p in points.values()):.0f} | {top} |")
    total = sum(p[0] for points in benches.values() for p in points.values())
    lines.append(f"| command benches | | {total:.0f} | |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the run's spec folder, such as build/signoff/pll/spec")
    args = parser.parse_args()
    try:
        print("\n".join(table(collect(args.spec))))
    except LogError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
