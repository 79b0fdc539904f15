# Measurement functions against signals of known answer

import math

import numpy as np
import pytest

from pllbench import measure


def square(freq, duration, step=1e-12):
    # Clock with finite edges, like a simulated one
    time = np.arange(0.0, duration, step)
    values = 0.5 + 0.5 * np.tanh(8 * np.sin(2 * math.pi * freq * time + 0.3))
    return time, values


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    values = np.sin(2 * math.pi * 1e9 * time)
    rising = measure.crossings(time, values, 0.0, "rise")
    falling = measure.crossings(time, values, 0.0, "fall")
    assert np.allclose(rising[:3], [0.0, 1e-9, 2e-9], atol=1e-13)
    assert np.allclose(falling[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_crossings_rejects_unknown_edge_and_garbage():
    time = np.linspace(0, 1, 10)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, time, 0.5, "both")
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, np.full(10, np.nan), 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time[::-1], time, 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, time[:5], 0.5)


def test_frequency_of_a_square_wave():
    time, values = square(3.2e9, 10e-9)
    assert measure.frequency(time, values, 0.5) == pytest.approx(3.2e9, rel=1e-4)
    time, values = square(1.6e9, 10e-9)
    assert measure.frequency(time, values, 0.5) == pytest.approx(1.6e9, rel=1e-4)


def test_differential_frequency():
    time = np.linspace(0, 5e-9, 50001)
    positive = 1.5 - 0.15 * (1 - np.sin(2 * math.pi * 2.4e9 * time))
    negative = 1.5 - 0.15 * (1 + np.sin(2 * math.pi * 2.4e9 * time))
    assert measure.differential_frequency(time, positive, negative) == pytest.approx(2.4e9, rel=1e-5)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.zeros(100), 0.5)


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 10e-9 + 1e-9
    late = ref + 0.3e-9
    early = ref - 0.2e-9
    times, errors = measure.phase_errors(ref, late)
    assert np.allclose(errors, 0.3e-9) and np.allclose(times, ref)
    _, errors = measure.phase_errors(ref, early)
    assert np.allclose(errors, -0.2e-9)


def test_phase_error_skips_far_edges_and_fails_on_none():
    ref = np.arange(5) * 10e-9
    times, _ = measure.phase_errors(ref, np.array([20.1e-9, 30.1e-9]))
    assert np.allclose(times, [20e-9, 30e-9])
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(ref, np.array([]))


def test_worst_phase_error_in_both_orders():
    times = np.arange(6) * 10e-9
    assert measure.worst_phase_error(times, [5, 1, -2, 3, 0, 0], 15e-9) == 3
    assert measure.worst_phase_error(times, [5, 1, 3, -2, 0, 0], 15e-9) == 3
    assert measure.worst_phase_error(times, [0, 0, 0, -4, 1, 0], 15e-9) == 4
    with pytest.raises(measure.MeasurementError):
        measure.worst_phase_error(times, [0] * 6, 1.0)


def test_band_overlap_picks_the_smallest_pair():
    # band 0 fastest: bottoms and tops in GHz, overlaps 10 % and 5 %
    bottoms = [3.0, 2.8, 2.6]
    tops = [3.4, 3.3, 2.94]
    assert measure.band_overlap_pct(bottoms, tops) == pytest.approx(5.0)
    bottoms = [3.0, 2.8, 2.6]
    tops = [3.4, 3.15, 3.08]
    assert measure.band_overlap_pct(bottoms, tops) == pytest.approx(5.0)


def test_band_overlap_gap_is_negative():
    assert measure.band_overlap_pct([3.0, 2.5], [3.3, 2.85]) == pytest.approx(-5.0)


def test_band_overlap_rejects_bad_tables():
    with pytest.raises(measure.MeasurementError):
        measure.band_overlap_pct([3.0], [3.2])
    with pytest.raises(measure.MeasurementError):
        measure.band_overlap_pct([3.0, 2.8], [3.2])
    with pytest.raises(measure.MeasurementError):
        measure.band_overlap_pct([3.0, 2.8], [2.9, 3.0])
    with pytest.raises(measure.MeasurementError):
        measure.band_overlap_pct([3.0, float("nan")], [3.2, 3.0])


