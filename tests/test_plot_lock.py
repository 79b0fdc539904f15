# Lock transient plot from a loop result

import json
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plot_lock.py"


def record():
    times = [35e-9 + k * 10e-9 for k in range(30)]
    return dict(ref_times=times, errors=[300e-12 * 0.9 ** k for k in range(30)], model_times=times,
                model=[300e-12 * 0.9 ** k for k in range(30)], check_times=times[:10],
                check_errors=[100e-12 * 0.8 ** k for k in range(10)], band=4, corner="typ")


def run(tmp_path, content):
    source = tmp_path / "loop_result.json"
    source.write_text(json.dumps(content))
    target = tmp_path / "lock.png"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return result, target


def test_plot_of_both_runs(tmp_path):
    result, target = run(tmp_path, record())
    print(result.stdout)
    assert result.returncode == 0 and target.stat().st_size > 1000


def test_plot_of_a_whole_transistor_run(tmp_path):
    content = record()
    del content["check_times"], content["check_errors"]
    result, target = run(tmp_path, content)
    assert result.returncode == 0 and target.stat().st_size > 1000


def test_plot_fails_without_the_model(tmp_path):
    content = record()
    del content["model"]
    result, target = run(tmp_path, content)
    assert result.returncode != 0 and not target.exists()
