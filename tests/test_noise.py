import os
import subprocess
import sys

import numpy as np
import pytest

import cases
from conftest import figures
from gielink import noise


def test_source_noise_at_290k_is_0_db(case, capsys):
    assert noise.main(["--dir", case("noise_290k"), "--temp", "16.85"]) == 0
    assert figures(capsys.readouterr().out)["nf_5g_db"] == pytest.approx(0.0, abs=1e-6)


def test_added_noise_of_290k_is_3_db(case, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main(["--dir", case("noise_3db_27c")]) == 0
    assert figures(capsys.readouterr().out)["nf_5g_db"] == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_temp_option_overrides_environment(case, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert noise.main(["--dir", case("noise_3db_27c"), "--temp", "27"]) == 0
    assert figures(capsys.readouterr().out)["nf_5g_db"] == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_noise_factor_is_interpolated_at_5_ghz():
    frequency = np.array([4e9, 6e9])
    source = 4 * cases.BOLTZMANN * 290.0 * 50.0
    inoise = np.sqrt(source * np.array([2.0, 5.0]))
    expected = (10 * np.log10(2.0) + 10 * np.log10(5.0)) / 2
    assert noise.noise_figure_db(frequency, inoise, 290.0) == pytest.approx(expected, abs=1e-9)


def test_missing_temperature_fails(case):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    environment["SIGNOFF_DIR"] = case("noise_290k")
    result = subprocess.run([sys.executable, "-m", "gielink.noise"], cwd=root, capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_TEMP" in result.stderr


def test_noise_below_the_source_fails(case, capsys):
    # the 290 K case read as a run at 85 C has less noise than its own source
    assert noise.main(["--dir", case("noise_290k"), "--temp", "85"]) == 1
    assert "below the 50-ohm source" in capsys.readouterr().err


def test_five_ghz_outside_the_sweep_fails(tmp_path, capsys):
    frequency = np.geomspace(1e8, 4e9, 10)
    inoise = np.full(10, 1e-9)
    cases.write_wrdata(str(tmp_path / "noise.txt"),
                       [("frequency", frequency), ("inoise_spectrum", inoise), ("onoise_spectrum", inoise)])
    assert noise.main(["--dir", str(tmp_path), "--temp", "27"]) == 1
    assert "nf_5g_db" in capsys.readouterr().err
