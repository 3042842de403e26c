"""Model of gielink-ladder: two lumped lines coupled by transadmittance cells.

Each line is a ladder of coils (series L with the loss that gives Q = 15 at
10 GHz) between nodes that carry a shunt admittance: a port or a termination
at each end and a tap at every cell.  Section by section

    T_coil = [[1, R + jwL], [0, 1]],    T_tap = [[1, 0], [Y, 1]]

and the node impedance matrix of a line comes from the cascades towards its
two ends.  The cells couple the lines: cell k draws y_f V(b_k) from collector
tap c_k and y_r V(c_k) from base tap b_k, so with Z_L the two lines side by
side and Y_C the cells

    V = (1 + Z_L Y_C)^-1 Z_L J = Z J

for node currents J.  The back termination, the load and the collector-line
capacitors (C_v of each collector tap) return to vcc, a node of its own that
holds the core's decoupling beside the loop inductance of the supply grid,
and enter Y_C as admittances between their nodes and vcc.
Port 1 is the first node of the base line against vss, port 2 the last node
of the collector line against vcc, both loaded by 50 ohms, and the two-port
follows as Y = Z_ports^-1 - 1/50, which scikit-rf turns into S.

Cell k behind its base tap: the coupling capacitor C_c into the base node,
which holds G_bi and C_bi through R_x; the line capacitor C_t across the tap;
a transconductance with delay driven by the base node

    Y_in = 1 / (1/(jw C_c) + 1/Y_bi),    Y_bi = G_bi + jw C_bi / (1 + jw R_x C_bi)
    Y_b  = jw C_t + Y_in
    y_f  = g_m (Y_in / Y_bi) exp(-jw tau) / (1 + jw tau_p)
    Y_c  = G_c + jw C_c' / (1 + jw R_c C_c'),    y_r = jw C_r

Noise, each source a node current vector carried through Z to the output:
thermal noise of the terminations (4kT G) and of the coil losses (4kT R, as
a series source), and for each cell a series voltage at its input,

    e_n^2 = 4kT R_b + 2q I_C / g_mi^2

with R_b the base loop resistance (base, emitter and degeneration) and g_mi
the devices' own transconductance, and the base shot noise 2q I_B at the tap.
The noise factor is that of benches/noise.sp: the load is noiseless and the
source stands at 290 K.

The eye repeats a PRBS through S21 by Fourier series: harmonic m of a
pattern of N bits holds FFT(levels)[m mod N] times the spectra of one bit
and of one linear edge.
"""
import argparse
import json
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
import skrf

from . import FigureError, command, prbs, report, worst

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
ZERO_CELSIUS = 273.15
PORT = 50.0

GAIN_FREQUENCY = 1e9
NOISE_FREQUENCY = 5e9
BAND = np.logspace(8, math.log10(60e9), 321)

# eye of the eye bench, with a longer pattern
AMPLITUDE = 0.04
SAMPLES_PER_UI = 16
LONGEST_PATTERN = 2 ** 20
SETTLED_RUN = 4
PRBS_TAPS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}

CELL_KEYS = ("line_capacitance", "coupling_capacitance", "base_conductance", "base_capacitance",
             "base_series_resistance", "transconductance", "delay", "pole",
             "collector_conductance", "collector_capacitance", "collector_series_resistance",
             "reverse_capacitance", "line_capacitor", "collector_current", "base_current",
             "intrinsic_transconductance", "base_resistance", "rail_capacitance")
NONNEGATIVE = {"base_conductance", "base_series_resistance", "delay", "pole", "collector_series_resistance",
               "reverse_capacitance", "collector_conductance", "rail_capacitance"}


class ParameterError(FigureError):
    """A parameter file that is missing, truncated or garbled."""


@dataclass(frozen=True)
class Coil:
    inductance: float
    resistance: float

    def impedance(self, omega):
        return self.resistance + 1j * omega * self.inductance


@dataclass(frozen=True)
class Termination:
    conductance: float
    capacitance: float

    def admittance(self, omega):
        return self.conductance + 1j * omega * self.capacitance


