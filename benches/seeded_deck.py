"""DC decks of the bias and ring, seeded at their first point."""

import argparse
import resource

from pllbench import cli, corner, dcdeck

# First solve of each deck: vint, vprop (None for vref) and the preset0 and preset1 levels
FIRST = {
    "replica": (0.56, 0.56, (0, 0)),
    "gm_sweep": (0.4, None, (1, 0)),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(FIRST))
    name = parser.parse_args().bench
    vdd, vcc = corner.supplies()
    vint, vprop, presets = FIRST[name]

    def log(message):
        print(f"{name}: {message}\n", end="", flush=True)

    log(f"corner {corner.name()}")
    values = dcdeck.run(f"benches/{name}.sp", name, vdd, vcc, vint, vprop, presets, log)
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    cli.guarded(main, "seeded_deck")
