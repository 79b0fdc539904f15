"""Plot the lock transient of the transistor loop against the linear model."""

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
    start = record["ref_times"][0]

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.plot([(t - start) * 1e6 for t in record["model_times"]], [e * 1e12 for e in record["model"]],
              color="tab:gray", label="linear model")
    axis.plot([(t - start) * 1e6 for t in record["ref_times"]], [e * 1e12 for e in record["errors"]],
              ".", markersize=3, color="tab:blue", label="transistor loop")
    axis.axhspan(-50, 50, color="tab:green", alpha=0.1, label="lock row, ±50 ps")
    axis.set_xlabel("time after the loop closes (µs)")
    axis.set_ylabel("t(fb) − t(ref) (ps)")
    axis.set_title(f"Lock transient, typical corner, N = 32, band {record['band']} (schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_lock: wrote {target}")


if __name__ == "__main__":
    main()
