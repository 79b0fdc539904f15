# Phase-noise arithmetic, impulse sensitivity, noise files and the probe copy of the ring

import math
import re
from pathlib import Path

import numpy as np
import pytest

import noise
from loopmodel import plan_loop
from pllbench import measure, phasenoise, probe, spice

CASES = Path(__file__).parent / "cases"
VCO = (Path(__file__).parents[1] / "analog" / "vco.spice").read_text()
CARRIER = 3.2e9


def seconds_to_ps(value):
    return value * 1e12


# Integration against closed forms

def test_white_noise_through_a_one_pole_integrates_to_the_arctangent():
    level, corner = 1e-12, 1e6
    frequencies = phasenoise.grid(10e3, 50e6)
    psd = level / (1 + (frequencies / corner) ** 2)
    expected = math.sqrt(level * corner * (math.atan(50) - math.atan(0.01))) / (2 * math.pi * CARRIER)
    got = phasenoise.jitter_seconds(frequencies, psd, CARRIER)
    print(f"one-pole white noise: {seconds_to_ps(got):.5f} ps against {seconds_to_ps(expected):.5f} ps")
    assert got == pytest.approx(expected, rel=2e-3)


def test_flicker_noise_integrates_to_the_log_form():
    constant = 1e-6
    frequencies = phasenoise.grid(10e3, 50e6)
    # Three points of 1/f are enough on log-log axes
    psd = phasenoise.loglog([1e3, 1e6, 1e9], [constant / 1e3, constant / 1e6, constant / 1e9], frequencies)
    expected = math.sqrt(constant * math.log(50e6 / 10e3)) / (2 * math.pi * CARRIER)
    got = phasenoise.jitter_seconds(frequencies, psd, CARRIER)
    print(f"1/f noise: {seconds_to_ps(got):.5f} ps against {seconds_to_ps(expected):.5f} ps")
    assert got == pytest.approx(expected, rel=2e-3)


def test_loop_transfers_add_to_one_and_pass_the_right_ends():
    loop = plan_loop()
    error, closed = phasenoise.transfers(loop, [1e3, 1e9])
    assert np.allclose(error + closed, 1.0)
    assert abs(closed[0]) == pytest.approx(1.0, abs=1e-3) and abs(error[0]) < 1e-3
    assert abs(error[1]) == pytest.approx(1.0, abs=1e-2) and abs(closed[1]) < 1e-2


def test_white_ring_noise_rises_as_f_squared_far_inside_the_loop():
    # Two integrators in the loop: 1/f^2 ring phase noise times |1-H|^2 ~ f^4
    loop = plan_loop()
    frequencies = np.array([1e3, 1e4])
    error, _ = phasenoise.transfers(loop, frequencies)
    shaped = 1e-3 / frequencies ** 2 * np.abs(error) ** 2
    assert shaped[1] / shaped[0] == pytest.approx(100.0, rel=0.05)


def test_loglog_refuses_a_zero_density():
    with pytest.raises(measure.MeasurementError):
        phasenoise.loglog([1e3, 1e6], [1e-20, 0.0], [1e4])


# Phase noise of a node current

def check_trial_point(formula):
    """The trial ring's figures at 1 MHz: Gamma_rms 0.72, 1e-22 A^2/Hz, q_max 58 fC: -97.10 dBc/Hz by hand."""
    return abs(formula(0.72, 1e-22, 58e-15, 1e6) - (-97.10)) < 0.05


def test_phase_noise_uses_the_angular_offset():
    value = phasenoise.phase_noise_dbc(0.72, 1e-22, 58e-15, 1e6)
    print(f"L(1 MHz) = {value:.3f} dBc/Hz")
    assert check_trial_point(phasenoise.phase_noise_dbc)


def test_the_offset_in_hertz_squared_fails_the_hand_number():
    def slipped(gamma, current, charge, offset):
        return 10 * math.log10(gamma ** 2 * current / (2 * charge ** 2 * offset ** 2))

    print(f"with df^2: {slipped(0.72, 1e-22, 58e-15, 1e6):.2f} dBc/Hz")
    assert not check_trial_point(slipped)


