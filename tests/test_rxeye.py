import numpy as np
import pytest

import cases
from conftest import figures
from gielink import FigureError, eye, prbs, rxeye, spicedata

FIGURES = {"opening_pct", "swing_mvpp", "eye_polarity", "eye_delay_ps", "dj_ui", "dj_ps", "crossings"}
# the receive path's benches send the settled patterns
PRBS7, CID72 = prbs.PRBS7_SETTLED, prbs.CID72_SETTLED

# the edges that end the blocks of 72 ones and of 72 zeros
AFTER_ONES, AFTER_ZEROS = 199, 398


def write_stream(path, stream, amplitude, polarity, delay, shifts=(0.0,), sags=None, ramp=20e-12, step=1e-12,
                 source_amplitude=0.02, begin=None):
    """NRZ output of a pattern of gielink.prbs from ``begin`` (2 ns ahead of the pattern) on.

    shifts moves the crossing of edge k by shifts[k % len(shifts)], or of the
    edge into a slot by shifts[slot] when it is a dict.  sags pulls the level
    over a range of slots towards zero.  Returns the crossing times.
    """
    begin = stream.start - 2e-9 if begin is None else begin
    time = np.arange(begin, stream.stop + 200e-12, step)
    corners = np.array(stream.corners(), dtype=float)
    source = source_amplitude * np.interp(time, corners[:, 0] * 1e-12, corners[:, 1])

    levels = np.where(np.asarray(stream.pattern) == 1, 1.0, -1.0)
    edges = np.nonzero(np.diff(levels))[0] + 1
    centres = stream.start + edges * prbs.UI + delay
    if isinstance(shifts, dict):
        for slot, shift in shifts.items():
            centres[edges == slot] += shift
    else:
        centres += np.resize(np.asarray(shifts, dtype=float), len(edges))
    knots = np.stack([centres - ramp / 2, centres + ramp / 2], -1).ravel()
    values = np.stack([levels[edges - 1], levels[edges]], -1).ravel()
    shape = np.interp(time, knots, values)
    for (first, last), sag in (sags or {}).items():
        inside = (time >= stream.start + first * prbs.UI + delay) & (time < stream.start + last * prbs.UI + delay)
        shape[inside] -= np.sign(shape[inside]) * sag
    cases.write_wrdata(path, [("time", time), ("v(outp,outn)", polarity * amplitude * shape), ("v(p1,vss)", source)])
    return centres


def in_window(centres, stream=PRBS7):
    return int(np.sum((centres >= stream.window[0]) & (centres < stream.window[1])))


def measure(tmp_path, capsys, **record):
    centres = write_stream(str(tmp_path / "rx_eye.txt"), PRBS7, **record)
    assert rxeye.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    return figures(out), out, centres


def measure_cid(tmp_path, capsys, **record):
    write_stream(str(tmp_path / "rx_cid.txt"), CID72, **record)
    assert rxeye.main(["--dir", str(tmp_path), "--pattern", "cid72_settled_20g"]) == 0
    return figures(capsys.readouterr().out)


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


@pytest.mark.parametrize("stream", [prbs.PRBS7_SETTLED, prbs.CID72_SETTLED], ids=["prbs7", "cid72"])
def test_timing_follows_the_settling_wave(stream):
    assert stream.start == pytest.approx(2e-9 + 16 * 10e-9 + 2.5e-9)
    assert stream.window[0] == pytest.approx(stream.start + stream.lead * prbs.UI)
    assert stream.stop == pytest.approx(stream.start + len(stream.pattern) * prbs.UI)


def test_cid_window_transitions():
    # two edges a block of identical digits, and 63 inside each whole PRBS7 block
    assert rxeye.transitions(CID72) == 2 + 63 + 2 + 63
    # one whole period of PRBS7 in the settled window, two in the amplifier's
    assert rxeye.transitions(PRBS7) == 64
    assert rxeye.transitions(prbs.PRBS7) == 128


@pytest.mark.parametrize("after_ones, after_zeros", [(3e-12, -1e-12), (1e-12, -3e-12)])
def test_cid_jitter_after_long_runs(tmp_path, capsys, after_ones, after_zeros):
    values = measure_cid(tmp_path, capsys, amplitude=0.3, polarity=-1, delay=130e-12,
                         shifts={AFTER_ONES: after_ones, AFTER_ZEROS: after_zeros})
    assert values["dj_ps"] == pytest.approx(4.0, abs=1e-4)
    assert values["dj_ui"] == pytest.approx(0.08, abs=1e-6)
    assert values["crossings"] == rxeye.transitions(CID72)
    assert values["eye_polarity"] == -1
    assert values["swing_mvpp"] == pytest.approx(600.0, abs=0.01)


