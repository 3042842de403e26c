"""Measurements of the gielink-ladder benches.

Each command module reads the files that its bench wrote into the run folder
and prints its figures as lines of the form ``name = number``.
"""
import argparse
import math
import os
import sys


class FigureError(Exception):
    """A figure that cannot be determined from the files given."""


def named(name, pick, *args):
    """Call a pick and put the figure's name in front of any error."""
    try:
        return pick(*args)
    except FigureError as error:
        raise FigureError(f"{name}: {error}") from None


def run_folder(args):
    """Folder from --dir, else from SIGNOFF_DIR."""
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FigureError("no run folder: give --dir or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise FigureError(f"run folder {folder} does not exist")
    return folder


def parser(description):
    command = argparse.ArgumentParser(description=description)
    command.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    return command


def report(figures, stream=None):
    """Print figures as ``name = number`` after checking that each is finite."""
    stream = stream or sys.stdout
    lines = []
    for name, value in figures.items():
        if isinstance(value, str):
            lines.append(f"{name} = {value}")
            continue
        if value is None or not math.isfinite(value):
            raise FigureError(f"{name} is not a finite number ({value})")
        lines.append(f"{name} = {value:.6g}")
    stream.write("\n".join(lines) + "\n")


def command(name, measure, argv=None):
    """Run a command module and turn any failure into a message and exit 1."""
    try:
        measure(argv)
    except (FigureError, OSError) as error:
        print(f"gielink.{name}: error: {error}", file=sys.stderr)
        return 1
    return 0
