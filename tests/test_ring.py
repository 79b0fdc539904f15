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


# Bands that the search can reach

def spaced_table(step=1.08, first=5.0e9):
    return {band: first / step ** band for band in range(16)}


def test_search_outcomes_follow_one_path_when_every_band_is_clear():
    # Bands 8% apart, 3.2 GHz halfway in ratio between bands 5 (3.40) and 6 (3.15 GHz)
    table = spaced_table()
    target = (table[5] * table[6]) ** 0.5
    counted, kept = ring.search_outcomes(table, target)
    print(f"counted {sorted(counted)}, kept {sorted(kept)}")
    assert counted == {8, 4, 6, 5}
    assert kept == {5, 6} and ring.search_band([table[band] for band in range(16)], target) in kept


def test_search_outcomes_follow_both_sides_of_a_close_band():
    # Band 6 within 1% of the target may count either side: the search also tries 7 and keeps 6 or 7
    table = spaced_table()
    target = table[6] * 1.01
    counted, kept = ring.search_outcomes(table, target)
    print(f"counted {sorted(counted)}, kept {sorted(kept)}")
    assert counted == {8, 4, 6, 7, 5}
    assert {5, 6} <= kept and 7 not in kept and 4 not in kept

    # The same band 1% the other side of the target keeps 6 or 7
    assert ring.search_outcomes(table, table[6] * 0.99) == ({8, 4, 6, 7, 5}, {6, 7})

    # A table twice as fast moves the search to the slow bands
    faster = {band: 2 * value for band, value in table.items()}
    assert ring.search_outcomes(faster, target) == ({8, 12, 14, 15}, {14, 15})


def test_search_outcomes_at_both_ends():
    table = spaced_table()
    assert ring.search_outcomes(table, 9e9) == ({8, 4, 2, 1, 0}, {0, 1})
    assert ring.search_outcomes(table, 1e9) == ({8, 12, 14, 15}, {15})


def test_search_outcomes_name_every_band_they_lack():
    table = spaced_table()
    target = table[6] * 1.01
    partial = {band: table[band] for band in (8, 4, 6)}
    with pytest.raises(ring.Unmeasured) as error:
        ring.search_outcomes(partial, target)
    print(error.value)
    assert error.value.bands == {5, 7}
    partial[5] = None
    with pytest.raises(ring.Unmeasured):
        ring.search_outcomes({**partial, 7: table[7]}, target)
