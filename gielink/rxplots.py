"""Plots of the receive path at typical: gain, match and eyes.

    python3 -m gielink.rxplots --sparams HIGH.s3p LOW.s3p --eye NAME=rx_eye.txt ... --out build/rx

writes rx_gain.png (the differential gain |S21 - S31| of both ranges),
rx_match.png (|S11| and |Sdd22| of both ranges) and one eye diagram of
v(outp,outn) a --eye, named rx_eye_NAME.png.
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from . import FigureError, command, plots, prbs, rxeye  # noqa: E402


def read_network(path):
    if not os.path.isfile(path):
        raise FigureError(f"{path}: file not found")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise FigureError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 3:
        raise FigureError(f"{path}: {network.nports} ports, expected 3")
    return network


def sparameter_plots(paths, folder, labels=plots.LABELS):
    networks = [read_network(path) for path in paths]

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for network, label in zip(networks, labels):
        s = network.s
        axes.plot(network.f / 1e9, 20 * np.log10(np.abs(s[:, 1, 0] - s[:, 2, 0])), label=label)
    axes.set_xscale("log")
    written = [plots._save(figure, axes, folder, "rx_gain.png", "|S21 - S31| (dB)")]

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for network, label in zip(networks, labels):
        s = network.s
        sdd22 = (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2
        axes.plot(network.f / 1e9, 20 * np.log10(np.abs(s[:, 0, 0])), label=f"S11, {label}")
        axes.plot(network.f / 1e9, 20 * np.log10(np.abs(sdd22)), "--", label=f"Sdd22, {label}")
    axes.set_xscale("log")
    written.append(plots._save(figure, axes, folder, "rx_match.png", "magnitude (dB)"))
    return written


def measure(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--sparams", nargs="+", default=[], metavar="S3P", help="high range first, then low range")
    arguments.add_argument("--eye", action="append", default=[], metavar="NAME=FILE",
                           help="eye file written by benches/rx_eye.sp, with the name of its plot")
    arguments.add_argument("--out", required=True, help="folder for the PNG files")
    args = arguments.parse_args(argv)
    if not args.sparams and not args.eye:
        raise FigureError("nothing to plot: give --sparams and/or --eye")
    if len(args.sparams) > len(plots.LABELS):
        raise FigureError(f"at most {len(plots.LABELS)} Touchstone files, one a range")
    eyes = []
    for item in args.eye:
        name, separator, path = item.partition("=")
        if not separator or not name or not path:
            raise FigureError(f"--eye {item!r}: expected NAME=FILE")
        eyes.append((name, path))
    os.makedirs(args.out, exist_ok=True)

    written = []
    if args.sparams:
        written += sparameter_plots(args.sparams, args.out)
    for name, path in eyes:
        written.append(plots.eye_plot(path, args.out, name=f"rx_eye_{name}.png", vectors=rxeye.VECTORS,
                                      ylabel="v(outp,outn) less its mean (mV)", stream=prbs.PRBS7_SETTLED,
                                      analyse=lambda *record: rxeye.analyse(*record, prbs.PRBS7_SETTLED)))
    for path in written:
        print(f"wrote {path}")


def main(argv=None):
    return command("rxplots", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
