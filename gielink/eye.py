"""Vertical eye opening of the PRBS7 run of benches/eye.sp.

The bench drives the input from the source in benches/prbs7_20g.inc and
writes eye.txt with the vectors time, v(out,vcc) and v(p1,vss), where p1 is
the source node and each is taken against the chip's rail that it returns to.  Timing and bits come from gielink.prbs.

The output is sampled once a unit interval at a phase phi:

    y_n(phi) = s * v(out)(START + n UI + phi),    0 <= phi < UI

for every bit slot n of the second and third pattern periods, so the
first period is left for settling.  Sample n belongs to the transmitted bit
b[n - L], where the latency L (whole bits) is not known.  For each
polarity s = +1 or -1, each L and each phi on a grid of UI / 100, the
vertical opening is

    opening = min(y_n where b[n - L] = 1) - max(y_n where b[n - L] = 0)

and the eye is taken at the (s, L, phi) with the largest opening.  There
the settled output step is

    step = mean(y_n over settled ones) - mean(y_n over settled zeros)

where a settled bit is the last bit of a run of at least four equal bits.

Figures:

    opening_pct       100 * opening / step
    eye_polarity      s, +1 if the amplifier does not invert
    eye_amplitude_mv  step in mV
    eye_delay_ps      L UI + phi, from the source edge to the sampling instant
"""
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import FigureError, command, parser, prbs, report, run_folder, spicedata

FILE = "eye.txt"
VECTORS = ("time", "v(out,vcc)", "v(p1,vss)")
PHASES = 100
SETTLED_RUN = 4

# the output must be resolved at least this finely for interpolated samples
LARGEST_STEP = prbs.UI / 5


@dataclass
class Eye:
    polarity: int
    latency: int
    phase: float
    opening: float
    step: float

    @property
    def opening_pct(self):
        return 100.0 * self.opening / self.step

    @property
    def delay(self):
        return self.latency * prbs.UI + self.phase


def settled_bits(bits=prbs.BITS, run=SETTLED_RUN):
    """Flags of the bits that end a run of at least ``run`` equal bits, taken cyclically."""
    bits = np.asarray(bits)
    flags = np.ones(len(bits), dtype=bool)
    for back in range(1, run):
        flags &= np.roll(bits, back) == bits
    return flags & (np.roll(bits, -1) != bits)


def check_source(time, source):
    """The source node must carry exactly the pattern of gielink.prbs."""
    slots = np.arange(len(prbs.PATTERN))
    levels = np.interp(prbs.START + (slots + 0.65) * prbs.UI, time, source)
    expected = np.where(np.asarray(prbs.PATTERN) == 1, 1.0, -1.0)
    amplitude = np.median(np.abs(levels))
    if amplitude <= 0 or np.any(np.abs(levels * expected - amplitude) > 0.01 * amplitude):
        raise FigureError("v(p1) does not carry the PRBS7 pattern of gielink.prbs "
                          "(include out of date, or the wrong source node)")


def analyse(time, output, source):
    """Find the eye of ``output`` and return it as an Eye."""
    time = np.asarray(time, dtype=float)
    if time[0] > 0 or time[-1] < prbs.STOP * (1 - 1e-9):
        raise FigureError(f"record covers {time[0]:g} to {time[-1]:g} s, the pattern runs from 0 to {prbs.STOP:g} s")
    check_source(time, source)

    pattern = np.asarray(prbs.PATTERN)
    length = len(prbs.BITS)
    slots = np.arange(length, len(pattern))
    window = time >= prbs.START + slots[0] * prbs.UI
    largest_step = np.max(np.diff(time[max(np.argmax(window) - 1, 0):]))
    if largest_step > LARGEST_STEP:
        raise FigureError(f"time step up to {largest_step * 1e12:.3g} ps in the settled part, "
                          f"at most {LARGEST_STEP * 1e12:.3g} ps is needed")

    # one sample a bit slot at every phase
    phases = prbs.UI * np.arange(PHASES) / PHASES
    instants = prbs.START + slots[None, :] * prbs.UI + phases[:, None]
    samples = np.interp(instants, time, output)
    settled = settled_bits()

    # polarity, latency and phase search
    best = None
    for polarity in (1, -1):
        y = polarity * samples
        for latency in range(length):
            ones = pattern[slots - latency] == 1
            opening = np.min(y[:, ones], axis=1) - np.max(y[:, ~ones], axis=1)
            index = int(np.argmax(opening))
            if best is None or opening[index] > best[0]:
                best = (opening[index], polarity, latency, index)

    # settled step at the chosen sampling instant
    opening, polarity, latency, index = best
    y = polarity * samples[index]
    ones = pattern[slots - latency] == 1
    ends = settled[(slots - latency) % length]
    if not (np.any(ends & ones) and np.any(ends & ~ones)):
        raise FigureError("no settled ones or zeros in the record")
    step = np.mean(y[ends & ones]) - np.mean(y[ends & ~ones])
    if not step > 0:
        raise FigureError(f"settled output step is {step:g} V, so the eye has no scale")
    return Eye(polarity=polarity, latency=latency, phase=float(phases[index]), opening=float(opening), step=float(step))


def read(folder, name=FILE, vectors=VECTORS):
    """time, output and source from the eye record ``name`` in ``folder``."""
    return spicedata.read_vectors(os.path.join(folder, name), vectors)


def measure(argv=None):
    args = parser(__doc__.splitlines()[0]).parse_args(argv)
    time, output, source = read(run_folder(args))
    eye = analyse(time, output, source)
    report({
        "opening_pct": eye.opening_pct,
        "eye_polarity": "+1" if eye.polarity > 0 else "-1",
        "eye_amplitude_mv": eye.step * 1e3,
        "eye_delay_ps": eye.delay * 1e12,
    })


def main(argv=None):
    return command("eye", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
