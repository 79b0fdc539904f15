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


def test_phase_error_fails_on_a_dead_fb():
    ref = np.arange(5) * 10e-9
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(ref, np.array([]))
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(ref, np.array([20.1e-9]))


def test_phase_error_fails_on_a_missing_fb_edge():
    ref = np.arange(10) * 10e-9
    fb = np.delete(ref + 0.1e-9, 6)
    with pytest.raises(measure.MeasurementError, match="0 fb edges"):
        measure.phase_errors(ref, fb)
    times, errors = measure.phase_errors(ref, fb, stop=55e-9)
    assert times.size == 6 and np.allclose(errors, 0.1e-9)


def test_phase_error_fails_on_an_extra_fb_edge():
    ref = np.arange(10) * 10e-9
    fb = np.sort(np.append(ref + 0.1e-9, 42e-9))
    with pytest.raises(measure.MeasurementError, match="2 fb edges"):
        measure.phase_errors(ref, fb)


def test_phase_error_span():
    # Edges before start may lack fb, as before the divider runs
    ref = np.arange(10) * 10e-9
    fb = ref[3:] - 0.2e-9
    times, errors = measure.phase_errors(ref, fb, start=25e-9)
    assert np.allclose(times, ref[3:]) and np.allclose(errors, -0.2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(ref, fb, start=1.0)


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


def test_last_cycles_needs_consecutive_edges():
    times = np.arange(30) * 10e-9
    errors = np.arange(30) * 1e-12
    window_times, window_errors = measure.last_cycles(times, errors, 20)
    assert window_times[0] == pytest.approx(100e-9) and window_errors[-1] == pytest.approx(29e-12)
    with pytest.raises(measure.MeasurementError):
        measure.last_cycles(np.delete(times, 25), np.delete(errors, 25), 20)
    with pytest.raises(measure.MeasurementError):
        measure.last_cycles(times[:20], errors[:20], 20)


def test_lock_drift_of_a_ramp_in_both_directions():
    # 1 ps a cycle: the means of edges 0-4 and 15-19 lie 15 ps apart
    ramp = np.arange(20) * 1e-12
    assert measure.lock_drift(ramp) == pytest.approx(15e-12)
    assert measure.lock_drift(-ramp) == pytest.approx(15e-12)
    assert measure.lock_drift(ramp[::-1] + 30e-12) == pytest.approx(15e-12)
    assert measure.lock_drift(np.full(20, -27e-12)) == pytest.approx(0.0)
    with pytest.raises(measure.MeasurementError):
        measure.lock_drift(ramp[:9])
    with pytest.raises(measure.MeasurementError):
        measure.lock_drift(np.append(ramp, np.nan))


def test_settled_after_an_exponential_tail():
    # Tail of 100 ps and 0.5 us: the 20-cycle drift is 100 ps * 0.15/0.5 * exp(-t/0.5 us)
    times = np.arange(300) * 10e-9
    errors = 100e-12 * np.exp(-times / 0.5e-6)
    settled = measure.settled_after(times, errors, 20, 5, 5e-12)
    expected = 0.5e-6 * math.log(100 * (1 - math.exp(-150 / 500)) / 5) + 190e-9
    assert settled == pytest.approx(expected, abs=15e-9)
    assert measure.settled_after(times, errors, 20, 5, 0.01e-12) is None
    assert measure.settled_after(times, np.zeros(300), 20, 5, 5e-12) == pytest.approx(190e-9)


def test_high_time_of_pulses():
    time = np.linspace(0, 100e-9, 100001)
    up = np.where((time % 10e-9) < 0.3e-9, 1.2, 0.0)
    assert measure.high_time(time, up, 0.6, 0.0, 100e-9) == pytest.approx(3e-9, rel=0.02)
    assert measure.high_time(time, up, 0.6, 0.0, 50e-9) == pytest.approx(1.5e-9, rel=0.02)
    with pytest.raises(measure.MeasurementError):
        measure.high_time(time, up, 0.6, 0.0, 200e-9)


def test_correction_figures_are_positive_for_either_sign_of_error():
    falling = np.array([100, 80, 60, 45]) * 1e-12
    late = measure.correction_figures(falling, falling, 1e-3, 2e-3)
    early = measure.correction_figures(-falling, -falling, -1e-3, -2e-3)
    for result in (late, early):
        assert result["pump_ratio"] == pytest.approx(1.0)
        assert result["vint_move"] == pytest.approx(1e-3)
        assert result["vprop_offset"] == pytest.approx(2e-3)

    # Half the net UP time reads half
    assert measure.correction_figures(falling, 0.5 * falling, 1e-3, 2e-3)["pump_ratio"] == pytest.approx(0.5)


def test_correction_ratio_holds_where_the_errors_cross_zero():
    crossing = np.array([85.7, 77.3, 62.7, 46.5, 30.6, 17.0, 5.6, -4.1, -11.7, -17.4]) * 1e-12
    assert measure.correction_figures(crossing, crossing, 1e-3, 2e-3)["pump_ratio"] == pytest.approx(1.0)
    assert measure.correction_figures(crossing, 2 * crossing, 1e-3, 2e-3)["pump_ratio"] == pytest.approx(2.0)

    # A static offset of the detector moves the intercept, not the ratio
    offset = measure.correction_figures(crossing, crossing + 14e-12, 1e-3, 2e-3)
    assert offset["pump_ratio"] == pytest.approx(1.0)
    assert offset["pump_offset"] == pytest.approx(14e-12)
    assert measure.correction_figures(crossing, crossing - 14e-12, 1e-3, 2e-3)["pump_offset"] == pytest.approx(-14e-12)

    # A net UP time one cycle late tracks the errors less well
    late = np.concatenate([[crossing[0]], crossing[:-1]])
    assert 0.5 < measure.correction_figures(crossing, late, 1e-3, 2e-3)["pump_ratio"] < 1.0


def test_correction_of_the_wrong_sign_reads_negative():
    falling = np.array([100, 80, 60, 45]) * 1e-12
    assert measure.correction_figures(falling, -falling, 1e-3, 2e-3)["pump_ratio"] == pytest.approx(-1.0)
    assert measure.correction_figures(-falling, falling, -1e-3, -2e-3)["pump_ratio"] == pytest.approx(-1.0)
    assert measure.correction_figures(falling, falling, -1e-3, 2e-3)["vint_move"] == pytest.approx(-1e-3)
    assert measure.correction_figures(falling, falling, 1e-3, -2e-3)["vprop_offset"] == pytest.approx(-2e-3)
    assert measure.correction_figures(-falling, -falling, 1e-3, -2e-3)["vint_move"] == pytest.approx(-1e-3)


def test_correction_figures_refuse_garbled_input():
    falling = np.array([100, 80, 60, 45]) * 1e-12
    cases = [(falling, falling * math.nan, 1e-3, 2e-3), (falling[:2], falling[:2], 1e-3, 2e-3),
             (falling, falling[:3], 1e-3, 2e-3), (falling, falling, math.nan, 2e-3),
             (np.zeros(4), falling, 1e-3, 2e-3), (np.full(4, 50e-12), falling, 1e-3, 2e-3), (falling.reshape(2, 2), falling.reshape(2, 2), 1e-3, 2e-3),
             (falling, 285e-12, 1e-3, 2e-3)]
    for case in cases:
        with pytest.raises(measure.MeasurementError):
            measure.correction_figures(*case)


def test_cycle_high_times_split_pulses_by_cycle():
    time = np.linspace(0.0, 50e-9, 50001)
    centres = np.arange(1, 5) * 10e-9

    # Pulses of 100, 200, 300 and 400 ps after each centre, and one before the first window
    widths = np.array([100, 200, 300, 400]) * 1e-12
    up = np.zeros_like(time)
    for centre, width in zip(centres, widths):
        up[(time >= centre) & (time < centre + width)] = 1.2
    up[(time >= 1e-9) & (time < 1.5e-9)] = 1.2
    assert measure.cycle_high_times(time, up, 0.6, centres, 4e-9, 45e-9) == pytest.approx(widths, abs=3e-12)

    # A pulse just before its centre stays in its own cycle
    early = np.zeros_like(time)
    early[(time >= 29.7e-9) & (time < 30e-9)] = 1.2
    assert measure.cycle_high_times(time, early, 0.6, centres, 4e-9, 45e-9) == pytest.approx([0, 0, 300e-12, 0], abs=3e-12)


def test_cycle_high_times_refuse_garbled_input():
    time = np.linspace(0.0, 50e-9, 5001)
    up = np.zeros_like(time)
    centres = np.arange(1, 5) * 10e-9
    for case in [(centres[::-1], 4e-9, 45e-9), (centres[:1], 4e-9, 45e-9), (centres, 15e-9, 45e-9),
                 (centres, 4e-9, 60e-9), (centres * math.nan, 4e-9, 45e-9)]:
        with pytest.raises(measure.MeasurementError):
            measure.cycle_high_times(time, up, 0.6, *case)


def test_fb_edge_faults_count_missing_and_extra_edges():
    ref = np.arange(10) * 10e-9
    fb = ref + 0.2e-9
    assert measure.fb_edge_faults(ref, fb, 5e-9, 95e-9) == (0, 0)
    assert measure.fb_edge_faults(ref, np.delete(fb, [3, 6]), 5e-9, 95e-9) == (2, 0)
    assert measure.fb_edge_faults(ref, np.sort(np.append(fb, [42e-9, 71e-9, 72e-9])), 5e-9, 95e-9) == (0, 3)

    # Only the span counts
    assert measure.fb_edge_faults(ref, np.delete(fb, [0, 9]), 5e-9, 85e-9) == (0, 0)


def test_fb_edge_faults_refuse_garbled_input():
    ref = np.arange(10) * 10e-9
    for case in [(ref[:1], ref, 0.0, 1e-6), (ref, np.array([math.nan]), 0.0, 1e-6), (ref, ref, 1e-6, 0.0),
                 (ref, ref, 200e-9, 300e-9), (ref.reshape(2, 5), ref, 0.0, 1e-6)]:
        with pytest.raises(measure.MeasurementError):
            measure.fb_edge_faults(*case)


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
    # 180 mV of differential swing is under the 200 mV floor, and 220 mV passes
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


def test_band_steps_of_a_falling_table():
    steps = measure.band_steps_pct([4.0, 3.6, 3.42])
    assert np.allclose(steps, [10.0, 5.0])
    assert measure.band_steps_pct([3.0, 2.7])[0] == pytest.approx(10.0)


def test_band_steps_show_a_code_out_of_order():
    steps = measure.band_steps_pct([4.0, 3.6, 3.7, 3.3])
    assert steps[1] < 0 and steps[0] > 0 and steps[2] > 0
    assert np.min(measure.band_steps_pct([4.0, 4.2, 3.0])) < 0


def test_band_steps_reject_bad_tables():
    with pytest.raises(measure.MeasurementError):
        measure.band_steps_pct([3.0])
    with pytest.raises(measure.MeasurementError):
        measure.band_steps_pct([3.0, float("nan")])
    with pytest.raises(measure.MeasurementError):
        measure.band_steps_pct([3.0, 0.0])


def test_period_error_of_slow_and_fast_edges():
    # Edges 10.001 ns apart run 100 ppm slow of 10 ns, 9.998 ns apart 200 ppm fast
    slow = np.arange(20) * 10.001e-9
    fast = np.arange(20) * 9.998e-9
    assert measure.period_error(slow, 0.0, 1e-6, 10e-9) == pytest.approx(1e-4, rel=1e-6)
    assert measure.period_error(fast, 0.0, 1e-6, 10e-9) == pytest.approx(-2e-4, rel=1e-6)


def test_period_error_keeps_to_its_window():
    # Periods of 10 ns up to 100 ns and 10.01 ns after it; the window takes the later ones only
    edges = np.concatenate([np.arange(11) * 10e-9, 100e-9 + np.arange(1, 11) * 10.01e-9])
    assert measure.period_error(edges, 100e-9, 1e-6, 10e-9) == pytest.approx(1e-3, rel=1e-6)
    assert measure.period_error(edges, 0.0, 100e-9, 10e-9) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("edges, start, stop", [
    ([0.0, 10e-9], 0.0, 1e-6),                       # two edges: no mean period
    ([0.0, 20e-9, 10e-9, 30e-9], 0.0, 1e-6),         # edges out of order
    ([0.0, 10e-9, float("nan"), 30e-9], 0.0, 1e-6),  # garbled edge
    (list(np.arange(20) * 10e-9), 300e-9, 400e-9),   # window past the edges
])
def test_period_error_fails_on_bad_edges(edges, start, stop):
    with pytest.raises(measure.MeasurementError):
        measure.period_error(edges, start, stop, 10e-9)


def test_period_counts_of_a_divide_by_four():
    clock = 0.1e-9 + np.arange(100) * 1e-9
    output = 0.35e-9 + np.arange(20) * 4e-9
    counts = measure.period_counts(clock, output, 2e-9)
    assert counts.size == 18 and np.all(counts == 4)
    # A divide-by-2 reads 2 in every period, not 4
    assert np.all(measure.period_counts(clock, 0.35e-9 + np.arange(40) * 2e-9, 2e-9) == 2)


def test_period_counts_finds_a_misplaced_edge_that_the_average_hides():
    clock = 0.1e-9 + np.arange(100) * 1e-9
    output = 0.35e-9 + np.arange(20) * 4e-9
    output[10] += 1e-9
    counts = measure.period_counts(clock, output, 0.0)
    assert counts.mean() == 4
    assert sorted(counts[counts != 4].tolist()) == [3, 5]


def test_period_counts_with_clock_and_output_swapped():
    clock = 0.1e-9 + np.arange(100) * 1e-9
    output = 0.35e-9 + np.arange(20) * 4e-9
    # The output taken as the clock counts at most one edge in a clock period
    counts = measure.period_counts(output, clock, 1e-9)
    assert counts.max() == 1 and counts.min() == 0


def test_period_counts_drops_output_edges_after_the_clock_ends():
    clock = 0.1e-9 + np.arange(20) * 1e-9
    output = 0.35e-9 + np.arange(8) * 4e-9
    counts = measure.period_counts(clock, output, 0.0)
    assert counts.size == 4 and np.all(counts == 4)


def test_period_counts_rejects_bad_input():
    clock = 0.1e-9 + np.arange(100) * 1e-9
    output = 0.35e-9 + np.arange(20) * 4e-9
    with pytest.raises(measure.MeasurementError):
        measure.period_counts(clock, output[:1], 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.period_counts(clock, np.where(np.arange(20) == 3, np.nan, output), 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.period_counts(clock, output[::-1], 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.period_counts(clock[5:], output, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.period_counts(clock, output, float("nan"))
    with pytest.raises(measure.MeasurementError):
        measure.period_counts(clock, output, 100e-9)
