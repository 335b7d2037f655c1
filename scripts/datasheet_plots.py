#!/usr/bin/env python3
import csv
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SAMPLE = re.compile(r"^(\w+?)(?: sample (\d+))?$")
LATENCY = re.compile(r"^step (\S+) ns after a decision: latency (\S+) ns\s*$")
CODE = re.compile(r"^code (\d) trip (\S+) mV\s*$")
CURRENT = re.compile(r"^idd_ua = (\S+)\s*$")
SIZE = (4.2, 3.0)


class PlotError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number")


def read_values(text, row):
    """(corner, sample or None, value) of every value of one row in spec/values.csv."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise PlotError("values.csv has no row, where and value columns")
    found = []
    for line in reader:
        if line["row"] != row:
            continue
        match = SAMPLE.match(line["where"] or "")
        if not match or match.group(1) not in CORNERS:
            raise PlotError(f"values.csv: unknown place {line['where']!r} for {row}")
        sample = int(match.group(2)) if match.group(2) else None
        found.append((match.group(1), sample, number(line["value"], f"values.csv {row}")))
    if not found:
        raise PlotError(f"values.csv holds no value of {row}")
    return found


def read_lines(text, pattern, what, count=None):
    found = [tuple(match.groups()) for match in map(pattern.match, text.splitlines()) if match]
    if not found or (count is not None and len(found) != count):
        raise PlotError(f"{len(found)} {what} lines where {count or 'some'} were expected")
    return found


def read_latency(text):
    return [(number(phase, "latency"), number(value, "latency"))
            for phase, value in read_lines(text, LATENCY, "latency")]


def read_codes(text):
    return {int(code): number(value, "codes") for code, value in read_lines(text, CODE, "code", 8)}


def read_current(text):
    return number(read_lines(text, CURRENT, "idd_ua", 1)[0][0], "current")


def read_csv(path, columns):
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if not rows or not set(columns) <= set(rows[0]):
        raise PlotError(f"{path} lacks {', '.join(columns)}")
    return rows


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")


def read_log(folder, bench, corner):
    return read_text(Path(folder) / bench / corner / "run.log")


def read_code_log(sweep, corner):
    """The code bench of make sweep, run at the corner with its windows scaled."""
    runs = sorted((Path(sweep) / "codes" / corner / "spec" / "codes").glob(f"{corner}_window_*"))
    if len(runs) != 1:
        raise PlotError(f"{len(runs)} code bench runs at {corner} in {sweep}, where one was expected")
    return read_text(runs[0] / "run.log")


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=110)
    plt.close(figure)


def threshold_plot(sweep, out):
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        rows = read_csv(Path(sweep) / corner / "thresholds.csv", ("code", "temp_c", "threshold_mv"))
        points = read_codes(read_code_log(sweep, corner))
        for code in range(1, 8):
            curve = [(number(row["temp_c"], "thresholds"), number(row["threshold_mv"], "thresholds"))
                     for row in rows if int(row["code"]) == code]
            axis.plot(*zip(*curve), color="0.4", linewidth=0.8)
            axis.plot(CORNERS[corner], points[code], "o", color=COLOURS[corner], markersize=3.5)
        axis.set_title(f"{corner} parameters", fontsize=9)
        axis.set_xlabel("die temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("threshold, codes 1 to 7 (mV)")
    save(figure, out, "datasheet_threshold.png")


def trip_plot(spec, out):
    values = read_values(read_text(Path(spec) / "values.csv"), "trip_code4")
    figure, axis = plt.subplots(figsize=SIZE)
    for place, corner in enumerate(CORNERS):
        ratios = sorted(value for where, _, value in values if where == corner)
        if not ratios:
            raise PlotError(f"no trip_code4 value at {corner}")
        axis.plot([place] * len(ratios), ratios, "o", color=COLOURS[corner], markersize=4, alpha=0.7)
    for limit in (0.7, 1.4):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), list(CORNERS))
    axis.set_xlim(-0.6, len(CORNERS) - 0.4)
    axis.set_ylabel("trip / (4 mV T/300 K)")
    axis.grid(alpha=0.3)
    save(figure, out, "datasheet_trip.png")


def latency_plot(spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axis.plot(*zip(*sorted(read_latency(read_log(spec, "latency", corner)))), "o-",
                  color=COLOURS[corner], markersize=3, label=corner)
    axis.axhline(100, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("step after a decision (ns)")
    axis.set_ylabel("latency to FLAG (ns)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out, "datasheet_latency.png")


def probability_plot(sweep, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = read_csv(Path(sweep) / corner / "flag_probability.csv", ("overdrive_uv", "probability"))
        axis.plot([number(row["overdrive_uv"], "probability") for row in rows],
                  [number(row["probability"], "probability") for row in rows], "o-",
                  color=COLOURS[corner], markersize=2.5, label=corner)
    axis.set_xlabel("drop beyond the code 4 threshold (uV)")
    axis.set_ylabel("flag probability")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out, "datasheet_flag_probability.png")


def current_plot(supply, out):
    figure, axis = plt.subplots(figsize=SIZE)
    places = range(len(CORNERS))
    active = [read_current(read_log(Path(supply) / "active" / "spec", "active", corner)) for corner in CORNERS]
    sleep = [read_current(read_log(Path(supply) / "powerdown" / "spec", "powerdown", corner)) for corner in CORNERS]
    axis.bar([place - 0.2 for place in places], active, 0.4, label="active", color="tab:blue")
    axis.bar([place + 0.2 for place in places], sleep, 0.4, label="power-down", color="tab:orange")
    axis.axhline(170, color="tab:blue", linestyle="--", linewidth=0.8)
    axis.axhline(5, color="tab:orange", linestyle="--", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_xticks(list(places), list(CORNERS))
    axis.set_ylabel("supply current (uA)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    save(figure, out, "datasheet_current.png")


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: datasheet_plots.py SPEC_FOLDER SWEEP_FOLDER SUPPLY_FOLDER OUT_FOLDER")
    spec, sweep, supply, out = sys.argv[1:]
    out = Path(out)
    try:
        if not (Path(spec) / "values.csv").is_file():
            raise PlotError(f"{spec} holds no values.csv")
        threshold_plot(sweep, out)
        trip_plot(spec, out)
        latency_plot(spec, out)
        probability_plot(sweep, out)
        current_plot(supply, out)
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
