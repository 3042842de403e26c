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


def runs(pattern):
    """(bit, length) of every run of equal bits."""
    edges = np.nonzero(np.diff(pattern))[0] + 1
    return [(pattern[start], stop - start) for start, stop in zip(np.r_[0, edges], np.r_[edges, len(pattern)])]


def test_cid_pattern():
    pattern = np.asarray(prbs.CID72.pattern)
    assert len(pattern) == 3 * 127 + 2 * 72
    assert prbs.CID72.stop == pytest.approx(2e-9 + 525 * 50e-12)
    assert prbs.CID72.window == pytest.approx((2e-9 + 127 * 50e-12, 2e-9 + 525 * 50e-12))

    # prbs7, 72 ones, prbs7, 72 zeros, prbs7, each block a turn of one whole period
    blocks = [pattern[:127], pattern[127:199], pattern[199:326], pattern[326:398], pattern[398:]]
    assert np.all(blocks[1] == 1) and np.all(blocks[3] == 0)
    turns = [prbs.BITS[shift:] + prbs.BITS[:shift] for shift in range(127)]
    for block in blocks[0], blocks[2], blocks[4]:
        assert list(block) in turns

    # exactly 72, then PRBS7's own runs of at most 7
    lengths = runs(pattern)
    assert sorted(length for _, length in lengths)[-3:] == [7, 72, 72]
    assert (1, 72) in lengths and (0, 72) in lengths


def test_rotation():
    assert prbs.rotated([0, 0, 1, 1, 0], 1, 0) == [1, 1, 0, 0, 0]
    assert prbs.rotated([0, 0, 1, 1, 0], 0, 1) == [0, 0, 0, 1, 1]
    with pytest.raises(ValueError, match="no rotation"):
        prbs.rotated([1, 1, 1], 0, 1)


@pytest.mark.parametrize("stream", prbs.STREAMS.values(), ids=prbs.STREAMS)
def test_include_is_up_to_date(stream):
    with open(os.path.join(ROOT, stream.include)) as include:
        assert include.read() == prbs.include_text(stream)


def test_include_writer(tmp_path, capsys):
    assert prbs.main(["--out", str(tmp_path)]) == 0
    assert sorted(os.listdir(tmp_path)) == ["cid72_settled_20g.inc", "prbs7_20g.inc", "prbs7_settled_20g.inc"]
    text = (tmp_path / "cid72_settled_20g.inc").read_text()
    assert text == prbs.include_text(prbs.CID72_SETTLED)
    assert "then from 164500 ps prbs7, 72 ones" in text and "last bit ends at 190750 ps" in text
    assert ".subckt cid72_settled_20g p n" in text
    assert "cid72_settled_20g.stop_ps = 190750" in capsys.readouterr().out


def test_settled_stream_timing():
    stream = prbs.PRBS7_SETTLED
    assert stream.pattern == tuple(prbs.BITS * 2)
    # sixteen periods of 10 ns and a last low half of 2.5 ns
    assert stream.start == pytest.approx(2e-9 + 16 * 10e-9 + 2.5e-9)
    assert stream.window == pytest.approx((stream.start + 127 * 50e-12, stream.start + 254 * 50e-12))
    # whole square-wave periods, balanced, then the low half of half length
    corners = stream.corners()
    square = [level for time, level in corners if prbs.START_PS < time <= stream.start_ps]
    assert square[0] == -1 and square[-1] == -1
    assert prbs.PRBS7.corners() == prbs.corners()


@pytest.mark.parametrize("stream", [prbs.CID72_SETTLED, prbs.PRBS7_SETTLED], ids=["cid72", "prbs7"])
def test_settled_include_runs_in_ngspice(tmp_path, stream):
    deck = tmp_path / "stream.sp"
    deck.write_text("\n".join([
        "settled include check",
        f".include {os.path.join(ROOT, stream.include)}",
        ".param amp=0.03",
        f"xpattern p1 0 {stream.name}",
        "rload p1 0 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stream.stop * 1e9 + 0.1:.2f}n 0 10p",
        "wrdata stream.txt v(p1)",
        ".endc",
        ".end",
        ""]))
    result = subprocess.run(["ngspice", "-b", "stream.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    time, source = spicedata.read_vectors(str(tmp_path / "stream.txt"), ["time", "v(p1)"])

    slots = np.arange(len(stream.pattern))
    expected = np.where(np.asarray(stream.pattern) == 1, 0.03, -0.03)
    assert np.allclose(np.interp(stream.start + (slots + 0.5) * prbs.UI, time, source), expected, atol=1e-9)
    assert np.all(source[time < prbs.START] == 0.0)

    # the square wave, low first, 5 ns a half, then a low half of 2.5 ns
    halves = np.arange(2 * stream.settle_periods)
    levels = np.interp(prbs.START + (halves + 0.5) * 5e-9, time, source)
    assert np.allclose(levels, np.where(halves % 2, 0.03, -0.03), atol=1e-9)
    assert np.interp(stream.start - 1e-9, time, source) == pytest.approx(-0.03, abs=1e-9)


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
