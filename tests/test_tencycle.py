# Ten-cycle check against errors made by the loop model

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from loopmodel import plan_loop
from pllbench import tencycle
from pllbench.measure import MeasurementError

PERIOD = 10e-9
FIRST = 100e-12
INPUT = 130e-15
LAG = 15e-9
MODEL = plan_loop()
ROWS = {row["name"]: row for row in
        tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "pll.toml").read_text())["spec"]}


def meets(row, value):
    """Return whether a figure meets the limits of a row of the sign-off configuration."""
    limits = ROWS[row]
    return limits.get("min", -math.inf) <= value <= limits.get("max", math.inf)


def gain_passes(result):
    return meets("loop_check", result["gain"])


def hold_passes(result):
    return meets("loop_check_integral", result["ratio"])


def run(loop, drift=0.0, first=FIRST, lag=0.0):
    return loop.cycle_errors(first, drift, 10, PERIOD, INPUT, lag)


def judged(loop, drift=0.0, told=None, first=FIRST, lag=0.0):
    errors = run(loop, drift, first, lag)
    result = tencycle.judge(MODEL, errors, drift if told is None else told, PERIOD, INPUT)
    print(f"gain {result['gain']:.3f}, lag {result['lag'] * 1e9:.1f} ns, offset {result['offset'] * 1e6:.1f} ppm, "
          f"e9/e0 {result['ratio']:.3f} against {result['model_ratio']:.3f}")
    return result


def scaled(**factors):
    return dataclasses.replace(MODEL, **{name: getattr(MODEL, name) * value for name, value in factors.items()})


def test_first_cycle_by_hand():
    errors = plan_loop().cycle_errors(FIRST, 0.0, 3, PERIOD)
    tau = 2.7e3 * 3.6e-12
    step = 96e-6 * FIRST / 3.6e-12
    integral = 1.7e9 * 12e-6 * FIRST / 28.8e-12 * PERIOD / 3.2e9
    proportional = 1.7e9 * step * tau * (1 - math.exp(-PERIOD / tau)) / 3.2e9
    assert errors[1] == pytest.approx(FIRST - integral - proportional, rel=1e-9)
    assert errors[1] == pytest.approx(90.93e-12, abs=0.01e-12)


def test_lag_against_small_steps():
    loop = plan_loop()
    tau = loop.r * loop.c2
    steps = 4000
    dt = PERIOD / steps
    errors = [FIRST]
    vint = vprop = seen_int = seen_prop = 0.0
    for _ in range(3):
        vint += loop.i_int * errors[-1] / loop.c1
        vprop += loop.i_prop * errors[-1] / loop.c2
        area = 0.0
        for _ in range(steps):
            seen_int += (vint - seen_int) * (1 - math.exp(-dt / LAG))
            seen_prop += (vprop - seen_prop) * (1 - math.exp(-dt / LAG))
            area += (loop.k_int * seen_int + loop.k_prop * seen_prop) * dt
            vprop *= math.exp(-dt / tau)
        errors.append(errors[-1] - area * PERIOD / loop.n)
    expected = loop.cycle_errors(FIRST, 0.0, 4, PERIOD, lag=LAG)
    assert np.allclose(errors, expected, atol=0.02e-12)

    # A lag delays the first correction
    assert expected[1] > loop.cycle_errors(FIRST, 0.0, 4, PERIOD)[1] + 2e-12


def test_decay_and_drift_have_their_signs():
    errors = run(MODEL)
    assert errors[-1] / errors[0] == pytest.approx(0.207, abs=0.01)
    assert np.all(np.diff(errors) < 0)
    assert np.allclose(run(MODEL, first=-FIRST), -errors)

    # A slow free-running fb makes the errors grow against the loop
    assert run(MODEL, drift=1e-3)[-1] > errors[-1] + 40e-12


@pytest.mark.parametrize("lag", [0.0, LAG], ids=["no lag", "ring lag"])
def test_nominal_loop_passes(lag):
    result = judged(MODEL, lag=lag)
    assert gain_passes(result)
    assert result["gain"] == pytest.approx(1.0, abs=0.01)
    assert result["lag"] == pytest.approx(lag, abs=0.5e-9)


def test_late_and_early_fb_pass_alike():
    late = judged(MODEL)
    early = judged(MODEL, first=-FIRST)
    assert gain_passes(early) and early["gain"] == pytest.approx(late["gain"], abs=1e-3)


@pytest.mark.parametrize("lag", [0.0, LAG], ids=["no lag", "ring lag"])
@pytest.mark.parametrize("factors", [dict(i_int=0.85, i_prop=0.85), dict(k_int=0.85, k_prop=0.85)],
                         ids=["weaker pumps", "weaker ring"])
def test_loop_15_percent_weaker_passes(factors, lag):
    result = judged(scaled(**factors), lag=lag)
    assert gain_passes(result)
    assert result["gain"] == pytest.approx(0.85, abs=0.01)


@pytest.mark.parametrize("drift", [1e-3, -1e-3], ids=["slow", "fast"])
def test_free_run_drift_of_a_tenth_percent_passes(drift):
    result = judged(MODEL, drift=drift)
    assert gain_passes(result)
    assert result["ratio"] != pytest.approx(0.207, abs=0.05)


