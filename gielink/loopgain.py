"""Phase margin of the offset loop of gielink_rx from an AC loop-gain run.

loop.txt holds the frequency and the complex loop gain tloop = T(f), signed
so that the negative-feedback loop has T real and positive at low frequency.
The phase of T is unwrapped from the lowest frequency of the sweep upwards.
The unity-gain frequency f_u is the first frequency where |T| falls through
1, interpolated linearly in log |T| against log f, and

    PM = 180 + arg T(f_u)    (degrees, arg T interpolated in log f)

The loop must have gain (|T| > 1) and a phase within 45 degrees of 0 at the
lowest frequency, and |T| must fall below 1 within the sweep.  A phase near
180 degrees at the lowest frequency means positive feedback or a wrong sign.

Figures:

    loop_dc    |T| at the lowest frequency of the sweep
    unity_mhz  f_u in MHz
    pm_deg     PM in degrees
"""
import os
import sys

import numpy as np

from . import FigureError, command, named, parser, report, run_folder, spicedata, worst

FILE = "loop.txt"
VECTORS = ("frequency", "tloop")
LARGEST_START_PHASE = 45.0


def margin(frequency, loop):
    """|T| at the lowest frequency, f_u and PM in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise FigureError("frequency or loop gain holds NaN or infinity")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise FigureError(f"loop gain is zero near {frequency[np.argmin(magnitude)]:g} Hz")
    phase = np.degrees(np.unwrap(np.angle(loop)))

    if not magnitude[0] > 1:
        raise FigureError(f"|T| is {magnitude[0]:.4g} at {frequency[0]:g} Hz, so the loop has no gain")
    if abs(phase[0]) > LARGEST_START_PHASE:
        raise FigureError(f"phase of T is {phase[0]:.1f} degrees at {frequency[0]:g} Hz, not near 0 "
                          "(positive feedback, or tloop taken with the wrong sign)")
    if np.all(magnitude > 1):
        raise FigureError(f"|T| stays above 1 up to {frequency[-1]:g} Hz, so the sweep has no unity-gain frequency")

    log_frequency = np.log10(frequency)
    unity = named("unity_mhz", worst.first_fall, log_frequency, np.log10(magnitude), 0.0, log_frequency[0])
    pm = 180.0 + named("pm_deg", worst.value_at, log_frequency, phase, unity)
    return float(magnitude[0]), float(10 ** unity), float(pm)


def measure(argv=None):
    args = parser(__doc__.splitlines()[0]).parse_args(argv)
    path = os.path.join(run_folder(args), FILE)
    frequency, loop = spicedata.read_vectors(path, VECTORS, complex_values=True)
    dc, unity, pm = margin(frequency.real, loop)
    report({"loop_dc": dc, "unity_mhz": unity / 1e6, "pm_deg": pm})


def main(argv=None):
    return command("loopgain", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
