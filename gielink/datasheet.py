"""Datasheet of gielink-ladder from signoff sim run folders.

    python3 -m gielink.datasheet --corners build/corners --crossings build/crossings \\
        --model build/model --switching build/range_switch --power-down build/power_down --out doc

writes doc/datasheet.rst and its plots into doc/plots.  Every figure is read
from the run folders and from their spec/values.csv, the limits from the
configuration, and the figures for integration from the Touchstone files
CORNER_high.s2p and CORNER_low.s2p that make corners leaves in its folder.
A folder, file or figure that is missing or unreadable stops the run before
anything is written.
"""
import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass

import gdstk

import skrf

from . import FigureError, command, corners, integration, model, plots, sparams, worst

TYPICAL = "typical"
RANGES = ("high", "low")
NO_RANGE = corners.NO_RANGE
SPREAD_FIGURE = "s21_1g_db"
CORE = "gl_core"
LAYOUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout")
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
FIGURE_IMAGE = re.compile(r"^\.\. figure:: plots/(\S+)$", re.MULTILINE)

# figure, words, unit, format
FIGURES = {
    "sparams": (
        ("s21_1g_db", "S21 at 1 GHz", "dB", ".2f"),
        ("bw_3db_ghz", "-3 dB bandwidth", "GHz", ".1f"),
        ("s11_max_db", "Worst S11, 0.1 to 12 GHz", "dB", ".1f"),
        ("s22_max_db", "Worst S22, 0.1 to 12 GHz", "dB", ".1f"),
        ("k_min", "Least Rollett K, 0.1 to 60 GHz", "", ".2f"),
    ),
    "eye": (
        ("opening_pct", "PRBS7 eye opening at 20 Gb/s, 40 mVpp in", "%", ".1f"),
        ("eye_amplitude_mv", "Settled output step of the eye", "mV", ".1f"),
        ("eye_delay_ps", "Delay from the source edge to the sampling instant", "ps", ".0f"),
        ("eye_polarity", "Output polarity (+1 for a non-inverting output)", "", "+.0f"),
    ),
    "noise": (
        ("nf_5g_db", "Noise figure at 5 GHz", "dB", ".2f"),
    ),
    "compression": (
        ("gain_small_db", "Gain at 2 GHz, -25 dBm in", "dB", ".2f"),
    ),
    "supply": (
        ("idd_ma", "Supply current, IREF not included", "mA", ".2f"),
        ("icell1_ma", "Collector current of cell 1", "mA", ".3f"),
        ("icell2_ma", "Collector current of cell 2", "mA", ".3f"),
        ("icell3_ma", "Collector current of cell 3", "mA", ".3f"),
        ("icell4_ma", "Collector current of cell 4", "mA", ".3f"),
    ),
    "headroom": (
        ("vcb_min_v", "Least VCB of a cell npn13G2, -10 dBm out at 2 GHz", "V", ".3f"),
        ("vce_max_v", "Greatest VCE of a cell npn13G2, -10 dBm out at 2 GHz", "V", ".3f"),
        ("out_swing_v", "Output swing, peak to peak, -10 dBm out at 2 GHz", "V", ".3f"),
    ),
}
BENCH_RANGES = {
    "sparams": RANGES,
    "eye": ("high",),
    "noise": ("high",),
    "compression": ("high",),
    "supply": RANGES,
    "headroom": RANGES,
}

# the supply testbench's own measures in A, which it prints again as the mA figures, and
# the compression points, which the compression testbench reads before each level has
# settled (COMPRESSION_WORDS)
SKIPPED = {"supply": {"idd_avg", "il0", "il1", "il2", "il3", "il4"},
           "compression": {"ip1db_dbm", "op1db_dbm"}}
COMPRESSION_WORDS = [
    "The compression points at 2 GHz are not given. The compression testbench reads each input level",
    "30 to 40 ns after its tone starts, while the cells' rectified base current still charges the",
    "coupling capacitors through the 20 kohm base feeds and lowers the gain, so its figures lie above",
    "the settled compression point. The README, section Results, says how the stretch row on the output",
    "1 dB compression point (at least -10 dBm) stands and names the run that shows it.",
    ""]

MODEL_FIGURES = {
    "model": (
        ("s21_error_db", "Worst difference of model S21 from transistor S21 up to 10 GHz", "dB", ".3f"),
    ),
}
SWITCH_FIGURES = {
    "range_switch": (
        ("switch_to_high_ns", "Switching time from the low to the high range", "ns", ".2f"),
        ("switch_to_low_ns", "Switching time from the high to the low range", "ns", ".2f"),
        ("icell_high_ma", "Collector line current of the four cells, high range", "mA", ".3f"),
        ("icell_low_ma", "Collector line current of the four cells, low range", "mA", ".3f"),
        ("reversal_to_high_pct", "Largest move against the step, low to high range", "%", ".2f"),
        ("reversal_to_low_pct", "Largest move against the step, high to low range", "%", ".2f"),
    ),
}

POWER_DOWN_FIGURES = {
    "power_down": (
        ("idd_pd_ua", "Supply current in power-down, IREF not included", "uA", ".3g"),
        ("s11_pd_max_db", "Worst S11 in power-down, 0.1 to 12 GHz", "dB", ".1f"),
        ("s22_pd_max_db", "Worst S22 in power-down, 0.1 to 12 GHz", "dB", ".1f"),
        ("wake_ns", "Wake-up time, PD falling to cell current within 1%", "ns", ".1f"),
        ("icell_min_ma", "Least cell current after wake-up", "mA", ".3f"),
    ),
}

# figure, words, unit, format, whether a larger value is worse
INTEGRATION_FIGURES = (
    ("flatness_db", "Gain flatness, 0.1 to 12 GHz", "dB", ".2f", True),
    ("delay_spread_ps", "Group delay variation, 0.1 to 12 GHz", "ps", ".1f", True),
)
PAD_CORNERS = (TYPICAL, "slow")
PAD_RAILS = {"in": "vss", "out": "vcc"}

NETLISTS = {"layout": "extracted layout", "schematic": "schematic"}


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    range: str
    sample: int | None
    value: float
    unit: str
    netlist: str


