# ngspice runner and data reader

import shutil

import numpy as np
import pytest

from pllbench import spice


def test_read_wrdata(tmp_path):
    path = tmp_path / "ok.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = spice.read_wrdata(path, ["a", "b"])
    assert np.allclose(data["time"], [0, 1e-9]) and np.allclose(data["b"], [2, 4])


def test_read_wrdata_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.dat", ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(garbled, ["a"])
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 1 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(short, ["a"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_reports_a_broken_deck(tmp_path):
    good = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.0" in spice.run(good, "good", tmp_path)
    broken = "* broken\nV1 a 0 1\nR1 a b 1k\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(broken, "broken", tmp_path)