@pytest.mark.parametrize("ones, zeros", [(0.3, 0.1), (0.1, 0.3)])
def test_cid_eye_droop_in_long_runs(tmp_path, capsys, ones, zeros):
    # the last bit of each block is left alone, so the settled step stays 2 x amplitude
    values = measure_cid(tmp_path, capsys, amplitude=0.25, polarity=1, delay=80e-12,
                         sags={(140, 190): ones, (340, 390): zeros})
    assert values["opening_pct"] == pytest.approx(100 * (2 - ones - zeros) / 2, abs=0.01)
    assert values["swing_mvpp"] == pytest.approx(500.0, abs=0.01)
    assert values["dj_ui"] == pytest.approx(0.0, abs=1e-6)


def test_stream_eye_matches_prbs7_eye(tmp_path):
    path = str(tmp_path / "eye.txt")
    cases.write_eye(path, amplitude=0.05, polarity=-1, delay=117e-12, tail=0.3)
    record = spicedata.read_vectors(path, eye.VECTORS)
    assert rxeye.analyse(*record, prbs.PRBS7) == eye.analyse(*record)


def test_settled_bits_of_a_stream():
    flags = rxeye.settled_bits([1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1])
    assert list(np.nonzero(flags)[0]) == [3, 8, 14]


def test_wrong_pattern_fails(tmp_path):
    path = str(tmp_path / "rx_cid.txt")
    write_stream(path, CID72, amplitude=0.2, polarity=1, delay=80e-12)
    time, output, source = spicedata.read_vectors(path, rxeye.VECTORS)
    with pytest.raises(FigureError, match="pattern prbs7_settled_20g"):
        rxeye.analyse(time, output, source, PRBS7)


def test_unsettled_record_fails_as_settled(tmp_path, capsys):
    # a record of the plain PRBS7 source, read as the settled pattern
    cases.write_rx_eye(str(tmp_path / "rx_eye.txt"), amplitude=0.2, polarity=1, delay=137e-12)
    assert rxeye.main(["--dir", str(tmp_path), "--pattern", "prbs7_settled_20g"]) == 1
    assert "the pattern runs from 1.645e-07 to 1.772e-07 s" in capsys.readouterr().err


def test_record_that_starts_late_fails(tmp_path, capsys):
    write_stream(str(tmp_path / "rx_eye.txt"), PRBS7, amplitude=0.2, polarity=1, delay=80e-12,
                 begin=PRBS7.start + 1e-9)
    assert rxeye.main(["--dir", str(tmp_path)]) == 1
    assert "record covers 1.655e-07" in capsys.readouterr().err


def test_coarse_step_in_window_fails(tmp_path):
    path = str(tmp_path / "rx_cid.txt")
    write_stream(path, CID72, amplitude=0.2, polarity=1, delay=80e-12, step=12e-12)
    time, output, source = spicedata.read_vectors(path, rxeye.VECTORS)
    with pytest.raises(FigureError, match="time step up to 12 ps"):
        rxeye.analyse(time, output, source, CID72)


def test_short_record_fails(tmp_path, capsys):
    path = tmp_path / "rx_eye.txt"
    write_stream(str(path), PRBS7, amplitude=0.2, polarity=1, delay=137e-12)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:6000]))
    assert rxeye.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "record covers" in captured.err


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "rx_eye.txt"
    write_stream(str(path), PRBS7, amplitude=0.2, polarity=1, delay=137e-12)
    lines = path.read_text().splitlines(keepends=True)
    lines[9000] = lines[9000].replace("e", "O", 1)
    path.write_text("".join(lines))
    assert rxeye.main(["--dir", str(tmp_path)]) == 1
    assert "rx_eye.txt:9001: not a number" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert rxeye.main(["--dir", str(tmp_path)]) == 1
    assert "rx_eye.txt: file not found" in capsys.readouterr().err


def test_missing_cid_record_fails(tmp_path, capsys):
    write_stream(str(tmp_path / "rx_eye.txt"), PRBS7, amplitude=0.2, polarity=1, delay=137e-12)
    assert rxeye.main(["--dir", str(tmp_path), "--pattern", "cid72_settled_20g"]) == 1
    assert "rx_cid.txt: file not found" in capsys.readouterr().err
