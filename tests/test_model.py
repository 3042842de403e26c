import json
import math

import numpy as np
import pytest

import cases
from gielink import FigureError, model, modelbench, prbs

Z0 = 50.0
SECTION = 0.5e-9
TAP = SECTION / Z0 ** 2


def bare_line(loss=0.0):
    coils = [model.Coil(SECTION / 2, loss / 2)] + [model.Coil(SECTION, loss)] * 3 + [model.Coil(SECTION / 2, loss / 2)]
    return coils


def line_s21(coils, taps, frequency):
    omega = 2 * np.pi * frequency
    ones = np.ones_like(omega, dtype=complex)
    shunts = [ones / Z0] + [1j * omega * tap for tap in taps] + [ones / Z0]
    z = model.line_impedance(coils, shunts, omega)
    return 2 * z[:, -1, 0] / Z0, 2 * z[:, 0, 0] / Z0 - 1


def cell(transconductance=0.04, delay=0.0, **changes):
    values = dict(line_capacitance=TAP, coupling_capacitance=1.0, base_conductance=1e-12, base_capacitance=1e-18,
                  base_series_resistance=0.0, transconductance=transconductance, delay=delay, pole=0.0,
                  collector_conductance=0.0, collector_capacitance=TAP, collector_series_resistance=0.0,
                  reverse_capacitance=0.0, line_capacitor=1e-18, collector_current=1e-3, base_current=1e-5,
                  intrinsic_transconductance=0.04, base_resistance=10.0)
    values.update(changes)
    return model.Cell(**values)


def matched_ends():
    return model.Termination(1 / Z0, 0.0)


# lines

def test_lossless_bare_line_passes_unit_magnitude_with_its_delay():
    frequency = np.linspace(0.1e9, 5e9, 50)
    s21, s11 = line_s21(bare_line(), [TAP] * 4, frequency)
    assert np.max(np.abs(np.abs(s21) - 1)) < 0.01
    np.testing.assert_allclose(np.abs(s21) ** 2 + np.abs(s11) ** 2, 1, atol=1e-12)
    phase = np.unwrap(np.angle(s21))
    delay = -np.polyfit(2 * np.pi * frequency[:10], phase[:10], 1)[0]
    assert delay == pytest.approx(4 * math.sqrt(SECTION * TAP), rel=0.02)


def test_line_loss_lowers_the_wave():
    frequency = np.array([1e9])
    lossless, _ = line_s21(bare_line(), [TAP] * 4, frequency)
    lossy, _ = line_s21(bare_line(loss=2.0), [TAP] * 4, frequency)
    # four coils' worth of series loss in a 50 ohm line: 8 ohms, about 0.7 dB
    loss_db = 20 * np.log10(abs(lossless[0]) / abs(lossy[0]))
    assert 0.6 < loss_db < 0.8


def test_line_impedance_is_the_inverse_of_the_nodal_matrix():
    omega = np.array([2 * np.pi * 7e9])
    coils = bare_line(loss=2.0)
    shunts = [np.array([1 / Z0 + 0j])] + [1j * omega * TAP * (1 + 0.1 * k) for k in range(4)] + [np.array([0.03 + 0j])]
    z = model.line_impedance(coils, shunts, omega)[0]
    nodal = np.diag([shunt[0] for shunt in shunts]).astype(complex)
    for m, coil in enumerate(coils):
        y = 1 / coil.impedance(omega)[0]
        nodal[m, m] += y
        nodal[m + 1, m + 1] += y
        nodal[m, m + 1] -= y
        nodal[m + 1, m] -= y
    np.testing.assert_allclose(z, np.linalg.inv(nodal), rtol=1e-10)


def test_line_needs_one_coil_fewer_than_nodes():
    omega = np.array([1e9])
    with pytest.raises(ValueError):
        model.line_impedance(bare_line(), [np.ones(1)] * 5, omega)


# cells

def test_single_cell_gives_minus_gm_z0_over_two():
    amplifier = model.Amplifier([model.Coil(SECTION / 2, 0)] * 2, [model.Coil(SECTION / 2, 0)] * 2,
                                [cell(0.04)], matched_ends(), matched_ends())
    s21 = amplifier.s21(np.array([10e6]))[0]
    assert s21 == pytest.approx(-0.04 * Z0 / 2, rel=1e-3)