@dataclass
class Line:
    words: str
    unit: str
    form: str
    values: dict
    row: dict | None
    worst: list
    source: str


# inputs

def need_folder(path):
    if not os.path.isdir(path):
        raise FigureError(f"{path}: folder not found")
    return path


def need_file(path):
    if not os.path.isfile(path):
        raise FigureError(f"{path}: file not found")
    return path


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise FigureError(f"{path}: configuration not found") from None
    except tomllib.TOMLDecodeError as error:
        raise FigureError(f"{path}: not a readable TOML file ({error})") from None


def load_project(path):
    """corners.load_config with each corner's own table and the [library] table added."""
    config = corners.load_config(path)
    config["corner_table"] = {}
    config["library"] = {}
    pending = [path]
    while pending:
        data = read_toml(pending.pop())
        includes = data.get("include", [])
        pending += [includes] if isinstance(includes, str) else includes
        for corner in data.get("corner", []):
            config["corner_table"][corner["name"]] = corner
        config["library"].update(data.get("library", {}))
    if not config["corners"]:
        raise FigureError(f"{path}: no corner")
    return config


def split_where(where):
    """Corner, range and sample of the where field of values.csv."""
    words = where.split()
    if not words:
        raise FigureError("where is empty")
    corner, rest = words[0], words[1:]
    sample = None
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise FigureError(f"sample {rest[-1]!r} is not a number")
        sample = int(rest[-1])
        rest = rest[:-2]
    label = NO_RANGE
    for word in rest:
        match = PARAMETER.match(word)
        if not match or match.group(1) != "range_high":
            raise FigureError(f"{word!r} is not range_high=LEVEL")
        try:
            label = corners.RANGES[float(match.group(2))]
        except (KeyError, ValueError):
            raise FigureError(f"range_high is {match.group(2)}, not 0 or 1") from None
    return corner, label, sample


def read_values(path):
    """Lines of a spec/values.csv that signoff sim wrote."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise FigureError(f"{path}: file not found") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise FigureError(f"{path}: not a readable CSV file ({error})") from None
    if not lines or lines[0] != VALUE_HEADER:
        raise FigureError(f"{path}:1: header is not {','.join(VALUE_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_HEADER):
            raise FigureError(f"{path}:{number}: {len(fields)} fields, {len(VALUE_HEADER)} expected")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: value is {text}")
        try:
            corner, label, sample = split_where(where)
        except FigureError as error:
            raise FigureError(f"{path}:{number}: {error}") from None
        values.append(Value(row, corner, label, sample, value, unit, netlist))
    if not values:
        raise FigureError(f"{path}: no figure")
    return values


def close(first, second):
    return abs(first - second) <= 1e-4 * max(abs(first), abs(second), 1e-12)


def figures_of(values, config, path):
    """{(bench, figure): {(corner, range): value}} of the nominal lines, through each row's figure."""
    found = {}
    for line in values:
        if line.sample is not None:
            continue
        row = config["rows"].get(line.row)
        if row is None:
            raise FigureError(f"{path}: row {line.row} is not in the configuration")
        bench, _, figure = row["figure"].partition(".")
        key = (line.corner, line.range)
        known = found.setdefault((bench, figure), {})
        if key in known and not close(known[key], line.value):
            raise FigureError(f"{path}: {row['figure']} at {line.corner}, range {line.range} is both "
                              f"{known[key]:g} and {line.value:g}")
        known[key] = line.value
    return found


def source(values, config, folder, path):
    """Netlist and run folder of a signoff sim run, the netlist from the column of its values.csv."""
    kinds = sorted({line.netlist for line in values})
    if len(kinds) != 1:
        raise FigureError(f"{path}: runs on more than one netlist ({', '.join(kinds)})")
    kind = kinds[0]
    if kind == "configured":
        kind = "layout" if "layout" in config["library"] else "schematic"
    if kind not in NETLISTS:
        raise FigureError(f"{path}: netlist {kinds[0]!r} is not known")
    return NETLISTS[kind], folder


def pivot(results):
    """{(bench, figure): {(corner, range): value}} from corners.read_nominal."""
    data = {}
    for bench, runs in results.items():
        for key, figures in runs.items():
            for figure, value in figures.items():
                data.setdefault((bench, figure), {})[key] = value
    return data


def run_paths(folder, bench, config, wanted):
    """{(corner, range): run folder} of one bench of a signoff sim --out folder."""
    path = os.path.join(folder, "spec", bench)
    need_folder(path)
    found = {}
    for name in corners.run_folders(path):
        corner, label, sample = corners.split_name(name, config["corners"])
        if sample is None and corner in wanted:
            found[(corner, label)] = os.path.join(path, name)
    return found


def row_levels(row, bench):
    level = row.get("at", {}).get("range_high")
    if level is None:
        return BENCH_RANGES.get(bench, (NO_RANGE,))
    levels = level if isinstance(level, list) else [level]
    return tuple(corners.RANGES[float(item)] for item in levels)


def limit_row(config, bench, figure, label):
    """The row that limits a figure in a range, without the mismatch rows, or None."""
    rows = [row for row in config["rows"].values()
            if row["figure"] == f"{bench}.{figure}" and "samples" not in row
            and (label == NO_RANGE or label in row_levels(row, bench))]

    # a row held at some corners (function_typical) adds nothing to one held at all of them
    chosen = [row for row in rows if "corners" not in row] or rows
    limits = {(row.get("min"), row.get("max"), tuple(row.get("corners", ()))) for row in chosen}
    if len(limits) > 1:
        names = ", ".join(row["name"] for row in chosen)
        raise FigureError(f"rows {names} limit {bench}.{figure} in the {label} range differently")
    return chosen[0] if chosen else None


def require_rows(config, data, wanted, benches, paths):
    """Every row of the benches at each of its corners and ranges."""
    for row in config["rows"].values():
        bench, _, figure = row["figure"].partition(".")
        if bench not in benches or "samples" in row:
            continue
        held = data.get((bench, figure), {})
        for corner in row.get("corners", wanted):
            for label in row_levels(row, bench):
                if (corner, label) not in held:
                    raise FigureError(f"{' and '.join(paths)}: no figure of row {row['name']} at corner "
                                      f"{corner}, range {label}")


