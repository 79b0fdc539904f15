"""Plot the lock transients of the loop bench against the linear model."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOOP_RESULT_JSON OUTPUT_PNG")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"plot_lock: {source} is missing; run the loop bench first")
    record = json.loads(source.read_text())
    for key in ("ref_times", "errors", "model_times", "model", "band"):
        if key not in record:
            sys.exit(f"plot_lock: {source} has no {key!r}; run the loop bench again")
    corner = record.get("corner", "typ")
    start = record["ref_times"][0]

    two_runs = "check_times" in record
    if two_runs:
        figure, (settle, check) = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=100,
                                               gridspec_kw={"width_ratios": [3, 1]})
        label = "transistor pfd, pumps, filter, bias"
    else:
        figure, settle = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        label = "whole transistor loop"

    # Settling run
    settle.plot([(t - start) * 1e6 for t in record["model_times"]], [e * 1e12 for e in record["model"]],
                color="tab:gray", label="linear model")
    settle.plot([(t - start) * 1e6 for t in record["ref_times"]], [e * 1e12 for e in record["errors"]],
                ".", markersize=2, color="tab:blue", label=label)
    settle.axhspan(-50, 50, color="tab:green", alpha=0.1, label="lock row, ±50 ps")
    settle.set_xlabel("time after the first judged edge (µs)")
    settle.set_ylabel("t(fb) − t(ref) (ps)")
    settle.grid(alpha=0.3)
    if two_runs:
        settle.set_title("Settling run, fitted behavioural ring and dividers", fontsize=9)

        # Ten cycles on the whole transistor loop
        first = record["check_times"][0]
        check.plot([(t - first) * 1e9 for t in record["check_times"]], [e * 1e12 for e in record["check_errors"]],
                   "o-", markersize=3, color="tab:red")
        check.axhline(0, color="black", linewidth=0.5)
        check.set_xlabel("time (ns)")
        check.set_title("Ten cycles, whole transistor loop", fontsize=9)
        check.grid(alpha=0.3)
    else:
        settle.set_title("Settling run, whole transistor loop", fontsize=9)
    settle.legend(fontsize=7)
    figure.suptitle(f"Lock transients, {corner} corner, N = 32, band {record['band']} (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_lock: wrote {target}")


if __name__ == "__main__":
    main()
