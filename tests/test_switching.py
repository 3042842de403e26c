import os
import re

import numpy as np
import pytest

import cases
from conftest import figures
from gielink import FigureError, spicedata, switching

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RISE = switching.TO_HIGH + switching.EDGE / 2
FALL = switching.TO_LOW + switching.EDGE / 2
LOW = 2.4e-3
HIGH = 8.9e-3


def write_switch(path, tau_high, tau_low, low=LOW, high=HIGH, lead=None, shift=0.0, step=0.2e-9, ripple=0.0):
    """Cell current that settles exponentially after each RANGE edge, as the bench writes it."""
    time = np.union1d(np.arange(0.0, switching.STOP + step / 2, step), [RISE, FALL])
    current = np.full(len(time), low if lead is None else lead)
    rising = time >= RISE
    current[rising] = high + (current[0] - high) * np.exp(-(time[rising] - RISE) / tau_high)
    at_fall = high + (current[0] - high) * np.exp(-(FALL - RISE) / tau_high)
    falling = time >= FALL
    current[falling] = low + (at_fall - low) * np.exp(-(time[falling] - FALL) / tau_low)
    current[falling] += ripple * low * np.sin(2 * np.pi * 100e6 * time[falling])

    corners = np.array([0.0, switching.TO_HIGH, switching.TO_HIGH + switching.EDGE,
                        switching.TO_LOW, switching.TO_LOW + switching.EDGE, switching.STOP + 1e-9])
    drive = np.interp(time, corners + shift, [0.0, 0.0, 2.5, 2.5, 0.0, 0.0])
    cases.write_wrdata(path, [("time", time), ("v(vcc,out)", switching.LINE_RESISTANCE * current),
                              ("v(rdrive,vss)", drive)])
    return path


def settling_time(tau, start, final):
    """Time for start + (final - start)(1 - exp(-t / tau)) to come within 1% of final."""
    return tau * np.log(100 * abs(final - start) / abs(final))


def run(folder, capsys):
    status = switching.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


@pytest.mark.parametrize("tau_high, tau_low", [(40e-9, 10e-9), (10e-9, 40e-9)])
def test_known_settling_in_both_directions(tmp_path, capsys, tau_high, tau_low):
    write_switch(str(tmp_path / switching.FILE), tau_high, tau_low)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["switch_to_high_ns"] == pytest.approx(settling_time(tau_high, LOW, HIGH) * 1e9, rel=2e-3)
    assert values["switch_to_low_ns"] == pytest.approx(settling_time(tau_low, HIGH, LOW) * 1e9, rel=2e-3)
    assert values["icell_high_ma"] == pytest.approx(HIGH * 1e3, rel=1e-3)
    assert values["icell_low_ma"] == pytest.approx(LOW * 1e3, rel=1e-3)


def test_fall_to_half_takes_tau_ln_100(tmp_path):
    path = write_switch(str(tmp_path / switching.FILE), 20e-9, 30e-9, low=3e-3, high=6e-3)
    to_high, to_low = switching.analyse(*spicedata.read_vectors(path, switching.VECTORS))
    assert to_low.time == pytest.approx(30e-9 * np.log(100), rel=2e-3)
    assert to_high.time == pytest.approx(20e-9 * np.log(50), rel=2e-3)


