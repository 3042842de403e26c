import numpy as np
import pytest

import cases
from conftest import figures
from gielink import rxnoise

DENSITY = 40e-9
LOW, HIGH = 10e6, 20e9
GAIN = 12.0


def write_runs(folder, density=DENSITY, gain=GAIN, noise_band=(LOW, HIGH), gain_band=(1e8, 1e10)):
    frequency = np.linspace(*noise_band, 301)
    cases.write_wrdata(str(folder / "rx_noise.txt"), [
        ("frequency", frequency), ("inoise_spectrum", np.full(len(frequency), 1e-9)),
        ("onoise_spectrum", np.full(len(frequency), density))])

    # the port voltage and the output turn with frequency, their ratio only in phase
    frequency = np.geomspace(*gain_band, 41)
    port = 0.5 * np.exp(-1j * frequency / 3e10) / (1 + 1j * frequency / 4e10)
    output = -gain * port * np.exp(-2j * np.pi * frequency * 25e-12)
    cases.write_wrdata(str(folder / "rx_gain.txt"), [
        ("frequency", frequency), ("v(outp,outn)", output), ("v(in,vss)", port)])


def run(folder, capsys):
    assert rxnoise.main(["--dir", str(folder)]) == 0
    return figures(capsys.readouterr().out)


def test_flat_density(tmp_path, capsys):
    write_runs(tmp_path)
    values = run(tmp_path, capsys)
    assert set(values) == {"out_rms_mv", "gain_port_db", "in_rms_uv", "sensitivity_mvpp"}

    out_rms = DENSITY * np.sqrt(HIGH - LOW)
    assert values["out_rms_mv"] == pytest.approx(out_rms * 1e3, rel=2e-5)
    assert values["gain_port_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-4)
    assert values["in_rms_uv"] == pytest.approx(out_rms / GAIN * 1e6, rel=2e-5)
    assert values["sensitivity_mvpp"] == pytest.approx(14.1 * out_rms / GAIN * 1e3, rel=2e-5)


def test_factor_of_two(tmp_path, capsys):
    write_runs(tmp_path)
    base = run(tmp_path, capsys)

    write_runs(tmp_path, density=2 * DENSITY)
    louder = run(tmp_path, capsys)
    assert louder["out_rms_mv"] == pytest.approx(2 * base["out_rms_mv"], rel=2e-5)
    assert louder["sensitivity_mvpp"] == pytest.approx(2 * base["sensitivity_mvpp"], rel=2e-5)

    # four times the band doubles the rms
    write_runs(tmp_path, noise_band=(LOW, LOW + 4 * (HIGH - LOW)))
    assert run(tmp_path, capsys)["out_rms_mv"] == pytest.approx(2 * base["out_rms_mv"], rel=2e-5)

    write_runs(tmp_path, gain=GAIN / 2)
    weaker = run(tmp_path, capsys)
    assert weaker["out_rms_mv"] == pytest.approx(base["out_rms_mv"], rel=2e-5)
    assert weaker["gain_port_db"] == pytest.approx(base["gain_port_db"] - 20 * np.log10(2), abs=1e-4)
    assert weaker["in_rms_uv"] == pytest.approx(2 * base["in_rms_uv"], rel=2e-5)


def test_shaped_density(tmp_path, capsys):
    # a density falling as 1/sqrt(1 + (f/fc)^2) integrates to fc atan(f/fc)
    write_runs(tmp_path)
    frequency = np.linspace(0.0, 40e9, 40001)
    corner = 5e9
    cases.write_wrdata(str(tmp_path / "rx_noise.txt"), [
        ("frequency", frequency), ("onoise_spectrum", DENSITY / np.sqrt(1 + (frequency / corner) ** 2))])
    expected = DENSITY * np.sqrt(corner * np.arctan(40e9 / corner))
    assert run(tmp_path, capsys)["out_rms_mv"] == pytest.approx(expected * 1e3, rel=2e-5)


@pytest.mark.parametrize("bands, message", [
    ({"gain_band": (1.5e9, 1e10)}, "gain_port_db: point 1e+09 is outside the sweep"),
    ({"noise_band": (2e9, 20e9)}, "out_rms_mv: noise sweep"),
])
def test_sweep_without_1ghz_fails(tmp_path, capsys, bands, message):
    write_runs(tmp_path, **bands)
    assert rxnoise.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_negative_density_fails(tmp_path, capsys):
    write_runs(tmp_path, density=-DENSITY)
    assert rxnoise.main(["--dir", str(tmp_path)]) == 1
    assert "noise density is negative" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["rx_noise.txt", "rx_gain.txt"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_runs(tmp_path)
    (tmp_path / name).unlink()
    assert rxnoise.main(["--dir", str(tmp_path)]) == 1
    assert f"{name}: file not found" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["rx_noise.txt", "rx_gain.txt"])
def test_garbled_file_fails(tmp_path, capsys, name):
    write_runs(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines(keepends=True)
    lines[20] = lines[20].replace("e", "#", 1)
    path.write_text("".join(lines))
    assert rxnoise.main(["--dir", str(tmp_path)]) == 1
    assert f"{name}:21: not a number" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path, capsys):
    write_runs(tmp_path)
    path = tmp_path / "rx_gain.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 5])
    assert rxnoise.main(["--dir", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err