@dataclass(frozen=True)
class Cell:
    line_capacitance: float
    coupling_capacitance: float
    base_conductance: float
    base_capacitance: float
    base_series_resistance: float
    transconductance: float
    delay: float
    pole: float
    collector_conductance: float
    collector_capacitance: float
    collector_series_resistance: float
    reverse_capacitance: float
    line_capacitor: float
    collector_current: float
    base_current: float
    intrinsic_transconductance: float
    base_resistance: float
    rail_capacitance: float = 0.0

    def base_node(self, omega):
        c = self.base_capacitance
        return self.base_conductance + 1j * omega * c / (1 + 1j * omega * self.base_series_resistance * c)

    def input(self, omega):
        return 1 / (1 / (1j * omega * self.coupling_capacitance) + 1 / self.base_node(omega))

    def base_tap(self, omega):
        return 1j * omega * self.line_capacitance + self.input(omega)

    def forward(self, omega):
        divider = self.input(omega) / self.base_node(omega)
        return (self.transconductance * divider * np.exp(-1j * omega * self.delay)
                / (1 + 1j * omega * self.pole))

    def collector_tap(self, omega):
        c = self.collector_capacitance
        return (self.collector_conductance
                + 1j * omega * c / (1 + 1j * omega * self.collector_series_resistance * c))

    def reverse(self, omega):
        return 1j * omega * self.reverse_capacitance

    def series_noise(self, temperature):
        """e_n^2 in V^2/Hz at the cell's input."""
        return (4 * BOLTZMANN * temperature * self.base_resistance
                + 2 * CHARGE * self.collector_current / self.intrinsic_transconductance ** 2)

    def shunt_noise(self):
        return 2 * CHARGE * self.base_current


def coil_section(z):
    section = np.zeros(z.shape + (2, 2), dtype=complex)
    section[..., 0, 0] = section[..., 1, 1] = 1
    section[..., 0, 1] = z
    return section


def tap_section(y):
    section = np.zeros(y.shape + (2, 2), dtype=complex)
    section[..., 0, 0] = section[..., 1, 1] = 1
    section[..., 1, 0] = y
    return section


def line_impedance(coils, shunts, omega):
    """Node impedance matrix (f, n, n) of a ladder with n nodes and n - 1 coils.

    Looking right from node m past its own shunt, T_R(m) = T_coil(m+1) T_tap(m+1) T_R(m+1)
    with T_R(last) = 1; the far end is open, so Y_R(m) = C/A of T_R(m), and the
    voltage of a node right of a driven node k falls as A(T_R(m)) / A(T_R(k)).
    The left side is the mirror image.
    """
    count = len(shunts)
    if len(coils) != count - 1:
        raise ValueError(f"{count} nodes need {count - 1} coils, got {len(coils)}")
    identity = np.broadcast_to(np.eye(2, dtype=complex), omega.shape + (2, 2))

    right = [None] * count
    right[-1] = identity
    for m in range(count - 2, -1, -1):
        right[m] = coil_section(coils[m].impedance(omega)) @ tap_section(shunts[m + 1]) @ right[m + 1]
    left = [None] * count
    left[0] = identity
    for m in range(1, count):
        left[m] = coil_section(coils[m - 1].impedance(omega)) @ tap_section(shunts[m - 1]) @ left[m - 1]

    impedance = np.empty(omega.shape + (count, count), dtype=complex)
    for k in range(count):
        looking = shunts[k] + right[k][..., 1, 0] / right[k][..., 0, 0] + left[k][..., 1, 0] / left[k][..., 0, 0]
        own = 1 / looking
        for m in range(count):
            if m >= k:
                ratio = right[m][..., 0, 0] / right[k][..., 0, 0]
            else:
                ratio = left[m][..., 0, 0] / left[k][..., 0, 0]
            impedance[..., m, k] = own * ratio
    return impedance


def thermal_shunt(node, conductance, temperature):
    """Thermal noise of a conductance from ``node`` to the reference."""
    return 4 * BOLTZMANN * temperature * conductance, [(node, 1)]


