"""Noise figure from the .noise run of benches/noise.sp.

noise.txt holds frequency, inoise_spectrum and onoise_spectrum in V/sqrt(Hz).
inoise is referred to the EMF of the 50-ohm source, so it holds the source's
own noise at the simulation temperature T_sim as well as the amplifier's.
The noise factor against the standard source at T0 = 290 K is

    F = 1 + (inoise^2 - 4 k T_sim R_s) / (4 k T0 R_s),    R_s = 50 ohms

Figure:

    nf_5g_db   10 log10(F), interpolated in dB at 5 GHz

T_sim is read from SIGNOFF_TEMP in degrees Celsius, and --temp overrides it.
"""
import os
import sys

import numpy as np

from . import FigureError, command, named, parser, report, run_folder, spicedata, worst

BOLTZMANN = 1.380649e-23
T0 = 290.0
ZERO_CELSIUS = 273.15
SOURCE_RESISTANCE = 50.0
FREQUENCY = 5e9
FILE = "noise.txt"
VECTORS = ("frequency", "inoise_spectrum", "onoise_spectrum")


def noise_factor(inoise, temperature):
    """F from input-referred noise density in V/sqrt(Hz) at ``temperature`` in kelvin."""
    source = 4 * BOLTZMANN * temperature * SOURCE_RESISTANCE
    return 1 + (np.asarray(inoise) ** 2 - source) / (4 * BOLTZMANN * T0 * SOURCE_RESISTANCE)


def noise_figure_db(frequency, inoise, temperature):
    """NF in dB at FREQUENCY."""
    factor = noise_factor(inoise, temperature)
    # below the source's own noise the temperature or the source resistance is wrong
    if np.any(factor < 0.99):
        worst_at = frequency[np.argmin(factor)]
        raise FigureError(f"input noise is below the 50-ohm source's own noise near {worst_at:g} Hz "
                          f"(F = {np.min(factor):.4g}), check the temperature and the source")
    return named("nf_5g_db", worst.value_at, frequency, 10 * np.log10(factor), FREQUENCY)


def temperature(args):
    """Simulation temperature in kelvin."""
    text = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise FigureError("no simulation temperature: set SIGNOFF_TEMP or give --temp")
    try:
        celsius = float(text)
    except ValueError:
        raise FigureError(f"simulation temperature {text!r} is not a number") from None
    if not -273.15 < celsius < 1000:
        raise FigureError(f"simulation temperature {celsius:g} C is out of range")
    return celsius + ZERO_CELSIUS


def measure(argv=None):
    arguments = parser(__doc__.splitlines()[0])
    arguments.add_argument("--temp", help="simulation temperature in degrees C (default: $SIGNOFF_TEMP)")
    args = arguments.parse_args(argv)
    kelvin = temperature(args)
    frequency, inoise, _ = spicedata.read_vectors(os.path.join(run_folder(args), FILE), VECTORS)
    report({"nf_5g_db": noise_figure_db(frequency, inoise, kelvin)})


def main(argv=None):
    return command("noise", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
