"""Differential eye and deterministic jitter of the receive path gielink_rx.

The eye benches drive the input from a settled pattern of gielink.prbs and
write the vectors time, v(outp,outn) and v(p1,vss):

    pattern             bench                 record
    prbs7_settled_20g   benches/rx_eye.sp     rx_eye.txt
    cid72_settled_20g   benches/rx_cid.sp     rx_cid.txt

Each pattern runs a square wave of its own levels ahead of its bits, so that
the path's slow levels (the amplifier's coupling, which follows the mean of a
clipped wave) have settled when its window opens; the eye is read in one run
from a settled path.

The source amplitude is a deck parameter and is not assumed here.  A record
may begin anywhere before the pattern's first bit, since the benches keep
no data from the settling square wave.  The eye and the jitter are read over
the pattern's window, which follows the bits that the pattern leaves for
settling.

The eye is found as gielink.eye finds it, with the pattern taken as a stream
rather than as a period: the output is sampled once a unit interval at a
phase phi, sample n belongs to bit n - L, and the polarity s, the latency L
(less than the settling bits) and phi are those with the largest vertical
opening.  Its settled step, the mean of the samples of bits that end a run
of at least four equal bits, ones less zeros, is the peak-to-peak
differential swing.

The jitter is taken from the zero crossings of v(outp,outn) in the window.
Each crossing time t_i is interpolated linearly between the two samples
around it, and its phase is

    phi_i = (t_i - T0) mod UI

with T0 the start of the pattern.  The phases are unwrapped around their circular mean

    phi_c = UI / (2 pi) arg( sum_i exp(2 pi j phi_i / UI) )

into offsets d_i in [-UI/2, UI/2) from phi_c, so that crossings that straddle
the wrap point are not read as almost a whole UI apart, and

    DJ = max(d_i) - min(d_i)

The number of crossings must lie between half and twice the number of bit
transitions in the window, or the output does not follow the pattern or
chatters.

Figures:

    opening_pct    100 * opening / step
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

RECORDS = {"prbs7_settled_20g": "rx_eye.txt", "cid72_settled_20g": "rx_cid.txt"}
FILE = RECORDS["prbs7_settled_20g"]
VECTORS = ("time", "v(outp,outn)", "v(p1,vss)")

WINDOW = prbs.PRBS7_SETTLED.window


def transitions(stream=prbs.PRBS7_SETTLED):
    """Bit transitions in the window."""
    pattern = np.asarray(stream.pattern)
    slots = np.arange(stream.lead, len(pattern))
    return int(np.sum(pattern[slots] != pattern[slots - 1]))


def settled_bits(pattern, run=eye.SETTLED_RUN):
    """Flags of the bits that end a run of at least ``run`` equal bits; the last bit ends its run."""
    pattern = np.asarray(pattern)
    flags = np.zeros(len(pattern), dtype=bool)
    for index in range(run - 1, len(pattern)):
        same = np.all(pattern[index - run + 1:index + 1] == pattern[index])
        last = index == len(pattern) - 1 or pattern[index + 1] != pattern[index]
        flags[index] = same and last
    return flags


def check_source(time, source, stream):
    """The source node must carry exactly the stream's pattern."""
    slots = np.arange(len(stream.pattern))
    levels = np.interp(stream.start + (slots + 0.65) * prbs.UI, time, source)
    expected = np.where(np.asarray(stream.pattern) == 1, 1.0, -1.0)
    amplitude = np.median(np.abs(levels))
    if amplitude <= 0 or np.any(np.abs(levels * expected - amplitude) > 0.01 * amplitude):
        raise FigureError(f"v(p1) does not carry the pattern {stream.name} of gielink.prbs "
                          "(include out of date, or the wrong source node)")


def analyse(time, output, source, stream=prbs.PRBS7_SETTLED):
    """Find the eye of ``output`` over the stream's window and return it as a gielink.eye.Eye."""
    time = np.asarray(time, dtype=float)
    if time[0] > stream.start or time[-1] < stream.stop * (1 - 1e-9):
        raise FigureError(f"record covers {time[0]:g} to {time[-1]:g} s, "
                          f"the pattern runs from {stream.start:g} to {stream.stop:g} s")
    check_source(time, source, stream)

    pattern = np.asarray(stream.pattern)
    slots = np.arange(stream.lead, len(pattern))
    window = time >= stream.window[0]
    largest_step = np.max(np.diff(time[max(np.argmax(window) - 1, 0):]))
    if largest_step > eye.LARGEST_STEP:
        raise FigureError(f"time step up to {largest_step * 1e12:.3g} ps in the window, "
                          f"at most {eye.LARGEST_STEP * 1e12:.3g} ps is needed")

    # one sample a bit slot at every phase
    phases = prbs.UI * np.arange(eye.PHASES) / eye.PHASES
    instants = stream.start + slots[None, :] * prbs.UI + phases[:, None]
    samples = np.interp(instants, time, output)

    # polarity, latency and phase search
    best = None
    for polarity in (1, -1):
        y = polarity * samples
        for latency in range(stream.lead):
            ones = pattern[slots - latency] == 1
            opening = np.min(y[:, ones], axis=1) - np.max(y[:, ~ones], axis=1)
            index = int(np.argmax(opening))
            if best is None or opening[index] > best[0]:
                best = (opening[index], polarity, latency, index)

    # settled step at the chosen sampling instant
    opening, polarity, latency, index = best
    y = polarity * samples[index]
    ones = pattern[slots - latency] == 1
    ends = settled_bits(pattern)[slots - latency]
    if not (np.any(ends & ones) and np.any(ends & ~ones)):
        raise FigureError("no settled ones or zeros in the record")
    step = np.mean(y[ends & ones]) - np.mean(y[ends & ~ones])
    if not step > 0:
        raise FigureError(f"settled output step is {step:g} V, so the eye has no scale")
    return eye.Eye(polarity=polarity, latency=latency, phase=float(phases[index]), opening=float(opening),
                   step=float(step))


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


def jitter(time, output, stream=prbs.PRBS7_SETTLED):
    """Deterministic jitter in UI and the number of crossings it is taken over."""
    crossings = zero_crossings(time, output, *stream.window)
    expected = transitions(stream)
    if not expected / 2 <= len(crossings) <= 2 * expected:
        raise FigureError(f"{len(crossings)} zero crossings of the output in the window, "
                          f"the pattern has {expected} transitions there (output does not follow it, or chatters)")
    return phase_spread((crossings - stream.start) % prbs.UI, prbs.UI) / prbs.UI, len(crossings)


def measure(argv=None):
    command = parser(__doc__.splitlines()[0])
    command.add_argument("--pattern", choices=sorted(RECORDS), default="prbs7_settled_20g",
                         help="pattern of gielink.prbs that the bench sends (default prbs7_settled_20g)")
    args = command.parse_args(argv)
    stream = prbs.STREAMS[args.pattern]
    time, output, source = eye.read(run_folder(args), RECORDS[args.pattern], VECTORS)
    found = analyse(time, output, source, stream)
    dj, crossings = jitter(time, output, stream)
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