def thermal_series(coil, start, end, omega, temperature):
    """Thermal noise of a coil's loss as a series source, seen as currents into its two nodes."""
    through = 1 / coil.impedance(omega)
    return 4 * BOLTZMANN * temperature * coil.resistance, [(start, -through), (end, through)]


def output_noise(z_out, density, entries):
    """Output noise density of one source whose node currents are ``entries`` times its own."""
    currents = np.zeros(z_out.shape, dtype=complex)
    for node, value in entries:
        currents[..., node] += value
    return density * np.abs(np.einsum("fn,fn->f", z_out, currents)) ** 2


def noise_factor(z_out, sources, source_node, resistance=PORT):
    """F against a source resistance at T0 driving ``source_node``; ``z_out`` is (f, nodes)."""
    internal = sum(output_noise(z_out, density, entries) for density, entries in sources)
    source = output_noise(z_out, 4 * BOLTZMANN * T0 / resistance, [(source_node, 1)])
    return 1 + internal / source


@dataclass(frozen=True)
class Rail:
    """The chip's vcc against vss: core decoupling beside the supply grid's inductance."""
    conductance: float
    capacitance: float
    damping_resistance: float
    decoupling_capacitance: float
    grid_inductance: float

    def core(self, omega):
        decoupling = 1 / (self.damping_resistance + 1 / (1j * omega * self.decoupling_capacitance))
        return self.conductance + 1j * omega * self.capacitance + decoupling

    def admittance(self, omega):
        return self.core(omega) + 1 / (1j * omega * self.grid_inductance)


