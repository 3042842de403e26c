"""S-parameters of the amplifier from two AC runs of benches/sparams.sp.

Each port is fed from its own source node through 50 ohms: p1 to in, and p2
to out.  Port 1 returns to the chip's vss and port 2 to the chip's vcc, so
every port voltage is taken against that rail (v(in) below is v(in,vss), and
v(out) is v(out,vcc)).  Run 1 (sparams_drive1.txt) drives p1 with p2 at AC ground, and run 2
(sparams_drive2.txt) drives p2.  With the port voltages and the currents into
the amplifier

    V = [[v(in)_1,  v(in)_2 ],      I = [[i1_1, i1_2],     i1 = (v(p1) - v(in)) / 50
         [v(out)_1, v(out)_2]]           [i2_1, i2_2]]     i2 = (v(p2) - v(out)) / 50

the impedance matrix is Z = V I^-1, and scikit-rf renormalises it to S at
z0 = 50 ohms.

Figures:

    s21_1g_db   |S21| in dB at 1 GHz, interpolated in dB
    bw_3db_ghz  lowest frequency above 1 GHz where |S21| has fallen 3 dB below
                its 1 GHz value, interpolated in dB
    s11_max_db  greatest |S11| in dB from 0.1 to 12 GHz
    s22_max_db  greatest |S22| in dB from 0.1 to 12 GHz
    k_min       least Rollett K from 0.1 to 60 GHz, where
                K = (1 - |S11|^2 - |S22|^2 + |S11 S22 - S12 S21|^2) / (2 |S12 S21|)
"""
import os
import sys

import numpy as np
import skrf

from . import FigureError, command, named, parser, report, run_folder, spicedata, worst

PORT_RESISTANCE = 50.0
Z0 = 50.0
RUNS = ("sparams_drive1.txt", "sparams_drive2.txt")
VECTORS = ("frequency", "v(p1,vss)", "v(in,vss)", "v(p2,vcc)", "v(out,vcc)")

GAIN_FREQUENCY = 1e9
MATCH_BAND = (0.1e9, 12e9)
STABILITY_BAND = (0.1e9, 60e9)

# above this the runs are too alike to tell the ports apart
CONDITION_LIMIT = 1e9


def network(folder, vectors=VECTORS, runs=RUNS):
    """skrf.Network from the runs in ``folder``, one a port, where run k drives port k.

    ``vectors`` names the scale and then the source node and the port voltage
    of every port in turn.
    """
    ports = len(runs)
    if len(vectors) != 1 + 2 * ports:
        raise ValueError(f"{ports} runs need a scale and two vectors a port, got {vectors}")
    columns = []
    for name in runs:
        path = os.path.join(folder, name)
        columns.append(spicedata.read_vectors(path, vectors, complex_values=True))

    frequency = columns[0][0].real
    for name, run in zip(runs[1:], columns[1:]):
        if len(run[0]) != len(frequency) or not np.allclose(run[0].real, frequency, rtol=1e-7, atol=0):
            raise FigureError(f"{runs[0]} and {name} are on different frequency sweeps")

    # one column a run
    voltage = np.empty((len(frequency), ports, ports), dtype=complex)
    current = np.empty((len(frequency), ports, ports), dtype=complex)
    for column, run in enumerate(columns):
        for row, (source, port) in enumerate(zip(run[1::2], run[2::2])):
            voltage[:, row, column] = port
            current[:, row, column] = (source - port) / PORT_RESISTANCE

    condition = np.linalg.cond(current)
    if not np.all(np.isfinite(condition)) or np.max(condition) > CONDITION_LIMIT:
        worst_at = frequency[np.nanargmax(np.where(np.isfinite(condition), condition, np.inf))]
        raise FigureError(f"port currents of the {ports} runs are not independent near {worst_at:g} Hz "
                          f"(two files from one drive?)")

    impedance = voltage @ np.linalg.inv(current)
    return skrf.Network.from_z(impedance, frequency=skrf.Frequency.from_f(frequency, unit="Hz"), z0=Z0)


def rollett_k(s):
    """Rollett stability factor K at every frequency of an (f, 2, 2) S array."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def figures(two_port):
    frequency = two_port.f
    s_db = 20 * np.log10(np.abs(two_port.s))
    if not np.all(np.isfinite(s_db)):
        raise FigureError("an S-parameter is zero or not finite")
    s11_db, s21_db, s22_db = s_db[:, 0, 0], s_db[:, 1, 0], s_db[:, 1, 1]

    gain = named("s21_1g_db", worst.value_at, frequency, s21_db, GAIN_FREQUENCY)
    corner = named("bw_3db_ghz", worst.first_fall, frequency, s21_db, gain - 3.0, GAIN_FREQUENCY)
    return {
        "s21_1g_db": gain,
        "bw_3db_ghz": corner / 1e9,
        "s11_max_db": named("s11_max_db", worst.largest, frequency, s11_db, *MATCH_BAND),
        "s22_max_db": named("s22_max_db", worst.largest, frequency, s22_db, *MATCH_BAND),
        "k_min": named("k_min", worst.least, frequency, rollett_k(two_port.s), *STABILITY_BAND),
    }


def write_touchstone(measured, folder, name, runs=RUNS):
    if os.path.basename(name) != name or name in ("", ".", ".."):
        raise FigureError(f"Touchstone name {name!r} must be a plain file name, written into the run folder")
    suffix = f".s{measured.nports}p"
    stem = name[:-len(suffix)] if name.lower().endswith(suffix) else name
    measured.comments = "gielink-ladder S-parameters from " + ", ".join(runs[:-1]) + " and " + runs[-1]
    measured.write_touchstone(filename=stem, dir=folder, form="ri")
    return os.path.join(folder, stem + suffix)


def measure(argv=None):
    arguments = parser(__doc__.splitlines()[0])
    arguments.add_argument("--touchstone", default="gielink.s2p", help="Touchstone file written into the run folder")
    args = arguments.parse_args(argv)
    folder = run_folder(args)
    two_port = network(folder)
    write_touchstone(two_port, folder, args.touchstone)
    report(figures(two_port))


def main(argv=None):
    return command("sparams", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