def check_against_logs(listed, logged, path):
    for (bench, figure), held in listed.items():
        for key, value in held.items():
            logged_value = logged.get((bench, figure), {}).get(key)
            if logged_value is None:
                raise FigureError(f"{path}: {bench}.{figure} at {key[0]}, range {key[1]} has no run folder")
            if not close(value, logged_value):
                raise FigureError(f"{path}: {bench}.{figure} at {key[0]}, range {key[1]} is {value:g}, "
                                  f"its run printed {logged_value:g}")


def check_described(data, described, skipped, where):
    for bench, figure in data:
        if bench in described and figure not in {item[0] for item in described[bench]} \
                and figure not in skipped.get(bench, ()):
            raise FigureError(f"{where}: figure {bench}.{figure} has no place in the datasheet")


# tables

def over_corners(values, row, wanted):
    """The worst (corner, value) against a one-sided limit, else the least and the greatest."""
    judged = [corner for corner in wanted if row is None or corner in row.get("corners", wanted)]
    least = min(judged, key=lambda corner: values[corner])
    greatest = max(judged, key=lambda corner: values[corner])
    if row is not None and ("min" in row) != ("max" in row):
        corner = least if "min" in row else greatest
        return [(corner, values[corner])]
    return [(least, values[least]), (greatest, values[greatest])]


def lines_for(data, described, label, config, wanted, sources):
    """Lines of every described figure in one range, with its limit and worst over the corners."""
    lines = []
    for bench, figures in described.items():
        for figure, words, unit, form in figures:
            netlist, folder = sources[bench]
            held = data.get((bench, figure))
            if held is None:
                raise FigureError(f"{folder}: no figure {bench}.{figure}")
            if not any(key[1] == label for key in held):
                continue
            values = {}
            for corner in wanted:
                if (corner, label) not in held:
                    raise FigureError(f"{folder}: no figure {bench}.{figure} at corner {corner}, range {label}")
                values[corner] = held[(corner, label)]
            row = limit_row(config, bench, figure, label)
            lines.append(Line(words, unit, form, values, row, over_corners(values, row, wanted),
                              f"{netlist}, {folder}"))
    return lines


def limit_words(row, unit, wanted):
    if row is None:
        return ""
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    if "corners" in row and set(row["corners"]) != set(wanted):
        text += " at " + " and ".join(row["corners"])
    if row.get("stretch"):
        text += " (stretch)"
    return text


def worst_words(line):
    if len({f"{value:{line.form}}" for value in line.values.values()}) == 1:
        return f"{line.worst[0][1]:{line.form}} at every corner"
    return " to ".join(f"{value:{line.form}} ({corner})" for corner, value in line.worst)


def with_unit(words, unit):
    return f"{words} ({unit})" if unit else words


def list_table(header, rows):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            text.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return text + [""]


def corner_table(lines, wanted):
    rows = []
    for line in lines:
        rows.append([with_unit(line.words, line.unit)]
                    + [f"{line.values[corner]:{line.form}}" for corner in wanted]
                    + [worst_words(line), limit_words(line.row, line.unit, wanted), line.source])
    return list_table(["Figure"] + wanted + ["Over corners", "Limit", "Source"], rows)


def range_tables(sections, wanted):
    text = []
    for label, lines in sections:
        if label != NO_RANGE:
            text += [f"{label.capitalize()} range:", ""]
        text += corner_table(lines, wanted)
    return text


def heading(title, mark):
    return [title, mark * len(title), ""]


# readme

def readme_parts(path):
    """The block diagram and the pins table of the README."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise FigureError(f"{path}: file not found") from None

    fences = [index for index, line in enumerate(lines) if line.startswith("```")]
    if len(fences) < 2:
        raise FigureError(f"{path}: no block diagram between ``` lines")
    diagram = lines[fences[0] + 1:fences[1]]

    if "## Pins" not in lines:
        raise FigureError(f"{path}: no section ## Pins")
    start = lines.index("## Pins") + 1
    table = []
    for line in lines[start:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if len(table) < 3 or not set("".join(table[1])) <= set("-: "):
        raise FigureError(f"{path}: section Pins holds no table")
    pins = [table[0]] + table[2:]
    if any(len(row) != len(pins[0]) for row in pins):
        raise FigureError(f"{path}: pins table is ragged")
    return diagram, pins


# core area

def core_size(gds, report):
    """(width, height, area) of gl_core in um and um2, width and height None from the report."""
    problems = []
    if os.path.isfile(gds):
        try:
            library = gdstk.read_gds(gds)
            cell = next((cell for cell in library.top_level() if cell.name == CORE), None)
            box = cell.bounding_box() if cell is not None else None
            if box is None:
                raise FigureError(f"no drawn top cell {CORE}")
            scale = library.unit / 1e-6
            width = (box[1][0] - box[0][0]) * scale
            height = (box[1][1] - box[0][1]) * scale
            return width, height, width * height, f"the bounding box of {gds}"
        except (OSError, RuntimeError, FigureError) as error:
            problems.append(f"{gds}: {error}")
    else:
        problems.append(f"{gds}: file not found")

    try:
        with open(report, encoding="utf-8") as stream:
            area = float(json.load(stream)["figures"][f"{CORE}.area_um2"])
        if not area > 0:
            raise ValueError(f"area {area}")
        return None, None, area, f"figure {CORE}.area_um2 in {report}"
    except FileNotFoundError:
        problems.append(f"{report}: file not found")
    except (KeyError, TypeError, ValueError) as error:
        problems.append(f"{report}: no {CORE}.area_um2 ({error})")
    raise FigureError("core area not readable: " + "; ".join(problems))


# pins of the drawn core

def core_pins(path):
    """Rows of pin, metal, edge, positions and width along the edge, from the core's abstract."""
    sys.path.insert(0, LAYOUT)
    import abstract

    try:
        macro = abstract.read_lef(path)
    except FileNotFoundError:
        raise FigureError(f"{path}: abstract not found (make gds writes it)") from None
    except abstract.LefError as error:
        raise FigureError(str(error)) from None
    buried = abstract.unreachable(macro)
    if buried:
        raise FigureError(f"{path}: " + "; ".join(f"pin {name} can't be wired ({why})" for name, why in buried.items()))
    width, height = macro.size
    rows = {}
    for pin in macro.pins.values():
        for layer, box in pin.rects:
            along = abstract.edge_width(macro, box)
            if along is None:
                edge, span, along = "inside, open above", f"x {box[0]:.1f} to {box[2]:.1f}, y {box[1]:.1f} to {box[3]:.1f}", ""
            elif box[0] <= 1e-3 or box[2] >= width - 1e-3:
                edge = "left" if box[0] <= 1e-3 else "right"
                span = f"y {box[1]:.1f} to {box[3]:.1f}"
            else:
                edge = "lower" if box[1] <= 1e-3 else "upper"
                span = f"x {box[0]:.1f} to {box[2]:.1f}"
            row = rows.setdefault((pin.name, layer, edge), [pin.name, layer, edge, [], set()])
            row[3].append(span)
            row[4].add(f"{along:.2f}" if along else "")
    return [[name, layer, edge, ", ".join(spans), ", ".join(sorted(widths))]
            for name, layer, edge, spans, widths in rows.values()]


