# Clock gate pulses against signals of known answer

import math

import numpy as np
import pytest

from pllbench import gate
from pllbench.measure import MeasurementError

STEP = 1e-12
PERIOD = 1e-9
STOP = 30e-9
EDGE = 20e-12


def ring_tap(period=PERIOD):
    time = np.arange(0.0, STOP, STEP)
    return time, 0.2 * np.sin(2 * math.pi * time / period)


def output(time, edges):
    # Differential output of +-0.4 V with linear 20 ps edges, low before the first edge
    values = np.full(time.size, -0.4)
    level = -0.4
    for when in edges:
        level = -level
        ramp = np.clip((time - when) / EDGE + 0.5, 0.0, 1.0)
        values = np.where(time >= when - EDGE / 2, -level + 2 * level * ramp, values)
    return values


def clock_edges(first=3, last=25, high=0.5, changes=None):
    # Rising edges at k + 0.1 ns and falling ones high later; changes maps a cycle to its (rise, fall)
    edges = []
    for cycle in range(first, last + 1):
        rise, fall = (changes or {}).get(cycle, (0.1, 0.1 + high))
        edges += [(cycle + rise) * PERIOD, (cycle + fall) * PERIOD]
    return edges


def phases(*spans):
    return [gate.Phase(name, start * PERIOD, stop * PERIOD, is_open) for name, start, stop, is_open in spans]


ONE_OPEN = phases(("powerup", 0, 2, False), ("enable", 2, 28, True), ("disable", 28, 30, False))


def test_steady_clock_reads_half_a_period():
    time, tap = ring_tap()
    result = gate.judge(time, output(time, clock_edges()), tap, ONE_OPEN)
    print(f"steady clock: {result.min_pulse_pct:.2f}%")
    assert result.problems == []
    assert result.min_pulse_pct == pytest.approx(50.0, abs=0.3)
    assert result.counts == {"powerup": 0, "enable": 45, "disable": 0}


def test_known_high_runt_reads_30_percent():
    time, tap = ring_tap()
    edges = clock_edges(changes={12: (0.1, 0.4)})
    result = gate.judge(time, output(time, edges), tap, ONE_OPEN)
    print(f"high runt: {result.min_pulse_pct:.2f}%")
    assert result.min_pulse_pct == pytest.approx(30.0, abs=0.3)
    assert result.min_phase_pct == pytest.approx(30.0, abs=0.3)
    assert result.shortest[0] == pytest.approx(12.1e-9, abs=5e-12)


def test_known_low_runt_reads_30_percent():
    time, tap = ring_tap()
    edges = clock_edges(changes={12: (0.1, 0.6), 13: (-0.1, 0.6)})
    result = gate.judge(time, output(time, edges), tap, ONE_OPEN)
    print(f"low runt: {result.min_pulse_pct:.2f}%")
    assert result.min_pulse_pct == pytest.approx(30.0, abs=0.3)
    assert result.shortest[0] == pytest.approx(12.6e-9, abs=5e-12)


def test_ring_twice_as_fast_doubles_the_percentage():
    time, tap = ring_tap(PERIOD / 2)
    edges = clock_edges(changes={12: (0.1, 0.4)})
    result = gate.judge(time, output(time, edges), tap, ONE_OPEN)
    assert result.min_pulse_pct == pytest.approx(60.0, abs=0.6)


def test_pulse_after_a_jump_of_the_ring_reads_short_against_its_phase():
    # The ring runs twice as fast from 24 ns and the last high pulse lasts half of its new period
    time = np.arange(0.0, STOP, STEP)
    phase = np.where(time < 24e-9, time / PERIOD, 24 + 2 * (time - 24e-9) / PERIOD)
    tap = 0.2 * np.sin(2 * math.pi * phase)
    edges = clock_edges(3, 23) + [24.1 * PERIOD, 24.35 * PERIOD]
    result = gate.judge(time, output(time, edges), tap, ONE_OPEN)
    print(f"after a jump: {result.min_pulse_pct:.2f}% of the ring, {result.min_phase_pct:.2f}% of the phase")
    assert result.min_pulse_pct == pytest.approx(50.0, abs=0.5)
    assert result.min_phase_pct == pytest.approx(25.0, abs=0.5)


