"""Output 1 dB compression from the transient power sweep of benches/compression.sp.

Each level NN = 00, 01, ... is one file compression_NN.txt with the vectors
time, v(p1,vss) and v(out,vcc), where p1 is the EMF node of the 50-ohm source
and the output is loaded by 50 ohms, each against the chip's rail that it
returns to.  The amplitude of a 2 GHz fundamental is

    A = 2 |mean(x(t) exp(-j 2 pi f t))|

over the last whole periods that fit in WINDOW at the end of the record,
with x the vector less its own mean.  Then, in dBm,

    Pin  = 10 log10((A_p1 / 2)^2 / (2 * 50) / 1 mW)     available from the source
    Pout = 10 log10(A_out^2 / (2 * 50) / 1 mW)
    gain = Pout - Pin

Figures:

    gain_small_db  gain at the lowest level
    ip1db_dbm      Pin where the gain has first fallen 1 dB below gain_small_db,
                   interpolated linearly in Pin between levels
    op1db_dbm      Pout at that point, ip1db_dbm + gain_small_db - 1
"""
import os
import re
import sys

import numpy as np

from . import FigureError, command, parser, report, run_folder, spicedata, worst

FREQUENCY = 2e9
WINDOW = 10e-9
RESISTANCE = 50.0
VECTORS = ("time", "v(p1,vss)", "v(out,vcc)")
NAME = re.compile(r"^compression_(\d\d)\.txt$")
POINTS_PER_PERIOD = 128


def fundamental(time, value, frequency=FREQUENCY, window=WINDOW):
    """Amplitude of the component at ``frequency`` over the last whole periods in ``window``."""
    period = 1.0 / frequency
    periods = int(np.floor(window / period + 1e-9))
    if periods < 1:
        raise FigureError(f"window {window:g} s holds no whole period of {frequency:g} Hz")
    stop = time[-1]
    start = stop - periods * period
    if start < time[0]:
        raise FigureError(f"record of {stop - time[0]:g} s is shorter than the {periods * period:g} s window")
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    x = np.interp(grid, time, value)
    x = x - np.mean(x)
    return float(2 * np.abs(np.mean(x * np.exp(-2j * np.pi * frequency * grid))))


def dbm(power):
    return 10 * np.log10(power / 1e-3)


def level_files(folder):
    """The files compression_00.txt up to the last, with no level missing."""
    numbers = sorted(int(match.group(1)) for match in map(NAME.match, os.listdir(folder)) if match)
    if len(numbers) < 2:
        raise FigureError(f"{folder}: {len(numbers)} compression_NN.txt files, at least two levels needed")
    if numbers != list(range(len(numbers))):
        missing = sorted(set(range(numbers[-1] + 1)) - set(numbers))
        raise FigureError(f"{folder}: compression levels {missing} are missing")
    return [os.path.join(folder, f"compression_{number:02d}.txt") for number in numbers]


def sweep(paths, frequency=FREQUENCY, window=WINDOW):
    """Pin and Pout in dBm, sorted by Pin."""
    pin, pout = [], []
    for path in paths:
        time, source, output = spicedata.read_vectors(path, VECTORS)
        emf = fundamental(time, source, frequency, window)
        out = fundamental(time, output, frequency, window)
        if not (emf > 0 and out > 0):
            raise FigureError(f"{path}: no {frequency:g} Hz signal (source {emf:g} V, output {out:g} V)")
        pin.append(dbm((emf / 2) ** 2 / (2 * RESISTANCE)))
        pout.append(dbm(out ** 2 / (2 * RESISTANCE)))
    order = np.argsort(pin)
    pin, pout = np.asarray(pin)[order], np.asarray(pout)[order]
    if np.any(np.diff(pin) < 1e-3):
        raise FigureError("two compression levels have the same input power")
    return pin, pout


def figures(pin, pout):
    gain = pout - pin
    small = gain[0]
    try:
        ip1db = worst.first_fall(pin, gain, small - 1.0, pin[0])
    except FigureError:
        raise FigureError(f"gain never falls 1 dB below {small:.3f} dB up to {pin[-1]:.2f} dBm in") from None
    return {"gain_small_db": small, "ip1db_dbm": ip1db, "op1db_dbm": ip1db + small - 1.0}


def measure(argv=None):
    args = parser(__doc__.splitlines()[0]).parse_args(argv)
    report(figures(*sweep(level_files(run_folder(args)))))


def main(argv=None):
    return command("compression", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