# sections

def corner_data(folder, config, wanted):
    """Lines of both ranges, mismatch spreads and plot jobs from the --corners folder."""
    need_folder(folder)
    benches, supply, mismatch = (os.path.join(folder, name) for name in ("benches", "supply", "mismatch"))
    results = corners.read_nominal([need_folder(benches), need_folder(supply)], config, wanted)
    for bench in FIGURES:
        if bench not in results:
            raise FigureError(f"{benches} and {supply}: no runs of bench {bench}")
        found = {key[1] for key in results[bench]}
        if found != set(BENCH_RANGES[bench]):
            raise FigureError(f"bench {bench}: ranges {sorted(found)}, {list(BENCH_RANGES[bench])} expected")
    logged = pivot(results)
    check_described(logged, FIGURES, SKIPPED, f"{benches} and {supply}")

    listed, sources, paths = {}, {}, []
    for run in (benches, supply):
        path = os.path.join(run, "spec", "values.csv")
        values = read_values(path)
        data = figures_of(values, config, path)
        check_against_logs(data, logged, path)
        listed.update(data)
        paths.append(path)
        for bench, _ in corners.bench_folders(run):
            sources[bench] = source(values, config, run, path)
    require_rows(config, listed, wanted, FIGURES, paths)

    ranges = {label: lines_for(logged, FIGURES, label, config, wanted, sources) for label in RANGES}
    spread = mismatch_spread(mismatch, config)

    touchstones = {}
    for (corner, label), run in run_paths(benches, "sparams", config, wanted).items():
        touchstones[(corner, label)] = need_file(os.path.join(run, "gielink.s2p"))
    noise_runs = run_paths(benches, "noise", config, wanted)
    noise_files = [(corner, need_file(os.path.join(noise_runs[(corner, "high")], "noise.txt")),
                    float(config["corner_table"][corner]["temp"]) + 273.15) for corner in wanted]
    eye_file = need_file(os.path.join(run_paths(benches, "eye", config, wanted)[(TYPICAL, "high")], "eye.txt"))
    jobs = [
        lambda out: plots.corner_sparameter_plots(touchstones, wanted, out),
        lambda out: plots.noise_plot(noise_files, out),
        lambda out: plots.eye_plot(eye_file, out, "eye_prbs7.png", plots.DATASHEET_DPI, (6, 3.6)),
    ]
    return ranges, spread, jobs, logged, sources


def mismatch_spread(folder, config):
    """[(range, statistics, row, source)] of the mismatch samples at typical."""
    need_folder(folder)
    counts = {row["samples"] for row in config["rows"].values()
              if "samples" in row and row["figure"] == f"sparams.{SPREAD_FIGURE}"}
    if len(counts) != 1:
        raise FigureError(f"the mismatch rows of sparams.{SPREAD_FIGURE} ask for {sorted(counts)} samples, "
                          "one count needed")
    samples = corners.read_samples([folder], config, [TYPICAL], counts.pop(), SPREAD_FIGURE)
    if "sparams" not in samples:
        raise FigureError(f"{folder}: no sparams samples")
    path = os.path.join(folder, "spec", "values.csv")
    run = ", ".join(source(read_values(path), config, folder, path))

    spread = []
    for label in RANGES:
        values = samples["sparams"].get((TYPICAL, label))
        if values is None:
            raise FigureError(f"{folder}: no samples at {TYPICAL}, range {label}")
        rows = [row for row in config["rows"].values() if "samples" in row
                and row["figure"] == f"sparams.{SPREAD_FIGURE}" and label in row_levels(row, "sparams")]
        spread.append((label, corners.spread(values), rows[0] if rows else None, run))
    return spread


def crossing_data(folder, config_path):
    """The worst crossing of each limited figure in each range, the number of crossings and the source."""
    need_folder(folder)
    amplifier = need_folder(os.path.join(folder, "amplifier"))
    config = load_project(config_path)
    wanted = config["corners"]
    data = pivot(corners.read_nominal([amplifier], config, wanted))
    path = os.path.join(amplifier, "spec", "values.csv")
    run = ", ".join(source(read_values(path), config, amplifier, path))

    picks = []
    for label in RANGES:
        for row in config["rows"].values():
            bench, _, figure = row["figure"].partition(".")
            if "samples" in row or "corners" in row or (bench, figure) not in data:
                continue
            if label not in row_levels(row, bench):
                continue
            held = data[(bench, figure)]
            missing = [corner for corner in wanted if (corner, label) not in held]
            if missing:
                raise FigureError(f"{amplifier}: no {row['figure']} at {', '.join(missing)}, range {label}")
            values = {corner: held[(corner, label)] for corner in wanted}
            for corner, value in over_corners(values, row, wanted):
                picks.append((label, row, bench, figure, corner, value))
    if not picks:
        raise FigureError(f"{amplifier}: no figure with a limit")
    return picks, len(wanted), run


def describe(bench, figure):
    for name, words, unit, form in FIGURES.get(bench, ()):
        if name == figure:
            return words, unit, form
    return figure, "", ".4g"