@pytest.mark.parametrize("high_first", [True, False])
def test_shortest_of_unequal_pulses_in_both_orders(high_first):
    # A 35% pulse and a 42% pulse of the other level, in either order
    time, tap = ring_tap()
    high_runt = {6: (0.1, 0.45)} if high_first else {18: (0.1, 0.45)}
    low_runt = {17: (0.1, 0.6), 18: (0.02, 0.6)} if high_first else {5: (0.1, 0.6), 6: (0.02, 0.6)}
    wider = {6: (0.1, 0.52)} if not high_first else {18: (0.1, 0.52)}
    changes = dict(high_runt)
    for cycle, value in low_runt.items():
        changes[cycle] = (value[0], changes.get(cycle, value)[1])
    for cycle, value in wider.items():
        changes.setdefault(cycle, value)
    edges = clock_edges(changes=changes)
    result = gate.judge(time, output(time, edges), tap, ONE_OPEN)
    start = (6.1 if high_first else 18.1) * PERIOD
    print(f"unequal pulses, high first {high_first}: {result.min_pulse_pct:.2f}% at {result.shortest[0] * 1e9:.2f} ns")
    assert result.min_pulse_pct == pytest.approx(35.0, abs=0.3)
    assert result.shortest[0] == pytest.approx(start, abs=5e-12)


def test_closed_gap_is_not_a_pulse():
    time, tap = ring_tap()
    edges = clock_edges(3, 9) + clock_edges(16, 25)
    spans = phases(("powerup", 0, 2, False), ("enable", 2, 11, True), ("disable", 11, 15, False),
                   ("ratio_open", 15, 30, True))
    result = gate.judge(time, output(time, edges), tap, spans)
    assert result.problems == []
    assert result.closed_pulses == 0
    assert result.counts["ratio_open"] == 19


def test_pulse_while_closed_is_counted_and_fails():
    time, tap = ring_tap()
    edges = clock_edges(3, 25) + [28.3 * PERIOD, 28.8 * PERIOD]
    result = gate.judge(time, output(time, edges), tap, ONE_OPEN)
    print(f"closed pulses: {result.closed_pulses}; {result.problems}")
    assert result.closed_pulses == 1
    assert result.counts["disable"] == 1
    assert any("closed" in problem for problem in result.problems)


def test_output_left_high_while_closed_is_counted():
    time, tap = ring_tap()
    edges = clock_edges(3, 25) + [28.3 * PERIOD]
    result = gate.judge(time, output(time, edges), tap, ONE_OPEN)
    assert result.closed_pulses == 1


def test_open_phase_without_pulses_fails():
    time, tap = ring_tap()
    spans = phases(("powerup", 0, 2, False), ("enable", 2, 27, True), ("disable", 27, 28, False),
                   ("final", 28, 30, True))
    result = gate.judge(time, output(time, clock_edges()), tap, spans)
    assert "phase final passed no pulse" in result.problems


def test_pulse_without_a_running_ring_fails():
    time, tap = ring_tap()
    tap = np.where(time > 20e-9, 0.0, tap)
    result = gate.judge(time, output(time, clock_edges()), tap, ONE_OPEN)
    assert any("no ring cycle" in problem for problem in result.problems)


def test_pulse_in_the_last_unfinished_ring_cycle_is_left_out():
    time, tap = ring_tap()
    spans = phases(("powerup", 0, 2, False), ("enable", 2, 30, True))
    edges = clock_edges(3, 29)
    result = gate.judge(time, output(time, edges), tap, spans)
    assert result.problems == []
    assert result.min_pulse_pct == pytest.approx(50.0, abs=0.3)


