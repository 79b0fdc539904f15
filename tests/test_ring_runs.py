# Grouped ring runs on a stand-in simulator

import re

import numpy as np
import pytest

from pllbench import ring, seed, spice

VDD, VCC = 1.2, 1.5


def frequency_of(band, vint, offset):
    return 3.6e9 - 0.1e9 * band + 1.5e9 * (vint - 0.4) + 1.6e9 * offset


def write_ring(path, frequency):
    time = np.arange(0, ring.STOP, ring.STEP)
    swing = 0.15 * np.sin(2 * np.pi * frequency * time)
    rows = [f"{t:.9e} {1.3 + s:.6f} {1.3 - s:.6f} 0.4" for t, s in zip(time, swing)]
    path.write_text("time v(tap_divp) v(tap_divn) v(vref)\n" + "\n".join(rows) + "\n")


def stand_in(folder, runs, skip=(), log=""):
    """Return a spice.run that plays each deck's transients with the band that the deck sets."""
    def run(deck, name):
        runs.append(name)
        levels = {}
        for match in re.finditer(r"^Vband(\d) band\d_src 0 (\S+)$", deck, re.M):
            levels[int(match.group(1))] = float(match.group(2))
        vint = float(re.search(r"^Vvint vint 0 (\S+)$", deck, re.M).group(1))
        offset = float(re.search(r"^Vvprop vprop vref (\S+)$", deck, re.M).group(1))
        for line in deck.splitlines():
            match = re.match(r"alter vband(\d) dc = (\S+)", line)
            if match:
                levels[int(match.group(1))] = float(match.group(2))
            match = re.match(r"wrdata (ring\d+\.dat)", line)
            if match and match.group(1) not in skip:
                band = sum(1 << bit for bit, level in levels.items() if level > VDD / 2)
                write_ring(folder / match.group(1), frequency_of(band, vint, offset))
        return log
    return run


@pytest.fixture
def bench(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seed, "solve", lambda block, options=None: {"block": block.name})
    monkeypatch.setattr(seed, "bias_point", lambda values: None)
    monkeypatch.setattr(seed, "ring_block", lambda *args, name: seed.Block(name, ""))
    monkeypatch.setattr(seed, "merge", lambda solved: {"vref": 0.4})
    return tmp_path


def test_every_band_gets_its_own_frequency(bench, monkeypatch):
    runs = []
    monkeypatch.setattr(spice, "run", stand_in(bench, runs))
    points = [(band, 0.4, 0.0) for band in (15, 0, 7, 8)]
    values, vref = ring.frequencies(VDD, VCC, points, "bands")
    print(f"{len(runs)} run(s): " + ", ".join(f"{value / 1e9:.4f}" for value in values))
    assert runs == ["bands0"]
    assert values == pytest.approx([frequency_of(band, 0.4, 0.0) for band, _, _ in points], rel=1e-3)
    assert vref == pytest.approx(0.4)


def test_points_of_other_vint_or_offset_run_apart_and_keep_their_order(bench, monkeypatch):
    runs = []
    monkeypatch.setattr(spice, "run", stand_in(bench, runs))
    points = [(3, 0.3, 0.0), (3, 0.5, 0.0), (4, 0.3, 0.0), (3, 0.4, -0.05), (3, 0.4, 0.05)]
    values, _ = ring.frequencies(VDD, VCC, points, "mixed")
    assert runs == ["mixed0", "mixed1", "mixed2", "mixed3"]
    assert values == pytest.approx([frequency_of(*point) for point in points], rel=1e-3)


def test_a_band_that_wrote_no_data_fails(bench, monkeypatch):
    monkeypatch.setattr(spice, "run", stand_in(bench, [], skip=("ring2.dat",)))
    with pytest.raises(spice.SimulationError):
        ring.frequencies(VDD, VCC, [(band, 0.4, 0.0) for band in range(4)], "short")


def test_an_operating_point_from_the_transient_fallback_fails(bench, monkeypatch):
    log = "Note: Starting source stepping\nNote: Transient op started\nNote: Transient op finished successfully\n"
    monkeypatch.setattr(spice, "run", stand_in(bench, [], log=log))
    with pytest.raises(spice.SimulationError, match="fallback"):
        ring.frequencies(VDD, VCC, [(band, 0.4, 0.0) for band in range(2)], "fallback")


def test_deck_runs_each_band_from_its_own_operating_point(bench):
    text = ring.deck(VDD, VCC, (5, 0.4, 0.0), ".nodeset v(vref)=0.4\n", [5, 10])
    control = text[text.index(".control"):]
    assert control.count("tran ") == 2 and "uic" not in control
    assert "wrdata ring0.dat" in control and "wrdata ring1.dat" in control
    second = control[control.index("wrdata ring0.dat"):control.index("wrdata ring1.dat")]
    assert "alter vband0 dc = 0.0" in second and "alter vband1 dc = 1.2" in second
    assert "alter vband2 dc = 0.0" in second and "alter vband3 dc = 1.2" in second


def test_named_data_files_keep_a_second_call_apart(bench, monkeypatch):
    # A call with data="rest" writes and reads rest0.dat..., so ring0.dat of another call stays its own
    text = ring.deck(VDD, VCC, (5, 0.4, 0.0), ".nodeset v(vref)=0.4\n", [5, 10], "rest")
    assert "wrdata rest0.dat" in text and "wrdata rest1.dat" in text and "ring0.dat" not in text

    def run(deck, name):
        for match in re.finditer(r"^wrdata (rest\d+)\.dat", deck, re.M):
            index = int(match.group(1)[4:])
            write_ring(bench / f"{match.group(1)}.dat", 2e9 + 0.5e9 * index)
        return ""
    monkeypatch.setattr(spice, "run", run)
    write_ring(bench / "ring0.dat", 1e9)
    values, _ = ring.frequencies(VDD, VCC, [(3, 0.4, 0.0), (4, 0.4, 0.0)], "rest_call", data="rest")
    assert abs(values[0] / 2e9 - 1) < 1e-3 and abs(values[1] / 2.5e9 - 1) < 1e-3
    assert (bench / "ring0.dat").read_text().startswith("time")


def test_later_calls_reuse_the_seed_of_their_vint_only(bench, monkeypatch):
    solved = []
    monkeypatch.setattr(seed, "solve", lambda block, options=None: solved.append(block.name) or {})
    monkeypatch.setattr(spice, "run", stand_in(bench, []))
    seeds, bias = {}, (seed.Block("bias", ""), {})
    for band in (8, 4, 6):
        values, _ = ring.frequencies(VDD, VCC, [(band, 0.4, 0.0)], f"band{band}", bias, seeds=seeds)
        assert values[0] == pytest.approx(frequency_of(band, 0.4, 0.0), rel=1e-3)
    values, _ = ring.frequencies(VDD, VCC, [(6, 0.3, 0.0), (6, 0.4, 0.0), (6, 0.4, 0.05)], "gain", bias, seeds=seeds)
    print(f"seeds solved: {solved}")
    assert solved == ["band8_seed0", "gain_seed0", "gain_seed2"]
    assert values == pytest.approx([frequency_of(6, 0.3, 0.0), frequency_of(6, 0.4, 0.0),
                                    frequency_of(6, 0.4, 0.05)], rel=1e-3)

    # Without the dict every call solves its own
    ring.frequencies(VDD, VCC, [(5, 0.4, 0.0)], "alone", bias)
    assert solved[-1] == "alone_seed0"
