"""Plots of the S-parameters of both ranges and of the eye.

    python3 -m gielink.plots --sparams HIGH.s2p LOW.s2p --eye eye.txt --out build/typ

writes s21.png, s11.png, s22.png and rollett_k.png from the Touchstone files
(the first is the high range) and eye.png from the eye file, folded at the
unit interval around the sampling instant that gielink.eye finds.
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from . import FigureError, command, eye, prbs, sparams, spicedata  # noqa: E402

LABELS = ("high range", "low range")


def _save(figure, axes, folder, name, ylabel):
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.4)
    axes.legend()
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=120, bbox_inches="tight")
    plt.close(figure)
    return path


def sparameter_plots(paths, folder, labels=LABELS):
    networks = []
    for path in paths:
        if not os.path.isfile(path):
            raise FigureError(f"{path}: file not found")
        try:
            networks.append(skrf.Network(path))
        except Exception as error:
            raise FigureError(f"{path}: not a readable Touchstone file ({error})") from None
        if networks[-1].nports != 2:
            raise FigureError(f"{path}: {networks[-1].nports} ports, expected 2")

    written = []
    for name, (row, column) in (("s21.png", (1, 0)), ("s11.png", (0, 0)), ("s22.png", (1, 1))):
        figure, axes = plt.subplots(figsize=(7, 4.5))
        for network, label in zip(networks, labels):
            axes.plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, row, column])), label=label)
        axes.set_xscale("log")
        written.append(_save(figure, axes, folder, name, f"|S{row + 1}{column + 1}| (dB)"))

    figure, axes = plt.subplots(figsize=(7, 4.5))
    factors = [sparams.rollett_k(network.s) for network in networks]
    for network, factor, label in zip(networks, factors, labels):
        axes.plot(network.f / 1e9, factor, label=label)
    axes.axhline(1.0, color="black", linewidth=0.8)
    axes.set_xscale("log")
    if all(np.all(factor > 0) for factor in factors):
        axes.set_yscale("log")
    else:
        axes.set_yscale("symlog", linthresh=1.0)
    written.append(_save(figure, axes, folder, "rollett_k.png", "Rollett K"))
    return written


def eye_plot(path, folder):
    time, output, source = spicedata.read_vectors(path, eye.VECTORS)
    found = eye.analyse(time, output, source)

    settled = time >= prbs.START + len(prbs.BITS) * prbs.UI
    centre = prbs.START + found.delay
    folded = np.mod(time[settled] - centre + prbs.UI, 2 * prbs.UI) - prbs.UI
    level = output[settled] - np.mean(output[settled])

    # break the trace where the fold wraps to avoid lines across the eye
    trace = np.where(np.diff(folded, prepend=folded[0]) < 0, np.nan, level)

    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.plot(folded * 1e12, trace * 1e3, linewidth=0.5, color="tab:blue")
    axes.axvline(0.0, color="black", linewidth=0.8)
    axes.set_xlim(-prbs.UI * 1e12, prbs.UI * 1e12)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("v(out) less its mean (mV)")
    axes.set_title(f"opening {found.opening_pct:.1f}% of {found.step * 1e3:.1f} mV, "
                   f"polarity {found.polarity:+d}, delay {found.delay * 1e12:.1f} ps")
    axes.grid(True, alpha=0.4)
    path = os.path.join(folder, "eye.png")
    figure.savefig(path, dpi=90, bbox_inches="tight")
    plt.close(figure)
    return path


def measure(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--sparams", nargs="+", default=[], metavar="S2P", help="high range first, then low range")
    arguments.add_argument("--eye", help="eye file written by benches/eye.sp")
    arguments.add_argument("--out", required=True, help="folder for the PNG files")
    args = arguments.parse_args(argv)
    if not args.sparams and not args.eye:
        raise FigureError("nothing to plot: give --sparams and/or --eye")
    if len(args.sparams) > len(LABELS):
        raise FigureError(f"at most {len(LABELS)} Touchstone files, one a range")
    os.makedirs(args.out, exist_ok=True)

    written = []
    if args.sparams:
        written += sparameter_plots(args.sparams, args.out)
    if args.eye:
        written.append(eye_plot(args.eye, args.out))
    for path in written:
        print(f"wrote {path}")


def main(argv=None):
    return command("plots", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
