import math

import numpy as np
import pytest
import skrf

from gielink import FigureError, integration

FREQUENCY = skrf.Frequency.from_f(np.geomspace(0.1e9, 60e9, 4 * 40 + 1)[:-1].tolist() + [60e9], unit="Hz")
F = FREQUENCY.f
Z0 = 50.0

# matched through with a shunt capacitor: |S11| = w C Z0 / sqrt(4 + (w C Z0)^2), at its worst at 12 GHz
LIMIT = 10 ** (-8 / 20)
MATCHED_PAD_FF = 2 * LIMIT / math.sqrt(1 - LIMIT ** 2) / (2 * math.pi * 12e9 * Z0) * 1e15


def two_port(s11=0.0, s12=0.0, s21=1.0, s22=0.0):
    s = np.zeros((len(F), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=FREQUENCY, s=s, z0=Z0)


def delay(seconds):
    return np.exp(-2j * np.pi * F * seconds)


def shunt_reflection(capacitance):
    y = 2j * np.pi * F * capacitance * Z0
    return -y / (2 + y)


def test_pad_limit_of_matched_through():
    through = two_port(s12=delay(30e-12), s21=delay(30e-12))
    for port in ("in", "out"):
        limit = integration.pad_limit_ff(through, port)
        assert MATCHED_PAD_FF - 1 < limit <= MATCHED_PAD_FF
        assert limit == round(limit)


@pytest.mark.parametrize("loaded", ["in", "out"])
def test_pad_limit_takes_each_port_alone(loaded):
    # a unilateral amplifier whose loaded port already carries 100 fF
    own = {"in": "s11", "out": "s22"}[loaded]
    amplifier = two_port(s21=-3.5 * delay(40e-12), **{own: shunt_reflection(100e-15)})
    other = "out" if loaded == "in" else "in"
    assert MATCHED_PAD_FF - 101 < integration.pad_limit_ff(amplifier, loaded) <= MATCHED_PAD_FF - 100
    assert MATCHED_PAD_FF - 1 < integration.pad_limit_ff(amplifier, other) <= MATCHED_PAD_FF


def test_pad_limit_without_margin_fails():
    with pytest.raises(FigureError, match="reflects -6.02 dB without a pad"):
        integration.pad_limit_ff(two_port(s11=0.5), "in")
    with pytest.raises(FigureError, match="neither in nor out"):
        integration.pad_limit_ff(two_port(), "vcc")


def test_flatness_of_a_low_pass():
    corner = 20e9
    low_pass = two_port(s21=4.0 / (1 + 1j * F / corner))
    expected = 10 * math.log10(1 + (12e9 / corner) ** 2) - 10 * math.log10(1 + (0.1e9 / corner) ** 2)
    assert integration.flatness_db(low_pass) == pytest.approx(expected, rel=1e-3)


def test_flatness_of_a_peak_inside_the_band():
    level = 2.0 * np.exp(-np.log10(F / 3e9) ** 2)
    peaked = two_port(s21=10 ** (level / 20) * delay(20e-12))
    at_edges = 2.0 * np.exp(-np.log10(np.array([0.1e9, 12e9]) / 3e9) ** 2)
    assert integration.flatness_db(peaked) == pytest.approx(2.0 - at_edges.min(), abs=2e-3)


def test_group_delay_of_a_pure_delay():
    inverting = two_port(s21=-3.0 * delay(37e-12))
    assert integration.group_delay(inverting) * 1e12 == pytest.approx(np.full(len(F), 37.0), rel=1e-9)
    assert abs(integration.delay_spread_ps(inverting)) < 1e-6


def test_group_delay_spread_of_a_low_pass():
    corner = 20e9
    low_pass = two_port(s21=delay(40e-12) / (1 + 1j * F / corner))
    tau = 1 / (2 * np.pi * corner)
    expected = tau * (1 / (1 + (0.1e9 / corner) ** 2) - 1 / (1 + (12e9 / corner) ** 2)) * 1e12
    assert integration.delay_spread_ps(low_pass) == pytest.approx(expected, rel=0.01)


def test_group_delay_of_a_high_pass_at_the_band_edge():
    corner = 16e6
    high_pass = two_port(s21=-3.0 * (1j * F / corner) / (1 + 1j * F / corner))
    expected = 1 / (2 * np.pi * corner) / (1 + (F / corner) ** 2)
    delay = integration.group_delay(high_pass)
    assert delay[0] == pytest.approx(expected[0], rel=0.01)
    assert integration.delay_spread_ps(high_pass) == pytest.approx((expected[0] - expected[F <= 12e9][-1]) * 1e12,
                                                                   rel=0.01)


@pytest.mark.parametrize("values", [{"typical": 1.2, "slow": 2.5}, {"slow": 2.5, "typical": 1.2}])
def test_worst_corner_in_either_order(values):
    assert integration.worst_corner(values, larger_is_worse=True) == ("slow", 2.5)
    assert integration.worst_corner(values, larger_is_worse=False) == ("typical", 1.2)


def test_read_checks_the_file(tmp_path):
    good = two_port(s21=2.0 * delay(10e-12))
    good.write_touchstone(filename="good", dir=str(tmp_path))
    network = integration.read(str(tmp_path / "good.s2p"))
    assert integration.flatness_db(network) == pytest.approx(0.0, abs=1e-9)

    with pytest.raises(FigureError, match="file not found"):
        integration.read(str(tmp_path / "missing.s2p"))

    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("# GHz S RI R 50\n0.1 0.0 0.0 1.0\nnot a number\n")
    with pytest.raises(FigureError, match="not a readable Touchstone file"):
        integration.read(str(garbled))

    narrow = skrf.Network(frequency=skrf.Frequency.from_f(F[F < 10e9], unit="Hz"),
                          s=good.s[F < 10e9], z0=Z0)
    narrow.write_touchstone(filename="narrow", dir=str(tmp_path))
    with pytest.raises(FigureError, match="does not cover"):
        integration.read(str(tmp_path / "narrow.s2p"))