def values_section(folder, bench_figures, config, wanted):
    """Lines of the figures of a folder that holds spec/values.csv alone, for each range it holds."""
    need_folder(folder)
    path = os.path.join(folder, "spec", "values.csv")
    values = read_values(path)
    data = figures_of(values, config, path)
    sources = {bench: source(values, config, folder, path) for bench in bench_figures}
    held = {key[1] for (bench, _), by_corner in data.items() if bench in bench_figures for key in by_corner}
    labels = [label for label in RANGES + (NO_RANGE,) if label in held]
    if not labels:
        raise FigureError(f"{path}: no figure of {', '.join(bench_figures)}")
    return [(label, lines_for(data, bench_figures, label, config, wanted, sources)) for label in labels]


def transistor_figure(corners_folder, config, row):
    """A figure of the transistors at the typical corner, from the values.csv of make corners."""
    path = os.path.join(corners_folder, "benches", "spec", "values.csv")
    found = [line.value for line in read_values(path) if line.row == row and line.corner == TYPICAL
             and line.sample is None]
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} values of {row} at {TYPICAL}, one expected")
    return found[0]


def model_section(folder, config, wanted, corners_folder):
    """Text and plot jobs of the Python model from the folder of make model-corners."""
    agreement = values_section(folder, MODEL_FIGURES, config, wanted)
    run = need_folder(os.path.join(folder, "spec", "model", TYPICAL))
    parameters = model.load_parameters(os.path.join(run, model.PARAMETER_FILE))

    summary, amplifiers, transistors = [], {}, {}
    for label in RANGES:
        amplifier = model.amplifier(parameters, label)
        touchstone = need_file(os.path.join(run, f"transistors_{label}.s2p"))
        network = skrf.Network(touchstone)
        measured = sparams.figures(network)
        predicted = sparams.figures(amplifier.network(network.f))
        amplifiers[label], transistors[label] = amplifier, network
        for name in ("s21_1g_db", "bw_3db_ghz", "s11_max_db", "s22_max_db"):
            words, unit, form = describe("sparams", name)
            summary.append([words, label, f"{predicted[name]:{form}}", f"{measured[name]:{form}}", unit])
    high = amplifiers["high"]
    bits = model.prbs_bits(7)
    opening, _ = model.eye_opening(model.pattern_response(high, bits), bits)
    summary.append(["Noise figure at 5 GHz", "high", f"{high.noise_figure_db(model.NOISE_FREQUENCY)[0]:.2f}",
                    f"{transistor_figure(corners_folder, config, 'noise_figure_high'):.2f}", "dB"])
    summary.append(["PRBS7 eye opening at 20 Gb/s, 40 mVpp in", "high", f"{opening:.1f}",
                    f"{transistor_figure(corners_folder, config, 'eye_high'):.1f}", "%"])
    long_bits = model.prbs_bits(15)
    long_output = model.pattern_response(high, long_bits)
    long_opening, (polarity, _, phase, _) = model.eye_opening(long_output, long_bits)

    sweep = model.gain_bandwidth(parameters, "high")
    point = model.transistor_point(os.path.join(run, "transistors_high.s2p"))

    text = heading("Python model", "-")
    text += [
        "gielink/model.py cascades an ABCD matrix for each coil and tap of the two lines and couples them",
        "through the transadmittance of each cell. The model bench fits the cells, the terminations and",
        "the supply decoupling to admittances of the extracted gl_core at the same corner and range, and",
        "takes the coils from the IP's netlist. Its S21 is compared with that of the transistors, simulated",
        "in the same run with the same netlist, up to 10 GHz in both ranges (locked row model_agreement).",
        ""]
    text += range_tables(agreement, wanted)
    text += ["The model's figures beside those of the transistors at the typical corner. The S-parameter",
             f"figures of the transistors come from the model bench's own run ({folder}), the noise figure",
             "and the eye from the noise and eye testbenches of make corners.", ""]
    text += list_table(["Quantity", "Range", "Model", "Transistors", "Unit"], summary)
    text += ["Over a whole period of PRBS15 (32767 bits) the model's eye in the high range opens",
             f"{long_opening:.1f}% of its settled step at the typical corner. Runs of up to 15 equal bits",
             "droop on the cells' coupling corner, which the 127-bit pattern of the transistor testbench",
             "does not reach.", ""]
    text += ["The model's sweep of the number of identical cells on lines of the same section, high range,",
             "typical corner. Gain grows with the number of cells while the loss of the base line, which grows",
             "with every section, lowers the bandwidth, so the gain-bandwidth product stops growing:", ""]
    text += list_table(["Cells", "S21 at 1 GHz (dB)", "-3 dB bandwidth (GHz)", "Gain-bandwidth (GHz)"],
                       [[str(count), f"{gain:.2f}", f"{corner / 1e9:.1f}", f"{product / 1e9:.1f}"]
                        for count, gain, corner, product in sweep])
    text += [f"The transistors at four cells give {point[0]:.2f} dB and {point[1] / 1e9:.1f} GHz, a product of "
             f"{10 ** (point[0] / 20) * point[1] / 1e9:.1f} GHz.", ""]
    text += figure_lines("model_s21.png", "S21 of the model and of the transistors at the typical corner.")
    text += figure_lines("model_eye_prbs15.png", "Eye of the model, PRBS15 at 20 Gb/s and 40 mVpp in, high "
                         "range, typical corner.")
    text += figure_lines("model_gbw.png", "Gain-bandwidth product of the model against the number of cells, "
                         "with the transistors at four cells.")

    def draw(out):
        plots.model_s21_plot(amplifiers, transistors, out)
        model.plot_eye(polarity * long_output, phase, os.path.join(out, "model_eye_prbs15.png"),
                       title="model, PRBS15 at 20 Gb/s, high range")
        model.plot_gain_bandwidth(sweep, os.path.join(out, "model_gbw.png"), point)

    return text, [draw]


