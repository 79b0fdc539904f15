# Cycle frequency step response against signals of known answer

import math

import numpy as np
import pytest

from pllbench import lag, measure

F0 = 3.2e9
STEP_AT = 4e-9
END = 14e-9


def ring_with_step(change, tau, step=1e-12):
    # Differential ring tap whose frequency settles exponentially after STEP_AT
    time = np.arange(0.0, END, step)
    after = np.clip(time - STEP_AT, 0.0, None)
    frequency = F0 + change * (1 - np.exp(-after / tau))
    phase = 2 * math.pi * np.cumsum(frequency) * step
    return time, 0.2 * np.sin(phase), -0.2 * np.sin(phase)


@pytest.mark.parametrize("change", [0.1e9, -0.1e9])
def test_lag_of_an_exponential_step(change):
    time, positive, negative = ring_with_step(change, 1e-9)
    centres, frequencies = measure.cycle_frequencies(time, positive, negative)
    assert np.median(frequencies[centres < STEP_AT]) == pytest.approx(F0, rel=1e-3)
    delay = measure.step_lag(centres, frequencies, STEP_AT, END, 1.5e-9)
    assert delay == pytest.approx(math.log(10) * 1e-9, abs=0.2e-9)


def test_a_slower_step_reads_twice_the_lag():
    quick = measure.step_lag(*measure.cycle_frequencies(*ring_with_step(0.1e9, 0.5e-9)), STEP_AT, END, 1.5e-9)
    slow = measure.step_lag(*measure.cycle_frequencies(*ring_with_step(0.1e9, 1e-9)), STEP_AT, END, 1.5e-9)
    assert slow / quick == pytest.approx(2, rel=0.2)


def test_no_step_fails():
    centres, frequencies = measure.cycle_frequencies(*ring_with_step(0.0, 1e-9))
    with pytest.raises(measure.MeasurementError, match="no step"):
        measure.step_lag(centres, frequencies, STEP_AT, END, 1.5e-9)


def test_garbled_or_short_input_fails():
    time, positive, negative = ring_with_step(0.1e9, 1e-9)
    positive[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.cycle_frequencies(time, positive, negative)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_frequencies(time[:50], positive[:50], negative[:50])
    centres, frequencies = measure.cycle_frequencies(*ring_with_step(0.1e9, 1e-9))
    with pytest.raises(measure.MeasurementError):
        measure.step_lag(centres[:-1], frequencies, STEP_AT, END, 1.5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.step_lag(centres, frequencies, STEP_AT, STEP_AT + 1e-9, 1.5e-9)


def test_worst_lag_in_either_order():
    assert lag.worst({"up": 1.2e-9, "down": 2.1e-9}) == ("down", 2.1e-9)
    assert lag.worst({"down": 2.1e-9, "up": 1.2e-9}) == ("down", 2.1e-9)
    assert lag.worst({"up": 2.5e-9, "down": 0.4e-9}) == ("up", 2.5e-9)


def test_worst_lag_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        lag.worst({})
