import os
import shutil

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

import cases
from conftest import figures
from gielink import FigureError, rxsparams, sparams

FIGURES = {"gain_1g_db", "bw_3db_ghz", "f_low_mhz", "s11_max_db", "sdd22_max_db", "k_min", "k_min_outp", "k_min_outn"}


def gain_db(frequency):
    s = cases.rx_sparameters(frequency)
    return 20 * np.log10(np.abs(s[:, 1, 0] - s[:, 2, 0]))


def least_k(band, port, swapped=False):
    s = cases.rx_sparameters(band, swapped)
    pair = [0, port]
    return sparams.rollett_k(s[:, pair][:, :, pair]).min()


def run(folder, capsys, *options):
    assert rxsparams.main(["--dir", str(folder), *options]) == 0
    return figures(capsys.readouterr().out)


def test_network_matches_known_matrix(tmp_path):
    cases.write_rx_sparams(str(tmp_path))
    three_port = rxsparams.network(str(tmp_path))
    assert three_port.nports == 3
    assert np.allclose(three_port.f, cases.RX_FREQUENCY, rtol=1e-8)
    assert np.max(np.abs(three_port.s - cases.rx_sparameters(cases.RX_FREQUENCY))) < 1e-6


def test_known_figures(tmp_path, capsys):
    cases.write_rx_sparams(str(tmp_path))
    values = run(tmp_path, capsys)
    assert set(values) == FIGURES

    # differential gain is the sum of the two output gains
    gain = gain_db(1e9)[0]
    assert gain == pytest.approx(20 * np.log10(cases.RX_GAIN_OUTP + cases.RX_GAIN_OUTN), abs=0.1)
    assert values["gain_1g_db"] == pytest.approx(gain, abs=1e-3)
    high = brentq(lambda f: gain_db(f)[0] - (gain - 3.0), 1e9, 60e9)
    low = brentq(lambda f: gain_db(f)[0] - (gain - 3.0), 1e6, 1e9)
    assert values["bw_3db_ghz"] == pytest.approx(high / 1e9, rel=2e-3)
    assert values["f_low_mhz"] == pytest.approx(low / 1e6, rel=2e-3)

    band = np.geomspace(0.1e9, 12e9, 20001)
    s = cases.rx_sparameters(band)
    sdd22 = (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(np.abs(s[:, 0, 0]).max()), abs=2e-3)
    assert values["sdd22_max_db"] == pytest.approx(20 * np.log10(np.abs(sdd22).max()), abs=2e-3)

    stability_band = np.geomspace(0.1e9, 60e9, 20001)
    outp, outn = least_k(stability_band, 1), least_k(stability_band, 2)
    # the outputs must differ for the test to tell them apart
    assert abs(outp - outn) > 0.1 * min(outp, outn)
    assert values["k_min_outp"] == pytest.approx(outp, rel=1e-3)
    assert values["k_min_outn"] == pytest.approx(outn, rel=1e-3)
    assert values["k_min"] == pytest.approx(min(outp, outn), rel=1e-3)


def test_swapped_outputs(tmp_path, capsys):
    straight, swapped = tmp_path / "straight", tmp_path / "swapped"
    straight.mkdir()
    swapped.mkdir()
    cases.write_rx_sparams(str(straight))
    cases.write_rx_sparams(str(swapped), swapped=True)
    first = run(straight, capsys)
    second = run(swapped, capsys)

    # |S21 - S31| does not see the swap, K does
    for name in ("gain_1g_db", "bw_3db_ghz", "f_low_mhz", "s11_max_db", "sdd22_max_db", "k_min"):
        assert second[name] == pytest.approx(first[name], rel=1e-6)
    assert second["k_min_outp"] == pytest.approx(first["k_min_outn"], rel=1e-6)
    assert second["k_min_outn"] == pytest.approx(first["k_min_outp"], rel=1e-6)
    assert first["k_min_outp"] != pytest.approx(first["k_min_outn"], rel=0.05)

    # the sign of S21 shows in the Touchstone file
    written = skrf.Network(str(swapped / "gielink_rx.s3p"))
    expected = cases.rx_sparameters(cases.RX_FREQUENCY, swapped=True)
    assert np.max(np.abs(written.s - expected)) < 1e-6
    assert np.real(written.s[0, 1, 0] / cases.rx_shape(written.f[0])) == pytest.approx(-cases.RX_GAIN_OUTN, rel=1e-6)


def test_touchstone_name(tmp_path, capsys):
    cases.write_rx_sparams(str(tmp_path))
    run(tmp_path, capsys, "--touchstone", "rx_typ.s3p")
    written = skrf.Network(str(tmp_path / "rx_typ.s3p"))
    assert written.nports == 3
    assert not os.path.exists(tmp_path / "rx_typ.s3p.s3p")


def test_sweep_above_low_cutoff(tmp_path, capsys):
    cases.write_rx_sparams(str(tmp_path), np.geomspace(0.1e9, 60e9, 301))
    assert rxsparams.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "f_low_mhz: gain does not fall 3 dB" in captured.err

    values = run(tmp_path, capsys, "--no-low")
    assert set(values) == FIGURES - {"f_low_mhz"}
    assert values["gain_1g_db"] == pytest.approx(gain_db(1e9)[0], abs=1e-3)


def test_short_sweep_fails(tmp_path, capsys):
    cases.write_rx_sparams(str(tmp_path), cases.RX_FREQUENCY[cases.RX_FREQUENCY <= 20e9])
    assert rxsparams.main(["--dir", str(tmp_path)]) == 1
    assert "k_min_outp: band edge" in capsys.readouterr().err


def test_same_run_twice_fails(tmp_path):
    cases.write_rx_sparams(str(tmp_path))
    shutil.copy(tmp_path / "rx_drive2.txt", tmp_path / "rx_drive3.txt")
    with pytest.raises(FigureError, match="not independent"):
        rxsparams.network(str(tmp_path))


def cut(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 37])


def garble(path):
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[100].split()
    fields[5] = fields[5].replace("e", "O", 1)
    lines[100] = " ".join(fields) + "\n"
    path.write_text("".join(lines))


def remove(path):
    path.unlink()


@pytest.mark.parametrize("damage, name, message", [
    (remove, "rx_drive3.txt", "rx_drive3.txt: file not found"),
    (cut, "rx_drive2.txt", "truncated"),
    (garble, "rx_drive1.txt", "not a number"),
])
def test_bad_runs_fail(tmp_path, capsys, damage, name, message):
    cases.write_rx_sparams(str(tmp_path))
    damage(tmp_path / name)
    assert rxsparams.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
