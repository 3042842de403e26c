"""Test patterns of the eye benches and their ngspice PWL includes.

Every pattern runs at 20 Gb/s with levels of +amp and -amp.  The source sits
at 0 V until START, sends a square wave of +/-amp for the settling periods,
if the pattern has any, and then bit k occupies [T0 + k UI, T0 + (k + 1) UI),
where T0 is the pattern's start.  Every edge is a linear ramp from the start
of its bit over EDGE.  The first LEAD bits of a pattern are left for
settling and the eye is read over the rest.  The eye readers take their timing from this module, so the two
cannot disagree.

    prbs7_20g           three periods of PRBS7 (x^7 + x^6 + 1)
    prbs7_settled_20g   two periods of PRBS7 behind a settling square wave
    cid72_settled_20g   PRBS7, 72 ones, PRBS7, 72 zeros, PRBS7, the consecutive
                        identical digit (CID) pattern of SDH/SONET receiver
                        tests, behind a settling square wave

The square wave ahead of the settled patterns has the pattern's levels and a
duty of one half, so the amplifier's coupling, whose level follows the mean of
a clipped wave with a time constant near 46 ns at typical, reaches the level
that the pattern holds it at.  Its halves are long and its edges slow,
because the simulator's cost is in the edges, not in the flat tops.  Each
half tilts a coupled level by a ramp, so the wave ends in the middle of a
half, where the ramp crosses its mean: whole periods, low half first, then
a low half of half length.  The pattern's first period is left for the
rest of the path's memory to forget the wave.
"""
import argparse
import os
import sys
from dataclasses import dataclass, replace

START_PS = 2000
UI_PS = 50
EDGE_PS = 15
PERIODS = 3
LENGTH = 127
CID_RUN = 72

START = START_PS * 1e-12
UI = UI_PS * 1e-12
EDGE = EDGE_PS * 1e-12

HOLD_PS = 1000000
SETTLE_HALF_PS = 5000
SETTLE_PERIODS = 16
SETTLE_EDGE_PS = 200


def prbs7(length=LENGTH):
    """PRBS7 bits from the all-ones state: b[n] = b[n-6] xor b[n-7]."""
    state = 0x7F
    bits = []
    for _ in range(length):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


BITS = prbs7()
PATTERN = BITS * PERIODS
STOP = START + len(PATTERN) * UI


def rotated(bits, first, last):
    """The rotation of ``bits`` that begins with ``first`` and ends with ``last``, least shift first."""
    for shift in range(len(bits)):
        turn = bits[shift:] + bits[:shift]
        if turn[0] == first and turn[-1] == last:
            return turn
    raise ValueError(f"no rotation begins with {first} and ends with {last}")


def cid_pattern(bits=BITS, run=CID_RUN):
    """PRBS7, ``run`` ones, PRBS7, ``run`` zeros, PRBS7.

    Each PRBS7 block is one whole period, turned so that the bits on either
    side of a block of identical digits are its complement.  Every block of
    identical digits is then exactly ``run`` bits long.
    """
    outer = rotated(bits, 1, 0)
    inner = rotated(bits, 0, 1)
    return outer + [1] * run + inner + [0] * run + outer


@dataclass(frozen=True)
class Stream:
    name: str
    pattern: tuple
    lead: int
    about: str
    layout: str
    notes: tuple = ()
    settle_periods: int = 0
    settle_half_ps: int = SETTLE_HALF_PS
    settle_edge_ps: int = SETTLE_EDGE_PS

    @property
    def settle_ps(self):
        """Length of the settling square wave: whole periods and a last low half of half length."""
        if not self.settle_periods:
            return 0
        return 2 * self.settle_periods * self.settle_half_ps + self.settle_half_ps // 2

    @property
    def include(self):
        return os.path.join("benches", f"{self.name}.inc")

    @property
    def start_ps(self):
        return START_PS + self.settle_ps

    @property
    def stop_ps(self):
        return self.start_ps + len(self.pattern) * UI_PS

    @property
    def start(self):
        return self.start_ps * 1e-12

    @property
    def stop(self):
        return self.stop_ps * 1e-12

    @property
    def window(self):
        return (self.start + self.lead * UI, self.stop)

    def corners(self):
        """PWL corners of the settling square wave and the pattern."""
        points = [(0, 0)]
        level = 0
        halves = 2 * self.settle_periods + 1 if self.settle_periods else 0
        for half in range(halves):
            target = 1 if half % 2 else -1
            edge = START_PS + half * self.settle_half_ps
            points += [(edge, level), (edge + self.settle_edge_ps, target)]
            level = target
        return points + pattern_corners(self.pattern, self.start_ps, level)