def test_cells_add_as_n_gm_z0_over_two_with_their_delay():
    cells = [cell(0.038, delay=3e-12)] * 4
    amplifier = model.Amplifier(bare_line(), bare_line(), cells, matched_ends(), matched_ends())
    frequency = np.array([10e6, 100e6])
    s21 = amplifier.s21(frequency)
    assert abs(s21[0]) == pytest.approx(4 * 0.038 * Z0 / 2, rel=2e-3)
    assert s21[0].real < 0
    # every path runs the length of one line, half on each, plus the cell's own delay
    delay = (np.angle(-s21[0]) - np.angle(-s21[1])) / (2 * np.pi * 90e6)
    assert delay == pytest.approx(4 * math.sqrt(SECTION * TAP) + 3e-12, rel=0.05)


def test_network_matches_s21_and_reverse_isolation():
    cells = [cell(0.038)] * 4
    amplifier = model.Amplifier(bare_line(), bare_line(), cells, matched_ends(), matched_ends())
    frequency = np.array([1e9, 5e9])
    network = amplifier.network(frequency)
    np.testing.assert_allclose(network.s[:, 1, 0], amplifier.s21(frequency), rtol=1e-9)
    assert np.all(np.abs(network.s[:, 0, 1]) < 1e-9)


def test_rail_with_a_stiff_supply_changes_nothing():
    cells = [cell(0.038)] * 4
    ideal = model.Amplifier(bare_line(), bare_line(), cells, matched_ends(), matched_ends())
    stiff = model.Amplifier(bare_line(), bare_line(), cells, matched_ends(), matched_ends(),
                            model.Rail(1e3, 0.0, 1e-6, 1.0, 1e-18))
    frequency = np.array([1e9, 10e9])
    np.testing.assert_allclose(stiff.s21(frequency), ideal.s21(frequency), rtol=1e-6)


def test_collector_capacitors_on_vcc_follow_the_rail():
    frequency = np.array([1e9, 3e9, 10e9])
    grounded = [cell(0.038)] * 4
    hung = [cell(0.038, rail_capacitance=TAP)] * 4
    stiff = model.Rail(1e3, 0.0, 1e-6, 1.0, 1e-18)
    soft = model.Rail(1e-4, 0.0, 3.0, 26e-12, 200e-12)

    def s21(cells, rail):
        return model.Amplifier(bare_line(), bare_line(), cells, matched_ends(), matched_ends(), rail).s21(frequency)

    # a stiff vcc is ground, so the return makes no difference
    np.testing.assert_allclose(s21(hung, stiff), s21(grounded, stiff), rtol=1e-6)
    # through the supply loop it does, and most near the loop's resonance
    moved = np.abs(s21(hung, soft) / s21(grounded, soft))
    assert np.max(np.abs(20 * np.log10(moved))) > 0.05


# noise

def attenuator(loss_db):
    k = 10 ** (-loss_db / 20)
    shunt = Z0 * (1 + k) / (1 - k)
    series = Z0 * (1 - k * k) / (2 * k)
    return k, shunt, series


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_matched_attenuator_has_its_loss_as_noise_figure(loss_db):
    k, shunt, series = attenuator(loss_db)
    frequency = np.array([5e9])
    omega = 2 * np.pi * frequency
    ones = np.ones_like(omega, dtype=complex)
    coil = model.Coil(0.0, series)
    z = model.line_impedance([coil], [ones * (1 / Z0 + 1 / shunt), ones * (1 / shunt + 1 / Z0)], omega)
    s21 = 2 * z[0, 1, 0] / Z0
    assert abs(s21) == pytest.approx(k, rel=1e-9)
    sources = [model.thermal_shunt(0, 1 / shunt, model.T0), model.thermal_shunt(1, 1 / shunt, model.T0),
               model.thermal_series(coil, 0, 1, omega, model.T0)]
    factor = model.noise_factor(z[:, 1, :], sources, source_node=0)
    assert 10 * np.log10(factor[0]) == pytest.approx(loss_db, abs=1e-6)