@pytest.mark.parametrize("error", [2e-5, -2e-5], ids=["over", "under"])
def test_free_run_misread_by_the_bleed_passes(error):
    # While the pumps are off the bleed pulls vint down, so the free run's mean frequency can
    # miss the ring's at the enable by about 2e-5
    result = judged(MODEL, drift=1e-3, told=1e-3 + error)
    assert gain_passes(result)
    assert result["offset"] == pytest.approx(-error, rel=0.05)


@pytest.mark.parametrize("lag", [0.0, LAG], ids=["no lag", "ring lag"])
def test_open_proportional_path_fails(lag):
    result = judged(scaled(k_prop=1e-9), lag=lag)
    assert not gain_passes(result)
    assert result["gain"] < 0.2


@pytest.mark.xfail(strict=True, reason="listed miss of the fit: in ten cycles the integral path moves the errors "
                   "by about 7% of the first, and a fitted ring lag or frequency offset takes that up, so a ring "
                   "that never sees vint still fits with 0.9 to 1.2 of the model's gain; the hold after the ten "
                   "cycles catches it instead")
@pytest.mark.parametrize("lag", [0.0, LAG], ids=["no lag", "ring lag"])
def test_open_integral_path_at_the_ring_fails(lag):
    # The filter's vint still moves; only the ring does not see it
    result = judged(scaled(k_int=1e-9), lag=lag)
    assert not gain_passes(result)


@pytest.mark.parametrize("lag", [0.0, LAG], ids=["no lag", "ring lag"])
@pytest.mark.parametrize("factors", [dict(i_int=0.5, i_prop=0.5), dict(k_int=0.5, k_prop=0.5)],
                         ids=["half pumps", "half ring"])
def test_half_the_loop_gain_fails(factors, lag):
    result = judged(scaled(**factors), lag=lag)
    assert not gain_passes(result)
    assert result["gain"] == pytest.approx(0.5, abs=0.01)


def test_twice_the_loop_gain_fails():
    result = judged(scaled(i_int=2.0, i_prop=2.0))
    assert not gain_passes(result)
    assert result["gain"] == pytest.approx(2.0, abs=0.02)


def test_garbled_input_fails():
    errors = run(MODEL)
    bad = errors.copy()
    bad[4] = math.nan
    for case in (bad, errors[:5], np.zeros(10), errors.reshape(2, 5)):
        with pytest.raises(MeasurementError):
            tencycle.judge(MODEL, case, 0.0, PERIOD, INPUT)
    with pytest.raises(MeasurementError):
        tencycle.judge(MODEL, errors, math.nan, PERIOD, INPUT)



# Hold with the pumps off after the ten cycles, on rings driven by the model's charges

RING = 3.2e9
VINT = 0.45
VREF = 0.4
BLEED = 1.3e-3 / 1e-6
STEP = 20e-12
ENABLE = 5e-9
HOLD_AT = ENABLE + 10 * PERIOD
WAIT = 30e-9
HOLD_END = HOLD_AT + 60e-9
FREE_END = 45e-9
FREE_START = 12e-9


def controls(errors, time):
    """Return vint and vprop of the filter: the bleed, ten pump pulses, then the pumps off."""
    vint = VINT - BLEED * time
    vprop = np.full_like(time, VREF)
    tau = MODEL.r * (MODEL.c2 + INPUT)
    for index, error in enumerate(errors):
        after = time >= ENABLE + index * PERIOD
        vint[after] += MODEL.i_int * error / (MODEL.c1 + INPUT)
        vprop[after] += MODEL.i_prop * error / (MODEL.c2 + INPUT) * np.exp(-(time[after] - time[after][0]) / tau)
    return vint, vprop


def ring_edges(time, vint, vprop, ring_loop, lag):
    """Return the fb edges of a ring that follows vint and vprop through a lag."""
    seen_int = tencycle.lagged(time, vint - VINT, lag)
    seen_prop = tencycle.lagged(time, vprop - VREF, lag)
    frequency = RING + ring_loop.k_int * seen_int + ring_loop.k_prop * seen_prop
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    return np.interp(np.arange(MODEL.n / 2, cycles[-1], MODEL.n), cycles, time)


def records(ring_loop, lag=LAG, first=-FIRST, stop=HOLD_END):
    """Return the free-run and hold records of a ring; fb starts early, as in the loop bench."""
    errors = run(ring_loop, first=first, lag=lag)
    time = np.arange(0.0, stop + STEP / 2, STEP)
    vint, vprop = controls(errors, time)
    hold = dict(time=time, vint=vint, vprop=vprop, vref=np.full_like(time, VREF),
                edges=ring_edges(time, vint, vprop, ring_loop, lag), start=HOLD_AT + WAIT)

    # Free run from the preset with the pumps off
    time = np.arange(0.0, FREE_END + STEP / 2, STEP)
    vint, vprop = VINT - BLEED * time, np.full_like(time, VREF)
    free = dict(time=time, vint=vint, vprop=vprop, vref=vprop.copy(),
                edges=ring_edges(time, vint, vprop, ring_loop, lag), start=FREE_START)
    return free, hold, errors