def test_phase_noise_falls_20_db_a_decade():
    values = phasenoise.phase_noise_dbc(0.72, 1e-22, 58e-15, np.array([1e5, 1e6]))
    assert values[0] - values[1] == pytest.approx(20.0, abs=1e-9)


# Impulse sensitivity from a kick record

def synthetic_record(gamma, charge, q_max, period, kicks):
    """Edges of a reference ring and of a kicked copy whose phase steps by gamma(theta) q / q_max at each kick."""
    reference = np.arange(1, 200) * period
    kicked = reference.copy()
    for time in kicks:
        theta = 2 * math.pi * ((time % period) / period)
        step = gamma(theta) * charge / q_max
        kicked[reference > time] -= step * period / (2 * math.pi)
    return reference, kicked


def test_isf_extraction_returns_the_known_function():
    period, q_max, charge = 1 / CARRIER, 58e-15, 1e-15

    def gamma(theta):
        return 0.9 * math.cos(theta + 0.4) + 0.08

    kicks = 4e-9 + np.arange(24) * (4 + 1 / 24) * period
    reference, kicked = synthetic_record(gamma, charge, q_max, period, kicks)
    phases, sensitivity = phasenoise.isf_from_kicks(reference, kicked, kicks, charge, period)
    expected = np.array([gamma(theta) for theta in phases]) / q_max
    print(f"largest error {np.max(np.abs(sensitivity - expected)) * 1e-15:.2e} rad/fC")
    assert np.allclose(sensitivity, expected, rtol=1e-6, atol=1e-6 * np.max(np.abs(expected)))

    # Mean and rms over the cycle, normalised back by q_max
    rms, mean = phasenoise.isf_statistics(phases, sensitivity * q_max)
    assert mean == pytest.approx(0.08, abs=0.005)
    assert rms == pytest.approx(math.sqrt(0.08 ** 2 + 0.9 ** 2 / 2), rel=0.01)


def test_isf_extraction_keeps_the_sign():
    period, charge = 1 / CARRIER, 1e-15
    kicks = 4e-9 + np.arange(6) * 4.2 * period
    reference, kicked = synthetic_record(lambda theta: 0.5, charge, 58e-15, period, kicks)
    _, advanced = phasenoise.isf_from_kicks(reference, kicked, kicks, charge, period)
    reference, kicked = synthetic_record(lambda theta: -0.5, charge, 58e-15, period, kicks)
    _, delayed = phasenoise.isf_from_kicks(reference, kicked, kicks, charge, period)
    assert np.all(advanced > 0) and np.all(delayed < 0)


def test_isf_extraction_refuses_a_lost_edge():
    period = 1 / CARRIER
    kicks = 4e-9 + np.arange(6) * 4.2 * period
    reference, kicked = synthetic_record(lambda theta: 0.5, 1e-15, 58e-15, period, kicks)
    kicked = kicked + 0.4 * period
    with pytest.raises(measure.MeasurementError):
        phasenoise.isf_from_kicks(reference, kicked, kicks, 1e-15, period)


# Ring node noise through the impulse sensitivity

def test_white_ring_rate_is_the_mean_square_of_the_weighted_current():
    weights = np.array([[1.0, -1.0, 2.0, 0.0], [0.0, 0.0, 0.0, 0.0]])
    white = np.full((2, 4), 4e-24)
    low = np.repeat(white[:, :, None], 3, axis=2)
    rate = phasenoise.ring_phase_rate(weights, low, white, np.zeros(4))
    assert np.allclose(rate, (1 + 1 + 4 + 0) / 4 * 4e-24)


def test_correlated_sides_add_in_amplitude():
    # Opposite weights and opposite currents on p and n give four times one side
    weights = np.array([[1e13, 1e13], [-1e13, -1e13]])
    white = np.full((2, 2), 1e-24)
    low = np.repeat(white[:, :, None], 2, axis=2)
    together = phasenoise.ring_phase_rate(weights, low, white, np.full(2, -1e-24))
    apart = phasenoise.ring_phase_rate(weights, low, white, np.zeros(2))
    assert together[0] == pytest.approx(2 * apart[0])
    assert apart[0] == pytest.approx(2 * 1e26 * 1e-24)


