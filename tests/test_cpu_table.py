"""CPU table of a sign-off run"""

import pytest

import cpu_table


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_table_sums_points_and_ranks_benches_and_runs(tmp_path):
    write_log(tmp_path / "loop" / "typ", "spice: settle took 100.5 CPU-s\nspice: loop_free0 took 20 CPU-s\n"
              "spice: loop_free1 took 30 CPU-s\ncpu_s = 160\n")
    write_log(tmp_path / "loop" / "slow", "spice: settle took 200 CPU-s\ncpu_s = 210\n")
    write_log(tmp_path / "ring" / "typ", "spice: ring0 took 290 CPU-s\ncpu_s = 300\n")
    lines = cpu_table.table(cpu_table.collect(tmp_path))
    assert lines[2] == "| `loop` | slow 210, typ 160 | 370 | settle 300, loop_free 50 |"
    assert lines[3] == "| `ring` | typ 300 | 300 | ring 290 |"
    assert lines[4] == "| command benches | | 670 | |"


def test_smaller_bench_first_on_disk_still_ranks_second(tmp_path):
    write_log(tmp_path / "aaa" / "typ", "cpu_s = 5\n")
    write_log(tmp_path / "zzz" / "typ", "cpu_s = 50\n")
    lines = cpu_table.table(cpu_table.collect(tmp_path))
    assert lines[2].startswith("| `zzz`") and lines[3].startswith("| `aaa`")


@pytest.mark.parametrize("text", ["spice: ring0 took 4 CPU-s\n", "cpu_s = 5\ncpu_s = 6\n",
                                  "spice: ring0 took many CPU-s\ncpu_s = 5\n", "cpu_s = five\n"])
def test_log_without_a_clean_figure_fails(tmp_path, text):
    write_log(tmp_path / "ring" / "typ", text)
    with pytest.raises(cpu_table.LogError):
        cpu_table.collect(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_table.LogError):
        cpu_table.collect(tmp_path)
