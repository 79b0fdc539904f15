# Model bench measurements against known answers

import math
import subprocess

import numpy as np
import pytest

from pllbench import measure, modelbench, spice


def contract_values():
    values = {key: 1.0 for key in modelbench.PARAMETER_KEYS}
    values.update(f_ref_hz=100e6, i_hold_a=-35e-9, pump_mismatch=-0.02, k_band=4)
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    modelbench.write_parameters(path, contract_values(), "corner typ\nN = 32")
    text = path.read_text()
    assert text.startswith("# corner typ\n# N = 32\n")
    print(f"parameter file has {len(text.splitlines())} lines")
    values = modelbench.read_parameters(path)
    assert len(values) == len(modelbench.PARAMETER_KEYS) == 6 + 16 + 4 + 64 + 13
    assert values["i_hold_a"] == -35e-9 and values["pump_mismatch"] == -0.02


def test_parameter_file_refuses_missing_unknown_and_garbled(tmp_path):
    values = contract_values()
    del values["t_fb_delay_s"]
    with pytest.raises(measure.MeasurementError):
        modelbench.write_parameters(tmp_path / "a", values)
    values = contract_values()
    values["t_extra_s"] = 1.0
    with pytest.raises(measure.MeasurementError):
        modelbench.write_parameters(tmp_path / "b", values)
    values = contract_values()
    values["r_ohm"] = float("nan")
    with pytest.raises(measure.MeasurementError):
        modelbench.write_parameters(tmp_path / "c", values)

    good = tmp_path / "good"
    modelbench.write_parameters(good, contract_values())
    text = good.read_text()
    for name, bad in (("repeated", text + "r_ohm 2700\n"), ("garbled", text.replace("r_ohm 1", "r_ohm 1k")),
                      ("missing", text.replace("c2_f 1\n", "")), ("unknown", text + "nokit_v 1\n")):
        path = tmp_path / name
        path.write_text(bad)
        with pytest.raises(measure.MeasurementError):
            modelbench.read_parameters(path)


def test_pump_currents_and_signed_mismatch():
    values = {}
    for code in range(32):
        unit = 0.75e-6 * (8 + code)
        values[f"up_int_{code}"] = 1.05 * unit
        values[f"dn_int_{code}"] = -0.95 * unit
        values[f"up_prop_{code}"] = 8 * unit
        values[f"dn_prop_{code}"] = -8 * unit
    i_int, i_prop, mismatch = modelbench.pump_currents(values)
    assert i_int[8] == pytest.approx(12e-6) and i_prop[8] == pytest.approx(96e-6)
    assert mismatch == pytest.approx(0.10)

    # DN stronger than UP reads negative
    values["up_int_8"], values["dn_int_8"] = 0.95 * 12e-6, -1.05 * 12e-6
    assert modelbench.pump_currents(values)[2] == pytest.approx(-0.10)

    # A DN current of the wrong sign fails
    values["dn_int_3"] = +1e-6
    with pytest.raises(measure.MeasurementError):
        modelbench.pump_currents(values)


def test_worst_hold_current_in_both_orders():
    downward = [-40e-9, -45e-9]
    upward = [-38e-9, 5e-9]
    for sweeps in ([downward, upward], [upward, downward]):
        most_up, most_down = modelbench.worst_hold(sweeps)
        assert most_up == 5e-9 and most_down == -45e-9
    with pytest.raises(measure.MeasurementError):
        modelbench.worst_hold([[float("nan")]])


def test_preset_resistance():
    # 800 ohm to vref, 1.2 kohm to vlo and 900 ohm to vhi; the largest is kept
    values = {}
    for code, resistance, target in ((1, 800.0, 0.41), (2, 1200.0, 0.30), (3, 900.0, 0.50)):
        for index, point in enumerate(modelbench.PRESET_POINTS[code]):
            values[f"preset{code}_{index}"] = (target - point) / resistance
    largest, each = modelbench.preset_resistance(values)
    assert largest == pytest.approx(1200.0) and each[1] == pytest.approx(800.0)

    # A switch that pushes vint away from its target fails
    values["preset2_0"], values["preset2_1"] = values["preset2_1"], values["preset2_0"]
    with pytest.raises(measure.MeasurementError):
        modelbench.preset_resistance(values)


def test_window_threshold():
    widths = modelbench.WINDOW_WIDTHS
    flags = [width > 0.43e-9 for width in widths]
    assert modelbench.window_threshold(widths, flags) == pytest.approx(0.44e-9)
    with pytest.raises(measure.MeasurementError):
        modelbench.window_threshold(widths, [True] * len(widths))
    with pytest.raises(measure.MeasurementError):
        modelbench.window_threshold(widths, [False] * len(widths))
    broken = list(flags)
    broken[-3] = False
    with pytest.raises(measure.MeasurementError):
        modelbench.window_threshold(widths, broken)


