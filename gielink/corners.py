"""Tables of the figures of signoff sim run folders, by corner and range.

Each DIR is the --out folder of one `signoff sim` run, whose run folders
DIR/spec/BENCH/CORNER_range_high_R hold run.log and post.log.  A figure is a
line ``name = number`` in either log.  Every corner asked for (by default every
corner of the configuration) must be in every bench folder, in every range
that the bench ran.

A --mismatch folder gives the sample folders CORNER_range_high_R_sample_N,
summarized as least, greatest, mean and sigma (the sample standard deviation,
n - 1) of one figure.

--pick takes rows of the configuration and names, for each, the corner whose
figure lies nearest a bound of the row:

    margin = min(value - min, max - value)     over the bounds the row has

The corner with the least margin is picked.
"""
import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib

from . import FigureError, command

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S*)")
FOLDER_TAIL = re.compile(r"^(?:_range_high_([0-9.]+))?(?:_sample_([0-9]+))?$")
RANGES = {1.0: "high", 0.0: "low"}
NO_RANGE = "-"
SPREAD_FIGURE = "s21_1g_db"


def load_config(path, seen=()):
    """Corner names, bench posts and rows of a configuration and of every file it includes."""
    if path in seen:
        raise FigureError(f"{path}: included twice")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise FigureError(f"{path}: configuration not found") from None
    except tomllib.TOMLDecodeError as error:
        raise FigureError(f"{path}: not a readable TOML file ({error})") from None

    config = {"corners": [], "benches": {}, "rows": {}}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = load_config(included, seen + (path,))
        config["corners"] += inner["corners"]
        config["benches"].update(inner["benches"])
        config["rows"].update(inner["rows"])

    for corner in data.get("corner", []):
        if corner["name"] in config["corners"]:
            raise FigureError(f"{path}: corner {corner['name']} is defined twice")
        config["corners"].append(corner["name"])
    for bench in data.get("bench", []):
        config["benches"][bench["name"]] = bench.get("post")
    for row in data.get("spec", []):
        config["rows"][row["name"]] = row
    return config


def read_figures(path):
    """Figures of one log in the order printed; a name must be printed once, with a number."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise FigureError(f"{path}: file not found") from None

    figures = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: {name} is not followed by a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise FigureError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    return figures


def run_figures(folder, post):
    """Figures of a run folder from run.log and, for a bench with a post script, post.log."""
    figures = read_figures(os.path.join(folder, "run.log"))
    if post:
        posted = read_figures(os.path.join(folder, "post.log"))
        if not posted:
            raise FigureError(f"{folder}/post.log: no figure")
        both = sorted(set(figures) & set(posted))
        if both:
            raise FigureError(f"{folder}: {', '.join(both)} printed in both run.log and post.log")
        figures.update(posted)
    if not figures:
        raise FigureError(f"{folder}/run.log: no figure")
    return figures


def split_name(name, corners):
    """Corner, range and sample number (or None) of a run folder's name."""
    for corner in sorted(corners, key=len, reverse=True):
        if name != corner and not name.startswith(corner + "_"):
            continue
        match = FOLDER_TAIL.match(name[len(corner):])
        if not match:
            continue
        level, sample = match.groups()
        if level is None:
            label = NO_RANGE
        else:
            try:
                label = RANGES[float(level)]
            except (KeyError, ValueError):
                raise FigureError(f"run folder {name}: range_high is {level}, not 0 or 1") from None
        return corner, label, int(sample) if sample else None
    raise FigureError(f"run folder {name}: no corner of the configuration, or another parameter than range_high")


def bench_folders(folder):
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise FigureError(f"{folder}: no spec folder, so not the output of signoff sim")
    benches = sorted(entry for entry in os.listdir(spec) if os.path.isdir(os.path.join(spec, entry)))
    if not benches:
        raise FigureError(f"{spec}: no bench folder")
    return [(bench, os.path.join(spec, bench)) for bench in benches]


def run_folders(folder):
    names = sorted(entry for entry in os.listdir(folder) if os.path.isdir(os.path.join(folder, entry)))
    if not names:
        raise FigureError(f"{folder}: no run folder")
    return names


def ranges_in(keys):
    found = {label for _, label in keys}
    return [label for label in ("high", "low", NO_RANGE) if label in found]


def runs_by_bench(folders, config, corners, kind):
    """(bench, path, [(name, corner, range, sample, figures)]) for each bench folder."""
    seen = set()
    for folder in folders:
        for bench, path in bench_folders(folder):
            if bench not in config["benches"]:
                raise FigureError(f"{path}: bench {bench} is not in the configuration")
            if bench in seen:
                raise FigureError(f"{path}: bench {bench} is also in another {kind} folder")
            seen.add(bench)
            runs = []
            for name in run_folders(path):
                corner, label, sample = split_name(name, config["corners"])
                if corner not in corners:
                    raise FigureError(f"{path}/{name}: corner {corner} was not asked for")
                runs.append((name, corner, label, sample,
                             lambda name=name, bench=bench, path=path:
                             run_figures(os.path.join(path, name), config["benches"][bench])))
            yield bench, path, runs


