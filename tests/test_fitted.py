# Fitted behavioural ring of the settling run

import pytest

from behavioural import fitted
from pllbench import measure


def operating(preset=0.41, slope=1.6e9, curvature=-0.5e9, target=3.2e9):
    def curve(v):
        return target + slope * (v - preset) + curvature * (v - preset) ** 2
    return dict(curve=[curve(v) for v in fitted.CURVE_VINTS], preset=preset, k_prop=1.5e9, vref=0.4)


def test_ring_takes_the_gain_and_curvature_of_the_curve():
    ring = fitted.Ring(operating(), 32)
    assert ring.k_int == pytest.approx(1.6e9, rel=1e-9)
    assert ring.curvature == pytest.approx(-0.5e9, rel=1e-6)
    ring = fitted.Ring(operating(slope=0.8e9, curvature=0.3e9), 32)
    assert ring.k_int == pytest.approx(0.8e9, rel=1e-9) and ring.curvature == pytest.approx(0.3e9, rel=1e-6)


def test_ring_lines_carry_the_fit():
    text = fitted.Ring(operating(), 32).lines(1.2, 5.3e-9)
    assert "1.600000e+09 * (v(vint) - 0.410000000)" in text
    assert "1.500000e+09 * (v(vprop) - v(vref))" in text
    assert "/ 32" in text and "- 0.530000000" in text


def test_ring_fails_when_the_preset_misses_the_target():
    with pytest.raises(measure.MeasurementError):
        fitted.Ring(operating(target=3.3e9), 32)
