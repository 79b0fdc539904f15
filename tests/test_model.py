# Linear loop model against the plan's hand figures

import math

import numpy as np
import pytest

from loopmodel import Loop, plan_loop


def test_plan_figures():
    loop = plan_loop()
    assert loop.zero_hz() == pytest.approx(1 / (2 * math.pi * 2.7e3 * (3.6e-12 + 8 * 28.8e-12)), rel=1e-6)
    assert loop.pole_hz() == pytest.approx(16.37e6, rel=1e-3)
    crossover, margin = loop.crossover_and_margin()
    assert crossover == pytest.approx(2.2e6, rel=0.03)
    assert margin == pytest.approx(76, abs=1.0)
    bandwidth, peaking = loop.bandwidth_and_peaking()
    assert bandwidth == pytest.approx(2.8e6, rel=0.03)
    assert peaking == pytest.approx(0.7, abs=0.05)


def test_twice_the_current_widens_the_loop():
    base = plan_loop()
    double = Loop(24e-6, 192e-6, 1.7e9, 1.7e9, 2.7e3, 28.8e-12, 3.6e-12, 32)
    assert double.bandwidth_and_peaking()[0] > 1.6 * base.bandwidth_and_peaking()[0]


def test_phase_step_starts_at_the_step_and_returns():
    loop = plan_loop()
    times = np.linspace(0, 3e-6, 3001)
    error = loop.phase_step(1e-9, times)
    assert error[0] == pytest.approx(1e-9)
    assert abs(error[-1]) < 10e-12
    assert error.min() < 0
    assert np.allclose(loop.phase_step(-1e-9, times), -error)


def test_invalid_parameters_fail():
    with pytest.raises(ValueError):
        Loop(0.0, 96e-6, 1.7e9, 1.7e9, 2.7e3, 28.8e-12, 3.6e-12, 32)
    with pytest.raises(ValueError):
        Loop(12e-6, 96e-6, float("nan"), 1.7e9, 2.7e3, 28.8e-12, 3.6e-12, 32)


def test_frequency_offset_is_pulled_in():
    loop = plan_loop()
    times = np.linspace(0, 3e-6, 3001)
    # fb 0.1 % slow: the error would grow by 1 ps per ns without the loop
    error = loop.phase_response(0.0, 1e-3, times)
    assert error[1] > 0
    assert abs(error[-1]) < 5e-12
    assert np.max(error) > 20e-12


def test_loop_below_the_old_grid_scales_exactly():
    # Capacitors 10,000 times larger and ring gains 10,000 times smaller scale
    # every frequency down by 10,000, which puts the -3 dB point near 280 Hz
    base = plan_loop()
    slow = Loop(12e-6, 96e-6, 1.7e5, 1.7e5, 2.7e3, 28.8e-8, 3.6e-8, 32)
    bandwidth, peaking = base.bandwidth_and_peaking()
    slow_bandwidth, slow_peaking = slow.bandwidth_and_peaking()
    print(f"plan loop {bandwidth:.4g} Hz, {peaking:.3f} dB; scaled {slow_bandwidth:.4g} Hz, {slow_peaking:.3f} dB")
    assert slow_bandwidth == pytest.approx(bandwidth / 1e4, rel=2e-3)
    assert slow_peaking == pytest.approx(peaking, abs=0.01)
    crossover, margin = slow.crossover_and_margin()
    assert crossover == pytest.approx(base.crossover_and_margin()[0] / 1e4, rel=5e-3)


def test_type_two_design_example():
    # Lecture 41, Type II second-order charge-pump PLL design example: N = 100,
    # K_vco = 500 kHz/V, I_cp = 10 uA, C = 21.48 nF, R = 43.15 kohm for a 500 Hz
    # bandwidth at a damping of 0.707.  A single-path filter is the dual path with
    # equal pumps and a C2 far too small to matter.
    loop = Loop(i_int=10e-6, i_prop=10e-6, k_int=500e3, k_prop=500e3,
                r=43.15e3, c1=21.48e-9, c2=21.48e-13, n=100)
    assert loop.zero_hz() == pytest.approx(171.8, rel=2e-3)
    bandwidth, peaking = loop.bandwidth_and_peaking()

    # Peak of (1 + 4 z^2 x^2) / ((1 - x^2)^2 + 4 z^2 x^2), the standard second-order form
    zeta = 0.707
    x2 = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    expected = 10 * math.log10((1 + 4 * zeta ** 2 * x2) / ((1 - x2) ** 2 + 4 * zeta ** 2 * x2))
    print(f"design example {bandwidth:.1f} Hz, {peaking:.3f} dB against 500 Hz, {expected:.3f} dB")
    assert bandwidth == pytest.approx(500.0, rel=5e-3)
    assert peaking == pytest.approx(expected, abs=0.02)


def test_grid_reaches_below_a_slow_loop():
    # A grid from 1 kHz would start below -3 dB on this loop
    slow = Loop(12e-6, 96e-6, 1.7e5, 1.7e5, 2.7e3, 28.8e-8, 3.6e-8, 32)
    assert slow.response([1e3])[0] < -3.0
    assert slow.frequency_grid()[0] < slow.bandwidth_and_peaking()[0] / 100
