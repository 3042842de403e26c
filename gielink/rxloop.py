"""Netlist of the limiting stage with its offset loop opened, for the loop-gain run.

The offset loop gl_ocl senses outp and outn and corrects at the input pair's
bases, which are the third and fourth nodes of its instance (bp and bn, here
called X and Y).  gl_limiter_loop is gl_limiter with those two nodes of the
instance moved to ocp and ocn, and with this break added:

    lbreakp ocp X 1g          lbreakn ocn Y 1g
    cbreakp ocp retp 1        cbreakn ocn retn 1
    vretp retp vcc 0          vretn retn vcc 0
    iinjp vcc X dc 0 ac 0.5   iinjn vcc Y dc 0 ac -0.5

The inductors carry the loop's DC, so the operating point is the closed
loop's.  Over the sweep they are open and the capacitors are shorts, so the
current of the loop's output returns to vcc through vretp and vretn, and the
two current sources inject a differential test current

    i_inj = 0.5 A - (-0.5 A) = 1 A

at X and Y.  ngspice counts the branch current of a voltage source as the
current that enters the source at its positive node.  The loop's output
sinks from ocp the current that cbreakp carries from retp, -i(vretp).  Closed,
it would sink that current from X, so it returns i(vretp) into X and
i(vretn) into Y, a differential current

    i_ret = i(vretp) - i(vretn)

Negative feedback returns a current against the injected one, and the loop
gain, real and positive at low frequency as gielink.loopgain takes it, is

    T = -i_ret / i_inj = (i(vretn) - i(vretp)) / 1 A

For an instance xlim of gl_limiter_loop, ngspice names the sources
v.xlim.vretp and v.xlim.vretn.  Because the break holds the loop's outputs at
AC ground, their output resistance no longer loads X and Y, so T matches
the loop's gain only while that resistance is far above the impedance at X
and Y.

The generated file includes the files that the source includes, with each
path rewritten relative to the output's folder, so that the checkout can be
moved.

Command:

    python3 -m gielink.rxloop --limiter ip/gl_limiter.spice --out build/rx/gl_limiter_loop.spice
"""
import argparse
import os
import sys

from . import FigureError, command, named
from .rails import logical_lines, subckt_body

LIMITER = "gl_limiter"
LOOP = "gl_ocl"
OPENED = "gl_limiter_loop"
SUPPLY = "vcc"
BREAK_NODES = ("ocp", "ocn", "retp", "retn")


def positional(fields):
    """Fields before the first parameter."""
    count = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
    return fields[:count]


def includes(text, source, output_folder):
    """Paths of the source's .include lines, relative to the output's folder."""
    folder = os.path.dirname(os.path.abspath(source))
    paths = []
    for line in logical_lines(text):
        fields = line.split(None, 1)
        if not fields or fields[0].lower() not in (".include", ".inc"):
            continue
        if len(fields) < 2:
            raise FigureError(f"{source}: .include without a file")
        target = os.path.join(folder, fields[1].strip().strip("\"'"))
        paths.append(os.path.relpath(target, os.path.abspath(output_folder)))
    return paths


def break_lines(x, y, supply):
    return [
        "* offset loop opened for ac",
        "* The loop is opened at the offset loop's output for ac only. 1 GH keeps its dc path,",
        "* so the operating point is the closed loop's, and 1 F returns its ac current to",
        f"* {supply} through vretp and vretn. iinjp and iinjn inject a differential test current",
        f"* of 1 A at {x} and {y}, the nodes it drove, and the loop gain is",
        "* T = -(i(vretp) - i(vretn)) / 1 A = i(vretn) - i(vretp), real and positive at low",
        "* frequency for negative feedback.",
        f"lbreakp ocp {x} 1g",
        f"lbreakn ocn {y} 1g",
        "cbreakp ocp retp 1",
        "cbreakn ocn retn 1",
        f"vretp retp {supply} 0",
        f"vretn retn {supply} 0",
        f"iinjp {supply} {x} dc 0 ac 0.5",
        f"iinjn {supply} {y} dc 0 ac -0.5",
    ]


def netlist(text, source, output_folder):
    """Text of gl_limiter_loop from the text of the file ``source``."""
    header, body = named(source, subckt_body, text, LIMITER)
    ports = positional(header[2:])
    supply = next((port for port in ports if port.lower() == SUPPLY), None)
    if supply is None:
        raise FigureError(f"{source}: {LIMITER} has no port {SUPPLY} ({' '.join(ports)})")

    def loop_of(line):
        fields = positional(line.split())
        return bool(fields) and fields[0][0].lower() == "x" and fields[-1].lower() == LOOP

    loops = [k for k, line in enumerate(body) if loop_of(line)]
    if not loops:
        raise FigureError(f"{source}: {LIMITER} holds no {LOOP} instance")
    if len(loops) > 1:
        names = ", ".join(body[k].split()[0] for k in loops)
        raise FigureError(f"{source}: {LIMITER} holds {len(loops)} {LOOP} instances ({names}), "
                          "the loop can be opened at one only")
    fields = body[loops[0]].split()
    nodes = positional(fields)[1:-1]
    if len(nodes) < 4:
        raise FigureError(f"{source}: {fields[0]} has {len(nodes)} nodes, the offset loop's outputs "
                          "are its third and fourth")

    # a node of the break that the limiter already uses would be shorted to it
    used = {field.lower() for line in body if not line.lstrip().startswith("*") for field in line.split()}
    taken = [node for node in BREAK_NODES if node in used]
    if taken:
        raise FigureError(f"{source}: {LIMITER} already has the nodes {', '.join(taken)} of the break")

    x, y = nodes[2], nodes[3]
    opened = fields[:3] + ["ocp", "ocn"] + fields[5:]

    lines = [f"* generated by python3 -m gielink.rxloop from {source}; do not edit"]
    lines += [f".include {path}" for path in includes(text, source, output_folder)]
    lines += ["", f".subckt {OPENED} {' '.join(header[2:])}"]
    lines += body[:loops[0]] + [" ".join(opened)] + break_lines(x, y, supply) + body[loops[0] + 1:]
    lines.append(f".ends {OPENED}")
    return "\n".join(lines) + "\n"


def write(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--limiter", default="ip/gl_limiter.spice")
    arguments.add_argument("--out", required=True)
    args = arguments.parse_args(argv)
    with open(args.limiter, encoding="ascii") as stream:
        text = stream.read()
    folder = os.path.dirname(os.path.abspath(args.out))
    opened = netlist(text, args.limiter, folder)
    os.makedirs(folder, exist_ok=True)
    with open(args.out, "w", encoding="ascii") as stream:
        stream.write(opened)


def main(argv=None):
    return command("rxloop", write, argv)


if __name__ == "__main__":
    sys.exit(main())