PRBS7 = Stream(
    name="prbs7_20g",
    pattern=tuple(PATTERN),
    lead=LENGTH,
    about=f"prbs7 (x^7 + x^6 + 1) at 20 Gb/s, {EDGE_PS} ps linear edges, levels +/-amp set by .param amp",
    layout=f"{PERIODS} periods of {LENGTH} bits",
)

CID72 = Stream(
    name="cid72_20g",
    pattern=tuple(cid_pattern()),
    lead=LENGTH,
    about=(f"{CID_RUN}-bit consecutive identical digit pattern at 20 Gb/s, {EDGE_PS} ps linear edges, "
           "levels +/-amp set by .param amp"),
    layout=f"prbs7, {CID_RUN} ones, prbs7, {CID_RUN} zeros, prbs7 ({3 * LENGTH + 2 * CID_RUN} bits)",
    notes=(f"each prbs7 block is a whole period, turned so that every run of identical digits is exactly {CID_RUN} bits",),
)

# the receive path's eye benches send a square wave of +/-amp ahead of the
# pattern, so that its window sees the amplifier's coupling settled
SETTLE_ABOUT = (f"a square wave of +/-amp with {SETTLE_HALF_PS} ps halves and {SETTLE_EDGE_PS} ps edges, ending "
                "in a half of half length, settles the amplifier's coupling, whose level follows the mean "
                "of a clipped wave")

PRBS7_SETTLED = Stream(
    name="prbs7_settled_20g",
    pattern=tuple(BITS * 2),
    lead=LENGTH,
    about=PRBS7.about,
    layout=f"2 periods of {LENGTH} bits",
    notes=(SETTLE_ABOUT,),
    settle_periods=SETTLE_PERIODS,
)
CID72_SETTLED = replace(CID72, name="cid72_settled_20g", settle_periods=SETTLE_PERIODS,
                        notes=CID72.notes + (SETTLE_ABOUT,))

# the amplifier's own eye bench reads prbs7_20g from its operating point; the
# receive path's read the settled patterns
STREAMS = {stream.name: stream for stream in (PRBS7, PRBS7_SETTLED, CID72_SETTLED)}

INCLUDE = PRBS7.include
SUBCIRCUIT = PRBS7.name


def pattern_corners(pattern, start_ps=START_PS, level=0):
    """PWL corners of the edges of ``pattern`` from ``start_ps`` on, the source at ``level`` before."""
    points = []
    for index, bit in enumerate(pattern):
        target = 1 if bit else -1
        if target != level:
            edge = start_ps + index * UI_PS
            points += [(edge, level), (edge + EDGE_PS, target)]
            level = target
    return points


def corners(pattern=PATTERN):
    """PWL corners as (time in ps, level in units of amp)."""
    return [(0, 0)] + pattern_corners(pattern)


def settle_text(stream):
    if not stream.settle_periods:
        return ""
    return (f"{stream.settle_periods} periods of a square wave of {2 * stream.settle_half_ps} ps and a low half "
            f"of {stream.settle_half_ps // 2} ps, then from {stream.start_ps} ps ")


def include_text(stream=PRBS7):
    levels = {0: "0", 1: "{amp}", -1: "{-amp}"}
    points = stream.corners()
    points.append((HOLD_PS, points[-1][1]))
    lines = [
        "* generated by gielink/prbs.py, do not edit",
        "* regenerate from the project root with: python3 -m gielink.prbs",
        f"* {stream.about}",
        f"* 0 V until {START_PS} ps, then {settle_text(stream)}{stream.layout}, last bit ends at {stream.stop_ps} ps",
        *(f"* {note}" for note in stream.notes),
        "* a behavioural source, because the corners of a pwl voltage source are breakpoints, and a",
        "* time point that lands a femtosecond short of one forces a step that ngspice cannot solve",
        f"* (timestep too small). pwl() extrapolates its last segment, so the last level is held to {HOLD_PS} ps.",
        f".subckt {stream.name} p n",
        "bpattern p n v = pwl(time,",
    ]
    lines += [f"+ {time}p, {levels[level]}," for time, level in points]
    lines[-1] = lines[-1].rstrip(",")
    lines += ["+ )", f".ends {stream.name}", ""]
    return "\n".join(lines)


def main(argv=None):
    command = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    command.add_argument("--out", default="benches", help="folder for the includes (default benches)")
    args = command.parse_args(argv)
    for stream in STREAMS.values():
        path = os.path.join(args.out, f"{stream.name}.inc")
        with open(path, "w", encoding="ascii") as output:
            output.write(include_text(stream))
        print(f"wrote {path}")
        print(f"{stream.name}.stop_ps = {stream.stop_ps}")
        print(f"{stream.name}.window_ps = {round(stream.window[0] * 1e12)} {stream.stop_ps}")
    print(f"start_ps = {START_PS}")
    print(f"ui_ps = {UI_PS}")
    print(f"edge_ps = {EDGE_PS}")
    print("bits = " + "".join(str(bit) for bit in BITS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