def test_chain_delay_of_known_stages():
    # Ring at 3.2 GHz, div4 40 ps behind, converter 150 ps behind that, fb 120 ps behind the converter
    step = 0.5e-12
    time = np.arange(0, 40e-9, step)
    ring_period = 1 / 3.2e9

    def square(period, delay):
        return np.sin(2 * math.pi * (time - delay) / period)

    tap = square(ring_period, 0.0)
    div4 = square(4 * ring_period, 40e-12 + ring_period / 2)
    clk = 0.6 + 0.6 * np.tanh(5 * square(4 * ring_period, 190e-12 + ring_period / 2))
    fb_phase = ((time - 310e-12 - ring_period / 2) % (32 * ring_period)) < 16 * ring_period
    fb = 1.2 * fb_phase.astype(float)
    total, stages = modelbench.chain_delay(time, tap, div4, clk, fb, 1.2, 5e-9)
    print(f"stages {[round(s * 1e12, 1) for s in stages]} ps")
    assert stages[0] == pytest.approx(40e-12, abs=1e-12)
    assert stages[1] == pytest.approx(150e-12, abs=1e-12)
    assert stages[2] == pytest.approx(120e-12, abs=2e-12)
    assert total == pytest.approx(310e-12, abs=3e-12)


def test_stage_delay_needs_edges():
    with pytest.raises(measure.MeasurementError):
        modelbench.stage_delay([1e-9, 2e-9], [0.5e-9])


def ring_case():
    # 16 bands 4% apart from 3.9 GHz, kept band 4, gain 1.7 GHz/V, no curvature
    table = [3.9e9 / 1.04 ** band for band in range(16)]
    vref = 0.41
    curve = [table[4] + 1.7e9 * (v - vref) for v in (0.3, 0.4, 0.5)]
    return dict(vref=vref, curve=curve, table=[t * curve[1] / table[4] for t in table], band=4, k_prop=1.6e9)


def test_ring_parameters_move_the_table_to_vref():
    ring_model = modelbench.ring_parameters(ring_case())
    assert ring_model["band_hz"][4] == pytest.approx(3.9e9 / 1.04 ** 4, rel=1e-9)
    assert ring_model["band_hz"][0] == pytest.approx(3.9e9, rel=1e-9)
    assert ring_model["k_int"] == pytest.approx(1.7e9, rel=1e-9)
    assert abs(ring_model["curve"]) < 1e-3


def test_locked_gains_scale_with_the_band():
    ring_model = modelbench.ring_parameters(ring_case())
    table = ring_model["band_hz"]
    offset, gain_int, gain_prop = modelbench.locked_gains(ring_model, 4, 32)
    assert offset == pytest.approx((3.2e9 - table[4]) / 1.7e9, rel=1e-6)
    assert gain_int == pytest.approx(1.7e9) and gain_prop == pytest.approx(1.6e9)

    # One band slower: gains shrink by 4% and vint sits higher
    slower_offset, slower_int, _ = modelbench.locked_gains(ring_model, 5, 32)
    assert slower_int == pytest.approx(1.7e9 / 1.04, rel=1e-9)
    assert slower_offset > offset

    # A falling tuning curve fails
    falling = dict(ring_model, k_int=-1.7e9)
    with pytest.raises(measure.MeasurementError):
        modelbench.locked_gains(falling, 4, 32)


def test_parse_testbench():
    text = ("cold start\nlock_time_us = 17.5\nband = 4\ntrim = 8\ncal_fail = 0\ngain_count = 41\n"
            "holdover_rise_pct = -0.12\nholdover_dev_pct = 0.8\nlocked_freq_hz = 3.2e9\nrunt_rise_pct = 0.28\n")
    figures = modelbench.parse_testbench(text)
    assert figures["holdover_rise_pct"] == -0.12 and figures["trim"] == 8
    with pytest.raises(measure.MeasurementError):
        modelbench.parse_testbench(text.replace("trim = 8\n", ""))
    with pytest.raises(measure.MeasurementError):
        modelbench.parse_testbench(text + "band = 5\n")
    with pytest.raises(measure.MeasurementError):
        modelbench.parse_testbench(text.replace("= 17.5", "= x"))


def test_parse_values_needs_every_name_once():
    text = "up_int_0 = 6.1e-06\nnoise line\ndn_int_0 = -5.9e-06\n"
    assert modelbench.parse_values(text, ["up_int_0", "dn_int_0"])["dn_int_0"] == -5.9e-06
    with pytest.raises(spice.SimulationError):
        modelbench.parse_values(text, ["up_int_0", "up_prop_0"])
    with pytest.raises(spice.SimulationError):
        modelbench.parse_values(text + "up_int_0 = 1\n", ["up_int_0"])


def test_ratio_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RATIO", raising=False)
    with pytest.raises(RuntimeError):
        modelbench.ratio()
    monkeypatch.setenv("SIGNOFF_RATIO", "28.0")
    assert modelbench.ratio() == 28
    monkeypatch.setenv("SIGNOFF_RATIO", "30")
    with pytest.raises(RuntimeError):
        modelbench.ratio()



def test_hold_points_cover_the_window():
    assert modelbench.HOLD_POINTS == [0.25, 0.4, 0.55]



def test_pump_step_that_is_not_a_dc_point_fails():
    values = {}
    for code in range(32):
        unit = 0.75e-6 * (8 + code)
        values.update({f"up_int_{code}": unit, f"dn_int_{code}": -unit, f"up_prop_{code}": 8 * unit,
                       f"dn_prop_{code}": -8 * unit})
    values["up_int_19"] *= 1.06
    with pytest.raises(measure.MeasurementError):
        modelbench.pump_currents(values)


