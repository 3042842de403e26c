import hashlib
import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

from density import CUT_BELOW, cuts_ma, need_cuts, need_wire, wire_ma

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build/gds/devices"
OUTPUT = ROOT / "build/gds/gl_core.gds"
LEF = ROOT / "build/lef/gl_core.lef"
RAILS = ROOT / "build/gds/gl_core_rails.json"

# currents at hot in the high range (ff, 2.625 V, 85 C), mA, with a little margin over
# signoff sim signoff/gielink.toml supply --corner hot --at range_high=1 on the extracted
# core with its replica: 15.16 mA from the supply, 2.65 mA a cell and in the replica,
# 5.60 mA in the back termination (5.45 mA into the line, 0.16 mA on to vcas) and 1.93 mA
# into the bias block; the replica's and the back termination's currents from a copy of
# that run with zero-volt sources in series. vss also returns the 0.12 mA of IREF. Each
# supply pin is sized to carry its net's whole current alone.
SUPPLY_MA = {"vcc": 15.2, "vss": 15.3}
# control pins, which leave the bias block straight down to the core's lower edge
CONTROL = ("iref", "range", "pd")
# a cell's current, the replica's too
CELL_MA = 2.7
TERMINATION_MA = 5.7
BIAS_MA = 2.0
VSS_TRUNK_MA = 0.8
# topmetal2 space beside a line wider than 5 um over a parallel run of more than 50 um (TM2.bR)
STRIP_SPACE = 5.0

# metal stack, lowest first
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
LAYER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}
# via below each metal: layer, size, space, enclosure below, enclosure above
VIA = {
    "m2": (19, 0.19, 0.29, 0.05, 0.05),
    "m3": (29, 0.19, 0.29, 0.05, 0.05),
    "m4": (49, 0.19, 0.29, 0.05, 0.05),
    "m5": (66, 0.19, 0.29, 0.05, 0.05),
    "tm1": (125, 0.42, 0.54, 0.1, 0.42),
    "tm2": (133, 0.9, 1.1, 0.5, 0.5),
}


# netlists

