"""Settling of the behavioural loop after a reference phase step."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

from loopmodel import plan_loop  # noqa: E402
from pllbench import measure  # noqa: E402

STEP = 1e-9


def main():
    here = Path(__file__).resolve().parent
    folder = Path("build/behavioural")
    folder.mkdir(parents=True, exist_ok=True)

    # Run the plain deck
    print("behavioural: running ngspice on benches/behavioural/loop.sp", flush=True)
    (folder / "loop.sp").write_text((here / "loop.sp").read_text())
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    data_path = folder / "behavioural_loop.dat"
    if result.returncode != 0 or not data_path.is_file():
        print(result.stdout[-2000:], result.stderr[-2000:])
        sys.exit("behavioural: ngspice failed")

    # Pair reference and feedback edges
    data = np.loadtxt(data_path, skiprows=1)
    time, ref, fb = data[:, 0], data[:, 1], data[:, 2]
    ref_edges = measure.crossings(time, ref, 0.5, "rise")
    fb_edges = measure.crossings(time, fb, 0.5, "rise")
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges, stop=time[-1] - 5e-9)

    # Compare with the linear model
    model = plan_loop().phase_step(STEP, ref_times - ref_times[0])
    gap = measure.step_error_pct(ref_times - ref_times[0], errors, ref_times - ref_times[0], model, STEP)
    outside = np.nonzero(np.abs(errors) > 50e-12)[0]
    settled = ref_times[outside[-1] + 1] - ref_times[0] if outside.size and outside[-1] + 1 < ref_times.size else 0.0
    for end in (0.6e-6, 1.0e-6, 1.2e-6, 1.6e-6):
        window = (ref_times - ref_times[0] >= end - 0.2e-6) & (ref_times - ref_times[0] <= end)
        if np.any(window):
            print(f"behavioural: largest |error| from {(end - 0.2e-6) * 1e6:.1f} to {end * 1e6:.1f} us = "
                  f"{np.max(np.abs(errors[window])) * 1e12:.1f} ps")
    print(f"behavioural: first error = {errors[0] * 1e12:.1f} ps, peak undershoot = {errors.min() * 1e12:.1f} ps")
    print(f"behavioural: settled within 50 ps after {settled * 1e6:.2f} us")
    print(f"behavioural: largest gap to the linear model = {gap:.1f} % of the step")


if __name__ == "__main__":
    main()