def test_output_that_never_toggles_fails():
    time, tap = ring_tap()
    with pytest.raises(MeasurementError):
        gate.judge(time, np.full(time.size, -0.4), tap, ONE_OPEN)
    # An unbiased output at zero differential with numerical noise gives no crossing
    noise = 1e-4 * np.sin(2 * math.pi * time / 7e-12)
    with pytest.raises(MeasurementError):
        gate.judge(time, noise, tap, ONE_OPEN)


def test_empty_or_garbled_input_fails():
    time, tap = ring_tap()
    values = output(time, clock_edges())
    with pytest.raises(MeasurementError):
        gate.judge(np.array([]), np.array([]), np.array([]), ONE_OPEN)
    with pytest.raises(MeasurementError):
        gate.judge(time, np.where(time > 10e-9, np.nan, values), tap, ONE_OPEN)
    with pytest.raises(MeasurementError):
        gate.judge(time, values[:-5], tap, ONE_OPEN)
    with pytest.raises(MeasurementError):
        gate.judge(time, values, tap, [])
    with pytest.raises(MeasurementError):
        gate.judge(time, values, tap, phases(("enable", 2, 20, True), ("disable", 21, 30, False)))


def test_closing_after_a_reset():
    # Reset at 10 ns, the output's last edge at 11.6 ns, the ring's last cycle from 20 to 21 ns
    time, tap = ring_tap()
    tap = np.where((time > 20.5e-9) & (time < 25e-9), 0.0, tap)
    edges = clock_edges(3, 11)
    output_end, ring_end = gate.closing(time, output(time, edges), tap, 10e-9)
    print(f"closing: output {output_end * 1e9:.3f} ns, ring {ring_end * 1e9:.3f} ns after the reset")
    assert output_end == pytest.approx(1.6e-9, abs=5e-12)
    assert ring_end == pytest.approx(11e-9, abs=5e-12)


def test_closing_without_a_stopping_ring_fails():
    time, tap = ring_tap()
    with pytest.raises(MeasurementError):
        gate.closing(time, output(time, clock_edges(3, 11)), tap, 10e-9)
    with pytest.raises(MeasurementError):
        gate.closing(time, output(time, clock_edges(3, 11)), np.where(time > 5e-9, 0.0, tap), 10e-9)


def test_logic_line_drives_an_inverter_from_the_inverted_steps():
    from pllbench import stimulus
    text = stimulus.logic_line("gate", "gate_en", 0, [(1e-6, 1), (1.02e-6, 0)], 1.2)
    print(text)
    assert "pwl(0 1.2 1e-06 1.2 1.0001e-06 0 1.02e-06 0 1.0201e-06 1.2)" in text
    assert "Xgaten gate_en gate_src 0 0 sg13_lv_nmos" in text
    with pytest.raises(ValueError):
        stimulus.logic_line("gate", "gate_en", 0, [(1e-6, 2)], 1.2)
    with pytest.raises(ValueError):
        stimulus.logic_line("gate", "gate_en", 0, [(1e-6, 1), (0.5e-6, 0)], 1.2)


def started_ring(start):
    # The ring tap at rest until start, then running
    time, tap = ring_tap()
    return time, np.where(time >= start, tap, 0.0)


def test_ring_run_before_each_hold_release():
    # Bias rises at 1 and 12 ns, the ring starts at 5 ns and runs on; holds fall at 9 and 20 ns
    time, tap = started_ring(5e-9)
    runs = gate.ring_runs(time, tap, [1e-9, 12e-9], [9e-9, 20e-9])
    print(f"ring runs: {[run * 1e9 for run in runs]} ns")
    # The first crossing after 5 ns is at 5.5 ns, and after 12 ns at 12.5 ns
    assert runs[0] == pytest.approx(3.5e-9, abs=5e-12)
    assert runs[1] == pytest.approx(7.5e-9, abs=5e-12)