def linear_pumps(prop_factor=8.0):
    values = {}
    for code in range(32):
        unit = 0.75e-6 * (8 + code)
        values.update({f"up_int_{code}": unit, f"dn_int_{code}": -unit, f"up_prop_{code}": prop_factor * unit,
                       f"dn_prop_{code}": -prop_factor * unit})
    return values


def test_proportional_step_that_is_not_a_dc_point_fails():
    modelbench.pump_currents(linear_pumps())

    # A proportional pump 6.5 times the integral at code 31 only, against 8 below
    values = linear_pumps()
    for kind in ("up", "dn"):
        values[f"{kind}_prop_31"] *= 6.5 / 8
    with pytest.raises(measure.MeasurementError, match="proportional"):
        modelbench.pump_currents(values)


FALLBACK_LOG = """Circuit: * Pump currents at every trim code
solve first
Note: Transient op started
Note: Transient op finished successfully
solve dn_0
solve dn_1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Transient op started
Note: Transient op finished successfully
solve dn_2
solve up_5
Note: Transient op started
"""


def test_fallen_solves_are_placed_by_their_marks():
    assert modelbench.fallen_solves(FALLBACK_LOG) == ["first", "dn_1", "up_5"]
    assert modelbench.fallen_solves("solve dn_0\nsolve dn_1\n") == []


def test_fallback_before_any_mark_fails():
    with pytest.raises(spice.SimulationError):
        modelbench.fallen_solves("Note: Transient op started\nsolve dn_0\n")
    with pytest.raises(spice.SimulationError):
        modelbench.fallen_solves("solve \nNote: Transient op started\n")


def test_neighbour_is_the_nearest_good_code():
    assert modelbench.neighbour(5, [5]) == 4
    assert modelbench.neighbour(5, [4, 5]) == 6
    assert modelbench.neighbour(5, [5, 6]) == 4
    assert modelbench.neighbour(0, [0]) == 1
    assert modelbench.neighbour(31, [30, 31]) == 29
    with pytest.raises(spice.SimulationError):
        modelbench.neighbour(1, [0, 1], codes=2)


def raw_text(nodes):
    lines = ["Title: * pump", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(nodes)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(nodes)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value:.6e}" for value in nodes.values())]
    return "\n".join(lines) + "\n"


def fake_pump_runs(monkeypatch, tmp_path, retry_falls_back):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "deck_head", lambda title: f"* {title}\n")
    values = linear_pumps()
    values["dn_int_5"] = -1e-6
    decks = {}

    def run(deck, name, folder=None, ordered=False):
        decks[name] = (deck, ordered)
        if name == "pump_trims":
            (tmp_path / "pump_trims.values").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))
            (tmp_path / "pump_dn_4.raw").write_text(raw_text({"vref": 0.4, "xpump.net1": 0.812}))
            return "solve first\nsolve dn_4\nsolve dn_5\nNote: Transient op started\nsolve dn_6\n"
        (tmp_path / f"{name}.values").write_text(f"dn_int_5 = {-0.75e-6 * 13}\ndn_prop_5 = {-6e-6 * 13}\n")
        return "Note: Transient op started\n" if retry_falls_back else ""

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_a_fallen_pump_solve_is_solved_again_from_its_neighbour(monkeypatch, tmp_path):
    decks = fake_pump_runs(monkeypatch, tmp_path, retry_falls_back=False)
    i_int, _, _ = modelbench.measure_pumps(1.2, 1.5, 0.42)
    assert decks["pump_trims"][1], "the trim deck must run with its log in order"
    retry = decks["pump_retry_dn_5"][0]
    assert ".nodeset" in retry and "v(xpump.net1)=0.812" in retry and ".options noopiter" not in retry
    assert i_int[5] == pytest.approx(0.75e-6 * 13)


def test_a_pump_solve_that_falls_back_again_fails(monkeypatch, tmp_path):
    fake_pump_runs(monkeypatch, tmp_path, retry_falls_back=True)
    with pytest.raises(spice.SimulationError, match="fallback"):
        modelbench.measure_pumps(1.2, 1.5, 0.42)


def test_keys_match_the_models_own_case():
    # The committed test input of the models holds exactly the keys that the bench writes
    values = modelbench.read_parameters(modelbench.ROOT / "tests/cases/model_nominal.params")
    assert set(values) == set(modelbench.PARAMETER_KEYS)


