# Phase-noise arithmetic, impulse sensitivity, noise files and the probe copy of the ring

import math
import re
from pathlib import Path

import numpy as np
import pytest

import noise
from loopmodel import plan_loop
from pllbench import measure, phasenoise, probe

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
