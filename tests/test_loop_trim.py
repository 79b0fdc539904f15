# Preset trim of the loop bench on a mocked free-running loop

import numpy as np
import pytest

import loop
from behavioural import fitted
from pllbench import measure


def bench_curve(v):
    return 3.2e9 + 2.3e9 * (v - 0.4086) - 0.27e9 * (v - 0.4086) ** 2


def operating(preset=0.4086, curve=bench_curve, k_int=2.3e9):
    return dict(preset=preset, k_int=k_int, curve=[curve(v) for v in fitted.CURVE_VINTS])


def mocked(monkeypatch, frequency, options=lambda count: 0):
    runs = []

    def free_run(vdd, vcc, operating, name):
        operating["options_index"] = options(len(runs))
        period = loop.RATIO / frequency(operating["preset"], operating["options_index"])
        runs.append(operating["preset"])
        print(f"mock free run {name}: vint {operating['preset']:.5f} V, options {operating['options_index']}, "
              f"fb period {period * 1e9:.4f} ns")
        return 5e-9 + period * np.arange(4), dict(preset=operating["preset"])

    monkeypatch.setattr(loop, "free_run", free_run)
    return runs


def test_trim_confirms_a_slow_loop_in_two_runs(monkeypatch):
    # The loop runs 0.25% under the ring bench, as a 10 ps step against 5 ps does
    runs = mocked(monkeypatch, lambda v, options: bench_curve(v) - 8e6)
    state = operating()
    _, drift, free = loop.trim_preset(1.2, 1.5, state)
    assert len(runs) == 2 and abs(drift) < 0.2 * loop.DRIFT_GOAL
    assert state["preset"] == pytest.approx(0.4086 + 8e6 / 2.3e9, abs=2e-5)
    assert free["preset"] == state["preset"]


def test_trim_confirms_a_fast_loop_in_two_runs(monkeypatch):
    runs = mocked(monkeypatch, lambda v, options: bench_curve(v) + 5e6)
    state = operating()
    loop.trim_preset(1.2, 1.5, state)
    assert len(runs) == 2 and runs[1] < runs[0]
    assert state["preset"] == pytest.approx(0.4086 - 5e6 / 2.3e9, abs=2e-5)


def test_trim_reaches_the_goal_with_a_gain_above_the_ring_bench(monkeypatch):
    # The loop's gain is 1.2 times the ring bench's and bends
    runs = mocked(monkeypatch, lambda v, options: 3.2e9 + 2.76e9 * (v - 0.4155) + 3e9 * (v - 0.4155) ** 2)
    state = operating(preset=0.4086)
    _, drift, _ = loop.trim_preset(1.26, 1.575, state)
    assert abs(drift) < loop.DRIFT_GOAL and len(runs) <= 3
    assert state["preset"] == pytest.approx(0.4155, abs=4e-5)


def test_trim_takes_no_slope_across_a_change_of_options(monkeypatch):
    # The second run needs other options, which move fb 0.17% fast.  A slope across the
    # two runs would read 1.7 times the curve's and miss the goal in the third run.
    runs = mocked(monkeypatch, lambda v, options: bench_curve(v) - 8e6 + 5.44e6 * options,
                  options=lambda count: min(count, 1))
    state = operating()
    _, drift, _ = loop.trim_preset(1.2, 1.5, state)
    assert len(runs) == 3 and abs(drift) < 0.2 * loop.DRIFT_GOAL


def test_trim_fails_when_the_frequency_does_not_follow(monkeypatch):
    runs = mocked(monkeypatch, lambda v, options: 3.1e9)
    with pytest.raises(measure.MeasurementError, match="off the reference"):
        loop.trim_preset(1.2, 1.5, operating(preset=0.41))
    assert len(runs) == loop.PRESET_TRIES


def test_trim_fails_on_a_falling_curve(monkeypatch):
    mocked(monkeypatch, lambda v, options: 3.1e9)
    with pytest.raises(measure.MeasurementError, match="falls"):
        loop.trim_preset(1.2, 1.5, operating(curve=lambda v: 3.2e9 - 2e9 * (v - 0.4086)))