def test_noise_figure_of_a_hot_attenuator_is_higher():
    k, shunt, series = attenuator(3.0)
    omega = np.array([2 * np.pi * 5e9])
    ones = np.ones_like(omega, dtype=complex)
    coil = model.Coil(0.0, series)
    z = model.line_impedance([coil], [ones * (1 / Z0 + 1 / shunt), ones * (1 / shunt + 1 / Z0)], omega)
    hot = 2 * model.T0
    sources = [model.thermal_shunt(0, 1 / shunt, hot), model.thermal_shunt(1, 1 / shunt, hot),
               model.thermal_series(coil, 0, 1, omega, hot)]
    factor = model.noise_factor(z[:, 1, :], sources, source_node=0)
    # F = 1 + (L - 1) T / T0
    assert factor[0] == pytest.approx(1 + (1 / k ** 2 - 1) * 2, rel=1e-9)


def test_noiseless_cells_leave_the_line_noise():
    quiet = [cell(0.038, collector_current=1e-30, base_current=1e-30, base_resistance=1e-30)] * 4
    noisy = [cell(0.038)] * 4
    frequency = np.array([5e9])
    quiet_f = model.Amplifier(bare_line(1.0), bare_line(1.0), quiet, matched_ends(), matched_ends()).noise_factor(frequency)
    noisy_f = model.Amplifier(bare_line(1.0), bare_line(1.0), noisy, matched_ends(), matched_ends()).noise_factor(frequency)
    assert 1 < quiet_f[0] < noisy_f[0]


# eye

class Flat:
    """Stand-in amplifier with a flat, inverting S21 of -2."""

    def s21(self, frequency):
        return -2 * np.ones(len(frequency), dtype=complex)


def test_prbs7_matches_the_eye_bench_pattern():
    assert list(model.prbs_bits(7)) == prbs.prbs7()


def test_prbs15_is_one_period_with_its_count_of_ones():
    bits = model.prbs_bits(15)
    assert len(bits) == 2 ** 15 - 1
    assert int(bits.sum()) == 2 ** 14


def test_prbs31_stops_at_the_longest_pattern():
    assert len(model.prbs_bits(31, length=1000)) == 1000
    with pytest.raises(FigureError):
        model.prbs_bits(9)


def test_flat_channel_gives_a_full_eye_of_twice_the_amplitude():
    bits = model.prbs_bits(7)
    output = model.pattern_response(Flat(), bits)
    opening, (polarity, latency, phase, step) = model.eye_opening(output, bits)
    assert polarity == -1
    assert opening == pytest.approx(100, abs=0.5)
    middle = output.reshape(len(bits), model.SAMPLES_PER_UI)[:, model.SAMPLES_PER_UI // 2]
    np.testing.assert_allclose(middle, -model.AMPLITUDE * (2 * bits - 1.0), atol=0.02 * model.AMPLITUDE)


def test_settled_marks_the_last_bit_of_long_runs():
    bits = np.array([1, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0], dtype=bool)
    marks = model.settled(bits)
    assert list(np.flatnonzero(marks)) == [3, 11]


# parameter file

def parameters():
    return cases.model_parameters()


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_params.json"
    model.save_parameters(parameters(), path)
    loaded = model.load_parameters(path)
    amplifier = model.amplifier(loaded, "high")
    assert abs(amplifier.s21(np.array([1e9]))[0]) == pytest.approx(4 * 0.04 * 25, rel=0.05)


def test_truncated_parameter_file_fails(tmp_path):
    text = json.dumps(parameters())
    path = tmp_path / "model_params.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(model.ParameterError, match="not a whole parameter file"):
        model.load_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="not found"):
        model.load_parameters(tmp_path / "model_params.json")


