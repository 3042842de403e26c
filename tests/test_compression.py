import os

import numpy as np
import pytest

import cases
from conftest import figures
from gielink import FigureError, compression

GAIN = -4.0
THIRD = -60.0


def voltage_gain(port_amplitude):
    return np.abs(cases.cubic_output(port_amplitude, GAIN, THIRD)) / port_amplitude


def one_db_point(lowest):
    """Port amplitude and output power in dBm where the cubic's gain is 1 dB below that at ``lowest``."""
    target = voltage_gain(lowest) * 10 ** (-1 / 20)
    amplitude = np.sqrt((abs(GAIN) - target) / (0.75 * abs(THIRD)))
    output = target * amplitude
    return amplitude, 10 * np.log10(output ** 2 / 100 / 1e-3)


def test_fundamental_of_known_signal():
    time = np.arange(0, 20e-9, 1e-12)
    value = 1.7 + 0.3 * np.cos(2 * np.pi * 2e9 * time - 1.0) + 0.1 * np.sin(2 * np.pi * 6e9 * time)
    assert compression.fundamental(time, value) == pytest.approx(0.3, rel=1e-4)


def test_level_on_the_one_db_point(tmp_path, capsys):
    lowest = 0.02
    point, expected = one_db_point(lowest)
    emfs = 2 * np.array([lowest, 0.04, 0.06, 0.08, point, 0.11, 0.12, 0.13])
    cases.write_compression(str(tmp_path), emfs, GAIN, THIRD)
    assert compression.main(["--dir", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["gain_small_db"] == pytest.approx(20 * np.log10(voltage_gain(lowest)), abs=0.01)
    assert values["op1db_dbm"] == pytest.approx(expected, abs=0.01)
    assert values["ip1db_dbm"] == pytest.approx(10 * np.log10(point ** 2 / 100 / 1e-3), abs=0.01)


def test_one_db_point_between_levels(tmp_path, capsys):
    # 0.9 dB steps, given in falling order
    emfs = 2 * np.geomspace(0.06, 0.125, 8)[::-1]
    cases.write_compression(str(tmp_path), emfs, GAIN, THIRD)
    assert compression.main(["--dir", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["op1db_dbm"] == pytest.approx(one_db_point(0.06)[1], abs=0.05)


def test_no_compression_fails(tmp_path, capsys):
    cases.write_compression(str(tmp_path), [0.02, 0.04, 0.08], GAIN, 0.0)
    assert compression.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "never falls 1 dB" in captured.err


def test_missing_level_fails(tmp_path, capsys):
    cases.write_compression(str(tmp_path), [0.02, 0.04, 0.08, 0.16], GAIN, THIRD)
    os.remove(tmp_path / "compression_02.txt")
    assert compression.main(["--dir", str(tmp_path)]) == 1
    assert "levels [2] are missing" in capsys.readouterr().err

    for name in ("compression_01.txt", "compression_03.txt"):
        os.remove(tmp_path / name)
    assert compression.main(["--dir", str(tmp_path)]) == 1
    assert "at least two levels" in capsys.readouterr().err


def test_truncated_level_fails(tmp_path, capsys):
    cases.write_compression(str(tmp_path), [0.02, 0.04, 0.08, 0.16], GAIN, THIRD)
    path = tmp_path / "compression_03.txt"
    text = path.read_text()
    path.write_text(text[: len(text) - 30])
    assert compression.main(["--dir", str(tmp_path)]) == 1
    assert "compression_03.txt: last line is not terminated" in capsys.readouterr().err


def test_short_record_fails(tmp_path):
    cases.write_compression(str(tmp_path), [0.02, 0.04], GAIN, THIRD, length=8e-9)
    with pytest.raises(FigureError, match="shorter than"):
        compression.sweep(compression.level_files(str(tmp_path)))
