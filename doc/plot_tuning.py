"""Plot the ring's tuning curves from the ring bench."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py TUNING_JSON OUTPUT_PNG")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"plot_tuning: {source} is missing; run the ring bench first")
    record = json.loads(source.read_text())

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for band, curve in sorted(record["curves"].items(), key=lambda item: int(item[0])):
        axis.plot(record["vint"], [f / 1e9 for f in curve], marker=".", linewidth=1)
        axis.annotate(band, (record["vint"][-1], curve[-1] / 1e9), fontsize=6, xytext=(3, -2),
                      textcoords="offset points")
    axis.axhspan(2.4, 3.2, color="tab:green", alpha=0.1, label="2.4 to 3.2 GHz")
    axis.set_xlabel("vint (V), vprop = vref")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Ring tuning curves by band, typical corner (schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_tuning: wrote {target}")


if __name__ == "__main__":
    main()
