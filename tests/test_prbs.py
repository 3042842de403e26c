import os
import subprocess

import numpy as np
import pytest

from gielink import prbs, spicedata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_recurrence_and_period():
    bits = prbs.prbs7(3 * 127)
    for n in range(7, len(bits)):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]
    assert bits[:127] == bits[127:254] == prbs.BITS
    assert sum(prbs.BITS) == 64


def test_every_nonzero_word_once():
    doubled = prbs.BITS + prbs.BITS[:6]
    words = {tuple(doubled[n:n + 7]) for n in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words


def test_timing():
    assert prbs.UI == pytest.approx(1 / 20e9)
    assert prbs.STOP == pytest.approx(2e-9 + 3 * 127 * 50e-12)
    times = [time for time, _ in prbs.corners()]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_include_is_up_to_date():
    with open(os.path.join(ROOT, prbs.INCLUDE)) as stream:
        assert stream.read() == prbs.include_text()


def test_include_runs_in_ngspice(tmp_path):
    deck = tmp_path / "prbs.sp"
    deck.write_text("\n".join([
        "prbs7 include check",
        f".include {os.path.join(ROOT, prbs.INCLUDE)}",
        ".param amp=0.02",
        "xpattern p1 0 prbs7_20g",
        "rsource p1 in 50",
        "rload in 0 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1p 21.2n 0 2p",
        "wrdata prbs.txt v(p1) v(in)",
        ".endc",
        ".end",
        ""]))
    result = subprocess.run(["ngspice", "-b", "prbs.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    time, source, port = spicedata.read_vectors(str(tmp_path / "prbs.txt"), ["time", "v(p1)", "v(in)"])

    slots = np.arange(len(prbs.PATTERN))
    expected = np.where(np.asarray(prbs.PATTERN) == 1, 0.02, -0.02)
    assert np.allclose(np.interp(prbs.START + (slots + 0.5) * prbs.UI, time, source), expected, atol=1e-9)
    assert np.allclose(np.interp(prbs.START + (slots + 0.5) * prbs.UI, time, port), expected / 2, atol=1e-9)

    # at every time point of the run, the edges included, and held after the last bit
    corner_times, corner_levels = (np.array(column, dtype=float) for column in zip(*prbs.corners()))
    assert np.allclose(source, 0.02 * np.interp(time, corner_times * 1e-12, corner_levels), atol=1e-9)
    assert np.all(source[time < prbs.START] == 0.0)
    assert np.allclose(source[time > prbs.STOP], 0.02 * corner_levels[-1], atol=1e-9)

    # the source sets no breakpoints, so the time points fall on few of its corners
    on_corner = np.isin(np.round(time * 1e15), np.round(corner_times * 1e3))
    assert 0 < len(corner_times) and np.count_nonzero(on_corner) < 0.1 * len(corner_times)
