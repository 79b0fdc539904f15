"""Plot the locked output's phase noise by source from the noise bench."""

import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"ring": "ring core", "tail": "ring tails", "gm": "Gm cell", "replica": "replica and load gate",
          "bias": "bias generator, mirrors and tail flicker", "pump": "pumps", "resistor": "filter resistor",
          "edge_allowance": "detector and dividers, allowance"}


def dbc(values):
    return [10 * math.log10(value / 2) if value > 0 else float("nan") for value in values]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_noise.py NOISE_JSON OUTPUT_PNG")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"plot_noise: {source} is missing; run the noise bench first")
    record = json.loads(source.read_text())
    frequencies = [f / 1e6 for f in record["frequencies"]]
    shaped = record["shaped"]
    missing = [name for name in LABELS if name not in shaped]
    if missing:
        sys.exit(f"plot_noise: {source} lacks the sources {missing}")

    # Draw each source after the loop, then their sum
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label in LABELS.items():
        axis.semilogx(frequencies, dbc(shaped[name]), linewidth=1,
                      label=f"{label}, {record['jitter_ps'][name]:.2f} ps")
    total = [sum(values) for values in zip(*shaped.values())]
    axis.semilogx(frequencies, dbc(total), color="black", linewidth=2, label="sum")
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_ylim(bottom=-160)
    axis.set_title(f"Locked phase noise estimate by source, {record['corner']}, N = {record['ratio']:.0f}, "
                   f"band {record['band']}, trim {record['trim']},\n"
                   f"loop gain {record['loop_gain']:g} of the model's (schematic)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_noise: wrote {target}")


if __name__ == "__main__":
    main()
