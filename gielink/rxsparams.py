"""Three-port S-parameters of the receive path gielink_rx from three AC runs.

Every port is fed from its own source node through 50 ohms:

    port  source  DUT node  returned to
    1     p1      in        the chip's vss
    2     p2      outp      the chip's vcc
    3     p3      outn      the chip's vcc

and every port voltage is taken against the rail that the port returns to.
Run k (rx_drive1.txt, rx_drive2.txt, rx_drive3.txt) drives port k with the
other sources at AC ground.  As in gielink.sparams, the port voltages and the
currents into the receive path, i_k = (v(pk) - v(port k)) / 50, of the three
runs form the columns of V and I, Z = V I^-1, and scikit-rf renormalises Z to
S at z0 = 50 ohms.

The gain curve is the differential output voltage over the incident input
voltage, and the differential output match is taken in mixed mode:

    gain  = 20 log10 |S21 - S31|
    Sdd22 = (S22 - S23 - S32 + S33) / 2

Rollett K is taken over each output with the other one terminated in 50 ohms,
which is the 2x2 submatrix [[S11, S1k], [Sk1, Skk]] of S for k = 2 (outp)
and k = 3 (outn).

Figures:

    gain_1g_db    gain at 1 GHz, interpolated in dB
    bw_3db_ghz    lowest frequency above 1 GHz where the gain has fallen 3 dB
                  below its 1 GHz value
    f_low_mhz     highest frequency below 1 GHz where the gain is 3 dB below its
                  1 GHz value (the low cut-off)
    s11_max_db    greatest |S11| in dB from 0.1 to 12 GHz
    sdd22_max_db  greatest |Sdd22| in dB from 0.1 to 12 GHz
    k_min         the lesser of k_min_outp and k_min_outn
    k_min_outp    least K of ports 1 and 2 from 0.1 to 60 GHz
    k_min_outn    least K of ports 1 and 3 from 0.1 to 60 GHz

A sweep that does not reach down to the low cut-off is an error.  With
--no-low it is accepted and f_low_mhz is left out.
"""
import sys

import numpy as np

from . import FigureError, command, named, parser, report, run_folder, sparams, worst

RUNS = ("rx_drive1.txt", "rx_drive2.txt", "rx_drive3.txt")
VECTORS = ("frequency", "v(p1,vss)", "v(in,vss)", "v(p2,vcc)", "v(outp,vcc)", "v(p3,vcc)", "v(outn,vcc)")

GAIN_FREQUENCY = sparams.GAIN_FREQUENCY
MATCH_BAND = sparams.MATCH_BAND
STABILITY_BAND = sparams.STABILITY_BAND
OUTPUTS = {"outp": 1, "outn": 2}


def network(folder):
    return sparams.network(folder, VECTORS, RUNS)


def decibels(name, s):
    magnitude = np.abs(s)
    if not np.all(np.isfinite(magnitude) & (magnitude > 0)):
        raise FigureError(f"{name} is zero or not finite")
    return 20 * np.log10(magnitude)


def low_corner(frequency, gain_db, level):
    """Highest frequency below GAIN_FREQUENCY where the gain is down to ``level``."""
    below = frequency < GAIN_FREQUENCY
    if not np.any(gain_db[below] <= level):
        raise FigureError(f"gain does not fall 3 dB below its 1 GHz value between {frequency[0]:g} Hz and 1 GHz "
                          "(extend the sweep downwards, or give --no-low)")
    # first_fall on the mirrored sweep walks down from 1 GHz
    return -worst.first_fall(-frequency[::-1], gain_db[::-1], level, -GAIN_FREQUENCY)


def figures(three_port, low=True):
    frequency = three_port.f
    s = three_port.s
    gain_db = decibels("S21 - S31", s[:, 1, 0] - s[:, 2, 0])
    s11_db = decibels("S11", s[:, 0, 0])
    sdd22_db = decibels("Sdd22", (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2)

    gain = named("gain_1g_db", worst.value_at, frequency, gain_db, GAIN_FREQUENCY)
    values = {
        "gain_1g_db": gain,
        "bw_3db_ghz": named("bw_3db_ghz", worst.first_fall, frequency, gain_db, gain - 3.0, GAIN_FREQUENCY) / 1e9,
    }
    if low:
        values["f_low_mhz"] = named("f_low_mhz", low_corner, frequency, gain_db, gain - 3.0) / 1e6
    values["s11_max_db"] = named("s11_max_db", worst.largest, frequency, s11_db, *MATCH_BAND)
    values["sdd22_max_db"] = named("sdd22_max_db", worst.largest, frequency, sdd22_db, *MATCH_BAND)

    # K of each output with the other one terminated
    stability = {}
    for output, port in OUTPUTS.items():
        pair = [0, port]
        factor = sparams.rollett_k(s[:, pair][:, :, pair])
        name = f"k_min_{output}"
        stability[name] = named(name, worst.least, frequency, factor, *STABILITY_BAND)
    values["k_min"] = min(stability.values())
    values.update(stability)
    return values


def measure(argv=None):
    arguments = parser(__doc__.splitlines()[0])
    arguments.add_argument("--touchstone", default="gielink_rx.s3p", help="Touchstone file written into the run folder")
    arguments.add_argument("--no-low", action="store_true",
                           help="accept a sweep that does not reach the low cut-off, and leave out f_low_mhz")
    args = arguments.parse_args(argv)
    folder = run_folder(args)
    three_port = network(folder)
    sparams.write_touchstone(three_port, folder, args.touchstone, RUNS)
    report(figures(three_port, low=not args.no_low))


def main(argv=None):
    return command("rxsparams", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
