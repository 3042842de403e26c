import os

import cases
from gielink import prbs, rxplots, rxsparams, sparams


def test_rx_plots_written(tmp_path, capsys):
    cases.write_rx_sparams(str(tmp_path))
    assert rxsparams.main(["--dir", str(tmp_path)]) == 0
    touchstone = str(tmp_path / "gielink_rx.s3p")
    cases.write_rx_eye(str(tmp_path / "rx_eye.txt"), amplitude=0.35, polarity=-1, delay=80e-12, shifts=(2e-12, -2e-12),
                       stream=prbs.PRBS7_SETTLED)
    out = tmp_path / "plots"
    assert rxplots.main(["--sparams", touchstone, touchstone, "--eye", f"40mvpp={tmp_path / 'rx_eye.txt'}",
                         "--out", str(out)]) == 0
    for name in ("rx_gain.png", "rx_match.png", "rx_eye_40mvpp.png"):
        assert (out / name).stat().st_size > 10000
    capsys.readouterr()


def test_two_port_refused(case, tmp_path, capsys):
    high = case("pad")
    assert sparams.main(["--dir", high]) == 0
    capsys.readouterr()
    assert rxplots.main(["--sparams", os.path.join(high, "gielink.s2p"), "--out", str(tmp_path)]) == 1
    assert "2 ports, expected 3" in capsys.readouterr().err


def test_eye_needs_a_name(tmp_path, capsys):
    assert rxplots.main(["--eye", str(tmp_path / "rx_eye.txt"), "--out", str(tmp_path)]) == 1
    assert "expected NAME=FILE" in capsys.readouterr().err