def value(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return eval(text[1:-1], {}, dict(scope))
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckts(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": words[2:], "scope": {}, "devices": {}}
            subckts[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif keyword == ".param":
            for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                current["scope"][name] = value(text, current["scope"])
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            params = {name.lower(): value(text, current["scope"])
                      for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line)}
            current["devices"][words[0].lower()] = {
                "nodes": nodes[:-1], "model": nodes[-1], "params": params}
    return subckts


def netlist():
    subckts = {}
    for name in ["gl_cascode", "gl_bias", "gl_core"]:
        subckts.update(read_subckts(ROOT / "ip" / f"{name}.spice"))
    return subckts


# kit devices

def microns(number):
    return f"{round(number * 1e6, 3):g}u"


def pcell_request(device, **override):
    model, params = device["model"], device["params"]
    if model == "npn13G2":
        request = ("npn13G2", {"Nx": int(params.get("nx", 1))})
    elif model in ("rppd", "rsil"):
        request = (model, {"w": microns(params["w"]), "l": microns(params["l"]), "b": 0})
    elif model == "cap_cmim":
        request = ("cmim", {"w": microns(params["w"]), "l": microns(params["l"])})
    elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        request = ({"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model],
                   {"w": microns(params["w"]), "l": microns(params["l"]),
                    "ng": str(int(params.get("ng", 1)))})
    else:
        raise ValueError(f"no pcell for {model}")
    request[1].update(override)
    return request


class Library:
    """Kit PCells, each generated once into its own GDS and read back with gdstk."""

    def __init__(self):
        self.cells = {}

    def cell(self, pcell, params):
        text = pcell + json.dumps(params, sort_keys=True)
        key = f"{pcell}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"
        if key not in self.cells:
            path = DEVICES / f"{key}.gds"
            if not path.exists():
                DEVICES.mkdir(parents=True, exist_ok=True)
                request = DEVICES / f"{key}.json"
                request.write_text(json.dumps([{"name": key, "pcell": pcell, "params": params,
                                                "path": str(path)}]))
                python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
                subprocess.run([python, str(ROOT / "layout/pcells.py"), str(request)], check=True)
            # the pcell's texts stay in, since the kit's deck recognises npn13G2 by them
            cell = gdstk.read_gds(str(path)).top_level()[0]
            cell.name = key
            self.cells[key] = Device(cell, pcell)
        return self.cells[key]


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


class Device:
    def __init__(self, cell, pcell):
        self.cell = cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bbox = (x0, y0, x1, y1)
        shapes = {}
        for polygon in cell.polygons:
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(box_of(polygon))
        self.pins = {}
        if pcell == "npn13G2":
            base, collector = sorted(shapes[(8, 2)], key=lambda b: b[1])
            self.pins = {"c": [("m1", collector)], "b": [("m1", base)],
                         "e": [("m2", shapes[(10, 0)][0])]}
        elif pcell in ("rppd", "rsil"):
            low, high = sorted(shapes[(8, 2)], key=lambda b: b[1])
            self.pins = {"a": [("m1", low)], "b": [("m1", high)]}
        elif pcell == "cmim":
            self.pins = {"top": [("tm1", shapes[(126, 0)][0])],
                         "bottom": [("m5", shapes[(67, 0)][0])],
                         "mim": [("mim", shapes[(36, 0)][0])]}
        elif pcell in ("nmosHV", "pmosHV"):
            strips = sorted(shapes[(8, 0)], key=lambda b: b[0])
            gates = sorted(shapes[(5, 0)], key=lambda b: b[0])
            self.pins = {f"sd{i}": [("m1", b)] for i, b in enumerate(strips)}
            self.pins.update({f"g{i}": [("poly", b)] for i, b in enumerate(gates)})
        elif pcell in ("ptap1", "ntap1"):
            self.pins = {"m1": [("m1", max(shapes[(8, 0)], key=lambda b: b[2] - b[0]))]}


def transform(point, rotation, mirror, origin):
    x, y = point
    if mirror:
        y = -y
    for _ in range(rotation // 90 % 4):
        x, y = -y, x
    return x + origin[0], y + origin[1]


def transform_box(box, rotation, mirror, origin):
    (ax, ay) = transform(box[:2], rotation, mirror, origin)
    (bx, by) = transform(box[2:], rotation, mirror, origin)
    return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))


class Placed:
    def __init__(self, device, parent, x, y, rotation=0, mirror=False):
        raw = transform_box(device.bbox, rotation, mirror, (0, 0))
        origin = (x - raw[0], y - raw[1])
        parent.add(gdstk.Reference(device.cell, origin, rotation=rotation * 3.141592653589793 / 180,
                                   x_reflection=mirror))
        self.bbox = transform_box(device.bbox, rotation, mirror, origin)
        self.pins = {name: [(level, transform_box(b, rotation, mirror, origin)) for level, b in shapes]
                     for name, shapes in device.pins.items()}

    def pin(self, name):
        return self.pins[name][0][1]


# drawing

def snap(number):
    return round(round(number / 0.005) * 0.005, 3)


def rect(cell, level, box):
    x0, y0, x1, y1 = (snap(v) for v in box)
    layer = LAYER.get(level, level) if isinstance(level, str) else level
    datatype = 0
    if isinstance(layer, tuple):
        layer, datatype = layer
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def vias(cell, box, upper):
    layer, size, space, below, above = VIA[upper]
    margin = max(below, above)
    x0, y0, x1, y1 = box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin
    columns = int((x1 - x0 - size + 1e-6) // (size + space)) + 1
    rows = int((y1 - y0 - size + 1e-6) // (size + space)) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a via below {upper} in {box}")
    pitch = size + space
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer))
    return columns * rows


def stack(cell, box, lower, upper):
    """Pads on every metal from lower to upper over box, joined by via arrays.

    Returns the via count of each level, keyed by the metal above it.
    """
    first, last = METALS.index(lower), METALS.index(upper)
    for level in METALS[first:last + 1]:
        rect(cell, level, box)
    return {level: vias(cell, box, level) for level in METALS[first + 1:last + 1]}


# supply paths, sized by the maximum current densities of the SG13G2 process specification
# (section Process control parameters), which the module density holds

# every check made while drawing: (what, largest current, current at hot), in mA
CHECKED = []


def carries(what, level, width, current):
    """A wire of this width on level must carry current (mA) at hot."""
    need_wire(what, LEF_LAYER[level], width, current)
    CHECKED.append((f"{what}, {LEF_LAYER[level]} {width:.3g} um", wire_ma(LEF_LAYER[level], width), current))


def feeds(what, counts, current):
    """Every via level of a stack or array must carry current (mA) at hot."""
    if isinstance(counts, int):
        raise TypeError("feeds takes the counts of stack() or {metal: count}")
    for level, count in counts.items():
        cut = CUT_BELOW[LEF_LAYER[level]]
        need_cuts(what, cut, count, current)
        CHECKED.append((f"{what}, {count} {cut}", cuts_ma(cut, count), current))


def hull(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def ends(placed, axis=1):
    """The two contacts of a placed resistor, lower (or left, axis 0) first."""
    return sorted([placed.pin("a"), placed.pin("b")], key=lambda b: b[axis])


def series_bars(cell, devices, x, pitch, y):
    """Resistor bars standing side by side in series, joined on metal1 alternately at the
    top and the bottom. Returns the bars, the lower contact of the first bar and the free
    contact of the last."""
    bars = [Placed(device, cell, x + k * pitch, y) for k, device in enumerate(devices)]
    for k, (one, other) in enumerate(zip(bars, bars[1:])):
        side = 1 - k % 2
        rect(cell, "m1", hull(ends(one)[side], ends(other)[side]))
    return bars, ends(bars[0])[0], ends(bars[-1])[len(bars) % 2]


def resistor_chain(spec, start, stop):
    """Names of the resistors of spec in series from net start to net stop, in order."""
    chain, net = [], start
    while net != stop:
        name = next((r for r, d in spec.items() if d["model"] in ("rppd", "rsil")
                     and net in d["nodes"][:2] and r not in chain), None)
        if name is None:
            raise ValueError(f"no resistor chain from {start} to {stop}")
        chain.append(name)
        a, b = spec[name]["nodes"][:2]
        net = b if a == net else a
    return chain


def label(cell, level, box, text):
    x, y = center(box)
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[level], texttype=25))


class Block:
    def __init__(self, cell, ports, seeds=None):
        self.cell = cell
        self.ports = ports
        # boxes known to be vss, by metal, which the plane may merge with
        self.seeds = seeds or {}
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bbox = (x0, y0, x1, y1)

    def placed_seeds(self, x, y):
        return {level: [(b[0] + x, b[1] + y, b[2] + x, b[3] + y) for b in boxes]
                for level, boxes in self.seeds.items()}


# gain cell

def draw_cascode(library, subckts):
    spec = subckts["gl_cascode"]["devices"]
    cell = gdstk.Cell("gl_cascode")
    ports = {}
    seeds = {"m4": [], "m5": []}

    def device(name, **override):
        return library.cell(*pcell_request(spec[name], **override))

    quad = [name for name, d in spec.items() if d["model"] == "npn13G2" and d["nodes"][0] == "m"]
    cascode = next(name for name, d in spec.items() if d["model"] == "npn13G2" and d["nodes"][0] == "c")
    degeneration = {name: next(r for r, d in spec.items() if d["model"] == "rppd"
                               and spec[name]["nodes"][2] in d["nodes"][:2] and "vss" in d["nodes"][:2])
                    for name in quad}
    ptap = library.cell("ptap1", {"w": "1u", "l": "3u"})

    # quad row, base strips down, collectors up
    npn = device(quad[0])
    pitch = npn.bbox[2] - npn.bbox[0]
    resistor = device(degeneration[quad[0]])
    standing = resistor.bbox[2] - resistor.bbox[0]
    # base feed: its bars side by side at the left, bodies 0.3 um apart, so that their
    # implant and salicide-block layers overlap into one
    base_feed = resistor_chain(spec, "vb", "bi")
    bar = device(base_feed[0])
    bar_pitch = bar.bbox[2] - bar.bbox[0] - 0.1
    left = 0.4 + bar_pitch * (len(base_feed) - 1) + (bar.bbox[2] - bar.bbox[0]) + 0.5
    width = left + pitch * len(quad) + 0.6

    coupling = device("xcouple")
    cap_width = coupling.bbox[2] - coupling.bbox[0]
    cap_x = left + (pitch * len(quad) - cap_width) / 2
    placed_cap = Placed(coupling, cell, cap_x, 3.4)
    mim = placed_cap.pin("mim")
    plate = placed_cap.pin("bottom")

    # base tap: bottom plate carried down to a topmetal1 tab on the cell edge
    tab = (center(mim)[0] - 7, 0.0, center(mim)[0] + 7, 2.3)
    rect(cell, "m5", (tab[0], 0.4, tab[2], plate[1] + 0.1))
    rect(cell, "tm1", tab)
    vias(cell, (tab[0], 0.4, tab[2], 2.3), "tm1")
    ports["b"] = ("tm1", tab)

    # top plate out through a topvia1 pad above the capacitor, riser clear of the resistors
    top = placed_cap.pin("top")
    riser_x = left + 8.5
    pad = (riser_x - 1.5, plate[3] + 0.9, riser_x + 6.5, plate[3] + 3.9)
    rect(cell, "tm1", (pad[0], top[3] - 1.0, pad[2], pad[3]))
    rect(cell, "m5", pad)
    vias(cell, pad, "tm1")
    stack(cell, (pad[0], pad[1], pad[0] + 2.0, pad[3]), "m4", "m5")

    # vss rail under the resistors, tied to the substrate
    rail = (0.0, pad[3] + 0.8, width, pad[3] + 3.0)
    for level in ("m1", "m2", "m3"):
        rect(cell, level, rail)
    for level in ("m2", "m3"):
        vias(cell, rail, level)
    for i in range(int(width // 8)):
        Placed(ptap, cell, 2.0 + 8 * i, rail[1] + 0.4, rotation=90)
    ports["vss"] = ("m3", rail)

    # degeneration resistors standing under their devices
    resistor_y = rail[3] + 0.8
    npn_y = resistor_y + standing + 3.0
    bi_bus = (left - 0.6, npn_y - 2.1, width - 0.3, npn_y - 1.1)
    rect(cell, "m3", bi_bus)
    rect(cell, "m4", (pad[0], pad[1], pad[0] + 2.0, bi_bus[3]))
    stack(cell, (pad[0], bi_bus[1], pad[0] + 2.0, bi_bus[3]), "m3", "m4")
    collectors = []
    for i, name in enumerate(quad):
        x = left + i * pitch
        q = Placed(device(name), cell, x, npn_y)
        r = Placed(device(degeneration[name]), cell, x + 1.0, resistor_y, rotation=90)
        low, high = sorted([r.pin("a"), r.pin("b")], key=lambda b: b[0])
        emitter = q.pin("e")
        e_x = center(emitter)[0]
        # emitter down to the left contact of its resistor
        # metal2 along the whole contact, since its own metal1 strip is too narrow for the current
        share = CELL_MA / len(quad)
        rect(cell, "m2", (e_x - 0.5, low[3] - 1.2, e_x + 0.5, emitter[1] + 0.2))
        rect(cell, "m2", (low[0], low[3] - 1.2, e_x + 0.5, low[3] - 0.2))
        feed = (low[0] - 0.3, low[1], low[2], low[3] - 0.2)
        rect(cell, "m2", feed)
        carries("emitter feed", "m2", feed[2] - feed[0], share)
        feeds("emitter feed", {"m2": vias(cell, (low[0], low[1], low[2], feed[3]), "m2")}, share)
        # far contact down to the rail, and up to the plane below the emitter run
        rect(cell, "m1", (high[0], rail[3] - 0.1, high[2], high[1] + 0.5))
        stitch = (high[0], high[1] + 0.5, high[0] + 0.62, low[3] - 1.6)
        rect(cell, "m1", stitch)
        feeds("degeneration to the plane", stack(cell, stitch, "m1", "m5"), share)
        seeds["m4"].append(stitch)
        seeds["m5"].append(stitch)
        # base strip out to the left, up to the bi bus
        base = q.pin("b")
        rect(cell, "m1", (base[0] - 1.4, base[1] - 0.08, base[0] + 0.1, base[3]))
        via_box = (base[0] - 1.4, base[1] - 0.08, base[0] - 0.6, base[3] + 0.16)
        stack(cell, via_box, "m1", "m3")
        rect(cell, "m3", (via_box[0], bi_bus[1], via_box[2], via_box[3]))
        collector = q.pin("c")
        collectors.append(collector)
        rect(cell, "m2", collector)
        vias(cell, (collector[0] + 0.3, collector[1], collector[2] - 0.3, collector[3]), "m2")
        vias(cell, (collector[0] + 0.3, collector[1], collector[2] - 0.3, collector[3]), "m3")
    m_bus = hull(*collectors)
    m_bus = (m_bus[0], m_bus[1], m_bus[2], m_bus[3] + 1.0)
    rect(cell, "m3", m_bus)

    # base feed up the left side, bi at the bottom of the last bar beside the bi bus, and vb
    # at the bottom of the first, carried on metal3 up over its own bar to the top, where
    # the core's vb bus meets it. So the cell input keeps the short join of a single bar,
    # and the riser loads vb, which is decoupled.
    bars, vb_end, low = series_bars(cell, [device(name) for name in base_feed], 0.4, bar_pitch, bi_bus[1] - 0.2)
    stack(cell, (low[0], low[1] - 0.1, low[2], low[3] + 0.1), "m1", "m3")
    rect(cell, "m3", (low[0], bi_bus[1], bi_bus[0] + 1.0, bi_bus[3]))
    rect(cell, "m3", (low[0], low[1] - 0.1, low[2], bi_bus[3]))
    stack(cell, (vb_end[0], vb_end[1] - 0.1, vb_end[2], vb_end[3] + 0.1), "m1", "m3")
    top_contact = ends(bars[0])[1]
    high = (vb_end[0], top_contact[1], vb_end[2], top_contact[3])
    rect(cell, "m3", (vb_end[0], vb_end[1] - 0.1, vb_end[2], high[3] + 0.05))

    # common-base device above the quad
    cb_device = device(cascode)
    cb_width = cb_device.bbox[2] - cb_device.bbox[0]
    cb_x = left + pitch - cb_width / 2
    cb_y = m_bus[3] + 3.2
    qc = Placed(cb_device, cell, cb_x, cb_y)
    # the whole cell current passes from the common-base emitter down to the quad
    emitter = qc.pin("e")
    e_x = center(emitter)[0]
    drop = (e_x - 1.0, m_bus[1], e_x + 1.0, emitter[3])
    rect(cell, "m3", drop)
    carries("cell emitter drop", "m3", drop[2] - drop[0], CELL_MA)
    feeds("cell emitter drop", {"m3": vias(cell, (drop[0], emitter[1], drop[2], emitter[3]), "m3")}, CELL_MA)
    # the common-base device sits over the first gap, so three quarters pass one way
    carries("cell collector bus", "m3", m_bus[3] - m_bus[1], CELL_MA * 3 / 4)
    collector = qc.pin("c")
    base = qc.pin("b")

    # cascode base: isolation resistor from vcas and the decoupling capacitor
    isolate = Placed(device("xisolate"), cell, base[2] + 3.0, base[1] - 0.6, rotation=90)
    near, far = sorted([isolate.pin("a"), isolate.pin("b")], key=lambda b: b[0])
    rect(cell, "m1", (base[0], base[1] - 0.1, near[2], base[3]))
    cb_pad = (base[2] + 0.6, base[3] - 1.9, base[2] + 2.4, base[3] - 0.1)
    stack(cell, (cb_pad[0], base[1] - 0.1, cb_pad[2], base[3]), "m1", "m2")
    stack(cell, cb_pad, "m2", "tm1")
    decoupling = device("xdecouple")
    decouple = Placed(decoupling, cell, width - (decoupling.bbox[2] - decoupling.bbox[0]) - 0.4,
                      base[3] - 2.0 - 0.6 - 1.5)
    d_top = decouple.pin("top")
    d_plate = decouple.pin("bottom")
    rect(cell, "tm1", (cb_pad[0], cb_pad[1], d_top[0] + 1.0, cb_pad[3]))
    vcas_pad = far
    stack(cell, vcas_pad, "m1", "m4")

    # decoupling plate down the right edge to the rail
    strap = (width - 2.4, rail[1], width, d_plate[1] + 1.0)
    rect(cell, "m5", strap)
    stack(cell, (strap[0], rail[1], strap[2], rail[3]), "m3", "m5")
    seeds["m5"] += [strap, d_plate]

    # rail stitched up to the plane, clear of the bi riser on metal4
    riser = (pad[0] - 0.6, pad[0] + 2.6)
    up = {}
    for low_x, high_x in ((rail[0] + 0.3, riser[0]), (riser[1], strap[0] - 0.4)):
        box = (low_x, rail[1], high_x, rail[3])
        for level, count in stack(cell, box, "m3", "m5").items():
            up[level] = up.get(level, 0) + count
        seeds["m4"].append(box)
        seeds["m5"].append(box)
    feeds("cell rail to the plane", up, CELL_MA)
    for level in ("m1", "m2", "m3"):
        carries("cell rail", level, rail[3] - rail[1], CELL_MA / 3)

    # collector up to the topmetal1 tap, with four topvia1 for the cell current
    c_x = center(collector)[0]
    rect(cell, "m2", collector)
    feeds("cell collector", {"m2": vias(cell, collector, "m2")}, CELL_MA)
    riser = (c_x - 1.2, collector[1], c_x + 1.2, collector[3] + 4.0)
    rect(cell, "m2", riser)
    carries("cell collector riser", "m2", riser[2] - riser[0], CELL_MA)
    c_pad = (riser[0], riser[3] - 2.4, riser[2], riser[3])
    feeds("cell collector pad", stack(cell, c_pad, "m2", "tm1"), CELL_MA)

    ports["vcas"] = ("m4", vcas_pad)
    ports["vb"] = ("m3", high)
    ports["c"] = ("tm1", c_pad)
    return Block(cell, ports, seeds)


# bias block

class Trunks:
    """Vertical metal3 trunks at the left of the bias block, one a net."""

    def __init__(self, cell, nets, x0=0.2, space=0.7, width=0.8, wide=None):
        self.cell = cell
        self.widths = {net: (wide or {}).get(net, width) for net in nets}
        self.x = {}
        left = x0
        for net in nets:
            self.x[net] = left + self.widths[net] / 2
            left += self.widths[net] + space
        self.span = {}
        self.right = left - space + 1.1

    def join(self, net, y, x_to, level="m2", height=0.6):
        """A horizontal run from the trunk of net to x_to at height y."""
        x, half = self.x[net], self.widths[net] / 2
        run = (min(x - half, x_to), y - height / 2, max(x + half, x_to), y + height / 2)
        rect(self.cell, level, run)
        tap = (x - half, y - height / 2, x + half, y + height / 2)
        vias(self.cell, tap, "m3" if level == "m2" else "m4")
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y - height / 2), max(high, y + height / 2))
        return run

    def box(self, net):
        low, high = self.span[net]
        return (self.x[net] - self.widths[net] / 2, low, self.x[net] + self.widths[net] / 2, high)

    def draw(self):
        for net in self.span:
            rect(self.cell, "m3", self.box(net))


def gate_contacts(cell, placed):
    """Poly bar, contacts and metal1 bar over the gate ends above the active."""
    gates = [placed.pin(f"g{i}") for i in range(len([k for k in placed.pins if k.startswith("g")]))]
    strips = [placed.pin(k) for k in sorted((k for k in placed.pins if k.startswith("sd")),
                                             key=lambda k: int(k[2:]))]
    top = strips[0][3]
    rect(cell, (5, 0), (gates[0][0], gates[0][3] - 0.1, gates[-1][2], top + 0.5))
    contacts = []
    for gate in gates:
        count = max(1, int((gate[2] - gate[0] - 0.14 - 0.16) // 0.34) + 1)
        span = (count - 1) * 0.34 + 0.16
        start = (gate[0] + gate[2] - span) / 2
        for i in range(count):
            x = snap(start + i * 0.34)
            contacts.append(x)
            rect(cell, (6, 0), (x, top + 0.26, x + 0.16, top + 0.42))
    bar = (contacts[0] - 0.05, top + 0.21, contacts[-1] + 0.21, top + 0.47)
    rect(cell, "m1", bar)
    return bar, strips


BUS = 1.0


def mos_row(cell, units, x, y, below, above, tap=None, gap=0.6, well=False, tap_every=5):
    """Transistors in a row, bottoms aligned at y.

    units: (device, strip nets, gate net). Every strip drops in metal1 to its own
    metal2 bus under the row, every gate rises to its own metal2 bus above it.
    A tie every few units keeps each active within 20 um of one (LU.a, LU.b).
    """
    placed = []
    taps = []
    start = x
    for index, (device, nets, gate) in enumerate(units):
        if tap is not None and index % tap_every == 0:
            taps.append(x + (0.6 if well else 0.2))
            x += 2.4 if well else 1.6
        unit = Placed(device, cell, x, y)
        placed.append((unit, nets, gate))
        x = unit.bbox[2] + gap
    if tap is not None:
        taps.append(x + (0.6 if well else 0.2) - gap)
        x += (2.4 if well else 1.6) - gap
    right = x - gap + 0.6
    left = start
    active_bottom = min(u.pin("sd0")[1] for u, _, _ in placed)
    lower = {net: (left, active_bottom - 1.75 - i * BUS, right, active_bottom - 1.15 - i * BUS)
             for i, net in enumerate(below)}
    bars = []
    for unit, nets, gate in placed:
        bar, strips = gate_contacts(cell, unit)
        bars.append((unit, bar, gate))
        for strip, net in zip(strips, nets):
            x_mid = (strip[0] + strip[2]) / 2
            bus = lower[net]
            rect(cell, "m1", (x_mid - 0.145, bus[1], x_mid + 0.145, strip[1] + 0.2))
            vias(cell, (x_mid - 0.145, bus[1], x_mid + 0.145, bus[3]), "m2")
    top = max(bar[3] for _, bar, _ in bars)
    upper = {net: (left, top + 0.65 + i * BUS, right, top + 1.25 + i * BUS)
             for i, net in enumerate(above)}
    for unit, bar, gate in bars:
        bus = upper[gate]
        x_mid = (bar[0] + bar[2]) / 2
        rect(cell, "m1", (x_mid - 0.15, bar[1], x_mid + 0.15, bus[3]))
        vias(cell, (x_mid - 0.15, bus[1], x_mid + 0.15, bus[3]), "m2")
    units_box = hull(*(u.bbox for u, _, _ in placed))
    for tap_x in taps:
        net, device = tap
        t = Placed(device, cell, tap_x, active_bottom + 0.5)
        metal = t.pin("m1")
        bus = lower[net]
        rect(cell, "m1", (metal[0], bus[1], metal[2], metal[3]))
        vias(cell, (metal[0], bus[1], metal[2], bus[3]), "m2")
        units_box = hull(units_box, t.bbox)
    if well:
        rect(cell, (31, 0), (units_box[0] - 0.5, units_box[1], units_box[2] + 0.5, top + 0.4))
    rect(cell, (44, 0), (units_box[0] - 0.5, units_box[1], units_box[2] + 0.5, max(units_box[3], top + 0.4)))
    buses = []
    for net, bus in list(lower.items()) + list(upper.items()):
        rect(cell, "m2", bus)
        buses.append((net, bus))
    box = hull(units_box, *(b for _, b in buses))
    return buses, box


def interleave(counts):
    """Units of several devices spread evenly along one sequence."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for step in range(total):
        name = max(counts, key=lambda n: (counts[n] * (step + 1) / total - placed[n], counts[n]))
        placed[name] += 1
        order.append(name)
    return order


def draw_bias(library, subckts):
    spec = subckts["gl_bias"]["devices"]
    cell = gdstk.Cell("gl_bias")
    seeds = {"m4": [], "m5": []}
    nets = ["vb", "vcas", "vcc", "vss"]
    for d in spec.values():
        if d["model"] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            nets += [net for net in d["nodes"][:3] if net not in nets]
    # the vcc trunk feeds every pmos leg of the block
    trunks = Trunks(cell, nets, wide={"vcc": 1.2})
    carries("bias vcc trunk", "m3", trunks.widths["vcc"], BIAS_MA)
    x0 = trunks.right + 1.5

    def device(name, **override):
        return library.cell(*pcell_request(spec[name], **override))

    # two-finger units, which LVS merges back into the schematic's device
    def units_of(name):
        d = spec[name]
        fingers = int(d["params"].get("ng", 1))
        per_unit = 2 if fingers % 2 == 0 else 1
        width = round(d["params"]["w"] / fingers * 1e6, 2) * 1e-6 * per_unit
        dev = library.cell(*pcell_request(d, w=microns(width), ng=str(per_unit)))
        drain, gate, source = d["nodes"][:3]
        strips = [source, drain, source] if per_unit == 2 else [drain, source]
        return [(dev, strips, gate)] * (fingers // per_unit)

    def pad_on(contact, lower, upper, grow=0.0):
        box = (contact[0], contact[1] - grow, contact[2], contact[3] + grow)
        stack(cell, box, lower, upper)
        return box

    ptap = library.cell("ptap1", {"w": "1u", "l": "1u"})
    ntap = library.cell("ntap1", {"w": "1u", "l": "1u"})

    # replica: npn row between two rows of degeneration chains
    replica = [n for n, d in spec.items() if d["model"] == "npn13G2" and d["nodes"][0] == "vb"]
    chains = {name: resistor_chain(spec, spec[name]["nodes"][2], "vss") for name in replica}
    link = device(chains[replica[0]][0])
    link_w = link.bbox[2] - link.bbox[0]
    link_h = link.bbox[3] - link.bbox[1]
    column = link_w + 0.6
    columns = (len(replica) + 1) // 2
    replica_right = x0 + columns * column
    rail_low = (x0, -1.6, replica_right, 1.2)
    for level in ("m1", "m2"):
        rect(cell, level, rail_low)
    vias(cell, rail_low, "m2")
    for i in range(int((replica_right - x0) // 10)):
        Placed(ptap, cell, x0 + 1 + 10 * i, -1.45)
    trunks.join("vss", -0.2, x0 + 1.0, height=2.4)
    depth = len(chains[replica[0]]) * (link_h + 0.4) - 0.4
    npn = device(replica[0])
    npn_h = npn.bbox[3] - npn.bbox[1]
    npn_y = 0.9 + depth + 2.6
    upper_y = npn_y + npn_h + 2.6
    rail_high = (x0, upper_y + depth - 0.3, replica_right, upper_y + depth + 1.8)
    for level in ("m1", "m2"):
        rect(cell, level, rail_high)
    vias(cell, rail_high, "m2")
    trunks.join("vss", (rail_high[1] + rail_high[3]) / 2, x0 + 1.0, height=2.1)
    pitch = column / 2
    npn_w = npn.bbox[2] - npn.bbox[0]
    rb_level = vb_level = None
    for index, name in enumerate(replica):
        k = index // 2
        q = Placed(device(name), cell, x0 + k * column + (index % 2) * pitch + (pitch - npn_w) / 2, npn_y)
        emitter, base, collector = q.pin("e"), q.pin("b"), q.pin("c")
        e_x = center(emitter)[0]
        rect(cell, "m1", (base[0] - 1.6, base[1], base[0] + 0.1, base[3]))
        b_pad = pad_on((base[0] - 1.6, base[1] - 0.05, base[0] - 0.8, base[3] + 0.05), "m1", "m3")
        rect(cell, "m1", (collector[2] - 0.1, collector[1], collector[2] + 1.6, collector[3]))
        c_pad = pad_on((collector[2] + 0.8, collector[1] - 0.05, collector[2] + 1.6, collector[3] + 0.05), "m1", "m3")
        rb_level, vb_level = b_pad, c_pad
        links = []
        for j, resistor in enumerate(chains[name]):
            if index % 2 == 0:
                y = 0.9 + depth - (j + 1) * link_h - j * 0.4
            else:
                y = upper_y + j * (link_h + 0.4)
            links.append(Placed(device(resistor), cell, x0 + k * column + 0.3, y))
        for first, second in zip(links, links[1:]):
            a = max([first.pin("a"), first.pin("b")], key=lambda b: b[1]) if index % 2 else \
                min([first.pin("a"), first.pin("b")], key=lambda b: b[1])
            b = min([second.pin("a"), second.pin("b")], key=lambda b: b[1]) if index % 2 else \
                max([second.pin("a"), second.pin("b")], key=lambda b: b[1])
            rect(cell, "m1", hull(a, b))
        near = ends(links[0])[0] if index % 2 else ends(links[0])[1]
        if index % 2:
            rect(cell, "m2", (e_x - 0.6, emitter[1], e_x + 0.6, near[3]))
        else:
            rect(cell, "m2", (e_x - 0.6, near[1], e_x + 0.6, emitter[3]))
        vias(cell, (e_x - 0.6, near[1], e_x + 0.6, near[3]), "m2")
        last = sorted([links[-1].pin("a"), links[-1].pin("b")], key=lambda b: b[1])
        far = last[1] if index % 2 else last[0]
        rail = rail_high if index % 2 else rail_low
        rect(cell, "m1", hull(far, (far[0], rail[1] + 0.1, far[2], rail[3] - 0.1)))
    rb_bus = (x0, rb_level[1], replica_right + 1.0, rb_level[3])
    rect(cell, "m3", rb_bus)
    vb_bus = (x0 + 0.5, vb_level[1], replica_right - 0.5, vb_level[3])
    rect(cell, "m3", vb_bus)
    vias(cell, (x0 + 0.5, vb_bus[1], x0 + 1.5, vb_bus[3]), "m3")
    trunks.join("vb", center(vb_bus)[1], x0 + 1.5)

    # base feed and vcas stack beside the replica
    # the feed's bars stand side by side from rb to vb, joined alternately at the top and
    # the bottom, 1.0 um apart so that each keeps its own salicide block
    group = replica_right + 2.0
    feed = resistor_chain(spec, "rb", "vb")
    lift = [n for n, d in spec.items() if d["model"] == "rppd" and "vcas" in d["nodes"][:2]
            and "vcc" not in d["nodes"][:2]][0]
    bar = device(feed[0])
    bars, rb_end, vb_end = series_bars(cell, [device(name) for name in feed], group,
                                       bar.bbox[2] - bar.bbox[0] + 1.0, 1.5)
    r_lift = Placed(device(lift), cell, max(group + 12.0, bars[-1].bbox[2] + 3.0), 1.5)

    pad = pad_on(rb_end, "m1", "m3", 0.05)
    rect(cell, "m3", (pad[0] - 0.0, pad[1], pad[2], rb_bus[3]))
    rect(cell, "m3", (rb_bus[0], rb_bus[1], pad[2], rb_bus[3]))
    pad = pad_on(vb_end, "m1", "m4", 0.05)
    trunks.join("vb", center(pad)[1], pad[2], level="m4")
    l_low, l_high = ends(r_lift)
    pad = pad_on(l_high, "m1", "m4", 0.05)
    trunks.join("vcas", center(pad)[1], pad[2], level="m4")

    # diode pair
    diodes = [n for n, d in spec.items() if d["model"] == "npn13G2" and d["nodes"][0] == d["nodes"][1]]
    upper_diode = next(n for n in diodes if spec[n]["nodes"][0] in spec[lift]["nodes"][:2])
    lower_diode = next(n for n in diodes if n != upper_diode)
    d_x = group + 17.5
    q1 = Placed(device(upper_diode), cell, d_x, 1.8)
    q2 = Placed(device(lower_diode), cell, d_x, q1.bbox[3] + 1.0)

    def diode_loop(q):
        base, collector = q.pin("b"), q.pin("c")
        x = base[0] - 1.8
        rect(cell, "m1", (x, base[1], base[0] + 0.1, base[3]))
        rect(cell, "m1", (x, collector[1], collector[0] + 0.1, collector[3]))
        loop = (x, base[1], x + 0.6, collector[3])
        rect(cell, "m1", loop)
        return loop

    loop1 = diode_loop(q1)
    rect(cell, "m1", (l_low[0], l_low[1], loop1[2], l_low[3]))
    rect(cell, "m1", (loop1[0], l_low[1], loop1[2], loop1[3]))
    loop2 = diode_loop(q2)
    e1 = q1.pin("e")
    rect(cell, "m2", (loop2[0], e1[1], e1[0] + 0.4, e1[3]))
    rect(cell, "m2", (loop2[0], e1[1], loop2[2], loop2[3]))
    vias(cell, (loop2[0], loop2[3] - 1.2, loop2[2], loop2[3]), "m2")
    # lower emitter to its power-down break on a trunk of its own
    e2 = q2.pin("e")
    tail = spec[lower_diode]["nodes"][2]
    down = (e2[2] - 0.4, e2[1], e2[2] + 0.8, e2[3])
    rect(cell, "m2", down)
    stack(cell, down, "m2", "m4")
    trunks.join(tail, center(down)[1], down[2], level="m4")
    rect(cell, "m1", (rail_low[0], rail_low[1], down[2], -0.3))
    for i in range(3):
        Placed(ptap, cell, replica_right + 2 + 6 * i, -1.45)
    region_top = max(rail_high[3], bars[0].bbox[3], q2.bbox[3]) + 1.0

    # mirror reference, switches, mirror legs
    nmos = [n for n, d in spec.items() if d["model"] == "sg13_hv_nmos"]
    pmos = [n for n, d in spec.items() if d["model"] == "sg13_hv_pmos"]
    reference = [n for n in nmos if spec[n]["nodes"][1] == "iref"]
    switches_n = [n for n in nmos if n not in reference]
    legs = [n for n in pmos if int(spec[n]["params"].get("ng", 1)) > 1]
    switches_p = [n for n in pmos if n not in legs]

    def nets_of(names, side):
        seen = []
        for name in names:
            drain, gate, source = spec[name]["nodes"][:3]
            for net in ((drain, source) if side == "below" else (gate,)):
                if net not in seen:
                    seen.append(net)
        return seen

    pairs = [units_of(n) for n in reference]
    centroid = []
    for i in range(len(pairs[0])):
        ordered = [p[i] for p in pairs]
        centroid += ordered if i % 2 == 0 else ordered[::-1]
    row_units = centroid + [u for n in switches_n for u in units_of(n)]
    below = nets_of(reference + switches_n, "below")
    above = nets_of(reference + switches_n, "above")
    row_y = region_top + 1.2 + len(below) * BUS
    buses, box = mos_row(cell, row_units, x0, row_y, below, above, tap=("vss", ptap), gap=0.0)
    rows = [(buses, "m2")]

    # switch pmos beside the reference, joined to the trunks on metal4
    # pmos units share one well and sit 0.68 um apart, which keeps their pSD clear (pSD.b)
    below = nets_of(switches_p, "below")
    above = nets_of(switches_p, "above")
    buses, side = mos_row(cell, [u for n in switches_p for u in units_of(n)], box[2] + 3.0,
                          row_y, below, above, tap=("vcc", ntap), well=True, gap=-0.56)
    rows.append((buses, "m4"))
    box = hull(box, side)

    counts = {n: len(units_of(n)) for n in legs}
    sequence = interleave(counts)
    per_row = -(-len(sequence) // 3)
    below = nets_of(legs, "below")
    if "vcc" in below:
        below = ["vcc"] + [n for n in below if n != "vcc"]
    above = nets_of(legs, "above")
    for r in range(3):
        names = sequence[r * per_row:(r + 1) * per_row]
        if r % 2:
            names = names[::-1]
        units = [units_of(n)[0] for n in names]
        row_y = box[3] + 0.8 + len(below) * BUS
        buses, box = mos_row(cell, units, x0, row_y, below, above, tap=("vcc", ntap), well=True,
                             gap=-0.56, tap_every=6)
        rows.append((buses, "m2"))
    for buses, level in rows:
        for net, bus in buses:
            if level == "m4":
                stack(cell, (bus[0], bus[1], bus[0] + 1.0, bus[3]), "m2", "m4")
            trunks.join(net, center(bus)[1], bus[0] + 0.6, height=bus[3] - bus[1], level=level)
    block_right = max(box[2], d_x + 10)

    # decoupling capacitors in a row above the transistors, bottom plates on vss
    caps = [n for n, d in spec.items() if d["model"] == "cap_cmim"]
    cap_x = x0 + 5.4
    cap_y = box[3] + 2.0
    ports = {}
    for index, name in enumerate(caps):
        net = spec[name]["nodes"][0]
        placed = Placed(device(name), cell, cap_x, cap_y)
        plate, top = placed.pin("bottom"), placed.pin("top")
        seeds["m5"].append(plate)
        tab_y = plate[1] + 10.0 + 4.0 * index
        pad = (plate[0] - 5.0, tab_y - 1.2, plate[0] - 2.6, tab_y + 1.2)
        rect(cell, "tm1", (pad[0], pad[1], top[0] + 1.0, pad[3]))
        rect(cell, "m5", pad)
        vias(cell, pad, "tm1")
        stack(cell, pad, "m4", "m5")
        trunks.join(net, tab_y, pad[2], level="m4")
        cap_x = placed.bbox[2] + 6.5
    # vss trunk onto the plane, stopping short of the control pins' exits below the trunks
    exit_x = min(trunks.box(net)[0] for net in CONTROL)
    rail = (trunks.box("vss")[0], -1.6, exit_x - 2.0, 0.4)
    rect(cell, "m5", rail)
    down = stack(cell, (rail[0], rail[1], rail[0] + trunks.widths["vss"], rail[3]), "m3", "m5")
    seeds["m5"].append(rail)

    # the vss trunk returns the three reference sinks (3 x 0.12 mA at hot) and the vcas stack
    # (about 0.35 mA), taken as 0.8 mA, because the replica returns through its own stitched rails
    carries("bias vss trunk", "m3", trunks.widths["vss"], VSS_TRUNK_MA)
    feeds("bias vss trunk to the plane", down, VSS_TRUNK_MA)

    # replica rails stitched up to the plane
    for band in (rail_low, rail_high):
        box = (band[0] + 0.6, band[1] + 0.2, band[2] - 0.6, band[3] - 0.2)
        feeds("replica rail to the plane", stack(cell, box, "m2", "m5"), BIAS_MA)
        seeds["m4"].append(box)
        seeds["m5"].append(box)

    # pins on the trunks
    trunks.draw()
    for net in nets:
        ports[net] = ("m3", trunks.box(net))
    return Block(cell, ports, seeds)


# vss plane

# depth of every edge pin
EDGE = 2.0
PLANE_SPACE = 1.0
HOLE = 3.0
HOLE_PITCH = 11.0
# vias that a hole in each plane must keep clear of
PLANE_VIAS = {"m4": (49, 66), "m5": (66, 125)}


def grow(box, distance):
    return (box[0] - distance, box[1] - distance, box[2] + distance, box[3] + distance)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


class Buckets:
    """Boxes binned on a coarse grid for overlap queries."""

    def __init__(self, boxes, size=10.0):
        self.size = size
        self.bins = {}
        for box in boxes:
            for key in self.keys(box):
                self.bins.setdefault(key, []).append(box)

    def keys(self, box):
        for i in range(int(box[0] // self.size), int(box[2] // self.size) + 1):
            for j in range(int(box[1] // self.size), int(box[3] // self.size) + 1):
                yield i, j

    def hit(self, box):
        return any(overlaps(box, other) for key in self.keys(box) for other in self.bins.get(key, ()))


def corners(box):
    return [(box[0], box[1]), (box[2], box[1]), (box[0], box[3]), (box[2], box[3])]


def fill(cell, level, region, seeds, clear=()):
    """Region on level, clear of every island of metal that holds no vss seed and of the clear boxes."""
    shapes = cell.get_polygons(layer=LAYER[level], datatype=0)
    islands = gdstk.boolean(shapes, [], "or")
    points = [center(b) for b in seeds]
    others = [island for island in islands if not any(gdstk.inside(points, [island]))]
    others += [gdstk.rectangle(box[:2], box[2:]) for box in clear]
    keepout = gdstk.offset(others, PLANE_SPACE, join="miter", use_union=True)
    area = gdstk.boolean(gdstk.rectangle(region[:2], region[2:]), keepout, "not")
    # an opening drops the slivers left between close keepouts
    area = gdstk.offset(area, -0.2, join="miter", use_union=True)
    return gdstk.offset(area, 0.2, join="miter", use_union=True)


def squares(area, pitch, size):
    boxes = []
    for polygon in area:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        for i in range(int(x0 // pitch), int(x1 // pitch) + 1):
            for j in range(int(y0 // pitch), int(y1 // pitch) + 1):
                x, y = snap(i * pitch), snap(j * pitch)
                boxes.append((x, y, snap(x + size), snap(y + size)))
    return sorted(set(boxes))


def grid(area, pitch, size, margin):
    """Squares on a grid whose margin lies wholly inside area."""
    boxes = squares(area, pitch, size)
    points = [point for box in boxes for point in corners(grow(box, margin))]
    inside = gdstk.inside(points, area)
    return [box for k, box in enumerate(boxes) if all(inside[4 * k:4 * k + 4])]


def stitch(cell, lower, upper, pitch=1.0):
    """Via4 on a grid wherever both planes lie."""
    both = gdstk.boolean(lower, upper, "and")
    taken = Buckets([grow(box_of(p), 0.25) for p in cell.get_polygons(layer=66, datatype=0)])
    for box in grid(both, pitch, 0.19, 0.1):
        if not taken.hit(box):
            cell.add(gdstk.rectangle(box[:2], box[2:], layer=66))


def perforate(cell, level, area, clear=()):
    """Square holes, so that no part of the plane is wider than the kit's 30 um slit limit.

    A hole that meets other metal or a via moves by up to a third of the pitch.
    """
    blocked = [grow(box_of(p), 1.0) for p in cell.get_polygons(layer=LAYER[level], datatype=0)]
    for layer in PLANE_VIAS[level]:
        blocked += [grow(box_of(p), 0.6) for p in cell.get_polygons(layer=layer, datatype=0)]
    blocked += [grow(box, 1.0) for box in clear]
    buckets = Buckets(blocked)
    shifts = sorted(((dx, dy) for dx in range(-4, 5) for dy in range(-4, 5)),
                    key=lambda d: (abs(d[0]) + abs(d[1]), d))
    holes = []
    for nominal in squares(area, HOLE_PITCH, HOLE):
        trials = [(nominal[0] + dx, nominal[1] + dy, nominal[2] + dx, nominal[3] + dy) for dx, dy in shifts]
        trials = [box for box in trials if not buckets.hit(grow(box, 1.0))]
        points = [point for box in trials for point in corners(grow(box, 1.0))]
        inside = gdstk.inside(points, area) if points else []
        for k, box in enumerate(trials):
            if all(inside[4 * k:4 * k + 4]):
                holes.append(gdstk.rectangle(box[:2], box[2:]))
                break
    return gdstk.boolean(area, holes, "not", layer=LAYER[level], datatype=0)


# abstract view

LEF_LAYER = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
             "tm1": "TopMetal1", "tm2": "TopMetal2"}
PIN_USE = {"vcc": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "iref": ("INPUT", "ANALOG"),
           "range": ("INPUT", "SIGNAL"), "pd": ("INPUT", "SIGNAL"), "ref": ("OUTPUT", "ANALOG"),
           "trim": ("INPUT", "ANALOG")}


def complement(outer, holes):
    """Rectangles that cover outer less the holes."""
    ys = sorted({outer[1], outer[3]} | {v for h in holes for v in (h[1], h[3]) if outer[1] < v < outer[3]})
    rects = []
    for low, high in zip(ys, ys[1:]):
        x = outer[0]
        for left, right in sorted((h[0], h[2]) for h in holes if h[1] <= low and h[3] >= high):
            if left > x:
                rects.append((x, low, left, high))
            x = max(x, right)
        if x < outer[2]:
            rects.append((x, low, outer[2], high))
    return rects


def write_lef(path, name, size, pins, drawn):
    """Abstract of the core: pins on their metals, every other place obstructed.

    pins maps a net to its rectangles, [(level, box)]. Over each pin rectangle the
    metals above are left unobstructed wherever nothing of theirs is drawn (drawn
    maps a level to the flattened polygons), so a via can land on the pin from above.
    """
    def number(v):
        return f"{round(v, 3):g}"

    def line(box):
        return "        RECT " + " ".join(number(v) for v in box) + " ;"

    def clear(level, box):
        area = gdstk.rectangle(box[:2], box[2:])
        near = [p for p in drawn[level] if overlaps(box_of(p), grow(box, 0.1))]
        return not near or not gdstk.boolean(near, [area], "and")

    text = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
            f"  SIZE {number(size[0])} BY {number(size[1])} ;"]
    for pin, rects in pins.items():
        direction, use = PIN_USE.get(pin, ("INOUT", "ANALOG"))
        text += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for level, box in rects:
            text += [f"      LAYER {LEF_LAYER[level]} ;", line(box)]
        text += ["    END", f"  END {pin}"]
    text.append("  OBS")
    rects = [(level, box) for entries in pins.values() for level, box in entries]
    for level in METALS:
        holes = [box for pin_level, box in rects if pin_level == level]
        holes += [box for pin_level, box in rects
                  if METALS.index(pin_level) < METALS.index(level) and clear(level, box)]
        text.append(f"    LAYER {LEF_LAYER[level]} ;")
        text += [line(box) for box in complement((0.0, 0.0, size[0], size[1]), holes)]
    text += ["  END", f"END {name}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))


# core

def draw_core(library, subckts, cascode, bias):
    spec = subckts["gl_core"]["devices"]
    top = gdstk.Cell("gl_core")
    seeds = {"m4": [], "m5": []}

    def device(name):
        return library.cell(*pcell_request(spec[name]))

    def capacitor(net):
        return next(n for n, d in spec.items() if d["model"] == "cap_cmim" and d["nodes"][0] == net)

    def add_seeds(found):
        for level, boxes in found.items():
            seeds[level] += boxes

    # the replica is the cell whose input is on vss; the others are the line's cells
    replica = next(n for n, d in spec.items() if d["model"] == "gl_cascode" and d["nodes"][0] == "vss")
    cells = sorted((n for n, d in spec.items() if d["model"] == "gl_cascode" and n != replica),
                   key=lambda n: spec[n]["nodes"][0])
    decaps = sorted(n for n, d in spec.items() if d["model"] == "cap_cmim" and d["nodes"][0] == "vcc")
    dampers = {n: next(r for r, d in spec.items() if d["model"] == "rsil" and spec[n]["nodes"][1] in d["nodes"])
               for n in decaps}
    base_end = next(n for n, d in spec.items() if d["model"] == "rppd" and "bt" in d["nodes"][:2])
    collector_end = next(n for n, d in spec.items() if d["model"] == "rppd" and "ct" in d["nodes"][:2]
                         and "vcc" in d["nodes"][:2])
    share = next(n for n, d in spec.items() if d["model"] == "rppd" and "ct" in d["nodes"][:2]
                 and "vcas" in d["nodes"][:2])
    ref = spec[replica]["nodes"][1]
    ref_load = next(n for n, d in spec.items() if d["model"] == "rppd" and ref in d["nodes"][:2])
    assert len(decaps) == len(cells), "one decoupling unit a cell"
    places = {}
    joints = {"vss": [], "vcc": []}
    ties = []

    # floorplan: base line below the cells, decoupling row and collector line above them
    cell_w = cascode.bbox[2]
    cell_h = cascode.bbox[3]
    pitch = cell_w + 1.8
    channel = 2.0
    termination = device(collector_end)
    column = (termination.bbox[3] - termination.bbox[1]) + 6.2
    first = column
    right = first + pitch * len(cells)
    cell_y = 11.0
    bias_y = 2.0
    # the replica's column lies between the base-line termination's and the bias block
    replica_x = right + column
    bias_x = replica_x + pitch + 1.0
    width = bias_x + bias.bbox[2]

    vb_y = cell_y + center(cascode.ports["vb"][1])[1]
    vcas_y = cell_y + cascode.ports["vb"][1][1] - 6.0
    jog = (cell_y + cell_h - 3.0, cell_y + cell_h - 1.0)
    band_low = vb_y + 0.5 + 0.6
    decap = device(decaps[0])
    decap_y = band_low + 2.5
    decap_top = decap_y + decap.bbox[3] - decap.bbox[1]
    c_cap = device(capacitor(spec[cells[0]]["nodes"][1]))
    b_cap = device(capacitor(spec[cells[0]]["nodes"][0]))
    c_cap_y = decap_top + 0.7
    height = max(c_cap_y + c_cap.bbox[3] - c_cap.bbox[1] + 0.5, bias_y + bias.bbox[3] + 0.5)
    band = (0.5, band_low, right + column - 0.5, decap_top + 2.6)

    # vcc bus: three topmetal2 strips over the decoupling plates, each under the 30 um slit
    # limit, 5.0 apart: the kit's space beside a topmetal2 line wider than 5 um over a parallel
    # run of more than 50 um (TM2.bR), which the strips' whole-length run needs
    plate_low, plate_high = decap_y + 0.78 + 0.4, decap_top - 0.78 - 0.4
    # each strip's width rounded down to the 5 nm grid
    strip_h = round(math.floor((plate_high - plate_low - 2 * STRIP_SPACE) / 3 / 0.005) * 0.005, 3)
    strips = [(plate_low + i * (strip_h + STRIP_SPACE), plate_low + i * (strip_h + STRIP_SPACE) + strip_h)
              for i in range(3)]
    ports = {}

    def at(key, x):
        level, box = cascode.ports[key]
        return level, (box[0] + x, box[1] + cell_y, box[2] + x, box[3] + cell_y)

    def place_cell(name, x):
        """A gain cell at x, stitched to the plane, with its vcas feed, and its vb feed where
        its base feed hangs from vb."""
        top.add(gdstk.Reference(cascode.cell, (x, cell_y)))
        add_seeds(cascode.placed_seeds(x, cell_y))
        places[name] = x + cell_w / 2
        joints["vss"].append(x + cell_w / 2)
        level, contact = at("vb", x)
        if spec[name]["nodes"][2] == "vb":
            stack(top, (contact[0], contact[1] - 0.05, contact[2], contact[3] + 0.05), level, "m4")
        _, pad = at("vcas", x)
        rect(top, "m4", (pad[0], pad[1], pad[2], vcas_y + 0.5))

    for index, name in enumerate(cells):
        b_net, c_net = spec[name]["nodes"][:2]
        x = first + index * pitch
        place_cell(name, x)

        # base tap: line capacitor under the cell tab, pin on the edge
        _, tab = at("b", x)
        cap = Placed(device(capacitor(b_net)), top, snap(center(tab)[0] - (b_cap.bbox[2] - b_cap.bbox[0]) / 2), 0.8)
        places[capacitor(b_net)] = center(cap.bbox)[0]
        seeds["m5"].append(cap.pin("bottom"))
        plate = cap.pin("top")
        rect(top, "tm1", (plate[0], 0.0, plate[2], tab[1] + 1.0))
        ports[b_net] = ("tm1", (plate[0], 0.0, plate[2], 1.0))

        # collector tap: riser up the channel at the column's left, line capacitor above the decoupling
        _, c_pad = at("c", x)
        cap = Placed(device(capacitor(c_net)), top, x - 0.78, c_cap_y)
        places[capacitor(c_net)] = center(cap.bbox)[0]
        if spec[capacitor(c_net)]["nodes"][1] == "vss":
            seeds["m5"].append(cap.pin("bottom"))
        else:
            # bottom plate on vcc: a topvia stack beside the plate, down to the top strip
            tie = (cap.bbox[2] + 1.4, cap.bbox[1] + 1.0, cap.bbox[2] + 5.4, cap.bbox[3] - 1.0)
            rect(top, "m5", (cap.bbox[2] - 0.1, tie[1], tie[2], tie[3]))
            stack(top, tie, "m5", "tm2")
            rect(top, "tm2", (tie[0], strips[2][1] - 1.0, tie[2], tie[3]))
            joints["vcc"].append(center(tie)[0])
            ties.append(tie)
        plate = cap.pin("top")
        rect(top, "tm1", (c_pad[0], c_pad[1], c_pad[2], jog[1]))
        rect(top, "tm1", (x, jog[0], c_pad[2], jog[1]))
        rect(top, "tm1", (x, jog[0], x + channel, plate[1] + 1.0))
        rect(top, "tm1", (plate[0], plate[1], plate[2], height))
        ports[c_net] = ("tm1", (plate[0], height - 1.0, plate[2], height))

        # damped decoupling unit above the cell, its damper under the plates
        unit = decaps[index]
        placed = Placed(device(unit), top, x + channel + 1.1, decap_y)
        plate = placed.pin("top")
        assert x + pitch - plate[2] >= 1.64, "decoupling plate too close to the next riser"
        damper = Placed(device(dampers[unit]), top, x + 8.0, decap_y + 1.5)
        places[unit] = center(placed.bbox)[0]
        places[dampers[unit]] = center(damper.bbox)[0]
        joints["vcc"].append(center(plate)[0])
        near, far = ends(damper)
        ground = (near[0], near[1] - 0.05, near[2], near[3] + 0.05)
        stack(top, ground, "m1", "m4")
        seeds["m4"].append(ground)
        joints["vss"].append(center(ground)[0])
        stack(top, (far[0], far[1] - 0.05, far[2], far[3] + 0.05), "m1", "m5")
        for strip in strips:
            vias(top, (plate[0], strip[0], plate[2], strip[1]), "tm2")

        # rail on to the next cell
        _, cell_rail = at("vss", x)
        for level in ("m1", "m2", "m3"):
            rect(top, level, (cell_rail[2] - 0.5, cell_rail[1], cell_rail[2] + pitch - cell_w + 0.5, cell_rail[3]))

    # rail through the end columns, stitched to the plane
    rail = cascode.ports["vss"][1]
    rail = (0.0, rail[1] + cell_y, bias_x - 1.0, rail[3] + cell_y)
    for level in ("m1", "m2", "m3"):
        rect(top, level, rail)
    for box in ((rail[0] + 0.5, rail[1], first - 0.5, rail[3]), (right + 0.5, rail[1], replica_x - 0.5, rail[3])):
        stack(top, box, "m1", "m5")
        seeds["m4"].append(box)
        seeds["m5"].append(box)

    rect(top, "m4", (first, vb_y - 0.5, bias_x + bias.ports["vb"][1][2], vb_y + 0.5))

    # collector-line back termination in the left column, under the top vcc strip
    r = Placed(termination, top, 2.4, strips[2][0] + 1.0, rotation=90)
    near, far = ends(r, 0)
    # both ends take the dc of the collector line from the whole length of their contacts
    ct_pad = (near[0] - 2.2, near[1], near[2], near[3])
    rect(top, "m1", ct_pad)
    feeds("back termination, line end", stack(top, (ct_pad[0], ct_pad[1], ct_pad[0] + 2.2, ct_pad[3]), "m1", "tm1"),
          TERMINATION_MA)
    rect(top, "tm1", (ct_pad[0], ct_pad[1], ct_pad[0] + 2.2, height))
    carries("back termination riser", "tm1", 2.2, TERMINATION_MA)
    ports["ct"] = ("tm1", (ct_pad[0], height - 1.0, ct_pad[0] + 2.2, height))
    vcc_pad = (far[0], far[1], far[2] + 2.2, far[3])
    rect(top, "m1", vcc_pad)
    feeds("back termination, vcc end", stack(top, (vcc_pad[2] - 2.2, vcc_pad[1], vcc_pad[2], vcc_pad[3]), "m1", "tm2"),
          TERMINATION_MA)
    carries("back termination contact", "m1", far[3] - far[1], TERMINATION_MA)
    assert first - vcc_pad[2] >= 1.64, "termination too close to the first riser"
    places[collector_end] = center(r.bbox)[0]
    joints["vcc"].append(vcc_pad[2] - 1.1)

    # vcas share standing under the back termination, its foot on the vcas bus
    standing = device(share).bbox[3] - device(share).bbox[1]
    r = Placed(device(share), top, ct_pad[0] + 0.1, ct_pad[1] - 1.0 - standing)
    low, high = ends(r)
    rect(top, "m1", (high[0], high[1], high[2], ct_pad[1] + 0.5))
    foot = (low[0], low[1] - 0.05, low[2], low[3] + 0.05)
    stack(top, foot, "m1", "m3")
    rect(top, "m3", (foot[0], vcas_y - 0.5, foot[2], foot[3]))
    vias(top, (foot[0], vcas_y - 0.5, foot[2], vcas_y + 0.5), "m4")
    rect(top, "m4", (foot[0], vcas_y - 0.5, bias_x + bias.ports["vcas"][1][2], vcas_y + 0.5))
    places[share] = center(r.bbox)[0]

    # base-line termination in the right column, its far end on the plane
    r = Placed(device(base_end), top, right + 2.6, 4.0, rotation=90)
    near, far = ends(r, 0)
    bt_pad = (near[0] - 2.2, near[1], near[2], near[3])
    rect(top, "m1", bt_pad)
    stack(top, (bt_pad[0], bt_pad[1], bt_pad[0] + 2.2, bt_pad[3]), "m1", "tm1")
    rect(top, "tm1", (bt_pad[0], 0.0, bt_pad[0] + 2.2, bt_pad[3]))
    ports["bt"] = ("tm1", (bt_pad[0], 0.0, bt_pad[0] + 2.2, 1.0))
    vss_pad = (far[0], far[1], far[2] + 2.2, far[3])
    rect(top, "m1", vss_pad)
    ground = (vss_pad[2] - 2.2, vss_pad[1], vss_pad[2], vss_pad[3])
    stack(top, ground, "m1", "m5")
    seeds["m5"].append(ground)
    places[base_end] = center(r.bbox)[0]
    joints["vss"].append(center(ground)[0])

    # replica cell in its own column, drawn and stitched to the plane as the cells are. Its
    # input is on vss: the cell's tab, whose metal5 joins the coupling capacitor's bottom
    # plate, seeds the plane, which then covers both.
    place_cell(replica, replica_x)
    _, tab = at("b", replica_x)
    seeds["m5"].append(tab)

    # ref rises on topmetal1 straight from the replica's collector pad to the upper edge, where
    # its pin is the riser's end, as ct's is. Over the replica's own cell it passes above the
    # vcas and vb joins on metal4, with the vss plane on metal5 between; above the cell it
    # runs over its own capacitor, meets its load and passes under the three vcc strips on
    # topmetal2, the rail it is decoupled to. Nothing else crosses it. It keeps 71 um from
    # c4's pin and line capacitor, the nearest line tap, and 27 um from cell 4, the nearest
    # cell input.
    _, c_pad = at("c", replica_x)
    riser = (c_pad[0], c_pad[1], c_pad[2], height)
    rect(top, "tm1", riser)
    carries("ref riser", "tm1", riser[2] - riser[0], CELL_MA)
    ports[ref] = ("tm1", (riser[0], height - 1.0, riser[2], height))
    assert riser[0] - max(ports[spec[n]["nodes"][1]][1][2] for n in cells) >= 30.0, "ref too close to the output tap"
    assert riser[0] - (first + (len(cells) - 1) * pitch + cell_w) >= 20.0, "ref too close to the last cell"

    # its capacitor over the column's right part, top plate on the riser, bottom plate on vcc
    # through a topvia stack above the plate into the middle strip
    decoupling = capacitor(ref)
    ref_cap = device(decoupling)
    cap = Placed(ref_cap, top, replica_x + cell_w - (ref_cap.bbox[2] - ref_cap.bbox[0]), decap_y)
    plate = cap.pin("top")
    assert plate[0] <= riser[2], "ref capacitor's top plate does not reach the riser"
    rect(top, "tm1", (riser[0], plate[1], plate[0] + 1.0, plate[3]))
    # the tie 10 um wide, clear of the riser's topmetal1
    tie = (cap.bbox[2] - 14.0, cap.bbox[3] + 1.4, cap.bbox[2] - 4.0, cap.bbox[3] + 5.4)
    assert strips[1][0] <= tie[1] and tie[3] <= strips[1][1], "ref capacitor's tie misses the middle strip"
    rect(top, "m5", (tie[0], cap.bbox[3] - 0.1, tie[2], tie[3]))
    stack(top, tie, "m5", "tm2")
    places[decoupling] = center(cap.bbox)[0]
    joints["vcc"].append(center(tie)[0])

    # its load, half a termination bar turned as the back termination is, under the top strip:
    # ref end left onto the riser, vcc end right up into the strip. It carries the replica's
    # whole current.
    r = Placed(device(ref_load), top, riser[2] + 3.2, strips[2][0] + 1.0, rotation=90)
    near, far = ends(r, 0)
    ref_pad = (near[0] - 2.2, near[1], near[2], near[3])
    rect(top, "m1", ref_pad)
    feeds("ref load, ref end", stack(top, (ref_pad[0], ref_pad[1], ref_pad[0] + 2.2, ref_pad[3]), "m1", "tm1"),
          CELL_MA)
    rect(top, "tm1", (riser[0], ref_pad[1], ref_pad[0] + 2.2, ref_pad[3]))
    vcc_pad = (far[0], far[1], far[2] + 2.2, far[3])
    rect(top, "m1", vcc_pad)
    feeds("ref load, vcc end", stack(top, (vcc_pad[2] - 2.2, vcc_pad[1], vcc_pad[2], vcc_pad[3]), "m1", "tm2"),
          CELL_MA)
    carries("ref load contact", "m1", far[3] - far[1], CELL_MA)
    places[ref_load] = center(r.bbox)[0]
    joints["vcc"].append(vcc_pad[2] - 1.1)

    # trim: the replica's base feed leaves its cell on metal3 and runs straight up the column's
    # left side to the upper edge, with the plane kept off the run as for the control pins. The
    # run passes under the vb bus on metal4 and the three vcc strips on topmetal2 and crosses
    # nothing else. It keeps 13 um from the ref riser and 57 um from c4's pin, the nearest line
    # tap, and 13 um from cell 4, the nearest cell input.
    trim = spec[replica]["nodes"][2]
    trim_feed = next(n for n, d in spec.items() if d["model"] == "rppd" and trim in d["nodes"][:2]
                     and "vb" in d["nodes"][:2])
    _, contact = at("vb", replica_x)
    trim_x = center(contact)[0]
    trim_run = (trim_x - 0.4, contact[1], trim_x + 0.4, height)
    rect(top, "m3", trim_run)
    ports[trim] = ("m3", (trim_run[0], height - EDGE, trim_run[2], height))
    assert riser[0] - trim_run[2] >= 10.0, "trim too close to the ref riser"
    assert trim_run[0] - (first + (len(cells) - 1) * pitch + cell_w) >= 10.0, "trim too close to the last cell"

    # its resistor stands beside the run above the cell, vb end down onto the bus on metal4,
    # trim end across onto the run on metal3
    r = Placed(device(trim_feed), top, trim_run[2] + 1.0, vb_y + 1.5)
    low, high = ends(r)
    stack(top, (low[0], low[1] - 0.05, low[2], low[3] + 0.05), "m1", "m4")
    rect(top, "m4", (low[0], vb_y - 0.5, low[2], low[3] + 0.05))
    stack(top, (high[0], high[1] - 0.05, high[2], high[3] + 0.05), "m1", "m3")
    rect(top, "m3", (trim_run[0], high[1] - 0.05, high[2], high[3] + 0.05))
    places[trim_feed] = center(r.bbox)[0]

    # bias block, trunks facing the cells
    top.add(gdstk.Reference(bias.cell, (bias_x, bias_y)))
    add_seeds(bias.placed_seeds(bias_x, bias_y))
    places["xbias"] = bias_x + (bias.bbox[0] + bias.bbox[2]) / 2
    joints["vss"].append(bias_x + center(bias.ports["vss"][1])[0])
    for net in ("vb", "vcas"):
        level, box = bias.ports[net]
        y = vb_y if net == "vb" else vcas_y
        trunk_x = bias_x + center(box)[0]
        rect(top, "m3", (trunk_x - 0.4, bias_y + box[1], trunk_x + 0.4, y + 0.5))
        vias(top, (trunk_x - 0.4, y - 0.5, trunk_x + 0.4, y + 0.5), "m4")
    # bias block's vcc: its trunk up to the lowest strip
    level, box = bias.ports["vcc"]
    trunk = (bias_x + box[0], bias_y + box[1], bias_x + box[2], strips[0][0] + 3.0)
    rect(top, "m3", trunk)
    drop = {"m4": vias(top, (trunk[0], trunk[3] - 2.4, trunk[2], trunk[3]), "m4")}
    trunk_x = center(trunk)[0]
    drop.update(stack(top, (trunk_x - 1.2, trunk[3] - 2.4, trunk_x + 1.2, trunk[3]), "m4", "tm2"))
    feeds("bias vcc drop", drop, BIAS_MA)
    joints["vcc"].append(trunk_x)

    # vcc bus: the strips run the whole length of the core, so each end is a pin
    for strip in strips:
        rect(top, "tm2", (0.0, strip[0], width, strip[1]))
        carries("vcc strip", "tm2", strip[1] - strip[0], SUPPLY_MA["vcc"])
    edges = {"vcc": [("tm2", (0.0, a, EDGE, b)) for a, b in strips]
             + [("tm2", (width - EDGE, a, width, b)) for a, b in strips]}

    # vcc pin beside the output, for the load's return: a tab from the top strip to the
    # upper edge, right of the last collector-line capacitor's tie. Under 30 um wide, so
    # the tab and strip hold no plate that needs slits.
    tab = (ties[-1][2] + 3.0, strips[2][1] - 1.0, ties[-1][2] + 31.0, height)
    rect(top, "tm2", tab)
    edges["vcc"].append(("tm2", (tab[0], height - EDGE, tab[2], height)))
    joints["vcc"].append(center(tab)[0])

    # control pins: each trunk runs straight down to the lower edge on metal3, with the plane
    # kept off the run. The runs pass under the bias block's vb and vcas joins on metal4 (y 3.5
    # and 13.1) and its vcc join of the switch row, cross the bias block's replica's vss join and
    # the mirror rows' buses on metal2, and range and pd also pass under the switch row's metal4
    # joins. They stay 72 um clear of the base-line termination, with the replica cell's column
    # between, and meet no line tap or cell input.
    runs = []
    for net in CONTROL:
        level, box = bias.ports[net]
        run = (box[0] + bias_x, 0.0, box[2] + bias_x, box[1] + bias_y + 0.6)
        rect(top, level, run)
        runs.append(run)
        ports[net] = (level, (run[0], 0.0, run[2], EDGE))
    assert min(run[0] for run in runs) - ports["bt"][1][2] >= 15.0, "control pins too close to the base-line end"

    # vss pins: the plane's left and right edges below the vcc strips
    reach = (EDGE, strips[0][0] - 2.0)
    edges["vss"] = [("m5", (0.0, reach[0], EDGE, reach[1])), ("m5", (width - EDGE, reach[0], width, reach[1]))]

    # vss plane, for the rail estimate (um; metal4 and metal5 0.49 thick, topmetal2 3.0)
    # metal5 covers the whole core less 1.0 around other nets' metal5 and 3 um holes on an
    # 11 um grid, which repeats at the cell pitch. Along the row it runs in a band from y 0
    # to 13.4 under the base line and one from 57.1 to 126.8 over the cells, joined at every
    # 55 um pitch through the 11.3 gaps between coupling plates (41.7 square, b) and a 2.0
    # neck in each riser channel. Under the decoupling plates (51.0 x 88.1, vd) a metal4 band,
    # y 125.7 to 218.5, carries the return, stitched to metal5 along both its edges and in
    # every neck. Cells tie in along their rail (y 60.8 to 63.1), their edge strap and the
    # far end of every degeneration resistor, dampers through the metal4 band under their
    # own plates. Right of the cells the plane is solid but for its holes, about 204 wide on
    # average: 212 over the base-line termination's column, 178 over the replica's, where
    # its capacitor's plate on vcc takes 40 of the height and the trim run's cut-out 5 more,
    # 210 over the bias block and 174 over the 17 um of the control pins' cut-outs, so the
    # cell row's width stands for the whole rail within 3%. The vcc bus is three topmetal2
    # strips of 25.2, 5.0 apart, over the decoupling row and on over the replica's column and
    # the bias block to the right edge, which every decoupling plate, collector-line capacitor
    # and the replica's capacitor and load join through topvias.
    region = (0.0, 0.0, width, height)
    upper = fill(top, "m5", region, seeds["m5"], clear=runs + [trim_run])
    lower = fill(top, "m4", band, seeds["m4"])
    stitch(top, lower, upper)
    planes = [perforate(top, "m5", upper, [box for _, box in edges["vss"]]), perforate(top, "m4", lower)]
    for polygons in planes:
        top.add(*polygons)
    for _, box in edges["vss"]:
        solid = sum(p.area() for p in gdstk.boolean(planes[0], gdstk.rectangle(box[:2], box[2:]), "and"))
        assert abs(solid - (box[2] - box[0]) * (box[3] - box[1])) < 1e-3, f"vss pin {box} is not solid plane"
    for net, rects in edges.items():
        for level, box in rects:
            along = max(box[2] - box[0], box[3] - box[1])
            carries(f"{net} pin at {box[:2]}", level, along, SUPPLY_MA[net])

    ports["vb"] = ("m4", (first, vb_y - 0.5, first + 2.0, vb_y + 0.5))
    ports["vcas"] = ("m4", (first, vcas_y - 0.5, first + 2.0, vcas_y + 0.5))
    for name, (level, box) in ports.items():
        label(top, level, box, name)
    for name, rects in edges.items():
        for level, box in rects:
            label(top, level, box, name)

    pins = {net: edges.get(net) or [ports[net]] for net in subckts["gl_core"]["ports"]}
    drawn = {level: top.get_polygons(layer=LAYER[level], datatype=0) for level in METALS}
    write_lef(LEF, "gl_core", (width, height), pins, drawn)

    # drawn return for the rail estimate: widths averaged over the cell row, joints in x
    row = gdstk.rectangle((first, 0.0), (right, height))
    carried = sum(p.area() for polygons in planes for p in gdstk.boolean(polygons, row, "and"))
    assert set(places) == set(spec), "every instance placed once"
    # pins in x: the left-edge pins feed the supply in the first rail case, every pin in the second
    pins_x = {"vss": [EDGE / 2, width - EDGE / 2], "vcc": [EDGE / 2, center(tab)[0], width - EDGE / 2]}
    rails = {
        "vss": {"metal": "Metal5", "width_um": round(carried / (right - first), 1), "thickness_um": 0.49},
        "vcc": {"metal": "TopMetal2", "width_um": round(sum(b - a for a, b in strips), 1), "thickness_um": 3.0},
        "output_um": round(center(ports[spec[cells[-1]]["nodes"][1]][1])[0], 2),
        "places_um": {name: round(x, 2) for name, x in sorted(places.items())},
    }
    for net in ("vss", "vcc"):
        rails[net]["nodes_um"] = sorted({round(x, 2) for x in pins_x[net] + joints[net]})
        rails[net]["pins_um"] = [round(x, 2) for x in pins_x[net]]
        rails[net]["feed_um"] = round(EDGE / 2, 2)
    RAILS.write_text(json.dumps(rails, indent=1) + "\n")
    return top


def main():
    library = Library()
    subckts = netlist()
    cascode = draw_cascode(library, subckts)
    bias = draw_bias(library, subckts)
    top = draw_core(library, subckts, cascode, bias)
    out = gdstk.Library("gl_core")
    out.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(OUTPUT))

    # the tightest supply paths against the kit's current density
    tightest = sorted(set(CHECKED), key=lambda c: c[1] / c[2])[:4]
    print(f"gl_core: {len(set(CHECKED))} supply paths sized for their current at hot; tightest:")
    for what, limit, current in tightest:
        print(f"  {what}: {limit:.3g} mA for {current:.3g} mA")


if __name__ == "__main__":
    main()
