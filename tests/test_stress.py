# MOS terminal stress against waveforms of known answer

from pathlib import Path

import numpy as np
import pytest

from pllbench import stress
from pllbench.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
NESTED = CASES / "stress_nested.spice"
TOP = "Xtop n1 n2 n3 outer"
STOP = 5e-9

# Node voltages at 0 to 5 ns, linear in between
CORNERS = np.arange(6) * 1e-9
WAVES = {
    "n1": [0, 0.2, 0.2, 1.0, 0.1, 0],
    "n2": [0, 1.4, 0, 0, 0, 0],
    "n3": [0, 0, 0, 0, 1.7, 0],
    "xtop.mid": [0, 0, 0.5, 0, 1.0, 0],
}


def write_raw(path, names, table, count_line=None):
    """Write a binary ngspice raw file of a real transient; count_line replaces a variable line."""
    lines = ["Title: known terminal waveforms", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    if count_line is not None:
        lines[6 + count_line[0]] = count_line[1]
    text = "\n".join(lines) + "\nBinary:\n"
    path.write_bytes(text.encode("latin-1") + np.asarray(table, dtype="<f8").tobytes())
    return path


def known_table(points=51):
    """Return the columns time, n1, n2, n3, v(xtop.mid) on a grid that holds every corner."""
    time = np.linspace(0, STOP, points)
    columns = [time] + [np.interp(time, CORNERS, WAVES[node]) for node in ("n1", "n2", "n3", "xtop.mid")]
    return np.column_stack(columns)


NAMES = ["time", "v(n1)", "v(n2)", "v(n3)", "v(xtop.mid)"]


@pytest.fixture
def known(tmp_path):
    return write_raw(tmp_path / "known.raw", NAMES, known_table())


def devices():
    return {device.name: device for device in stress.mos_devices([NESTED], TOP)}


def known_reading(path):
    found = devices()
    reading = stress.read(path, list(found.values()), STOP)
    return {record.device.name: record for record in reading.worst}, reading


def test_parser_names_nested_devices():
    found = devices()
    print(f"devices: {sorted(found)}")
    assert sorted(found) == ["xtop.mm3", "xtop.xone.xm1", "xtop.xone.xm2"]
    assert found["xtop.xone.xm1"] == stress.Device("xtop.xone.xm1", "sg13_lv_nmos", "n1", "n2", "n3", "0")
    assert found["xtop.xone.xm2"] == stress.Device("xtop.xone.xm2", "sg13_hv_pmos", "n3", "n2", "n1", "0")
    assert found["xtop.mm3"] == stress.Device("xtop.mm3", "sg13_lv_pmos", "n1", "n3", "xtop.mid", "0")
    assert found["xtop.xone.xm2"].rating_class == "hv"
    assert stress.saved_nodes(found.values()) == ["n1", "n2", "n3", "xtop.mid"]


def test_parser_rejects_wrong_port_count():
    with pytest.raises(MeasurementError, match="ports"):
        stress.mos_devices([NESTED], "Xtop n1 n2 outer")


def test_known_waveforms_in_both_polarities(known):
    worst, reading = known_reading(known)
    print(f"read {reading.points} points to {reading.stop * 1e9:.3f} ns")
    expected = {
        # source above gate for vgs, gate above drain for vgd
        "xtop.xone.xm1": {"vgs": (1.7, 4e-9), "vgd": (1.2, 1e-9), "vds": (1.6, 4e-9)},
        "xtop.xone.xm2": {"vgs": (1.2, 1e-9), "vgd": (1.7, 4e-9), "vds": (1.6, 4e-9)},
        # gate above source, larger than the 0.5 V of source above gate at 2 ns
        "xtop.mm3": {"vgs": (0.7, 4e-9), "vgd": (1.6, 4e-9), "vds": (1.0, 3e-9)},
    }
    for name, kinds in expected.items():
        for kind, (value, when) in kinds.items():
            print(f"{name} {kind}: {worst[name].values[kind]:.4f} V at {worst[name].times[kind] * 1e9:.3f} ns")
            assert worst[name].values[kind] == pytest.approx(value, abs=1e-6)
            assert worst[name].times[kind] == pytest.approx(when, abs=1e-12)


def test_worst_of_each_class_and_kind(known):
    worst, _ = known_reading(known)
    records = list(worst.values())
    for order in (records, records[::-1]):
        assert stress.worst_of(order, "lv").device.name == "xtop.xone.xm1"
        assert stress.worst_of(order, "lv").kind == "vgs"
        assert stress.worst_of(order, "hv").value == pytest.approx(1.7, abs=1e-6)
        assert stress.worst_of(order, "lv", "vgd").device.name == "xtop.mm3"
        assert stress.worst_of(order, "lv", "vds").device.name == "xtop.xone.xm1"
    assert [record.device.name for record in stress.over(records, "lv", 1.32)] == ["xtop.xone.xm1", "xtop.mm3"]
    assert stress.over(records, "lv", 1.75) == []


def test_chunks_give_the_same_maxima(known):
    found = list(devices().values())
    whole = stress.read(known, found, STOP)
    pieces = stress.read(known, found, STOP, chunk=3)
    for first, second in zip(whole.worst, pieces.worst):
        assert first.values == second.values
        assert first.times == second.times


def test_missing_node_raises(known):
    found = list(devices().values()) + [stress.Device("xtop.xlost", "sg13_lv_nmos", "n1", "nowhere", "0", "0")]
    with pytest.raises(MeasurementError, match="no saved voltage"):
        stress.read(known, found, STOP)


def test_run_that_stopped_early_raises(known):
    with pytest.raises(MeasurementError, match="stopped"):
        stress.read(known, list(devices().values()), 2 * STOP)


def test_truncated_raw_raises(known):
    data = known.read_bytes()
    known.write_bytes(data[:-100])
    with pytest.raises(MeasurementError, match="truncated"):
        stress.read(known, list(devices().values()), STOP)


def test_garbled_raw_raises(tmp_path):
    path = write_raw(tmp_path / "garbled.raw", NAMES, known_table(), count_line=(3, "\t7\tv(n3)voltage"))
    with pytest.raises(MeasurementError, match="garbled"):
        stress.read(path, list(devices().values()), STOP)


def test_non_finite_raw_raises(tmp_path):
    table = known_table()
    table[20, 2] = np.nan
    path = write_raw(tmp_path / "nan.raw", NAMES, table)
    with pytest.raises(MeasurementError, match="non-finite"):
        stress.read(path, list(devices().values()), STOP)


def test_ascii_raw_raises(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                    "Variables:\n\t0\ttime\ttime\n\t1\tv(n1)\tvoltage\nValues:\n 0\t0\n\t0\n")
    with pytest.raises(MeasurementError, match="ASCII"):
        stress.read(path, list(devices().values()), STOP)


def test_missing_raw_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no raw file"):
        stress.read(tmp_path / "absent.raw", list(devices().values()), STOP)


def test_node_aids_are_found():
    texts = {"deck": "* rshunt in a comment is fine\n.option rshunt=1e12\nR1 a 0 1k\n",
             "cells": ".nodeset v(a)=0.5\n.IC v(b)=0\n.include x.spice\n"}
    found = stress.node_aids(texts)
    print(f"aids: {found}")
    assert len(found) == 3
    assert stress.node_aids({"deck": "R1 a 0 1k\n.tran 1n 10n uic\n"}) == []


def test_phase_of_a_time():
    phases = [("power-up", 0.0, 1e-6), ("idle", 1e-6, 2e-6)]
    assert stress.phase_at(0.5e-6, phases) == "power-up"
    assert stress.phase_at(2e-6, phases) == "idle"
    with pytest.raises(MeasurementError):
        stress.phase_at(3e-6, phases)


# A library cell inside a designed cell: its inner node is the library's
LIBRARY_TOP = CASES / "stress_library_top.spice"
LIBRARY = CASES / "stress_library" / "cells.spice"
LIBRARY_WAVES = {
    "n1": [0, 1.0, 0, 0, 0, 0],
    "n2": [0, 0, 1.2, 0, 0, 0],
    "n3": [0, 0, 0, 0.3, 0.2, 0],
    "xtop.xg.mid": [0, 0, 0, 0, -1.5, 0],
}


def library_reading(tmp_path, libraries=(LIBRARY,)):
    time = np.linspace(0, STOP, 51)
    order = ("n1", "n2", "n3", "xtop.xg.mid")
    table = np.column_stack([time] + [np.interp(time, CORNERS, LIBRARY_WAVES[node]) for node in order])
    path = write_raw(tmp_path / "library.raw", ["time"] + [f"v({node})" for node in order], table)
    found = stress.mos_devices([LIBRARY_TOP], "Xtop n1 n2 n3 holder", libraries)
    return stress.read(path, found, STOP).worst


def test_library_cell_devices_carry_their_pins():
    found = {device.name: device for device in stress.mos_devices([LIBRARY_TOP], "Xtop n1 n2 n3 holder", [LIBRARY])}
    assert sorted(found) == ["xtop.xg.xn0", "xtop.xg.xn1", "xtop.xm5"]
    assert found["xtop.xg.xn0"].cell_pins == frozenset({"n1", "n2", "n3", "0"})
    assert found["xtop.xm5"].cell_pins is None
    inner = found["xtop.xg.xn0"]
    # drain n3 and source xtop.xg.mid: vgd joins two pins, vgs and vds reach the inner node
    assert [inner.inside_library(kind) for kind in ("vgs", "vgd", "vds")] == [True, False, True]
    assert [found["xtop.xg.xn1"].inside_library(kind) for kind in ("vgs", "vgd", "vds")] == [False, True, True]
    assert not any(found["xtop.xm5"].inside_library(kind) for kind in ("vgs", "vgd", "vds"))


def test_library_and_design_are_judged_apart(tmp_path):
    worst = library_reading(tmp_path)
    for order in (worst, worst[::-1]):
        design = stress.worst_of(order, "lv")
        inside = stress.worst_of(order, "lv", library=True)
        print(f"design {design}, inside {inside}")
        # the library cell's pins: gate n2 against its grounded source, 1.2 V at 2 ns
        assert (design.device.name, design.kind) == ("xtop.xg.xn1", "vgs")
        assert design.value == pytest.approx(1.2, abs=1e-6)
        assert design.time == pytest.approx(2e-9, abs=1e-12)
        # the inner node at -1.5 V under a drain at 0.2 V
        assert (inside.device.name, inside.kind) == ("xtop.xg.xn0", "vds")
        assert inside.value == pytest.approx(1.7, abs=1e-6)
        assert inside.time == pytest.approx(4e-9, abs=1e-12)
        assert [pick.device.name for pick in stress.over(order, "lv", 1.1)] == ["xtop.xg.xn1"]
        assert [(pick.device.name, round(pick.value, 6)) for pick in stress.over(order, "lv", 1.1, library=True)] \
            == [("xtop.xg.xn0", 1.7), ("xtop.xg.xn1", 1.5)]
        # of one kind: the only vds of the design is the designed PMOS's, 0.3 V at 3 ns
        only = stress.worst_of(order, "lv", "vds")
        assert (only.device.name, round(only.value, 6)) == ("xtop.xm5", 0.3)


def test_without_library_folders_every_device_is_the_design(tmp_path):
    worst = library_reading(tmp_path, libraries=())
    assert stress.worst_of(worst, "lv").value == pytest.approx(1.7, abs=1e-6)
    with pytest.raises(MeasurementError, match="inside kit library cells"):
        stress.worst_of(worst, "lv", library=True)


def test_a_cell_named_as_the_library_but_different_raises(tmp_path):
    top = tmp_path / "shadow.spice"
    top.write_text(".subckt stack a b y vss\nXN0 y a vss vss sg13_lv_nmos w=0.42u l=0.13u\n.ends\n"
                   ".subckt holder n1 n2 n3\nXg n1 n2 n3 0 stack\n.ends\n")
    with pytest.raises(MeasurementError, match="differs from the library"):
        stress.mos_devices([top], "Xtop n1 n2 n3 holder", [LIBRARY])