def test_flicker_reaches_the_phase_through_the_mean_weight():
    # A weight that averages to zero lets no flicker through; a mean weight of 1 lets it all through
    white = np.full((2, 2), 1e-24)
    low = np.zeros((2, 2, 2))
    low[0, :, 0], low[0, :, 1] = 1e-20, 1e-24
    low[1] = 1e-24
    zero_mean = phasenoise.ring_phase_rate(np.array([[1.0, -1.0], [0.0, 0.0]]), low, white, np.zeros(2))
    unit_mean = phasenoise.ring_phase_rate(np.array([[1.0, 1.0], [0.0, 0.0]]), low, white, np.zeros(2))
    assert zero_mean[0] == pytest.approx(1e-24)
    assert unit_mean[0] == pytest.approx(1e-20, rel=1e-3)


# Noise files

def test_noise_file_gives_each_device_total():
    vectors = phasenoise.read_raw(CASES / "noise_two_devices.raw")
    spectra = phasenoise.device_spectra(vectors, "xvco")
    print({name: value.tolist() for name, value in spectra.items()})
    assert set(spectra) == {"xmta", "xqap", "bench.r1"}
    assert spectra["xmta"] == pytest.approx([9e-16, 25e-18])
    assert spectra["xqap"] == pytest.approx([16e-16, 144e-18])


@pytest.mark.parametrize("name", ["noise_missing.raw", "noise_garbled.raw", "noise_truncated.raw"])
def test_missing_or_garbled_noise_file_fails(name):
    with pytest.raises(phasenoise.NoiseFileError):
        phasenoise.read_raw(CASES / name)


def test_devices_that_do_not_add_up_fail():
    vectors = phasenoise.read_raw(CASES / "noise_unbalanced.raw")
    with pytest.raises(phasenoise.NoiseFileError, match="adds up"):
        phasenoise.device_spectra(vectors, "xvco")


# Trim as the logic picks it

@pytest.mark.parametrize("difference, trim", [(39, 8), (46, 6), (36, 10), (40, 8), (70, 1), (22, 21)])
def test_trim_rounds_as_the_logic_does(difference, trim):
    assert noise.trim_code(difference) == trim
    assert noise.trim_code(difference) == math.floor((2 * 630 + difference) / (2 * difference)) - 8


@pytest.mark.parametrize("difference", [0, -3, 90, 15])
def test_trim_out_of_range_is_a_calibration_failure(difference):
    with pytest.raises(measure.MeasurementError, match="cal_fail"):
        noise.trim_code(difference)


def test_gain_count_counts_fb_edges_in_384_reference_cycles():
    assert noise.gain_count(3.2e9, 32) == 384
    assert noise.gain_count(3.2e9 * 1.0026, 32) == 384
    assert noise.gain_count(3.2e9 * 1.0027, 32) == 385


# Probe copy of the ring

def test_probe_finds_the_ring_parts_by_connectivity():
    text, categories, gate = probe.probe_subckt(VCO)
    assert gate == "pgate"
    assert {categories[name] for name in ("xmtfa", "xmtfb", "xmtfc", "xmtta", "xmttb", "xmttc")} == {"tail"}
    assert {categories[name] for name in ("xqap", "xmlap", "xrlap", "xcap0", "xmsa0")} == {"ring"}
    assert {categories[name] for name in ("xmi1b", "xmi2b", "xrs1", "xmm")} == {"gm"}
    assert {categories[name] for name in ("xma6", "xqr", "xmrt", "xqsw", "xma1")} == {"replica"}
    assert {categories[name] for name in ("xmd", "xmpd")} == {"bias"}
    assert re.search(r"^xmtfa ea_tail gflt ", text, re.M)
    assert re.search(r"^xmtta ea_tail gsum ", text, re.M)
    assert re.search(r"^xmlap ap gate_load vcc ", text, re.M)
    assert re.search(r"^xma6 gate_net ", text, re.M)


