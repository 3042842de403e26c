"""Rail model of the drawn core, and the figures of benches/rails.sp.

Extraction gives capacitance only, so the inductance of the core's vss plane
and vcc bus is estimated here from their drawn geometry.  Each rail is cut
at the nodes where the cells, the decoupling units, the terminations and the
bias block join it, and each piece becomes a series inductor.

The estimate is the partial self-inductance of a straight rectangular bar of
length l, width w and thickness t carrying a uniform current (the definition
of partial inductance by Ruehli), for each piece and for each pair of pieces
in line, whose mutual inductance couples them:

    L(l, w, t) = mu0 / (4 pi w^2 t^2) * 4 * int_0^w int_0^t (w - u)(t - v) F(l, sqrt(u^2 + v^2)) dv du
    F(l, d)    = 2 (l asinh(l / d) - sqrt(l^2 + d^2) + d)

where F is the double line integral of 1/r along two parallel filaments a
distance d apart.  The rail's whole inductance, with every piece carrying the
same current, is the sum of the matrix.  The resistance of the rails and the
mutual inductance between the vss plane and the vcc bus, which would both
lower the loop's Q or its inductance, are left out.

Commands:

    python3 -m gielink.rails netlist --geometry G --core ip/gl_core.spice --top ip/gielink.spice --out F
        writes gl_core_rails and gielink_rails with the rail pieces added, and
        gl_core_pins and gielink_pins, in which every drawn supply pin joins the
        core's own vcc or vss port
    python3 -m gielink.rails [--return vccr|vcc]
        post script of the benches rails and rails_pins: prints the figures below,
        with the output port returned to vccr (default) or to vcc

Figures:

    s21_1g_db, bw_3db_ghz, s11_max_db, s22_max_db, k_min
                    as the S-parameter bench prints them, with the rail model
    ringing_pct     greatest |v(out) - v0| from RING_START to RING_STOP after
                    the kick, in percent of the greatest |v(out) - v0| after it,
                    where v0 is the output's mean before the kick
    kick_peak_mv    greatest |v(out) - v0| after the kick
"""
import argparse
import json
import math
import os
import re
import sys

import numpy as np
from scipy import integrate

from . import FigureError, command, parser, report, run_folder, spicedata
from .sparams import figures as sparams_figures
from .sparams import network

MU0 = 4e-7 * math.pi

# wiring of a base and a collector tap in fF, the extracted loaded capacitance less the
# schematic's at typical in the high range, from signoff sim signoff/gl_core.toml taps
# --corner core_typical, with and without --schematic (199.9 against 145.7 fF and 200.1
# against 156.2 fF)
WIRE_FF = {"b": 54.3, "c": 43.8}

# port 2 returns to the node given by --return: vccr, the vcc rail at the output end
# (benches/rails.sp), or vcc, the drawn pin beside the output (benches/rails_pins.sp)
RETURNS = ("vccr", "vcc")
KICK_FILE = "rails_kick.txt"


def port_vectors(node):
    return ("frequency", "v(p1,vss)", "v(in,vss)", f"v(p2,{node})", f"v(out,{node})")


def kick_vectors(node):
    return ("time", f"v(out,{node})", "v(p1,vss)")
# kick source of benches/rails.sp, which must repeat these
KICK_AT = 1e-9
KICK_WIDTH = 30e-12
KICK_EDGE = 5e-12
STOP = 6.1e-9
RING_START = 3e-9
RING_STOP = 5e-9
LARGEST_STEP = 2e-12


# inductance

def filament_integral(length, distance):
    """Double line integral of 1/r along two parallel filaments of one length."""
    return 2 * (length * math.asinh(length / distance) - math.hypot(length, distance) + distance)


def bar_inductance(length, width, thickness):
    """Partial self-inductance in henries of a bar with uniform current (all sizes in metres)."""
    if min(length, width, thickness) <= 0:
        raise FigureError(f"bar of {length:g} by {width:g} by {thickness:g} m has no volume")

    # on the unit square, in microns, since F scales with length
    l, w, t = length * 1e6, width * 1e6, thickness * 1e6

    def weight(b, a):
        return (1 - a) * (1 - b) * filament_integral(l, math.hypot(w * a, t * b) or 1e-12)

    # the integrand has a logarithmic corner at a = b = 0
    value, error = integrate.dblquad(weight, 0.0, 1.0, 0.0, 1.0, epsabs=0.0, epsrel=1e-6)
    if not abs(error) <= 1e-4 * abs(value):
        raise FigureError(f"inductance quadrature did not converge ({error:g} of {value:g})")
    return MU0 / (4 * math.pi) * 4 * value * 1e-6