def power_down_data(folder, config, wanted):
    """Lines of the power-down figures in each range that the runs hold, and the figures by corner and range."""
    need_folder(folder)
    path = need_file(os.path.join(folder, "spec", "values.csv"))
    results = corners.read_nominal([folder], config, wanted)
    if "power_down" not in results:
        raise FigureError(f"{folder}: no run of the power_down testbench")
    logged = pivot({"power_down": results["power_down"]})
    check_described(logged, POWER_DOWN_FIGURES, {}, folder)
    for figure, *_ in POWER_DOWN_FIGURES["power_down"]:
        if ("power_down", figure) not in logged:
            raise FigureError(f"{folder}: the power_down runs print no {figure}")

    values = [line for line in read_values(path)
              if config["rows"].get(line.row, {}).get("figure", "").startswith("power_down.")]
    if not values:
        raise FigureError(f"{path}: no figure of a power_down row")
    check_against_logs(figures_of(values, config, path), logged, path)
    sources = {"power_down": source(values, config, folder, path)}
    labels = ranges_in_data(logged)
    return [(label, lines_for(logged, POWER_DOWN_FIGURES, label, config, wanted, sources)) for label in labels], logged


def ranges_in_data(data):
    held = {key[1] for by_corner in data.values() for key in by_corner}
    return [label for label in RANGES + (NO_RANGE,) if label in held]


def modes_rows(supply, power_down, wanted):
    """Supply current of each mode at typical and its greatest over the corners."""
    rows = []
    for label in RANGES:
        values = {corner: supply[(corner, label)] for corner in wanted}
        corner, value = integration.worst_corner(values, larger_is_worse=True)
        rows.append([f"{label.capitalize()} range", "low", label, f"{values[TYPICAL]:.2f} mA",
                     f"{value:.2f} mA ({corner})"])
    values = {}
    for (corner, _), value in power_down.items():
        values[corner] = max(value, values.get(corner, value))
    corner, value = integration.worst_corner({name: values[name] for name in wanted}, larger_is_worse=True)
    rows.append(["Power-down", "high", "either", f"{values[TYPICAL]:.3g} uA", f"{value:.3g} uA ({corner})"])
    return rows


def integration_data(folder, wanted):
    """Flatness and group delay variation at every corner and pad limits at PAD_CORNERS, both ranges."""
    missing = [corner for corner in PAD_CORNERS if corner not in wanted]
    if missing:
        raise FigureError(f"no corner {', '.join(missing)} for the pad capacitance")
    networks = {(corner, label): integration.read(os.path.join(folder, f"{corner}_{label}.s2p"))
                for corner in wanted for label in RANGES}
    figures = {}
    for name, *_ in INTEGRATION_FIGURES:
        measure = getattr(integration, name)
        figures[name] = {label: {corner: measure(networks[(corner, label)]) for corner in wanted}
                         for label in RANGES}
    pads = {(port, label): {corner: integration.pad_limit_ff(networks[(corner, label)], port)
                            for corner in PAD_CORNERS}
            for port in PAD_RAILS for label in RANGES}
    typical = networks[(TYPICAL, "high")]
    low_end = worst.value_at(typical.f, integration.group_delay(typical) * 1e12, integration.BAND[0])
    delays = (low_end,) + integration.delay_extremes_ps(typical, (1e9, integration.BAND[1]))
    return {"folder": folder, "figures": figures, "pads": pads, "delays": delays}


def switching_section(folder, config, wanted):
    """Text of the RANGE switching time from the run folders of make switching."""
    results = corners.read_nominal([folder], config, wanted)
    if "range_switch" not in results:
        raise FigureError(f"{folder}: no run of the range_switch testbench")
    runs = results["range_switch"]
    columns = SWITCH_FIGURES["range_switch"]
    rows = []
    for corner in wanted:
        figures = runs.get((corner, NO_RANGE))
        if figures is None:
            raise FigureError(f"{folder}: no range_switch run at {corner}")
        missing = [name for name, *_ in columns if name not in figures]
        if missing:
            raise FigureError(f"{folder}: the run at {corner} lacks {', '.join(missing)}")
        rows.append([corner] + [f"{figures[name]:{form}}" for name, _, _, form in columns])
    text = heading("RANGE switching", "-")
    text += [
        "The range_switch testbench steps RANGE from vss to vcc and back, through 1 kohm with 100 ps",
        "edges, and watches the collector line's current, which is the sum of the four cell currents.",
        "The switching time runs from the RANGE edge until that current stays within 1% of its final",
        "value. The current moves monotonically but for the largest move against the step, which",
        "the table gives in percent of the step. The high-range leg has a reference diode of its own,",
        "whose sink RANGE steers between it and vcc, so the reference of the low-range leg never",
        "moves. No specification limit applies to the switching time, and the pin selects a static",
        "range.", ""]
    text += list_table(["Corner"] + [with_unit(words, unit) for _, words, unit, _ in columns], rows)
    text += [f"Source: extracted layout, {folder}.", ""]
    return text, []


def layout_plot(gds, out):
    script = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "plot_layout.py")
    process = subprocess.run([sys.executable, script, "--gds", gds, "--out", os.path.join(out, "gl_core_layout.png")],
                             capture_output=True, text=True)
    if process.returncode != 0:
        raise FigureError(f"layout plot of {gds} failed: {process.stderr.strip().splitlines()[-1:]}")


def figure_lines(name, caption):
    return [f".. figure:: plots/{name}", f"   :alt: {caption}", "", f"   {caption}", ""]


def format_micro(value):
    return f"{value * 1e6:g} uA"


def conditions(config, wanted):
    table = config["corner_table"]
    missing = [corner for corner in wanted if "iref" not in table[corner].get("params", {})]
    if missing:
        raise FigureError(f"corners {', '.join(missing)} have no iref parameter")
    supplies = [table[corner]["vdd"] for corner in wanted]
    temperatures = [table[corner]["temp"] for corner in wanted]
    typical = table[TYPICAL]
    return [
        ["Supply vcc", f"{min(supplies):g} to {max(supplies):g} V"],
        ["Temperature", f"{min(temperatures):g} to {max(temperatures):g} C"],
        ["IREF", f"{format_micro(typical['params']['iref'])} at {typical['temp']:g} C, proportional to "
                 "absolute temperature, as the corners below give it"],
        ["RANGE", "vcc selects the high range and vss the low range. The testbenches drive the pin "
                  "through 1 kohm."],
        ["Supply grid", "100 pH in vcc and 100 pH in vss from the supply. The input port, the output load, "
                        "IREF and RANGE return to the chip's own vcc and vss."],
        ["Input", "50-ohm source. The input sits at vss through the base line and its termination, and "
                  "each cell is AC-coupled to its tap."],
        ["Output load", "50 ohm returned to vcc"],
    ]