def test_tone_amplitude_with_a_trend():
    time = np.linspace(0, 200e-9, 400001)
    values = 0.4 + 1e3 * time + 2e-3 * np.cos(2 * math.pi * 100e6 * time) + 5e-3 * np.cos(2 * math.pi * 200e6 * time)
    amplitude = measure.tone(time, values, 100e6, 20)
    assert abs(amplitude) == pytest.approx(2e-3, rel=0.01)
    assert abs(measure.tone(time, values, 200e6, 20)) == pytest.approx(5e-3, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        measure.tone(time, values, 100e6, 100)


def test_spur_of_a_known_deviation():
    assert measure.spur_dbc(1e6, 100e6) == pytest.approx(-46.0206, abs=1e-3)
    assert measure.spur_dbc(2e6, 100e6) == pytest.approx(-40.0, abs=0.01)
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(0.0, 100e6)


def test_average_power_sign_and_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -2e-3)
    voltage = np.full_like(time, 1.5)
    assert measure.average_power(time, voltage, current, 5e-9) == pytest.approx(3e-3, rel=1e-3)
    assert measure.average_power(time, voltage, -current, 5e-9) == pytest.approx(-3e-3, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, voltage, current, 20e-9)


def test_step_error_in_both_orders():
    times = np.arange(5) * 10e-9
    model = np.array([1.0, 0.5, 0.2, 0.0, 0.0]) * 1e-9
    measured = model + np.array([0, 0.1, -0.3, 0.05, 0]) * 1e-9
    assert measure.step_error_pct(times, measured, times, model, 1e-9) == pytest.approx(30.0)
    assert measure.step_error_pct(times, model, times, measured, 1e-9) == pytest.approx(30.0)
    assert measure.step_error_pct(times, measured, times, model, 2e-9) == pytest.approx(15.0)


def test_step_error_rejects_missing_curves():
    times = np.arange(5) * 10e-9
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct([], [], times, times, 1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(times + 1e-6, times, times, times, 1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(times, times, times, times, 0.0)


def ring_taps(duration=4e-9, freq=2.4e9, swing=0.3, decay=0.0, step=5e-12):
    # Ring taps of a given single-ended swing whose envelope decays at the given rate
    time = np.arange(0.0, duration, step)
    envelope = swing / 2 * np.exp(-decay * time)
    wave = envelope * np.sin(2 * math.pi * freq * time + 0.4)
    return time, 1.35 + wave, 1.35 - wave


def test_ring_frequency_of_a_healthy_ring():
    for freq in (1.36e9, 2.4e9, 4.4e9):
        time, positive, negative = ring_taps(freq=freq)
        value = measure.ring_frequency(time, positive, negative)
        print(f"ring at {freq / 1e9:.2f} GHz reads {value / 1e9:.4f} GHz")
        assert value == pytest.approx(freq, rel=1e-4)


def test_ring_frequency_passes_a_ring_still_growing():
    time, positive, negative = ring_taps(swing=0.3, decay=-5e7)
    assert measure.ring_frequency(time, positive, negative) == pytest.approx(2.4e9, rel=1e-4)


def test_ring_frequency_fails_a_small_swing():
    # 180 mV of differential swing is under the 200 mV floor; 220 mV passes
    time, positive, negative = ring_taps(swing=0.09)
    with pytest.raises(measure.MeasurementError, match="swings"):
        measure.ring_frequency(time, positive, negative)
    time, positive, negative = ring_taps(swing=0.11)
    assert measure.ring_frequency(time, positive, negative) == pytest.approx(2.4e9, rel=1e-4)


def test_ring_frequency_fails_a_decaying_ring():
    # A 15 ns envelope loses about 18% between the quarters and keeps its swing above 200 mV
    time, positive, negative = ring_taps(swing=0.4, decay=1 / 15e-9)
    with pytest.raises(measure.MeasurementError, match="decays"):
        measure.ring_frequency(time, positive, negative)
    time, positive, negative = ring_taps(swing=0.4, decay=1 / 60e-9)
    assert measure.ring_frequency(time, positive, negative) == pytest.approx(2.4e9, rel=1e-4)


def test_ring_frequency_fails_noise_only():
    generator = np.random.default_rng(7)
    time = np.arange(0.0, 4e-9, 5e-12)
    noise = generator.normal(0.0, 0.1, time.size)
    print(f"noise: {measure.crossings(time, noise, 0.0).size} rising crossings, "
          f"{np.ptp(noise) * 1e3:.0f} mV peak to peak")
    with pytest.raises(measure.MeasurementError):
        measure.ring_frequency(time, 1.35 + noise / 2, 1.35 - noise / 2)


def test_ring_frequency_fails_a_dead_ring():
    time = np.arange(0.0, 4e-9, 5e-12)
    with pytest.raises(measure.MeasurementError):
        measure.ring_frequency(time, np.full(time.size, 1.2), np.full(time.size, 1.15))


def test_ring_frequency_fails_a_window_of_few_cycles():
    time, positive, negative = ring_taps(duration=1.5e-9, freq=2.4e9)
    with pytest.raises(measure.MeasurementError):
        measure.ring_frequency(time, positive, negative)
