"""Model bench: cell parameters from the extracted core, and the model against the transistors.

signoff runs this once a corner with cell = "gl_core".  Its decks include
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in $SIGNOFF_DIR:

    model_core.sp       admittances of the core at its ten line nodes and vcc,
                        both ranges, with the operating point of every device
    model_lines.sp      the line capacitors of the netlist, alone at this corner
    model_amplifier.sp  the whole amplifier (coils of ip/ around the same core)
                        with the S-parameter ports of benches/sparams.sp

The admittances are fitted to the parameters of gielink.model, written to
model_params.json, and the model's S21 is compared with that of the
transistors.  Figure:

    s21_error_db   worst |S21 model - S21 transistors| in dB from 0.1 to 10 GHz,
                   over both ranges
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import FigureError, command, model, parser, report, sparams, spicedata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "gielink.spice"
COIL = ROOT / "ip" / "gl_coil.spice"

CELLS = 4
BASE_TAPS = [f"b{k}" for k in range(1, CELLS + 1)]
COLLECTOR_TAPS = [f"c{k}" for k in range(1, CELLS + 1)]
PORTS = BASE_TAPS + ["bt"] + COLLECTOR_TAPS + ["ct", "vcc"]
RANGES = {"high": 1, "low": 0}

AGREEMENT_BAND = (0.1e9, 10e9)
CORE_SWEEP = "dec 20 1e7 1e11"
AMPLIFIER_SWEEP = "dec 40 1e8 6e10"
TIMEOUT = 900


class NetlistError(FigureError):
    """A netlist that lacks what the model needs."""


# netlists

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance_parameters(fields):
    nodes, parameters = [], {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
        else:
            nodes.append(field)
    return nodes, parameters


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


def evaluate(expression, names):
    """Value of a SPICE parameter expression of numbers, names and + - * / ( )."""
    text = expression.strip().strip("{}'\"")
    tokens = re.findall(r"\d+\.?\d*(?:e[-+]?\d+)?(?:meg|[fpnumkg])?|\.\d+(?:e[-+]?\d+)?(?:meg|[fpnumkg])?"
                        r"|[a-z_]\w*|[-+*/()]", text, re.I)
    if "".join(tokens) != text.replace(" ", ""):
        raise NetlistError(f"expression {expression!r} holds more than numbers, names and + - * / ( )")
    python = []
    for token in tokens:
        if re.match(r"[a-z_]", token, re.I):
            if token.lower() not in names:
                raise NetlistError(f"expression {expression!r} names {token}, which is not defined")
            python.append(repr(names[token.lower()]))
        elif token in "+-*/()":
            python.append(token)
        else:
            python.append(repr(spice_number(token)))
    try:
        return float(eval("".join(python), {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise NetlistError(f"expression {expression!r}: {error}") from None


def subcircuit(text, name):
    """Header fields, parameters and instance lines of one .subckt."""
    lines = logical_lines(text)
    inside, header, body, parameters = False, None, [], {}
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1].lower() == name:
            inside, header = True, fields
            _, defaults = instance_parameters(fields[2:])
            parameters.update({key: spice_number(value) for key, value in defaults.items()})
        elif inside and keyword == ".ends":
            return header, parameters, body
        elif inside and keyword == ".param":
            for assignment in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                parameters[assignment[0].lower()] = evaluate(assignment[1], parameters)
        elif inside:
            body.append(fields)
    raise NetlistError(f"subcircuit {name} not found or not closed")


def read_coils(top_text=None, coil_text=None):
    """Coils of the two lines from ip/, in order from the input and from the back termination."""
    top_text = TOP.read_text() if top_text is None else top_text
    coil_text = COIL.read_text() if coil_text is None else coil_text
    _, top_parameters, instances = subcircuit(top_text, "gielink")
    _, coil_defaults, coil_body = subcircuit(coil_text, "gl_coil")
    loss = [fields for fields in coil_body if fields[0].lower().startswith("r")]
    if len(loss) != 1:
        raise NetlistError("gl_coil must hold exactly one loss resistor")

    coils = {}
    for fields in instances:
        nodes, parameters = instance_parameters(fields[1:])
        if nodes[-1].lower() != "gl_coil":
            continue
        inductance = evaluate(parameters.get("l", str(coil_defaults["l"])), top_parameters)
        resistance = evaluate(loss[0][3], dict(coil_defaults, l=inductance))
        coils[(nodes[0].lower(), nodes[1].lower())] = model.Coil(inductance, resistance)

    def chain(start, end):
        path, sections = [start], []
        while path[-1] != end:
            steps = [(pair, coil) for pair, coil in coils.items() if path[-1] in pair
                     and (pair[1] if pair[0] == path[-1] else pair[0]) not in path]
            if len(steps) != 1:
                raise NetlistError(f"line from {start} to {end} breaks or branches at {path[-1]}")
            pair, coil = steps[0]
            path.append(pair[1] if pair[0] == path[-1] else pair[0])
            sections.append(coil)
        return path, sections

    base_path, base = chain("in", "bt")
    collector_path, collector = chain("ct", "out")
    if base_path[1:-1] != BASE_TAPS or collector_path[1:-1] != COLLECTOR_TAPS:
        raise NetlistError(f"lines do not pass the taps in order: {base_path}, {collector_path}")
    return base, collector


def read_core(text):
    """Devices of the extracted core that the model needs, by cell."""
    lines = logical_lines(text)
    cells = {k: {"devices": []} for k in range(1, CELLS + 1)}
    resistors = []
    line_caps = {}
    wiring = {tap: 0.0 for tap in BASE_TAPS + COLLECTOR_TAPS}
    inside = False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1].lower() == "gl_core":
            inside = True
            continue
        if keyword == ".ends":
            inside = False
        if not inside:
            continue
        nodes, parameters = instance_parameters(fields[1:])
        name, kind = fields[0], nodes[-1].lower()
        nodes = [node.lower() for node in nodes[:-1]]
        if keyword.startswith("c") and len(fields) >= 4 and "=" not in fields[3]:
            pair = set(nodes[:2]) if len(nodes) >= 2 else set()
            for tap in wiring:
                if pair == {tap, "vss"}:
                    wiring[tap] += spice_number(fields[3])
            continue
        if kind == "npn13g2":
            base = nodes[1]
            match = re.fullmatch(r"x(\d)_bi", base)
            if match and int(parameters.get("nx", "1")) == 4:
                cells[int(match.group(1))]["devices"].append({"name": name.lower(), "emitter": nodes[2]})
        elif kind == "rppd":
            resistors.append(nodes)
        elif kind == "cap_cmim":
            # base-line capacitors return to vss, collector-line capacitors to vcc
            for tap in BASE_TAPS + COLLECTOR_TAPS:
                rail = "vss" if tap in BASE_TAPS else "vcc"
                if set(nodes[:2]) == {tap, rail}:
                    line_caps[tap] = (spice_number(parameters["w"]), spice_number(parameters["l"]))

    for k, cell in cells.items():
        if len(cell["devices"]) != 4:
            raise NetlistError(f"cell {k} has {len(cell['devices'])} common-emitter npn13G2 Nx=4, expected 4")
        for device in cell["devices"]:
            if not any(device["emitter"] in pair and "vss" in pair for pair in resistors):
                raise NetlistError(f"emitter {device['emitter']} of {device['name']} has no rppd to vss")
    missing = [tap for tap in BASE_TAPS + COLLECTOR_TAPS if tap not in line_caps]
    if missing:
        raise NetlistError(f"no line cap_cmim at {missing} (base taps to vss, collector taps to vcc)")
    return cells, line_caps, wiring


# decks

def include_text(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def core_deck(cells, range_name, vdd):
    level = RANGES[range_name] * vdd
    lines = [f"gielink-ladder core admittances for the model, {range_name} range",
             ".include model_cells.inc",
             "",
             "* supply, reference and range pin",
             "vvcc vcc 0 dc {vdd} ac 0",
             "iiref 0 iref dc {iref}",
             f"vrange rdrive 0 dc {level:g}",
             "rrange rdrive range 1k",
             "vpd pdrive 0 dc 0",
             "rpd pdrive pd 1k",
             "",
             "* base line nodes at dc 0, as the line holds them",
             ]
    lines += [f"v{node} {node} 0 dc 0 ac 0" for node in BASE_TAPS + ["bt"]]
    lines += ["",
              "* collector line nodes fed as in the amplifier: 50 ohm of load from vcc and",
              "* the back termination inside the core, through chokes that are open at ac",
              "rload vcc feed 50"]
    for node in COLLECTOR_TAPS + ["ct"]:
        lines += [f"l{node} {node} feed 1", f"cac{node} {node} drive{node} 1", f"v{node} drive{node} 0 dc 0 ac 0"]
    lines += ["",
              "xdut b1 b2 b3 b4 bt c1 c2 c3 c4 ct vcc 0 iref range pd ref trim gl_core",
              ".nodeset v(xdut.vb)=0.95 v(xdut.vcas)=1.9",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "",
              "* operating point of the common-emitter devices",
              "op",
              f"echo operating point > op_{range_name}.txt"]
    for k, cell in cells.items():
        for device in cell["devices"]:
            q = f"q.xdut.{device['name']}.qnpn13g2"
            lines += [f"print @{q}[ic] @{q}[ib] @{q}[gm] @{q}[gx] v(xdut.{device['emitter']}) >> op_{range_name}.txt",
                      f"showmod {q} : rbx re xrb xre tnom >> op_{range_name}.txt"]
    lines += ["destroy all", "", "* one node driven at a time"]
    currents = " ".join(f"i(v{node})" for node in PORTS)
    for node in PORTS:
        lines += [f"alter @v{node}[acmag] = 1",
                  f"ac {CORE_SWEEP}",
                  f"wrdata y_{range_name}_{node}.txt {currents}",
                  f"alter @v{node}[acmag] = 0",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def top_text():
    """ip/gielink.spice and its coil without their .include lines, since the core comes from the netlist."""
    kept = []
    for path in (COIL, TOP):
        kept += [line for line in path.read_text().splitlines()
                 if not line.strip().lower().startswith(".include")]
    return "\n".join(kept) + "\n"


def amplifier_deck(range_name, vdd):
    level = RANGES[range_name] * vdd
    return f"""gielink-ladder s-parameters for the model, {range_name} range
