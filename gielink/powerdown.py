"""Power-down current, match and wake-up from benches/power_down.sp.

The bench holds PD high until WAKE and low after it.  With PD high it runs
two AC sweeps, one port driven each, as the S-parameter bench does, and
writes sparams_drive1.txt and sparams_drive2.txt.  It then runs one transient
and writes power_down.txt with the vectors time, vsupply#branch, the five
collector-line coil currents and v(pdrive,vss).  Each cell's collector
current is the difference of the coil currents on either side of its tap.

Figures:

    idd_pd_ua       supply current with PD high, time-weighted mean over the
                    last half of the powered-down window, in microamps; the
                    reference current returns to vss and is not in it
    s11_pd_max_db   greatest |S11| from 0.1 to 12 GHz with PD high
    s22_pd_max_db   greatest |S22| from 0.1 to 12 GHz with PD high
    wake_ns         time from the middle of the PD edge until every cell's
                    current stays within 1% of its final value
    icell_min_ma    least final cell current after wake-up
"""
import os
import sys

import numpy as np

from . import FigureError, command, named, parser, report, run_folder, spicedata, worst
from .sparams import MATCH_BAND, network
from .switching import settle, tail_mean

FILE = "power_down.txt"
COILS = [f"l.xdut.xlc{k}.lcoil#branch" for k in range(5)]
VECTORS = ("time", "vsupply#branch", *COILS, "v(pdrive,vss)")

# PD drive, which benches/power_down.sp must repeat in its PWL source
WAKE = 200e-9
EDGE = 100e-12
STOP = 1200e-9
LARGEST_STEP = 1e-9


def check_record(time, drive):
    if time[0] > 0 or time[-1] < STOP * (1 - 1e-9):
        raise FigureError(f"record covers {time[0]:g} to {time[-1]:g} s, the bench runs from 0 to {STOP:g} s")
    largest = np.max(np.diff(time))
    if largest > LARGEST_STEP:
        raise FigureError(f"time step up to {largest * 1e9:.3g} ns, at most {LARGEST_STEP * 1e9:.3g} ns is needed")
    top = np.max(drive)
    if not top > 0:
        raise FigureError("v(pdrive) never rises, so PD is not driven")
    down = time < WAKE
    up = time > WAKE + EDGE
    if np.any(drive[down] < 0.9 * top) or np.any(drive[up] > 0.1 * top):
        raise FigureError(f"v(pdrive) does not fall at {WAKE * 1e9:g} ns "
                          "(the bench's PD source and gielink.powerdown disagree)")


def cell_currents(coils):
    """Collector current of each cell from the coil currents along the collector line."""
    coils = np.asarray(coils, dtype=float)
    return coils[:-1] - coils[1:]


def transient_figures(time, supply, coils, drive):
    time = np.asarray(time, dtype=float)
    check_record(time, np.asarray(drive, dtype=float))

    # the supply source's branch current flows into its positive node
    idle, _ = tail_mean(time, -np.asarray(supply, dtype=float), WAKE / 2, WAKE)

    edge = WAKE + EDGE / 2
    times, finals = [], []
    for index, current in enumerate(cell_currents(coils), start=1):
        before, _ = tail_mean(time, current, WAKE / 2, WAKE)
        try:
            settled = settle(time, current, edge, STOP, before)
        except FigureError as error:
            raise FigureError(f"cell {index}: {error}") from None
        times.append(settled.time)
        finals.append(settled.final)
    if min(finals) <= 0:
        raise FigureError(f"a cell ends with {min(finals) * 1e3:.4g} mA, so the amplifier did not wake")
    return {
        "idd_pd_ua": idle * 1e6,
        "wake_ns": max(times) * 1e9,
        "icell_min_ma": min(finals) * 1e3,
    }


def match_figures(two_port):
    frequency = two_port.f
    s_db = 20 * np.log10(np.abs(two_port.s))
    if not np.all(np.isfinite(s_db)):
        raise FigureError("an S-parameter is zero or not finite")
    return {
        "s11_pd_max_db": named("s11_pd_max_db", worst.largest, frequency, s_db[:, 0, 0], *MATCH_BAND),
        "s22_pd_max_db": named("s22_pd_max_db", worst.largest, frequency, s_db[:, 1, 1], *MATCH_BAND),
    }


def read(folder):
    columns = spicedata.read_vectors(os.path.join(folder, FILE), VECTORS,
                                     minimum_rows=round(STOP / LARGEST_STEP))
    time, supply, *coils, drive = columns
    return time, supply, coils, drive


def measure(argv=None):
    args = parser(__doc__.splitlines()[0]).parse_args(argv)
    folder = run_folder(args)
    figures = match_figures(network(folder))
    figures.update(transient_figures(*read(folder)))
    report(figures)


def main(argv=None):
    return command("powerdown", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
