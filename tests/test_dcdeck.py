# Seeded DC decks on stand-in logs

import pytest

from pllbench import dcdeck, spice
from pllbench.measure import MeasurementError

TEMPLATE = """Stand-in deck
Vvdd vdd 0 {vdd}
Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_vco a b c d vcc vdd 0 vco

.control
op
echo "low_mv = $&low"
echo "high_mv = $&high"
.endc
.end
"""

LOG = """Circuit: stand-in deck
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
low_mv = 105.25
note: something = else
high_mv = -2.5e-3
"""


@pytest.fixture
def corner_files(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
    cells = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells.mkdir(parents=True)
    (cells / "sg13g2_stdcell.spice").write_text("* kit cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_every_echoed_figure_is_read():
    values = dcdeck.figures(TEMPLATE, LOG)
    print(values)
    assert values == {"low_mv": 105.25, "high_mv": -2.5e-3}


def test_missing_figure_fails():
    with pytest.raises(MeasurementError, match="high_mv"):
        dcdeck.figures(TEMPLATE, LOG.replace("high_mv", "other"))


@pytest.mark.parametrize("printed", ["$&high", "nan", "", "inf"])
def test_garbled_figure_fails(printed):
    with pytest.raises(MeasurementError, match="high_mv"):
        dcdeck.figures(TEMPLATE, LOG.replace("-2.5e-3", printed))


def test_figure_printed_twice_fails():
    with pytest.raises(MeasurementError, match="twice"):
        dcdeck.figures(TEMPLATE, LOG + "low_mv = 99\n")


def test_deck_that_echoes_nothing_fails():
    with pytest.raises(MeasurementError):
        dcdeck.figures("Title\n.control\nop\n.endc\n.end\n", LOG)


def test_node_sets_go_before_the_control_section(corner_files):
    text = dcdeck.seeded(TEMPLATE, ".nodeset v(vref)=0.4\n")
    lines = text.splitlines()
    print(text)
    assert lines[0] == "* Stand-in deck"
    assert lines[1] == f".include {corner_files / 'header.spice'}"
    assert lines[2] == f".include {corner_files / 'cells.spice'}"
    assert lines[3].endswith("sg13g2_stdcell.spice")
    assert lines.index(".nodeset v(vref)=0.4") == lines.index(".control") - 1
    assert lines.index("Vvdd vdd 0 {vdd}") < lines.index(".nodeset v(vref)=0.4")


def test_deck_without_one_control_section_fails(corner_files):
    with pytest.raises(MeasurementError):
        dcdeck.seeded(TEMPLATE.replace(".control\n", ""), "")
    with pytest.raises(MeasurementError):
        dcdeck.seeded(TEMPLATE + ".control\n.endc\n", "")


def test_transient_fallback_or_dropped_node_set_fails():
    dcdeck.check_log(LOG, "case")
    with pytest.raises(spice.SimulationError, match="fallback"):
        dcdeck.check_log(LOG + "Note: Transient op started\nNote: Transient op finished successfully\n", "case")
    with pytest.raises(spice.SimulationError, match="node sets dropped"):
        dcdeck.check_log(LOG + "Warning : IC on non-existent node xvco.gone ignored\n", "case")
