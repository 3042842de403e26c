"""Plots of the S-parameters of both ranges and of the eye.

    python3 -m gielink.plots --sparams HIGH.s2p LOW.s2p --eye eye.txt --out build/typ

writes s21.png, s11.png, s22.png and rollett_k.png from the Touchstone files
(the first is the high range) and eye.png from the eye file, folded at the
unit interval around the sampling instant that gielink.eye finds.

The datasheet draws its plots with the functions below the command's own:
S-parameters and K of both ranges at every corner, the noise figure at every
corner and the eye, each into a small PNG. compression_plot draws the sweep of
one compression run folder; the datasheet leaves it out while the compression
testbench reads each level before it has settled.
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from . import FigureError, command, compression, eye, noise, prbs, sparams, spicedata  # noqa: E402

LABELS = ("high range", "low range")
RANGES = ("high", "low")
DATASHEET_DPI = 100


def _save(figure, axes, folder, name, ylabel):
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.4)
    axes.legend()
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=120, bbox_inches="tight")
    plt.close(figure)
    return path


def read_network(path):
    if not os.path.isfile(path):
        raise FigureError(f"{path}: file not found")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise FigureError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2:
        raise FigureError(f"{path}: {network.nports} ports, expected 2")
    return network


def sparameter_plots(paths, folder, labels=LABELS):
    networks = [read_network(path) for path in paths]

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


def eye_plot(path, folder, name="eye.png", dpi=90, size=(7, 4.5), vectors=eye.VECTORS, ylabel="v(out) less its mean (mV)",
             stream=prbs.PRBS7, analyse=eye.analyse):
    """Folded eye of a record of ``stream``, drawn over the stream's window; ``analyse`` finds its eye."""
    time, output, source = spicedata.read_vectors(path, vectors)
    found = analyse(time, output, source)

    settled = (time >= stream.window[0]) & (time <= stream.window[1])
    centre = stream.start + found.delay
    folded = np.mod(time[settled] - centre + prbs.UI, 2 * prbs.UI) - prbs.UI
    level = output[settled] - np.mean(output[settled])

    # break the trace where the fold wraps to avoid lines across the eye
    trace = np.where(np.diff(folded, prepend=folded[0]) < 0, np.nan, level)

    figure, axes = plt.subplots(figsize=size)
    axes.plot(folded * 1e12, trace * 1e3, linewidth=0.5, color="tab:blue")
    axes.axvline(0.0, color="black", linewidth=0.8)
    axes.set_xlim(-prbs.UI * 1e12, prbs.UI * 1e12)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel(ylabel)
    axes.set_title(f"opening {found.opening_pct:.1f}% of {found.step * 1e3:.1f} mV, "
                   f"polarity {found.polarity:+d}, delay {found.delay * 1e12:.1f} ps")
    axes.grid(True, alpha=0.4)
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=dpi, bbox_inches="tight")
    plt.close(figure)
    return path


def _write(figure, folder, name):
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DATASHEET_DPI, bbox_inches="tight")
    plt.close(figure)
    return path


def _corner_colours(corners):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corners)}


def corner_sparameter_plots(paths, corners, folder):
    """sparams_s21.png, sparams_s11.png, sparams_s22.png and sparams_k.png from {(corner, range): S2P}.

    Each has a panel for the high range and one for the low range, with a
    colour for each corner.
    """
    networks = {}
    for corner in corners:
        for label in RANGES:
            if (corner, label) not in paths:
                raise FigureError(f"no Touchstone file at corner {corner}, {label} range")
            networks[(corner, label)] = read_network(paths[(corner, label)])
    colours = _corner_colours(corners)

    quantities = (
        ("sparams_s21.png", "|S21| (dB)", lambda s: 20 * np.log10(np.abs(s[:, 1, 0]))),
        ("sparams_s11.png", "|S11| (dB)", lambda s: 20 * np.log10(np.abs(s[:, 0, 0]))),
        ("sparams_s22.png", "|S22| (dB)", lambda s: 20 * np.log10(np.abs(s[:, 1, 1]))),
        ("sparams_k.png", "Rollett K", sparams.rollett_k),
    )
    written = []
    for name, ylabel, quantity in quantities:
        figure, panels = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
        for axes, label in zip(panels, RANGES):
            for corner in corners:
                network = networks[(corner, label)]
                axes.plot(network.f / 1e9, quantity(network.s), color=colours[corner], linewidth=1.2,
                          label=corner)
            axes.set_xscale("log")
            axes.set_title(f"{label} range")
            axes.set_xlabel("frequency (GHz)")
            axes.grid(True, which="both", alpha=0.4)
        if name == "sparams_s21.png":
            panels[0].set_ylim(bottom=-20)
        if name == "sparams_k.png":
            panels[0].axhline(1.0, color="black", linewidth=0.8)
            panels[1].axhline(1.0, color="black", linewidth=0.8)
            panels[0].set_yscale("log")
        panels[0].set_ylabel(ylabel)
        panels[1].legend(fontsize="small")
        written.append(_write(figure, folder, name))
    return written


def noise_plot(runs, folder, name="noise_figure.png"):
    """Noise figure against frequency from [(corner, noise.txt, temperature in K)]."""
    colours = _corner_colours([corner for corner, _, _ in runs])
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, path, kelvin in runs:
        frequency, inoise, _ = spicedata.read_vectors(path, noise.VECTORS)
        factor = noise.noise_factor(inoise, kelvin)
        if np.any(factor < 0.99):
            raise FigureError(f"{path}: input noise is below the 50-ohm source's own noise at {kelvin:g} K")
        axes.plot(frequency / 1e9, 10 * np.log10(factor), color=colours[corner], marker=".", label=corner)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize="small")
    return _write(figure, folder, name)


def compression_plot(run, folder, name="compression.png"):
    """Output against input power of one compression run folder, with the 1 dB point marked."""
    pin, pout = compression.sweep(compression.level_files(run))
    found = compression.figures(pin, pout)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(pin, pout, marker="o", label="transistors")
    axes.plot(pin, pin + found["gain_small_db"], linestyle="--", color="gray", label="small-signal gain")
    axes.plot([found["ip1db_dbm"]], [found["op1db_dbm"]], marker="x", markersize=10, color="black",
              linestyle="none", label=f"1 dB point, {found['op1db_dbm']:.2f} dBm out")
    axes.set_xlabel("available input power at 2 GHz (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize="small")
    return _write(figure, folder, name)


def model_s21_plot(amplifiers, transistors, folder):
    """S21 of the model against the transistors' Touchstone networks, both ranges."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for (label, amplifier), colour in zip(amplifiers.items(), ("tab:blue", "tab:red")):
        network = transistors[label]
        axes.semilogx(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, 1, 0])), color=colour,
                      label=f"transistors, {label} range")
        axes.semilogx(network.f / 1e9, 20 * np.log10(np.abs(amplifier.s21(network.f))), "--", color="black",
                      linewidth=0.9, label=f"model, {label} range")
    axes.set_ylim(bottom=-10)
    return [_save(figure, axes, folder, "model_s21.png", "S21 (dB)")]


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
