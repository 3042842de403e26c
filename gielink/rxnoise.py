"""Sensitivity estimate of the receive path gielink_rx from .noise.

rx_noise.txt holds frequency and onoise_spectrum, the noise density of
v(outp,outn) in V/sqrt(Hz).  rx_gain.txt holds frequency, v(outp,outn) and
v(in,vss) from an AC run with the input port driven from its 50-ohm source,
where v(in,vss) is the voltage at the input port.  The output noise is
integrated over the whole noise sweep, trapezoidally in linear frequency, and
referred to the input port by the gain at 1 GHz:

    out_rms = sqrt( integral onoise^2 df )
    G       = |v(outp,outn) / v(in,vss)| at 1 GHz
    in_rms  = out_rms / G
    S       = 2 Q in_rms,    Q = 7.03 for a bit error ratio of 1e-12

S is an estimate from .noise of the peak-to-peak input swing needed for a
bit error ratio of 1e-12, not a simulated error ratio.  Both sweeps must
cover 1 GHz.

Figures:

    out_rms_mv        out_rms in mV
    gain_port_db      20 log10 G, interpolated in dB
    in_rms_uv         in_rms in uV
    sensitivity_mvpp  S in mVpp
"""
import os
import sys

import numpy as np

from . import FigureError, command, named, parser, report, run_folder, spicedata, worst

NOISE_FILE = "rx_noise.txt"
NOISE_VECTORS = ("frequency", "onoise_spectrum")
GAIN_FILE = "rx_gain.txt"
GAIN_VECTORS = ("frequency", "v(outp,outn)", "v(in,vss)")
GAIN_FREQUENCY = 1e9

# twice the Q of 7.03 for a bit error ratio of 1e-12
PEAK_TO_PEAK_OVER_RMS = 14.1


def output_rms(frequency, density):
    """rms output noise in V from a density in V/sqrt(Hz)."""
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)):
        raise FigureError("noise density holds NaN or infinity")
    if np.any(density < 0):
        raise FigureError(f"noise density is negative near {frequency[np.argmin(density)]:g} Hz")
    if not frequency[0] <= GAIN_FREQUENCY <= frequency[-1]:
        raise FigureError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {GAIN_FREQUENCY:g} Hz")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def port_gain_db(frequency, output, port):
    ratio = np.abs(np.asarray(output) / np.asarray(port))
    if not np.all(np.isfinite(ratio) & (ratio > 0)):
        raise FigureError("gain from the input port is zero or not finite")
    return worst.value_at(frequency, 20 * np.log10(ratio), GAIN_FREQUENCY)


def figures(noise_frequency, density, gain_frequency, output, port):
    out_rms = named("out_rms_mv", output_rms, noise_frequency, density)
    gain_db = named("gain_port_db", port_gain_db, gain_frequency, output, port)
    in_rms = out_rms / 10 ** (gain_db / 20)
    return {
        "out_rms_mv": out_rms * 1e3,
        "gain_port_db": gain_db,
        "in_rms_uv": in_rms * 1e6,
        "sensitivity_mvpp": PEAK_TO_PEAK_OVER_RMS * in_rms * 1e3,
    }


def measure(argv=None):
    args = parser(__doc__.splitlines()[0]).parse_args(argv)
    folder = run_folder(args)
    noise_frequency, density = spicedata.read_vectors(os.path.join(folder, NOISE_FILE), NOISE_VECTORS)
    gain_frequency, output, port = spicedata.read_vectors(os.path.join(folder, GAIN_FILE), GAIN_VECTORS,
                                                          complex_values=True)
    report(figures(noise_frequency, density, gain_frequency.real, output, port))


def main(argv=None):
    return command("rxnoise", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
