"""Netlist of the limiting stage with its offset loop opened, for the loop-gain run.

The offset loop gl_ocl senses outp and outn and corrects at the input pair's
reference base, which is the third node of its instance (bn, here called X).
gl_limiter_loop is gl_limiter with that node of the instance moved to oc, and
with this break added:

    lbreak oc X 1g
    cbreak oc ret 1
    vret ret vcc 0
    iinj vcc X dc 0 ac 1

The inductor carries the loop's DC, so the operating point is the closed
loop's.  Over the sweep it is open and the capacitor is a short, so the
current of the loop's output returns to vcc through vret, and the current
source injects a test current of 1 A into X.  ngspice counts the branch
current of a voltage source as the current that enters the source at its
positive node.  The loop's output sinks from oc the current that cbreak
carries from ret, -i(vret).  Closed, it would sink that current from X, so it
returns i(vret) into X.  Negative feedback returns a current against the
injected one, and the loop gain, real and positive at low frequency as
gielink.loopgain takes it, is

    T = -i(vret) / 1 A

For an instance xlim of gl_limiter_loop, ngspice names the source
v.xlim.vret.  Because the break holds the loop's output at AC ground, its
output resistance no longer loads X, so T matches the loop's gain only while
that resistance is far above the impedance at X.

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
BREAK_NODES = ("oc", "ret")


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


def break_lines(x, supply):
    return [
        "* offset loop opened for ac",
        "* The loop is opened at the offset loop's output for ac only. 1 GH keeps its dc path,",
        "* so the operating point is the closed loop's, and 1 F returns its ac current to",
        f"* {supply} through vret. iinj injects a test current of 1 A at {x}, the node it",
        "* drove, and the loop gain is T = -i(vret) / 1 A, real and positive at low",
        "* frequency for negative feedback.",
        f"lbreak oc {x} 1g",
        "cbreak oc ret 1",
        f"vret ret {supply} 0",
        f"iinj {supply} {x} dc 0 ac 1",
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
    if len(nodes) < 3:
        raise FigureError(f"{source}: {fields[0]} has {len(nodes)} nodes, the offset loop's output "
                          "is its third")

    # a node of the break that the limiter already uses would be shorted to it
    used = {field.lower() for line in body if not line.lstrip().startswith("*") for field in line.split()}
    taken = [node for node in BREAK_NODES if node in used]
    if taken:
        raise FigureError(f"{source}: {LIMITER} already has the nodes {', '.join(taken)} of the break")

    x = nodes[2]
    opened = fields[:3] + ["oc"] + fields[4:]

    lines = [f"* generated by python3 -m gielink.rxloop from {source}; do not edit"]
    lines += [f".include {path}" for path in includes(text, source, output_folder)]
    lines += ["", f".subckt {OPENED} {' '.join(header[2:])}"]
    lines += body[:loops[0]] + [" ".join(opened)] + break_lines(x, supply) + body[loops[0] + 1:]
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