@pytest.mark.parametrize("garble", [
    lambda p: p["ranges"]["high"]["cells"][2].update(transconductance="fast"),
    lambda p: p["ranges"]["low"]["cells"][0].update(coupling_capacitance=-1e-12),
    lambda p: p["ranges"]["low"]["cells"][1].pop("delay"),
    lambda p: p["ranges"]["high"]["cells"].pop(),
    lambda p: p["coils"]["base"].pop(),
    lambda p: p["ranges"]["high"]["rail"].update(grid_inductance=0.0),
    lambda p: p.update(gain=3.0),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    values = parameters()
    garble(values)
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


def test_nan_in_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(parameters()).replace("0.02", "NaN", 1))
    with pytest.raises(model.ParameterError, match="finite"):
        model.load_parameters(path)


def test_gain_bandwidth_sweep_grows_then_saturates():
    rows = model.gain_bandwidth(parameters(), "high", counts=[1, 2, 4])
    gains = [row[1] for row in rows]
    assert gains[1] - gains[0] == pytest.approx(6.02, abs=0.3)
    assert gains[2] - gains[1] == pytest.approx(6.02, abs=0.3)


def test_command_rejects_a_bad_range(tmp_path, capsys):
    path = tmp_path / "model_params.json"
    model.save_parameters(parameters(), path)
    assert model.main(["--run", str(tmp_path), "--range", "mid"]) == 1
    assert "hi or lo" in capsys.readouterr().err


# netlists of the model bench

def test_coils_are_read_from_the_ip_with_q_of_15():
    base, collector = modelbench.read_coils()
    assert [coil.inductance for coil in base] == pytest.approx([0.25e-9, 0.5e-9, 0.5e-9, 0.5e-9, 0.25e-9])
    for coil in base + collector:
        assert 2 * math.pi * 10e9 * coil.inductance / coil.resistance == pytest.approx(15, rel=1e-6)


def test_coil_with_a_broken_line_fails():
    top = modelbench.TOP.read_text().replace("xlb2 b2 b3", "xlb2 b2 b9")
    with pytest.raises(modelbench.NetlistError, match="breaks"):
        modelbench.read_coils(top_text=top)


def test_expression_with_an_unknown_name_fails():
    assert modelbench.evaluate("{lline/2}", {"lline": 0.5e-9}) == pytest.approx(0.25e-9)
    assert modelbench.spice_number("6.21u") == pytest.approx(6.21e-6)
    with pytest.raises(modelbench.NetlistError):
        modelbench.evaluate("{lcoil/2}", {"lline": 0.5e-9})
    with pytest.raises(modelbench.NetlistError):
        modelbench.evaluate("{__import__('os')}", {})


def test_fit_recovers_a_known_base_tap():
    truth = [120e-15, 2.4e-12, 2.4e-4, 85e-15, 18.0]
    frequency = np.logspace(7, 11, 81)
    data = modelbench.base_shape(truth, 2 * np.pi * frequency)
    values, error = modelbench.fit("base tap", modelbench.base_shape, [100e-15, 2e-12, 3e-4, 100e-15, 30.0],
                                   frequency, data)
    np.testing.assert_allclose(values, truth, rtol=1e-4)
    assert error < 1e-6


def test_fit_that_cannot_follow_the_data_fails():
    frequency = np.logspace(7, 11, 81)
    data = 1j * 2 * np.pi * frequency * 200e-15 * (1 + 0.5 * np.sin(np.log(frequency) * 3))
    with pytest.raises(FigureError, match="fit of base tap failed"):
        modelbench.fit("base tap", modelbench.base_shape, [100e-15, 2e-12, 3e-4, 100e-15, 30.0], frequency, data)


OP_FILE = """operating point
@q.xdut.x1.qnpn13g2[ic] = 5.0e-04
@q.xdut.x1.qnpn13g2[ib] = 1.0e-06
@q.xdut.x1.qnpn13g2[gm] = 2.0e-02
@q.xdut.x1.qnpn13g2[gx] = 5.0e-02
v(xdut.emitter_a) = 2.0e-02
        rbx                  6.0
         re                  7.0
        xrb                  0.9
        xre                 -0.42
       tnom                   27
"""


def test_operating_point_gives_the_base_loop_resistance(tmp_path):
    cells = {1: {"devices": [{"name": "x1", "emitter": "emitter_a"}]}}
    path = tmp_path / "op_high.txt"
    path.write_text(OP_FILE)
    values = modelbench.read_operating_point(path, cells, 27.0)[0]
    # rbx + 1/gx + re + v(e)/ie
    assert values["base_resistance"] == pytest.approx(6 + 20 + 7 + 0.02 / 5.01e-4, rel=1e-9)
    assert values["collector_current"] == pytest.approx(5e-4)
    hot = modelbench.read_operating_point(path, cells, 85.0)[0]
    assert hot["base_resistance"] > values["base_resistance"] - 1


def test_operating_point_of_a_missing_device_fails(tmp_path):
    cells = {1: {"devices": [{"name": "x2", "emitter": "emitter_a"}]}}
    path = tmp_path / "op_high.txt"
    path.write_text(OP_FILE)
    with pytest.raises(FigureError, match="incomplete"):
        modelbench.read_operating_point(path, cells, 27.0)


def test_model_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main([]) == 1
    assert "runs under signoff" in capsys.readouterr().err
