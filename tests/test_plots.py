import os

import cases
from gielink import plots, sparams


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