.include model_cells.inc
.include model_top.inc
.include {ROOT / 'benches' / 'supply_grid.inc'}

* supply, reference and range pin, ports as in benches/sparams.sp
vsupply supply 0 {{vdd}}
iiref vss iref dc {{iref}}
vrange rdrive vss dc {level:g}
rrange rdrive range 1k
vp1 p1 vss dc 0 ac 1
rp1 p1 in 50
vp2 p2 vcc dc 0 ac 0
rp2 p2 out 50

xdut in out vcc vss iref range pd ref trim gielink
.nodeset v(xdut.xcore.vb)=0.95 v(xdut.xcore.vcas)=1.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(in) v(p2) v(out) v(vcc) v(vss)
ac {AMPLIFIER_SWEEP}
wrdata {range_name}/sparams_drive1.txt v(p1,vss) v(in,vss) v(p2,vcc) v(out,vcc)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac {AMPLIFIER_SWEEP}
wrdata {range_name}/sparams_drive2.txt v(p1,vss) v(in,vss) v(p2,vcc) v(out,vcc)
.endc
.end
"""


def lines_deck(line_caps):
    sizes = sorted(set(line_caps.values()))
    lines = ["gielink-ladder line capacitors of the netlist for the model", ".include model_cells.inc", ""]
    for index, (width, length) in enumerate(sizes):
        lines += [f"vcap{index} top{index} 0 dc 0 ac 0", f"xcap{index} top{index} 0 cap_cmim w={width:g} l={length:g}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index in range(len(sizes)):
        lines += [f"alter @vcap{index}[acmag] = 1", "ac lin 1 1e9 1e9",
                  f"let cap = -imag(i(vcap{index})) / (2 * pi * 1e9)",
                  f"echo capacitor{index} = $&cap >> capacitors.txt",
                  f"alter @vcap{index}[acmag] = 0", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), sizes


def grid_inductance(path=ROOT / "benches" / "supply_grid.inc"):
    """Loop inductance of the supply-grid model: its vcc and vss inductors in series."""
    inductors = [fields for fields in (line.split() for line in logical_lines(Path(path).read_text()))
                 if fields[0].lower().startswith("l")]
    if len(inductors) != 2:
        raise NetlistError(f"{path}: expected one inductor in vcc and one in vss, found {len(inductors)}")
    return sum(spice_number(fields[3]) for fields in inductors)


# runs

def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi = sorted(kit.glob("*.osdi"))
    if not osdi:
        raise FigureError(f"no OSDI models under {kit} (is PDK_ROOT set?)")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n"


FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector"
                     r"|warning from checkvalid|upper limit|lower limit|singular matrix", re.I | re.M)


def simulate(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    log_name = deck_name.replace(".sp", ".log")
    try:
        process = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                                 timeout=TIMEOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except subprocess.TimeoutExpired:
        raise FigureError(f"{deck_name}: ngspice ran past {TIMEOUT} s") from None
    except FileNotFoundError:
        raise FigureError("ngspice is not on PATH") from None
    log = process.stdout + process.stderr
    (folder / log_name).write_text(log)
    bad = FAILURE.search(log)
    if process.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {process.returncode}"
        raise FigureError(f"{deck_name} failed ({reason}), see {folder / log_name}")


def read_admittances(folder, range_name):
    """Y (f, port, port) of the core: current into port i with port j driven by 1 V."""
    columns, frequency = [], None
    for driven in PORTS:
        data = spicedata.read(folder / f"y_{range_name}_{driven}.txt")
        names = [f"i(v{node})" for node in PORTS]
        missing = [name for name in names if name not in data]
        if missing:
            raise FigureError(f"y_{range_name}_{driven}.txt lacks {missing}")
        if frequency is None:
            frequency = data["frequency"]
        elif len(data["frequency"]) != len(frequency) or not np.allclose(data["frequency"], frequency):
            raise FigureError(f"y_{range_name}_{driven}.txt is on another frequency sweep")
        columns.append(np.array([-data[name] for name in names]).T)
    return frequency, np.stack(columns, axis=2)


OP_VALUE = re.compile(r"^\s*(@q\.xdut\.(\w+)\.qnpn13g2\[(\w+)\]|v\(xdut\.(\w+)\))\s*=\s*(\S+)\s*$", re.I)
OP_MODEL = re.compile(r"^\s*(rbx|re|xrb|xre|tnom)\s+(\S+)\s*$", re.I)


def read_operating_point(path, cells, temperature):
    """Noise parameters of each cell from the op file of model_core.sp."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise FigureError(f"{path}: file not found")
    devices, current = {}, None
    for line in text.splitlines():
        match = OP_VALUE.match(line)
        if match:
            value = float(match.group(5))
            if match.group(2):
                current = devices.setdefault(match.group(2).lower(), {})
                current[match.group(3).lower()] = value
            elif current is not None:
                current["emitter_v"] = value
            continue
        match = OP_MODEL.match(line)
        if match and current is not None:
            current[match.group(1).lower()] = float(match.group(2))

    kelvin = temperature + model.ZERO_CELSIUS
    parameters = []
    for k in sorted(cells):
        total = {"collector_current": 0.0, "base_current": 0.0, "intrinsic_transconductance": 0.0}
        loop_conductance = 0.0
        for device in cells[k]["devices"]:
            values = devices.get(device["name"])
            needed = ("ic", "ib", "gm", "gx", "emitter_v", "rbx", "re", "xrb", "xre", "tnom")
            if values is None or any(key not in values for key in needed):
                raise FigureError(f"{path}: operating point of {device['name']} incomplete")
            if values["ic"] <= 0 or values["gm"] <= 0 or values["gx"] <= 0:
                raise FigureError(f"{path}: {device['name']} is not conducting")
            ratio = kelvin / (values["tnom"] + model.ZERO_CELSIUS)
            degeneration = values["emitter_v"] / (values["ic"] + values["ib"])
            loop = (values["rbx"] * ratio ** values["xrb"] + 1 / values["gx"]
                    + values["re"] * ratio ** values["xre"] + degeneration)
            total["collector_current"] += values["ic"]
            total["base_current"] += values["ib"]
            total["intrinsic_transconductance"] += values["gm"]
            loop_conductance += 1 / loop
        total["base_resistance"] = 1 / loop_conductance
        parameters.append(total)
    return parameters


