"""Figures for the integrator from the amplifier's Touchstone files.

Each file is a 2-port on z0 = 50 ohms whose port 1 (in) is taken against vss
and port 2 (out) against vcc, the rails that the ports return to.

    flatness_db        greatest less least |S21| in dB from 0.1 to 12 GHz
    delay_spread_ps    greatest less least group delay of S21 from 0.1 to
                       12 GHz, with tau(f) = -d phi / d omega of the phase
                       of S21 unwrapped over the whole sweep
    pad_limit_ff       largest shunt capacitance at a port, in steps of
                       1 fF from zero, up to which that port's own
                       reflection with the capacitor in place stays at or
                       below -8 dB from 0.1 to 12 GHz

A capacitor from a port to the rail that the port returns to is a shunt
admittance across that port, so it is cascaded in front of port 1 or behind
port 2 as an exact network.
"""

import numpy as np
import skrf

from .plots import read_network
from . import FigureError, worst

BAND = (0.1e9, 12e9)
Z0 = 50.0
REFLECTION_LIMIT_DB = -8.0
PAD_STEP = 1e-15
PAD_CEILING = 2e-12
PORTS = {"in": 1, "out": 2}


def read(path):
    """Two-port skrf.Network of a Touchstone file, on 50 ohms and covering the band."""
    network = read_network(path)
    if len(network.f) < 2:
        raise FigureError(f"{path}: fewer than two frequencies")
    if not np.allclose(network.z0, Z0):
        raise FigureError(f"{path}: port impedance is not {Z0:g} ohms")
    if not np.all(np.isfinite(network.s)):
        raise FigureError(f"{path}: an S-parameter is not finite")
    if network.f[0] > BAND[0] * (1 + worst.EDGE_TOLERANCE) or network.f[-1] < BAND[1] * (1 - worst.EDGE_TOLERANCE):
        raise FigureError(f"{path}: sweep {network.f[0]:g} to {network.f[-1]:g} Hz does not cover "
                          f"{BAND[0]:g} to {BAND[1]:g} Hz")
    return network


def decibels(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise FigureError("an S-parameter is zero, so it has no level in dB")
    return 20 * np.log10(magnitude)


def flatness_db(network, band=BAND):
    gain = decibels(network.s[:, 1, 0])
    return worst.largest(network.f, gain, *band) - worst.least(network.f, gain, *band)


def group_delay(network):
    """Group delay of S21 in seconds at every frequency of the sweep."""
    # second-order differences at the ends too, since the coupling corner makes the delay steepest at 0.1 GHz
    phase = np.unwrap(np.angle(network.s[:, 1, 0]))
    return -np.gradient(phase, 2 * np.pi * network.f, edge_order=2)


def delay_extremes_ps(network, band=BAND):
    """Least and greatest group delay in ps over the band."""
    delay = group_delay(network) * 1e12
    return worst.least(network.f, delay, *band), worst.largest(network.f, delay, *band)


def delay_spread_ps(network, band=BAND):
    least, greatest = delay_extremes_ps(network, band)
    return greatest - least


def shunt_capacitor(frequency, capacitance):
    """Two-port of a capacitor across the line."""
    admittance = 2j * np.pi * frequency.f * capacitance
    abcd = np.zeros((len(frequency.f), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, Z0), z0=Z0)


def reflection_with_pad(network, port, capacitance):
    """Greatest reflection magnitude over the band at ``port`` (in or out) with the pad in place."""
    if port not in PORTS:
        raise FigureError(f"port {port!r} is neither in nor out")
    pad = shunt_capacitor(network.frequency, capacitance)
    if PORTS[port] == 1:
        loaded = pad ** network
        reflection = loaded.s[:, 0, 0]
    else:
        loaded = network ** pad
        reflection = loaded.s[:, 1, 1]
    return worst.largest(network.f, np.abs(reflection), *BAND)


def pad_limit_ff(network, port, limit_db=REFLECTION_LIMIT_DB, step=PAD_STEP, ceiling=PAD_CEILING):
    """Largest pad capacitance in fF, a whole number of steps, up to which the reflection holds the limit."""
    limit = 10 ** (limit_db / 20)
    bare = reflection_with_pad(network, port, 0.0)
    if bare > limit:
        raise FigureError(f"the {port} port reflects {20 * np.log10(bare):.2f} dB without a pad, "
                          f"above {limit_db:g} dB")
    steps = int(round(ceiling / step))
    for count in range(1, steps + 1):
        if reflection_with_pad(network, port, count * step) > limit:
            return round((count - 1) * step * 1e15, 6)
    raise FigureError(f"the {port} port holds {limit_db:g} dB up to {ceiling * 1e15:g} fF, "
                      "the end of the sweep")


def worst_corner(values, larger_is_worse):
    """(corner, value) of the worst of {corner: value}."""
    if not values:
        raise FigureError("no value to pick the worst from")
    pick = max if larger_is_worse else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]
