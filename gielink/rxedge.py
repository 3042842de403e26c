"""Recovery of the receive path's data after a RANGE edge or a wake-up.

benches/rx_range.sp steps RANGE, and benches/rx_wake.sp lowers PD, at
EDGE_AT with a ramp of DRIVE_RAMP, while the input carries runs of RUN ones
and RUN zeros at 20 Gb/s.  Bit k occupies [k UI, (k + 1) UI) at the source
and is a one when k mod 2 RUN < RUN.  Each run opens with a raised-cosine
edge of SOURCE_RAMP centred on the start of its first bit, and the source
starts at zero, halfway up the first edge.  Each bench writes rx_range.txt or
rx_wake.txt with the vectors time, v(outp,outn), v(p1,vss), v(rdrive,vss)
and v(pdrive,vss).

The path inverts, so y = POLARITY v(outp,outn) follows the data.  The last
SETTLED of the record is taken as settled.  There every zero crossing of y
lies a delay after the start of the run of its own direction, and d is the
mean of the median delays of the rising and of the falling crossings, so
that an offset, which moves the two apart, leaves the samples centred.
Bit k is sampled at

    s_k = k UI + d + UI / 2

The settled levels high and low are the medians of y over the ones and
the zeros of the settled window.  Each must agree between the two halves of
the window to within DRIFT of the swing high - low, since a level that still
drifts gives no reference.  A bit is right when y(s_k) has its sign and
at least half the settled level of that sign, and every bit of the settled
window must be right.  The recovery time runs from the middle of the drive
ramp to the end of the last wrong bit sampled after it, s_k + UI / 2, and
is zero if no bit after the edge is wrong.

Figures:

    recovery_ns   recovery time
    wrong_bits    wrong bits after the edge
    swing_mvpp    settled swing, high - low
    delay_ps      d
"""
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import FigureError, command, parser, report, run_folder, spicedata

FILES = {"range": "rx_range.txt", "pd": "rx_wake.txt"}
VECTORS = ("time", "v(outp,outn)", "v(p1,vss)", "v(rdrive,vss)", "v(pdrive,vss)")

# source and drives, which both benches must repeat
UI = 50e-12
RUN = 64
PERIOD = 2 * RUN * UI
SOURCE_RAMP = 50e-12
EDGE_AT = 30e-9
DRIVE_RAMP = 100e-12
STOP = 580e-9

POLARITY = -1
SETTLED = 40e-9
DRIFT = 0.005
LARGEST_STEP = 50e-12

# an inverted output would show as a delay of half a period, so a delay
# beyond half a run is refused rather than folded back
LONGEST_DELAY = RUN * UI / 2


@dataclass
class Recovery:
    time: float
    wrong: int
    high: float
    low: float
    delay: float


def check_record(time):
    if time[0] > 0 or time[-1] < STOP * (1 - 1e-9):
        raise FigureError(f"record covers {time[0]:g} to {time[-1]:g} s, the bench runs from 0 to {STOP:g} s")
    largest = np.max(np.diff(time))
    if largest > LARGEST_STEP * (1 + 1e-3):
        raise FigureError(f"time step up to {largest * 1e12:.3g} ps, at most {LARGEST_STEP * 1e12:.3g} ps is needed")


def expected(slots):
    """+1 for the ones of the pattern, -1 for the zeros."""
    return np.where(np.asarray(slots) % (2 * RUN) < RUN, 1.0, -1.0)


def check_source(time, source):
    """The source node must carry the runs of this module."""
    slots = np.arange(int(STOP / UI) - 1)
    levels = np.interp((slots + 0.5) * UI, time, source)
    top = np.max(np.abs(levels))

    # half the level only, since a 50 ps step can cut into the edge beside a bit
    if not top > 0 or np.any(expected(slots) * levels < 0.5 * top):
        raise FigureError(f"v(p1) does not carry runs of {RUN} ones and zeros at {UI * 1e12:g} ps a bit "
                          "(the bench's source and gielink.rxedge disagree)")


def check_drive(time, drive, steady, name, fall=False):
    """``drive`` must step at EDGE_AT, either way or, with ``fall``, down."""
    top = max(np.max(np.abs(drive)), np.max(np.abs(steady)))
    if not top > 0:
        raise FigureError(f"{name} is never driven")
    before = drive[time < EDGE_AT]
    after = drive[time > EDGE_AT + DRIVE_RAMP]
    rises = np.all(before < 0.1 * top) and np.all(after > 0.9 * top)
    drops = np.all(before > 0.9 * top) and np.all(after < 0.1 * top)
    if not (drops or (rises and not fall)):
        raise FigureError(f"{name} does not {'fall' if fall else 'step'} at {EDGE_AT * 1e9:g} ns "
                          "(the bench's drive and gielink.rxedge disagree)")
    if np.ptp(steady) > 0.01 * top:
        raise FigureError(f"{name} is not the only drive that moves")


