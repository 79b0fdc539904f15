# Parameter file of the real-number models

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = (ROOT / "tests/cases/model_nominal.params").read_text()


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    program = tmp_path_factory.mktemp("probe") / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "model/pll_params.sv",
                    "tests/cases/params_probe.sv"], cwd=ROOT, check=True)
    return program


def read(probe, tmp_path, text):
    path = tmp_path / "case.params"
    path.write_text(text)
    result = subprocess.run(["vvp", "-n", str(probe), f"+params={path}"], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_nominal_file_gives_its_values(probe, tmp_path):
    code, output = read(probe, tmp_path, NOMINAL)
    assert code == 0
    assert float(re.search(r"band_hz_3 = (\S+)", output).group(1)) == pytest.approx(3.3951e9, rel=1e-4)
    assert float(re.search(r"t_fb_delay_s = (\S+)", output).group(1)) == pytest.approx(0.3e-9)


def test_comments_and_blank_lines_are_skipped(probe, tmp_path):
    text = NOMINAL.replace("band_hz_3 ", "\n# note\nband_hz_3 ").replace("t_fb_delay_s 0.3e-9",
                                                                       "t_fb_delay_s 0.3e-9   # trailing")
    code, output = read(probe, tmp_path, text)
    assert code == 0 and "t_fb_delay_s = 3.000000e-10" in output


@pytest.mark.parametrize("change", [
    lambda t: t.replace("vhi_v 0.5\n", ""),                 # missing
    lambda t: t + "vlo_v 0.3\n",                            # repeated
    lambda t: t + "v_low 0.3\n",                            # unknown
    lambda t: t.replace("vlo_v 0.3", "vlo_v 0.3x"),         # not a number
    lambda t: t.replace("vlo_v 0.3", "vlo_v 0.3 0.4"),      # two values
    lambda t: t.replace("vlo_v 0.3", "vlo_v"),              # no value
])
def test_bad_file_stops_the_model(probe, tmp_path, change):
    code, output = read(probe, tmp_path, change(NOMINAL))
    assert code != 0
    assert "band_hz_3 =" not in output


def test_missing_file_stops_the_model(probe, tmp_path):
    result = subprocess.run(["vvp", "-n", str(probe), f"+params={tmp_path / 'none.params'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_an_unmeasured_band_is_read_only_when_asked_for(probe, tmp_path):
    code, output = read(probe, tmp_path, NOMINAL.replace("band_hz_5 ", "band_hz_5 none  # ").replace(
        "i_int_a_20 ", "i_int_a_20 none  # "))
    assert code == 0 and "band_hz_3 =" in output
    code, output = read(probe, tmp_path, NOMINAL.replace("band_hz_3 ", "band_hz_3 none  # "))
    print(output.strip())
    assert code != 0 and "band_hz_3 =" not in output


def test_none_stands_only_for_bands_and_pump_codes(probe, tmp_path):
    code, output = read(probe, tmp_path, NOMINAL.replace("vlo_v 0.3", "vlo_v none"))
    assert code != 0 and "band_hz_3 =" not in output


@pytest.fixture(scope="module")
def figure_bench(tmp_path_factory):
    program = tmp_path_factory.mktemp("figure") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-f", "model/model.f"], cwd=ROOT, check=True)
    return program


@pytest.mark.parametrize("keys, message", [
    (["band_hz_5"], "band 5, which was not measured"),                # counted by the search at N = 32
    (["i_int_a_8", "i_prop_a_8"], "trim code 8, which was not measured"),  # the nominal ring's trim
])
def test_the_model_stops_where_the_logic_selects_what_was_not_measured(figure_bench, tmp_path, keys, message):
    text = NOMINAL
    for key in keys:
        text = re.sub(rf"^{key} .*$", f"{key} none", text, flags=re.M)
    path = tmp_path / "case.params"
    path.write_text(text)
    result = subprocess.run(["vvp", "-n", str(figure_bench), f"+params={path}", "+ratio=32"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print((result.stdout + result.stderr).strip().splitlines()[-1])
    assert result.returncode != 0 or "FATAL" in result.stdout.upper()
    assert message in result.stdout + result.stderr
    assert "lock_time_us" not in result.stdout
