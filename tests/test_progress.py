"""Progress reports of long commands"""

import subprocess
import sys
from pathlib import Path

import progress

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "progress.py"


def test_status_names_runs_under_root_with_their_bench_line(tmp_path):
    bench = tmp_path / "spec" / "loop" / "typ"
    bench.mkdir(parents=True)
    (bench / "command.log").write_text("loop: corner typ\nloop: ten-cycle run to 214.7 ns\n\n")
    elsewhere = tmp_path.parent / "other"
    runs = [(bench, "loop_check.sp", 812.4), (elsewhere, "ring0.sp", 5.0)]
    lines = progress.status(runs, tmp_path, 150)
    assert lines[0] == "progress: 2.5 min, 1 ngspice runs going"
    assert lines[1] == "progress:   spec/loop/typ/loop_check.sp 812 CPU-s"
    assert lines[2] == "progress:     loop: ten-cycle run to 214.7 ns"
    assert len(lines) == 3


def test_status_without_bench_log(tmp_path):
    lines = progress.status([(tmp_path / "deck", "replica.sp", 3.0)], tmp_path, 60)
    assert lines == ["progress: 1.0 min, 1 ngspice runs going", "progress:   deck/replica.sp 3 CPU-s"]


def test_command_exit_code_passes_through():
    passed = subprocess.run([sys.executable, str(SCRIPT), "--every", "0.05", "--", "true"], capture_output=True, text=True)
    failed = subprocess.run([sys.executable, str(SCRIPT), "--", "false"], capture_output=True, text=True)
    assert passed.returncode == 0 and "exit code 0" in passed.stdout
    assert failed.returncode == 1 and "exit code 1" in failed.stdout


def test_no_command_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