def test_ring_started_after_the_release_reads_negative():
    time, tap = started_ring(15e-9)
    runs = gate.ring_runs(time, tap, [1e-9], [9e-9])
    assert runs[0] == pytest.approx(-6.5e-9, abs=5e-12)


def test_ring_that_never_starts_or_mismatched_lists_fail():
    time, tap = ring_tap()
    with pytest.raises(MeasurementError):
        gate.ring_runs(time, np.zeros(time.size), [1e-9], [9e-9])
    with pytest.raises(MeasurementError):
        gate.ring_runs(time, tap, [1e-9, 12e-9], [9e-9])
    with pytest.raises(MeasurementError):
        gate.ring_runs(time, tap, [], [])
    with pytest.raises(MeasurementError):
        gate.ring_runs(time, tap, [9e-9], [1e-9])
    with pytest.raises(MeasurementError):
        gate.ring_runs(time[:-1], tap, [1e-9], [9e-9])


# Bias off-delay: a 110 uA current with 15% ripple at 3.7 GHz that holds for 30 ns after
# bias_en falls and then decays with 5 ns, so its 90% point lies 30 + 5 ln(1/0.9) ns after the fall

RESET = 100e-9
BIAS_FALL = 70e-12
HOLD_ON = 30e-9
DECAY = 5e-9


def reset_run(ripple_phase=0.0, step=7e-12):
    time = np.arange(0.0, 200e-9, step)
    fall = RESET + BIAS_FALL
    envelope = np.where(time < fall + HOLD_ON, 1.0, np.exp(-(time - fall - HOLD_ON) / DECAY))
    current = 110e-6 * envelope * (1 + 0.15 * np.sin(2 * math.pi * 3.7e9 * time + ripple_phase))
    bias = np.where(time < fall, 1.2, 0.0)
    return time, current, bias


def test_off_delay_of_a_rippled_current_has_its_known_answer():
    expected = HOLD_ON + DECAY * math.log(1 / 0.9)
    for phase in np.linspace(0, 2 * math.pi, 8, endpoint=False):
        time, current, bias = reset_run(phase)
        delay, on = gate.off_delay(time, current, bias, RESET, 0.6)
        assert abs(delay - expected) < 0.3e-9
        assert abs(on - 110e-6) < 1e-6


def test_off_delay_is_not_fooled_by_a_ripple_peak_at_the_reset():
    # The peak of the ripple at the reset, as the last sample before it, once read 0.24 ns
    time, current, bias = reset_run(math.pi / 2 - 2 * math.pi * 3.7e9 * RESET)
    delay, _ = gate.off_delay(time, current, bias, RESET, 0.6)
    assert delay > 20e-9


def test_off_delay_scales_with_the_hold():
    time, current, bias = reset_run()
    short, _ = gate.off_delay(time, current, bias, RESET, 0.6)
    time2 = time * 2
    long, _ = gate.off_delay(time2, current, bias, 2 * RESET, 0.6)
    assert abs(long / short - 2) < 0.02


def test_off_delay_fails_without_a_fall_or_a_drop():
    time, current, bias = reset_run()
    with pytest.raises(MeasurementError):
        gate.off_delay(time, current, np.full_like(time, 1.2), RESET, 0.6)
    with pytest.raises(MeasurementError):
        gate.off_delay(time, np.full_like(time, 110e-6), bias, RESET, 0.6)
    with pytest.raises(MeasurementError):
        gate.off_delay(time, current, bias, 5e-9, 0.6)
    garbled = current.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        gate.off_delay(time, garbled, bias, RESET, 0.6)


def test_moving_average_of_a_ramp_is_the_ramp():
    time = np.sort(np.concatenate((np.linspace(0, 10e-9, 700), np.linspace(2e-9, 3e-9, 90))))
    values = 5.0 + 1e9 * time
    average = gate.moving_average(time, values, 2e-9)
    inside = (time > 1e-9) & (time < 9e-9)
    assert np.max(np.abs(average[inside] - values[inside])) < 1e-4