def read_nominal(folders, config, corners):
    """{bench: {(corner, range): figures}} from the runs without mismatch."""
    results = {}
    for bench, path, found in runs_by_bench(folders, config, corners, "nominal"):
        runs = {}
        for name, corner, label, sample, figures in found:
            if sample is not None:
                raise FigureError(f"{path}/{name}: a mismatch sample, give its folder with --mismatch")
            runs[(corner, label)] = figures()
        for label in ranges_in(runs):
            for corner in corners:
                if (corner, label) not in runs:
                    raise FigureError(f"{path}: no run at corner {corner}, range {label}")

        first = next(iter(runs))
        for key, figures in runs.items():
            missing = [name for name in runs[first] if name not in figures]
            extra = [name for name in figures if name not in runs[first]]
            if missing or extra:
                raise FigureError(f"{path}: the run at {key[0]}, range {key[1]} lacks {missing} "
                                  f"and adds {extra} against {first[0]}, range {first[1]}")
        results[bench] = runs
    return in_config_order(results, config)


def read_samples(folders, config, corners, count=None, figure=SPREAD_FIGURE):
    """{bench: {(corner, range): [figure of sample 1, 2, ...]}} from mismatch folders."""
    spreads = {}
    for bench, path, found in runs_by_bench(folders, config, corners, "mismatch"):
        groups = {}
        for name, corner, label, sample, figures in found:
            if sample is None:
                continue
            values = figures()
            if figure not in values:
                raise FigureError(f"{path}/{name}: no {figure}")
            groups.setdefault((corner, label), {})[sample] = values[figure]
        if not groups:
            raise FigureError(f"{path}: no mismatch sample")

        for label in ranges_in(groups):
            for corner in corners:
                if (corner, label) not in groups:
                    raise FigureError(f"{path}: no samples at corner {corner}, range {label}")
        sizes = set()
        for (corner, label), samples in groups.items():
            if sorted(samples) != list(range(1, len(samples) + 1)):
                raise FigureError(f"{path}: samples at {corner}, range {label} are not numbered 1 to "
                                  f"{len(samples)}: {sorted(samples)}")
            sizes.add(len(samples))
        if count is not None and sizes != {count}:
            raise FigureError(f"{path}: {sorted(sizes)} samples a corner and range, {count} asked for")
        if len(sizes) != 1:
            raise FigureError(f"{path}: the corners and ranges hold different numbers of samples {sorted(sizes)}")
        if sizes.pop() < 2:
            raise FigureError(f"{path}: one sample has no spread")
        spreads[bench] = {key: [samples[number] for number in sorted(samples)]
                          for key, samples in sorted(groups.items(), key=lambda item: _order(item[0], corners))}
    return in_config_order(spreads, config)


def in_config_order(benches, config):
    order = list(config["benches"])
    return {bench: benches[bench] for bench in sorted(benches, key=order.index)}


def _order(key, corners):
    corner, label = key
    return (corners.index(corner), ("high", "low", NO_RANGE).index(label))


def spread(values):
    return {
        "samples": len(values),
        "min": min(values),
        "max": max(values),
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
    }


def pick(results, config, rows, corners):
    """[(row, range, corner, value)] with the corner nearest a bound of each row."""
    picks = []
    for row_name in rows:
        row = config["rows"].get(row_name)
        if row is None:
            raise FigureError(f"row {row_name} is not in the configuration")
        bench, _, figure = row["figure"].partition(".")
        level = row.get("at", {}).get("range_high")
        if not isinstance(level, (int, float)):
            raise FigureError(f"row {row_name}: needs one range_high in its at")
        if float(level) not in RANGES:
            raise FigureError(f"row {row_name}: range_high is {level}, not 0 or 1")
        label = RANGES[float(level)]
        bounds = [bound for bound in ("min", "max") if bound in row]
        if not bounds:
            raise FigureError(f"row {row_name}: has neither min nor max")
        if bench not in results:
            raise FigureError(f"row {row_name}: no runs of bench {bench}")

        best = None
        for corner in corners:
            figures = results[bench].get((corner, label))
            if figures is None or figure not in figures:
                raise FigureError(f"row {row_name}: no {figure} at corner {corner}, range {label}")
            value = figures[figure]
            margin = min(value - row["min"] if bound == "min" else row["max"] - value for bound in bounds)
            if best is None or margin < best[0]:
                best = (margin, corner, value)
        picks.append((row_name, label, best[1], best[2]))
    return picks


def number(value, digits=5):
    if isinstance(value, int):
        return str(value)
    return f"{value:.{digits}g}"


