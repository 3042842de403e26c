import numpy as np
import pytest

import cases
from conftest import figures
from gielink import FigureError, prbs, rxeye

FIGURES = {"opening_pct", "swing_mvpp", "eye_polarity", "eye_delay_ps", "dj_ui", "dj_ps", "crossings"}


def in_window(centres):
    return int(np.sum((centres >= rxeye.WINDOW[0]) & (centres < rxeye.WINDOW[1])))


def measure(tmp_path, capsys, **eye):
    centres = cases.write_rx_eye(str(tmp_path / "rx_eye.txt"), **eye)
    assert rxeye.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    return figures(out), out, centres


@pytest.mark.parametrize("polarity", [1, -1])
def test_alternating_shifts(tmp_path, capsys, polarity):
    values, out, centres = measure(tmp_path, capsys, amplitude=0.2, polarity=polarity, delay=137e-12,
                                   shifts=(3e-12, -3e-12))
    assert set(values) == FIGURES
    assert values["dj_ui"] == pytest.approx(6e-12 / prbs.UI, abs=1e-6)
    assert values["dj_ps"] == pytest.approx(6.0, abs=1e-4)
    assert values["crossings"] == in_window(centres)
    assert f"eye_polarity = {polarity:+d}\n" in out
    assert values["swing_mvpp"] == pytest.approx(400.0, abs=0.01)


def test_zero_jitter(tmp_path, capsys):
    values, _, centres = measure(tmp_path, capsys, amplitude=0.3, polarity=1, delay=61e-12)
    assert values["dj_ui"] == pytest.approx(0.0, abs=1e-6)
    assert values["crossings"] == in_window(centres) == rxeye.transitions()
    assert values["swing_mvpp"] == pytest.approx(600.0, abs=0.01)
    assert values["opening_pct"] == pytest.approx(100.0, abs=0.01)


def test_crossings_straddle_wrap_point(tmp_path, capsys):
    # crossings at 3 ps and 47 ps past the UI grid are 6 ps apart, not 44 ps
    values, _, _ = measure(tmp_path, capsys, amplitude=0.2, polarity=-1, delay=2 * prbs.UI,
                           shifts=(3e-12, -3e-12))
    assert values["dj_ps"] == pytest.approx(6.0, abs=1e-4)


def test_uneven_shifts(tmp_path, capsys):
    values, _, _ = measure(tmp_path, capsys, amplitude=0.2, polarity=1, delay=110e-12,
                           shifts=(5e-12, -2e-12, 1e-12))
    assert values["dj_ps"] == pytest.approx(7.0, abs=1e-4)


def test_source_amplitude_not_assumed(tmp_path, capsys):
    low, _, _ = measure(tmp_path, capsys, amplitude=0.2, polarity=1, delay=137e-12, shifts=(3e-12, -3e-12),
                        source_amplitude=0.01)
    high, _, _ = measure(tmp_path, capsys, amplitude=0.2, polarity=1, delay=137e-12, shifts=(3e-12, -3e-12),
                         source_amplitude=0.4)
    assert low == high


def test_phase_spread():
    assert rxeye.phase_spread([1e-12, 49e-12, 0.5e-12], 50e-12) == pytest.approx(2.5e-12)
    assert rxeye.phase_spread([20e-12, 30e-12], 50e-12) == pytest.approx(10e-12)


def test_chatter_and_missing_transitions_fail():
    time = np.arange(rxeye.WINDOW[0], rxeye.WINDOW[1], 1e-12)
    with pytest.raises(FigureError, match="chatters"):
        rxeye.jitter(time, np.sin(2 * np.pi * 30e9 * time))
    with pytest.raises(FigureError, match="does not follow"):
        rxeye.jitter(time, np.sin(2 * np.pi * 1e9 * time))


def test_short_record_fails(tmp_path, capsys):
    path = tmp_path / "rx_eye.txt"
    cases.write_rx_eye(str(path), amplitude=0.2, polarity=1, delay=137e-12)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:15000]))
    assert rxeye.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "record covers" in captured.err


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "rx_eye.txt"
    cases.write_rx_eye(str(path), amplitude=0.2, polarity=1, delay=137e-12)
    lines = path.read_text().splitlines(keepends=True)
    lines[9000] = lines[9000].replace("e", "O", 1)
    path.write_text("".join(lines))
    assert rxeye.main(["--dir", str(tmp_path)]) == 1
    assert "rx_eye.txt:9001: not a number" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert rxeye.main(["--dir", str(tmp_path)]) == 1
    assert "rx_eye.txt: file not found" in capsys.readouterr().err