def corner_rows(config, wanted):
    rows = []
    for name in wanted:
        corner = config["corner_table"][name]
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        rows.append([name, corner["process"], passives, f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     format_micro(corner["params"]["iref"])])
    return rows


def power_down_section(sections, wanted):
    text = heading("Power-down", "-")
    text += ["With PD high every leg of gl_bias that draws from vcc is off, so the cells carry no current,",
             "and both ports stay terminated by the passive line terminations. The wake-up time runs from",
             "the falling edge of PD until the cell current stays within 1% of its final value.", ""]
    return text + range_tables(sections, wanted)


def integration_section(data, netlist, wanted):
    folder = data["folder"]
    text = heading("Integration", "-")
    text += ["The figures below are taken from the Touchstone files of both ranges at every locked corner",
             f"({folder}/CORNER_high.s2p and CORNER_low.s2p, {netlist}). Gain flatness is the greatest less",
             "the least magnitude of S21 in dB from 0.1 to 12 GHz. Group delay is the negative derivative of the",
             "phase of S21, unwrapped over the whole sweep, with respect to angular frequency, and its variation",
             "is the greatest less the least group delay from 0.1 to 12 GHz.", ""]
    rows = []
    for name, words, unit, form, larger_is_worse in INTEGRATION_FIGURES:
        for label in RANGES:
            values = data["figures"][name][label]
            corner, value = integration.worst_corner(values, larger_is_worse)
            rows.append([with_unit(words, unit), label] + [f"{values[item]:{form}}" for item in wanted]
                        + [f"{value:{form}} ({corner})"])
    text += list_table(["Figure", "Range"] + wanted + ["Worst"], rows)
    low_end, least, greatest = data["delays"]
    text += [f"At typical in the high range the group delay is {low_end:.0f} ps at 0.1 GHz and {least:.0f} to "
             f"{greatest:.0f} ps from 1 to 12 GHz.",
             "The AC coupling of the cells sets the delay at the low end of the band.", ""]

    text += ["A pad, ESD or package capacitance at a port loads its match. The next table gives the largest",
             "capacitance from in to vss and from out to vcc, in steps of 1 fF, up to which that port's own",
             "reflection stays at or below -8 dB from 0.1 to 12 GHz. It comes from the extracted",
             "S-parameters with an ideal shunt pad capacitor at the port, which is an exact network",
             "operation because each port is referenced to the rail that it returns to.", ""]
    rows = []
    for (port, label), values in data["pads"].items():
        corner, value = integration.worst_corner(values, larger_is_worse=False)
        rows.append([port, PAD_RAILS[port], label] + [f"{values[item]:.0f}" for item in PAD_CORNERS]
                    + [f"{value:.0f} ({corner})"])
    text += list_table(["Port", "Pad to", "Range"] + [f"{corner} (fF)" for corner in PAD_CORNERS]
                       + ["Least (fF)"], rows)
    return text


# document

def header(folders):
    return [".. Generated by gielink/datasheet.py from the run folders",
            "   " + ", ".join(folders[:-1]) + " and " + folders[-1] + ".",
            "   Do not edit this file by hand, run make datasheet to write it again.", ""]


def render(sheet):
    wanted = sheet["corners"]
    text = header(sheet["folders"])
    text += heading("gielink-ladder", "=")
    text += [
        "gielink-ladder is a 50-ohm distributed amplifier for the receive path of an optical-link chip in",
        "IHP SG13G2. Four cascode npn13G2 cells sit on two lumped artificial lines, and the RANGE pin",
        "switches the cell current between a high-gain and a low-gain range. The core gl_core holds the",
        "cells, a replica cell that gives the output's quiescent level on ref, the bias block and the",
        "supply decoupling, and the line coils are placed outside it.",
        "", "::", ""]
    text += [("   " + line).rstrip() for line in sheet["diagram"]] + [""]

    text += heading("Pins", "-")
    text += list_table(sheet["pins"][0], sheet["pins"][1:])

    text += heading("Operating conditions", "-")
    text += list_table(["Condition", "Value"], sheet["conditions"])
    text += ["The locked corners span these conditions, and every figure below is given at each of them:", ""]
    text += list_table(["Corner", "MOS", "res, cap, HBT", "vcc", "Temperature", "IREF"], sheet["corner_rows"])

    text += heading("Performance", "-")
    text += [
        "Every figure was simulated by ``signoff sim`` in the project's testbenches, which hold the",
        "supply-grid model and the coils. The Source column names the netlist of gl_core and the run",
        "folder. Against a one-sided limit the Over corners column holds the worst value and its",
        "corner, and otherwise the least and the greatest. A stretch limit is a goal that does not gate",
        "sign-off. The figures are untrimmed. The README, section Datasheet, names the commit and the",
        "date of the runs that wrote these folders.", ""]
    text += ["The PD and RANGE pins set three modes. The supply current excludes IREF:", ""]
    text += list_table(["Mode", "PD", "RANGE", "Supply current at typical", "Greatest over the locked corners"],
                       sheet["modes"])
    for label in RANGES:
        text += heading(f"{label.capitalize()} range", "~")
        text += corner_table(sheet["ranges"][label], wanted)
        if label == "high":
            text += COMPRESSION_WORDS

    text += heading("Mismatch", "~")
    samples = sheet["spread"][0][1]["samples"]
    text += [f"S21 at 1 GHz over {samples} mismatch samples with fixed seeds at the typical corner. Sigma",
             "is the sample standard deviation.", ""]
    rows = []
    for label, spread, row, run in sheet["spread"]:
        rows.append([label, str(spread["samples"])] + [f"{spread[key]:.2f}" for key in ("min", "max", "mean")]
                    + [f"{spread['sigma']:.3f}", limit_words(row, "dB", wanted), run])
    text += list_table(["Range", "Samples", "Least (dB)", "Greatest (dB)", "Mean (dB)", "Sigma (dB)", "Limit",
                        "Source"], rows)

    picks, count, run = sheet["crossings"]
    text += heading("Crossings of the corners", "~")
    text += ["The crossing configuration pairs the process, passive and temperature extremes against each",
             f"other at {count} corners, the locked corners among them. For each limited figure the table",
             "names the crossing of the worst value, or of the least and the greatest for a window. The",
             "document Crossings of the corners describes each crossing.", ""]
    rows = []
    for label, row, bench, figure, corner, value in picks:
        words, unit, form = describe(bench, figure)
        rows.append([with_unit(words, unit), label, corner, f"{value:{form}}", limit_words(row, unit, wanted)])
    text += list_table(["Figure", "Range", "Crossing", "Value", "Limit"], rows)
    text += [f"Source: {run}.", ""]

    text += power_down_section(sheet["power_down"], wanted)
    text += integration_section(sheet["integration"], sheet["sparams_netlist"], wanted)

    text += heading("Typical characteristics", "-")
    text += figure_lines("sparams_s21.png", "S21 of both ranges at every locked corner.")
    text += figure_lines("sparams_s11.png", "S11 of both ranges at every locked corner.")
    text += figure_lines("sparams_s22.png", "S22 of both ranges at every locked corner.")
    text += figure_lines("sparams_k.png", "Rollett K of both ranges at every locked corner.")
    text += figure_lines("noise_figure.png", "Noise figure of the high range at every locked corner, "
                         "against a 290 K source.")
    text += figure_lines("eye_prbs7.png", "PRBS7 eye at 20 Gb/s and 40 mVpp in, high range, typical corner.")

    text += sheet["switching"]
    text += sheet["model"]

    width, height, area, origin = sheet["core"]
    text += heading("Layout", "-")
    if width is not None:
        text += [f"gl_core measures {width:.0f} um by {height:.0f} um, {area / 1e6:.3f} mm2, from {origin}.", ""]
    else:
        text += [f"gl_core covers {area / 1e6:.3f} mm2, from {origin}.", ""]
    text += figure_lines("gl_core_layout.png", "Layout of gl_core, drawn by layout/plot_layout.py from the GDS.")
    text += ["Every pin of gl_core reaches its boundary. Positions run from the lower left corner, x along",
             "the lines.", ""]
    text += list_table(["Pin", "Metal", "Edge", "Position (um)", "Width along the edge (um)"], sheet["core_pins"])
    text += [f"Source: {sheet['lef']}.", ""]
    return "\n".join(text).rstrip() + "\n"


