import os
import re

import numpy as np
import pytest

import cases
from conftest import figures
from gielink import FigureError, rxedge

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = 25e-12
LEVEL = 0.35
DELAY = 180e-12
# output ramp through zero, wider than two time steps so that crossings interpolate exactly
WIDTH = 60e-12
MIDDLE = rxedge.EDGE_AT + rxedge.DRIVE_RAMP / 2
VDD = 2.5


def data(time, delay):
    """Settled output in units of LEVEL, crossing zero a delay after each source ramp's middle."""
    half = rxedge.RUN * rxedge.UI
    phase = (time - delay) % rxedge.PERIOD
    inside = np.where(phase < half, np.minimum(phase, half - phase),
                      -np.minimum(phase - half, rxedge.PERIOD - phase))
    return np.clip(inside / (WIDTH / 2), -1.0, 1.0)


def source(time):
    ramp = rxedge.SOURCE_RAMP
    phase = (time + ramp / 2) % rxedge.PERIOD
    half = rxedge.RUN * rxedge.UI
    rising = np.where(phase < ramp, -np.cos(np.pi * phase / ramp), 1.0)
    falling = np.where(phase < half + ramp, np.cos(np.pi * (phase - half) / ramp), -1.0)
    return 0.0075 * np.where(phase < half, rising, falling)


def one(run):
    """A one in the middle of the run of ones of pattern period ``run``."""
    return run * 2 * rxedge.RUN + rxedge.RUN // 2


def zero(run):
    return one(run) + rxedge.RUN


def drives(time, edge, range_high=1, shift=0.0):
    before, after = (0.0, VDD) if range_high else (VDD, 0.0)
    corners = [0, rxedge.EDGE_AT + shift, rxedge.EDGE_AT + rxedge.DRIVE_RAMP + shift, 1]
    if edge == "range":
        return np.interp(time, corners, [before, before, after, after]), np.zeros(len(time))
    return np.full(len(time), range_high * VDD), np.interp(time, corners, [VDD, VDD, 0.0, 0.0])


def record(edge="range", delay=DELAY, output=None, stop=rxedge.STOP, **drive):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    if output is None:
        output = LEVEL * data(time, delay)
    else:
        output = output(time)
    rdrive, pdrive = drives(time, edge, **drive)
    return time, rxedge.POLARITY * output, source(time), rdrive, pdrive


def write(folder, edge="range", columns=None, **options):
    time, output, data_source, rdrive, pdrive = columns or record(edge, **options)
    path = str(folder / rxedge.FILES[edge])
    cases.write_wrdata(path, [("time", time), ("v(outp,outn)", output), ("v(p1,vss)", data_source),
                              ("v(rdrive,vss)", rdrive), ("v(pdrive,vss)", pdrive)])
    return path


def run(folder, capsys, edge="range"):
    status = rxedge.main(["--dir", str(folder), "--edge", edge])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def sample(bit, delay=DELAY):
    return bit * rxedge.UI + delay + rxedge.UI / 2


def gated(start, delay=DELAY):
    """Output that is silent until ``start`` and follows the data after it."""
    return lambda time: LEVEL * data(time, delay) * (time > start)


def test_delayed_step_in_both_directions_of_range(tmp_path, capsys):
    # silent until 329.99 ns, so the last wrong bit is sampled at 329.955 ns and ends at 329.98 ns
    for range_high in (0, 1):
        write(tmp_path, output=gated(329.99e-9), range_high=range_high)
        status, values, error = run(tmp_path, capsys)
        assert status == 0, error
        assert values["recovery_ns"] == pytest.approx(329.98 - MIDDLE * 1e9, abs=1e-6)
        # bits 597 (30.055 ns) to 6595
        assert values["wrong_bits"] == 5999
        assert values["swing_mvpp"] == pytest.approx(2e3 * LEVEL, rel=1e-9)
        assert values["delay_ps"] == pytest.approx(DELAY * 1e12, abs=1e-6)


def test_wake_with_a_later_step(tmp_path, capsys):
    write(tmp_path, "pd", output=gated(150e-9, delay=400e-12), delay=400e-12)
    status, values, error = run(tmp_path, capsys, "pd")
    assert status == 0, error
    # samples at k UI + 425 ps, the last one before 150 ns at 149.975 ns
    assert values["recovery_ns"] == pytest.approx(150.0 - MIDDLE * 1e9, abs=1e-6)
    assert values["delay_ps"] == pytest.approx(400.0, abs=1e-6)


def test_one_wrong_bit_at_a_known_time(tmp_path, capsys):
    centre = sample(one(31))

    def output(time):
        wave = LEVEL * data(time, DELAY)
        flipped = np.abs(time - centre) < rxedge.UI / 2
        wave[flipped] *= -1
        return wave
    write(tmp_path, output=output)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["recovery_ns"] == pytest.approx((centre + rxedge.UI / 2 - MIDDLE) * 1e9, abs=1e-6)
    assert values["wrong_bits"] == 1


