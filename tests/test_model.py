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
