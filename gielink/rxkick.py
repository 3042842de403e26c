"""Ringing of the receive path gielink_rx after a kick at its input.

The bench kicks the input port as the rail bench does, 30 ps wide at 1 ns
with 5 ps edges (the timing kept in gielink.rails), and writes rx_kick.txt
with the vectors time, v(outp,outn) and v(p1,vss).  The record must run from
0 to 6.1 ns in steps of at most 2 ps.  The kick is checked on v(p1,vss),
which must stay above half its peak across the flat top and below 1 % of it
outside 0.9 to 1.06 ns.

With v0 the mean of v(outp,outn) from 0.5 ns to the kick at t_k = 1 ns, and

    r(t) = |v(outp,outn)(t) - v0|

the peak and the ringing are

    peak    = max r(t)                                    over t >= t_k
    ringing = 100 * max r(t) / peak    over t_k + 3 ns <= t <= t_k + 5 ns

Figures:

    ringing_pct    ringing in percent of the peak
    kick_peak_mv   peak in mV
"""
import os
import sys

from . import command, parser, rails, report, run_folder, spicedata

FILE = "rx_kick.txt"
VECTORS = ("time", "v(outp,outn)", "v(p1,vss)")


def measure(argv=None):
    args = parser(__doc__.splitlines()[0]).parse_args(argv)
    path = os.path.join(run_folder(args), FILE)
    time, output, drive = spicedata.read_vectors(path, VECTORS, minimum_rows=round(rails.STOP / rails.LARGEST_STEP))
    ring, peak = rails.ringing(time, output, drive)
    report({"ringing_pct": ring, "kick_peak_mv": peak * 1e3})


def main(argv=None):
    return command("rxkick", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
