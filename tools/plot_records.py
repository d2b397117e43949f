#!/usr/bin/env python3
"""Plots of the model's records at one corner: residual offset after calibration against the
pre-trim offset, and the deviation from the fitted line over the input range."""

import argparse
import csv
import math
import sys
from pathlib import Path

from model_records import RecordError, linearity_summary

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = {
    "calibrate": ("pretrim_mv", "code", "residual_mv", "cycles", "flag"),
    "linearity": ("vin", "vout", "deviation_mv"),
}
FLAGS = ("", "end code", "no cal_done")


class PlotError(Exception):
    pass


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line}: not a finite number: {text!r}")
    return value


def read_record(path, record):
    """Rows of calibrate.csv or linearity.csv. Calibration points without cal_done are left out."""
    columns = COLUMNS[record]
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != columns:
            raise PlotError(f"{path}: header {header}, not {','.join(columns)}")
        rows = []
        for line, fields in enumerate(reader, 2):
            if len(fields) != len(columns):
                raise PlotError(f"{path}:{line}: {len(fields)} fields, not {len(columns)}")
            if record == "calibrate":
                if fields[4] not in FLAGS:
                    raise PlotError(f"{path}:{line}: unknown flag {fields[4]!r}")
                if fields[4] == "no cal_done":
                    continue
                rows.append((*(number(field, path, line) for field in fields[:4]), fields[4]))
            else:
                rows.append(tuple(number(field, path, line) for field in fields))
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows")
    return rows


def plot_calibrate(rows, output, title):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    inside = [row for row in rows if row[4] == ""]
    ends = [row for row in rows if row[4] == "end code"]
    axes.plot([row[0] for row in rows], [row[2] for row in rows], "-", linewidth=0.5, color="tab:gray")
    axes.plot([row[0] for row in inside], [row[2] for row in inside], ".", markersize=3, label="codes 1 to 62")
    axes.plot([row[0] for row in ends], [row[2] for row in ends], "x", markersize=4, color="tab:red",
              label="code 0 or 63")
    axes.set_xlabel("pre-trim offset at the input (mV)")
    axes.set_ylabel("residual at the input (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_linearity(rows, output, title):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot([row[0] for row in rows], [row[2] * 1e3 for row in rows], "o-", markersize=3)
    axes.set_xlabel("vin (V)")
    axes.set_ylabel("vout less the fitted line (uV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder written by tools/model_records.py")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="run folder name, for the titles")
    arguments = parser.parse_args(argv)
    folder, output = Path(arguments.folder), Path(arguments.output)
    label = f"model, {arguments.corner}, {arguments.run}"
    try:
        calibrate = read_record(folder / "calibrate.csv", "calibrate")
        linearity = read_record(folder / "linearity.csv", "linearity")
        plot_calibrate(calibrate, output / "model_calibration.png",
                       f"{label}: residual offset after calibration")
        plot_linearity(linearity, output / "model_linearity.png",
                       f"{label}: gain {linearity_summary(linearity)['gain']:.5f}, deviation from the fitted line")
    except (PlotError, RecordError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
