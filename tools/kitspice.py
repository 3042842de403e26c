#!/usr/bin/env python3
"""Run a plain ngspice deck on the SG13G2 models outside of signoff.

The deck keeps its own title line and relative includes.  The kit's corner
libraries and the OSDI start-up file are put in front of it in a run folder.

Every bench of the amplifier runs through signoff sim.  This runner is kept
for the decks that signoff can't serve: the device and cell tables of make
tables, which run typical models at -20 C (a temperature that no corner of
the configuration pairs with typical models) and print columns that their own
scripts read rather than figures, and the poly resistor noise test, which
runs from pytest without a configuration.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("kitspice: PDK_ROOT is not set")
    kit = Path(root, "ihp-sg13g2")
    if not (kit / "libs.tech/ngspice/models/cornerHBT.lib").is_file():
        raise SystemExit(f"kitspice: no ihp-sg13g2 ngspice models under {root}")
    return kit


def header(process="tt", res="typ", cap="typ", hbt="typ", temp=27.0, mismatch=False):
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    for name, value in (("res", res), ("cap", cap), ("hbt", hbt)):
        if value not in SPREADS:
            raise ValueError(f"unknown {name} corner {value!r}")
    models = kit_root() / "libs.tech/ngspice/models"
    tail = "_mismatch" if mismatch else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {models}/cornerRES.lib res_{res}{tail}",
        f".lib {models}/cornerCAP.lib cap_{cap}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{tail}",
        f".lib {models}/cornerDIO.lib dio_{'tt' if process not in ('ss', 'ff') else process}",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n"


INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)\2(.*)$", re.I)


def absolute_includes(text, folder):
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(3)):
            line = f"{match.group(1)}{(folder / match.group(3)).resolve()}{match.group(4)}"
        out.append(line)
    return "\n".join(out) + "\n"


def override(body, params):
    """Put .param lines just before .end, since the last .param of a name wins."""
    if not params:
        return body
    lines = body.rstrip().splitlines()
    extra = [f".param {key}={value}" for key, value in params]
    if lines and lines[-1].strip().lower() == ".end":
        return "\n".join(lines[:-1] + extra + [".end"]) + "\n"
    return "\n".join(lines + extra) + "\n"


def prepare(deck, rundir, params=(), **corner):
    deck = Path(deck).resolve()
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    title, _, body = text.partition("\n")
    body = override(absolute_includes(body, deck.parent), params)
    (rundir / ".spiceinit").write_text(spiceinit())
    (rundir / "run.sp").write_text(title + "\n" + header(**corner) + body)
    return rundir / "run.sp"


def run(deck, rundir, timeout=1800, params=(), **corner):
    """Run the deck and return ngspice's log; a crash or an error line raises."""
    path = prepare(deck, rundir, params=params, **corner)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(rundir).resolve()))
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=rundir, env=env,
                          capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (Path(rundir) / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "Timestep too small" in line
           or "simulation(s) aborted" in line]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} in {rundir}: " + "; ".join(bad[:3] or [f"exit {proc.returncode}"]))
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--process", default="tt", choices=PROCESSES)
    parser.add_argument("--res", default="typ", choices=SPREADS)
    parser.add_argument("--cap", default="typ", choices=SPREADS)
    parser.add_argument("--hbt", default="typ", choices=SPREADS)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    params = [item.split("=", 1) for item in args.param]
    if any(len(pair) != 2 for pair in params):
        parser.error("--param takes NAME=VALUE")
    try:
        log = run(args.deck, args.dir, process=args.process, res=args.res, cap=args.cap,
                  hbt=args.hbt, temp=args.temp, params=params)
    except (RuntimeError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