@pytest.mark.parametrize("scale, wrong", [(0.45, 1), (0.55, 0)])
def test_a_bit_under_half_the_settled_level_is_wrong(tmp_path, capsys, scale, wrong):
    centre = sample(one(15))

    def output(time):
        wave = LEVEL * data(time, DELAY)
        wave[np.abs(time - centre) < rxedge.UI / 2] *= scale
        return wave
    write(tmp_path, output=output)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["wrong_bits"] == wrong
    expected = (centre + rxedge.UI / 2 - MIDDLE) * 1e9 if wrong else 0.0
    assert values["recovery_ns"] == pytest.approx(expected, abs=1e-6)


def test_the_last_of_two_wrong_bits_sets_the_time(tmp_path, capsys):
    early, late = sample(zero(23)), sample(one(54))

    def output(time):
        wave = LEVEL * data(time, DELAY)
        wave[np.abs(time - early) < rxedge.UI / 2] = 0.0
        wave[np.abs(time - late) < rxedge.UI / 2] *= 0.2
        return wave
    write(tmp_path, output=output)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["recovery_ns"] == pytest.approx((late + rxedge.UI / 2 - MIDDLE) * 1e9, abs=1e-6)
    assert values["wrong_bits"] == 2


def test_clean_data_and_a_wrong_bit_before_the_edge_give_zero(tmp_path, capsys):
    write(tmp_path, output=gated(10e-9))
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["recovery_ns"] == 0.0 and values["wrong_bits"] == 0


@pytest.mark.parametrize("high, low, bit, level, wrong", [
    (0.4, -0.1, zero(16), -0.04, 1),
    (0.4, -0.1, zero(16), -0.06, 0),
    (0.1, -0.4, one(16), 0.04, 1),
    (0.1, -0.4, one(16), 0.06, 0),
])
def test_unequal_levels_are_judged_against_their_own_side(tmp_path, capsys, high, low, bit, level, wrong):
    # the bit is held at ``level``, against a threshold of half the settled level of its own side
    centre = sample(bit)

    def output(time):
        wave = data(time, DELAY)
        wave = np.where(wave > 0, high * wave, -low * wave)
        wave[np.abs(time - centre) < rxedge.UI / 2] = level
        return wave
    write(tmp_path, output=output)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["swing_mvpp"] == pytest.approx(500.0, rel=1e-9)
    assert values["wrong_bits"] == wrong


def test_offset_moves_the_crossings_apart(tmp_path, capsys):
    # an offset of c LEVEL moves rising and falling crossings apart by about c WIDTH
    write(tmp_path, output=lambda time: LEVEL * (data(time, DELAY) + 0.3))
    status, values, error = run(tmp_path, capsys)
    assert status == 0, error
    assert values["recovery_ns"] == 0.0
    assert values["swing_mvpp"] == pytest.approx(2e3 * LEVEL, rel=1e-9)

    write(tmp_path, output=lambda time: LEVEL * (data(time, DELAY) + 0.9))
    status, values, error = run(tmp_path, capsys)
    assert status == 1 and values == {}
    assert "delay spreads by" in error and "more than a bit" in error


def test_swapped_sign_fails(tmp_path, capsys):
    write(tmp_path, output=lambda time: -LEVEL * data(time, DELAY))
    status, values, error = run(tmp_path, capsys)
    assert status == 1 and values == {}
    assert "inverted" in error


def test_output_still_failing_at_the_end_fails(tmp_path, capsys):
    # silent until the settled window has begun
    write(tmp_path, output=gated(rxedge.STOP - rxedge.SETTLED / 2))
    status, values, error = run(tmp_path, capsys)
    assert status == 1 and values == {}

    # a single weak bit inside the settled window
    centre = sample(one(89))

    def output(time):
        wave = LEVEL * data(time, DELAY)
        wave[np.abs(time - centre) < rxedge.UI / 2] *= 0.3
        return wave
    write(tmp_path, output=output)
    status, values, error = run(tmp_path, capsys)
    assert status == 1 and values == {}
    assert "has not settled" in error


@pytest.mark.parametrize("drift, status", [(0.1, 1), (0.01, 0)])
def test_drift_in_the_settled_window(tmp_path, capsys, drift, status):
    # the zeros grow by ``drift`` of LEVEL over the settled window, so their halves differ by about half that
    def output(time):
        wave = LEVEL * data(time, DELAY)
        late = np.clip((time - (rxedge.STOP - rxedge.SETTLED)) / rxedge.SETTLED, 0, 1)
        return np.where(wave < 0, wave * (1 + drift * late), wave)
    write(tmp_path, output=output)
    found, values, error = run(tmp_path, capsys)
    assert found == status
    if status:
        assert "low level moves" in error and "has not settled" in error
    else:
        assert values["recovery_ns"] == 0.0


def test_chattering_or_stuck_output_fails(tmp_path, capsys):
    write(tmp_path, output=lambda time: LEVEL * np.sin(2 * np.pi * 5e9 * time))
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "chatters" in error

    write(tmp_path, output=lambda time: np.full(len(time), 0.1))
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "0 zero crossings" in error


