# Preset trim of the loop bench on a mocked free-running loop

import numpy as np
import pytest

import loop
from pllbench import measure


def mocked(monkeypatch, frequency):
    def free_run(vdd, vcc, operating, name):
        period = loop.RATIO / frequency(operating["preset"])
        print(f"mock free run {name}: vint {operating['preset']:.5f} V, fb period {period * 1e9:.4f} ns")
        return 5e-9 + period * np.arange(4), dict(preset=operating["preset"])
    monkeypatch.setattr(loop, "free_run", free_run)


def test_trim_reaches_the_goal_with_a_gain_above_the_ring_bench(monkeypatch):
    # The loop's gain is 1.2 times the ring bench's and bends, as met at fast
    mocked(monkeypatch, lambda v: 3.2e9 + 2.2e9 * (v - 0.4155) + 3e9 * (v - 0.4155) ** 2)
    operating = dict(preset=0.4219, k_int=1.8e9)
    _, drift, free = loop.trim_preset(1.26, 1.575, operating)
    assert abs(drift) < loop.DRIFT_GOAL and operating["preset"] == pytest.approx(0.4155, abs=5e-5)
    assert free["preset"] == operating["preset"]


def test_trim_fails_when_the_frequency_does_not_follow(monkeypatch):
    mocked(monkeypatch, lambda v: 3.1e9)
    with pytest.raises(measure.MeasurementError, match="off the reference"):
        loop.trim_preset(1.2, 1.5, dict(preset=0.41, k_int=1.6e9))