def gather(args):
    folders = [args.corners, args.crossings, args.model, args.switching, args.power_down]
    for folder in folders:
        need_folder(folder)
    config = load_project(args.config)
    wanted = config["corners"]
    if TYPICAL not in wanted:
        raise FigureError(f"{args.config}: no corner {TYPICAL}")

    diagram, pins = readme_parts(args.readme)
    ranges, spread, jobs, logged, sources = corner_data(args.corners, config, wanted)
    power_down, power_down_figures = power_down_data(args.power_down, config, wanted)
    switching, switching_jobs = switching_section(args.switching, config, wanted)
    model_text, model_jobs = model_section(args.model, config, wanted, args.corners)
    return {
        "folders": folders,
        "modes": modes_rows(logged[("supply", "idd_ma")], power_down_figures[("power_down", "idd_pd_ua")], wanted),
        "power_down": power_down,
        "integration": integration_data(args.corners, wanted),
        "sparams_netlist": sources["sparams"][0],
        "corners": wanted,
        "diagram": diagram,
        "pins": pins,
        "conditions": conditions(config, wanted),
        "corner_rows": corner_rows(config, wanted),
        "ranges": ranges,
        "spread": spread,
        "crossings": crossing_data(args.crossings, args.crossing_config),
        "core": core_size(args.gds, args.core_report),
        "core_pins": core_pins(args.lef),
        "lef": args.lef,
        "switching": switching,
        "model": model_text,
        "jobs": jobs + switching_jobs + model_jobs + [lambda out: layout_plot(args.gds, out)],
    }


def write(sheet, out):
    """Plots and text into a scratch folder first, so that a failure leaves the old datasheet."""
    os.makedirs(out, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=".datasheet-", dir=out)
    try:
        for job in sheet["jobs"]:
            job(scratch)
        text = render(sheet)
        names = sorted(entry for entry in os.listdir(scratch) if entry.endswith(".png"))
        missing = [name for name in FIGURE_IMAGE.findall(text) if name not in names]
        if missing:
            raise FigureError(f"plots {', '.join(missing)} were not drawn")
        with open(os.path.join(scratch, "datasheet.rst"), "w", encoding="utf-8") as stream:
            stream.write(text)

        plots_folder = os.path.join(out, "plots")
        os.makedirs(plots_folder, exist_ok=True)
        for name in names:
            os.replace(os.path.join(scratch, name), os.path.join(plots_folder, name))
        os.replace(os.path.join(scratch, "datasheet.rst"), os.path.join(out, "datasheet.rst"))
        return [os.path.join(plots_folder, name) for name in names] + [os.path.join(out, "datasheet.rst")]
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def measure(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--corners", required=True, help="folder of make corners")
    arguments.add_argument("--crossings", required=True, help="folder of make crossings")
    arguments.add_argument("--model", required=True, help="folder of the model bench")
    arguments.add_argument("--switching", required=True, help="folder of the range_switch bench")
    arguments.add_argument("--power-down", required=True, help="folder of the power_down bench")
    arguments.add_argument("--out", required=True, help="folder for datasheet.rst and plots/")
    arguments.add_argument("--config", default="signoff/gielink.toml", help="configuration with the corners and rows")
    arguments.add_argument("--crossing-config", default="tools/crossings.toml", help="configuration of the crossings")
    arguments.add_argument("--readme", default="README.md", help="README with the block diagram and the pins")
    arguments.add_argument("--gds", default=f"build/gds/{CORE}.gds", help="layout of the core")
    arguments.add_argument("--lef", default=f"build/lef/{CORE}.lef", help="abstract of the core")
    arguments.add_argument("--core-report", default=f"build/signoff/{CORE}/report.json",
                           help="report of signoff run on the core, read when the layout is not")
    args = arguments.parse_args(argv)
    for path in write(gather(args), args.out):
        print(f"wrote {path}")


def main(argv=None):
    return command("datasheet", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