# fits

FIT_TOP = 60e9
CHECK_BAND = (1e7, 40e9)
FIT_TOLERANCE = 0.1


def fit(name, shape, start, frequency, data, top=FIT_TOP, check=CHECK_BAND):
    """Least squares on the relative complex error, with positive parameters."""
    from scipy.optimize import least_squares

    inside = frequency <= top
    omega, target = 2 * np.pi * frequency[inside], data[inside]

    def residual(logs):
        error = (shape(np.exp(logs), omega) - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log(start), method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    values = np.exp(result.x)
    inside = (frequency >= check[0]) & (frequency <= check[1])
    error = np.max(np.abs(shape(values, 2 * np.pi * frequency[inside]) - data[inside]) / np.abs(data[inside]))
    if not result.success or not np.all(np.isfinite(values)) or error > FIT_TOLERANCE:
        raise FigureError(f"fit of {name} failed: worst relative error {error:.3g} "
                          f"from {check[0]:g} to {check[1]:g} Hz ({result.message})")
    return values, float(error)


def base_shape(x, omega):
    cell = model.Cell(line_capacitance=x[0], coupling_capacitance=x[1], base_conductance=x[2],
                      base_capacitance=x[3], base_series_resistance=x[4], **UNUSED_FORWARD, **UNUSED_REST)
    return cell.base_tap(omega)


UNUSED_FORWARD = {"transconductance": 0.0, "delay": 0.0, "pole": 0.0}
UNUSED_REST = {"collector_conductance": 0.0, "collector_capacitance": 0.0, "collector_series_resistance": 0.0,
               "reverse_capacitance": 0.0, "line_capacitor": 0.0, "collector_current": 0.0,
               "base_current": 0.0, "intrinsic_transconductance": 1.0, "base_resistance": 0.0,
               "rail_capacitance": 0.0}


def fit_cell(frequency, y, k, noise, line_capacitor):
    b, c = PORTS.index(f"b{k}"), PORTS.index(f"c{k}")
    omega = 2 * np.pi * frequency
    base, base_error = fit(f"base tap b{k}", base_shape, [100e-15, 2.4e-12, 2.5e-4, 100e-15, 30.0],
                           frequency, y[:, b, b])
    base_keys = dict(zip(("line_capacitance", "coupling_capacitance", "base_conductance", "base_capacitance",
                          "base_series_resistance"), base))

    def forward_shape(x, omega):
        cell = model.Cell(**base_keys, transconductance=x[0], delay=x[1], pole=x[2], **UNUSED_REST)
        return cell.forward(omega)

    start_gm = float(np.abs(y[np.argmin(np.abs(frequency - 1e9)), c, b]))
    forward, forward_error = fit(f"transadmittance of cell {k}", forward_shape, [start_gm, 3e-12, 1e-12],
                                 frequency, y[:, c, b])

    def collector_shape(x, omega):
        return x[0] + 1j * omega * x[1] / (1 + 1j * omega * x[2] * x[1])

    # below 100 MHz the collector tap is a few uS against the line's 25 ohms, and the
    # cascode's base network bends it there
    collector, collector_error = fit(f"collector tap c{k}", collector_shape, [1e-5, 200e-15, 1.0],
                                     frequency, y[:, c, c], check=(1e8, CHECK_BAND[1]))
    band = (frequency >= 1e9) & (frequency <= 20e9)
    reverse = float(np.mean(np.abs(y[band, b, c].imag) / omega[band]))
    # the collector-line capacitor, which the model hangs from vcc
    vcc = PORTS.index("vcc")
    rail_capacitance = float(np.mean(-y[band, c, vcc].imag / omega[band]))
    if rail_capacitance < 0:
        raise FigureError(f"collector tap c{k} shows {rail_capacitance * 1e15:.3g} fF to vcc")
    cell = dict(base_keys, transconductance=forward[0], delay=forward[1], pole=forward[2],
                collector_conductance=collector[0], collector_capacitance=collector[1],
                collector_series_resistance=collector[2], reverse_capacitance=reverse,
                line_capacitor=line_capacitor, rail_capacitance=rail_capacitance, **noise)
    errors = {"base": base_error, "forward": forward_error, "collector": collector_error}
    return {key: float(value) for key, value in cell.items()}, errors


def fit_termination(frequency, y, node):
    index = PORTS.index(node)
    band = (frequency >= 1e9) & (frequency <= 20e9)
    data = y[:, index, index]
    omega = 2 * np.pi * frequency
    return {"conductance": float(np.mean(data[band].real)),
            "capacitance": float(np.mean(data[band].imag / omega[band]))}


def fit_rail(frequency, y, inductance):
    vcc = PORTS.index("vcc")
    # the back termination and the collector-line capacitors hang from vcc, and the
    # model places them itself
    data = y[:, vcc, vcc] + sum(y[:, vcc, PORTS.index(node)] for node in ["ct"] + COLLECTOR_TAPS)

    def shape(x, omega):
        return model.Rail(x[0], x[1], x[2], x[3], 1.0).core(omega)

    values, error = fit("vcc decoupling", shape, [3e-4, 0.5e-12, 3.0, 26e-12], frequency, data)
    return dict(zip(("conductance", "capacitance", "damping_resistance", "decoupling_capacitance"),
                    map(float, values)), grid_inductance=inductance), error


# bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FigureError(f"{', '.join(missing)} not set: the model bench runs under signoff")
    return {name: os.environ[name] for name in names}


def characterise(folder, header, netlist, vdd, temperature, corner):
    """Simulate the core, fit the model's parameters and write model_params.json."""
    cells, line_caps, wiring = read_core(Path(netlist).read_text())
    base_coils, collector_coils = read_coils()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "model_cells.inc").write_text(include_text(header, netlist))
    (folder / "model_top.inc").write_text(top_text())

    deck, sizes = lines_deck(line_caps)
    simulate(folder, "model_lines.sp", deck)
    values = {}
    for line in (folder / "capacitors.txt").read_text().splitlines():
        name, _, number = line.partition("=")
        values[name.strip()] = float(number)
    capacitance = {size: values[f"capacitor{index}"] for index, size in enumerate(sizes)}

    parameters = {"corner": corner, "temperature_c": temperature, "vdd": vdd,
                  "coils": {"base": [[coil.inductance, coil.resistance] for coil in base_coils],
                            "collector": [[coil.inductance, coil.resistance] for coil in collector_coils]},
                  "ranges": {}, "fit_errors": {}}
    for range_name in RANGES:
        simulate(folder, f"model_core_{range_name}.sp", core_deck(cells, range_name, vdd))
        frequency, y = read_admittances(folder, range_name)
        noise = read_operating_point(folder / f"op_{range_name}.txt", cells, temperature)
        fitted, errors = [], {}
        for k in range(1, CELLS + 1):
            tap = f"b{k}"
            cell, cell_errors = fit_cell(frequency, y, k, noise[k - 1], capacitance[line_caps[tap]] + wiring[tap])
            fitted.append(cell)
            errors.update({f"{name}_{k}": error for name, error in cell_errors.items()})
        rail, errors["rail"] = fit_rail(frequency, y, grid_inductance())
        parameters["ranges"][range_name] = {
            "cells": fitted,
            "base_termination": fit_termination(frequency, y, "bt"),
            "collector_termination": fit_termination(frequency, y, "ct"),
            "rail": rail}
        parameters["fit_errors"][range_name] = errors
    model.save_parameters(parameters, folder / model.PARAMETER_FILE)
    return parameters


