# Charge per cycle of the one-off pump offset check

import numpy as np
import pytest

import pump_offset
from pllbench import measure


def waveform(current, stop=pump_offset.STOP):
    time = np.linspace(0, stop, 200001)
    return dict(time=time, iint=np.full_like(time, current), iprop=np.full_like(time, -8 * current))


def pulses(width, start=0.0, stop=pump_offset.STOP, level=1.2):
    time = np.linspace(0, stop, 400001)
    phase = (time - pump_offset.REF_DELAY - start) % pump_offset.PERIOD
    return dict(time=time, up=np.where(phase < width, level, 0.0), dn=np.where(phase < 0.8e-9, level, 0.0))


def test_constant_current_gives_its_charge_each_cycle():
    charges = pump_offset.cycle_charges(waveform(1e-6), "iint")
    assert charges == pytest.approx(np.full(charges.size, 10e-15), rel=1e-3)
    assert pump_offset.cycle_charges(waveform(1e-6), "iprop").mean() == pytest.approx(-80e-15, rel=1e-3)


def test_short_run_fails():
    with pytest.raises(measure.MeasurementError):
        pump_offset.cycle_charges(waveform(1e-6, stop=0.12e-6), "iint")


def test_high_times_keep_up_and_dn_apart():
    up, dn = pump_offset.high_times(pulses(1.1e-9), 1.2)
    assert up == pytest.approx(1.1e-9, abs=5e-12) and dn == pytest.approx(0.8e-9, abs=5e-12)
