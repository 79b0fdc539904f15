# Ring placement reader and wire figures

import pytest

import ring_placement as placement

CASE = "tests/cases/vco_placement.spice"


def test_reads_devices_ports_and_wires():
    devices, ports, wires = placement.read_netlist(CASE)
    assert sorted(devices) == ["XCap0", "XMLap", "XQap", "XRLap", "XRt"]
    assert ports == {"tap", "vcc", "vss"}
    assert wires == {"ap": 27.0, "pgate": 45.0}

    # Continuation lines belong to the device above them
    load = devices["XMLap"]
    assert load.pcell == "pmosHV" and load.nodes["d"] == "ap" and load.nodes["g"] == "pgate"
    assert load.pcell_params() == {"w": "84u", "l": "0.45u", "ng": 6}
    assert load.params["ad"] == "16.66p"
    assert devices["XQap"].nodes == {"c": "ap", "b": "cp", "e": "ea", "bulk": "vss"}
    assert devices["XRt"].pcell_params() == {"w": "2u", "l": "4.6u", "b": 2}
    assert devices["XCap0"].pcell_params() == {"w": "4.35u", "l": "8.7u"}


@pytest.mark.parametrize("line", [
    "XMx a b c d sg13_lv_nfet w=1u l=1u",
    "XMx a b c sg13_lv_nmos w=1u l=1u",
    "Rx a b 1k",
    "Cw_ap ap vss 27",
    "+ ad=1p",
    "XRx a vss vss rppd w=1u l=1u\nXRx a vss vss rppd w=1u l=2u",
])
def test_refuses_garbled_lines(tmp_path, line):
    deck = tmp_path / "vco.spice"
    deck.write_text(f".subckt vco a vss\n{line}\n.ends\n")
    with pytest.raises(ValueError):
        placement.read_netlist(deck)


def test_refuses_missing_cell(tmp_path):
    deck = tmp_path / "vco.spice"
    deck.write_text(".subckt ring a vss\nXRx a vss vss rppd w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        placement.read_netlist(deck)
    with pytest.raises(FileNotFoundError):
        placement.read_netlist(tmp_path / "none.spice")


def test_metal3_route_figure():
    # 0.5 um Metal3 beside its partner at 1 um
    assert placement.wire_per_um("Metal3", 0.5, 1.0) == pytest.approx(147.61, abs=0.01)


def test_finger_metal_of_drain_and_sources():
    stripes = [(0.0, 0.16, 10.0), (1.0, 1.16, 10.0), (2.0, 2.16, 10.0)]

    # One drain between two sources, so no strap
    assert placement.finger_metal(stripes, [1], "lv") == pytest.approx(827.05, abs=0.1)

    # Two outer sources with a strap across them
    assert placement.finger_metal(stripes, [0, 2], "lv") == pytest.approx(1189.5, abs=0.2)


def test_terminal_loads_by_device():
    devices, _, _ = placement.read_netlist(CASE)
    stripes = [(0.0, 0.16, 10.0), (1.0, 1.16, 10.0), (2.0, 2.16, 10.0)]
    strap, via = placement.terminal_load(devices["XCap0"], "top", [])
    assert strap == 0.0 and 400.0 < via < 650.0
    _, bottom = placement.terminal_load(devices["XCap0"], "bottom", [])
    assert 0.0 < bottom < 0.2 * via
    drain = placement.terminal_load(devices["XMLap"], "d", stripes)
    source = placement.terminal_load(devices["XMLap"], "s", stripes)
    assert drain[0] < source[0]
    assert drain[1] > source[1] == 0.0


def test_spanning_length():
    assert placement.spanning_length([(0, 0)]) == 0.0
    assert placement.spanning_length([(0, 0), (3, 4), (3, 0)]) == pytest.approx(7.0)


def test_port_leaves_at_nearest_edge():
    pins = {"tap": [(8.0, 5.0)], "ap": [(0.0, 0.0), (2.0, 0.0)], "vss": [(0.0, 0.0)]}
    loads = {"tap": [(0.0, 0.0)], "ap": [(1000.0, 0.0), (0.0, 500.0)], "vss": [(0.0, 0.0)]}
    table = placement.estimate(pins, loads, {"tap", "vss"}, (0.0, 0.0, 10.0, 20.0))
    assert "vss" not in table
    assert table["tap"][1] == pytest.approx(2.0)
    count, length, route, strap, via = table["ap"]
    assert (count, length, strap, via) == (2, 2.0, 1.0, 0.5)
    assert route == pytest.approx(2 * 0.14761, abs=1e-4)
