# Band search and preset of the ring benches

import json
from pathlib import Path

import pytest

from pllbench import measure, ring

TABLE = json.loads((Path(__file__).parent / "cases" / "band_table.json").read_text())["hz"]


def test_search_keeps_the_nearer_of_two_bands():
    # bands 4 and 5 straddle 3.2 GHz at 3.332 and 3.173 GHz
    assert ring.search_band(TABLE, 3.2e9) == 5
    assert ring.search_band(TABLE, 3.26e9) == 4


def test_search_in_both_orders_of_distance():
    table = list(TABLE)
    table[4], table[5] = 3.22e9, 3.10e9
    assert ring.search_band(table, 3.2e9) == 4
    table[4], table[5] = 3.30e9, 3.19e9
    assert ring.search_band(table, 3.2e9) == 5


def test_search_at_the_ends():
    assert ring.search_band(TABLE, 5e9) == 0
    assert ring.search_band(TABLE, 1e9) == 15


def test_search_rejects_a_short_table():
    with pytest.raises(measure.MeasurementError):
        ring.search_band(TABLE[:8], 3.2e9)


def test_preset_on_a_straight_curve():
    vints = [0.3, 0.4, 0.5]
    freqs = [3.0e9 + 1.6e9 * (v - 0.3) for v in vints]
    preset, gain = ring.preset_for(vints, freqs, 3.2e9)
    assert preset == pytest.approx(0.425, abs=1e-6)
    assert gain == pytest.approx(1.6e9, rel=1e-6)
    steep = [3.0e9 + 3.2e9 * (v - 0.3) for v in vints]
    assert ring.preset_for(vints, steep, 3.2e9)[0] == pytest.approx(0.3625, abs=1e-6)


def test_preset_fails_out_of_reach_or_short():
    vints = [0.3, 0.4, 0.5]
    with pytest.raises(measure.MeasurementError):
        ring.preset_for(vints, [2.0e9, 2.1e9, 2.2e9], 3.2e9)
    with pytest.raises(measure.MeasurementError):
        ring.preset_for(vints[:2], [3.0e9, 3.1e9], 3.2e9)
