import numpy as np
import pytest
from scipy.optimize import brentq

import cases
from conftest import figures
from gielink import FigureError, loopgain

FREQUENCY = np.geomspace(10.0, 1e9, 401)


def single_pole(frequency, gain=30.0, pole=30e3):
    return gain / (1 + 1j * frequency / pole)


def two_poles(frequency, gain=200.0, first=10e3, second=1e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_loop(folder, loop, frequency=FREQUENCY):
    cases.write_wrdata(str(folder / "loop.txt"), [("frequency", frequency), ("tloop", loop)])


def run(folder, capsys):
    assert loopgain.main(["--dir", str(folder)]) == 0
    return figures(capsys.readouterr().out)


def test_single_pole(tmp_path, capsys):
    write_loop(tmp_path, single_pole(FREQUENCY))
    values = run(tmp_path, capsys)
    assert set(values) == {"loop_dc", "unity_mhz", "pm_deg"}

    # |T| = 1 at f = fp sqrt(T0^2 - 1), where the margin is a little over 90 degrees
    unity = 30e3 * np.sqrt(30.0 ** 2 - 1)
    assert values["loop_dc"] == pytest.approx(abs(single_pole(10.0)), rel=1e-6)
    assert values["unity_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert values["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(unity / 30e3)), abs=0.01)


def test_two_poles(tmp_path, capsys):
    write_loop(tmp_path, two_poles(FREQUENCY))
    values = run(tmp_path, capsys)
    unity = brentq(lambda f: abs(two_poles(f)) - 1, 1e4, 1e8)
    pm = 180 - np.degrees(np.arctan(unity / 10e3) + np.arctan(unity / 1e6))
    assert 30 < pm < 60
    assert values["unity_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(pm, abs=0.05)


def test_first_fall_is_taken(tmp_path, capsys):
    # a real bump well above the first crossing lifts |T| above 1 again
    bump = 1 + 100 * np.exp(-(np.log10(FREQUENCY / 1e7) / 0.2) ** 2)
    loop = two_poles(FREQUENCY) * bump
    write_loop(tmp_path, loop)
    values = run(tmp_path, capsys)

    falls = np.nonzero((np.abs(loop[:-1]) > 1) & (np.abs(loop[1:]) <= 1))[0]
    assert len(falls) == 2
    unity = brentq(lambda f: abs(two_poles(f)) - 1, 1e4, 1e8)
    assert values["unity_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert FREQUENCY[falls[0]] <= values["unity_mhz"] * 1e6 <= FREQUENCY[falls[0] + 1]
    assert values["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(unity / 10e3) + np.arctan(unity / 1e6)),
                                             abs=0.05)


@pytest.mark.parametrize("loop, message", [
    (-two_poles(FREQUENCY), "positive feedback"),
    (0.5 * single_pole(FREQUENCY) / 30, "no gain"),
    (single_pole(FREQUENCY, gain=1e6, pole=1e6), "stays above 1"),
])
def test_bad_loops_fail(tmp_path, capsys, loop, message):
    write_loop(tmp_path, loop)
    assert loopgain.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert loopgain.main(["--dir", str(tmp_path)]) == 1
    assert "loop.txt: file not found" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path, capsys):
    write_loop(tmp_path, single_pole(FREQUENCY))
    path = tmp_path / "loop.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 11])
    assert loopgain.main(["--dir", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_real_loop_gain_fails(tmp_path, capsys):
    write_loop(tmp_path, np.abs(single_pole(FREQUENCY)))
    assert loopgain.main(["--dir", str(tmp_path)]) == 1
    assert "tloop is not complex" in capsys.readouterr().err


def test_non_finite_loop_gain_fails(tmp_path, capsys):
    loop = single_pole(FREQUENCY)
    with pytest.raises(FigureError, match="NaN or infinity"):
        loopgain.margin(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, loop))

    write_loop(tmp_path, loop)
    path = tmp_path / "loop.txt"
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[50].split()
    fields[1] = "nan"
    lines[50] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    assert loopgain.main(["--dir", str(tmp_path)]) == 1
    assert "NaN or infinite value" in capsys.readouterr().err
