# ngspice runner and data reader

import threading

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


def test_run_reports_a_broken_deck(tmp_path):
    good = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.0" in spice.run(good, "good", tmp_path)
    broken = "* broken\nV1 a 0 1\nR1 a b 1k\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(broken, "broken", tmp_path)


def test_run_counts_cpu_for_its_own_thread(tmp_path):
    deck = "* rc\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 0.3u\n.endc\n.end\n"
    before = spice.thread_cpu()
    seen = {}

    def worker():
        spice.run(deck, "rc", tmp_path)
        seen["cpu"] = spice.thread_cpu()

    thread = threading.Thread(target=worker)
    thread.start()
    thread.join()
    assert seen["cpu"] > 0.01
    assert spice.thread_cpu() == before


def test_equal_decks_each_start_ngspice(tmp_path, monkeypatch):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    started = []
    popen = spice.subprocess.Popen

    def counted(*args, **kwargs):
        started.append(kwargs["cwd"])
        return popen(*args, **kwargs)

    monkeypatch.setattr(spice.subprocess, "Popen", counted)
    for point in ("typ_ratio_24", "typ_ratio_32"):
        folder = tmp_path / "spec" / "model" / point
        folder.mkdir(parents=True)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        assert "v(b) = 5.0" in spice.run(deck, "div", folder)
    assert len(started) == 2
    assert sorted(path.name for path in (tmp_path / "spec").iterdir()) == ["model"]
