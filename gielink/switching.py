"""RANGE switching time from the transient run of benches/range_switch.sp.

The bench holds RANGE low, raises it at TO_HIGH and lowers it again at
TO_LOW, each with a ramp of EDGE, and writes range_switch.txt with the
vectors time, v(vcc,out) and v(rdrive,vss).  The load and the back
termination share the collector line's DC current, so the total cell current
is v(vcc,out) / 25 ohms.

Each window runs from the middle of its RANGE ramp to the start of the next
ramp, or to the end of the record.  Its final current is the mean over the
last fifth of the window, and the settling time is the time from the middle
of the ramp until the current stays within 1% of that final value.

Figures:

    switch_to_high_ns  settling time after RANGE rises
    switch_to_low_ns   settling time after RANGE falls
    icell_high_ma      final cell current in the high range
    icell_low_ma       final cell current in the low range
    reversal_to_high_pct  largest fall of the current below its running
                       maximum after RANGE rises, in percent of the step
    reversal_to_low_pct   largest rise of the current above its running
                       minimum after RANGE falls, in percent of the step

A current that moves monotonically from one range to the other has no
reversal.
"""
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import FigureError, command, parser, report, run_folder, spicedata

FILE = "range_switch.txt"
VECTORS = ("time", "v(vcc,out)", "v(rdrive,vss)")
LINE_RESISTANCE = 25.0

# RANGE drive, which benches/range_switch.sp must repeat in its PWL source
TO_HIGH = 50e-9
TO_LOW = 550e-9
STOP = 1050e-9
EDGE = 100e-12

BAND = 0.01
TAIL = 0.2

# a tail that still drifts by a quarter of the band gives no final value
FLAT = BAND / 4

LARGEST_STEP = 1e-9


@dataclass
class Settling:
    time: float
    final: float


def check_record(time):
    if time[0] > 0 or time[-1] < STOP * (1 - 1e-9):
        raise FigureError(f"record covers {time[0]:g} to {time[-1]:g} s, the bench runs from 0 to {STOP:g} s")
    largest = np.max(np.diff(time))
    if largest > LARGEST_STEP:
        raise FigureError(f"time step up to {largest * 1e9:.3g} ns, at most {LARGEST_STEP * 1e9:.3g} ns is needed")


def check_drive(time, drive):
    """RANGE must be low before TO_HIGH and after TO_LOW, and high between."""
    top = np.max(drive)
    if not top > 0:
        raise FigureError("v(rdrive) never rises, so RANGE is not driven")
    low = (time < TO_HIGH) | (time > TO_LOW + EDGE)
    high = (time > TO_HIGH + EDGE) & (time < TO_LOW)
    if np.any(drive[low] > 0.1 * top) or np.any(drive[high] < 0.9 * top):
        raise FigureError(f"v(rdrive) does not switch at {TO_HIGH * 1e9:g} and {TO_LOW * 1e9:g} ns "
                          "(the bench's RANGE source and gielink.switching disagree)")


def tail_mean(time, current, start, stop):
    """Time-weighted mean over the last TAIL of a window, and the peak-to-peak drift there."""
    begin = stop - TAIL * (stop - start)
    inside = (time > begin) & (time < stop)
    times = np.concatenate(([begin], time[inside], [stop]))
    values = np.interp(times, time, current)
    mean = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - begin)
    return float(mean), float(np.ptp(values))


def settle(time, current, edge, stop, before):
    """Settling time from ``edge`` to within BAND of the final value of the window up to ``stop``."""
    final, drift = tail_mean(time, current, edge, stop)
    band = BAND * abs(final)
    if drift > FLAT * abs(final):
        raise FigureError(f"current never settles after {edge * 1e9:g} ns: it still moves by "
                          f"{100 * drift / abs(final):.3g}% before {stop * 1e9:g} ns")
    if abs(final - before) <= band:
        raise FigureError(f"current moves by less than {100 * BAND:g}% at the edge at {edge * 1e9:g} ns")

    # one point before the edge anchors the first segment
    inside = (time >= edge) & (time <= stop)
    first = max(np.argmax(inside) - 1, 0)
    last = np.nonzero(inside)[0][-1]
    times = time[first:last + 1]
    values = current[first:last + 1]
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return Settling(time=0.0, final=final)
    index = outside[-1]

    # crossing into the band, interpolated linearly
    target = final + np.sign(values[index] - final) * band
    share = (target - values[index]) / (values[index + 1] - values[index])
    crossing = times[index] + share * (times[index + 1] - times[index])
    return Settling(time=max(float(crossing - edge), 0.0), final=final)


def reversal(time, current, edge, stop, before, final):
    """Largest move against the direction of the step, in percent of the step."""
    step = final - before
    if step == 0:
        raise FigureError(f"no step at the edge at {edge * 1e9:g} ns")
    inside = (time >= edge) & (time <= stop)
    along = np.sign(step) * current[inside]
    back = np.maximum.accumulate(along) - along
    return float(100 * np.max(back) / abs(step))


def analyse(time, voltage, drive):
    """Settling to the high range and back to the low range, as two Settling records."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(voltage, dtype=float) / LINE_RESISTANCE
    check_record(time)
    check_drive(time, np.asarray(drive, dtype=float))

    lead, _ = tail_mean(time, current, 0.0, TO_HIGH)
    to_high = settle(time, current, TO_HIGH + EDGE / 2, TO_LOW, lead)
    to_low = settle(time, current, TO_LOW + EDGE / 2, STOP, to_high.final)

    # a bias that had not settled before the first edge would spoil both windows
    if abs(lead - to_low.final) > BAND * abs(to_low.final):
        raise FigureError(f"low-range current is {lead * 1e3:.4g} mA before the first edge and "
                          f"{to_low.final * 1e3:.4g} mA at the end, so the bias had not settled")
    return to_high, to_low


def reversals(time, voltage, to_high, to_low):
    """Reversal of each switching window, rising first."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(voltage, dtype=float) / LINE_RESISTANCE
    return (reversal(time, current, TO_HIGH + EDGE / 2, TO_LOW, to_low.final, to_high.final),
            reversal(time, current, TO_LOW + EDGE / 2, STOP, to_high.final, to_low.final))


def read(folder):
    return spicedata.read_vectors(os.path.join(folder, FILE), VECTORS, minimum_rows=round(STOP / LARGEST_STEP))


def measure(argv=None):
    args = parser(__doc__.splitlines()[0]).parse_args(argv)
    time, voltage, drive = read(run_folder(args))
    to_high, to_low = analyse(time, voltage, drive)
    rising, falling = reversals(time, voltage, to_high, to_low)
    report({
        "switch_to_high_ns": to_high.time * 1e9,
        "switch_to_low_ns": to_low.time * 1e9,
        "icell_high_ma": to_high.final * 1e3,
        "icell_low_ma": to_low.final * 1e3,
        "reversal_to_high_pct": rising,
        "reversal_to_low_pct": falling,
    })


def main(argv=None):
    return command("switching", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