def test_probe_does_not_depend_on_device_names():
    renamed = re.sub(r"^X(\w+)", r"Xnew\1", VCO, flags=re.M)
    _, categories, _ = probe.probe_subckt(renamed)
    assert categories["xnewmtfa"] == "tail" and categories["xnewmtta"] == "tail"
    assert categories["xnewma6"] == "replica"


def test_a_tail_in_one_piece_is_sensed():
    whole = VCO.replace("XMTFa ea gflt vss vss", "XMTFa eunused gflt vss vss")
    text, categories, _ = probe.probe_subckt(whole)
    assert categories["xmtta"] == "tail" and categories["xmtfa"] != "tail"
    assert re.search(r"^xmtta ea_tail gsum ", text, re.M)


def test_probe_fails_without_a_tail():
    broken = VCO.replace("XMTFb eb gflt vss vss", "XMTFb ebx gflt vss vss")
    broken = broken.replace("XMTTb eb gsum vss vss", "XMTTb ebx gsum vss vss")
    with pytest.raises(probe.ProbeError, match="eb"):
        probe.probe_subckt(broken)


def test_probe_fails_without_the_load_on_ap():
    broken = VCO.replace("XMLap ap pgate vcc vcc", "XMLap apx pgate vcc vcc")
    with pytest.raises(probe.ProbeError, match="ap"):
        probe.probe_subckt(broken)


def test_probe_fails_on_an_empty_netlist():
    with pytest.raises(probe.ProbeError):
        probe.probe_subckt("* nothing\n")


# Ring symmetry from the ring's own waveforms

RING_LAGS = {"ap": 0, "an": 180, "bp": 300, "bn": 120, "cp": 240, "cn": 60}


def ring_waves(lags_degrees, period=1 / CARRIER, cycles=8, steps=400):
    """Six node waveforms of a ring where node(t) = ap(t + lag), on a tanh-shaped swing."""
    time = np.arange(cycles * steps) * period / steps
    return time, {node: 1.2 + 0.2 * np.tanh(3 * np.sin(2 * math.pi * time / period + math.radians(lag)))
                  for node, lag in lags_degrees.items()}