def inductance_matrix(rail):
    """Partial inductance matrix of the pieces of one rail, in henries.

    The pieces lie in line and share the rail's cross-section.  The mutual
    inductance of two of them, from a1 to a2 and from b1 to b2 with a2 <= b1,
    follows from the self-inductance L(x) of a bar of length x as

        M = (L(b2 - a1) - L(b1 - a1) - L(b2 - a2) + L(b1 - a2)) / 2

    with L(0) = 0.
    """
    nodes = rail["nodes_um"]
    if len(nodes) < 2 or any(b <= a for a, b in zip(nodes, nodes[1:])):
        raise FigureError(f"rail {rail.get('name', '?')}: nodes must be at least two, in increasing x")
    width, thickness = rail["width_um"] * 1e-6, rail["thickness_um"] * 1e-6
    cache = {}

    def bar(span):
        key = round(span, 6)
        if key <= 0:
            return 0.0
        if key not in cache:
            cache[key] = bar_inductance(key * 1e-6, width, thickness)
        return cache[key]

    count = len(nodes) - 1
    matrix = np.zeros((count, count))
    for i in range(count):
        matrix[i, i] = bar(nodes[i + 1] - nodes[i])
        for j in range(i + 1, count):
            a1, a2, b1, b2 = nodes[i], nodes[i + 1], nodes[j], nodes[j + 1]
            mutual = (bar(b2 - a1) - bar(b1 - a1) - bar(b2 - a2) + bar(b1 - a2)) / 2
            matrix[i, j] = matrix[j, i] = mutual
    return matrix


