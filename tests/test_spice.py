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


# Runs shared within one signoff run

DIVIDER = ("* divider {title}\n.include {header}\nV1 a 0 1\nR1 a b 1k\nR2 b 0 {r2}\n"
           ".control\nop\nwrdata div.dat v(b)\necho \"vb = $&v(b)\" >> div.values\n.endc\n.end\n")


def signoff_tree(tmp_path, monkeypatch, points):
    # Run folders laid out as signoff lays them out: <out>/spec/<bench>/<point>
    folders = []
    for point in points:
        folder = tmp_path / "out" / "spec" / "model" / point
        folder.mkdir(parents=True)
        folders.append(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folders[0]))
    return folders


def header(folder, ratio):
    path = folder / "header.spice"
    path.write_text(f"* typ ratio={ratio}\n.param vdd=1.2\n.param ratio={ratio}\n")
    return path


def test_deck_key_ignores_include_paths_comments_and_an_unused_ratio(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir(), second.mkdir()
    deck_a = DIVIDER.format(title="a", header=header(first, 24), r2="1k")
    deck_b = DIVIDER.format(title="b", header=header(second, 32), r2="1k")
    assert spice.deck_key(deck_a, first) == spice.deck_key(deck_b, second)
    # Another resistor, or a ratio that the deck uses, is another run
    assert spice.deck_key(DIVIDER.format(title="a", header=first / "header.spice", r2="2k"), first) \
        != spice.deck_key(deck_a, first)
    used_a = deck_a.replace("R2 b 0 1k", "R2 b 0 {ratio*1k}")
    used_b = deck_b.replace("R2 b 0 1k", "R2 b 0 {ratio*1k}")
    assert spice.deck_key(used_a, first) != spice.deck_key(used_b, second)


def test_deck_key_reads_the_included_text(tmp_path):
    deck = DIVIDER.format(title="a", header=header(tmp_path, 24), r2="1k")
    before = spice.deck_key(deck, tmp_path)
    (tmp_path / "header.spice").write_text("* typ ratio=24\n.param vdd=1.14\n.param ratio=24\n")
    assert spice.deck_key(deck, tmp_path) != before
    # A missing include gives no key, so the deck runs on its own
    assert spice.deck_key(deck.replace("header.spice", "none.spice"), tmp_path) is None


def test_deck_outputs_names_written_files_only():
    deck = DIVIDER.format(title="a", header="h.spice", r2="1k")
    assert spice.deck_outputs(deck) == ["div.dat", "div.values"]
    assert spice.deck_outputs(deck + "write /tmp/elsewhere.raw\n") is None
    assert spice.deck_outputs(deck + "let x = v(a) > 0.5\n") is None


def test_equal_decks_share_one_run_within_a_signoff_run(tmp_path, monkeypatch):
    first, second = signoff_tree(tmp_path, monkeypatch, ["typ_ratio_24", "typ_ratio_32"])
    text = spice.run(DIVIDER.format(title="24", header=header(first, 24), r2="1k"), "div", first)
    assert "vb = 0.5" in (first / "div.values").read_text()

    # The second ratio's equal deck must not start ngspice, and gets the same files
    def no_ngspice(*args, **kwargs):
        raise AssertionError("ngspice started for a deck already run")
    monkeypatch.setattr(spice.subprocess, "Popen", no_ngspice)
    assert spice.run(DIVIDER.format(title="32", header=header(second, 32), r2="1k"), "div", second) == text
    for name in ("div.dat", "div.values", "div.sp"):
        assert (second / name).is_file()
    assert (second / "div.dat").read_text() == (first / "div.dat").read_text()
    # Another deck still runs
    with pytest.raises(AssertionError):
        spice.run(DIVIDER.format(title="32", header=header(second, 32), r2="3k"), "div", second)


def test_no_sharing_outside_a_signoff_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    deck = DIVIDER.format(title="a", header=header(tmp_path, 24), r2="1k")
    spice.run(deck, "div", tmp_path)
    (tmp_path / "div.dat").unlink()
    spice.run(deck, "div", tmp_path)
    assert (tmp_path / "div.dat").is_file()
    assert not (tmp_path / spice.SHARED_FOLDER).exists() and not (tmp_path.parent / spice.SHARED_FOLDER).exists()


def test_a_failed_run_is_not_shared(tmp_path, monkeypatch):
    first, second = signoff_tree(tmp_path, monkeypatch, ["typ_ratio_24", "typ_ratio_32"])
    broken = "* broken\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\nwrdata div.dat v(a)\n.endc\n.end\n"
    for folder in (first, second):
        with pytest.raises(spice.SimulationError):
            spice.run(broken, "broken", folder)