def test_node_lags_read_the_ring_direction_off_its_waveforms():
    period = 1 / CARRIER
    for lags in (RING_LAGS, {node: (-lag) % 360 for node, lag in RING_LAGS.items()}):
        time, waves = ring_waves(lags)
        measured = phasenoise.node_lags(time, waves, period, 2 * period)
        print({node: round(math.degrees(value), 2) for node, value in measured.items()})
        for node, lag in lags.items():
            assert (math.degrees(measured[node]) - lag + 180) % 360 - 180 == pytest.approx(0, abs=0.2)
        slots = phasenoise.ring_slots(measured, noise.STAGES, noise.LAG_TOLERANCE)
        assert slots == {node: lag // 60 for node, lag in lags.items()}


def test_a_node_behind_ap_lags_by_the_rest_of_the_cycle():
    # bp(t) = ap(t - T/6) is a lag of 300 degrees, not 60
    period = 1 / CARRIER
    time, waves = ring_waves({"ap": 0, "bp": -60})
    measured = phasenoise.node_lags(time, waves, period, 2 * period)
    assert math.degrees(measured["bp"]) == pytest.approx(300, abs=0.2)


@pytest.mark.parametrize("change", [{"bp": 280}, {"bn": 60, "cn": 120}, {"ap": 60, "cn": 0}])
def test_a_ring_that_does_not_repeat_every_sixth_fails(change):
    period = 1 / CARRIER
    time, waves = ring_waves(dict(RING_LAGS, **change))
    measured = phasenoise.node_lags(time, waves, period, 2 * period)
    with pytest.raises(measure.MeasurementError):
        phasenoise.ring_slots(measured, noise.STAGES, noise.LAG_TOLERANCE)


def test_a_flat_or_short_waveform_fails():
    period = 1 / CARRIER
    time, waves = ring_waves(RING_LAGS)
    with pytest.raises(measure.MeasurementError, match="repeats no shift"):
        phasenoise.node_lags(time, dict(waves, cp=np.full_like(time, 1.2)), period, 2 * period)
    with pytest.raises(measure.MeasurementError, match="cover"):
        phasenoise.node_lags(time, waves, period, time[-1] - period)
    with pytest.raises(measure.MeasurementError):
        phasenoise.ring_slots({node: 0.0 for node in ("ap", "an")}, noise.STAGES, noise.LAG_TOLERANCE)


# Node noise sampled from every stage

HELD = 2 * math.pi / 6 * np.arange(8) / 8
LAGS = {node: math.radians(lag) for node, lag in RING_LAGS.items()}


def node_data(p_side, cross=None):
    """White density of each node and of each stage's p less n at the held points, from stage a's p side."""
    white, diff = [], []
    for theta in HELD:
        white.append({node: p_side(theta + LAGS[node]) for node in RING_LAGS})
        stage = {}
        for p, n in noise.STAGES:
            correlated = cross(theta + LAGS[p]) if cross else 0.0
            stage[p] = white[-1][p] + white[-1][n] - 2 * correlated
        diff.append(stage)
    return white, diff


def isf_on(function, points=720):
    phases = 2 * math.pi * np.arange(points) / points
    return dict(phases=phases, sensitivity=function(phases))


def test_samples_cover_the_cycle_evenly_and_keep_each_node_at_its_phase():
    def p_side(phi):
        return 1e-22 * (2 + math.cos(phi % (2 * math.pi)))

    shape = np.array([10.0, 2.0, 1.0])
    white, diff = node_data(p_side)
    low = [{node: shape * level for node, level in point.items()} for point in white]
    samples = phasenoise.stage_samples(HELD, LAGS, noise.STAGES, white, diff, low)
    spacing = np.diff(np.sort(samples["phase"]))
    print(f"{samples['phase'].size} phases, spacing {math.degrees(spacing.min()):.2f} "
          f"to {math.degrees(spacing.max()):.2f} deg")
    assert samples["phase"].size == 48
    assert np.allclose(spacing, 2 * math.pi / 48)
    assert np.allclose(samples["white"][0], [p_side(phi) for phi in samples["phase"]])
    assert np.allclose(samples["white"][1], [p_side(phi + math.pi) for phi in samples["phase"]])
    assert np.allclose(samples["low"][1], np.outer([p_side(phi + math.pi) for phi in samples["phase"]], shape))
    coarse = phasenoise.subset(samples, {0, 4})
    order = np.argsort(coarse["phase"])
    assert np.allclose(coarse["phase"][order], 2 * math.pi * np.arange(12) / 12)
    assert coarse["low"].shape == (2, 12, 3) and coarse["weight_phase"].shape == (2, 12)
    assert np.allclose(coarse["low"][0][order], np.outer([p_side(phi) for phi in coarse["phase"][order]], shape))


def test_48_phases_find_a_narrow_peak_that_12_phases_misjudge():
    # Shot noise peaks ten times the floor for about 15 degrees where the pair balances
    width = math.radians(6.4)

    def p_side(phi):
        offset = (np.asarray(phi) - math.radians(120) + math.pi) % (2 * math.pi) - math.pi
        return 1e-22 * (1 + 9 * np.exp(-0.5 * (offset / width) ** 2))

    def weight(phi):
        return 1e13 * (np.sin(np.asarray(phi) + 0.5) + 0.1)

    fine = 2 * math.pi * np.arange(36000) / 36000
    known = float(np.mean(weight(fine) ** 2 * p_side(fine) + weight(fine + math.pi) ** 2 * p_side(fine + math.pi)))

    white, diff = node_data(p_side)
    samples = phasenoise.stage_samples(HELD, LAGS, noise.STAGES, white, diff)
    isf = isf_on(weight, 2880)
    dense = noise.node_phase_noise(isf, samples, [1e6], stages=1)[0] * (2 * math.pi * 1e6) ** 2
    coarse = noise.node_phase_noise(isf, phasenoise.subset(samples, {0, 4}), [1e6], stages=1)[0] * (2 * math.pi * 1e6) ** 2
    print(f"known rate {known:.4e}, 48 phases {dense:.4e} ({dense / known - 1:+.2%}), "
          f"12 phases {coarse:.4e} ({coarse / known - 1:+.2%})")
    assert dense == pytest.approx(known, rel=0.005)
    assert abs(coarse / known - 1) > 0.15


@pytest.mark.parametrize("fault", ["missing node", "negative", "above full correlation", "short"])
def test_garbled_node_noise_fails(fault):
    white, diff = node_data(lambda phi: 1e-22)
    if fault == "missing node":
        del white[3]["bn"]
    elif fault == "negative":
        white[2]["cp"] = -1e-22
    elif fault == "above full correlation":
        diff[5]["ap"] = -1e-22
    else:
        white = white[:-1]
    with pytest.raises(measure.MeasurementError):
        phasenoise.stage_samples(HELD, LAGS, noise.STAGES, white, diff)


# Tails as ring-node sources

def steered(phi):
    """Share of a hard-switched tail that flows into the p node: all of it while p is on, half at balance."""
    s = np.sin(np.asarray(phi, dtype=float))
    return np.where(np.abs(s) < 1e-9, 0.5, np.where(s > 0, 1.0, 0.0))


def test_a_tail_of_known_white_density_gives_the_hand_figure():
    # The tail's 2e-22 A^2/Hz goes whole into the node that is on; Gamma/q_max = W sin(phi), so
    # the node sees W^2/2 of it on the cycle's mean, as one node with Gamma_rms/q_max = W/sqrt(2)
    tail, amplitude, q_max = 2e-22, 1.2e13, 58e-15
    white, diff = node_data(lambda phi: tail * steered(phi) ** 2,
                            cross=lambda phi: tail * steered(phi) * (1 - steered(phi)))
    samples = phasenoise.stage_samples(HELD, LAGS, noise.STAGES, white, diff)
    isf = isf_on(lambda phi: amplitude * np.sin(phi), 48)
    free = noise.node_phase_noise(isf, samples, [1e6])[0]
    got = 10 * math.log10(free / 2)
    hand = phasenoise.phase_noise_dbc(amplitude / math.sqrt(2) * q_max, tail, q_max, 1e6) + 10 * math.log10(3)
    print(f"three tails as node sources at 1 MHz: {got:.3f} dBc/Hz, {hand:.3f} dBc/Hz by hand")
    assert got == pytest.approx(hand, abs=0.01)


def test_a_tail_split_evenly_between_both_nodes_reaches_no_phase():
    # Half into each node, fully correlated, through opposite weights: common mode only
    isf = isf_on(lambda phi: 1e13 * np.sin(phi), 48)
    free = {}
    for name, cross in (("correlated", 0.25e-22), ("apart", 0.0)):
        white, diff = node_data(lambda phi: 0.25e-22, cross=lambda phi: cross)
        samples = phasenoise.stage_samples(HELD, LAGS, noise.STAGES, white, diff)
        free[name] = noise.node_phase_noise(isf, samples, [1e6])[0]
    print(f"tail split evenly: {free['correlated']:.3e} rad^2/Hz, {free['apart']:.3e} if the halves were apart")
    assert free["correlated"] < 1e-9 * free["apart"]


def held_entries(tail_spectrum, sweep, points=3):
    empty = np.zeros_like(sweep)
    groups = dict(ring=empty, tail=tail_spectrum, gm=empty, replica=empty, bias=empty, bench=empty)
    return [dict(f=(sweep, dict(groups))) for _ in range(points)]


def test_only_the_tails_flicker_goes_through_the_frequency_sensitivity():
    sweep = np.logspace(4, math.log10(50e6), 19)
    slope, level = 1.2e7, 1.1
    free, _ = noise.bias_path_noise(sweep, held_entries(slope / sweep + level, sweep))
    expected = slope / sweep / sweep ** 2
    print(f"tail flicker through the sensitivity at 10 kHz: {free['bias'][0]:.4e} against {expected[0]:.4e} rad^2/Hz")
    assert np.allclose(free["bias"], expected, rtol=1e-6)


# Pump noise gated by the detector's on-time

SWEEP = np.logspace(4, math.log10(50e6), 19)


@pytest.mark.parametrize("duty", [0.08, 0.3])
def test_gated_white_scales_by_the_duty_and_flicker_by_its_square(duty):
    white = np.full_like(SWEEP, 4e-22)
    flicker = 4e-16 / SWEEP
    both = white + flicker
    got_white = phasenoise.gated_psd(SWEEP, white, duty, SWEEP)
    got_flicker = phasenoise.gated_psd(SWEEP, flicker, duty, SWEEP)
    got_both = phasenoise.gated_psd(SWEEP, both, duty, SWEEP)
    print(f"duty {duty}: white x{got_white[0] / white[0]:.5f}, flicker x{got_flicker[0] / flicker[0]:.6f}")
    assert np.allclose(got_white, duty * white, rtol=1e-6)
    assert np.allclose(got_flicker, duty ** 2 * flicker, rtol=1e-6)
    assert np.allclose(got_both, duty * white + duty ** 2 * flicker, rtol=1e-6)


def test_the_split_finds_the_corner_of_flicker_and_white():
    slope, white = 3e-16, 2e-22
    a, b = phasenoise.split_flicker(SWEEP, slope / SWEEP + white)
    assert a == pytest.approx(slope, rel=1e-6) and b == pytest.approx(white, rel=1e-6)
    assert a / b == pytest.approx(1.5e6, rel=1e-6)


@pytest.mark.parametrize("fault", ["zero", "nan", "length", "two points", "duty"])
def test_a_garbled_spectrum_or_duty_fails(fault):
    psd = 4e-16 / SWEEP + 4e-22
    frequencies, duty = SWEEP, 0.08
    if fault == "zero":
        psd = psd.copy()
        psd[4] = 0.0
    elif fault == "nan":
        psd = psd.copy()
        psd[7] = float("nan")
    elif fault == "length":
        frequencies = SWEEP[:-1]
    elif fault == "two points":
        frequencies, psd = SWEEP[:2], psd[:2]
    else:
        duty = 0.0
    with pytest.raises(measure.MeasurementError):
        phasenoise.gated_psd(frequencies, psd, duty, SWEEP)


# Two loop gains

@pytest.mark.parametrize("figures, held", [
    ({1.0: 7.2, 0.8: 7.9}, (0.8, 7.9)),
    ({0.8: 7.9, 1.0: 7.2}, (0.8, 7.9)),
    ({1.0: 7.9, 0.8: 7.2}, (1.0, 7.9)),
    ({0.8: 7.2, 1.0: 7.9}, (1.0, 7.9)),
])
def test_the_larger_of_two_loops_is_held(figures, held):
    assert phasenoise.larger_jitter(figures) == held


@pytest.mark.parametrize("figures", [{}, {1.0: 7.2, 0.8: float("nan")}, {1.0: None, 0.8: 7.2}, {1.0: -1.0}])
def test_a_missing_loop_figure_fails(figures):
    with pytest.raises(measure.MeasurementError):
        phasenoise.larger_jitter(figures)


def test_the_weaker_loop_scales_both_pumps_and_passes_more_ring_noise():
    loop = plan_loop()
    weak = noise.scaled_loop(loop, 0.8)
    assert weak.i_int == pytest.approx(0.8 * loop.i_int) and weak.i_prop == pytest.approx(0.8 * loop.i_prop)
    assert (weak.k_int, weak.k_prop, weak.r, weak.c1, weak.c2, weak.n) == \
        (loop.k_int, loop.k_prop, loop.r, loop.c1, loop.c2, loop.n)
    frequencies = phasenoise.grid(10e3, 50e6)
    ring = 1e-3 / frequencies ** 2
    jitter = {}
    for name, each in (("model", loop), ("weak", weak)):
        error, _ = phasenoise.transfers(each, frequencies)
        jitter[name] = phasenoise.jitter_seconds(frequencies, ring * np.abs(error) ** 2, CARRIER)
    print(f"ring-shaped jitter: {seconds_to_ps(jitter['model']):.3f} ps at the model's gain, "
          f"{seconds_to_ps(jitter['weak']):.3f} ps at 0.8 of it")
    assert weak.bandwidth_and_peaking()[0] < loop.bandwidth_and_peaking()[0]
    assert jitter["weak"] > jitter["model"]


# Budget from held-point records like the bench's

def held_records(sweep):
    records = []
    for theta in HELD:
        record = dict(low={}, white={}, diff={}, sweep=sweep)
        for node, lag in LAGS.items():
            on = float(steered(theta + lag))
            record["white"][node] = dict(ring=4e-22, tail=2e-22 * on ** 2, gm=1e-24, replica=1e-24, bias=1e-24, bench=0.0)
            record["low"][node] = {group: np.full_like(sweep, value) + (1e-17 / sweep if group == "ring" else 0.0)
                                   for group, value in record["white"][node].items()}
        for p, n in noise.STAGES:
            record["diff"][p] = {group: record["white"][p][group] + record["white"][n][group]
                                 for group in record["white"][p]}
            record["diff"][p]["tail"] = 2e-22 * (float(steered(theta + LAGS[p])) - float(steered(theta + LAGS[n]))) ** 2
        spectra = dict(ring=np.zeros_like(sweep), tail=1e7 / sweep + 1.0, gm=np.full_like(sweep, 2.0),
                       replica=np.full_like(sweep, 3.0), bias=np.full_like(sweep, 0.5), bench=np.zeros_like(sweep))
        record["f"] = (sweep, spectra)
        records.append(record)
    return records


def test_the_budget_adds_every_source_as_power_at_both_loops():
    sweep = np.logspace(4, math.log10(50e6), 19)
    frequencies = phasenoise.grid(10e3, 50e6)
    records = held_records(sweep)
    isf = isf_on(lambda phi: 1e13 * np.sin(phi + 0.3), 720)
    free, _ = noise.bias_path_noise(frequencies, records)
    for group in ("ring", "tail"):
        samples = noise.node_samples(records, HELD, LAGS, group, frequencies if group == "ring" else None)
        free[group] = noise.node_phase_noise(isf, samples, frequencies)
    pump = np.full_like(sweep, 1e-22) + 1e-18 / sweep
    pumps = noise.gated_pumps({"int": (sweep, pump), "prop": (sweep, 4 * pump)}, 0.8e-9, frequencies)
    results = {}
    for gain in noise.LOOP_GAINS:
        loop = noise.scaled_loop(plan_loop(), gain)
        results[gain] = noise.locked(loop, frequencies, free, pumps, 1e-14, 300.0, 32, CARRIER)
        parts = results[gain]["jitter"]
        print(f"loop gain {gain}: " + ", ".join(f"{k} {seconds_to_ps(v):.3f}" for k, v in parts.items())
              + f", total {seconds_to_ps(results[gain]['total']):.3f} ps")
        assert set(parts) == {"ring", "tail", "gm", "replica", "bias", "pump", "resistor", "edge_allowance"}
        assert results[gain]["total"] == pytest.approx(math.sqrt(sum(v ** 2 for v in parts.values())), rel=1e-9)
    held, total = phasenoise.larger_jitter({gain: r["total"] for gain, r in results.items()})
    assert total == max(r["total"] for r in results.values())


# Newton start of the device-noise deck

def test_newton_failure_is_read_from_the_gmin_note():
    failed = ("Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n"
              "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
              "No. of Data Rows : 1\n")
    converged = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"
    assert noise.newton_failed(failed)
    assert not noise.newton_failed(converged)
    with pytest.raises(spice.SimulationError):
        noise.newton_failed("Error: no such vector\n")