# netlists

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(text, name):
    """Header fields and body lines of one subcircuit."""
    lines = logical_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt"
                  and line.split()[1].lower() == name), None)
    if start is None:
        raise FigureError(f"no subcircuit {name}")
    end = next((k for k in range(start + 1, len(lines))
                if lines[k].split() and lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise FigureError(f"subcircuit {name} has no .ends")
    return lines[start].split(), lines[start + 1:end]


def nearest(nodes, x):
    return min(range(len(nodes)), key=lambda k: abs(nodes[k] - x))


def node_names(rail, name, pins, output_um):
    """Rail node names: name_k, and name_pink at a pin, which joins the core's own port.

    Without pins, the node nearest feed_um (else the first) is the port and the one
    nearest the output is the port vccr or vssr.
    """
    nodes = rail["nodes_um"]
    names = [f"{name}_{k}" for k in range(len(nodes))]
    if pins:
        if not rail.get("pins_um"):
            raise FigureError(f"rail {name} has no pins_um")
        for x in rail["pins_um"]:
            names[nearest(nodes, x)] = f"{name}_pin{nearest(nodes, x)}"
        return names
    feed = nearest(nodes, rail["feed_um"]) if "feed_um" in rail else 0
    names[feed] = name
    output = nearest(nodes, output_um)
    if output == feed:
        raise FigureError(f"the output returns to the {name} pin's own node, so the rail model has no length")
    names[output] = f"{name}r"
    return names


def core_netlist(core_text, geometry, pins=False):
    """gl_core with each instance's vss and vcc moved to its nearest rail node.

    gl_core_rails takes the supply at the left-edge pins and has a port at the node
    nearest the output on each rail; gl_core_pins joins every drawn supply pin to the
    core's own port, as a supply grid that reaches each pin does.
    """
    header, body = subckt_body(core_text, "gl_core")
    ports = header[2:]
    for needed in ("vss", "vcc"):
        if needed not in ports:
            raise FigureError(f"gl_core has no port {needed}")
    places = {name.lower(): x for name, x in geometry["places_um"].items()}
    rails = {"vss": geometry["vss"], "vcc": geometry["vcc"]}
    names = {name: node_names(rail, name, pins, geometry["output_um"]) for name, rail in rails.items()}

    if pins:
        lines = [f".subckt gl_core_pins {' '.join(ports)} scale=1"]
    else:
        lines = [f".subckt gl_core_rails {' '.join(ports)} vccr vssr scale=1"]
    used = set()
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            lines.append(line)
            continue
        name = fields[0].lower()
        if name not in places:
            raise FigureError(f"gl_core instance {fields[0]} has no place in the rail geometry")
        used.add(name)
        moved = []
        for field in fields[1:]:
            if field in rails and "=" not in field:
                moved.append(names[field][nearest(rails[field]["nodes_um"], places[name])])
            else:
                moved.append(field)
        lines.append(" ".join([fields[0]] + moved))
    unused = sorted(set(places) - used)
    if unused:
        raise FigureError(f"the rail geometry places {', '.join(unused)}, which gl_core does not hold")

    # the drawn wiring of each tap, which the schematic lacks, onto the vss plane beside it
    lines.append("")
    lines.append("* estimated wire load of every line tap")
    taps = 0
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() in places and re.fullmatch(r"[bc]\d", fields[1]) \
                and "cap_cmim" in fields:
            load = WIRE_FF[fields[1][0]]
            node = names["vss"][nearest(rails["vss"]["nodes_um"], places[fields[0].lower()])]
            lines.append(f"cwire{fields[1]} {fields[1]} {node} {load:g}f")
            taps += 1
    if taps != 8:
        raise FigureError(f"gl_core has {taps} line capacitors on its taps, the wire loads need 8")

    lines.append("")
    lines.append("* rail pieces, each scaled by scale, and their coupling")
    for name, rail in rails.items():
        matrix = inductance_matrix(rail)
        count = len(matrix)
        for index in range(count):
            a, b = names[name][index], names[name][index + 1]
            lines.append(f"l{name}{index + 1} {a} {b} {{scale*{matrix[index, index]:.4e}}}")
        for i in range(count):
            for j in range(i + 1, count):
                coupling = matrix[i, j] / math.sqrt(matrix[i, i] * matrix[j, j])
                lines.append(f"k{name}{i + 1}_{j + 1} l{name}{i + 1} l{name}{j + 1} {coupling:.4f}")
    if pins:
        # the rail between two pins closes a loop of inductors through the grid outside,
        # so each pin joins the port through 1 mohm to keep the dc solution defined
        lines.append("")
        lines.append("* pins onto the core's own ports")
        for name in rails:
            for node in (n for n in names[name] if "_pin" in n):
                lines.append(f"r{node} {node} {name} 1m")
    lines.append(".ends gl_core_pins" if pins else ".ends gl_core_rails")
    return lines


def top_netlist(top_text, pins=False):
    """gielink_rails around gl_core_rails, or gielink_pins around gl_core_pins."""
    header, body = subckt_body(top_text, "gielink")
    name, extra = ("gielink_pins", []) if pins else ("gielink_rails", ["vccr", "vssr"])
    lines = [f".subckt {name} {' '.join(header[2:] + extra)} scale=1"]
    found = False
    for line in body:
        fields = line.split()
        if fields and fields[-1].lower() == "gl_core":
            core = "gl_core_pins" if pins else "gl_core_rails"
            lines.append(" ".join(fields[:-1] + extra + [core, "scale={scale}"]))
            found = True
        else:
            lines.append(line)
    if not found:
        raise FigureError("gielink holds no gl_core instance")
    lines.append(f".ends {name}")
    return lines


def netlist(core_text, top_text, geometry):
    lines = ["* gielink-ladder with the rail model of the drawn core",
             "* generated by python3 -m gielink.rails netlist from ip/gl_core.spice, ip/gielink.spice",
             "* and the rail geometry that layout/gl_core.py writes; do not edit",
             ""]
    for name in ("vss", "vcc"):
        rail = geometry[name]
        lines.append(f"* {name}: {rail['metal']} {rail['width_um']:g} um wide, {rail['thickness_um']:g} um thick, "
                     f"nodes at x = {', '.join(f'{x:g}' for x in rail['nodes_um'])} um")
        if rail.get("pins_um"):
            lines.append(f"* {name} pins at x = {', '.join(f'{x:g}' for x in rail['pins_um'])} um")
    lines.append(f"* gielink_rails returns the output port at x = {geometry['output_um']:g} um, the input port at the pins")
    lines.append("")
    lines += core_netlist(core_text, geometry) + [""] + top_netlist(top_text)
    if geometry["vss"].get("pins_um") and geometry["vcc"].get("pins_um"):
        lines += [""] + core_netlist(core_text, geometry, pins=True) + [""] + top_netlist(top_text, pins=True)
    return "\n".join(lines) + "\n"


def read_geometry(path):
    try:
        with open(path, encoding="ascii") as stream:
            geometry = json.load(stream)
    except FileNotFoundError:
        raise FigureError(f"{path}: rail geometry not found (make gds writes it)") from None
    except ValueError as error:
        raise FigureError(f"{path}: not a rail geometry ({error})") from None
    for name in ("vss", "vcc"):
        rail = geometry.get(name)
        if not isinstance(rail, dict) or not all(k in rail for k in ("metal", "width_um", "thickness_um", "nodes_um")):
            raise FigureError(f"{path}: rail {name} lacks metal, width_um, thickness_um or nodes_um")
    if not isinstance(geometry.get("places_um"), dict):
        raise FigureError(f"{path}: no places_um")
    if not isinstance(geometry.get("output_um"), (int, float)):
        raise FigureError(f"{path}: no output_um")
    return geometry


def write_netlist(argv):
    arguments = argparse.ArgumentParser(description="rail netlist of the drawn core")
    arguments.add_argument("--geometry", required=True)
    arguments.add_argument("--core", default="ip/gl_core.spice")
    arguments.add_argument("--top", default="ip/gielink.spice")
    arguments.add_argument("--out", required=True)
    args = arguments.parse_args(argv)
    geometry = read_geometry(args.geometry)
    with open(args.core, encoding="ascii") as stream:
        core_text = stream.read()
    with open(args.top, encoding="ascii") as stream:
        top_text = stream.read()
    text = netlist(core_text, top_text, geometry)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w", encoding="ascii") as stream:
        stream.write(text)
    for name in ("vss", "vcc"):
        matrix = inductance_matrix(geometry[name])
        print(f"{name}: self " + ", ".join(f"{value * 1e12:.2f}" for value in np.diag(matrix)) + " pH, "
              f"whole rail {np.sum(matrix) * 1e12:.2f} pH")


# figures

def ringing(time, output, drive):
    """Ringing after the kick in percent of its peak, and the peak in volts."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if time[0] > 0 or time[-1] < STOP * (1 - 1e-9):
        raise FigureError(f"record covers {time[0]:g} to {time[-1]:g} s, the bench runs from 0 to {STOP:g} s")
    largest = np.max(np.diff(time))
    if largest > LARGEST_STEP * (1 + 1e-6):
        raise FigureError(f"time step up to {largest * 1e12:.3g} ps, at most {LARGEST_STEP * 1e12:.3g} ps is needed")
    pulse = (time > KICK_AT + KICK_EDGE) & (time < KICK_AT + KICK_WIDTH - KICK_EDGE)
    quiet = (time < KICK_AT * 0.9) | (time > KICK_AT + 2 * KICK_WIDTH)
    top = np.max(np.abs(drive))
    if not top > 0 or np.min(np.abs(drive[pulse])) < 0.5 * top or np.max(np.abs(drive[quiet])) > 0.01 * top:
        raise FigureError(f"the input kick is not {KICK_WIDTH * 1e12:g} ps wide at {KICK_AT * 1e9:g} ns "
                          "(the bench's kick source and gielink.rails disagree)")
    before = (time > KICK_AT / 2) & (time < KICK_AT)
    rest = np.mean(output[before])
    response = np.abs(output - rest)
    after = time >= KICK_AT
    peak = np.max(response[after])
    if not peak > 0:
        raise FigureError("the output does not answer the kick")
    late = (time >= KICK_AT + RING_START) & (time <= KICK_AT + RING_STOP)
    return float(100 * np.max(response[late]) / peak), float(peak)


def measure(argv=None):
    command = parser(__doc__.splitlines()[0])
    command.add_argument("--return", dest="node", choices=RETURNS, default="vccr",
                         help="node that the output port returns to")
    args = command.parse_args(argv)
    folder = run_folder(args)
    figures = sparams_figures(network(folder, port_vectors(args.node)))
    time, output, drive = spicedata.read_vectors(os.path.join(folder, KICK_FILE), kick_vectors(args.node),
                                                 minimum_rows=round(STOP / LARGEST_STEP))
    ring, peak = ringing(time, output, drive)
    figures.update({"ringing_pct": ring, "kick_peak_mv": peak * 1e3})
    report(figures)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["netlist"]:
        try:
            write_netlist(argv[1:])
        except (FigureError, OSError) as error:
            print(f"gielink.rails: error: {error}", file=sys.stderr)
            return 1
        return 0
    return command("rails", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
