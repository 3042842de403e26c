"""Known-answer inputs for the gielink tests, in the wrdata format of ngspice.

    python3 tests/cases/cases.py

rewrites the small files kept in tests/cases.  The long waveforms (eye and
compression) and the receive-path cases are written by the tests themselves
into a temporary folder.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

from gielink import prbs  # noqa: E402

BOLTZMANN = 1.380649e-23


def write_wrdata(path, columns):
    """Write (name, vector) pairs as ngspice does with wr_singlescale and wr_vecnames."""
    names, table = [], []
    for name, vector in columns:
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            table += [vector.real, vector.imag]
        else:
            names.append(name)
            table.append(vector)
    lines = [" " + "".join(f"{name:<15s} " for name in names)]
    for row in np.array(table).T:
        lines.append("".join(f"{value: .8e} " for value in row))
    with open(path, "w", encoding="ascii") as stream:
        stream.write("\n".join(lines) + "\n")


# unsymmetrical T pad with a capacitor across the shunt arm
PAD_SERIES_IN = 20.0
PAD_SERIES_OUT = 75.0
PAD_SHUNT = 40.0
PAD_SHUNT_CAPACITANCE = 0.75e-12
PORT = 50.0
PAD_FREQUENCY = np.geomspace(0.1e9, 60e9, 201)
# the two runs drive with different EMFs so that no unit drive is assumed
PAD_DRIVE = (1.0, 0.5 * np.exp(1j * np.pi / 6))


def parallel(a, b):
    return a * b / (a + b)


def pad_shunt(frequency):
    return parallel(PAD_SHUNT, 1 / (2j * np.pi * frequency * PAD_SHUNT_CAPACITANCE))


def pad_port_voltages(frequency, driven):
    """v(in) and v(out) of the pad between two 50-ohm ports, one driven with EMF 1."""
    shunt = pad_shunt(frequency)
    near, far = (PAD_SERIES_IN, PAD_SERIES_OUT) if driven == 1 else (PAD_SERIES_OUT, PAD_SERIES_IN)
    middle_load = parallel(shunt, far + PORT)
    entry = near + middle_load
    at_port = entry / (entry + PORT)
    middle = at_port * middle_load / entry
    at_other = middle * PORT / (far + PORT)
    return (at_port, at_other) if driven == 1 else (at_other, at_port)


def pad_sparameters(frequency):
    """S of the pad in closed form: reflections from input impedances, transmission as 2 V/EMF."""
    shunt = pad_shunt(frequency)
    entry_1 = PAD_SERIES_IN + parallel(shunt, PAD_SERIES_OUT + PORT)
    entry_2 = PAD_SERIES_OUT + parallel(shunt, PAD_SERIES_IN + PORT)
    s11 = (entry_1 - PORT) / (entry_1 + PORT)
    s22 = (entry_2 - PORT) / (entry_2 + PORT)
    s21 = 2 * pad_port_voltages(frequency, 1)[1]
    s12 = 2 * pad_port_voltages(frequency, 2)[0]
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def unilateral_sparameters(frequency, gain, corner, delay, capacitance_in, capacitance_out):
    """A unilateral amplifier with a one-pole S21 whose ports are 50 ohms shunted by a capacitor each."""
    def reflection(capacitance):
        y = 2j * np.pi * frequency * capacitance * PORT
        return -y / (2 + y)

    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = reflection(capacitance_in)
    s[:, 1, 1] = reflection(capacitance_out)
    s[:, 1, 0] = -gain * np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / corner)
    return s


def write_pad(folder, frequency=PAD_FREQUENCY):
    for driven, emf in zip((1, 2), PAD_DRIVE):
        port_in, port_out = pad_port_voltages(frequency, driven)
        p1 = np.full(len(frequency), emf if driven == 1 else 0, dtype=complex)
        p2 = np.full(len(frequency), emf if driven == 2 else 0, dtype=complex)
        write_wrdata(os.path.join(folder, f"sparams_drive{driven}.txt"), [
            ("frequency", frequency), ("v(p1,vss)", p1), ("v(in,vss)", emf * port_in),
            ("v(p2,vcc)", p2), ("v(out,vcc)", emf * port_out)])


def write_noise(folder, extra_temperature, simulation_celsius):
    """inoise of a 50-ohm source at the simulation temperature plus an added 4 k T_extra R."""
    frequency = np.geomspace(1e8, 2e10, 24)
    density = 4 * BOLTZMANN * (simulation_celsius + 273.15 + extra_temperature) * 50.0
    inoise = np.full(len(frequency), np.sqrt(density))
    write_wrdata(os.path.join(folder, "noise.txt"), [
        ("frequency", frequency), ("inoise_spectrum", inoise), ("onoise_spectrum", 3.0 * inoise)])


# receive path whose band-pass gain is split unequally onto outp and outn to tell the outputs apart
RX_FREQUENCY = np.geomspace(1e6, 60e9, 401)
RX_LOW = 20e6
RX_HIGH = 8e9
RX_DELAY = 30e-12
RX_GAIN_OUTP = 2.5
RX_GAIN_OUTN = 1.5
RX_REVERSE = (0.01, 0.03)
RX_OUTPUT_COUPLING = 0.05
RX_CAPACITANCE = (0.2e-12, 0.1e-12, 0.15e-12)
RX_DRIVE = (1.0, 0.5 * np.exp(1j * np.pi / 6), 0.8 * np.exp(-1j * np.pi / 3))


def rx_shape(frequency):
    """Band-pass response of the receive path, one pole at each edge."""
    frequency = np.asarray(frequency)
    high_pass = 1j * frequency / RX_LOW / (1 + 1j * frequency / RX_LOW)
    return high_pass / (1 + 1j * frequency / RX_HIGH) * np.exp(-2j * np.pi * frequency * RX_DELAY)


def rx_sparameters(frequency, swapped=False):
    """S of the receive path, with outp and outn exchanged if ``swapped``."""
    frequency = np.atleast_1d(frequency)
    s = np.zeros((len(frequency), 3, 3), dtype=complex)
    for port, capacitance in enumerate(RX_CAPACITANCE):
        y = 2j * np.pi * frequency * capacitance * PORT
        s[:, port, port] = -y / (2 + y)
    s[:, 1, 0] = RX_GAIN_OUTP * rx_shape(frequency)
    s[:, 2, 0] = -RX_GAIN_OUTN * rx_shape(frequency)
    s[:, 0, 1], s[:, 0, 2] = RX_REVERSE
    s[:, 1, 2] = s[:, 2, 1] = RX_OUTPUT_COUPLING
    if swapped:
        order = [0, 2, 1]
        s = s[:, order][:, :, order]
    return s


def write_rx_sparams(folder, frequency=RX_FREQUENCY, swapped=False):
    """Three runs, each port driven in turn, with port voltages V = (1 + S) EMF / 2."""
    s = rx_sparameters(frequency, swapped)
    nodes = [("v(p1,vss)", "v(in,vss)"), ("v(p2,vcc)", "v(outp,vcc)"), ("v(p3,vcc)", "v(outn,vcc)")]
    for driven, emf in enumerate(RX_DRIVE):
        columns = [("frequency", frequency)]
        for port, (source, node) in enumerate(nodes):
            incident = emf / 2 if port == driven else 0
            columns.append((source, np.full(len(frequency), 2 * incident, dtype=complex)))
            columns.append((node, incident + s[:, port, driven] * emf / 2))
        write_wrdata(os.path.join(folder, f"rx_drive{driven + 1}.txt"), columns)


def write_rx_eye(path, amplitude, polarity, delay, shifts=(0.0,), ramp=20e-12, source_amplitude=0.15, step=1e-12,
                 stream=prbs.PRBS7):
    """Differential NRZ output whose edges follow the stream's pattern after ``delay``.

    Transition k is a linear ramp of ``ramp`` centred on its bit edge plus
    delay plus shifts[k % len(shifts)], so it crosses zero exactly there.
    The record starts at 0, or 1 ns ahead of the pattern behind a settling
    wave, as the benches keep it.  Returns the crossing times.
    """
    begin = stream.start - 1e-9 if stream.settle_periods else 0.0
    time = np.arange(begin, stream.stop + 200e-12, step)
    corners = np.array(stream.corners(), dtype=float)
    source = source_amplitude * np.interp(time, corners[:, 0] * 1e-12, corners[:, 1])

    levels = np.where(np.asarray(stream.pattern) == 1, 1.0, -1.0)
    edges = np.nonzero(np.diff(levels))[0] + 1
    centres = stream.start + edges * prbs.UI + delay + np.resize(np.asarray(shifts, dtype=float), len(edges))
    knots = np.stack([centres - ramp / 2, centres + ramp / 2], -1).ravel()
    values = np.stack([levels[edges - 1], levels[edges]], -1).ravel()
    output = polarity * amplitude * np.interp(time, knots, values)
    write_wrdata(path, [("time", time), ("v(outp,outn)", output), ("v(p1,vss)", source)])
    return centres


def triangle(x):
    return np.maximum(0.0, 1.0 - np.abs(x))


def write_eye(path, amplitude, polarity, delay, tail=0.2, offset=2.3, step=1e-12):
    """Output of a pulse response tri(t/UI) + tail tri(t/UI - 1) per bit, delayed by ``delay``.

    Sampled at the pulse peaks, y_n = s_n + tail s_(n-1) with s = +/-1, so the
    opening is 2 (1 - tail) amplitude, the settled step is 2 (1 + tail) amplitude
    and the opening is 100 (1 - tail) / (1 + tail) percent.  The first period
    carries a large disturbance that the settled part must not see.
    """
    time = np.arange(0.0, prbs.STOP + 200e-12, step)
    corners = np.array(prbs.corners(), dtype=float)
    source = 0.04 * np.interp(time, corners[:, 0] * 1e-12, corners[:, 1])

    signs = np.where(np.asarray(prbs.PATTERN) == 1, 1.0, -1.0)
    output = np.zeros_like(time)
    for index, sign in enumerate(signs):
        x = (time - prbs.START - index * prbs.UI - delay) / prbs.UI
        output += sign * (triangle(x) + tail * triangle(x - 1))
    output = offset + polarity * amplitude * output
    output[(time > 4e-9) & (time < 4.3e-9)] += 0.5
    write_wrdata(path, [("time", time), ("v(out,vcc)", output), ("v(p1,vss)", source)])


def cubic_output(port_amplitude, gain, third):
    """Fundamental of gain x - third x^3 driven with x = port_amplitude sin(wt)."""
    return gain * port_amplitude - 0.75 * third * port_amplitude ** 3


def write_compression(folder, emfs, gain=-4.0, third=-60.0, frequency=2e9, length=14e-9, step=2e-12):
    """One file a level of a cubic amplifier y = gain x - third x^3 of the port voltage x = emf / 2."""
    time = np.arange(0.0, length + step / 2, step)
    for index, emf in enumerate(emfs):
        source = emf * np.sin(2 * np.pi * frequency * time + 0.3)
        port = source / 2
        output = 2.4 + gain * port - third * port ** 3
        write_wrdata(os.path.join(folder, f"compression_{index:02d}.txt"),
                     [("time", time), ("v(p1,vss)", source), ("v(out,vcc)", output)])


def folder(name):
    path = os.path.join(HERE, name)
    os.makedirs(path, exist_ok=True)
    return path


def main():
    write_pad(folder("pad"))
    write_pad(folder("pad_short"), PAD_FREQUENCY[PAD_FREQUENCY <= 20e9])

    # cut in the middle of a row, as a run that was killed while writing
    write_pad(folder("pad_truncated"))
    path = os.path.join(HERE, "pad_truncated", "sparams_drive1.txt")
    with open(path) as stream:
        text = stream.read()
    with open(path, "w") as stream:
        stream.write(text[:len(text) // 2 + 37])

    write_pad(folder("pad_garbled"))
    path = os.path.join(HERE, "pad_garbled", "sparams_drive2.txt")
    with open(path) as stream:
        lines = stream.read().splitlines(keepends=True)
    fields = lines[100].split()
    fields[3] = fields[3].replace("e", "O", 1)
    lines[100] = "".join(f"{field:>15s} " for field in fields) + "\n"
    with open(path, "w") as stream:
        stream.write("".join(lines))

    write_noise(folder("noise_290k"), 0.0, 290.0 - 273.15)
    write_noise(folder("noise_3db_27c"), 290.0, 27.0)


if __name__ == "__main__":
    main()


# model parameters: four equal cells of 40 mS on 200 fF taps, lines of 0.5 nH sections
MODEL_TAP = 200e-15


def model_cell(**changes):
    values = dict(line_capacitance=MODEL_TAP, coupling_capacitance=1.0, base_conductance=1e-12,
                  base_capacitance=1e-18, base_series_resistance=0.0, transconductance=0.04, delay=0.0, pole=0.0,
                  collector_conductance=0.0, collector_capacitance=MODEL_TAP, collector_series_resistance=0.0,
                  reverse_capacitance=0.2e-15, line_capacitor=1e-18, collector_current=1e-3, base_current=1e-5,
                  intrinsic_transconductance=0.04, base_resistance=10.0, rail_capacitance=0.0)
    values.update(changes)
    return values


def model_parameters():
    coils = [[0.25e-9, 1.0], [0.5e-9, 2.0], [0.5e-9, 2.0], [0.5e-9, 2.0], [0.25e-9, 1.0]]
    ranges = {}
    for name in ("high", "low"):
        ranges[name] = {"cells": [model_cell() for _ in range(4)],
                        "base_termination": {"conductance": 0.02, "capacitance": 1e-14},
                        "collector_termination": {"conductance": 0.02, "capacitance": 1e-14},
                        "rail": {"conductance": 1e-4, "capacitance": 1e-13, "damping_resistance": 3.0,
                                 "decoupling_capacitance": 26e-12, "grid_inductance": 2e-10}}
    return {"corner": "typical", "temperature_c": 27.0, "vdd": 2.5,
            "coils": {"base": [list(coil) for coil in coils], "collector": [list(coil) for coil in coils]},
            "ranges": ranges, "fit_errors": {}}
