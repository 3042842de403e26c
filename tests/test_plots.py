import os

import numpy as np
import pytest
import skrf

import cases
from gielink import FigureError, model, plots, sparams

CORNERS = ["typical", "slow"]


def test_plots_written(case, tmp_path, capsys):
    high = case("pad")
    assert sparams.main(["--dir", high]) == 0
    cases.write_eye(str(tmp_path / "eye.txt"), amplitude=0.1, polarity=-1, delay=117e-12)
    out = tmp_path / "plots"
    assert plots.main(["--sparams", os.path.join(high, "gielink.s2p"), os.path.join(high, "gielink.s2p"),
                       "--eye", str(tmp_path / "eye.txt"), "--out", str(out)]) == 0
    for name in ("s21.png", "s11.png", "s22.png", "rollett_k.png", "eye.png"):
        assert (out / name).stat().st_size > 10000
    capsys.readouterr()


def test_missing_touchstone_fails(tmp_path, capsys):
    assert plots.main(["--sparams", str(tmp_path / "absent.s2p"), "--out", str(tmp_path)]) == 1
    assert "absent.s2p: file not found" in capsys.readouterr().err


def pad_touchstone(folder):
    pad = skrf.Network(frequency=skrf.Frequency.from_f(cases.PAD_FREQUENCY, unit="Hz"),
                       s=cases.pad_sparameters(cases.PAD_FREQUENCY), z0=50)
    pad.write_touchstone(filename="pad", dir=folder)
    return os.path.join(folder, "pad.s2p")


def test_datasheet_plots_written(tmp_path):
    path = pad_touchstone(str(tmp_path))
    paths = {(corner, label): path for corner in CORNERS for label in plots.RANGES}
    noise = os.path.join(cases.HERE, "noise_3db_27c", "noise.txt")
    levels = tmp_path / "compression"
    levels.mkdir()
    cases.write_compression(str(levels), 2 * np.geomspace(0.02, 0.13, 6))

    written = plots.corner_sparameter_plots(paths, CORNERS, str(tmp_path))
    written.append(plots.noise_plot([("typical", noise, 300.15), ("slow", noise, 358.15)], str(tmp_path)))
    written.append(plots.compression_plot(str(levels), str(tmp_path)))
    amplifier = model.amplifier(cases.model_parameters(), "high")
    pad = skrf.Network(path)
    written += plots.model_s21_plot({"high": amplifier}, {"high": pad}, str(tmp_path))
    names = [os.path.basename(path) for path in written]
    assert names == ["sparams_s21.png", "sparams_s11.png", "sparams_s22.png", "sparams_k.png",
                     "noise_figure.png", "compression.png", "model_s21.png"]
    for path in written:
        assert os.path.getsize(path) > 5000


def test_missing_corner_range_fails(tmp_path):
    path = pad_touchstone(str(tmp_path))
    paths = {("typical", "high"): path, ("typical", "low"): path, ("slow", "high"): path}
    with pytest.raises(FigureError, match="no Touchstone file at corner slow, low range"):
        plots.corner_sparameter_plots(paths, CORNERS, str(tmp_path))


def test_noise_below_source_fails(tmp_path):
    noise = os.path.join(cases.HERE, "noise_3db_27c", "noise.txt")
    with pytest.raises(FigureError, match="below the 50-ohm source's own noise at 900 K"):
        plots.noise_plot([("hot", noise, 900.0)], str(tmp_path))