def held(ring_loop, lag=LAG, told=None, first=-FIRST):
    free, hold, _ = records(ring_loop, lag, first)
    result = tencycle.judge_hold(free, hold, MODEL.k_int, MODEL.k_prop, MODEL.n, lag if told is None else told)
    print(f"hold: {result['measured'] * 1e6:.1f} ppm measured, {result['proportional'] * 1e6:.1f} ppm from vprop, "
          f"{result['predicted'] * 1e6:.1f} ppm predicted, ratio {result['ratio']:.3f}")
    return result


def midpoint(record):
    edges = record["edges"][record["edges"] >= record["start"]]
    return 0.5 * (edges[0] + edges[-1])


@pytest.mark.parametrize("lag", [0.0, LAG], ids=["no lag", "ring lag"])
def test_hold_of_the_whole_loop_passes(lag):
    result = held(MODEL, lag)
    assert hold_passes(result)
    assert result["ratio"] == pytest.approx(1.0, abs=0.01)

    # By hand: the ten pulses' charge on C1 and the bleed between the two judged windows
    free, hold, errors = records(MODEL, lag)
    moved = MODEL.i_int * np.sum(errors) / (MODEL.c1 + INPUT) - BLEED * (midpoint(hold) - midpoint(free))
    assert result["predicted"] == pytest.approx(MODEL.k_int * moved / RING, rel=0.03)
    assert result["measured"] == pytest.approx(result["predicted"] + result["proportional"], rel=0.01)


def test_early_fb_moves_vint_with_the_bleed():
    early, late = held(MODEL), held(MODEL, first=FIRST)
    assert early["predicted"] < -1.5e-4
    assert hold_passes(late) and abs(late["predicted"]) < 0.3 * abs(early["predicted"])

    # Without a ring lag the late start leaves too little of vint's move to judge by
    with pytest.raises(MeasurementError, match="too little"):
        held(MODEL, 0.0, first=FIRST)


@pytest.mark.parametrize("told", [8e-9, 25e-9], ids=["short lag", "long lag"])
def test_hold_with_a_misfitted_lag_passes(told):
    result = held(MODEL, told=told)
    assert hold_passes(result)
    assert result["ratio"] == pytest.approx(1.0, abs=0.4)


@pytest.mark.parametrize("told", [0.0, 8e-9, LAG, 25e-9], ids=["no lag", "short lag", "ring lag", "long lag"])
def test_open_integral_path_at_the_ring_fails_the_hold(told):
    # The ten-error fit passes this ring (listed miss above); the hold catches it at any fitted lag
    result = held(scaled(k_int=1e-9), told=told)
    assert not hold_passes(result)
    assert result["ratio"] < 0.35


@pytest.mark.parametrize("factor", [2.0, 0.4], ids=["twice", "weak"])
def test_hold_with_the_wrong_ring_gain_fails(factor):
    result = held(scaled(k_int=factor))
    assert not hold_passes(result)
    assert result["ratio"] == pytest.approx(factor, abs=0.02)


def test_hold_with_the_gain_of_the_wrong_sign_fails():
    free, hold, _ = records(MODEL)
    result = tencycle.judge_hold(free, hold, -MODEL.k_int, MODEL.k_prop, MODEL.n, LAG)
    assert not hold_passes(result)
    assert result["ratio"] == pytest.approx(-1.0, abs=0.02)


def test_garbled_or_short_hold_fails():
    free, hold, _ = records(MODEL)
    short = records(MODEL, stop=HOLD_AT + WAIT + 15e-9)[1]
    cases = dict(short=short,
                 nan=dict(hold, vint=np.where(hold["time"] > HOLD_AT, math.nan, hold["vint"])),
                 cut=dict(hold, vprop=hold["vprop"][:-5]),
                 reversed=dict(hold, edges=hold["edges"][::-1]),
                 no_edges=dict(hold, edges=np.array([])),
                 no_vref={key: value for key, value in hold.items() if key != "vref"},
                 text=dict(hold, start="late"))
    for name, case in cases.items():
        print(f"garbled hold record: {name}")
        with pytest.raises(MeasurementError):
            tencycle.judge_hold(free, case, MODEL.k_int, MODEL.k_prop, MODEL.n, LAG)
    with pytest.raises(MeasurementError):
        tencycle.judge_hold(hold, free, MODEL.k_int, MODEL.k_prop, MODEL.n, math.nan)
    with pytest.raises(MeasurementError):
        tencycle.judge_hold(dict(free, time=free["time"][::-1]), hold, MODEL.k_int, MODEL.k_prop, MODEL.n, LAG)

    # A run whose vint did not move from the free run's cannot judge the integral path
    still = dict(hold, vint=VINT - BLEED * (hold["time"] - midpoint(hold) + midpoint(free)))
    with pytest.raises(MeasurementError, match="too little"):
        tencycle.judge_hold(free, still, MODEL.k_int, MODEL.k_prop, MODEL.n, LAG)