@dataclass
class Amplifier:
    base_coils: list
    collector_coils: list
    cells: list
    base_termination: Termination
    collector_termination: Termination
    rail: Rail = None
    temperature: float = 300.15

    def __post_init__(self):
        if len(self.base_coils) != len(self.cells) + 1 or len(self.collector_coils) != len(self.cells) + 1:
            raise ValueError("each line needs one coil more than there are cells")

    # nodes: in, b1..bn, bt, then ct, c1..cn, out, then vcc when the rail is modelled
    @property
    def line_nodes(self):
        return len(self.cells) + 2

    @property
    def size(self):
        return 2 * self.line_nodes + (1 if self.rail else 0)

    def base_index(self, k):
        return 1 + k

    def collector_index(self, k):
        return self.line_nodes + 1 + k

    @property
    def output(self):
        return 2 * self.line_nodes - 1

    @property
    def back(self):
        return self.line_nodes

    def output_vector(self):
        """Port 2 as a node vector: out against vcc."""
        vector = np.zeros(self.size)
        vector[self.output] = 1
        if self.rail:
            vector[-1] = -1
        return vector

    def impedance(self, frequency):
        """Node impedance matrix Z (f, nodes, nodes) with both ports loaded by 50 ohms."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        ones = np.ones_like(omega, dtype=complex)
        half = self.line_nodes
        back = self.collector_termination.admittance(omega) * ones
        base = line_impedance(self.base_coils,
                              [ones / PORT] + [cell.base_tap(omega) for cell in self.cells]
                              + [self.base_termination.admittance(omega) * ones], omega)
        collector = line_impedance(self.collector_coils,
                                   [back] + [cell.collector_tap(omega) for cell in self.cells] + [ones / PORT],
                                   omega)
        lines = np.zeros(omega.shape + (self.size, self.size), dtype=complex)
        lines[..., :half, :half] = base
        lines[..., half:2 * half, half:2 * half] = collector

        coupling = np.zeros_like(lines)
        for k, cell in enumerate(self.cells):
            b, c = self.base_index(k), self.collector_index(k)
            coupling[..., c, b] = cell.forward(omega)
            coupling[..., b, c] = cell.reverse(omega)

        # back termination, load and collector-line capacitors return to vcc rather than to vss
        returns = [(self.back, back), (self.output, ones / PORT)]
        returns += [(self.collector_index(k), 1j * omega * cell.rail_capacitance) for k, cell in enumerate(self.cells)]
        if self.rail:
            rail = self.size - 1
            lines[..., rail, rail] = 1 / self.rail.admittance(omega)
            for node, admittance in returns:
                coupling[..., node, rail] -= admittance
                coupling[..., rail, node] -= admittance
                coupling[..., rail, rail] += admittance
        return np.linalg.solve(np.eye(self.size) + lines @ coupling, lines)

    def port_impedance(self, frequency):
        ports = np.zeros((self.size, 2))
        ports[0, 0] = 1
        ports[:, 1] = self.output_vector()
        return ports.T @ self.impedance(frequency) @ ports

    def network(self, frequency):
        y = np.linalg.inv(self.port_impedance(frequency)) - np.eye(2) / PORT
        return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency), unit="Hz"),
                            s=skrf.network.y2s(y, z0=PORT), z0=PORT)

    def s21(self, frequency):
        """S21 from the terminated node impedances, 2 Z(port 2, port 1) / 50."""
        return 2 * self.port_impedance(frequency)[..., 1, 0] / PORT

    def noise_sources(self, omega):
        """(power spectral density, node currents) of every independent source inside the amplifier."""
        half = self.line_nodes
        back_return = [(self.size - 1, -1)] if self.rail else []
        sources = [thermal_shunt(half - 1, self.base_termination.conductance, self.temperature),
                   (thermal_shunt(half, self.collector_termination.conductance, self.temperature)[0],
                    [(half, 1)] + back_return)]
        for offset, coils in ((0, self.base_coils), (half, self.collector_coils)):
            sources += [thermal_series(coil, offset + m, offset + m + 1, omega, self.temperature)
                        for m, coil in enumerate(coils)]
        for k, cell in enumerate(self.cells):
            b, c = self.base_index(k), self.collector_index(k)
            cell_input = cell.base_tap(omega) - 1j * omega * cell.line_capacitor
            sources.append((cell.series_noise(self.temperature), [(b, -cell_input), (c, -cell.forward(omega))]))
            sources.append((cell.shunt_noise(), [(b, 1)]))
        return sources

    def noise_factor(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        omega = 2 * np.pi * frequency
        z_out = np.einsum("n,fnm->fm", self.output_vector(), self.impedance(frequency))
        return noise_factor(z_out, self.noise_sources(omega), source_node=0)

    def noise_figure_db(self, frequency):
        return 10 * np.log10(self.noise_factor(frequency))


# parameter file

PARAMETER_FILE = "model_params.json"
RANGES = ("high", "low")


def save_parameters(parameters, path):
    text = json.dumps(parameters, indent=1, sort_keys=True) + "\n"
    load_parameters_text(text, path)
    with open(path, "w", encoding="ascii") as stream:
        stream.write(text)


def load_parameters(path):
    try:
        with open(path, "r", encoding="ascii") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise ParameterError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise ParameterError(f"{path}: not an ASCII file") from None
    return load_parameters_text(text, path)


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number ({value!r})")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be positive ({value!r})")
    if value < 0:
        raise ParameterError(f"{where} must not be negative ({value!r})")
    return float(value)


def _keys(table, keys, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is not a table")
    missing = [key for key in keys if key not in table]
    extra = [key for key in table if key not in keys]
    if missing or extra:
        raise ParameterError(f"{where}: missing {missing}, unknown {extra}")


def load_parameters_text(text, path="parameters"):
    """Parameters from the text of a parameter file, with every value checked."""
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not a whole parameter file ({error})") from None
    _keys(parameters, ("corner", "temperature_c", "vdd", "coils", "ranges", "fit_errors"), path)
    _number(parameters["temperature_c"] + ZERO_CELSIUS, f"{path}: temperature_c")
    _number(parameters["vdd"], f"{path}: vdd")
    _keys(parameters["coils"], ("base", "collector"), f"{path}: coils")
    _keys(parameters["ranges"], RANGES, f"{path}: ranges")
    count = None
    for range_name in RANGES:
        where = f"{path}: ranges.{range_name}"
        table = parameters["ranges"][range_name]
        _keys(table, ("cells", "base_termination", "collector_termination", "rail"), where)
        cells = table["cells"]
        if not isinstance(cells, list) or not cells:
            raise ParameterError(f"{where}.cells holds no cell")
        count = count or len(cells)
        if len(cells) != count:
            raise ParameterError(f"{where}.cells holds {len(cells)} cells, the other range {count}")
        for index, cell in enumerate(cells):
            _keys(cell, CELL_KEYS, f"{where}.cells[{index}]")
            for key in CELL_KEYS:
                _number(cell[key], f"{where}.cells[{index}].{key}", positive=key not in NONNEGATIVE)
        for name in ("base_termination", "collector_termination"):
            _keys(table[name], ("conductance", "capacitance"), f"{where}.{name}")
            _number(table[name]["conductance"], f"{where}.{name}.conductance")
            _number(table[name]["capacitance"], f"{where}.{name}.capacitance", positive=False)
        _keys(table["rail"], ("conductance", "capacitance", "damping_resistance", "decoupling_capacitance",
                              "grid_inductance"), f"{where}.rail")
        for key, value in table["rail"].items():
            _number(value, f"{where}.rail.{key}", positive=key not in ("conductance", "capacitance"))
    for line in ("base", "collector"):
        coils = parameters["coils"][line]
        if not isinstance(coils, list) or len(coils) != count + 1:
            raise ParameterError(f"{path}: coils.{line} must hold {count + 1} coils")
        for index, coil in enumerate(coils):
            if not isinstance(coil, list) or len(coil) != 2:
                raise ParameterError(f"{path}: coils.{line}[{index}] is not [inductance, resistance]")
            _number(coil[0], f"{path}: coils.{line}[{index}] inductance")
            _number(coil[1], f"{path}: coils.{line}[{index}] resistance", positive=False)
    return parameters


def amplifier(parameters, range_name, cells=None):
    """Amplifier of one range; ``cells`` repeats the mean cell that many times on lines of the same section."""
    table = parameters["ranges"][range_name]
    base = [Coil(*coil) for coil in parameters["coils"]["base"]]
    collector = [Coil(*coil) for coil in parameters["coils"]["collector"]]
    fitted = [Cell(**cell) for cell in table["cells"]]
    if cells is not None:
        if cells < 1:
            raise FigureError("at least one cell is needed")
        mean = Cell(**{key: float(np.mean([cell[key] for cell in table["cells"]])) for key in CELL_KEYS})
        fitted = [mean] * cells
        base = [base[0]] + [base[1]] * (cells - 1) + [base[-1]]
        collector = [collector[0]] + [collector[1]] * (cells - 1) + [collector[-1]]
    return Amplifier(base, collector, fitted,
                     Termination(**table["base_termination"]), Termination(**table["collector_termination"]),
                     Rail(**table["rail"]), parameters["temperature_c"] + ZERO_CELSIUS)


# figures

def gain_db(amplifier, frequency=GAIN_FREQUENCY):
    return float(20 * np.log10(np.abs(amplifier.s21(np.array([frequency])))[0]))


def bandwidth(amplifier, band=BAND):
    s21_db = 20 * np.log10(np.abs(amplifier.s21(band)))
    gain = worst.value_at(band, s21_db, GAIN_FREQUENCY)
    return worst.first_fall(band, s21_db, gain - 3.0, GAIN_FREQUENCY)


def prbs_bits(order, length=None):
    """PRBS of x^order + x^tap + 1 from the all-ones state, one period or LONGEST_PATTERN bits."""
    if order not in PRBS_TAPS:
        raise FigureError(f"PRBS{order} is not offered, only {sorted(PRBS_TAPS)}")
    width, tap = PRBS_TAPS[order]
    length = length or min(2 ** width - 1, LONGEST_PATTERN)
    state = (1 << width) - 1
    bits = np.empty(length, dtype=np.int8)
    for n in range(length):
        bit = ((state >> (width - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & ((1 << width) - 1)
        bits[n] = bit
    return bits


def pattern_response(amplifier, bits, samples=SAMPLES_PER_UI, ui=prbs.UI, edge=prbs.EDGE,
                     amplitude=AMPLITUDE):
    """Output voltage over one period of a repeated pattern, ``samples`` points a bit.

    The source's EMF is +/-amplitude with linear edges.  Harmonic m of the
    period holds FFT(levels)[m mod N] times the box of one bit and the box of
    one edge, and the output is S21/2 of the EMF into the matched load.
    """
    count = len(bits)
    levels = amplitude * (2.0 * np.asarray(bits, dtype=float) - 1.0)
    frequency = np.fft.rfftfreq(count * samples, d=ui / samples)
    harmonics = np.fft.fft(levels)[np.arange(len(frequency)) % count]
    shape = (np.sinc(frequency * ui) * np.exp(-1j * np.pi * frequency * ui)
             * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * edge))
    gain = np.zeros(len(frequency), dtype=complex)
    gain[1:] = s21_on(amplifier, frequency[1:]) / 2
    return np.fft.irfft(samples * harmonics * shape * gain, n=count * samples)


def s21_on(amplifier, frequency, points=4000):
    """S21 on a long grid, interpolated from ``points`` points with the delay taken out."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) <= points:
        return amplifier.s21(frequency)
    grid = np.unique(np.concatenate([np.geomspace(frequency[0], 1e9, points // 4),
                                     np.linspace(1e9, frequency[-1], points)]))
    response = amplifier.s21(grid)
    phase = np.unwrap(np.angle(response))
    magnitude = np.log(np.abs(response))
    return np.exp(np.interp(frequency, grid, magnitude) + 1j * np.interp(frequency, grid, phase))


def settled(bits, run=SETTLED_RUN):
    """Marks the last bit of every run of at least ``run`` equal bits of a repeated pattern."""
    bits = np.asarray(bits, dtype=bool)
    marks = np.roll(bits, -1) != bits
    for back in range(1, run):
        marks &= np.roll(bits, back) == bits
    return marks


def eye_opening(output, bits, samples=SAMPLES_PER_UI, latencies=range(0, 12), run=SETTLED_RUN):
    """Best vertical opening in percent of the settled step, as gielink.eye defines it.

    Returns the opening and (polarity, latency in bits, phase in samples, step).
    """
    bits = np.asarray(bits, dtype=bool)
    count = len(bits)
    grid = np.asarray(output).reshape(count, samples)
    marks = settled(bits, run)
    best = None
    for polarity in (1, -1):
        for latency in latencies:
            ones = np.roll(bits, latency)
            ends = np.roll(marks, latency)
            for phase in range(samples):
                values = polarity * grid[:, phase]
                opening = values[ones].min() - values[~ones].max()
                step = values[ones & ends].mean() - values[~ones & ends].mean()
                if step > 0 and (best is None or opening / step > best[0] / best[4]):
                    best = (opening, polarity, latency, phase, step)
    if best is None:
        raise FigureError("the pattern gives no positive settled step")
    return 100 * best[0] / best[4], best[1:]


def gain_bandwidth(parameters, range_name, counts=range(1, 13)):
    """Rows of (cells, S21 at 1 GHz in dB, -3 dB bandwidth in Hz, gain times bandwidth in Hz)."""
    rows = []
    for count in counts:
        amplifier_n = amplifier(parameters, range_name, cells=count)
        gain = gain_db(amplifier_n)
        corner = bandwidth(amplifier_n, np.logspace(8, math.log10(200e9), 801))
        rows.append((count, gain, corner, 10 ** (gain / 20) * corner))
    return rows


def transistor_point(path):
    """(S21 at 1 GHz in dB, bandwidth in Hz) of a Touchstone file of the transistors."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: file not found")
    network = skrf.Network(str(path))
    s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    gain = worst.value_at(network.f, s21_db, GAIN_FREQUENCY)
    return gain, worst.first_fall(network.f, s21_db, gain - 3.0, GAIN_FREQUENCY)


def plot_gain_bandwidth(rows, path, transistors=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    counts = [row[0] for row in rows]
    axes.plot(counts, [row[3] / 1e9 for row in rows], "o-", label="model, identical cells")
    if transistors is not None:
        gain, corner = transistors
        axes.plot([4], [10 ** (gain / 20) * corner / 1e9], "s", color="black", label="transistors, four cells")
    axes.set_xlabel("number of cells")
    axes.set_ylabel("gain x bandwidth (GHz)")
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(figure)


def plot_eye(output, phase, path, samples=SAMPLES_PER_UI, title=""):
    """Traces of two unit intervals, centred on the sampling phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    output = np.asarray(output) * 1e3
    count = len(output) // samples
    window = np.arange(2 * samples + 1) - samples
    starts = np.arange(0, count, max(1, count // 4000)) * samples + phase
    traces = output[(starts[:, None] + window[None, :]) % len(output)]
    time = window / samples * prbs.UI * 1e12
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(time, traces.T, color="tab:blue", alpha=0.08, linewidth=0.6)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("output (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.4)
    figure.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(figure)


RANGE_NAMES = {"hi": "high", "lo": "low", "high": "high", "low": "low"}


def measure(argv=None):
    arguments = argparse.ArgumentParser(description="Figures of the gielink-ladder model")
    arguments.add_argument("--run", required=True,
                           help="run folder of the model bench, with model_params.json and the transistors' S-parameters")
    arguments.add_argument("--range", default="hi", help="hi or lo")
    arguments.add_argument("--prbs", type=int, default=7, help="7, 15 or 31")
    arguments.add_argument("--out", help="folder for the sweep table and the plots")
    args = arguments.parse_args(argv)
    if args.range.lower() not in RANGE_NAMES:
        raise FigureError(f"RANGE must be hi or lo, not {args.range!r}")
    range_name = RANGE_NAMES[args.range.lower()]
    parameters = load_parameters(os.path.join(args.run, PARAMETER_FILE))
    model = amplifier(parameters, range_name)

    bits = prbs_bits(args.prbs)
    output = pattern_response(model, bits)
    opening, (polarity, latency, phase, step) = eye_opening(output, bits)
    report({"gain_1g_db": gain_db(model),
            "bw_3db_ghz": bandwidth(model) / 1e9,
            "nf_5g_db": float(model.noise_figure_db(NOISE_FREQUENCY)[0]),
            "eye_opening_pct": opening,
            "eye_amplitude_mv": 1e3 * step,
            "eye_bits": str(len(bits))})

    rows = gain_bandwidth(parameters, range_name)
    print(f"gain-bandwidth against cells, {range_name} range, {parameters['corner']}")
    print(f"{'cells':>5} {'gain_db':>8} {'bw_ghz':>7} {'gbw_ghz':>8}")
    for count, gain, corner, product in rows:
        print(f"{count:5d} {gain:8.2f} {corner / 1e9:7.2f} {product / 1e9:8.1f}")
    point = transistor_point(os.path.join(args.run, f"transistors_{range_name}.s2p"))
    if point:
        print(f"transistors, 4 cells: gain {point[0]:.2f} dB, bandwidth {point[1] / 1e9:.2f} GHz, "
              f"gbw {10 ** (point[0] / 20) * point[1] / 1e9:.1f} GHz")
    if args.out:
        os.makedirs(args.out, exist_ok=True)
        with open(os.path.join(args.out, f"gbw_{range_name}.csv"), "w", encoding="ascii") as stream:
            stream.write(f"# generated by gielink/model.py from {args.run}\n")
            stream.write("cells,gain_db,bandwidth_ghz,gbw_ghz\n")
            for count, gain, corner, product in rows:
                stream.write(f"{count},{gain:.4f},{corner / 1e9:.4f},{product / 1e9:.3f}\n")
        plot_gain_bandwidth(rows, os.path.join(args.out, f"gbw_{range_name}.png"), point)
        plot_eye(polarity * output, phase, os.path.join(args.out, f"eye_{range_name}_prbs{args.prbs}.png"),
                 title=f"model, PRBS{args.prbs} at 20 Gb/s, {range_name} range")


def main(argv=None):
    return command("model", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
