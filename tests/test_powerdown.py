import os

import numpy as np
import pytest

import cases
from conftest import figures
from gielink import FigureError, powerdown

EDGE = powerdown.WAKE + powerdown.EDGE / 2
IDLE = 3.5e-6
CELLS = (2.2e-3, 2.1e-3, 2.3e-3, 2.0e-3)


def write_wake(path, taus, idle=IDLE, finals=CELLS, step=0.2e-9, drive_fall=powerdown.WAKE):
    """Coil currents whose cell differences rise exponentially after PD falls."""
    time = np.union1d(np.arange(0.0, powerdown.STOP + step / 2, step), [EDGE])
    cell = np.zeros((len(finals), len(time)))
    awake = time >= EDGE
    for index, (tau, final) in enumerate(zip(taus, finals)):
        cell[index, awake] = final * (1 - np.exp(-(time[awake] - EDGE) / tau))
    # coil k carries the currents of every cell beyond tap k, so coil 4 carries none
    coils = [np.sum(cell[k:], axis=0) for k in range(len(finals))] + [np.zeros(len(time))]
    supply = np.where(awake, -(idle + np.sum(cell, axis=0)), -idle)
    corners = np.array([0.0, drive_fall, drive_fall + powerdown.EDGE, powerdown.STOP + 1e-9])
    drive = np.interp(time, corners, [2.5, 2.5, 0.0, 0.0])
    columns = [("time", time), ("vsupply#branch", supply)]
    columns += [(name, coil) for name, coil in zip(powerdown.COILS, coils)]
    columns.append(("v(pdrive,vss)", drive))
    cases.write_wrdata(path, columns)
    return path


def settling(tau):
    return tau * np.log(100)


def test_known_idle_current_and_wake_time(tmp_path):
    path = write_wake(str(tmp_path / powerdown.FILE), (20e-9, 30e-9, 25e-9, 10e-9))
    values = powerdown.transient_figures(*powerdown.read(str(tmp_path)))
    assert values["idd_pd_ua"] == pytest.approx(IDLE * 1e6, rel=1e-6)
    assert values["wake_ns"] == pytest.approx(settling(30e-9) * 1e9, rel=5e-3)
    assert values["icell_min_ma"] == pytest.approx(min(CELLS) * 1e3, rel=1e-3)
    assert os.path.exists(path)


@pytest.mark.parametrize("taus", [(10e-9, 60e-9, 20e-9, 20e-9), (60e-9, 10e-9, 20e-9, 20e-9)])
def test_slowest_cell_sets_wake_in_either_order(tmp_path, taus):
    write_wake(str(tmp_path / powerdown.FILE), taus)
    values = powerdown.transient_figures(*powerdown.read(str(tmp_path)))
    assert values["wake_ns"] == pytest.approx(settling(60e-9) * 1e9, rel=5e-3)


def test_cell_currents_are_tap_differences():
    coils = np.array([[10.0], [6.0], [3.0], [1.0], [0.0]])
    assert powerdown.cell_currents(coils)[:, 0].tolist() == [4.0, 3.0, 2.0, 1.0]


def test_drive_at_the_wrong_time_fails(tmp_path):
    write_wake(str(tmp_path / powerdown.FILE), (20e-9,) * 4, drive_fall=400e-9)
    with pytest.raises(FigureError, match="does not fall"):
        powerdown.transient_figures(*powerdown.read(str(tmp_path)))


def test_cell_that_never_wakes_fails(tmp_path):
    write_wake(str(tmp_path / powerdown.FILE), (20e-9,) * 4, finals=(2e-3, 2e-3, 0.0, 2e-3))
    with pytest.raises(FigureError):
        powerdown.transient_figures(*powerdown.read(str(tmp_path)))


def test_known_match_of_a_pad(tmp_path):
    cases.write_pad(str(tmp_path), frequency=np.geomspace(0.1e9, 12e9, 81))
    values = powerdown.match_figures(powerdown.network(str(tmp_path)))
    s = cases.pad_sparameters(np.geomspace(0.1e9, 12e9, 81))
    assert values["s11_pd_max_db"] == pytest.approx(np.max(20 * np.log10(abs(s[:, 0, 0]))), abs=1e-6)
    assert values["s22_pd_max_db"] == pytest.approx(np.max(20 * np.log10(abs(s[:, 1, 1]))), abs=1e-6)


def test_whole_command_and_missing_files(tmp_path, capsys):
    write_wake(str(tmp_path / powerdown.FILE), (20e-9,) * 4)
    assert powerdown.main(["--dir", str(tmp_path)]) == 1
    assert "sparams_drive1.txt" in capsys.readouterr().err
    cases.write_pad(str(tmp_path), frequency=np.geomspace(0.1e9, 12e9, 81))
    assert powerdown.main(["--dir", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert set(values) == {"s11_pd_max_db", "s22_pd_max_db", "idd_pd_ua", "wake_ns", "icell_min_ma"}


def test_truncated_transient_fails(tmp_path):
    path = write_wake(str(tmp_path / powerdown.FILE), (20e-9,) * 4)
    with open(path, encoding="ascii") as stream:
        text = stream.read()
    with open(path, "w", encoding="ascii") as stream:
        stream.write(text[: len(text) // 2])
    with pytest.raises(FigureError):
        powerdown.read(str(tmp_path))