def agreement(folder, parameters):
    """Worst |S21| difference in dB over the band and both ranges, with the model's Touchstone files."""
    worst_error = {}
    for range_name in RANGES:
        os.makedirs(folder / range_name, exist_ok=True)
        simulate(folder, f"model_amplifier_{range_name}.sp", amplifier_deck(range_name, parameters["vdd"]))
        transistors = sparams.network(folder / range_name)
        amplifier = model.amplifier(parameters, range_name)
        predicted = amplifier.network(transistors.f)
        transistors.write_touchstone(filename=f"transistors_{range_name}", dir=str(folder), form="ri")
        predicted.write_touchstone(filename=f"model_{range_name}", dir=str(folder), form="ri")
        band = (transistors.f >= AGREEMENT_BAND[0]) & (transistors.f <= AGREEMENT_BAND[1])
        if np.count_nonzero(band) < 10:
            raise FigureError("the amplifier sweep holds too few points in the agreement band")
        error = 20 * np.log10(np.abs(predicted.s[band, 1, 0]) / np.abs(transistors.s[band, 1, 0]))
        worst_error[range_name] = float(np.max(np.abs(error)))
    return worst_error


def measure(argv=None):
    arguments = parser(__doc__.splitlines()[0])
    arguments.parse_args(argv)
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"]).resolve()
    if not folder.is_dir():
        raise FigureError(f"run folder {folder} does not exist")
    parameters = characterise(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                              float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_TEMP"]),
                              settings["SIGNOFF_CORNER"])
    errors = agreement(folder, parameters)
    report({"s21_error_db": max(errors.values()),
            "s21_error_high_db": errors["high"],
            "s21_error_low_db": errors["low"]})


def main(argv=None):
    return command("modelbench", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