def test_written_file_is_read_by_the_models(tmp_path):
    program = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "model/pll_params.sv", "tests/cases/params_probe.sv"],
                   cwd=modelbench.ROOT, check=True)
    values = modelbench.read_parameters(modelbench.ROOT / "tests/cases/model_nominal.params")
    values["t_fb_delay_s"] = 4.58e-10
    path = tmp_path / "written.params"
    modelbench.write_parameters(path, values, "written by the bench")
    result = subprocess.run(["vvp", "-n", str(program), f"+params={path}"], capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0 and "t_fb_delay_s = 4.580000e-10" in result.stdout


def hold_stand_in(monkeypatch, calls):
    """Stand in for the hold runs with a current that falls with vint and rises with temperature."""
    def hold_bias(vdd, vcc, temperature):
        calls.append(("bias", temperature))
        return ("bias", temperature)

    def hold_current(vdd, vcc, band, vint, temperature, name, bias):
        assert bias == ("bias", temperature)
        calls.append((name, temperature))
        hot = 0.0 if temperature is None else 1e-9 * temperature
        return {"hold": -30e-9 - 10e-9 * vint + hot, "vlo": 0.3, "vhi": 0.5}

    monkeypatch.setattr(modelbench, "hold_bias", hold_bias)
    monkeypatch.setattr(modelbench, "hold_current", hold_current)
    monkeypatch.setattr(modelbench, "run_values", lambda deck, name, names: {
        f"preset{code}_{index}": 1e-4 * (1 - index) for code in modelbench.PRESET_POINTS for index in (0, 1)})
    monkeypatch.setattr(modelbench, "preset_deck", lambda vdd, vcc: "")


@pytest.mark.parametrize("corner_temperature", ["27", "105"])
def test_hold_solves_the_bias_once_a_temperature(monkeypatch, corner_temperature):
    calls = []
    hold_stand_in(monkeypatch, calls)
    monkeypatch.setenv("SIGNOFF_TEMP", corner_temperature)
    result = modelbench.measure_hold(1.2, 1.5, 4)
    points = len(modelbench.HOLD_POINTS)
    biases = [call for call in calls if call[0] == "bias"]
    runs = [call for call in calls if call[0] != "bias"]
    print(f"corner at {corner_temperature} C: {len(biases)} bias solves, {len(runs)} hold runs")
    if corner_temperature == "105":
        # The hot sweep is the corner's own, so it is not run again
        assert biases == [("bias", None)] and len(runs) == points
        assert result["upward"] == pytest.approx(-30e-9 - 10e-9 * modelbench.HOLD_LOW)
    else:
        assert biases == [("bias", None), ("bias", modelbench.HOT)] and len(runs) == 2 * points
        assert result["upward"] == pytest.approx(-30e-9 - 10e-9 * modelbench.HOLD_LOW + 1e-9 * modelbench.HOT)
    assert result["downward"] == pytest.approx(-30e-9 - 10e-9 * modelbench.HOLD_HIGH)


def test_hold_needs_the_corner_temperature(monkeypatch):
    hold_stand_in(monkeypatch, [])
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(RuntimeError):
        modelbench.measure_hold(1.2, 1.5, 4)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(RuntimeError):
        modelbench.measure_hold(1.2, 1.5, 4)


def test_hold_deck_skips_the_plain_newton_start(monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "deck_head", lambda title: f"* {title}\n")
    monkeypatch.setattr(modelbench, "hold_seed", lambda *args: ".nodeset v(vref)=0.4\n")
    monkeypatch.setattr(modelbench, "run_values", lambda deck, name, names: decks.append(deck) or {})
    modelbench.hold_current(1.2, 1.5, 4, 0.4, modelbench.HOT, "hold_hot_1", ("bias", None))
    deck = decks[0]
    assert ".options noopiter" in deck and f".temp {modelbench.HOT}" in deck
    assert deck.index(".options noopiter") < deck.index(".control") < deck.index("\nop\n")


def test_pump_trim_deck_steps_every_code_without_the_newton_start(monkeypatch):
    monkeypatch.setattr(spice, "deck_head", lambda title: f"* {title}\n")
    deck = modelbench.pump_trim_deck(1.2, 1.5, 0.42)
    control = deck[deck.index(".control"):]
    assert ".options noopiter" in deck[:deck.index(".control")]
    assert control.count("\nop\n") == 1 + 2 * modelbench.TRIM_CODES
    assert "dn_int_31" in control and "up_prop_0" in control


# Pump output range and bias turn-off

def pump_curve(voltage, low, high, current=12e-6):
    """A current flat between low and high that falls linearly to zero over 0.1 V outside."""
    voltage = np.asarray(voltage)
    fall = np.clip((voltage - (low - 0.1)) / 0.1, 0, 1) * np.clip(((high + 0.1) - voltage) / 0.1, 0, 1)
    return current * fall


def test_pump_range_edges_are_found_on_each_side():
    voltage = np.arange(0.0, 1.2001, 0.01)
    current = pump_curve(voltage, 0.2, 0.9)
    print("edges of a pump flat from 0.2 to 0.9 V")
    assert modelbench.output_range_edge(voltage, current, 0.4, "up") == pytest.approx(0.95, abs=0.002)
    assert modelbench.output_range_edge(voltage, current, 0.4, "dn") == pytest.approx(0.15, abs=0.002)
    # The sign of the current does not matter
    assert modelbench.output_range_edge(voltage, -current, 0.4, "dn") == pytest.approx(0.15, abs=0.002)


def test_pump_range_edges_of_unequal_sides_keep_their_side():
    voltage = np.arange(0.0, 1.2001, 0.01)
    current = pump_curve(voltage, 0.35, 0.6)
    assert modelbench.output_range_edge(voltage, current, 0.4, "up") == pytest.approx(0.65, abs=0.002)
    assert modelbench.output_range_edge(voltage, current, 0.4, "dn") == pytest.approx(0.30, abs=0.002)


def test_pump_range_refuses_a_sweep_that_misses_the_edge_or_is_garbled():
    voltage = np.arange(0.0, 0.7001, 0.01)
    with pytest.raises(measure.MeasurementError):
        modelbench.output_range_edge(voltage, pump_curve(voltage, 0.2, 0.9), 0.4, "up")
    with pytest.raises(measure.MeasurementError):
        modelbench.output_range_edge(voltage[::-1], pump_curve(voltage, 0.2, 0.5), 0.4, "up")
    with pytest.raises(measure.MeasurementError):
        modelbench.output_range_edge(voltage, np.zeros_like(voltage), 0.4, "dn")
    with pytest.raises(measure.MeasurementError):
        modelbench.output_range_edge(voltage, pump_curve(voltage, 0.2, 0.5), 0.9, "up")


def test_turn_off_time_of_a_known_decay():
    time = np.arange(0.0, 200e-9, 0.1e-9)
    # 100 uA until 60 ns, then an exponential decay with a 10 ns time constant: half at 66.93 ns
    current = np.where(time < 60e-9, 100e-6, 100e-6 * np.exp(-(time - 60e-9) / 10e-9))
    print("turn-off of a current held 40 ns after en")
    assert modelbench.turn_off_time(time, current, 20e-9) == pytest.approx(60e-9 + 10e-9 * math.log(2), abs=0.1e-9)
    assert modelbench.turn_off_time(time, -current, 20e-9) == pytest.approx(66.93e-9, abs=0.1e-9)


def test_turn_off_time_refuses_a_current_that_stays_or_a_bad_run():
    time = np.arange(0.0, 200e-9, 0.1e-9)
    with pytest.raises(measure.MeasurementError):
        modelbench.turn_off_time(time, np.full_like(time, 1e-4), 20e-9)
    with pytest.raises(measure.MeasurementError):
        modelbench.turn_off_time(time, np.full_like(time, 1e-4), 300e-9)
    with pytest.raises(measure.MeasurementError):
        modelbench.turn_off_time(time[::-1], np.full_like(time, 1e-4), 20e-9)


# Longest lone pulse with clip high

def gate_levels(time, spans):
    return np.where(np.any([(time >= a) & (time < b) for a, b in spans], axis=0), 1.2, 0.0)


def test_longest_lone_picks_the_widest_lone_part_in_either_order():
    time = np.arange(0.0, 40e-9, 5e-12)
    # UP alone 0.3 ns then both for 0.8 ns; then UP alone 0.45 ns; then a clipped 0.2 ns
    up = gate_levels(time, [(1e-9, 2.1e-9), (10e-9, 11.25e-9), (20e-9, 20.2e-9)])
    dn = gate_levels(time, [(1.3e-9, 2.1e-9), (10.45e-9, 11.25e-9)])
    print("lone parts of 0.3, 0.45 and 0.2 ns")
    assert modelbench.longest_lone(time, up, dn, 0.6) == pytest.approx(0.45e-9, abs=10e-12)
    up_late = gate_levels(time, [(1e-9, 1.45e-9), (10e-9, 10.3e-9)])
    assert modelbench.longest_lone(time, up_late, np.zeros_like(time), 0.6) == pytest.approx(0.45e-9, abs=10e-12)
    # DN is never alone here, so its side has no lone pulse
    with pytest.raises(measure.MeasurementError):
        modelbench.longest_lone(time, dn, up, 0.6)


def test_longest_lone_interpolates_between_coarse_samples():
    # Gates with 40 ps edges sampled every 20 ps: UP rises through 0.6 V at 1.013 ns, DN at
    # 1.320 ns, so UP is alone for 0.307 ns; a span open at the first sample is left out
    time = np.arange(0.0, 5e-9, 20e-12)

    def gate(rise, fall):
        return np.clip((time - rise) / 40e-12 + 0.5, 0, 1) * np.clip((fall - time) / 40e-12 + 0.5, 0, 1) * 1.2

    up = gate(1.013e-9, 2.5e-9)
    dn = gate(1.320e-9, 2.5e-9)
    print("lone UP of 0.307 ns at a 20 ps step")
    assert modelbench.longest_lone(time, up, dn, 0.6) == pytest.approx(0.307e-9, abs=1e-12)
    early = gate(-1e-9, 0.8e-9)
    assert modelbench.longest_lone(time, np.maximum(up, early), dn, 0.6) == pytest.approx(0.307e-9, abs=1e-12)
    # The order of the gates matters: DN is never alone
    with pytest.raises(measure.MeasurementError):
        modelbench.longest_lone(time, dn, up, 0.6)


def test_longest_lone_refuses_no_pulse_or_a_garbled_run():
    time = np.arange(0.0, 10e-9, 5e-12)
    with pytest.raises(measure.MeasurementError):
        modelbench.longest_lone(time, np.zeros_like(time), np.zeros_like(time), 0.6)
    with pytest.raises(measure.MeasurementError):
        modelbench.longest_lone(time[::-1], gate_levels(time, [(1e-9, 2e-9)]), np.zeros_like(time), 0.6)


# Bands and trim codes that the logic can reach

def nominal_ring():
    # The logic's nominal ring: 1.64 GHz/V, no curvature, band 4 at 3.2 GHz
    table = [None] * 16
    table[4], table[5] = 3.2e9, 3.0e9
    return dict(band_hz=table, k_band=4, k_int=1.64e9, curve=0.0, vref=0.4)


def test_trim_for_count_follows_the_logic():
    # 16 x 39.4 counts over 39.4 counts is 16, code 8; 57 counts round 11.05 to 11, code 3
    assert modelbench.trim_for_count(39) == 8
    assert modelbench.trim_for_count(57) == 3
    assert modelbench.trim_for_count(79) == 0
    assert modelbench.trim_for_count(16) == 31
    # A gain too large, too small or falling fails calibration
    for count in (90, 15, 0, -40):
        assert modelbench.trim_for_count(count) is None


def test_gain_count_of_the_nominal_ring():
    ring_model = nominal_ring()
    assert modelbench.gain_count(ring_model, 4, 0.3, 0.5, 32) == pytest.approx(39.36, abs=1e-6)
    # The slower band scales the gain, and vlo and vhi swapped give a falling count
    assert modelbench.gain_count(ring_model, 5, 0.3, 0.5, 32) == pytest.approx(39.36 * 3.0 / 3.2, abs=1e-6)
    assert modelbench.gain_count(ring_model, 4, 0.5, 0.3, 32) == pytest.approx(-39.36, abs=1e-6)
    assert modelbench.gain_count(ring_model, 4, 0.3, 0.5, 24) == pytest.approx(39.36 * 32 / 24, abs=1e-6)


def test_reachable_trims_cover_the_counts_about_the_ideal():
    ring_model = nominal_ring()
    # 39.36 counts: 37 to 42 are reachable, which set codes 9 to 7
    codes = modelbench.reachable_trims(ring_model, {4}, 0.3, 0.5, 32)
    print(f"codes {sorted(codes)}")
    assert codes == {modelbench.trim_for_count(count) for count in range(37, 43)} == {7, 8, 9}
    both = modelbench.reachable_trims(ring_model, {4, 5}, 0.3, 0.5, 32)
    assert both > codes and 10 in both
    # Twice the gain moves every code down, and a falling gain reaches none
    double = dict(ring_model, k_int=2 * 1.64e9)
    assert max(modelbench.reachable_trims(double, {4}, 0.3, 0.5, 32)) < 3
    assert modelbench.reachable_trims(ring_model, {4}, 0.5, 0.3, 32) == set()


def test_pump_codes_hold_the_reset_code_and_three_codes():
    assert modelbench.pump_codes({3, 4}) == [3, 4, 8]
    assert modelbench.pump_codes(set()) == [7, 8, 9]
    assert modelbench.pump_codes({8}) == [7, 8, 9]
    assert modelbench.pump_codes({9, 2}) == [2, 8, 9]


def test_pump_currents_of_some_codes_check_steps_per_code():
    values = linear_pumps()
    i_int, i_prop, _ = modelbench.pump_currents(values, [3, 4, 8])
    assert sorted(i_int) == [3, 4, 8] and i_int[3] == pytest.approx(0.75e-6 * 11)
    assert i_prop[8] == pytest.approx(8 * 0.75e-6 * 16)

    # A step per code far from the others fails in either order of the codes
    for code in (3, 8):
        broken = dict(values)
        broken[f"up_int_{code}"] *= 1.3
        broken[f"dn_int_{code}"] *= 1.3
        with pytest.raises(measure.MeasurementError):
            modelbench.pump_currents(broken, [3, 4, 8])

    # Two codes give one step, which nothing can be checked against, and the reset code is needed
    with pytest.raises(measure.MeasurementError):
        modelbench.pump_currents(values, [4, 8])
    with pytest.raises(measure.MeasurementError):
        modelbench.pump_currents(values, [3, 4, 5])


def test_pump_trim_deck_of_some_codes(monkeypatch):
    monkeypatch.setattr(spice, "deck_head", lambda title: f"* {title}\n")
    deck = modelbench.pump_trim_deck(1.2, 1.5, 0.42, [3, 4, 8])
    control = deck[deck.index(".control"):]
    assert control.count("\nop\n") == 1 + 2 * 3
    assert "dn_int_3" in control and "up_prop_8" in control and "dn_int_5" not in control


def test_neighbour_among_the_solved_codes():
    assert modelbench.neighbour(4, [4], [3, 4, 8]) == 3
    assert modelbench.neighbour(4, [3, 4], [3, 4, 8]) == 8
    with pytest.raises(spice.SimulationError):
        modelbench.neighbour(4, [3, 4, 8], [3, 4, 8])


def sparse_values():
    values = contract_values()
    for band in (0, 1, 2, 3, 6, 7):
        values[f"band_hz_{band}"] = None
    for code in range(32):
        if code not in (3, 4, 8):
            values[f"i_int_a_{code}"] = values[f"i_prop_a_{code}"] = None
    return values


def test_parameter_file_marks_what_was_not_measured(tmp_path):
    path = tmp_path / "model.params"
    modelbench.write_parameters(path, sparse_values())
    text = path.read_text()
    assert "band_hz_0 none\n" in text and "i_prop_a_9 none\n" in text and "band_hz_4 1\n" in text
    values = modelbench.read_parameters(path)
    assert values["band_hz_0"] is None and values["i_int_a_31"] is None and values["i_int_a_3"] == 1.0


@pytest.mark.parametrize("change", [
    lambda v: v.update(r_ohm=None),                         # only bands and codes may be left out
    lambda v: v.update(band_hz_4=None),                     # the kept band
    lambda v: v.update(i_int_a_8=None, i_prop_a_8=None),    # the reset code
    lambda v: v.update(i_prop_a_3=None),                    # one pump of a code
])
def test_parameter_file_refuses_what_must_be_measured(tmp_path, change):
    values = sparse_values()
    change(values)
    with pytest.raises(measure.MeasurementError):
        modelbench.write_parameters(tmp_path / "model.params", values)

    # The same file written by hand is refused on reading
    text = "".join(f"{key} {'none' if values[key] is None else values[key]}\n" for key in modelbench.PARAMETER_KEYS)
    (tmp_path / "hand.params").write_text(text)
    with pytest.raises(measure.MeasurementError):
        modelbench.read_parameters(tmp_path / "hand.params")


def test_read_parameters_refuses_none_for_other_keys(tmp_path):
    path = tmp_path / "model.params"
    modelbench.write_parameters(path, sparse_values())
    (tmp_path / "bad.params").write_text(path.read_text().replace("c1_f 1\n", "c1_f none\n"))
    with pytest.raises(measure.MeasurementError):
        modelbench.read_parameters(tmp_path / "bad.params")


# Bisection of the phase detector's widths

def test_bisect_finds_each_threshold_in_few_calls():
    thresholds = {"a": 6, "b": 15}
    calls = []

    def probe(pairs):
        calls.append(list(pairs))
        return [index >= thresholds[key] for key, index in pairs]

    bounds, flags = modelbench.bisect(probe, ["a", "b"], 21)
    print(f"{len(calls)} calls of {sum(len(call) for call in calls)} probes")
    assert bounds == {"a": (5, 6), "b": (14, 15)}
    assert len(calls) == 5 and all(flags[key, index] == (index >= thresholds[key]) for key, index in flags)

    # A threshold next to an end probes that end once more
    thresholds.update(a=1, b=20)
    calls.clear()
    assert modelbench.bisect(probe, ["a", "b"], 21)[0] == {"a": (0, 1), "b": (19, 20)}
    assert calls[-1] == [("a", 0), ("b", 20)]

    # The first width passing or the last failing puts the threshold outside the widths
    for outside in (0, 21):
        thresholds["a"] = outside
        with pytest.raises(measure.MeasurementError):
            modelbench.bisect(probe, ["a", "b"], 21)


PROBE_TIME = np.arange(0.0, modelbench.PFD_FIRST_EDGE + modelbench.PFD_PERIOD + modelbench.PFD_STOP, 5e-12)


def probe_waves(kind, side, index, vdd=1.2, onset=0.32e-9, cut=0.31e-9, window=0.43e-9):
    """Gates of one probe: the lone part passes whole below the clip's onset and lasts cut above it.

    The width before the judged one comes first, one cycle earlier, with a flag cleared between.
    """
    time = PROBE_TIME
    lone_spans, other_spans, flag = [], [], np.zeros_like(time)
    cycles = [(0, index)] if index == 0 else [(0, index - 1), (1, index)]
    for cycle, width_index in cycles:
        width = modelbench.WINDOW_WIDTHS[width_index]
        start = modelbench.PFD_FIRST_EDGE + cycle * modelbench.PFD_PERIOD
        late = start + width
        lone_spans.append((start, start + cut) if kind == "clip" and width > onset else (start, late + 0.8e-9))
        other_spans.append((late, late + 0.8e-9))
        clear = start - modelbench.PFD_PERIOD + modelbench.PFD_CLEAR
        if width > window:
            flag = np.where(time > start + window, vdd, np.where(time > clear, 0.0, flag))
        else:
            flag = np.where(time > clear, 0.0, flag)
    lone, other = gate_levels(time, lone_spans), gate_levels(time, other_spans)
    up, dn = (lone, other) if side == "up" else (other, lone)
    return up, dn, flag


def test_measure_pfd_bisects_the_window_and_the_clip(monkeypatch):
    runs = []

    def run_probes(vdd, probes, name, clip):
        runs.append((clip, probes))
        return PROBE_TIME, [probe_waves("clip" if clip else "window", side, index) for side, index in probes]

    monkeypatch.setattr(modelbench, "run_probes", run_probes)
    overlap, window, clip = modelbench.measure_pfd(1.2)
    print(f"{len(runs)} runs: overlap {overlap * 1e9:.3f} ns, window {window * 1e9:.3f} ns, clip {clip * 1e9:.3f} ns")
    assert overlap == pytest.approx(0.8e-9, abs=10e-12)
    assert window == pytest.approx(0.44e-9, abs=1e-12)
    assert clip == pytest.approx(0.31e-9, abs=10e-12)
    assert [clip for clip, _ in runs[:2]] == [False, True] and len(runs[0][1]) == 3 and len(runs[1][1]) == 2
    assert len(runs) <= 10 and sum(len(probes) for _, probes in runs) < 21


def test_measure_pfd_fails_when_the_clip_never_acts(monkeypatch):
    def run_probes(vdd, probes, name, clip):
        return PROBE_TIME, [probe_waves("clip" if clip else "window", side, index, onset=2e-9)
                            for side, index in probes]

    monkeypatch.setattr(modelbench, "run_probes", run_probes)
    with pytest.raises(measure.MeasurementError):
        modelbench.measure_pfd(1.2)


def test_probe_deck_reaches_each_width_in_its_judged_cycle(monkeypatch):
    monkeypatch.setattr(spice, "deck_head", lambda title: f"* {title}\n")
    first, period = modelbench.PFD_FIRST_EDGE, modelbench.PFD_PERIOD
    deck = modelbench.probe_deck(1.2, [("up", 5), ("dn", 0)], clip=True)
    sources = {line.split()[0]: line for line in deck.splitlines() if "pulse(" in line}
    # UP probe: fb starts 0.26 ns late and runs 40 ps slower, so its second edge is 0.30 ns late
    assert sources["Vf0"].endswith("pulse(0 1.2 2.26e-09 5e-11 5e-11 2.47e-09 5.04e-09)")
    assert sources["Vr0"].endswith("pulse(0 1.2 2e-09 5e-11 5e-11 2.45e-09 5e-09)")
    # DN probe at the first width: ref is 0.10 ns late in the first cycle
    assert sources["Vr1"].endswith("pulse(0 1.2 2.1e-09 5e-11 5e-11 2.47e-09 5.04e-09)")
    assert "Vclip clip 0 1.2" in deck
    assert f"tran 5e-12 {first + period + modelbench.PFD_STOP} 0 2e-11" in deck
    single = modelbench.probe_deck(1.2, [("up", 0)], clip=False)
    assert f"tran 1e-11 {first + modelbench.PFD_STOP} 0 4e-11" in single and "Vclip clip 0 0" in single


@pytest.mark.parametrize("corner_temperature, first_newton", [("-40", True), ("27", True), ("105", False)])
def test_hold_deck_tries_newton_first_below_105_c(monkeypatch, corner_temperature, first_newton):
    decks = []
    monkeypatch.setenv("SIGNOFF_TEMP", corner_temperature)
    monkeypatch.setattr(spice, "deck_head", lambda title: f"* {title}\n")
    monkeypatch.setattr(modelbench, "hold_seed", lambda *args: ".nodeset v(vref)=0.4\n")

    def run_values(deck, name, names):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimulationError(f"ngspice run {name}: 1 solves ended in the transient fallback")
        return {"hold": -40e-9, "vlo": 0.3, "vhi": 0.5}

    monkeypatch.setattr(modelbench, "run_values", run_values)
    assert modelbench.hold_current(1.2, 1.5, 4, 0.4, None, "hold_corner_0", ("bias", None))["hold"] == -40e-9
    print(f"{corner_temperature} C: noopiter in the first deck {'.options noopiter' in decks[0]}")
    assert ("noopiter" not in decks[0]) == first_newton and ("noopiter" in decks[1]) == first_newton

    # Any other failure is not retried
    decks.clear()
    monkeypatch.setattr(modelbench, "run_values", lambda deck, name, names: (_ for _ in ()).throw(
        spice.SimulationError("ngspice run hold_corner_0 failed: timestep too small")))
    with pytest.raises(spice.SimulationError, match="timestep"):
        modelbench.hold_current(1.2, 1.5, 4, 0.4, None, "hold_corner_0", ("bias", None))


def test_measure_bands_counts_the_reset_check_and_close_bands(monkeypatch):
    # Bands 8% apart with band 6 within 1% of 3.2 GHz: the search may also count band 7
    full = {band: 3.2e9 / 1.01 * 1.08 ** (6 - band) for band in range(16)}
    operating = dict(vref=0.4, curve=[full[6] - 0.2e9, full[6], full[6] + 0.2e9], band=6, k_prop=2e9,
                     table={band: full[band] for band in (8, 4, 6, 5)})
    calls = []

    def frequencies(vdd, vcc, points, name, bias=None, data="ring"):
        calls.append(sorted(band for band, _, _ in points))
        return [full[band] for band, _, _ in points], 0.4

    monkeypatch.setattr(modelbench.ring, "frequencies", frequencies)
    ring_model, kept = modelbench.measure_bands(1.2, 1.5, operating, 3.2e9)
    print(f"runs {calls}, kept {sorted(kept)}")
    assert calls == [[0, 15], [7]]
    assert kept == {5, 6} and ring_model["k_band"] == 6
    assert [band for band, value in enumerate(ring_model["band_hz"]) if value is None] == [1, 2, 3, 9, 10, 11, 12, 13, 14]
    assert ring_model["band_hz"][7] == pytest.approx(full[7])
