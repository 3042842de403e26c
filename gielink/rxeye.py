"""Differential eye and deterministic jitter of the receive path gielink_rx.

The bench drives the input from the PRBS7 source of gielink.prbs, as the eye
bench of the amplifier does, and writes rx_eye.txt with the vectors time,
v(outp,outn) and v(p1,vss).  The source amplitude is a deck parameter and is
not assumed here.  The eye of v(outp,outn) is found by gielink.eye over the
second and third pattern periods, and its settled step is the peak-to-peak
differential swing.

The jitter is taken from the zero crossings of v(outp,outn) in the same two
periods.  Each crossing time t_i is interpolated linearly between the two
samples around it, and its phase is

    phi_i = (t_i - START) mod UI

The phases are unwrapped around their circular mean

    phi_c = UI / (2 pi) arg( sum_i exp(2 pi j phi_i / UI) )

into offsets d_i in [-UI/2, UI/2) from phi_c, so that crossings that straddle
the wrap point are not read as almost a whole UI apart, and

    DJ = max(d_i) - min(d_i)

The number of crossings must lie between half and twice the number of bit
transitions of the two periods (128), or the output does not follow the
pattern or chatters.

Figures:

    opening_pct    100 * opening / step, as gielink.eye
    swing_mvpp     settled differential step in mV
    eye_polarity   +1 if v(outp,outn) follows the input without inversion
    eye_delay_ps   from the source edge to the sampling instant
    dj_ui          DJ in unit intervals
    dj_ps          DJ in ps
    crossings      number of zero crossings found
"""
import sys

import numpy as np

from . import FigureError, command, eye, parser, prbs, report, run_folder

FILE = "rx_eye.txt"
VECTORS = ("time", "v(outp,outn)", "v(p1,vss)")

# the eye window, second and third pattern periods
WINDOW = (prbs.START + len(prbs.BITS) * prbs.UI, prbs.STOP)


def transitions():
    """Bit transitions in the window."""
    pattern = np.asarray(prbs.PATTERN)
    slots = np.arange(len(prbs.BITS), len(pattern))
    return int(np.sum(pattern[slots] != pattern[slots - 1]))


def zero_crossings(time, output, start=WINDOW[0], stop=WINDOW[1]):
    """Times from ``start`` to ``stop`` at which ``output`` crosses zero."""
    inside = (time >= start) & (time < stop)
    time, output = np.asarray(time)[inside], np.asarray(output)[inside]
    index = np.nonzero((output[:-1] > 0) != (output[1:] > 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = output[index], output[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def phase_spread(phases, period):
    """Largest minus least phase, unwrapped around the circular mean."""
    phases = np.asarray(phases, dtype=float)
    centre = np.angle(np.sum(np.exp(2j * np.pi * phases / period))) * period / (2 * np.pi)
    offsets = (phases - centre + period / 2) % period - period / 2
    return float(np.max(offsets) - np.min(offsets))


def jitter(time, output):
    """Deterministic jitter in UI and the number of crossings it is taken over."""
    crossings = zero_crossings(time, output)
    expected = transitions()
    if not expected / 2 <= len(crossings) <= 2 * expected:
        raise FigureError(f"{len(crossings)} zero crossings of the output in the second and third periods, "
                          f"the pattern has {expected} transitions there (output does not follow it, or chatters)")
    return phase_spread((crossings - prbs.START) % prbs.UI, prbs.UI) / prbs.UI, len(crossings)


def measure(argv=None):
    args = parser(__doc__.splitlines()[0]).parse_args(argv)
    time, output, source = eye.read(run_folder(args), FILE, VECTORS)
    found = eye.analyse(time, output, source)
    dj, crossings = jitter(time, output)
    report({
        "opening_pct": found.opening_pct,
        "swing_mvpp": found.step * 1e3,
        "eye_polarity": "+1" if found.polarity > 0 else "-1",
        "eye_delay_ps": found.delay * 1e12,
        "dj_ui": dj,
        "dj_ps": dj * prbs.UI * 1e12,
        "crossings": crossings,
    })


def main(argv=None):
    return command("rxeye", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
