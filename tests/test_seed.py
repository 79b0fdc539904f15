# Node sets from block operating points

from pathlib import Path

import pytest

from pllbench import seed

CASE = Path(__file__).parent / "cases" / "seed_ring_op.txt"


def test_read_raw_gives_every_vector():
    values = seed.read_raw(CASE)
    print(f"read {len(values)} vectors")
    assert len(values) == 7
    assert values["v(xvco.ap)"] == pytest.approx(1.35)
    assert values["v(vref)"] == pytest.approx(0.4)
    assert values["i(vmeter_vco)"] == pytest.approx(1e-4)


def test_node_voltages_drop_currents_and_model_nodes():
    nodes = seed.node_voltages(seed.read_raw(CASE))
    assert set(nodes) == {"vdd", "vref", "xvco.ap", "xvco.xqr.t", "tap_divp"}
    assert nodes["tap_divp"] == pytest.approx(1.125)


def test_place_under_the_loop_scope():
    block = seed.Block("case", "", seed.scoped(("xvco",), "xpll."), seed.scoped(("vref", "tap_divp"), "xpll."))
    placed = seed.place(seed.node_voltages(seed.read_raw(CASE)), block)
    assert placed == pytest.approx({"xpll.xvco.ap": 1.35, "xpll.xvco.xqr.t": 0.0,
                                    "xpll.vref": 0.4, "xpll.tap_divp": 1.125})


def test_place_renames_nets_and_drops_bench_nodes():
    block = seed.Block("case", "", {"xvco": "xvco"}, {"vref": "vref_seen", "tap_divp": "tap_divp"})
    placed = seed.place(seed.node_voltages(seed.read_raw(CASE)), block)
    assert "vdd" not in placed and "vref" not in placed
    assert placed["vref_seen"] == pytest.approx(0.4)
    assert placed["xvco.ap"] == pytest.approx(1.35)


def test_later_block_wins():
    first = seed.Block("first", "", nets={"vref": "vref"})
    second = seed.Block("second", "", nets={"vref": "vref"})
    merged = seed.merge([(first, {"v(vref)": 0.3}), (second, {"v(vref)": 0.5})])
    assert merged == {"vref": 0.5}
    merged = seed.merge([(second, {"v(vref)": 0.5}), (first, {"v(vref)": 0.3})])
    assert merged == {"vref": 0.3}


def test_nodeset_lines():
    voltages = {f"xvco.n{index}": index / 10 for index in range(8)}
    text = seed.nodeset_lines(voltages)
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".nodeset v(xvco.n0)=0 v(xvco.n1)=0.1 v(xvco.n2)=0.2 v(xvco.n3)=0.3 v(xvco.n4)=0.4 v(xvco.n5)=0.5"
    assert lines[1] == "+ v(xvco.n6)=0.6 v(xvco.n7)=0.7"
    with pytest.raises(seed.SeedError):
        seed.nodeset_lines({})


def test_place_fails_on_a_missing_net_or_instance():
    nodes = seed.node_voltages(seed.read_raw(CASE))
    with pytest.raises(seed.SeedError):
        seed.place(nodes, seed.Block("case", "", nets={"vlo": "vlo"}))
    with pytest.raises(seed.SeedError):
        seed.place(nodes, seed.Block("case", "", instances={"xdiv4": "xdiv4"}))


@pytest.mark.parametrize("change", [
    ("No. Variables: 7", "No. Variables: 8"),
    ("No. Points: 1", "No. Points: 2"),
    ("\t1.125000000000000e+00", "\tx.125"),
    ("\t1.125000000000000e+00", "\tnan"),
    ("\t1.000000000000000e-04\n", ""),
    ("\t3\tv(xvco.xqr.t)\tvoltage\n", ""),
    ("Values:\n", ""),
])
def test_read_raw_fails_on_garbled_input(tmp_path, change):
    text = CASE.read_text()
    assert change[0] in text
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(seed.SeedError):
        seed.read_raw(garbled)


def test_read_raw_fails_on_a_missing_or_empty_file(tmp_path):
    with pytest.raises(seed.SeedError):
        seed.read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(seed.SeedError):
        seed.read_raw(tmp_path / "empty.raw")
    with pytest.raises(seed.SeedError):
        seed.node_voltages({"i(vvdd)": 1e-3})


def test_bias_point_must_be_complete_and_sourced():
    values = {f"i(vmeter_{output})": 1e-4 for output in seed.BIAS_OUTPUTS}
    values.update({f"v({net})": 0.4 for net in seed.BIAS_NETS})
    point = seed.bias_point(values)
    assert point.currents["vco"] == pytest.approx(1e-4)
    assert point.feed("c2c") == "Iref_c2c 0 iref_c2c 0.0001\n.nodeset v(iref_c2c)=0.4\n"
    del values["v(vhi)"]
    with pytest.raises(seed.SeedError):
        seed.bias_point(values)
    values["v(vhi)"] = 0.5
    del values["i(vmeter_div)"]
    with pytest.raises(seed.SeedError):
        seed.bias_point(values)
    values["i(vmeter_div)"] = -1e-4
    with pytest.raises(seed.SeedError):
        seed.bias_point(values)


def test_rails_catch_a_node_far_outside_the_supplies():
    values = {"v(vdd)": 1.14, "v(vcc)": 1.425, "v(xc2c.ep)": 0.59, "v(xdiv678.qn)": -0.05}
    seed.check_rails(values, "case")
    values["v(iref_c2c)"] = 9.03e7
    with pytest.raises(seed.SeedError, match="iref_c2c"):
        seed.check_rails(values, "case")
    values["v(iref_c2c)"] = -0.5
    with pytest.raises(seed.SeedError):
        seed.check_rails(values, "case")
    with pytest.raises(seed.SeedError):
        seed.check_rails({"v(xc2c.ep)": 0.59}, "case")


def test_vco_block_holds_vprop_at_vref_or_at_a_level():
    values = {f"i(vmeter_{output})": 1e-4 for output in seed.BIAS_OUTPUTS}
    values.update({f"v({net})": 0.4 for net in seed.BIAS_NETS})
    point = seed.bias_point(values)
    block = seed.vco_block(1.2, 1.5, point, 0.56, None, (1, 0))
    print(block.body)
    assert "Vvprop vprop vref 0\n" in block.body
    assert "Vvint vint 0 0.56\n" in block.body
    assert "Vpreset0 preset0_src 0 1.2\n" in block.body
    assert "Vpreset1 preset1_src 0 0.0\n" in block.body
    assert "Iref_vco 0 iref_vco 0.0001\n" in block.body
    assert set(block.nets) == {"tap_divp", "tap_divn", "tap_outp", "tap_outn", "iref_vco"}
    assert block.instances == {"xvco": "xvco"}
    block = seed.vco_block(1.2, 1.5, point, 0.56, 0.56, (0, 0))
    assert "Vvprop vprop 0 0.56\n" in block.body
