import math

import numpy as np
import pytest

import cases
from conftest import figures
from gielink import rails, rxkick

REST = -0.012
AMPLITUDE = 0.3
DECAY = 1.5e-9
RING = 2.5e9


def kick_record(decay=DECAY, shift=0.0, width=rails.KICK_WIDTH, step=1e-12):
    time = np.arange(0.0, rails.STOP + step / 2, step)
    start = rails.KICK_AT + shift
    drive = np.interp(time, [0, start, start + rails.KICK_EDGE, start + width - rails.KICK_EDGE, start + width, 1],
                      [0, 0, 0.05, 0.05, 0, 0])
    late = np.maximum(time - rails.KICK_AT, 0.0)
    envelope = np.exp(-late / decay) if decay else np.ones(len(time))
    output = REST + np.where(time >= rails.KICK_AT, AMPLITUDE * envelope * np.sin(2 * np.pi * RING * late), 0.0)
    return time, output, drive


def write_kick(folder, record):
    time, output, drive = record
    cases.write_wrdata(str(folder / rxkick.FILE), [("time", time), ("v(outp,outn)", output), ("v(p1,vss)", drive)])


def run(folder, capsys):
    assert rxkick.main(["--dir", str(folder)]) == 0
    return figures(capsys.readouterr().out)


def test_damped_ring(tmp_path, capsys):
    write_kick(tmp_path, kick_record())
    values = run(tmp_path, capsys)
    assert set(values) == {"ringing_pct", "kick_peak_mv"}

    # the maxima of |exp(-t / DECAY) sin(w t)| repeat every half period from t1 = atan(w DECAY) / w,
    # and the one 15 half periods (3 ns) later is the largest of the window
    omega = 2 * math.pi * RING
    first = math.atan(omega * DECAY) / omega
    peak = AMPLITUDE * math.exp(-first / DECAY) * math.sin(omega * first)
    assert values["kick_peak_mv"] == pytest.approx(1e3 * peak, rel=1e-4)
    assert values["ringing_pct"] == pytest.approx(100 * math.exp(-3e-9 / DECAY), rel=1e-5)


def test_ring_that_does_not_decay(tmp_path, capsys):
    write_kick(tmp_path, kick_record(decay=None))
    values = run(tmp_path, capsys)
    assert values["ringing_pct"] == pytest.approx(100.0, rel=1e-6)
    assert values["kick_peak_mv"] == pytest.approx(1e3 * AMPLITUDE, rel=1e-6)


def test_offset_before_the_kick_is_taken_off(tmp_path, capsys):
    time, output, drive = kick_record()
    write_kick(tmp_path, (time, output + 0.2, drive))
    shifted = run(tmp_path, capsys)
    write_kick(tmp_path, (time, output, drive))
    assert shifted == pytest.approx(run(tmp_path, capsys), rel=1e-6)


@pytest.mark.parametrize("shift, width", [(0.5e-9, rails.KICK_WIDTH), (-0.3e-9, rails.KICK_WIDTH), (0.0, 100e-12)])
def test_wrong_kick_timing_fails(tmp_path, capsys, shift, width):
    write_kick(tmp_path, kick_record(shift=shift, width=width))
    assert rxkick.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "kick is not 30 ps wide" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert rxkick.main(["--dir", str(tmp_path)]) == 1
    assert "rx_kick.txt: file not found" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path, capsys):
    write_kick(tmp_path, kick_record())
    path = tmp_path / rxkick.FILE
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])
    assert rxkick.main(["--dir", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_short_record_fails(tmp_path, capsys):
    time, output, drive = kick_record()
    keep = time <= 4e-9
    write_kick(tmp_path, (time[keep], output[keep], drive[keep]))
    assert rxkick.main(["--dir", str(tmp_path)]) == 1
    assert "record covers" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    write_kick(tmp_path, kick_record())
    path = tmp_path / rxkick.FILE
    lines = path.read_text().splitlines(keepends=True)
    lines[2000] = lines[2000].replace("e-", "x-", 1)
    path.write_text("".join(lines))
    assert rxkick.main(["--dir", str(tmp_path)]) == 1
    assert "rx_kick.txt:2001: not a number" in capsys.readouterr().err


def test_single_ended_output_fails(tmp_path, capsys):
    time, output, drive = kick_record()
    cases.write_wrdata(str(tmp_path / rxkick.FILE), [("time", time), ("v(outp,vcc)", output), ("v(p1,vss)", drive)])
    assert rxkick.main(["--dir", str(tmp_path)]) == 1
    assert "v(outp,outn)" in capsys.readouterr().err
