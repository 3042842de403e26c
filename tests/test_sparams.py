import os
import subprocess
import sys

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

import cases
from conftest import figures
from gielink import FigureError, sparams


def closed_form_db(frequency, row, column):
    return 20 * np.log10(np.abs(cases.pad_sparameters(np.atleast_1d(frequency))[:, row, column]))


def test_pad_matches_closed_form(case):
    two_port = sparams.network(case("pad"))
    expected = cases.pad_sparameters(cases.PAD_FREQUENCY)
    # the pad is unsymmetrical, so a swapped port or a factor of 2 shows here
    assert abs(expected[0, 0, 0] - expected[0, 1, 1]) > 0.05
    assert np.allclose(two_port.f, cases.PAD_FREQUENCY, rtol=1e-8)
    assert np.max(np.abs(two_port.s - expected)) < 1e-6


def test_pad_figures(case, capsys):
    folder = case("pad")
    assert sparams.main(["--dir", folder]) == 0
    values = figures(capsys.readouterr().out)
    assert set(values) == {"s21_1g_db", "bw_3db_ghz", "s11_max_db", "s22_max_db", "k_min"}

    gain = closed_form_db(1e9, 1, 0)[0]
    assert values["s21_1g_db"] == pytest.approx(gain, abs=1e-3)
    corner = brentq(lambda f: closed_form_db(f, 1, 0)[0] - (gain - 3.0), 1e9, 60e9)
    assert values["bw_3db_ghz"] == pytest.approx(corner / 1e9, rel=2e-3)

    band = np.geomspace(0.1e9, 12e9, 20001)
    assert values["s11_max_db"] == pytest.approx(closed_form_db(band, 0, 0).max(), abs=2e-3)
    assert values["s22_max_db"] == pytest.approx(closed_form_db(band, 1, 1).max(), abs=2e-3)
    assert values["s11_max_db"] - values["s22_max_db"] == pytest.approx(
        closed_form_db(band, 0, 0).max() - closed_form_db(band, 1, 1).max(), abs=1e-3)

    stability_band = np.geomspace(0.1e9, 60e9, 20001)
    assert values["k_min"] == pytest.approx(sparams.rollett_k(cases.pad_sparameters(stability_band)).min(), rel=1e-3)


def test_touchstone_written(case):
    folder = case("pad")
    assert sparams.main(["--dir", folder, "--touchstone", "pad_high.s2p"]) == 0
    written = skrf.Network(os.path.join(folder, "pad_high.s2p"))
    assert np.max(np.abs(written.s - cases.pad_sparameters(cases.PAD_FREQUENCY))) < 1e-6
    assert written.s[:, 1, 0] == pytest.approx(written.s[:, 0, 1])


def test_rollett_k_of_known_two_port():
    s = np.array([[[0.5, 0.1], [2.0, 0.4]]], dtype=complex)
    delta = 0.5 * 0.4 - 0.1 * 2.0
    expected = (1 - 0.25 - 0.16 + delta ** 2) / (2 * 0.2)
    assert sparams.rollett_k(s)[0] == pytest.approx(expected)


def test_same_run_twice_fails(case):
    folder = case("pad")
    os.replace(os.path.join(folder, "sparams_drive1.txt"), os.path.join(folder, "sparams_drive2.txt"))
    with open(os.path.join(folder, "sparams_drive2.txt")) as stream:
        text = stream.read()
    with open(os.path.join(folder, "sparams_drive1.txt"), "w") as stream:
        stream.write(text)
    with pytest.raises(FigureError, match="not independent"):
        sparams.network(folder)


@pytest.mark.parametrize("name, message", [
    ("pad_truncated", "truncated"),
    ("pad_garbled", "not a number"),
    ("pad_short", "k_min: band edge"),
])
def test_bad_runs_fail(case, capsys, name, message):
    assert sparams.main(["--dir", case(name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_run_fails(case, capsys):
    folder = case("pad")
    os.remove(os.path.join(folder, "sparams_drive2.txt"))
    assert sparams.main(["--dir", folder]) == 1
    assert "sparams_drive2.txt: file not found" in capsys.readouterr().err


def test_command_line_reads_signoff_dir(case):
    folder = case("pad")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    result = subprocess.run([sys.executable, "-m", "gielink.sparams"], cwd=root, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=folder))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["s21_1g_db"] == pytest.approx(closed_form_db(1e9, 1, 0)[0], abs=1e-3)
    assert os.path.isfile(os.path.join(folder, "gielink.s2p"))

    result = subprocess.run([sys.executable, "-m", "gielink.sparams"], cwd=root, capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