def test_drive_checks(tmp_path, capsys):
    write(tmp_path, shift=20e-9)
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "RANGE does not step" in error

    # a rising pd drive is not a wake-up
    time, output, data_source, rdrive, pdrive = record("pd")
    write(tmp_path, "pd", columns=(time, output, data_source, rdrive, VDD - pdrive))
    status, _, error = run(tmp_path, capsys, "pd")
    assert status == 1 and "PD does not fall" in error

    # pd toggled together with range
    time, output, data_source, rdrive, pdrive = record("range")
    write(tmp_path, columns=(time, output, data_source, rdrive, rdrive))
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "RANGE is not the only drive that moves" in error

    # the range file read as a wake-up
    time, output, data_source, rdrive, pdrive = record("range")
    write(tmp_path, "pd", columns=(time, output, data_source, rdrive, pdrive))
    status, _, error = run(tmp_path, capsys, "pd")
    assert status == 1 and "PD does not fall" in error


def test_source_with_other_runs_fails(tmp_path, capsys):
    time, output, data_source, rdrive, pdrive = record()
    write(tmp_path, columns=(time, output, source(2 * time), rdrive, pdrive))
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and f"v(p1) does not carry runs of {rxedge.RUN}" in error


def test_signoff_dir_is_read(tmp_path, capsys, monkeypatch):
    write(tmp_path, "pd", output=gated(100e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rxedge.main(["--edge", "pd"]) == 0
    assert set(figures(capsys.readouterr().out)) == {"recovery_ns", "wrong_bits", "swing_mvpp", "delay_ps"}


def test_missing_file_fails(tmp_path, capsys):
    write(tmp_path)
    status, values, error = run(tmp_path, capsys, "pd")
    assert status == 1 and values == {}
    assert "rx_wake.txt: file not found" in error


def test_short_truncated_and_garbled_files_fail(tmp_path, capsys):
    # a run that stopped early
    write(tmp_path, stop=400e-9)
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "record covers" in error

    # a coarser step than the bench sets
    time, output, data_source, rdrive, pdrive = record()
    keep = np.append(np.arange(0, len(time) - 1, 3), len(time) - 1)
    with pytest.raises(FigureError, match="time step up to 75 ps"):
        rxedge.analyse(time[keep], output[keep], data_source[keep], rdrive[keep], pdrive[keep], "range")

    path = write(tmp_path)
    text = open(path).read()
    lines = text.splitlines(keepends=True)

    # killed while writing a row
    with open(path, "w") as stream:
        stream.write(text[:len(text) // 2 + 31])
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "truncated" in error

    lines[5000] = lines[5000].replace("e", "#", 1)
    with open(path, "w") as stream:
        stream.write("".join(lines))
    status, _, error = run(tmp_path, capsys)
    assert status == 1 and "not a number" in error


def spice_number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


@pytest.mark.parametrize("bench, edge", [("rx_range", "range"), ("rx_wake", "pd")])
def test_benches_match_the_module(bench, edge):
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as stream:
        deck = stream.read()

    node, levels = {"range": ("rdrive", ["{(1-range_high)*vdd}", "{(1-range_high)*vdd}", "{range_high*vdd}"]),
                    "pd": ("pdrive", ["{vdd}", "{vdd}", "0"])}[edge]
    drive = re.search(rf"^v\S+ {node} vss pwl\((.*)\)$", deck, re.MULTILINE)
    assert drive, f"no PWL source on {node}"
    fields = drive.group(1).split()
    times = [spice_number(field) for field in fields[0::2]]
    assert times == pytest.approx([0.0, rxedge.EDGE_AT, rxedge.EDGE_AT + rxedge.DRIVE_RAMP], abs=1e-15)
    assert fields[1::2] == levels

    half = f"{rxedge.RUN * rxedge.UI * 1e9:g}n"
    ramp = f"{rxedge.SOURCE_RAMP * 1e12:g}p"
    period = f"{rxedge.PERIOD * 1e9:g}n"
    after = f"{(rxedge.RUN * rxedge.UI + rxedge.SOURCE_RAMP) * 1e9:g}n"
    shift = f"{rxedge.SOURCE_RAMP / 2 * 1e12:g}p"
    assert f".func cycle(t) {{t + {shift} - {period}*floor((t + {shift})/{period})}}" in deck
    assert (f"bdata p1 vss v = amp * (cycle(time) < {half} ? "
            f"(cycle(time) < {ramp} ? -cos(pi*cycle(time)/{ramp}) : 1) : "
            f"(cycle(time) < {after} ? cos(pi*(cycle(time) - {half})/{ramp}) : -1))") in deck

    analysis = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert spice_number(analysis.group(2)) == pytest.approx(rxedge.STOP)
    assert spice_number(analysis.group(3)) <= rxedge.LARGEST_STEP
    assert re.search(rf"^wrdata {rxedge.FILES[edge]} " + " ".join(re.escape(name) for name in rxedge.VECTORS[1:]) + "$",
                     deck, re.MULTILINE)
