"""Ring tuning curves of every band over the vint window."""

import json
import resource

from pllbench import cli, corner, measure, ring, spice

VINT = (0.25, 0.4, 0.55)
BANDS = range(16)


def main():
    vdd, vcc = corner.supplies()
    print(f"ring: corner {corner.name()}, {len(BANDS)} bands x {len(VINT)} vint points", flush=True)
    points = [(band, vint, 0.0) for band in BANDS for vint in VINT]
    values, vref = ring.frequencies(vdd, vcc, points, "ring")

    # Tabulate the curves in GHz
    curves = {band: values[band * len(VINT):(band + 1) * len(VINT)] for band in BANDS}
    for band in BANDS:
        row = " ".join(f"{f / 1e9:7.4f}" for f in curves[band])
        print(f"ring: band {band:2d}: {row}", flush=True)
    bottoms = [min(curves[band]) for band in BANDS]
    tops = [max(curves[band]) for band in BANDS]
    rising = all(curve[k + 1] > curve[k] for curve in curves.values() for k in range(len(VINT) - 1))

    # Check that every code is slower than the one before, as the band search assumes
    steps = measure.band_steps_pct([curves[band][VINT.index(0.4)] for band in BANDS])
    (spice.work_dir() / "tuning.json").write_text(json.dumps({"vint": VINT, "vref": vref, "curves": curves}))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vref_v = {vref:.4f}")
    print(f"monotonic = {int(rising)}")
    print(f"band_order = {int(min(steps) > 0)}")
    print(f"band_step_min_pct = {min(steps):.3f}")
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"f_low_ghz = {min(bottoms) / 1e9:.4f}")
    print(f"f_high_ghz = {max(tops) / 1e9:.4f}")
    print(f"overlap_pct = {measure.band_overlap_pct(bottoms, tops):.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    cli.guarded(main, "ring")