def markdown(title, sources, results, corners, spreads, picks, figure):
    lines = [f"# {title}", "",
             "Generated by `python3 -m gielink.corners`. Figures printed by the runs of "
             f"`signoff sim` in {', '.join(sources)}, by corner and range.", ""]
    for bench, runs in results.items():
        shown = [corner for corner in corners if any(key[0] == corner for key in runs)]
        lines += [f"## {bench}", "",
                  "| Figure | Range | " + " | ".join(shown) + " |",
                  "|---|---|" + "---|" * len(shown)]
        names = next(iter(runs.values()))
        for name in names:
            for label in ranges_in(runs):
                cells = [number(runs[(corner, label)][name]) for corner in shown]
                lines.append(f"| {name} | {label} | " + " | ".join(cells) + " |")
        lines.append("")

    if spreads:
        lines += [f"## Mismatch of {figure}", "",
                  "Sigma is the sample standard deviation.", "",
                  "| Bench | Corner | Range | Samples | Least | Greatest | Mean | Sigma |",
                  "|---|---|---|---|---|---|---|---|"]
        for bench, groups in spreads.items():
            for (corner, label), values in groups.items():
                summary = spread(values)
                lines.append(f"| {bench} | {corner} | {label} | "
                             + " | ".join(number(summary[key]) for key in ("samples", "min", "max", "mean", "sigma"))
                             + " |")
        lines.append("")

    if picks:
        lines += ["## Corners nearest a bound", "",
                  "| Row | Range | Corner | Value |", "|---|---|---|---|"]
        for row, label, corner, value in picks:
            lines.append(f"| {row} | {label} | {corner} | {number(value)} |")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def write_csv(path, results, corners, spreads, figure):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["bench", "figure", "range", "corner", "statistic", "value"])
        for bench, runs in results.items():
            for (corner, label), figures in sorted(runs.items(), key=lambda item: _order(item[0], corners)):
                for name, value in figures.items():
                    writer.writerow([bench, name, label, corner, "value", f"{value:.9g}"])
        for bench, groups in spreads.items():
            for (corner, label), values in groups.items():
                for key, value in spread(values).items():
                    writer.writerow([bench, figure, label, corner, key, number(value, 9)])


def listed(text):
    return [item for item in text.split(",") if item] if text else []


def measure(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("dirs", nargs="*", metavar="DIR", help="--out folders of signoff sim")
    arguments.add_argument("--config", required=True, help="configuration whose corners and rows apply")
    arguments.add_argument("--list", action="store_true", help="print the corners of the configuration and stop")
    arguments.add_argument("--corners", help="corners expected in every DIR (default: all of the configuration)")
    arguments.add_argument("--pick", help="rows whose corner nearest a bound is named; alone, prints those corners")
    arguments.add_argument("--mismatch", action="append", default=[], metavar="DIR", help="--out folder of a run with samples")
    arguments.add_argument("--mismatch-corners", help="corners of the samples (default: the picked corners)")
    arguments.add_argument("--samples", type=int, help="samples expected a corner and range")
    arguments.add_argument("--figure", default=SPREAD_FIGURE, help="figure summed up over the samples")
    arguments.add_argument("--out", help="folder for NAME.md and NAME.csv")
    arguments.add_argument("--name", default="corners", help="stem of the table files")
    arguments.add_argument("--title", default="Figures by corner", help="heading of the table")
    args = arguments.parse_args(argv)

    config = load_config(args.config)
    if not config["corners"]:
        raise FigureError(f"{args.config}: no corner")
    if args.list:
        print(",".join(config["corners"]))
        return

    corners = listed(args.corners) or config["corners"]
    unknown = [corner for corner in corners if corner not in config["corners"]]
    if unknown:
        raise FigureError(f"corners {unknown} are not in {args.config}")
    if not args.dirs:
        raise FigureError("no run folder given")
    results = read_nominal(args.dirs, config, corners)
    picks = pick(results, config, listed(args.pick), corners) if args.pick else []

    if not args.out:
        if not picks:
            raise FigureError("give --out for a table, or --pick")
        for row, label, corner, value in picks:
            print(f"{row}: {corner}, {label} range, {value:.5g}", file=sys.stderr)
        print(",".join(dict.fromkeys(corner for _, _, corner, _ in picks)))
        return

    spreads = {}
    if args.mismatch:
        sampled = listed(args.mismatch_corners) or list(dict.fromkeys(corner for _, _, corner, _ in picks))
        if not sampled:
            raise FigureError("--mismatch needs --mismatch-corners or --pick")
        spreads = read_samples(args.mismatch, config, sampled, args.samples, args.figure)

    os.makedirs(args.out, exist_ok=True)
    text = markdown(args.title, args.dirs + args.mismatch, results, corners, spreads, picks, args.figure)
    with open(os.path.join(args.out, args.name + ".md"), "w") as stream:
        stream.write(text)
    write_csv(os.path.join(args.out, args.name + ".csv"), results, corners, spreads, args.figure)
    print(text, end="")


def main(argv=None):
    return command("corners", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