def zero_crossings(time, output, start, stop):
    """Times and directions (+1 rising) at which ``output`` crosses zero from ``start`` to ``stop``."""
    inside = (time >= start) & (time < stop)
    time, output = time[inside], output[inside]
    index = np.nonzero((output[:-1] > 0) != (output[1:] > 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = output[index], output[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), np.where(v1 > v0, 1, -1)


def path_delay(time, output):
    """Delay from the start of each run to the output's zero crossing, centred between the two directions."""
    start = STOP - SETTLED
    crossings, directions = zero_crossings(time, output, start, STOP)
    transitions = round(2 * SETTLED / PERIOD)
    if abs(len(crossings) - transitions) > 1:
        raise FigureError(f"{len(crossings)} zero crossings of the output in the last {SETTLED * 1e9:g} ns, "
                          f"the data has {transitions} transitions there (output does not follow it, or chatters)")

    # a rising crossing follows the start of the ones, a falling one the start of the zeros
    delays = (crossings - np.where(directions > 0, 0.0, RUN * UI)) % PERIOD
    if np.max(delays) > LONGEST_DELAY:
        raise FigureError(f"output lags the data by up to {np.max(delays) * 1e9:.3g} ns in the last "
                          f"{SETTLED * 1e9:g} ns, more than {LONGEST_DELAY * 1e9:g} ns (inverted or garbled)")
    if np.ptp(delays) > UI:
        raise FigureError(f"output's delay spreads by {np.ptp(delays) * 1e12:.3g} ps in the last "
                          f"{SETTLED * 1e9:g} ns, more than a bit")
    return float(np.median(delays[directions > 0]) + np.median(delays[directions < 0])) / 2


def analyse(time, output, source, rdrive, pdrive, edge):
    """Recovery after the ``edge`` ("range" or "pd") of one run."""
    time = np.asarray(time, dtype=float)
    output = POLARITY * np.asarray(output, dtype=float)
    check_record(time)
    check_source(time, np.asarray(source, dtype=float))
    if edge == "range":
        check_drive(time, np.asarray(rdrive, dtype=float), np.asarray(pdrive, dtype=float), "RANGE")
    elif edge == "pd":
        check_drive(time, np.asarray(pdrive, dtype=float), np.asarray(rdrive, dtype=float), "PD", fall=True)
    else:
        raise FigureError(f"unknown edge {edge!r}, expected one of {sorted(FILES)}")

    # bit samples
    delay = path_delay(time, output)
    slots = np.arange(int((STOP - delay) / UI - 0.5))
    samples = slots * UI + delay + UI / 2
    signs = expected(slots)
    levels = np.interp(samples, time, output)

    # settled levels
    settled = samples >= STOP - SETTLED
    high = float(np.median(levels[settled & (signs > 0)]))
    low = float(np.median(levels[settled & (signs < 0)]))
    if not high > 0 > low:
        raise FigureError(f"settled levels {high * 1e3:.4g} and {low * 1e3:.4g} mV have no opening "
                          "(output does not follow the data at the end of the run)")

    halves = samples >= STOP - SETTLED / 2
    for sign, name in ((1, "high"), (-1, "low")):
        early = np.median(levels[settled & ~halves & (signs == sign)])
        late = np.median(levels[halves & (signs == sign)])
        if abs(late - early) > DRIFT * (high - low):
            raise FigureError(f"{name} level moves from {early * 1e3:.4g} to {late * 1e3:.4g} mV within the last "
                              f"{SETTLED * 1e9:g} ns, so the output has not settled")

    wrong = np.where(signs > 0, levels < high / 2, levels > low / 2)
    if np.any(wrong & settled):
        first = samples[np.argmax(wrong & settled)]
        raise FigureError(f"bit sampled at {first * 1e9:.4g} ns is wrong, so the output has not "
                          f"settled in the last {SETTLED * 1e9:g} ns")

    middle = EDGE_AT + DRIVE_RAMP / 2
    late = wrong & (samples > middle)
    if not np.any(late):
        return Recovery(time=0.0, wrong=0, high=high, low=low, delay=delay)
    last = samples[np.nonzero(late)[0][-1]]
    return Recovery(time=float(last + UI / 2 - middle), wrong=int(np.sum(late)), high=high, low=low, delay=delay)


def read(folder, edge):
    name = FILES.get(edge)
    if name is None:
        raise FigureError(f"unknown edge {edge!r}, expected one of {sorted(FILES)}")
    return spicedata.read_vectors(os.path.join(folder, name), VECTORS, minimum_rows=round(STOP / LARGEST_STEP))


def measure(argv=None):
    command_line = parser(__doc__.splitlines()[0])
    command_line.add_argument("--edge", required=True, choices=sorted(FILES),
                              help="the drive that steps: range (benches/rx_range.sp) or pd (benches/rx_wake.sp)")
    args = command_line.parse_args(argv)
    found = analyse(*read(run_folder(args), args.edge), args.edge)
    report({
        "recovery_ns": found.time * 1e9,
        "wrong_bits": found.wrong,
        "swing_mvpp": (found.high - found.low) * 1e3,
        "delay_ps": found.delay * 1e12,
    })


def main(argv=None):
    return command("rxedge", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
