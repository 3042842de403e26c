import numpy as np
import pytest

import cases
from conftest import figures
from gielink import FigureError, eye, prbs, spicedata


def expected_pct(tail):
    return 100 * (1 - tail) / (1 + tail)


@pytest.mark.parametrize("polarity, delay, tail", [(-1, 117e-12, 0.2), (1, 43e-12, 0.4)])
def test_known_eye(tmp_path, capsys, polarity, delay, tail):
    cases.write_eye(str(tmp_path / "eye.txt"), amplitude=0.1, polarity=polarity, delay=delay, tail=tail)
    assert eye.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert values["opening_pct"] == pytest.approx(expected_pct(tail), abs=0.05)
    assert values["eye_amplitude_mv"] == pytest.approx(2 * (1 + tail) * 100, abs=0.05)
    assert values["eye_polarity"] == polarity
    assert f"eye_polarity = {polarity:+d}\n" in out
    assert values["eye_delay_ps"] == pytest.approx(delay * 1e12, abs=0.01)


def test_latency_and_phase(tmp_path):
    path = str(tmp_path / "eye.txt")
    cases.write_eye(path, amplitude=0.05, polarity=-1, delay=117e-12)
    found = eye.analyse(*spicedata.read_vectors(path, eye.VECTORS))
    assert (found.polarity, found.latency) == (-1, 2)
    assert found.phase == pytest.approx(17e-12, abs=1e-15)
    assert found.opening == pytest.approx(2 * 0.8 * 0.05, rel=1e-4)


def test_settled_bits_end_runs_of_four():
    flags = eye.settled_bits([1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0, 1, 1, 1])
    # the ones at the end wrap round into the run that ends at index 3
    assert list(np.nonzero(flags)[0]) == [3, 8]
    flags = eye.settled_bits(prbs.BITS)
    ones = np.asarray(prbs.BITS)[flags]
    # PRBS7 has runs of four or more: ones 4, 4, 5, 7 and zeros 4, 4, 5, 6
    assert (np.sum(ones == 1), np.sum(ones == 0)) == (4, 4)


def test_wrong_source_pattern_fails(tmp_path):
    path = str(tmp_path / "eye.txt")
    cases.write_eye(path, amplitude=0.1, polarity=1, delay=43e-12)
    time, output, source = spicedata.read_vectors(path, eye.VECTORS)
    with pytest.raises(FigureError, match="PRBS7 pattern"):
        eye.analyse(time, output, np.interp(time - prbs.UI, time, source))
    with pytest.raises(FigureError, match="PRBS7 pattern"):
        eye.analyse(time, output, np.zeros_like(source))


def test_short_record_fails(tmp_path, capsys):
    path = str(tmp_path / "eye.txt")
    cases.write_eye(path, amplitude=0.1, polarity=1, delay=43e-12)
    lines = open(path).read().splitlines(keepends=True)
    with open(path, "w") as stream:
        stream.write("".join(lines[:15000]))
    assert eye.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "record covers" in captured.err


def test_coarse_time_step_fails(tmp_path):
    path = str(tmp_path / "eye.txt")
    cases.write_eye(path, amplitude=0.1, polarity=1, delay=43e-12, step=20e-12)
    with pytest.raises(FigureError, match="time step"):
        eye.analyse(*spicedata.read_vectors(path, eye.VECTORS))


def test_flat_output_fails(tmp_path):
    path = str(tmp_path / "eye.txt")
    cases.write_eye(path, amplitude=0.0, polarity=1, delay=43e-12)
    with pytest.raises(FigureError, match="step"):
        eye.analyse(*spicedata.read_vectors(path, eye.VECTORS))
