# Ten-cycle check against errors made by the loop model

import dataclasses
import math

import numpy as np
import pytest

from loopmodel import plan_loop
from pllbench import tencycle
from pllbench.measure import MeasurementError

PERIOD = 10e-9
FIRST = 100e-12
INPUT = 130e-15
MODEL = plan_loop()


def run(loop, drift=0.0, first=FIRST):
    return loop.cycle_errors(first, drift, 10, PERIOD, INPUT)


def judged(loop, drift=0.0, told=None, first=FIRST):
    errors, vint, vprop = run(loop, drift, first)
    result = tencycle.judge(MODEL, errors, drift if told is None else told, vint, vprop, PERIOD, INPUT)
    print(f"gain {result['gain']:.3f}, integral {result['int_gain']:.2f}, proportional {result['prop_gain']:.2f}, "
          f"e9/e0 {result['ratio']:.3f} against {result['model_ratio']:.3f}")
    return result


def scaled(**factors):
    return dataclasses.replace(MODEL, **{name: getattr(MODEL, name) * value for name, value in factors.items()})


def test_first_cycle_by_hand():
    errors, vint, vprop = plan_loop().cycle_errors(FIRST, 0.0, 3, PERIOD)
    tau = 2.7e3 * 3.6e-12
    step = 96e-6 * FIRST / 3.6e-12
    integral = 1.7e9 * 12e-6 * FIRST / 28.8e-12 * PERIOD / 3.2e9
    proportional = 1.7e9 * step * tau * (1 - math.exp(-PERIOD / tau)) / 3.2e9
    assert errors[1] == pytest.approx(FIRST - integral - proportional, rel=1e-9)
    assert errors[1] == pytest.approx(90.93e-12, abs=0.01e-12)
    assert vint[0] == pytest.approx(12e-6 * FIRST / 28.8e-12 * PERIOD)
    assert vprop[0] == pytest.approx(step * tau * (1 - math.exp(-PERIOD / tau)))


def test_decay_and_drift_have_their_signs():
    errors, _, _ = run(MODEL)
    assert errors[-1] / errors[0] == pytest.approx(0.207, abs=0.01)
    assert np.all(np.diff(errors) < 0)
    assert np.allclose(run(MODEL, first=-FIRST)[0], -errors)

    # A slow free-running fb makes the errors grow against the loop
    slow, _, _ = run(MODEL, drift=1e-3)
    assert slow[-1] > errors[-1] + 40e-12


def test_nominal_loop_passes():
    result = judged(MODEL)
    assert result["ok"]
    assert result["gain"] == pytest.approx(1.0, abs=1e-3)
    assert result["int_gain"] == pytest.approx(1.0, abs=1e-3)
    assert result["prop_gain"] == pytest.approx(1.0, abs=1e-3)


def test_late_and_early_fb_pass_alike():
    late = judged(MODEL)
    early = judged(MODEL, first=-FIRST)
    assert early["ok"] and early["gain"] == pytest.approx(late["gain"], abs=1e-3)


@pytest.mark.parametrize("factors", [dict(i_int=0.85, i_prop=0.85), dict(k_int=0.85, k_prop=0.85)],
                         ids=["weaker pumps", "weaker ring"])
def test_loop_15_percent_weaker_passes(factors):
    result = judged(scaled(**factors))
    assert result["ok"], result["failures"]
    assert result["gain"] == pytest.approx(0.85, abs=0.01)


@pytest.mark.parametrize("drift", [1e-3, -1e-3], ids=["slow", "fast"])
def test_free_run_drift_of_a_tenth_percent_passes(drift):
    result = judged(MODEL, drift=drift)
    assert result["ok"], result["failures"]
    assert result["ratio"] != pytest.approx(0.207, abs=0.05)


@pytest.mark.parametrize("error", [2e-5, -2e-5], ids=["over", "under"])
def test_free_run_misread_by_the_bleed_passes(error):
    # While the pumps are off the bleed pulls vint down, so the free run's mean frequency can
    # miss the ring's at the enable by about 2e-5
    result = judged(MODEL, drift=1e-3, told=1e-3 + error)
    assert result["ok"], result["failures"]
    assert result["offset"] == pytest.approx(-error, rel=0.05)


def test_open_proportional_path_fails():
    result = judged(scaled(k_prop=1e-9))
    assert not result["ok"]
    assert result["prop_gain"] < 0.1
    assert result["gain"] < tencycle.GAIN_LIMITS[0]


def test_open_integral_path_at_the_ring_fails():
    # The filter's vint still moves; only the ring does not see it
    result = judged(scaled(k_int=1e-9))
    assert not result["ok"]
    assert abs(result["int_gain"]) < 0.1
    assert tencycle.GAIN_LIMITS[0] < result["gain"] < tencycle.GAIN_LIMITS[1]


@pytest.mark.parametrize("factors", [dict(i_int=0.5, i_prop=0.5), dict(k_int=0.5, k_prop=0.5)],
                         ids=["half pumps", "half ring"])
def test_half_the_loop_gain_fails(factors):
    result = judged(scaled(**factors))
    assert not result["ok"]
    assert result["gain"] == pytest.approx(0.5, abs=0.01)


def test_twice_the_loop_gain_fails():
    result = judged(scaled(i_int=2.0, i_prop=2.0))
    assert not result["ok"]
    assert result["gain"] == pytest.approx(2.0, abs=0.02)


def test_garbled_input_fails():
    errors, vint, vprop = run(MODEL)
    bad = errors.copy()
    bad[4] = math.nan
    cases = [(bad, vint, vprop), (errors[:5], vint[:4], vprop[:4]), (errors, vint[:-1], vprop),
             (np.zeros(10), vint, vprop), (errors, np.zeros(9), vprop)]
    for case in cases:
        with pytest.raises(MeasurementError):
            tencycle.judge(MODEL, case[0], 0.0, case[1], case[2], PERIOD, INPUT)
    with pytest.raises(MeasurementError):
        tencycle.judge(MODEL, errors, math.nan, vint, vprop, PERIOD, INPUT)


def test_ring_areas_of_known_waveforms():
    time = np.linspace(0.0, 40e-9, 4001)
    vint = 0.4 + np.where(time > 10e-9, 1e-3, 0.0)
    vref = np.full_like(time, 0.4)
    vprop = vref + 2e-3 * np.exp(-np.maximum(time - 10e-9, 0) / 10e-9) * (time > 10e-9)
    edges = np.array([10e-9, 20e-9, 30e-9])
    int_areas, prop_areas = tencycle.ring_areas(time, vint, vprop, vref, edges, 5e-9)
    assert np.allclose(int_areas, [1e-3 * 10e-9] * 2, rtol=1e-3)
    expected = 2e-3 * 10e-9 * np.array([1 - math.exp(-1), math.exp(-1) - math.exp(-2)])
    assert np.allclose(prop_areas, expected, rtol=1e-3)

    with pytest.raises(MeasurementError):
        tencycle.ring_areas(time, vint, vprop, vref, edges[::-1], 5e-9)
    with pytest.raises(MeasurementError):
        tencycle.ring_areas(time, vint, vprop, vref, edges, 15e-9)