def test_signoff_dir_is_read(tmp_path, capsys, monkeypatch):
    write_switch(str(tmp_path / switching.FILE), 30e-9, 10e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switching.main([]) == 0
    assert set(figures(capsys.readouterr().out)) == {
        "switch_to_high_ns", "switch_to_low_ns", "icell_high_ma", "icell_low_ma",
        "reversal_to_high_pct", "reversal_to_low_pct"}


@pytest.mark.parametrize("tau_high, tau_low, ripple, edge", [
    (300e-9, 10e-9, 0.0, "50.05 ns"),
    (30e-9, 10e-9, 0.02, "550.05 ns"),
])
def test_no_settling_fails(tmp_path, capsys, tau_high, tau_low, ripple, edge):
    write_switch(str(tmp_path / switching.FILE), tau_high, tau_low, ripple=ripple)
    status, values, error = run(tmp_path, capsys)
    assert status == 1 and values == {}
    assert f"never settles after {edge}" in error


def test_unsettled_bias_before_the_first_edge_fails(tmp_path):
    path = write_switch(str(tmp_path / switching.FILE), 30e-9, 10e-9, lead=1.2e-3)
    with pytest.raises(FigureError, match="had not settled"):
        switching.analyse(*spicedata.read_vectors(path, switching.VECTORS))


def test_range_without_effect_fails(tmp_path):
    path = write_switch(str(tmp_path / switching.FILE), 30e-9, 10e-9, high=LOW * 1.005)
    with pytest.raises(FigureError, match="less than 1%"):
        switching.analyse(*spicedata.read_vectors(path, switching.VECTORS))


def test_drive_at_other_times_fails(tmp_path):
    path = write_switch(str(tmp_path / switching.FILE), 30e-9, 10e-9, shift=20e-9)
    with pytest.raises(FigureError, match="does not switch"):
        switching.analyse(*spicedata.read_vectors(path, switching.VECTORS))


def test_too_few_points_fail(tmp_path, capsys):
    path = write_switch(str(tmp_path / switching.FILE), 30e-9, 10e-9, step=2e-9)
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "data rows" in error
    with pytest.raises(FigureError, match="time step"):
        switching.analyse(*spicedata.read_vectors(path, switching.VECTORS))


def test_missing_file_fails(tmp_path, capsys):
    status, values, error = run(tmp_path, capsys)
    assert status == 1 and values == {}
    assert "file not found" in error


def test_truncated_and_garbled_files_fail(tmp_path, capsys):
    path = write_switch(str(tmp_path / switching.FILE), 30e-9, 10e-9)
    text = open(path).read()
    lines = text.splitlines(keepends=True)

    # killed while writing a row
    with open(path, "w") as stream:
        stream.write(text[:len(text) // 2 + 23])
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "truncated" in error

    # killed between rows
    with open(path, "w") as stream:
        stream.write("".join(lines[:len(lines) * 3 // 4]))
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "record covers" in error

    lines[2000] = lines[2000].replace("e", "O", 1)
    with open(path, "w") as stream:
        stream.write("".join(lines))
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "not a number" in error


def spice_number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_bench_drives_range_at_the_module_times():
    with open(os.path.join(ROOT, "benches", "range_switch.sp")) as stream:
        deck = stream.read()
    source = re.search(r"^vrange rdrive vss pwl\(([^)]*)\)", deck, re.MULTILINE)
    assert source, "no PWL source on rdrive"
    fields = source.group(1).split()
    assert [spice_number(field) for field in fields[0::2]] == pytest.approx(
        [0.0, switching.TO_HIGH, switching.TO_HIGH + switching.EDGE,
         switching.TO_LOW, switching.TO_LOW + switching.EDGE], abs=1e-15)
    assert fields[1::2] == ["0", "0", "{vdd}", "{vdd}", "0"]

    analysis = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert spice_number(analysis.group(2)) == pytest.approx(switching.STOP)
    assert spice_number(analysis.group(3)) <= switching.LARGEST_STEP
    assert re.search(r"^wrdata range_switch\.txt v\(vcc,out\) v\(rdrive,vss\)$", deck, re.MULTILINE)


def test_monotonic_steps_have_no_reversal(tmp_path, capsys):
    write_switch(str(tmp_path / switching.FILE), 40e-9, 10e-9)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["reversal_to_high_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["reversal_to_low_pct"] == pytest.approx(0.0, abs=1e-9)


def test_dip_before_the_rise_is_a_reversal_of_known_size():
    time = np.linspace(0.0, 100e-9, 1001)
    step = 6e-3
    current = LOW + step * (time > 50e-9)
    # a 10% dip of the step just after the edge
    current[(time > 10e-9) & (time < 20e-9)] -= 0.1 * step
    value = switching.reversal(time, current, 0.0, 100e-9, LOW, LOW + step)
    assert value == pytest.approx(10.0, rel=1e-9)


def test_overshoot_of_a_fall_is_a_reversal_and_direction_matters():
    time = np.linspace(0.0, 100e-9, 1001)
    step = 6e-3
    falling = HIGH - step * (time > 30e-9)
    falling[(time > 60e-9) & (time < 70e-9)] += 0.02 * step
    assert switching.reversal(time, falling, 0.0, 100e-9, HIGH, HIGH - step) == pytest.approx(2.0, rel=1e-9)
    # the same record read as a rise reverses by the whole step
    assert switching.reversal(time, falling, 0.0, 100e-9, HIGH - step, HIGH) == pytest.approx(100.0, rel=1e-9)


def test_no_step_fails():
    time = np.linspace(0.0, 100e-9, 11)
    with pytest.raises(FigureError):
        switching.reversal(time, np.full(11, LOW), 0.0, 100e-9, LOW, LOW)
